# ------------------------------------------------------------------------------
# capture.py    delay, setup and pin loads of the capture logic
# ------------------------------------------------------------------------------

import argparse
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import liberty, netlist

# The kit has no slow library at -40 C, so ss_cold takes the slow one at 125 C.
# The crossing corners (outside the sign-off) take the library of their MOS
# process; the fast one at -40 C gives the shortest completion delay, the
# earlier capture edge, at ff_hot and ff_hot_lv.
LIBRARIES = {
    "tt":         "typ_1p20V_25C",
    "ss_hot":     "slow_1p08V_125C",
    "ss_cold":    "slow_1p08V_125C",
    "ff_cold":    "fast_1p32V_m40C",
    "ff_hot_lv":  "fast_1p32V_m40C",
    "ff_hot":     "fast_1p32V_m40C",
    "ss_res_bcs": "slow_1p08V_125C",
    "ff_res_wcs": "fast_1p32V_m40C",
}

MODULE = "mtb_logic"
BUFFER = "sg13g2_buf_1"
DELAY = "sg13g2_dlygate4sd3_1"
FLOP = "sg13g2_dfrbpq_1"
INPUTS = ["q1_5", "q1_4", "q1_3", "q1_2", "q1_1", "q1_0", "q2_0", "s", "r", "rst_n"]


def liberty_path(corner, pdk_root=None):
    if corner not in LIBRARIES:
        raise liberty.LibertyError(f"no standard-cell library for corner {corner!r}")
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    return root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / f"sg13g2_stdcell_{LIBRARIES[corner]}.lib"


@dataclass
class CaptureTiming:
    delay_ns: float         # completion delay cell, rising edge
    setup_ns: float         # last grant change to the capture edge, at least
    loads_pf: dict          # input pin load of each logic input


def capture_timing(library_path, netlist_path):
    pins = netlist.read_pins(netlist_path, MODULE)
    kinds = sorted({cell for loads in pins.values() for cell, _ in loads} | {BUFFER})
    cells = liberty.read_cells(library_path, kinds)

    def load(net):
        total = 0.0
        for cell, pin in pins.get(net, []):
            if liberty.pin(cells[cell], pin).attributes.get("direction") == "input":
                total += liberty.capacitance(cells[cell], pin)
        return total

    missing = [net for net in INPUTS + ["completion_raw", "completion"] if not load(net)]
    if missing:
        raise netlist.NetlistError(f"{netlist_path}: no cell input on {', '.join(missing)}")

    # grant buffer into q1_0, taken at its own output slew
    buffer = liberty.arc(cells[BUFFER], "X", "A")
    slew = liberty.lookup(buffer, "rise_transition", 0.0186, load("q1_0"))
    for _ in range(5):
        slew = liberty.lookup(buffer, "rise_transition", slew, load("q1_0"))

    # completion OR, then the delay cell into the capture clocks
    def driver(net):
        found = [cell for cell, pin in pins.get(net, [])
                 if liberty.pin(cells[cell], pin).attributes.get("direction") == "output"]
        if len(found) != 1:
            raise netlist.NetlistError(f"{netlist_path}: net {net} has {len(found)} drivers")
        return found[0]

    or_cell = driver("completion_raw")
    or_pins = [pin for cell, pin in pins["q1_0"] if cell == or_cell]
    if len(or_pins) != 1:
        raise netlist.NetlistError(f"{netlist_path}: q1_0 does not reach the completion {or_cell} once")
    or_pin = or_pins[0]
    or_arc = liberty.arc(cells[or_cell], "X", or_pin)
    raw_slew = liberty.lookup(or_arc, "rise_transition", slew, load("completion_raw"))
    delay_arc = liberty.arc(cells[DELAY], "X", "A")
    delay = liberty.lookup(delay_arc, "cell_rise", raw_slew, load("completion"))
    clock_slew = liberty.lookup(delay_arc, "rise_transition", raw_slew, load("completion"))

    # q1_0 through the capture multiplexer to the flop's D
    data = [(cell, pin) for cell, pin in pins["q1_0"] if cell != or_cell]
    if len(data) != 1:
        raise netlist.NetlistError(f"{netlist_path}: q1_0 reaches {data}, not one data cell")
    data_cell, data_pin = data[0]
    data_arc = liberty.arc(cells[data_cell], "X", data_pin)
    data_load = liberty.capacitance(cells[FLOP], "D")
    path = max(liberty.lookup(data_arc, table, slew, data_load) for table in ("cell_rise", "cell_fall"))
    data_slew = max(liberty.lookup(data_arc, table, slew, data_load) for table in ("rise_transition", "fall_transition"))
    setup_arc = liberty.arc(cells[FLOP], "D", "CLK", "setup_rising")
    setup = max(liberty.lookup(setup_arc, table, data_slew, clock_slew)
                for table in ("rise_constraint", "fall_constraint"))

    return CaptureTiming(delay_ns=delay, setup_ns=path + setup, loads_pf={net: load(net) for net in INPUTS})


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Plusargs of the capture logic's timing at one corner.")
    parser.add_argument("corner", choices=sorted(LIBRARIES))
    parser.add_argument("netlist", help="synthesised netlist in kit cells (Verilog)")
    args = parser.parse_args(argv)
    try:
        timing = capture_timing(liberty_path(args.corner), args.netlist)
    except (liberty.LibertyError, netlist.NetlistError) as error:
        sys.exit(f"error: {error}")
    print(f"+completion_delay_ns={timing.delay_ns:.4f} +capture_setup_ns={timing.setup_ns:.4f}")


if __name__ == "__main__":
    main()
