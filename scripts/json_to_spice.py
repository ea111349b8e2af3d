import json
import re
import sys
from pathlib import Path

PORT_ORDER = ["tm1", "tm0", "sel_det", "sel_tail"]
SUPPLIES = ["VDD", "VSS"]


def cell_ports(spice_path):
    ports = {}
    for line in Path(spice_path).read_text().split("\n"):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = words[2:]
    return ports


def bit_names(module):
    # bus bits become tm1, tm0; a port name wins over an internal one
    names = {}
    for name, net in sorted(module["netnames"].items(), key=lambda item: item[0] not in module["ports"]):
        for index, bit in enumerate(net["bits"]):
            label = re.sub(r"\W", "_", name) + (str(index) if len(net["bits"]) > 1 else "")
            names.setdefault(bit, label)
    return names


def convert(json_path, spice_path, out_path, top="tm_decode"):
    module = json.loads(Path(json_path).read_text())["modules"][top]
    library = cell_ports(spice_path)
    names = bit_names(module)

    ports = [names[bit] for port in module["ports"].values() for bit in port["bits"]]
    if sorted(ports) != sorted(PORT_ORDER):
        raise SystemExit(f"error: ports {ports}, expected {PORT_ORDER}")

    lines = [f".subckt {top} {' '.join(PORT_ORDER + SUPPLIES)}"]
    for number, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in library:
            raise SystemExit(f"error: {kind} is not a standard cell of the kit")
        nodes = []
        for pin in library[kind]:
            if pin in SUPPLIES:
                nodes.append(pin)
                continue
            bits = cell["connections"].get(pin)
            if not bits or len(bits) != 1 or bits[0] not in names:
                raise SystemExit(f"error: pin {pin} of {name} ({kind}) is unconnected or tied to a constant")
            nodes.append(names[bits[0]])
        lines.append(f"x{number} {' '.join(nodes)} {kind}")
    lines.append(f".ends {top}")
    Path(out_path).write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    convert(*sys.argv[1:4])
