# ------------------------------------------------------------------------------
# plot.py    transfer plot of a sweep run for the datasheet
# ------------------------------------------------------------------------------

import sys

import numpy as np

from mtb import codes, plot


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python -m benches.plot SWEEP_CSV PNG")
    table = np.genfromtxt(sys.argv[1], delimiter=",", names=True)
    if table.size == 0 or "dt_ps" not in table.dtype.names or "code" not in table.dtype.names:
        sys.exit(f"{sys.argv[1]}: no dt_ps and code columns")
    dt, found = table["dt_ps"], table["code"].astype(int)
    lsb = codes.fit_lsb(dt, found)

    # points past +-5 ns would squeeze the staircase, so only the range is drawn
    shown = np.abs(dt) < 40 * lsb
    plot.plot_codes(dt[shown], found[shown], lsb, sys.argv[2],
                    title=f"sweep bench, tt, schematic ({np.count_nonzero(~shown)} saturation points not drawn)")


if __name__ == "__main__":
    main()
