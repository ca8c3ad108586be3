# ------------------------------------------------------------------------------
# converter.py    LSB, transition errors and the model's carries
# ------------------------------------------------------------------------------

from mtb import model, spice, transitions

from .blocks import parameters
from .common import Bench, Searches, main

TERR = [0, 16, -16, 8, -8]
ONES = [1, -1]


def main_bench():
    bench = Bench("converter")

    # the model from this bench's own block runs
    blocks = parameters(bench.signoff, bench.folder / "blocks", noise=False)
    path = bench.folder / "parameters.toml"
    model.write(blocks, path)
    kept = model.read(path)

    # The +-1 transitions start from the model, which saves the runs that
    # would reach cell 0 only to estimate them.
    searches = Searches(bench)
    searches.estimate_all(TERR)
    for k in ONES:
        searches.estimate.setdefault(k, model.transition(kept, k))

    found = {k: searches.locate(k).point for k in TERR + ONES}
    lsb, terr = transitions.lsb_and_terr({k: found[k] for k in TERR})

    spice.print_figure("lsb_ps", lsb * 1e12)
    for k in sorted(terr):
        spice.print_figure("terr_lsb", terr[k])
    spice.print_figure("conversion_ns", max(searches.completions) * 1e9)
    print(f"transitions (ps): {', '.join(f'{k:+d} {found[k] * 1e12:.2f}' for k in sorted(found))}; "
          f"{bench.runs} runs", flush=True)

    errors = model.carry_errors(kept, found)
    for k in model.CARRIES:
        spice.print_figure("carry_model_error_lsb", errors[k])
    print("model against transistors (LSB): " + ", ".join(f"{k:+d} {errors[k]:+.3f}" for k in model.CARRIES),
          flush=True)


if __name__ == "__main__":
    main(main_bench)
