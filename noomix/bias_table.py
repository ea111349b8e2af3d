import csv
import math
import os
import re
import sys
from pathlib import Path

from . import ngspice
from .breakdown import bench
from .ngspice import includes
from .netlist import NetlistError, parse

TOP = "noomix"
TOP_FILE = "circuits/noomix.spice"
DUT = "xdut"
VCE_MIN_V = 0.4
MOS_CELLS = {"sg13_hv_nmos": "nsg13_hv_nmos", "sg13_hv_pmos": "nsg13_hv_pmos"}
NPN_CELL = "npn13g2"
BENCH_NODES = ("vcc", "vdd", "0", "rf", "lo", "ifp", "ifn", "tm1", "tm0", "dcmon")
ROWS_FILE = "bias_op.csv"
LEVELS_FILE = "bias_levels.csv"

# name, label, unit, scale, ngspice expression; the sums run over the device paths that match
LEVELS = [
    ("gm_drop", "VCC - vb_gm", "V", 1, "v(vcc) - v(xdut.vb_gm)"),
    ("lo_drop", "VCC - vb_lo", "V", 1, "v(vcc) - v(xdut.vb_lo)"),
    ("quad_drop", "VCC - vb_quad", "V", 1, "v(vcc) - v(xdut.vb_quad)"),
    ("ptat", "vb_ptat", "V", 1, "v(xdut.vb_ptat)"),
    ("ztc", "vb_ztc", "V", 1, "v(xdut.vb_ztc)"),
    ("sink_gate", "vg_sink", "V", 1, "v(xdut.vg_sink)"),
    ("tail", "gm tail current", "mA", 1e3, r"xcore\.xgm\.xqt\w"),
    ("quad_sink", "quad sink current, each side", "mA", 1e3, r"xcore\.xquad\.xqs1\w"),
    ("supply", "supply current, LO and RF off", "mA", 1e3, "-i(vcc)"),
]
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")

# every device of the bias block, and the sinks elsewhere that copy its references
LISTED = re.compile(r"^(xbias\.\w+|xcore\.xgm\.xqt\w|xcore\.xquad\.xqs\d\w|xcore\.xload\.xms\d|xlobuf\.xq3|xdet\.xm1)$")


class BiasError(Exception):
    pass


def devices(subckts, cell=TOP, prefix="", nets=None):
    """(path, kind, {terminal: flat net}) of every MOS and npn13G2 below cell, by instance path."""
    if cell not in subckts:
        raise BiasError(f"no .subckt {cell}")
    subckt = subckts[cell]
    if nets is None:
        nets = dict(zip(subckt.ports, BENCH_NODES))
    found = []
    for instance in subckt.instances():
        path = f"{prefix}{instance.name}"
        flat = [nets[node] if node in nets else (node if node == "0" else f"{DUT}.{prefix}{node}") for node in instance.nodes]
        if instance.cell in MOS_CELLS:
            found.append((path, instance.cell, dict(zip(("d", "g", "s"), flat))))
        elif instance.cell == NPN_CELL:
            found.append((path, NPN_CELL, dict(zip(("c", "b", "e"), flat))))
        elif instance.cell in subckts:
            inner = subckts[instance.cell]
            if len(inner.ports) != len(instance.nodes):
                raise BiasError(f"{path}: {len(instance.nodes)} nodes for the {len(inner.ports)} ports of {instance.cell}")
            found += devices(subckts, instance.cell, path + ".", dict(zip(inner.ports, flat)))
    return found


def volts(net):
    return "0" if net == "0" else f"v({net})"


def deck(paths, listed):
    lines = ["* bias operating point, lo and rf off", includes(paths), bench(TOP),
             "vrf rf_drive 0 dc 0", "rrf rf_drive rf 50", "vlo lo_drive 0 dc 0", "rlo lo_drive lo 50",
             ".control", "set num_threads=1", "op"]
    for index, (path, kind, nets) in enumerate(listed):
        if kind == NPN_CELL:
            device = f"@q.{DUT}.{path}.qnpn13g2"
            lines += [f"let vce_{index} = {volts(nets['c'])} - {volts(nets['e'])}", f"let ic_{index} = {device}[ic]",
                      f"print vce_{index} ic_{index}"]
        else:
            device = f"@n.{DUT}.{path}.{MOS_CELLS[kind]}"
            lines += [f"let vds_{index} = {device}[vds]", f"let vdsat_{index} = {device}[vdss]",
                      f"let id_{index} = {device}[ids]", f"print vds_{index} vdsat_{index} id_{index}"]
    for name, _, _, _, expression in LEVELS:
        if expression.startswith("xcore"):
            members = [index for index, (path, _, _) in enumerate(listed) if re.fullmatch(expression, path)]
            if not members:
                raise BiasError(f"no device for {name}")
            expression = " + ".join(f"ic_{index}" for index in members)
        lines += [f"let level_{name} = {expression}", f"print level_{name}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def printed(log):
    values = {}
    for name, found in ngspice.printed(log).items():
        if re.fullmatch(r"(\w+_\d+)|(level_\w+)", name) and not isinstance(found[-1], complex):
            values[name.lower()] = found[-1]
    return values


def levels(values):
    found = []
    for name, label, unit, scale, _ in LEVELS:
        value = values.get(f"level_{name}")
        if value is None or not math.isfinite(value):
            raise BiasError(f"no value of {label}")
        found.append({"name": name, "label": label, "unit": unit, "value": value * scale})
    return found


def rows(listed, values):
    table = []
    for index, (path, kind, nets) in enumerate(listed):
        def value(name):
            key = f"{name}_{index}"
            if key not in values or not math.isfinite(values[key]):
                raise BiasError(f"no {name} for {path}")
            return values[key]
        if kind == NPN_CELL:
            vce, current = value("vce"), value("ic")
            row = {"device": path, "kind": "npn", "current_ua": current * 1e6, "voltage_v": vce, "limit_v": VCE_MIN_V,
                   "margin_v": vce - VCE_MIN_V}
        else:
            vds, vdsat, current = abs(value("vds")), value("vdsat"), abs(value("id"))
            row = {"device": path, "kind": "nmos" if kind.endswith("nmos") else "pmos", "current_ua": current * 1e6,
                   "voltage_v": vds, "limit_v": vdsat, "margin_v": vds - vdsat}
        table.append(row)
    return table


def measure(folder, paths):
    subckts = {}
    for path in paths[1:]:
        for name, subckt in parse(Path(path).read_text(), Path(path).parent).items():
            subckts.setdefault(name, subckt)
    listed = [entry for entry in devices(subckts) if LISTED.match(entry[0])]
    if not listed:
        raise BiasError("no bias device found")
    try:
        logs, cpu = ngspice.run(folder, {"bias_op": deck(paths, listed)})
    except ngspice.SimulationError as error:
        raise BiasError(str(error))
    values = printed(logs["bias_op"])
    return rows(listed, values), levels(values), cpu


def worst(table):
    return min(table, key=lambda row: row["margin_v"])


def bench_main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP_FILE]
        table, found, cpu = measure(folder, paths)
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    except (BiasError, NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    with open(folder / ROWS_FILE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(table[0]))
        writer.writeheader()
        writer.writerows(table)
    with open(folder / LEVELS_FILE, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(found[0]))
        writer.writeheader()
        writer.writerows(found)
    low = worst(table)
    print(f"margin_min_v = {low['margin_v']:.4f}")
    print(f"lowest margin: {low['device']}")
    print(f"ngspice cpu time: {cpu:.0f} s")


def read_rows(path):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path} is missing")
    with open(path, newline="") as handle:
        table = list(csv.DictReader(handle))
    if not table:
        raise BiasError(f"{path} holds no rows")
    for row in table:
        for key in ("current_ua", "voltage_v", "limit_v", "margin_v"):
            try:
                row[key] = float(row[key])
            except (KeyError, TypeError, ValueError):
                raise BiasError(f"{path}: unreadable {key} of {row.get('device')}")
            if not math.isfinite(row[key]):
                raise BiasError(f"{path}: non-finite {key} of {row['device']}")
    return table


def grouped(table):
    """Rows of identical array instances (xqta to xqth) merged under one name."""
    merged = []
    for row in table:
        stem = re.sub(r"[a-h]$", "", row["device"]) if row["device"].startswith("xcore.") else None
        last = merged[-1] if merged else None
        same = last is not None and stem and last.get("stem") == stem and all(
            abs(last[key] - row[key]) <= 1e-4 * max(1.0, abs(row[key])) for key in ("current_ua", "voltage_v", "limit_v"))
        if same:
            last["device"] = f"{last['first']} to {row['device'].rsplit('.', 1)[1]}"
        else:
            merged.append({**row, "stem": stem, "first": row["device"]})
    return merged


def read_levels(path):
    path = Path(path)
    if not path.is_file():
        raise BiasError(f"{path} is missing")
    with open(path, newline="") as handle:
        found = {row["name"]: row for row in csv.DictReader(handle)}
    for name, label, unit, _, _ in LEVELS:
        try:
            value = float(found[name]["value"])
        except (KeyError, TypeError, ValueError):
            raise BiasError(f"{path}: no value of {label}")
        if not math.isfinite(value):
            raise BiasError(f"{path}: non-finite value of {label}")
        found[name]["value"] = value
    return found


def level_table(levels):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Output", *(f"     - {corner}" for corner in levels)]
    for name, label, unit, _, _ in LEVELS:
        lines.append(f"   * - {label} ({unit})")
        lines += [f"     - {found[name]['value']:.3f}" for found in levels.values()]
    return lines + [""]


def section(corners, levels, command):
    lines = ["Operating point", "---------------", "",
             f"Every MOS of the bias block and every sink that copies one of its references, from one operating point of the "
             f"whole macro on the schematic at each corner with the LO and RF off (`{command}`). The margin is Vds - Vdsat for "
             f"a MOS, with Vdsat as the kit's PSP model gives it, and Vce - {VCE_MIN_V:g} V for an npn13G2. The outputs of the "
             f"same runs:", "", *level_table(levels), "Devices at each corner:", ""]
    for corner, table in corners.items():
        low = worst(table)
        lines += [f"{corner}, lowest margin {low['margin_v']:.3f} V ({low['device']}):", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Device", "     - Type", "     - Current (uA)", "     - Vds or Vce (V)", "     - Vdsat or limit (V)",
                  "     - Margin (V)"]
        for row in grouped(table):
            lines += [f"   * - {row['device']}", f"     - {row['kind']}", f"     - {row['current_ua']:.4g}",
                      f"     - {row['voltage_v']:.3f}", f"     - {row['limit_v']:.3f}", f"     - {row['margin_v']:.3f}"]
        lines.append("")
    return lines


def write_main(arguments):
    if len(arguments) != 3:
        print("usage: python3 -m noomix.bias_table write RUN_FOLDER DOCUMENT COMMAND", file=sys.stderr)
        sys.exit(2)
    run, document, command = Path(arguments[0]), Path(arguments[1]), arguments[2]
    try:
        corners = {corner: read_rows(run / "spec" / "bias_op" / corner / ROWS_FILE) for corner in CORNERS}
        levels = {corner: read_levels(run / "spec" / "bias_op" / corner / LEVELS_FILE) for corner in CORNERS}
        text = document.read_text()
        start = text.find("\nOperating point\n---")
        end = text.find("\nLoop stability\n---")
        if start < 0 or end < start:
            raise BiasError(f"{document} has no Operating point section before Loop stability")
        document.write_text(text[:start + 1] + "\n".join(section(corners, levels, command)) + text[end:])
    except (BiasError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "write":
        write_main(sys.argv[2:])
    else:
        bench_main()


if __name__ == "__main__":
    main()
