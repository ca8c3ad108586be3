# ------------------------------------------------------------------------------
# common.py    decks and runs shared by the converter benches
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

from mtb import codes, spice, wave

ROOT = Path.cwd()
CORE = ROOT / "circuits" / "mtb_core.spice"
VVP = ROOT / "build" / "logic" / "mtb_logic.vvp"
LOGIC_CELLS = ROOT / "build" / "logic" / "mtb_logic_cells.spice"

EDGE = 40e-12           # ramp of the PWL sources ahead of the kit drivers
START = 1e-9            # first S edge
PERIOD = 25e-9          # 40 MHz
HIGH = 12.5e-9          # 50 % duty
STEP = "5p"             # largest time step; edge times hold to about 0.3 ps
LONG_RUN = "10p 0 50p"  # step for runs of many cycles, where only codes and charge are read
REVERSAL_LIMIT = 60e-12 # logic ahead of the analog time, one long step, well under the 280 ps capture delay
LONG_RELTOL = 3e-4      # with it, four pairs read 2 % slow, a gain that the LSB fit takes out

Q1 = [f"q1_{bit}" for bit in range(5, -1, -1)]
Q2 = [f"q2_{bit}" for bit in range(5, -1, -1)]
CODE = [f"code_{bit}" for bit in range(5, -1, -1)]


# ------------------------------------------------------------------------------
# stimulus
# ------------------------------------------------------------------------------

def pwl(name, node, rises, vdd, high=HIGH):
    """A clock of rising edges at the given times, each high for the given time."""
    points = [(0.0, 0.0)]
    for rise in sorted(rises):
        points += [(rise, 0.0), (rise + EDGE, vdd), (rise + high, vdd), (rise + high + EDGE, 0.0)]
    text = " ".join(f"{time:.6e} {level:.4g}" for time, level in points)
    return f"{name} {node} 0 pwl({text})"


def cycles(intervals, start=START + 5e-9):
    """S and R rising edges for one conversion a cycle, dt = t(R) - t(S)."""
    s_rises, r_rises = [], []
    for number, dt in enumerate(intervals):
        base = start + number * PERIOD
        if dt is not None and dt != float("inf"):
            r_rises.append(base + dt)
        if dt is not None and dt != float("-inf"):
            s_rises.append(base)
    return s_rises, r_rises


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------

class Bench:
    def __init__(self, name):
        self.name = name
        self.signoff = spice.signoff_environment()
        self.vdd = self.signoff.vdd
        self.folder = self.signoff.folder
        self.runs = 0

    def deck(self, s_rises, r_rises, stop, saves, logic="", step=STEP, high=HIGH, reltol=None):
        lines = [
            f"* {self.name} bench, {self.signoff.corner}",
            f".include {self.signoff.header}",
            f".include {self.signoff.netlist}",
            f".include {CORE}",
            "",
            "* supplies, the IP's own and the drivers'",
            "vdd_ip   vdd   0  {vdd}",
            "vdd_drv  vdrv  0  {vdd}",
            "",
            "* S and R through kit buffers",
            pwl("vs", "s_src", s_rises, self.vdd, high),
            pwl("vr", "r_src", r_rises, self.vdd, high),
            "xdrv_s  s  s_src  vdrv 0  sg13g2_buf_1",
            "xdrv_r  r  r_src  vdrv 0  sg13g2_buf_1",
            "",
            "xcore s r " + " ".join(Q1) + " " + " ".join(Q2) + " s_tap r_tap vdd 0 mtb_core",
            logic,
            "",
            f".option reltol={reltol}" if reltol else "",
            f".tran {step.split()[0]} {stop:.6e} {' '.join(step.split()[1:])}",
            ".control",
            "set wr_singlescale",
            "set wr_vecnames",
            "run",
            "wrdata wave.txt " + " ".join(node if node.startswith("i(") else f"v({node})" for node in saves),
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"

    def run(self, deck, columns=()):
        self.runs += 1
        folder = self.folder / f"run{self.runs:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        if "logic.vvp" in deck:
            if not VVP.is_file():
                raise RuntimeError(f"{VVP} is missing: run make cosim first")
            link = folder / "logic.vvp"
            link.unlink(missing_ok=True)
            link.symlink_to(VVP)
        spice.run_deck(deck, folder, "deck", tolerated=spice.small_reversal(REVERSAL_LIMIT))
        return wave.read_wave(folder / "wave.txt", columns)


# ------------------------------------------------------------------------------
# logic
# ------------------------------------------------------------------------------

def reset(release=2e-9):
    return f"vrst_n  rst_n  0  pwl(0 0 {release:.4e} 0 {release + EDGE:.4e} {{vdd}})"


def cosim_logic(release=2e-9):
    """mtb_logic in Icarus. ngspice lowers the case of sim_args, so the model
    is linked into the run folder under a plain name."""
    digital_in = "d_rst_n d_r d_s d_q2_0 " + " ".join(f"d_{name}" for name in Q1)
    digital_out = "d_valid " + " ".join(f"d_{name}" for name in CODE)
    return "\n".join([
        reset(release),
        f"abridge_in  [rst_n r_tap s_tap q2_0 {' '.join(Q1)}] [{digital_in}] logic_in",
        f"alogic      [{digital_in}] [{digital_out}] logic_model",
        f"abridge_out [{digital_out}] [valid {' '.join(CODE)}] logic_out",
        ".model logic_in    adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p",
        '.model logic_model d_cosim simulation="ivlng" delay=1p sim_args=["./logic.vvp"]',
        ".model logic_out   dac_bridge out_low=0 out_high={vdd} t_rise=1p t_fall=1p",
    ])


def cell_logic():
    """mtb_logic synthesised into kit cells, on the IP's supply."""
    if not LOGIC_CELLS.is_file():
        raise RuntimeError(f"{LOGIC_CELLS} is missing: run make logic-netlist first")
    ports = " ".join(Q1) + " q2_0 s_tap r_tap rst_n " + " ".join(CODE) + " valid vdd 0"
    return "\n".join([f".include {LOGIC_CELLS}", reset(), f"xlogic {ports} mtb_logic_cells"])


def code_at(record, time, vdd):
    if wave.value_at(record, "v(valid)", time) < vdd / 2:
        raise RuntimeError(f"{record.path}: valid is low at {time * 1e9:.3f} ns")
    bits = wave.word_at(record, [f"v({name})" for name in CODE], time, vdd)
    return codes.twos_complement(bits)


def q1_code(record, time, vdd):
    bits = wave.word_at(record, [f"v({name})" for name in Q1], time, vdd)
    return codes.gray_to_code(bits)


def edge(record, node, level, number=0, direction="rise"):
    times = wave.crossings(record, f"v({node})", level, direction)
    if len(times) <= number:
        raise wave.WaveformError(f"{record.path}: {node} has no {direction} edge number {number + 1}")
    return float(times[number])


def main(function):
    try:
        function()
    except (spice.SimulationError, spice.SignoffError, wave.WaveformError, ValueError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


# ------------------------------------------------------------------------------
# timing of a lone S edge
# ------------------------------------------------------------------------------

LONE_EDGE = START + 0.2e-9
READ_AFTER = 1e-9       # latch read time after its later input


class Lone:
    """A lone S edge crosses every line. It gives the LSB estimate, the arrival
    at each cell and the completion time, from which the other runs take their
    lengths. The estimate leaves out the line's first pair, whose input edge
    comes through a transmission gate and is slower than the rest."""

    def __init__(self, bench, full=True):
        vdd = bench.vdd
        nodes = ["xcore.xarray.line16_1", "xcore.b4", "xcore.ca5"]
        # after cell E5 the lone edge stays in trace b, and M0 grants q2
        if full:
            nodes += [f"xcore.cb{cell}" for cell in range(5)] + Q1 + ["q2_0"]
        record = bench.run(bench.deck([LONE_EDGE], [], START + (12e-9 if full else 4e-9), nodes))
        self.lsb = (edge(record, "xcore.b4", vdd / 2) - edge(record, "xcore.xarray.line16_1", vdd / 2)) / 15
        self.arrival = {5: edge(record, "xcore.ca5", vdd / 2) - LONE_EDGE}
        if full:
            self.arrival |= {cell: edge(record, f"xcore.cb{cell}", vdd / 2) - LONE_EDGE for cell in range(5)}
            self.completion = edge(record, "q2_0", vdd / 2) - LONE_EDGE
            self.code = q1_code(record, record.time[-1], vdd)


# ------------------------------------------------------------------------------
# decisions
# ------------------------------------------------------------------------------

def decision_point(bench, lone, cell, centre, half_width, xtol, max_runs, widen=3, logic=False):
    """dt at which MUTEX cell decides neither way, from its latch's differential
    voltage at a fixed time. The bracket is widened up to the given number of
    times while it shows no sign change. With logic, the runs carry the same
    co-simulated logic as the code runs that follow, so that both take the
    same time steps up to the decision."""
    from mtb import transitions

    vdd = bench.vdd
    n1, n2 = f"xcore.xm{cell}.n1", f"xcore.xm{cell}.n2"
    inputs = [f"xcore.ca{cell}", f"xcore.cb{cell}"]
    read = {}

    # The latch is read 1 ns after its later input, ten time constants even at
    # ss_cold. Read 60 ps after, the zero lay 2 ps of input separation away from
    # the final decision of M1, whose two inputs come by different paths.
    def latch(dt):
        stop = read.get("time", LONE_EDGE + lone.arrival[cell] + abs(dt) + READ_AFTER + 0.5e-9) + 50e-12
        record = bench.run(bench.deck([LONE_EDGE], [LONE_EDGE + dt], stop, [n1, n2] + inputs,
                                      logic=cosim_logic(release=0.5e-9) if logic else ""))
        if "time" not in read:
            read["time"] = max(edge(record, node, vdd / 2) for node in inputs) + READ_AFTER
        return wave.value_at(record, f"v({n2})", read["time"]) - wave.value_at(record, f"v({n1})", read["time"])

    for attempt in range(widen + 1):
        try:
            return transitions.find_root(latch, centre - half_width, centre + half_width, xtol, max_runs).x
        except transitions.RootError as error:
            if "no sign change" not in str(error) or attempt == widen:
                raise
            half_width *= 2


def conversion_code(bench, lone, dt, logic=False, reltol=None):
    """Code of one conversion, from the grants or through the logic."""
    vdd = bench.vdd
    stop = LONE_EDGE + max(0.0, dt) + lone.completion + 1.5e-9
    if logic:
        record = bench.run(bench.deck([LONE_EDGE], [LONE_EDGE + dt], stop, ["valid"] + CODE,
                                      logic=cosim_logic(release=0.5e-9), reltol=reltol))
        return code_at(record, record.time[-1], vdd)
    record = bench.run(bench.deck([LONE_EDGE], [LONE_EDGE + dt], stop, Q1, reltol=reltol))
    return q1_code(record, record.time[-1], vdd)
