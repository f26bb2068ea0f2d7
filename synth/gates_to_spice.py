#!/usr/bin/env python3
"""Write a yosys JSON gate netlist as a SPICE subcircuit of kit standard cells."""

import argparse
import json
import re
import sys


def kit_ports(text):
    ports = {}
    for line in text.replace("\n+", " ").splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def net_names(module):
    names = {}
    ranked = sorted(module["netnames"].items(), key=lambda item: (item[1].get("hide_name", 0), item[0]))
    for name, net in ranked:
        bits = net["bits"]
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            if net.get("hide_name", 0):
                label = f"n{bit}"
            else:
                label = name if len(bits) == 1 else f"{name}_{index}"
            names.setdefault(bit, re.sub(r"[^\w]", "_", label).strip("_") or f"n{bit}")
    return names


def convert(netlist, cells_text, top, subckt, supplies=("vdd", "vss")):
    module = netlist["modules"][top]
    ports = kit_ports(cells_text)
    names = net_names(module)

    # ports
    port_names, seen = [], {}
    for name, port in module["ports"].items():
        if len(port["bits"]) != 1:
            raise ValueError(f"port {name} is a vector; run splitnets -ports first")
        bit = port["bits"][0]
        if isinstance(bit, str):
            raise ValueError(f"port {name} is tied to a constant")
        if bit in seen:
            raise ValueError(f"ports {seen[bit]} and {name} are one net")
        seen[bit] = name
        names[bit] = name
        port_names.append(name)

    # instances
    lines = [f".subckt {subckt} {' '.join(port_names)} {' '.join(supplies)}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in ports:
            raise ValueError(f"cell {name} is a {kind}, which the kit does not have")
        order = ports[kind]
        pins = {pin.upper(): bits for pin, bits in cell["connections"].items()}
        nodes = []
        for pin in order:
            if pin.upper() == "VDD":
                nodes.append(supplies[0])
            elif pin.upper() == "VSS":
                nodes.append(supplies[1])
            elif pin.upper() not in pins:
                raise ValueError(f"cell {name} ({kind}) has no connection on {pin}")
            else:
                bits = pins.pop(pin.upper())
                if len(bits) != 1 or isinstance(bits[0], str):
                    raise ValueError(f"pin {pin} of cell {name} is not one driven net")
                nodes.append(names[bits[0]])
        if pins:
            raise ValueError(f"cell {name} ({kind}) has pins {sorted(pins)} that the kit cell lacks")
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", help="yosys write_json output")
    parser.add_argument("cells", help="the kit's standard-cell SPICE")
    parser.add_argument("--top", required=True)
    parser.add_argument("--name", required=True, help="name of the written subcircuit")
    parser.add_argument("--out", required=True)
    options = parser.parse_args(argv)
    with open(options.netlist) as handle:
        netlist = json.load(handle)
    with open(options.cells) as handle:
        cells_text = handle.read()
    try:
        text = convert(netlist, cells_text, options.top, options.name)
    except (KeyError, ValueError) as error:
        sys.exit(f"gates_to_spice: {error}")
    with open(options.out, "w") as handle:
        handle.write(f"* {options.name}: {options.top} mapped on sg13g2_stdcell by yosys\n")
        handle.write(text)


if __name__ == "__main__":
    main()
