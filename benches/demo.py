# ------------------------------------------------------------------------------
# demo.py    a handful of conversions at tt, printed as they finish
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

from mtb import codes, spice

from .common import Bench, Conversion, Searches, main

# in LSB, and one interval past the range in seconds
POINTS = [("lsb", 3.5), ("lsb", -7.5), ("lsb", 20.5), ("lsb", -0.5), ("lsb", -27.5), ("s", 1e-9)]
PROCESSES = 2


def netlist_views(bench):
    """The cells that signoff assembled for this run, from its netlist folder:
    NAME.schematic.spice from a schematic, NAME.spice extracted from a layout."""
    folder = Path(bench.folder).parents[2] / "netlists"
    names = [path.name for path in folder.glob("*.spice")]
    if not names:
        raise spice.SignoffError(f"{folder}: no netlists")
    extracted = sorted(name[:-len(".spice")] for name in names if not name.endswith(".schematic.spice"))
    schematic = [name for name in names if name.endswith(".schematic.spice")]
    return (f"{', '.join(extracted) or 'no cell'} extracted from its layout, "
            f"{len(schematic)} cells from their schematics")


def main_bench():
    bench = Bench("demo")
    print(f"corner {bench.signoff.corner}, netlist: {netlist_views(bench)}; "
          "logic: mtb_logic in Icarus co-simulation (d_cosim)", flush=True)

    # zero and LSB from one run that stops at cell 4
    searches = Searches(bench)
    searches.estimate_all([0])
    zero, lsb = searches.estimate[0], searches.lsb
    print(f"zero {zero * 1e12:+.2f} ps and LSB {lsb * 1e12:.2f} ps, estimated from one run", flush=True)

    dts = [zero + value * lsb if unit == "lsb" else value for unit, value in POINTS]
    print(f"{'dt (ps)':>10} {'code':>5} {'ideal':>6}", flush=True)
    with ThreadPoolExecutor(PROCESSES) as pool:
        pending = {pool.submit(Conversion, bench, dt): dt for dt in dts}
        for done in as_completed(pending):
            dt = pending[done]
            code = done.result().code()
            ideal = codes.ideal_code(dt - zero, lsb)
            print(f"{dt * 1e12:10.2f} {code:5d} {ideal:6d}", flush=True)
    spice.print_figure("conversions", len(dts))


if __name__ == "__main__":
    main(main_bench)
