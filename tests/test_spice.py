# ------------------------------------------------------------------------------
# test_spice.py    ngspice runs, logs, figures and signoff decks
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

from mtb.spice import (SignoffError, SimulationError, check_log, cpu_minutes, operating_point,
                       parse_figures, print_figure, run_deck, signoff_deck, signoff_environment,
                       small_reversal)
from mtb.wave import crossings, read_wave

SIGNOFF = {
    "SIGNOFF_HEADER":  "/run/header.spice",
    "SIGNOFF_NETLIST": "/run/netlist.spice",
    "SIGNOFF_DIR":     "/run",
    "SIGNOFF_CORNER":  "ss_cold",
    "SIGNOFF_PROCESS": "ss",
    "SIGNOFF_VDD":     "1.08",
    "SIGNOFF_TEMP":    "-40",
    "SIGNOFF_SEED":    "7",
}

# The test harness itself uses an ideal source and passives, which are no part of the IP.
RC_DECK = """rc step for the wrdata reader
v1 a 0 pwl(0 0 1n 0 1.01n 1.2)
r1 a b 1k
c1 b 0 100f
.control
set wr_singlescale
set wr_vecnames
tran 1p 2n
wrdata rc.txt v(a) v(b)
meas tran delay trig v(a) val=0.6 rise=1 targ v(b) val=0.6 rise=1
print delay
echo "delay_ps = $&delay"
echo "delay_ps = 1.5"
.endc
.end
"""


def write_spiceinit(folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    return folder


# ------------------------------------------------------------------------------
# logs and figures
# ------------------------------------------------------------------------------

def test_figures_keep_repeats():
    text = "lsb_ps = 21.3\nNo. of Data Rows : 317\n  terr_lsb =  -1.25e-01\nterr_lsb = 0.2\n1.5 = 1.5\n"
    assert parse_figures(text) == {"lsb_ps": [21.3], "terr_lsb": [-0.125, 0.2]}


def test_figures_skip_measure_detail():
    assert parse_figures("tdel = 1.2e-10 targ= 2.2e-10 trig= 1.0e-10\n") == {}


@pytest.mark.parametrize("line", [
    "Error: unknown subckt: xm1 a b mtb_pair",
    "ERROR: no such vector v(q1_6)",
    "Fatal error: out of memory",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09",
    "tran simulation(s) aborted",
    "Warning: Unable to open file header.spice",
])
def test_log_errors_found(line):
    with pytest.raises(SimulationError, match="line 2: " + line.split()[0]):
        check_log("Circuit: bench\n" + line + "\nlsb_ps = 21\n")


def test_clean_log_passes():
    check_log("Note: No compatibility mode selected!\ncode_error_lsb = 0\nerror_count = 0\n")


def test_print_figure(capsys):
    print_figure("lsb_ps", 21.345678)
    assert capsys.readouterr().out == "lsb_ps = 21.3457\n"
    with pytest.raises(SimulationError):
        print_figure("lsb_ps", float("nan"))


# ------------------------------------------------------------------------------
# ngspice runs
# ------------------------------------------------------------------------------

def test_run_deck_and_read_back(tmp_path):
    init = write_spiceinit(tmp_path / "init")
    log = run_deck(RC_DECK, tmp_path / "run", "rc", init_dir=init)
    figures = parse_figures(log)
    assert figures["delay_ps"][1] == 1.5
    assert figures["delay"][0] == pytest.approx(69.3e-12, rel=0.05)
    assert (tmp_path / "run" / "rc.log").read_text() == log

    wave = read_wave(tmp_path / "run" / "rc.txt", ["v(a)", "v(b)"])
    delay = crossings(wave, "v(b)", 0.6)[0] - crossings(wave, "v(a)", 0.6)[0]
    assert delay == pytest.approx(figures["delay"][0], abs=2e-12)


def test_run_deck_failure(tmp_path):
    deck = RC_DECK.replace("r1 a b 1k", "x1 a b missing_block")
    with pytest.raises(SimulationError, match="line"):
        run_deck(deck, write_spiceinit(tmp_path / "run"), "broken")


# ------------------------------------------------------------------------------
# signoff command benches
# ------------------------------------------------------------------------------

def test_signoff_environment():
    signoff = signoff_environment(SIGNOFF)
    assert signoff.corner == "ss_cold"
    assert signoff.vdd == 1.08 and signoff.temp == -40.0 and signoff.seed == 7
    assert signoff.header == Path("/run/header.spice")


def test_signoff_environment_without_sample():
    signoff = signoff_environment(SIGNOFF | {"SIGNOFF_SEED": ""})
    assert signoff.seed is None and signoff.corner == "ss_cold"


def test_signoff_environment_missing():
    environment = dict(SIGNOFF)
    del environment["SIGNOFF_NETLIST"]
    with pytest.raises(SignoffError, match="SIGNOFF_NETLIST"):
        signoff_environment(environment)


def test_signoff_deck_order():
    deck = signoff_deck("converter transitions", signoff_environment(SIGNOFF),
                        "xcore s r q1_5 q1_4 q1_3 q1_2 q1_1 q1_0 vdd 0 mtb_core\n",
                        ["/run/extra.spice"])
    lines = deck.splitlines()
    assert lines[0] == "converter transitions"
    assert lines[1:4] == [".include /run/header.spice", ".include /run/netlist.spice",
                          ".include /run/extra.spice"]
    assert lines[-1] == ".end"


def test_small_reversal_rule():
    short = "Error: time reversal (4.0243e-08->4.023637298e-08) in Icarus Shim VPI!"
    long = "Error: time reversal (4.0243e-08->4.0143e-08) in Icarus Shim VPI!"
    check_log(f"ok\n{short}\n", "log", small_reversal(20e-12))
    with pytest.raises(SimulationError, match="line 2"):
        check_log(f"ok\n{long}\n", "log", small_reversal(20e-12))
    with pytest.raises(SimulationError):
        check_log(f"{short}\n", "log")
    with pytest.raises(SimulationError, match="timestep too small"):
        check_log("Error: timestep too small\n", "log", small_reversal(20e-12))


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------
def test_operating_point_keeps_node_voltages(tmp_path):
    path = tmp_path / "idle.txt"
    path.write_text("n.xcore.xm.xn1.nsg13_lv_nmos#gp = 5.7e-07\n"
                    "q1_0 = 8.96841e-08\n"
                    "xcore.xe5.xm.n1 = 1.2000000000e+00\n"
                    "vdd_ip#branch = -1.5e-08\n")
    assert operating_point(path) == {"q1_0": 8.96841e-08, "xcore.xe5.xm.n1": 1.2}


def test_operating_point_fails_on_garbled_or_missing_file(tmp_path):
    with pytest.raises(SimulationError):
        operating_point(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("q1_0 = 0.0\nxcore.ca5 = nan\n")
    with pytest.raises(SimulationError):
        operating_point(garbled)
    truncated = tmp_path / "truncated.txt"
    truncated.write_text("q1_0 = 0.0\nxcore.ca5 =\n")
    with pytest.raises(SimulationError):
        operating_point(truncated)


def test_cpu_minutes_counts_waited_runs():
    before = cpu_minutes()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert cpu_minutes() > before
