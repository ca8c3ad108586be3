# ------------------------------------------------------------------------------
# liberty.py    cell tables and pin capacitances from Liberty
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    args: list
    attributes: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    def find(self, kind, name=None):
        return [group for group in self.groups
                if group.kind == kind and (name is None or group.args[:1] == [name])]


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------

TOKEN = re.compile(r'\s*(?:("(?:[^"\\]|\\.)*")|([{}():;,])|([^\s{}():;,"]+))', re.S)


def _tokens(text, source):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    position, tokens = 0, []
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            if text[position:].strip():
                raise LibertyError(f"{source}: unreadable text near {text[position:position + 40]!r}")
            break
        string, mark, word = match.groups()
        if string is not None:
            tokens.append(("string", string[1:-1]))
        elif mark is not None:
            tokens.append((mark, mark))
        elif word is not None:
            tokens.append(("word", word))
        position = match.end()
    return tokens


def _parse(tokens, source):
    position = 0

    def expect(kind):
        nonlocal position
        if position >= len(tokens) or tokens[position][0] != kind:
            found = tokens[position][1] if position < len(tokens) else "end of text"
            raise LibertyError(f"{source}: expected {kind!r}, found {found!r}")
        position += 1
        return tokens[position - 1][1]

    def statements(group):
        nonlocal position
        while position < len(tokens) and tokens[position][0] != "}":
            name = expect("word")
            if tokens[position][0] == ":":
                position += 1
                value = tokens[position][1]
                position += 1
                if position < len(tokens) and tokens[position][0] == ";":
                    position += 1
                group.attributes[name] = value
                continue
            expect("(")
            args = []
            while tokens[position][0] != ")":
                if tokens[position][0] in ("word", "string"):
                    args.append(tokens[position][1])
                elif tokens[position][0] != ",":
                    raise LibertyError(f"{source}: unexpected {tokens[position][1]!r} in {name}")
                position += 1
            position += 1
            if position < len(tokens) and tokens[position][0] == "{":
                position += 1
                child = Group(name, args)
                statements(child)
                expect("}")
                group.groups.append(child)
            else:
                if position < len(tokens) and tokens[position][0] == ";":
                    position += 1
                group.attributes[name] = args

    top = Group("top", [])
    try:
        statements(top)
    except IndexError:
        raise LibertyError(f"{source}: text ends inside a group") from None
    if position != len(tokens):
        raise LibertyError(f"{source}: unbalanced braces")
    return top


def read_cells(path, names):
    """The named cell groups of a Liberty library."""
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: file not found")
    text = path.read_text(errors="replace")
    cells = {}
    for name in names:
        match = re.search(rf'^\s*cell\s*\(\s*"?{re.escape(name)}"?\s*\)\s*{{', text, re.M)
        if not match:
            raise LibertyError(f"{path}: no cell {name}")
        depth, end = 1, match.end()
        while depth and end < len(text):
            depth += {"{": 1, "}": -1}.get(text[end], 0)
            end += 1
        if depth:
            raise LibertyError(f"{path}: cell {name} is not closed")
        groups = _parse(_tokens(text[match.start():end], f"{path}, cell {name}"), f"{path}, cell {name}").groups
        cells[name] = groups[0]
    return cells


# ------------------------------------------------------------------------------
# pins and tables
# ------------------------------------------------------------------------------

def pin(cell, name):
    found = cell.find("pin", name)
    if not found:
        raise LibertyError(f"cell {cell.args[0]} has no pin {name}")
    return found[0]


def capacitance(cell, name):
    value = pin(cell, name).attributes.get("capacitance")
    if value is None:
        raise LibertyError(f"pin {name} of {cell.args[0]} has no capacitance")
    return float(value)


def arc(cell, output, related, timing_type=None):
    for timing in pin(cell, output).find("timing"):
        if timing.attributes.get("related_pin") == related and (
                timing_type is None or timing.attributes.get("timing_type") == timing_type):
            return timing
    raise LibertyError(f"cell {cell.args[0]} has no {timing_type or 'timing'} arc from {related} to {output}")


def _numbers(value, what):
    try:
        return np.array([float(item) for item in ",".join(value if isinstance(value, list) else [value]).split(",")])
    except ValueError:
        raise LibertyError(f"{what}: unreadable numbers {value!r}") from None


def lookup(timing, table, first, second):
    """Bilinear interpolation of a 2-D table, extrapolated linearly past its
    ends as timing tools do."""
    found = timing.find(table)
    if not found:
        raise LibertyError(f"no table {table}")
    group = found[0]
    for key in ("index_1", "index_2", "values"):
        if key not in group.attributes:
            raise LibertyError(f"table {table} has no {key}")
    index_1 = _numbers(group.attributes["index_1"], f"{table} index_1")
    index_2 = _numbers(group.attributes["index_2"], f"{table} index_2")
    rows = [_numbers(row, f"{table} values") for row in group.attributes["values"]]
    values = np.array(rows)
    if values.shape != (index_1.size, index_2.size):
        raise LibertyError(f"table {table} has {values.shape} values for {index_1.size} x {index_2.size} indices")

    def bracket(index, x):
        i = int(np.clip(np.searchsorted(index, x) - 1, 0, index.size - 2))
        return i, (x - index[i]) / (index[i + 1] - index[i])

    i, u = bracket(index_1, first)
    j, v = bracket(index_2, second)
    low = values[i, j] + v * (values[i, j + 1] - values[i, j])
    high = values[i + 1, j] + v * (values[i + 1, j + 1] - values[i + 1, j])
    return float(low + u * (high - low))
