# ------------------------------------------------------------------------------
# datasheet.py    results table and curves from a CI run
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from mtb import curves, plot, results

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


OUTPUTS = {"table": table, "codes": codes, "linearity": linearity, "corners": corners, "energy": energy}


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
