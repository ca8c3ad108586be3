# ------------------------------------------------------------------------------
# offset.py    zero-crossing offset of one mismatch sample
# ------------------------------------------------------------------------------

from mtb import spice

from .common import Bench, Lone, decision_point, main

MAX_RUNS = 12           # to 0.01 LSB, finer than the 0.05 LSB of the transitions


def main_bench():
    bench = Bench("offset")

    # this sample's LSB, from its own 16-unit line
    lone = Lone(bench, full=False)
    zero = decision_point(bench, lone, 5, 0.0, 1.5 * lone.lsb, 0.01 * lone.lsb, MAX_RUNS)
    spice.print_figure("offset_lsb", zero / lone.lsb)
    spice.print_figure("sample_lsb_ps", lone.lsb * 1e12)


if __name__ == "__main__":
    main(main_bench)
