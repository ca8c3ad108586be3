# ------------------------------------------------------------------------------
# flow.py    slack and violations of the routed logic
# ------------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

from . import spice

# Liberty of each corner, one per OpenSTA session
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

ROUTE_COUNTS = {
    "detailedroute__route__drc_errors":        "routing DRC errors",
    "detailedroute__antenna__violating__nets": "antenna violations",
}
FINISH_COUNTS = ["max slew", "max fanout", "max cap", "setup", "hold"]

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class FlowError(RuntimeError):
    pass


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"{path}: report not found")
    return path.read_text(errors="replace")


def single(pattern, text, source, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{source}: {what} found {len(found)} times, not once")
    return found[0]


# ------------------------------------------------------------------------------
# flow reports
# ------------------------------------------------------------------------------

def route_violations(path):
    """Routing DRC errors and antenna violations after detailed routing."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    counts = {}
    for key, name in ROUTE_COUNTS.items():
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FlowError(f"{path}: no count {key}")
        counts[name] = value
    return counts


def finish_violations(path):
    """Violation counts of the flow's last report: slew, fanout,
    capacitance, setup and hold."""
    text = read_text(path)
    return {f"{kind} violations": int(single(rf"^{kind} violation count (\d+)\s*$", text, path, f"'{kind} violation count'"))
            for kind in FINISH_COUNTS}


def die_size(path):
    """Die width and height in um from the final DEF."""
    text = read_text(path)
    units = int(single(r"^UNITS DISTANCE MICRONS (\d+) ;", text, path, "UNITS DISTANCE MICRONS"))
    corners = single(r"^DIEAREA \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \) ;", text, path, "DIEAREA")
    x0, y0, x1, y1 = (int(value) for value in corners)
    return (x1 - x0) / units, (y1 - y0) / units


# ------------------------------------------------------------------------------
# OpenSTA
# ------------------------------------------------------------------------------

def sta_slacks(text, source="sta log"):
    """Worst setup and hold slack (ns) of one corner's session. Every driver
    must carry parasitics."""
    for line in text.splitlines():
        if re.match(r"^\s*Error\b", line):
            raise FlowError(f"{source}: {line.strip()}")
    for kind in ("unannotated", "partially unannotated"):
        count = int(single(rf"^Found (\d+) {kind} drivers\.\s*$", text, source, f"'{kind} drivers'"))
        if count:
            raise FlowError(f"{source}: {count} {kind} drivers, parasitics incomplete")
    setup = float(single(rf"^worst slack max ({NUMBER})\s*$", text, source, "worst slack max"))
    hold = float(single(rf"^worst slack min ({NUMBER})\s*$", text, source, "worst slack min"))
    return setup, hold


def code_valid_time(text, source="sta log"):
    """Latest settling of the code (ns) after the completion that launched
    it, as sta.tcl prints it."""
    value = float(single(rf"^code valid ({NUMBER}) ns after completion\s*$", text, source, "'code valid'"))
    if not value > 0:
        raise FlowError(f"{source}: code valid {value} ns after completion, not after it")
    return value


def run_sta(corner, results, liberty_dir, folder):
    environment = dict(os.environ,
                       STA_LIBERTY=str(Path(liberty_dir) / CORNERS[corner]),
                       STA_NETLIST=str(Path(results) / "6_final.v"),
                       STA_SPEF=str(Path(results) / "6_final.spef"),
                       STA_SDC=str(Path("flow/mtb_logic.sdc").resolve()))
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(Path("flow/sta.tcl").resolve())],
                                env=environment, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True, errors="replace")
    except FileNotFoundError:
        raise FlowError("sta (OpenSTA) not found on PATH") from None
    log = Path(folder) / f"sta_{corner}.log"
    log.write_text(result.stdout)
    if result.returncode != 0:
        raise FlowError(f"{log}: sta exit code {result.returncode}")
    return (*sta_slacks(result.stdout, log), code_valid_time(result.stdout, log))


# ------------------------------------------------------------------------------
# figures
# ------------------------------------------------------------------------------

def figures(timing, counts):
    """The bench's figures: worst slack over the corners, every violation
    the flow counted, and the code's valid time at the slow corner. timing
    holds setup slack, hold slack and code valid time for each corner."""
    if set(timing) != set(CORNERS):
        raise FlowError(f"timing of corners {', '.join(sorted(timing))}, not {', '.join(CORNERS)}")
    return {
        "setup_slack_ns": min(setup for setup, _, _ in timing.values()),
        "hold_slack_ns":  min(hold for _, hold, _ in timing.values()),
        "violations":     sum(counts.values()),
        "code_valid_ns":  timing["slow"][2],
    }


def report(results, logs, reports, folder, liberty_dir):
    counts = route_violations(Path(logs) / "5_2_route.json")
    counts.update(finish_violations(Path(reports) / "6_finish.rpt"))
    width, height = die_size(Path(results) / "6_final.def")
    timing = {corner: run_sta(corner, results, liberty_dir, folder) for corner in CORNERS}

    for corner, (setup, hold, code_valid) in timing.items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, "
              f"code valid {code_valid:.4f} ns after completion")
    for name, count in counts.items():
        print(f"{name}: {count}")
    print(f"die {width:g} um by {height:g} um")
    for name, value in figures(timing, counts).items():
        spice.print_figure(name, value)


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Slack and violations of the routed mtb_logic.")
    parser.add_argument("results", help="the flow's results folder")
    parser.add_argument("logs", help="the flow's logs folder")
    parser.add_argument("reports", help="the flow's reports folder")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or "build/flow/sta")
    folder.mkdir(parents=True, exist_ok=True)
    liberty_dir = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    try:
        report(args.results, args.logs, args.reports, folder, liberty_dir)
    except (FlowError, spice.SimulationError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"CPU {spice.cpu_minutes():.2f} minutes, bench and its OpenSTA runs", flush=True)


if __name__ == "__main__":
    main()
