import re
from dataclasses import dataclass, field
from pathlib import Path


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
    """Subckts by name; a later definition of a name is ignored, as in ngspice."""
    subckts, current = {}, None
    for line in logical_lines(text):
        words = tokens(line)
        keyword = words[0]
        if keyword == ".include" and folder is not None:
            included = Path(folder, words[1].strip("\"'"))
            for name, subckt in parse(included.read_text(), included.parent).items():
                subckts.setdefault(name, subckt)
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
            subckts.setdefault(current.name, current)
            current = None
        elif current is not None:
            current.body.append(parse_instance(line) if keyword.startswith("x") else line)
    if current is not None:
        raise NetlistError(f".subckt {current.name} has no .ends")
    return subckts


def chain(subckts, top, path, device_cell="npn13g2"):
    """The (subckt, instance) steps from top down to the device at a dotted instance path."""
    steps, cell = [], top
    names = path.lower().split(".")
    for depth, name in enumerate(names):
        if cell not in subckts:
            raise NetlistError(f"{path}: no .subckt {cell}")
        instance = next((line for line in subckts[cell].instances() if line.name == name), None)
        if instance is None:
            raise NetlistError(f"{path}: no instance {name} in .subckt {cell}")
        steps.append((cell, instance))
        cell = instance.cell
    if cell != device_cell:
        raise NetlistError(f"{path} is a {cell}, not a {device_cell}")
    return steps


def lift_base(subckts, steps, suffix="_lift", port="lift_base", base_index=1):
    """Copies of the subckts on a device's path, with its base taken out to a new last port."""
    copies = []
    for depth, (cell, target) in enumerate(steps):
        original = subckts[cell]
        copy = Subckt(original.name + suffix, original.ports + [port], list(original.header_rest), [])
        for line in original.body:
            if line is target:
                if depth == len(steps) - 1:
                    nodes = [port if index == base_index else node for index, node in enumerate(line.nodes)]
                    line = Instance(line.name, nodes, line.cell, line.parameters)
                else:
                    line = Instance(line.name, line.nodes + [port], line.cell + suffix, line.parameters)
            copy.body.append(line)
        copies.append(copy)
    return copies


def expose(subckts, top, instance, nets, top_nets=(), suffix="_probed"):
    """Copies of top and of the cell of one of its instances, with nets of that cell and of top brought out as new
    last ports of the top copy, in the order given; a net of the cell is named instance_net there."""
    if top not in subckts:
        raise NetlistError(f"no .subckt {top}")
    target = next((line for line in subckts[top].instances() if line.name == instance), None)
    if target is None:
        raise NetlistError(f"no instance {instance} in .subckt {top}")
    cell = subckts.get(target.cell)
    if cell is None:
        raise NetlistError(f"no .subckt {target.cell}")
    for net in nets:
        if net in cell.ports or not any(net in line.nodes for line in cell.instances()) and not any(
                f" {net} " in f" {line} " for line in cell.body if isinstance(line, str)):
            raise NetlistError(f"{net} is a port of {cell.name} or no net inside it")
    outer = [f"{instance}_{net}" for net in nets]
    inner = Subckt(cell.name + suffix, cell.ports + list(nets), list(cell.header_rest), list(cell.body))
    body = [Instance(line.name, line.nodes + outer, line.cell + suffix, line.parameters) if line is target else line
            for line in subckts[top].body]
    copy = Subckt(top + suffix, subckts[top].ports + outer + list(top_nets), list(subckts[top].header_rest), body)
    return [inner, copy]
