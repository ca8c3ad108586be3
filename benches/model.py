# ------------------------------------------------------------------------------
# model.py    INL, DNL and jitter from the error and noise model
# ------------------------------------------------------------------------------

import math
import sys

from mtb import model, spice, wave

from .blocks import BlockError, parameters


def main_bench():
    signoff = spice.signoff_environment()
    found = parameters(signoff, signoff.folder / "blocks")

    # the model reads its parameters back from the file that it keeps
    path = signoff.folder / "parameters.toml"
    model.write(found, path)
    kept = model.read(path)

    result, rows = model.table(kept)
    with open(signoff.folder / "model.csv", "w") as csv:
        csv.write("k,t_ps,inl_lsb,dnl_lsb\n")
        csv.writelines(f"{k},{t:.4f},{inl:.5f},{dnl:.5f}\n" for k, t, inl, dnl in rows)

    for value in model.extremes(result.inl.values()):
        spice.print_figure("inl_lsb", value)
    for value in model.extremes(result.dnl.values()):
        spice.print_figure("dnl_lsb", value)
    spice.print_figure("jitter_lsb", model.jitter(kept) / result.lsb)

    # jitter by block
    breakdown = model.jitter_breakdown(kept)
    total = sum(breakdown.values())
    print("jitter_lsb is an estimate from .noise: every block on the path at its own trip point, "
          "each stage's noise over its own slope, variances summed over both traces up to cell 0", flush=True)
    print(f"{'block':<10} {'count':>5} {'one, fs':>9} {'all, fs':>9} {'share':>7}", flush=True)
    for block, variance in breakdown.items():
        print(f"{block:<10} {model.PATH_BLOCKS[block]:>5} {kept.jitter[block] * 1e15:>9.1f} "
              f"{math.sqrt(variance) * 1e15:>9.1f} {100 * variance / total:>6.1f}%", flush=True)
    print(f"{'total':<10} {'':>5} {'':>9} {math.sqrt(total) * 1e15:>9.1f} {100:>6.1f}%", flush=True)

    worst_inl = max(result.inl, key=lambda k: abs(result.inl[k]))
    worst_dnl = max(result.dnl, key=lambda code: abs(result.dnl[code]))
    print(f"model LSB {result.lsb * 1e12:.3f} ps; worst INL {result.inl[worst_inl]:+.3f} LSB at {worst_inl:+d}, "
          f"worst DNL {result.dnl[worst_dnl]:+.3f} LSB at code {worst_dnl:+d}", flush=True)


def main():
    try:
        main_bench()
    except (spice.SimulationError, spice.SignoffError, wave.WaveformError, model.ModelError, BlockError,
            ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    finally:
        print(f"CPU {spice.cpu_minutes():.2f} minutes, bench and its ngspice runs", flush=True)


if __name__ == "__main__":
    main()
