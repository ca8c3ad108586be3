#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# netlist_spice.py    Yosys JSON netlist to a kit-cell subcircuit
#-------------------------------------------------------------------------------
import argparse
import fnmatch
import json
import re
import sys

SUPPLY_PINS = {"VDD": "vdd", "VSS": "vss"}


def read_cell_pins(path):
    """Return the pin order of every .subckt in the kit's SPICE library."""
    pins = {}
    current = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words:
                continue
            if words[0].lower() == ".subckt":
                current = words[1]
                pins[current] = words[2:]
            elif words[0].startswith("+") and current is not None:
                pins[current].extend(" ".join(words)[1:].split())
            else:
                current = None
    return pins


def bit_names(ports):
    """Name every port bit, MSB first, as name_i or name."""
    names = {}
    order = []
    for port, info in ports.items():
        bits = info["bits"]
        for index in range(len(bits) - 1, -1, -1):
            name = f"{port}_{index}" if len(bits) > 1 else port
            bit = bits[index]
            if not isinstance(bit, int):
                raise SystemExit(f"port bit {name} is tied to constant {bit}")
            if bit in names:
                raise SystemExit(f"port bits {names[bit]} and {name} share one net")
            names[bit] = name
            order.append(name)
    return names, order


def net_names(module, names):
    """Name the internal nets from the public net names, else by number."""
    for netname, info in sorted(module["netnames"].items(), key=lambda item: item[1].get("hide_name", 0)):
        bits = info["bits"]
        base = re.sub(r"[^A-Za-z0-9_]", "_", netname.lstrip("\\$"))
        for index, bit in enumerate(bits):
            if isinstance(bit, int) and bit not in names:
                names[bit] = f"{base}_{index}" if len(bits) > 1 else base
                if info.get("hide_name", 0):
                    names[bit] = f"n{bit}"
    return names


def ordered_ports(ports, order):
    """The module's ports in the given order, which must name each once."""
    if order is None:
        return ports
    if sorted(order) != sorted(ports):
        raise SystemExit(f"port order {' '.join(order)} does not match the ports {' '.join(ports)}")
    return {name: ports[name] for name in order}


def convert(json_path, cells_path, top, subckt, command, origin="synthesized", order=None, leave_out=()):
    with open(json_path) as handle:
        design = json.load(handle)
    module = design["modules"][top]
    cell_pins = read_cell_pins(cells_path)

    names, port_order = bit_names(ordered_ports(module["ports"], order))
    names = net_names(module, names)

    cells = sorted(module["cells"].items())
    left = [name for name, cell in cells if any(fnmatch.fnmatch(cell["type"], pattern) for pattern in leave_out)]
    lines = [
        f"* {subckt}: generated from the {origin} netlist of {top} by `{command}`.",
        "* Do not edit. Regenerate it instead.",
    ]
    if leave_out:
        lines.append(f"* Cells without function are left out: {' '.join(leave_out)} ({len(left)} in this netlist).")
    lines += [
        "",
        f".subckt {subckt} {' '.join(port_order)} vdd vss",
    ]

    # Instances
    for index, (instance, cell) in enumerate(cells):
        kind = cell["type"]
        if instance in left:
            continue
        if kind not in cell_pins:
            raise SystemExit(f"{instance}: {kind} is not a kit cell")
        nodes = []
        for pin in cell_pins[kind]:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
                continue
            if pin not in cell["connections"]:
                raise SystemExit(f"{instance}: pin {pin} of {kind} is not connected")
            bit = cell["connections"][pin][0]
            if not isinstance(bit, int):
                raise SystemExit(f"{instance}: pin {pin} is tied to constant {bit}, map it to a tie cell")
            nodes.append(names[bit])
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\$")) if not cell.get("hide_name", 0) else f"u{index}"
        lines.append(f"x{label} {' '.join(nodes)} {kind}")

    lines += [f".ends {subckt}", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a Yosys netlist as a subcircuit of kit cells.")
    parser.add_argument("json", help="Yosys write_json netlist")
    parser.add_argument("cells", help="kit standard-cell SPICE library")
    parser.add_argument("output", help="SPICE file to write")
    parser.add_argument("--top", default="mtb_logic")
    parser.add_argument("--subckt", default="mtb_logic_cells")
    parser.add_argument("--command", default="make logic-netlist")
    parser.add_argument("--origin", default="synthesized", help="what the netlist is, for the header")
    parser.add_argument("--ports", nargs="+", help="port order of the subcircuit, by port name")
    parser.add_argument("--leave-out", nargs="+", default=[], help="cell name patterns to leave out")
    args = parser.parse_args(argv)

    text = convert(args.json, args.cells, args.top, args.subckt, args.command,
                   args.origin, args.ports, args.leave_out)
    with open(args.output, "w") as handle:
        handle.write(text)


if __name__ == "__main__":
    sys.exit(main())
