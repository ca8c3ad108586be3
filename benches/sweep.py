# ------------------------------------------------------------------------------
# sweep.py    codes of 16 conversions at 40 MHz
# ------------------------------------------------------------------------------

import numpy as np

from mtb import codes, spice

from .common import LONG_RELTOL, LONG_RUN, Bench, Lone, PERIOD, START, cosim_logic, code_at, cycles, edge, main

SEED = 2026
# two per code class mod 4 on each side, and past the range
IN_RANGE = [-29, 5, -18, 14, -11, 23, -4, 0, -1, 30]
BEYOND = [5e-9, -1e-9, 3e-9, -3e-9, 1e-9, -5e-9]
ORDER = [0, "+5", 1, "-1", 2, "+3", 3, 4, "-3", 5, 6, "+1", 7, 8, "-5", 9]
START_CYCLES = START + 5e-9


def intervals(lsb):
    fraction = np.random.default_rng(SEED).uniform(0.3, 0.7, len(IN_RANGE))
    inside = [(code + part) * lsb for code, part in zip(IN_RANGE, fraction)]
    beyond = {"+5": 5e-9, "-1": -1e-9, "+3": 3e-9, "-3": -3e-9, "+1": 1e-9, "-5": -5e-9}
    return [inside[item] if isinstance(item, int) else beyond[item] for item in ORDER]


def main_bench():
    bench = Bench("sweep")
    vdd = bench.vdd

    estimate = Lone(bench, full=False).lsb

    dts = intervals(estimate)
    s_rises, r_rises = cycles(dts, START_CYCLES)
    firsts = [START_CYCLES + number * PERIOD + min(0.0, dt) for number, dt in enumerate(dts)]
    stop = START_CYCLES + len(dts) * PERIOD
    reads = [first - 0.3e-9 for first in firsts[1:]] + [stop - 0.1e-9]

    saves = ["s", "r", "valid"] + [f"code_{bit}" for bit in range(5, -1, -1)]
    record = bench.run(bench.deck(s_rises, r_rises, stop, saves, logic=cosim_logic(), step=LONG_RUN, reltol=LONG_RELTOL))

    # dt at the converter's pins
    s_edges = [edge(record, "s", vdd / 2, n) for n in range(len(s_rises))]
    r_edges = [edge(record, "r", vdd / 2, n) for n in range(len(r_rises))]
    offset = np.mean([r - s for r, s in zip(r_edges, s_edges)]) - np.mean(np.array(r_rises) - np.array(s_rises))
    measured = np.array(dts) + offset

    found = np.array([code_at(record, time, vdd) for time in reads])
    lsb = codes.fit_lsb(measured, found)
    errors = codes.code_errors(measured, found, lsb)

    table = bench.folder / "sweep.csv"
    with table.open("w") as out:
        out.write("dt_ps,code,ideal,error\n")
        for dt, code, error in zip(measured, found, errors):
            out.write(f"{dt * 1e12:.3f},{code},{code - error},{error}\n")

    spice.print_figure("fitted_lsb_ps", lsb * 1e12)
    for error in errors:
        spice.print_figure("code_error_lsb", error)


if __name__ == "__main__":
    main(main_bench)
