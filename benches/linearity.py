# ------------------------------------------------------------------------------
# linearity.py    all 63 transitions in transistors, against the model
# ------------------------------------------------------------------------------

import os
import threading

from mtb import model, spice, transitions

from .blocks import parameters
from .common import LIMIT, Bench, Conversion, Searches, main

# Each worker thread runs its own searches, one ngspice run at a time.
WORKERS = int(os.environ.get("LINEARITY_WORKERS", "3"))
MAX_RUNS = 10
HALF_LSB = 0.025        # half the bracket
PROBE_LSB = 0.05        # first step either side of the estimate


def main_bench():
    bench = Bench("linearity")
    blocks = parameters(bench.signoff, bench.folder / "blocks", noise=False)
    path = bench.folder / "parameters.toml"
    model.write(blocks, path)
    predicted = model.transitions(model.read(path))
    lsb = (predicted[16] - predicted[-16]) / 32

    # Each transition from the model's estimate, without the logic, so the
    # codes either side are not confirmed.
    pending = list(model.TRANSITIONS)
    found, failed = {}, {}
    lock = threading.Lock()

    def locate(searches, k):
        """Short runs, stopped once the deciding latch has granted, each
        standing as final. Near some transitions the latch's decision flips
        back and forth over about 1 ps from run to run, and the narrowest
        pair of runs that decide apart is then the transition."""
        cell = transitions.deciding_cell(k)[0]

        def run(dt, final):
            conversion = Conversion(bench, dt, until=cell)
            searches.take(conversion)
            outcome = searches.outcome(conversion, k)
            outcome.final = True
            return outcome

        return transitions.locate(run, predicted[k], HALF_LSB * lsb, MAX_RUNS, first_step=PROBE_LSB * lsb,
                                  limit=LIMIT * bench.vdd).point

    def work():
        searches = Searches(bench)
        searches.lsb = lsb
        while True:
            with lock:
                if not pending:
                    return
                k = pending.pop(0)
            try:
                point = locate(searches, k)
                with lock:
                    found[k] = point
                print(f"transition {k:+d}: {point * 1e12:.3f} ps, model {predicted[k] * 1e12:.3f} ps",
                      flush=True)
            except (transitions.SearchError, RuntimeError, ValueError) as error:
                with lock:
                    failed[k] = str(error)
                print(f"transition {k:+d}: not located: {error}", flush=True)

    threads = [threading.Thread(target=work) for _ in range(WORKERS)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()

    with open(bench.folder / "linearity.csv", "w") as csv:
        csv.write("k,transistors_ps,model_ps,difference_lsb\n")
        for k in model.TRANSITIONS:
            if k in found:
                csv.write(f"{k},{found[k] * 1e12:.4f},{predicted[k] * 1e12:.4f},"
                          f"{(predicted[k] - found[k]) / lsb:.4f}\n")
            else:
                csv.write(f"{k},nan,{predicted[k] * 1e12:.4f},nan\n")

    if failed:
        raise transitions.SearchError(f"{len(failed)} transitions not located: {sorted(failed)}")
    measured = model.linearity(found)
    modelled = model.linearity(predicted)
    for value in model.extremes(measured.inl.values()):
        spice.print_figure("inl_lsb", value)
    for value in model.extremes(measured.dnl.values()):
        spice.print_figure("dnl_lsb", value)
    for value in model.extremes((predicted[k] - found[k]) / measured.lsb for k in model.TRANSITIONS):
        spice.print_figure("model_error_lsb", value)
    print(f"model INL {modelled.inl[min(modelled.inl, key=lambda k: modelled.inl[k])]:+.3f} to "
          f"{max(modelled.inl.values()):+.3f} LSB, DNL {min(modelled.dnl.values()):+.3f} to "
          f"{max(modelled.dnl.values()):+.3f} LSB; {bench.runs} runs", flush=True)


if __name__ == "__main__":
    main(main_bench)
