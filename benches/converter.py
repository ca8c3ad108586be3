# ------------------------------------------------------------------------------
# converter.py    LSB, transition errors and the model's carries
# ------------------------------------------------------------------------------

import numpy as np

from mtb import model, periodic, spice, transitions, wave

from .blocks import parameters
from .common import Bench, Conversion, Searches, main

TERR = [0, 16, -16, 8, -8]
ONES = [1, -1]
ENDS = [31.5, -31.5]        # the range's ends, in LSB, for the conversion time
TM_NODES = [("xcore.ca5", "xcore.xe5.ta"), ("xcore.cb5", "xcore.xe5.tb")]


def first_cycle_figures(bench, names, values):
    """Tm of cell E5 in the cycle from the idle, and the node that goes
    farthest beyond the rails over that cycle."""
    node, beyond, time = periodic.excursion(names, values, bench.vdd)
    index = {name: number for number, name in enumerate(names)}
    record = wave.Waveform(bench.folder / "periodic" / "state.raw", names,
                           [values[:, number] for number in range(len(names))])
    tms = []
    for start, end in TM_NODES:
        if f"v({start})" not in index or f"v({end})" not in index:
            raise wave.WaveformError(f"the recorded cycle has no {start} or {end}")
        tms.append(edge_time(record, end, bench.vdd) - edge_time(record, start, bench.vdd))
    return node, beyond, time, tms


def edge_time(record, node, vdd):
    times = wave.crossings(record, f"v({node})", vdd / 2, "rise")
    if not len(times):
        raise wave.WaveformError(f"{record.path}: {node} does not rise")
    return float(times[0])


def main_bench():
    bench = Bench("converter")
    names, values = bench.record_cycle()
    node, beyond, when, first_tm = first_cycle_figures(bench, names, values)
    del names, values

    # the model from this bench's own block runs
    blocks = parameters(bench.signoff, bench.folder / "blocks", noise=False)
    path = bench.folder / "parameters.toml"
    model.write(blocks, path)
    kept = model.read(path)

    # Every search starts from the model's transition.
    searches = Searches(bench)
    predicted = model.transitions(kept)
    searches.lsb = (predicted[16] - predicted[-16]) / 32
    searches.estimate.update({k: predicted[k] for k in TERR + ONES})

    # Cell 0 decides the +-1 transitions at the end of the conversion, so
    # their searches run final runs only, the first pair as close as the
    # result needs.
    found = {k: searches.locate(k).point for k in TERR}
    found.update({k: searches.locate(k, probe_lsb=0.025, all_final=True).point for k in ONES})
    lsb, terr = transitions.lsb_and_terr({k: found[k] for k in TERR})

    # conversion time over the whole range, at its ends
    zero = found[0]
    ends = [Conversion(bench, zero + value * lsb, until=0) for value in ENDS]
    completions = searches.completions + [run.completion() for run in ends]

    spice.print_figure("lsb_ps", lsb * 1e12)
    for k in sorted(terr):
        spice.print_figure("terr_lsb", terr[k])
    spice.print_figure("conversion_ns", max(completions) * 1e9)
    spice.print_figure("conversion_min_ns", min(completions) * 1e9)
    print(f"transitions (ps): {', '.join(f'{k:+d} {found[k] * 1e12:.2f}' for k in sorted(found))}; "
          f"{bench.runs} runs", flush=True)
    print("conversion time at the range's ends (ns): "
          + ", ".join(f"{value:+.1f} LSB {run.completion() * 1e9:.3f}" for value, run in zip(ENDS, ends)),
          flush=True)

    errors = model.carry_errors(kept, found)
    for k in model.CARRIES:
        spice.print_figure("carry_model_error_lsb", errors[k])
    print("model against transistors (LSB): " + ", ".join(f"{k:+d} {errors[k]:+.3f}" for k in model.CARRIES),
          flush=True)

    # Tm of cell E5 from the idle and from the periodic state, and the
    # largest excursion beyond the rails over the first cycle
    second = Conversion(bench, zero + 0.5 * lsb, until=4, extra_saves=[end for _, end in TM_NODES])
    second_tm = [second.rise(end) - second.rise(start) for start, end in TM_NODES]
    spice.print_figure("tm_first_cycle_ps", np.mean(first_tm) * 1e12)
    spice.print_figure("tm_second_cycle_ps", np.mean(second_tm) * 1e12)
    spice.print_figure("rail_excursion_mv", beyond * 1e3)
    print(f"Tm of E5, traces a and b (ps): first cycle {first_tm[0] * 1e12:.1f} and {first_tm[1] * 1e12:.1f}, "
          f"second cycle {second_tm[0] * 1e12:.1f} and {second_tm[1] * 1e12:.1f}; farthest beyond the rails "
          f"in the first cycle: {node} by {beyond * 1e3:.0f} mV at {when * 1e9:.2f} ns", flush=True)


if __name__ == "__main__":
    main(main_bench)
