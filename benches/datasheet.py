# ------------------------------------------------------------------------------
# datasheet.py    results table and curves from a CI run
# ------------------------------------------------------------------------------

import argparse
import sys
import textwrap
from pathlib import Path

from mtb import curves, model, plot, results

from .common import PERIOD

CONFIGURATIONS = ["signoff/muntimebalance.toml", "signoff/mtb_dline.toml"]
CONVERTER = "muntimebalance"


class Run:
    def __init__(self, build, commit, configurations, root):
        self.build = Path(build)
        self.commit = commit
        self.root = Path(root)
        self.configurations = [self.root / name for name in configurations]
        self.rows = [row for path in self.configurations for row in results.load_rows(path, self.root)]
        self.corners = results.load_corners(self.configurations[0], self.root)

    def spec(self, configuration):
        return self.build / "signoff" / configuration / "spec"

    def row(self, name):
        found = [row for row in self.rows if row.name == name]
        if len(found) != 1:
            raise results.ResultError(f"{len(found)} rows named {name}")
        return found[0]

    def figure(self, configuration, bench, corner, name):
        values = results.read_figures(self.spec(configuration) / bench / corner / "command.log", name)
        if len(values) != 1:
            raise results.ResultError(f"{bench} at {corner} printed {len(values)} values of {name}, not one")
        return values[0]

    def title(self, what, netlist):
        return f"{what}, {netlist}, CI run of commit {self.commit}"


# ------------------------------------------------------------------------------
# outputs
# ------------------------------------------------------------------------------

def table(run, doc):
    folders = {row.configuration: run.spec(row.configuration) for row in run.rows}
    text = results.render(results.table_rows(run.rows, folders, run.commit), run.commit)
    path = doc / "results.rst"
    path.write_text(text)
    return path


def codes(run, doc):
    sweeps = {corner: curves.read_sweep(run.spec(CONVERTER) / "sweep" / corner / "sweep.csv")
              for corner in results.CORNERS}
    return plot.plot_code_corners(sweeps, doc / "codes_corners.png",
                                  run.title("Codes of the sweep", "extracted array"))


def linearity(run, doc):
    models = {corner: curves.read_model(run.spec(CONVERTER) / "model" / corner / "model.csv")
              for corner in results.CORNERS}
    return plot.plot_linearity(models, doc / "inl_dnl.png", run.row("inl").maximum, run.row("dnl").maximum,
                               run.row("dnl_stretch").maximum, run.title("INL and DNL", "model"))


def corners(run, doc):
    lsb = {corner: run.figure(CONVERTER, "converter", corner, "lsb_ps") for corner in results.CORNERS}
    conversion = {corner: run.figure(CONVERTER, "converter", corner, "conversion_ns")
                  for corner in results.CORNERS}
    line = run.row("line16_lsb")
    array = {corner: results.read_figures(run.spec(line.configuration) / line.bench / corner / line.log,
                                          line.figure)[0]
             for corner in line.corners}
    limits = (run.row("lsb").minimum, run.row("lsb").maximum)
    return plot.plot_corner_figures(lsb, array, conversion, limits, doc / "lsb_corners.png",
                                    run.title("LSB and conversion time", "extracted array"))


def energy(run, doc):
    folder = run.spec(CONVERTER) / "energy" / "tt"
    waves = [path for path in sorted(folder.glob("run*/wave.txt"))
             if curves.SUPPLY in path.read_text(errors="replace").split("\n", 1)[0].lower()]
    if len(waves) != 1:
        raise curves.CurveError(f"{folder}: {len(waves)} runs record {curves.SUPPLY}, not one")
    cycles = curves.energy_cycles(waves[0], waves[0].parent / "deck.cir", run.corners["tt"]["vdd"], PERIOD)
    return plot.plot_energy(cycles, doc / "energy_tt.png",
                            run.title("Supply current and energy at tt", "extracted array, logic in kit cells"))


# ------------------------------------------------------------------------------
# mismatch
# ------------------------------------------------------------------------------

LINE_FIGURES = {5: "line16_lsb", 4: "line8_lsb", 3: "line4_lsb", 2: "line2_lsb", 1: "line1_lsb"}
PARTS = 4000
PART_SEED = 1


def sigma_of(samples):
    """Sigma over the samples of each value a sample prints, the largest
    where it prints several (the widths of codes 0 and -1), or None."""
    if samples is None:
        return None
    positions = list(zip(*samples))
    return max(results.statistic("sigma", list(values)) for values in positions)


def mismatch_sigmas(run):
    """Sigmas of the cell mismatch run at each corner that it sampled: the
    cell path, each line where the run printed it, and the lock widths."""
    row = run.row("cell_path_sigma")
    folder = run.spec(row.configuration) / row.bench
    corners = results.sample_corners(folder, results.CORNERS)
    if "tt" not in corners:
        raise results.ResultError(f"{folder}: no samples at tt")
    found = {}
    for corner in corners:
        path = results.sample_figures(folder, corner, row.samples, row.figure)
        if path is None:
            raise results.ResultError(f"{folder}: no {row.figure} in the samples at {corner}")
        lines = {cell: sigma_of(results.sample_figures(folder, corner, row.samples, name))
                 for cell, name in LINE_FIGURES.items()}
        found[corner] = {"path": sigma_of(path),
                         "lines": {cell: sigma for cell, sigma in lines.items() if sigma is not None},
                         "lock": sigma_of(results.sample_figures(folder, corner, row.samples, "lock_width_lsb"))}
    return found, row.samples


def mismatch(run, doc):
    """DNL and part yield of each corner's model under the cell path and
    line sigmas of the run's cell mismatch samples."""
    sigmas, samples = mismatch_sigmas(run)

    def text(value, digits=3):
        return "absent" if value is None else f"{value:.{digits}f}"

    lines = [f".. generated by benches/datasheet.py from the CI run of commit {run.commit}; do not edit",
             "",
             textwrap.fill(f"The cell mismatch bench of the CI run of commit {run.commit} gives the sigmas below, "
                           f"over {samples} fixed-seed samples of a schematic cell at each corner that it ran, each "
                           "in the sample's own LSB. A line that the run did not print is marked absent and "
                           "contributes nothing.", 79),
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - Corner",
             "     - Cell path (LSB)",
             *[f"     - {model.WEIGHT[cell]} LSB line (LSB)" for cell in model.LINE_CELLS],
             "     - Codes 0 and -1, bench (LSB)"]
    for corner, found in sigmas.items():
        lines += [f"   * - {corner}",
                  f"     - {text(found['path'])}",
                  *[f"     - {text(found['lines'].get(cell))}" for cell in model.LINE_CELLS],
                  f"     - {text(found['lock'])}"]

    lines += ["",
              textwrap.fill("Each corner's model takes those sigmas where the run sampled that corner and the "
                            "typical corner's elsewhere. The widths of codes 0 and -1 carry every cell and every "
                            "line, so their sigma leads the DNL at three sigma. The last two columns come from "
                            f"{PARTS} parts drawn with a fixed seed ({PART_SEED}), each part's DNL taken in its "
                            "own LSB of the +-16 slope and every code read by the cells' decisions, so that a "
                            "code whose transitions cross is missing.", 79),
              "",
              ".. list-table::",
              "   :header-rows: 1",
              "",
              "   * - Corner",
              "     - Sigmas from",
              "     - Nominal DNL (LSB)",
              "     - Sigma of code 0 (LSB)",
              "     - DNL at three sigma (LSB)",
              "     - Code 0 missing (%)",
              "     - Parts within DNL +-0.5 LSB (%)",
              "     - Parts with codes 0 and -1 (%)"]
    for corner in results.CORNERS:
        parameters = model.read(run.spec(CONVERTER) / "model" / corner / "parameters.toml")
        source = corner if corner in sigmas else "tt"
        cell, line = sigmas[source]["path"], sigmas[source]["lines"]
        nominal = model.linearity(model.transitions(parameters)).dnl
        spread = model.width_sigma(parameters, cell, line)
        parts = model.population(parameters, cell, line, PARTS, PART_SEED)
        lines += [f"   * - {corner}",
                  f"     - {source}",
                  f"     - {max(abs(value) for value in nominal.values()):.3f}",
                  f"     - {spread[0]:.3f}",
                  f"     - {model.dnl_at_sigma(parameters, cell, 3, line):.2f}",
                  f"     - {100 * model.missing_chance(parameters, cell, 0, line):.1f}",
                  f"     - {100 * parts.within:.1f}",
                  f"     - {100 * parts.lock:.1f}"]
    lines.append("")
    path = doc / "mismatch.rst"
    path.write_text("\n".join(lines))
    return path


# ------------------------------------------------------------------------------
# model transitions
# ------------------------------------------------------------------------------

def transitions(run, doc):
    """Each corner's 63 model transitions from the model bench's model.csv."""
    times = {corner: curves.read_transitions(run.spec(CONVERTER) / "model" / corner / "model.csv")
             for corner in results.CORNERS}
    lsb = {corner: (values[16 + 31] - values[-16 + 31]) / 32 for corner, values in times.items()}
    lines = [f".. generated by benches/datasheet.py from the CI run of commit {run.commit}; do not edit",
             "",
             textwrap.fill("The table below gives the model's transition times t(k), in ps, where the code "
                           f"changes from k - 1 to k, at each corner of the CI run of commit {run.commit} (model "
                           "bench, model with the parameters of that corner's block runs on the extracted "
                           "array). The LSB of the slope between the -16 and +16 transitions is "
                           + ", ".join(f"{lsb[corner]:.3f} ps at {corner}" for corner in results.CORNERS) + ".",
                           79),
             "",
             ".. list-table::",
             "   :header-rows: 1",
             "",
             "   * - k",
             *[f"     - {corner}" for corner in results.CORNERS]]
    for index, k in enumerate(curves.TRANSITIONS):
        lines.append(f"   * - {k:+d}")
        lines += [f"     - {times[corner][index]:.2f}" for corner in results.CORNERS]
    lines.append("")
    path = doc / "transitions.rst"
    path.write_text("\n".join(lines))
    return path


OUTPUTS = {"table": table, "mismatch": mismatch, "transitions": transitions, "codes": codes, "linearity": linearity,
           "corners": corners, "energy": energy}


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------

def commit_of(build, given):
    if given:
        return given
    path = Path(build) / "commit"
    if not path.is_file():
        sys.exit(f"no commit given, and {path} does not name one")
    words = path.read_text().split()
    if not words:
        sys.exit(f"{path} is empty")
    return words[0]


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python -m benches.datasheet")
    parser.add_argument("build", help="build folder of a CI run")
    parser.add_argument("--commit", help="commit of the run; default the first word of BUILD/commit")
    parser.add_argument("--doc", default="doc", help="folder for results.rst and the PNGs")
    parser.add_argument("--root", default=".", help="project root for the configurations")
    parser.add_argument("--config", action="append", help="sign-off configuration, repeatable")
    parser.add_argument("--only", action="append", choices=list(OUTPUTS))
    options = parser.parse_args(arguments)

    if not (Path(options.build) / "signoff").is_dir():
        sys.exit(f"{options.build}: no signoff folder, so no CI run to read")
    run = Run(options.build, commit_of(options.build, options.commit),
              options.config or CONFIGURATIONS, options.root)
    doc = Path(options.doc)
    doc.mkdir(parents=True, exist_ok=True)

    # Each output is written only when all its inputs were read, and every
    # output is tried, so one run names every missing bench.
    failed = []
    for name in options.only or OUTPUTS:
        try:
            print(f"{name}: wrote {OUTPUTS[name](run, doc)}", flush=True)
        except (ValueError, OSError) as error:
            failed.append(name)
            print(f"{name}: FAILED\n    " + str(error).replace("\n", "\n    "), flush=True)
    if failed:
        sys.exit(f"datasheet: {len(failed)} of {len(options.only or OUTPUTS)} outputs failed "
                 f"({', '.join(failed)}); nothing was written for them")


if __name__ == "__main__":
    main()
