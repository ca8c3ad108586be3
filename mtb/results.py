# ------------------------------------------------------------------------------
# results.py    datasheet results table from bench logs
# ------------------------------------------------------------------------------

import math
import re
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# The converter benches simulate the drawn array from its extracted netlist
# and every other block from its schematic.
SOURCES = {
    "converter":    "extracted array",
    "sweep":        "extracted array",
    "metastable":   "extracted array",
    "offset":       "extracted array",
    "energy":       "extracted array",
    "cellmismatch": "schematic cell",
    "dline":        "extracted array alone",
    "model":        "model",
    "logic":        "logic in Icarus",
    "flow":         "routed logic",
}
ROW_SOURCES = {"model_agreement": "model against extracted array"}

DECIMALS = {"ps": 2, "ns": 3, "pJ": 3, "LSB": 3, "LSB rms": 3}

FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


class ResultError(ValueError):
    pass


# ------------------------------------------------------------------------------
# figures printed by the benches
# ------------------------------------------------------------------------------

def read_figures(path, name, required=True):
    """Every value printed as 'name = value' in a bench log, in order. A
    log without the figure fails unless it is not required."""
    path = Path(path)
    if not path.is_file():
        raise ResultError(f"{path}: no such log")
    values = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != name:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise ResultError(f"{path}, line {number}: {name} is {match.group(2)!r}, not a number") from None
        if not math.isfinite(value):
            raise ResultError(f"{path}, line {number}: {name} is {match.group(2)}")
        values.append(value)
    if not values and required:
        raise ResultError(f"{path}: no line '{name} = number'")
    return values


# ------------------------------------------------------------------------------
# rows of the sign-off configurations
# ------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    bench: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    corners: tuple
    configuration: str
    log: str
    samples: int | None = None
    statistic: str | None = None
    stretch: bool = False
    project: bool = False
    no_corners: bool = False

    @property
    def signed(self):
        return self.minimum is not None and self.minimum < 0


def _parts(path, root):
    """A configuration and the files that it includes, each with a flag
    that is true for the configuration's own part."""
    path, root = Path(path), Path(root)
    own = tomllib.loads(path.read_text())
    included = own.get("include", [])
    parts = [(tomllib.loads((root / name).read_text()), False)
             for name in ([included] if isinstance(included, str) else included)]
    return own, parts + [(own, True)]


def load_corners(path, root):
    own, parts = _parts(path, root)
    corners = {corner["name"]: corner for part, _ in parts for corner in part.get("corner", [])}
    if not corners:
        raise ResultError(f"{path}: no corners")
    return corners


def load_rows(path, root):
    """Rows of one configuration and its included limits, the
    specification's rows first. A mismatch row without corners of its own
    is run at the typical corner alone."""
    own, parts = _parts(path, root)
    configuration = own.get("name", Path(path).stem)
    settings = load_corners(path, root)
    corners = list(settings)
    typical = tuple(name for name, corner in settings.items() if corner.get("process") == "tt")
    benches = {bench["name"]: bench for part, _ in parts for bench in part.get("bench", [])}

    rows = []
    for part, project in parts:
        for spec in part.get("spec", []):
            bench_name, _, figure = spec["figure"].partition(".")
            bench = benches.get(bench_name, {})
            rows.append(Row(
                name=spec["name"], bench=bench_name, figure=figure,
                minimum=spec.get("min"), maximum=spec.get("max"), unit=spec.get("unit", ""),
                corners=tuple(spec.get("corners", typical if "samples" in spec else corners)),
                configuration=configuration,
                log="run.log" if "deck" in bench else "command.log",
                samples=spec.get("samples"), statistic=spec.get("statistic"),
                stretch=bool(spec.get("stretch", False)), project=project,
                no_corners="no_corners" in bench))
    return rows


# ------------------------------------------------------------------------------
# values and margins
# ------------------------------------------------------------------------------

def corner_values(row, spec):
    """The row's values at each of its corners, a statistic where the row
    takes one over its samples."""
    folder = Path(spec) / row.bench
    if not folder.is_dir():
        raise ResultError(f"{folder}: bench {row.bench} is not in the run (row {row.name})")

    found = {}
    for corner in row.corners:
        if not row.samples:
            found[corner] = read_figures(folder / corner / row.log, row.figure)
            continue
        per_sample = [read_figures(folder / f"{corner}_sample_{number}" / row.log, row.figure)
                      for number in range(1, row.samples + 1)]
        if row.statistic is None:
            found[corner] = [value for values in per_sample for value in values]
            continue
        if any(len(values) != 1 for values in per_sample):
            raise ResultError(f"{folder}: row {row.name} takes one {row.figure} a sample")
        found[corner] = [statistic(row.statistic, [values[0] for values in per_sample])]
    return found


def sample_figures(folder, corner, samples, name):
    """One value of a figure from each numbered sample of a corner, in
    order, or None where no sample printed it. A figure that some samples
    print and others not, or print more than once, fails."""
    found = [read_figures(Path(folder) / f"{corner}_sample_{number}" / "command.log", name, required=False)
             for number in range(1, samples + 1)]
    if not any(found):
        return None
    if any(len(values) != len(found[0]) for values in found):
        raise ResultError(f"{folder}: {name} is printed {[len(values) for values in found]} times "
                          f"by the samples at {corner}")
    return found


def sample_corners(folder, corners):
    """Corners at which a mismatch bench has samples."""
    return [corner for corner in corners if any(Path(folder).glob(f"{corner}_sample_*/command.log"))]


def statistic(kind, values):
    if len(values) < 2:
        raise ResultError(f"a {kind} of {len(values)} samples")
    if kind == "sigma":
        return statistics.stdev(values)
    if kind == "mean":
        return statistics.fmean(values)
    raise ResultError(f"statistic {kind!r} is not handled")


def margin(value, minimum, maximum):
    """Distance to the nearer limit, negative outside the limits."""
    sides = [value - minimum if minimum is not None else math.inf,
             maximum - value if maximum is not None else math.inf]
    if sides == [math.inf, math.inf]:
        raise ResultError("a row without limits")
    return min(sides)


def worst(found, minimum, maximum):
    """The corner and value with the least margin, and that margin."""
    least = None
    for corner, values in found.items():
        for value in values:
            distance = margin(value, minimum, maximum)
            if least is None or distance < least[2]:
                least = (corner, value, distance)
    if least is None:
        raise ResultError("no values")
    return least


# ------------------------------------------------------------------------------
# table text
# ------------------------------------------------------------------------------

def number(value, unit, signed=False):
    if unit == "count" or (unit == "LSB" and float(value).is_integer()):
        text = f"{round(value):d}"
    elif unit in DECIMALS:
        text = f"{value:.{DECIMALS[unit]}f}"
    else:
        text = f"{value:.4g}"
    return f"+{text}" if signed and value > 0 else text


def with_unit(text, unit):
    return text if unit == "count" else f"{text} {unit}"


def limit_text(row):
    low, high = row.minimum, row.maximum
    if low is not None and high is not None:
        if low == high:
            return with_unit(f"exactly {high:g}", row.unit)
        return with_unit(f"{low:g} to {high:g}", row.unit)
    if low is not None:
        return with_unit(f"at least {low:g}", row.unit)
    return with_unit(f"at most {high:g}", row.unit)


def values_text(row, values):
    low, high = min(values), max(values)
    text = number(low, row.unit, row.signed)
    if number(high, row.unit, row.signed) != text:
        text += " to " + number(high, row.unit, row.signed)
    if row.samples and row.statistic:
        text += f", {row.statistic} of {row.samples}"
    return text


def row_label(row):
    marks = [mark for mark, present in (("project", row.project), ("stretch", row.stretch)) if present]
    return row.name + (f" ({', '.join(marks)})" if marks else "")


def source_text(row):
    if row.name in ROW_SOURCES:
        return ROW_SOURCES[row.name]
    if row.bench not in SOURCES:
        raise ResultError(f"bench {row.bench} of row {row.name} has no netlist description")
    return SOURCES[row.bench]


def table_rows(rows, spec_folders, commit):
    """Cells of the results table. Every error is gathered first, so one run
    names every missing bench and figure."""
    lines, errors = [], []
    for row in rows:
        try:
            strange = [corner for corner in row.corners if corner not in CORNERS]
            if strange:
                raise ResultError(f"row {row.name}: corner {strange[0]} has no column in the table")
            found = corner_values(row, spec_folders[row.configuration])
            corner, _, distance = worst(found, row.minimum, row.maximum)
            cells = [row_label(row), limit_text(row)]
            cells += [values_text(row, found[name]) if name in found else "n/a" for name in CORNERS]
            where = "" if row.no_corners or len(found) == 1 else f" at {corner}"
            cells += [with_unit(number(distance, row.unit), row.unit) + where,
                      f"{row.bench}, {commit}", source_text(row)]
            lines.append(cells)
        except (ResultError, OSError) as error:
            errors.append(str(error))
    if errors:
        raise ResultError("\n".join(errors))
    return lines


def render(cells, commit):
    header = ["Row", "Limit", *CORNERS, "Margin", "Run", "From"]
    text = [
        f".. results.rst    generated by make datasheet (benches/datasheet.py) from the CI run of commit {commit}",
        "",
        f"The table below holds every row as the CI run of commit {commit} printed it,",
        "from each bench's log. Where a row takes several values at a corner, the",
        "least and the greatest are given. The margin is the distance of the worst",
        "value to the nearer limit, negative where the row is missed. n/a marks a",
        "corner at which the row is not held, and a row of the logic or the flow,",
        "which no analog corner bears on, is given under tt.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
    ]
    for line in [header] + cells:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(text) + "\n"
