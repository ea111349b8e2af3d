import re
import sys
from collections import defaultdict
from pathlib import Path

NETS = ("rfp", "rfn", "bp", "bn", "lop", "lon", "e1", "e2", "cp", "cn", "op", "on", "ifp", "ifn", "ep", "en")
PAIRS = (("rfp", "rfn"), ("bp", "bn"), ("ep", "en"), ("cp", "cn"), ("e1", "e2"), ("op", "on"), ("ifp", "ifn"))
GROUNDS = ("gnd", "0")
SHOWN_FF = 0.5
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)


class CouplingError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise CouplingError(f"unreadable capacitance {text!r}")
    number, suffix = found.groups()
    return float(number) * SUFFIX.get((suffix or "").lower(), 1.0)


def net(node):
    """label name of an extracted node: magic's rc netlist splits a net into bp__label16xn1 and so on"""
    return node.split("__", 1)[0].lower()


def capacitors(text):
    """{(net, net): farad} summed over every capacitor of the netlist, each pair in sorted order"""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    found = defaultdict(float)
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or not fields[0][0] in "cC":
            continue
        if len(fields) < 4:
            raise CouplingError(f"line {number}: capacitor without two nodes and a value: {line!r}")
        a, b = sorted((net(fields[1]), net(fields[2])))
        if a == b:
            continue
        try:
            found[(a, b)] += value(fields[3])
        except CouplingError as error:
            raise CouplingError(f"line {number}: {error}") from None
    if not found:
        raise CouplingError("no capacitors in the netlist")
    return dict(found)


def between(caps, a, b):
    return caps.get(tuple(sorted((a, b))), 0.0)


def table(caps, nets=NETS):
    """per net: total, to ground and every coupling over SHOWN_FF, in fF"""
    rows = {}
    for name in nets:
        total = ground = 0.0
        others = {}
        for (a, b), farad in caps.items():
            if name not in (a, b):
                continue
            other = b if a == name else a
            total += farad
            if other in GROUNDS:
                ground += farad
            elif farad * 1e15 > SHOWN_FF:
                others[other] = others.get(other, 0.0) + farad * 1e15
        rows[name] = {"total": total * 1e15, "ground": ground * 1e15,
                      "couplings": dict(sorted(others.items(), key=lambda item: -item[1]))}
    return rows


def differential(caps):
    """(Cbp,rfp + Cbn,rfn) - (Cbp,rfn + Cbn,rfp) in fF, the LO-to-RF term that sets the IF offset"""
    same = between(caps, "bp", "rfp") + between(caps, "bn", "rfn")
    cross = between(caps, "bp", "rfn") + between(caps, "bn", "rfp")
    return (same - cross) * 1e15


def mismatch(rows, pair):
    p, n = (rows[name]["total"] for name in pair)
    mean = (p + n) / 2
    return 100.0 * (p - n) / mean if mean else 0.0


def report(caps):
    rows = table(caps)
    lines = [f"{'net':<5} {'total fF':>9} {'gnd fF':>8}  couplings over {SHOWN_FF} fF"]
    for name, row in rows.items():
        listed = ", ".join(f"{other} {farad:.2f}" for other, farad in row["couplings"].items())
        lines.append(f"{name:<5} {row['total']:9.2f} {row['ground']:8.2f}  {listed}")
    lines.append("")
    for pair in PAIRS:
        lines.append(f"{pair[0]}/{pair[1]} total mismatch {mismatch(rows, pair):+.2f} %")
    lines.append(f"differential sum (bp,rfp + bn,rfn) - (bp,rfn + bn,rfp) = {differential(caps):+.2f} fF")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 1:
        print("usage: python3 -m noomix.coupling NETLIST", file=sys.stderr)
        return 2
    try:
        print(report(capacitors(Path(argv[0]).read_text())))
    except (OSError, CouplingError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
