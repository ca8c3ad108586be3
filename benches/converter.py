# ------------------------------------------------------------------------------
# converter.py    LSB and transition errors of the core
# ------------------------------------------------------------------------------

from mtb import spice, transitions

from .common import Bench, Lone, conversion_code, decision_point, main

# transition and the cell that decides it
DECIDING = {0: 5, 16: 4, -16: 4, 8: 3, -8: 3}
MAX_RUNS = 10           # per bracket, its ends included
CONFIRM_STEP = 0.2      # LSB either side of a transition


def main_bench():
    bench = Bench("converter")
    lone = Lone(bench)
    if lone.code != 31:
        raise RuntimeError(f"a lone S edge gives code {lone.code}, not +31")

    found = {}
    for k, cell in DECIDING.items():
        root = decision_point(bench, lone, cell, k * lone.lsb, 1.5 * lone.lsb, 0.05 * lone.lsb, MAX_RUNS)
        transitions.confirm(lambda dt: conversion_code(bench, lone, dt), root, k, CONFIRM_STEP * lone.lsb)
        found[k] = root

    lsb, terr = transitions.lsb_and_terr(found)
    spice.print_figure("lsb_ps", lsb * 1e12)
    for k in sorted(terr):
        spice.print_figure("terr_lsb", terr[k])
    spice.print_figure("conversion_ns", lone.completion * 1e9)


if __name__ == "__main__":
    main(main_bench)
