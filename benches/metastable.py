# ------------------------------------------------------------------------------
# metastable.py    codes next to the sign and LSB-cell decisions
# ------------------------------------------------------------------------------

from mtb import codes, spice, transitions

from .common import Bench, Conversion, Searches, main

# cell and the transition that it decides
DECISIONS = [(5, 0), (1, 2), (0, 1)]
HALF = 0.01e-12         # the final pair of each search is the 0.01 ps points
FAR = 1e-12             # the farthest input judged on each side
MAX_RUNS = 14           # per decision search, final pair included


def main_bench():
    bench = Bench("metastable")
    searches = Searches(bench)
    searches.estimate_all([-16, 16] + [k for _, k in DECISIONS])

    # This bench's own LSB, from the ±16 transitions estimated by the
    # residue at cell 4's inputs; the converter bench locates and confirms
    # them.
    ends = {k: searches.estimate[k] for k in (-16, 16)}
    lsb = (ends[16] - ends[-16]) / 32
    if not lsb > 0:
        raise ValueError(f"LSB {lsb:.4g} is not positive")

    zero = None
    for cell, k in DECISIONS:
        # A run that stops at cells 1 and 0 costs almost a whole conversion,
        # so their searches run to completion and every run is judged. Their
        # first runs sit 0.025 LSB either side, where they can stand for the
        # 1 ps points.
        located = searches.decision(k, HALF, probe_lsb=0.025 if cell < 5 else 0.05, max_runs=MAX_RUNS,
                                    all_final=cell < 5)
        point = located.point
        if k == 0:
            zero = point
        ideal = transitions.ideal_transition(k, zero, lsb)

        # the final pair, every final run from 0.01 to 1 ps either side, and
        # one at 1 ps on a side that has none beyond half of it
        judged = {round(t.dt, 19): t.code for t in located.trials
                  if t.final and HALF * (1 - 1e-6) <= abs(t.dt - point) <= FAR * (1 + 1e-9)}
        judged.update({round(t.dt, 19): t.code for t in (located.below, located.above)})
        for side in (-1, 1):
            if not any(side * (dt - point) >= FAR / 2 for dt in judged):
                judged[round(point + side * FAR, 19)] = Conversion(bench, point + side * FAR).code()

        for dt, code in sorted(judged.items()):
            spice.print_figure("code_error_lsb", code - codes.metastable_ideal_code(dt, ideal, k))
        if k != 0:
            spice.print_figure("decision_error_lsb", (point - ideal) / lsb)
        print(f"M{cell}: decision {point * 1e12:.3f} ps, ideal transition {ideal * 1e12:.3f} ps; "
              + ", ".join(f"{(dt - point) * 1e12:+.3f} ps code {code}" for dt, code in sorted(judged.items())),
              flush=True)

    spice.print_figure("lsb_ps", lsb * 1e12)
    print(f"{bench.runs} runs", flush=True)


if __name__ == "__main__":
    main(main_bench)
