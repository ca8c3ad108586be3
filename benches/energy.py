# ------------------------------------------------------------------------------
# energy.py    energy per conversion, logic in kit transistors
# ------------------------------------------------------------------------------

import numpy as np

from mtb import codes, energy, spice, stimulus

from .common import CYCLE_RELTOL, CYCLE_STEP, PERIOD, START, Bench, Searches, code_at, main

SEED         = 4040
CONVERSIONS  = 4
WARM_UP      = 1
START_CYCLES = START + 2e-9
READ_BEFORE  = 0.3e-9


def main_bench():
    bench = Bench("energy")
    bench.step = CYCLE_STEP
    bench.reltol = CYCLE_RELTOL
    vdd = bench.vdd

    # zero and LSB estimates from one run, for the code check only
    searches = Searches(bench)
    searches.estimate_all([0])
    zero, lsb = searches.estimate[0], searches.lsb

    count = WARM_UP + CONVERSIONS
    chosen = np.random.default_rng(SEED).integers(-30, 30, count)
    dts = [zero + (code + 0.5) * lsb for code in chosen]
    s_rises, r_rises = stimulus.cycles(dts, START_CYCLES, PERIOD)
    stimulus.check_intervals(s_rises, r_rises, dts, START_CYCLES, PERIOD)
    stop = START_CYCLES + count * PERIOD
    saves = ["i(vdd_ip)", "valid"] + [f"code_{bit}" for bit in range(5, -1, -1)]
    record = bench.run(bench.deck(s_rises, r_rises, stop, saves, logic=bench.cell_logic()))

    # every conversion within one LSB of its code
    reads = [START_CYCLES + n * PERIOD - READ_BEFORE for n in range(1, count)] + [stop - READ_BEFORE]
    found = np.array([code_at(record, time, vdd) for time in reads])
    errors = codes.code_errors(dts, found, lsb, zero)
    if np.max(np.abs(errors)) > 1:
        worst = int(np.argmax(np.abs(errors)))
        raise RuntimeError(f"dt {dts[worst] * 1e12:.1f} ps gave code {found[worst]}, {errors[worst]:+d} LSB off")

    # whole periods after the warm-up, each from just before its first edge
    begin = START_CYCLES + WARM_UP * PERIOD - 1e-9
    spice.print_figure("energy_pj", 1e12 * energy.energy_per_conversion(
        record.time, record["i(vdd_ip)"], vdd, begin, CONVERSIONS, PERIOD))


if __name__ == "__main__":
    main(main_bench)
