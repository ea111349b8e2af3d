import re
from dataclasses import dataclass, field
from pathlib import Path

GROUND = {"0"}


class NetlistError(Exception):
    pass


@dataclass
class Instance:
    name: str
    nodes: list
    cell: str
    parameters: list

    def text(self):
        return " ".join([self.name, *self.nodes, self.cell, *self.parameters])


@dataclass
class Subckt:
    name: str
    ports: list
    header_rest: list
    body: list = field(default_factory=list)

    def instances(self):
        return [line for line in self.body if isinstance(line, Instance)]

    def text(self):
        lines = [" ".join([".subckt", self.name, *self.ports, *self.header_rest])]
        lines += [line.text() if isinstance(line, Instance) else line for line in self.body]
        return "\n".join(lines + [f".ends {self.name}"])


@dataclass
class Device:
    path: str
    nodes: dict
    chain: list
    local_base: str


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw.strip()}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [re.sub(r"\s*=\s*", "=", line.lower()) for line in lines]


def tokens(line):
    # braces and quotes may hold spaces in a parameter expression
    return re.findall(r"(?:\{[^}]*\}|'[^']*'|[^\s{}']+)+", line)


def parse_instance(line):
    words = tokens(line)
    positional = [word for word in words if "=" not in word]
    parameters = words[len(positional):]
    if len(positional) < 2 or any("=" not in word for word in parameters):
        raise NetlistError(f"unreadable instance: {line}")
    return Instance(positional[0], positional[1:-1], positional[-1], parameters)


def parse(text, folder=None):
    """Subckts by name and the global nodes of a netlist."""
    subckts, globals_, current = {}, set(GROUND), None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".include" and folder is not None:
            included = Path(words[1].strip("\"'"))
            more, more_globals = parse(Path(folder, included).read_text(), Path(folder, included).parent)
            subckts.update(more)
            globals_ |= more_globals
        elif keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]} in {current.name}")
            if len(words) < 2:
                raise NetlistError(f"unnamed .subckt: {line}")
            rest = words[2:]
            split = next((i for i, word in enumerate(rest) if "=" in word or word == "params:"), len(rest))
            current = Subckt(words[1], rest[:split], rest[split:])
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            subckts[current.name] = current
            current = None
        elif keyword == ".global":
            globals_ |= set(words[1:])
        elif current is not None:
            current.body.append(parse_instance(line) if keyword.startswith("x") else line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts, globals_


def flatten(subckts, globals_, top, path, nets, device_cell="npn13g2", device_ports=("c", "b", "e", "bn")):
    """Every instance of device_cell under top, with the net names that ngspice gives them."""
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    found = []

    def walk(cell, prefix, mapping, chain):
        for instance in subckts[cell].instances():
            local = {}
            for node in instance.nodes:
                if node in mapping:
                    local[node] = mapping[node]
                elif node in globals_:
                    local[node] = node
                else:
                    local[node] = f"{prefix}.{node}"
            here = f"{prefix}.{instance.name}"
            step = chain + [(cell, instance.name)]
            if instance.cell == device_cell:
                if len(instance.nodes) != len(device_ports):
                    raise NetlistError(f"{here}: {device_cell} with {len(instance.nodes)} nodes")
                nodes = {port: local[node] for port, node in zip(device_ports, instance.nodes)}
                found.append(Device(here, nodes, step, instance.nodes[device_ports.index("b")]))
            elif instance.cell in subckts:
                child = subckts[instance.cell]
                if len(child.ports) != len(instance.nodes):
                    raise NetlistError(f"{here}: {len(instance.nodes)} nodes for .subckt {child.name} of {len(child.ports)} ports")
                if any(cell == instance.cell for cell, _ in step):
                    raise NetlistError(f"{here}: .subckt {instance.cell} contains itself")
                walk(instance.cell, here, dict(zip(child.ports, (local[node] for node in instance.nodes))), step)

    if len(subckts[top].ports) != len(nets):
        raise NetlistError(f".subckt {top} has {len(subckts[top].ports)} ports, the bench gives {len(nets)}")
    walk(top, path, dict(zip(subckts[top].ports, nets)), [])
    return found


def lift_base(subckts, device, suffix="_lift", port="lift_base"):
    """Copies of the subckts on a device's path, with its base taken out to a new last port."""
    copies = []
    for depth, (cell, instance_name) in enumerate(device.chain):
        original = subckts[cell]
        copy = Subckt(original.name + suffix, original.ports + [port], list(original.header_rest), [])
        for line in original.body:
            if isinstance(line, Instance) and line.name == instance_name:
                if depth == len(device.chain) - 1:
                    nodes = [port if index == 1 else node for index, node in enumerate(line.nodes)]
                    line = Instance(line.name, nodes, line.cell, line.parameters)
                else:
                    line = Instance(line.name, line.nodes + [port], line.cell + suffix, line.parameters)
            copy.body.append(line)
        copies.append(copy)
    return copies
