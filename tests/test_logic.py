#-------------------------------------------------------------------------------
# test_logic.py    capture logic bench and cell netlist
#-------------------------------------------------------------------------------
import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
sys.path.insert(0, str(LOGIC))

import netlist_spice  # noqa: E402

from mtb import capture  # noqa: E402

LOGIC_CELLS = ROOT / "build" / "logic" / "mtb_logic_cells.v"


def typical_timing():
    assert LOGIC_CELLS.is_file(), "build/logic/mtb_logic_cells.v is missing: run make logic-netlist"
    return capture.capture_timing(capture.liberty_path("tt"), LOGIC_CELLS)

#-------------------------------------------------------------------------------
# Icarus testbench
#-------------------------------------------------------------------------------
CASES = ROOT / "tests" / "cases"


def tools():
    iverilog = shutil.which("iverilog")
    vvp = shutil.which("vvp")
    if iverilog is None or vvp is None:
        pytest.fail("iverilog and vvp are needed for the logic bench")
    return iverilog, vvp


def build_testbench(folder, rtl=LOGIC / "mtb_logic.sv"):
    iverilog, _ = tools()
    image = folder / "mtb_logic_tb.vvp"
    sources = [rtl, LOGIC / "sim" / "sg13g2_dlygate4sd3_1.v", LOGIC / "sim" / "sg13g2_gates.v",
               LOGIC / "sim" / "mtb_logic_tb.sv"]
    subprocess.run([iverilog, "-g2012", "-s", "mtb_logic_tb", "-o", str(image), *map(str, sources)],
                   check=True, capture_output=True, text=True, timeout=60)
    return image


def run_testbench(image, plusargs, check=True):
    _, vvp = tools()
    return subprocess.run([vvp, "-n", str(image), *plusargs], check=check, capture_output=True, text=True,
                          timeout=60)


def typical_plusargs():
    timing = typical_timing()
    return [f"+completion_delay_ns={timing.delay_ns:.4f}", f"+capture_setup_ns={timing.setup_ns:.4f}"]


def patched_rtl(folder, patch):
    """A copy of the RTL with a deliberate test bug applied."""
    (folder / "logic").mkdir()
    shutil.copy(LOGIC / "mtb_logic.sv", folder / "logic" / "mtb_logic.sv")
    subprocess.run(["patch", "-p1", "-s", "-d", str(folder), "-i", str(CASES / patch)], check=True,
                   capture_output=True, text=True, timeout=60)
    return folder / "logic" / "mtb_logic.sv"


def test_testbench_reports_no_failures(tmp_path):
    image = build_testbench(tmp_path)
    result = run_testbench(image, typical_plusargs())

    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    assert figures.get("failures") == "0", result.stdout
    assert figures.get("reset_unknowns") == "0", result.stdout
    assert figures.get("conversions") == "19", result.stdout
    assert figures.get("missed_completions") == "4", result.stdout

    # a run without the timing plusargs must stop
    bare = run_testbench(image, [], check=False)
    assert bare.returncode != 0 and "failures = 0" not in bare.stdout

    # a delay cell far too short puts the capture edge inside the setup
    # window after the last grant change, and the testbench must say so
    short = ["+completion_delay_ns=0.02", typical_plusargs()[1]]
    result = run_testbench(image, short, check=False)
    failures = re.findall(r"^failures = (\d+)$", result.stdout, re.MULTILINE)
    assert failures and int(failures[0]) > 0, result.stdout


def test_testbench_catches_toggle_arming(tmp_path):
    image = build_testbench(tmp_path, patched_rtl(tmp_path, "logic_toggle_arming.patch"))
    result = run_testbench(image, typical_plusargs(), check=False)

    # Every cycle up to the missed completion is right, and the conversion
    # after it keeps the code of the one before (+3), not its own -13.
    failed = re.findall(r"^FAIL (.*)$", result.stdout, re.MULTILINE)
    assert failed, result.stdout
    assert failed[0].startswith("-12.5 LSB after a missed completion"), failed
    assert "-12.5 LSB after a missed completion after capture: code = 3 valid = 1, expected -13 and 1" in failed
    assert not any(line.startswith(("+20.5", "-31.5", "first reset")) for line in failed), failed


def test_testbench_catches_ungated_done(tmp_path):
    image = build_testbench(tmp_path, patched_rtl(tmp_path, "logic_done_ungated.patch"))
    result = run_testbench(image, typical_plusargs(), check=False)

    failed = re.findall(r"^FAIL (.*)$", result.stdout, re.MULTILINE)
    assert "first reset, in reset: done = 1, expected 0" in failed, result.stdout
    assert "second reset, completion before arming: done = 1, expected 0" in failed, result.stdout


#-------------------------------------------------------------------------------
# Netlist generator
#-------------------------------------------------------------------------------
CELLS = """\
.subckt sg13g2_inv_1 Y A VDD VSS
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ends
"""


def small_design(data_pin):
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2, 3]},
                  "y": {"direction": "output", "bits": [4]}},
        "netnames": {"a": {"bits": [2, 3]}, "y": {"bits": [4]}, "$auto$1": {"bits": [5], "hide_name": 1}},
        "cells": {
            "$abc$1": {"type": "sg13g2_inv_1", "hide_name": 1, "connections": {"A": [2], "Y": [5]}},
            "flop": {"type": "sg13g2_dfrbpq_1", "connections": {"CLK": [3], "D": data_pin, "Q": [4], "RESET_B": [2]}},
        },
    }}}


def test_netlist_uses_kit_pin_order(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "top.json").write_text(json.dumps(small_design([5])))
    text = netlist_spice.convert(tmp_path / "top.json", tmp_path / "cells.spice", "top", "top_cells", "test")

    assert ".subckt top_cells a_1 a_0 y vdd vss" in text
    assert "xu0 n5 a_0 vdd vss sg13g2_inv_1" in text
    assert "xflop y a_1 n5 a_0 vdd vss sg13g2_dfrbpq_1" in text


def test_netlist_rejects_constant(tmp_path):
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "top.json").write_text(json.dumps(small_design(["1"])))
    with pytest.raises(SystemExit):
        netlist_spice.convert(tmp_path / "top.json", tmp_path / "cells.spice", "top", "top_cells", "test")


def test_netlist_port_order_and_cells_left_out(tmp_path):
    design = small_design([5])
    design["modules"]["top"]["cells"]["ant"] = {"type": "sg13g2_antennanp", "connections": {"A": [2]}}
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "top.json").write_text(json.dumps(design))
    text = netlist_spice.convert(tmp_path / "top.json", tmp_path / "cells.spice", "top", "top_cells", "test",
                                 "routed", ["y", "a"], ["sg13g2_antennanp"])

    assert "generated from the routed netlist of top" in text
    assert "sg13g2_antennanp (1 in this netlist)" in text
    assert ".subckt top_cells y a_1 a_0 vdd vss" in text
    assert "xant" not in text and "xflop y a_1 n5 a_0 vdd vss sg13g2_dfrbpq_1" in text

    with pytest.raises(SystemExit):
        netlist_spice.convert(tmp_path / "top.json", tmp_path / "cells.spice", "top", "top_cells", "test",
                              "routed", ["a"])


#-------------------------------------------------------------------------------
# Co-simulation in ngspice
#-------------------------------------------------------------------------------
def test_cosimulation_codes(tmp_path):
    model = ROOT / "build" / "logic" / "mtb_logic.vvp"
    assert model.is_file(), "build/logic/mtb_logic.vvp is missing: run make cosim"
    assert shutil.which("ngspice"), "ngspice is not on PATH"

    delay = f"{typical_timing().delay_ns:.4f}"
    deck = (LOGIC / "sim" / "cosim_check.sp").read_text().replace("$DELAY", delay)
    (tmp_path / "cosim_check.sp").write_text(deck)
    (tmp_path / "logic.vvp").symlink_to(model)
    result = subprocess.run(["ngspice", "-b", "cosim_check.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    readouts = re.findall(r"time = (\S+) code = (-?\d+) valid = (\d) done = (\d)", result.stdout)
    assert [(int(code), int(valid), int(done)) for _, code, valid, done in readouts] == [
        (-32, 0, 0), (20, 1, 1), (-6, 1, 1), (8, 1, 1), (-17, 1, 1),
        (-17, 1, 0), (-17, 1, 0), (3, 1, 1)], result.stdout[-2000:]
