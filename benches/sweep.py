# ------------------------------------------------------------------------------
# sweep.py    codes of conversions at 40 MHz, cycle after cycle
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from mtb import codes, spice, stimulus, wave

from .common import CYCLE_RELTOL, CYCLE_STEP, HIGH, PERIOD, START, Bench, Searches, code_at, main

# Each in-range point is (code, fraction of an LSB above its transition).
# The cycle after each point beyond the range must still convert.
TYPICAL = [
    [(11, 0.5), (12, 0.5), ("ns", 5), (-1, 0.1), (0, 0.9), (1, 0.9)],
    [("ns", -5), (1, 0.1), (-2, 0.9), ("ns", 3), (-8, 0.5), (-7, 0.5)],
    [(-2, 0.1), ("ns", -3), (-3, 0.9), ("ns", 1), (2, 0.1), (23, 0.5)],
    [("ns", -1), (29, 0.5), (30, 0.5), (-30, 0.5), (-29, 0.5), (-20, 0.5)],
]
CORNER = [[("ns", 5), (-27, 0.5), ("ns", -5), (25, 0.5), (5, 0.5), (6, 0.5), (-12, 0.5), (17, 0.5)]]

# pairs one LSB apart at mid-code, whose codes must differ by exactly one
ADJACENT = [((11, 0.5), (12, 0.5)), ((-8, 0.5), (-7, 0.5)), ((29, 0.5), (30, 0.5)),
            ((-30, 0.5), (-29, 0.5)), ((5, 0.5), (6, 0.5))]

START_CYCLES = START + 2e-9
READ_BEFORE  = 0.3e-9   # code read this long before the next cycle's first edge

# Relaxation and idle run at the energy bench's looser tolerance: from just
# after a cycle's later falling edge to shortly before the next first edge.
LOOSE_AFTER  = 0.2e-9
TIGHT_BEFORE = 1e-9
TIGHT_RELTOL = 1e-4     # the header's, for the conversions


def interval(point, zero, lsb):
    kind, value = point
    if kind == "ns":
        return value * 1e-9
    return zero + (kind + value) * lsb


def relaxations(dts, start):
    """Stages of a transient that loosen the tolerance from just after each
    cycle's later falling edge to shortly before the next cycle's first
    rising edge, and tighten it again for the conversion."""
    stages = []
    for number, dt in enumerate(dts[:-1]):
        base = start + number * PERIOD
        loose = base + abs(dt) + HIGH + LOOSE_AFTER
        tight = base + PERIOD - TIGHT_BEFORE
        stages.append(([f"time > {loose:.6e}"], [f"option reltol={TIGHT_RELTOL:g}"] if number else []))
        stages.append(([f"time > {tight:.6e}"], [f"option reltol={CYCLE_RELTOL:g}"]))
    stages.append(([f"time > {start + len(dts) * PERIOD:.6e}"], [f"option reltol={TIGHT_RELTOL:g}"]))
    return stages


def cycles(bench, points, zero, lsb, logic):
    """One transient of conversions at 40 MHz, and the code of each."""
    dts = [interval(point, zero, lsb) for point in points]
    s_rises, r_rises = stimulus.cycles(dts, START_CYCLES, PERIOD)
    stimulus.check_intervals(s_rises, r_rises, dts, START_CYCLES, PERIOD)
    stop = START_CYCLES + len(dts) * PERIOD
    reads = [START_CYCLES + n * PERIOD - READ_BEFORE for n in range(1, len(dts))] + [stop - READ_BEFORE]

    saves = ["valid"] + [f"code_{bit}" for bit in range(5, -1, -1)]
    record = bench.run(bench.deck(s_rises, r_rises, stop, saves, logic=logic,
                                  stages=relaxations(dts, START_CYCLES)))
    if record.time[-1] < stop * (1 - 1e-9):
        raise wave.WaveformError(f"{record.path}: the run ended at {record.time[-1]:.6g} s, before {stop:.6g} s")
    return dts, [code_at(record, time, bench.vdd) for time in reads]


def main_bench():
    # Every run of this bench, the searches too, takes the longer largest
    # step, which sets the cost of the idle half of each cycle. The bench's
    # own LSB and zero come from the same setting. At a reltol of 3e-4
    # mid-code points near the ends of the range came out one code off at
    # ss_hot, where every point was exact at the header's 1e-4.
    bench = Bench("sweep")
    bench.step = CYCLE_STEP
    vdd = bench.vdd

    # LSB and zero of this bench, from the residues at the deciding latches'
    # inputs in runs that stop at cells 5 and 4
    searches = Searches(bench)
    found = searches.estimate_all([0, 16, -16])
    lsb = (found[16] - found[-16]) / 32
    zero = found[0]
    if not lsb > 0:
        raise ValueError(f"LSB {lsb:.4g} is not positive")

    # At tt the cycles run as four transients side by side, so that the
    # bench, and the planted fault that runs it again, stay short. Each
    # transient starts idle, and every point beyond the range is followed by
    # its next conversion in the same transient.
    runs = TYPICAL if bench.signoff.corner == "tt" else CORNER
    logic = bench.pin_loads() + "\n" + bench.cosim_logic()
    with ThreadPoolExecutor(len(runs)) as pool:
        results = list(pool.map(lambda run: cycles(bench, run, zero, lsb, logic), runs))
    points = [point for run in runs for point in run]
    dts = [dt for found in results for dt in found[0]]
    found_codes = [code for found in results for code in found[1]]
    errors = codes.code_errors(dts, found_codes, lsb, zero)
    ideal = np.array(found_codes) - errors

    table = bench.folder / "sweep.csv"
    with table.open("w") as out:
        out.write("dt_ps,code,ideal,error,lsb_ps,zero_ps\n")
        for dt, code, expected, error in zip(dts, found_codes, ideal, errors):
            out.write(f"{dt * 1e12:.3f},{code},{expected},{error},{lsb * 1e12:.4f},{zero * 1e12:.4f}\n")

    for error in errors:
        spice.print_figure("code_error_lsb", error)
    for first, second in ADJACENT:
        if first in points and second in points:
            step = found_codes[points.index(second)] - found_codes[points.index(first)]
            spice.print_figure("code_step_lsb", step)
    spice.print_figure("lsb_ps", lsb * 1e12)


if __name__ == "__main__":
    main(main_bench)
