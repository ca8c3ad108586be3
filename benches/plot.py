# ------------------------------------------------------------------------------
# plot.py    transfer plot of a sweep run for the datasheet
# ------------------------------------------------------------------------------

import sys

import numpy as np

from mtb import plot

COLUMNS = ("dt_ps", "code", "lsb_ps", "zero_ps")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python -m benches.plot SWEEP_CSV PNG")
    table = np.genfromtxt(sys.argv[1], delimiter=",", names=True)
    if table.size == 0 or any(name not in (table.dtype.names or ()) for name in COLUMNS):
        sys.exit(f"{sys.argv[1]}: no {', '.join(COLUMNS)} columns")
    dt, found = table["dt_ps"], table["code"].astype(int)
    lsb, zero = float(table["lsb_ps"][0]), float(table["zero_ps"][0])

    # points past +-5 ns would squeeze the staircase, so only the range is drawn
    shown = np.abs(dt - zero) < 40 * lsb
    plot.plot_codes(dt[shown], found[shown], lsb, sys.argv[2], zero_ps=zero,
                    title=f"sweep, tt, extracted array ({np.count_nonzero(~shown)} points past the range not drawn)")


if __name__ == "__main__":
    main()
