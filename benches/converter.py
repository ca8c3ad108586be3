# ------------------------------------------------------------------------------
# converter.py    LSB and transition errors of the core
# ------------------------------------------------------------------------------

from mtb import spice, transitions

from .common import Bench, Searches, main

TRANSITIONS = [0, 16, -16, 8, -8]


def main_bench():
    bench = Bench("converter")
    searches = Searches(bench)
    searches.estimate_all(TRANSITIONS)

    found = {k: searches.locate(k).point for k in TRANSITIONS}
    lsb, terr = transitions.lsb_and_terr(found)

    spice.print_figure("lsb_ps", lsb * 1e12)
    for k in sorted(terr):
        spice.print_figure("terr_lsb", terr[k])
    spice.print_figure("conversion_ns", max(searches.completions) * 1e9)
    print(f"transitions (ps): {', '.join(f'{k:+d} {found[k] * 1e12:.2f}' for k in sorted(found))}; "
          f"{bench.runs} runs", flush=True)


if __name__ == "__main__":
    main(main_bench)
