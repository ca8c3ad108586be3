# ------------------------------------------------------------------------------
# periodic.py    state of a circuit one 40 MHz cycle on
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import numpy as np

PERIOD = 25e-9      # 40 MHz


class StateError(ValueError):
    pass


# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------

def read_raw(path):
    """Names and values of an ngspice raw file of one real plot, ASCII or
    binary. Returns (names, array of points by variables)."""
    path = Path(path)
    if not path.is_file():
        raise StateError(f"{path}: raw file not found")
    data = path.read_bytes()
    marker = re.search(rb"^(Values|Binary):\r?\n", data, re.MULTILINE)
    if not marker:
        raise StateError(f"{path}: no Values or Binary section")
    header = data[:marker.start()].decode(errors="replace")

    def field(name):
        found = re.search(rf"^{name}:\s*(.+)$", header, re.MULTILINE)
        if not found:
            raise StateError(f"{path}: no {name} line")
        return found.group(1).strip()

    if "complex" in field("Flags"):
        raise StateError(f"{path}: complex data, not a transient")
    try:
        count, points = int(field("No. Variables")), int(field("No. Points"))
    except ValueError:
        raise StateError(f"{path}: unreadable variable or point count") from None
    names = []
    listing = re.split(r"^Variables:[ \t]*\r?$", header, maxsplit=1, flags=re.MULTILINE)
    if len(listing) != 2:
        raise StateError(f"{path}: no Variables section")
    for line in listing[1].strip().splitlines():
        parts = line.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise StateError(f"{path}: unreadable variable line {line.strip()!r}")
        names.append(parts[1])
    if len(names) != count or count < 2 or names[0] != "time":
        raise StateError(f"{path}: {len(names)} variables listed against {count}, time first")

    body = data[marker.end():]
    if marker.group(1) == b"Binary":
        if len(body) < 8 * count * points:
            raise StateError(f"{path}: binary data cut short ({len(body)} bytes for {points} points)")
        values = np.frombuffer(body[:8 * count * points], dtype="<f8").reshape(points, count)
    else:
        tokens = body.split()
        if len(tokens) != points * (count + 1):
            raise StateError(f"{path}: {len(tokens)} values for {points} points of {count} variables")
        try:
            values = np.array([float(token) for index, token in enumerate(tokens)
                               if index % (count + 1)]).reshape(points, count)
        except ValueError:
            raise StateError(f"{path}: non-numeric value") from None
    if not np.all(np.isfinite(values)):
        raise StateError(f"{path}: NaN or infinite values")
    return names, values


def read_cycle(path, period=PERIOD):
    """A raw file of one cycle, as read_raw, which fails unless its run
    reached the end of the cycle: a state taken part of the way through is
    not the one that the next conversion meets."""
    names, values = read_raw(path)
    if not math.isclose(values[-1, 0], period, rel_tol=1e-9, abs_tol=1e-15):
        raise StateError(f"{path}: the run ends at {values[-1, 0]:.6g} s, not at the cycle's end {period:.6g} s")
    return names, values


def node(name):
    """Node of a voltage vector, or None for a model's internal node (a name
    with '#') and for anything that is not a node voltage."""
    match = re.fullmatch(r"v\(([^()#]+)\)", name)
    return match.group(1) if match else None


# ------------------------------------------------------------------------------
# state and .ic lines
# ------------------------------------------------------------------------------

def final_state(names, values):
    """Voltage of every circuit node at the last point."""
    state = {node(name): float(values[-1, index]) for index, name in enumerate(names) if node(name)}
    if not state:
        raise StateError("no node voltages")
    return state


def ic_lines(state, keep=None):
    """.ic lines that start a transient from the state. Nodes for which keep
    returns False are left to the operating point."""
    lines = [f".ic v({name})={value:.6g}" for name, value in sorted(state.items())
             if keep is None or keep(name)]
    if not lines:
        raise StateError("no node kept for the .ic lines")
    return lines


def write_ic(state, path, title, keep=None):
    Path(path).write_text(f"* {title}\n" + "\n".join(ic_lines(state, keep)) + "\n")
    return Path(path)


def excursion(names, values, vdd, start=0.0):
    """The node that goes farthest beyond the rails from start on: (node,
    volts beyond the nearer rail, time). A node within the rails gives a
    negative excursion."""
    time = values[:, 0]
    kept = time >= start
    if not np.any(kept):
        raise StateError(f"no point after {start:.6g} s")
    worst = (None, -math.inf, None)
    for index, name in enumerate(names):
        if not node(name):
            continue
        column = values[kept, index]
        above, below = column - vdd, -column
        for beyond in (above, below):
            position = int(np.argmax(beyond))
            if beyond[position] > worst[1]:
                worst = (node(name), float(beyond[position]), float(time[kept][position]))
    if worst[0] is None:
        raise StateError("no node voltages")
    return worst
