# ------------------------------------------------------------------------------
# offset.py    zero-crossing offset of one mismatch sample
# ------------------------------------------------------------------------------

import numpy as np

from mtb import spice, transitions

from .common import FIRST_PROBE, LINE, Bench, Conversion, Searches, main

# Samples whose final pair runs to completion through the logic. The others
# stop at cell 5's decision, whose grant gives the sign of the code, because
# two whole conversions would double the cost of each of the 30 samples, and
# their periodic state comes from a cycle of the core cut below cell E5.
CODE_SAMPLES = 3


def main_bench():
    seed = spice.signoff_environment().seed
    whole = seed is None or seed <= CODE_SAMPLES
    bench = Bench("offset", warm_lowest=0 if whole else 5)

    # the zero's estimate from cell 5's residue, and this sample's LSB from
    # its own 16 LSB line, in one run that goes on through the line
    searches = Searches(bench)
    searches.take(Conversion(bench, FIRST_PROBE, until=5, through=LINE[1]))
    if 0 not in searches.estimate or searches.lsb is None:
        raise transitions.SearchError("the first run gave no zero or no LSB")

    # The first run serves as one side of the search, and the final pair
    # must change sign across the zero. Cell 5 sees both events by equal
    # paths and its latch difference is linear over a wide bracket, so a
    # secant over 16 half widths goes straight to the final pair.
    located = searches.locate(0, seeds=searches.seeds(0), logic=whole, confirm=False, trust=16)

    lsbs = [conversion.line_lsb() for conversion in searches.conversions if conversion.reached(LINE[1])]
    lsb = float(np.mean(lsbs))
    spice.print_figure("offset_lsb", located.point / lsb)
    spice.print_figure("sample_lsb_ps", lsb * 1e12)
    if whole:
        transitions.confirm_zero(located)
        print(f"codes {located.below.code} and {located.above.code} either side of the zero", flush=True)
    else:
        transitions.confirm_sign(located)
        print("cell 5 grants trace b below the zero and trace a above it; codes not run", flush=True)
    print(f"{bench.runs} runs", flush=True)


if __name__ == "__main__":
    main(main_bench)
