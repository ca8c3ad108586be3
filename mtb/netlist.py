# ------------------------------------------------------------------------------
# netlist.py    cell pins on the nets of a gate-level netlist
# ------------------------------------------------------------------------------

import re
from pathlib import Path


class NetlistError(ValueError):
    pass


KEYWORDS = {"module", "endmodule", "input", "output", "inout", "wire", "reg", "assign"}
INSTANCE = re.compile(r"^\s*(\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.S | re.M)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")
BIT = re.compile(r"^\\?([\w$]+)\s*(?:\[(\d+)\])?$")


def net_name(expression):
    """q1[0] as q1_0, a plain net as itself."""
    match = BIT.match(expression.strip())
    if not match:
        raise NetlistError(f"connection {expression!r} is not a single net")
    name, index = match.groups()
    return f"{name}_{index}" if index is not None else name


def read_pins(path, module):
    """For every net, the (cell, pin) pairs on it, in the given module."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: file not found")
    text = re.sub(r"/\*.*?\*/", "", path.read_text(errors="replace"), flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\bendmodule\b", text, re.S)
    if not match:
        raise NetlistError(f"{path}: no module {module}")

    pins = {}
    body = match.group(1)
    for cell, instance, connections in INSTANCE.findall(body):
        if cell in KEYWORDS:
            continue
        found = CONNECTION.findall(connections)
        if not found:
            raise NetlistError(f"{path}: instance {instance} of {cell} has no named connections")
        for pin, expression in found:
            if expression:
                pins.setdefault(net_name(expression), []).append((cell, pin))
    if not pins:
        raise NetlistError(f"{path}: module {module} has no cell instances")
    return pins
