# ------------------------------------------------------------------------------
# metastable.py    codes next to the sign and LSB-cell decisions
# ------------------------------------------------------------------------------

from mtb import codes, spice

from .common import Bench, Lone, conversion_code, decision_point, main

# cell, transition that it decides
DECISIONS = [(5, 0), (1, 2), (0, 1)]
OFFSETS = [-1e-12, -0.1e-12, -0.01e-12, 0.01e-12, 0.1e-12, 1e-12]
MAX_RUNS = 24           # per bracket, to 0.001 ps by bisection


def main_bench():
    bench = Bench("metastable")
    lone = Lone(bench)

    for cell, k in DECISIONS:
        point = decision_point(bench, lone, cell, k * lone.lsb, 1.5 * lone.lsb, 1e-15, MAX_RUNS, logic=True)
        spice.print_figure(f"decision_m{cell}_ps", point * 1e12)
        for offset in OFFSETS:
            dt = point + offset
            code = conversion_code(bench, lone, dt, logic=True)
            spice.print_figure("code_error_lsb", code - codes.metastable_ideal_code(dt, point, k))


if __name__ == "__main__":
    main(main_bench)
