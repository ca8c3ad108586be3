# ------------------------------------------------------------------------------
# energy.py    energy per conversion, logic in kit transistors
# ------------------------------------------------------------------------------

import numpy as np

from mtb import codes, spice

from .common import LONG_RELTOL, LONG_RUN, PERIOD, START, Bench, Lone, cell_logic, code_at, cycles, main

SEED = 4040
CONVERSIONS = 8
WARM_UP = 1


def main_bench():
    bench = Bench("energy")
    vdd = bench.vdd

    estimate = Lone(bench, full=False).lsb

    count = WARM_UP + CONVERSIONS
    dts = list(np.random.default_rng(SEED).uniform(-30, 30, count) * estimate)
    start = START + 5e-9
    s_rises, r_rises = cycles(dts, start)
    stop = start + count * PERIOD
    saves = ["i(vdd_ip)", "valid"] + [f"code_{bit}" for bit in range(5, -1, -1)]
    record = bench.run(bench.deck(s_rises, r_rises, stop, saves, logic=cell_logic(), step=LONG_RUN, reltol=LONG_RELTOL))

    # every code within one LSB of floor(dt/LSB), the LSB fitted as in the sweep
    firsts = [start + n * PERIOD + min(0.0, dt) for n, dt in enumerate(dts)]
    reads = [first - 0.3e-9 for first in firsts[1:]] + [stop - 0.1e-9]
    found = [code_at(record, time, vdd) for time in reads]
    errors = codes.code_errors(dts, found)
    if max(abs(errors)) > 1:
        worst = int(np.argmax(abs(errors)))
        raise RuntimeError(f"dt {dts[worst] * 1e12:.1f} ps gave code {found[worst]}, {errors[worst]:+d} LSB off")

    # charge from the IP's supply over whole periods after the warm-up
    begin = start + WARM_UP * PERIOD - 2e-9
    window = (record.time >= begin) & (record.time <= begin + CONVERSIONS * PERIOD)
    current = -record["i(vdd_ip)"][window]
    charge = np.trapezoid(current, record.time[window])
    spice.print_figure("energy_pj", charge * vdd / CONVERSIONS * 1e12)


if __name__ == "__main__":
    main(main_bench)
