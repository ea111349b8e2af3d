import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .netlist import NetlistError, flatten, lift_base, parse

TOP = "noomix"
TOP_NETS = ["vcc", "vdd", "0", "rf", "lo", "ifp", "ifn", "tm1", "tm0", "dcmon"]
RF_HZ = 5.81e9
LO_HZ = 5.79e9
RF_DBM = -10
LO_DBM = {"lo_high": -4, "lo_low": -10}
SETTLE_S = 100e-9
WINDOW_S = 100e-9
MAX_STEP_S = 4e-12
VCE_LIMIT_V = 1.5
TABLE_ROWS = 8
PARALLEL_RUNS = 2

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?"
ERROR = re.compile(r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|measure .* failed", re.I)


class BreakdownError(Exception):
    pass


def source_amplitude(dbm):
    # open-circuit amplitude of a 50 ohm source delivering dbm into a matched load
    return 2 * math.sqrt(2 * 50 * 1e-3 * 10 ** (dbm / 10))


def volts(net):
    return "0" if net == "0" else f"v({net})"


def bench(top_cell, extra_nodes=()):
    nodes = " ".join(["vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon", *extra_nodes])
    return f"""xdut {nodes} {top_cell}
vcc vcc 0 dc {{vdd}}
vdd vdd 0 dc {{vdd_core}}
vtm1 tm1_drive 0 dc 0
rtm1 tm1_drive tm1 1k
vtm0 tm0_drive 0 dc 0
rtm0 tm0_drive tm0 1k
rifp ifp 0 2k
cifp ifp 0 1p
rifn ifn 0 2k
cifn ifn 0 1p
rmon dcmon 0 1meg
cmon dcmon 0 10p
"""


def drives(lo_dbm):
    return f"""vrf rf_drive 0 dc 0 sin(0 {source_amplitude(RF_DBM):.6g} {RF_HZ:.6g})
rrf rf_drive rf 50
vlo lo_drive 0 dc 0 sin(0 {source_amplitude(lo_dbm):.6g} {LO_HZ:.6g})
rlo lo_drive lo 50
"""


def includes(extra=()):
    lines = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    return "\n".join(lines + [f'.include "{path}"' for path in extra]) + "\n"


def transient_deck(devices, lo_dbm, with_bias):
    nets = sorted({device.nodes[port] for device in devices for port in ("c", "e", "b")} - {"0"})
    lines = [f"* breakdown, rf {RF_DBM} dbm, lo {lo_dbm} dbm", includes(), bench(TOP), drives(lo_dbm), ".control", "set num_threads=1"]
    lines.append("save " + " ".join(volts(net) for net in nets))
    if with_bias:
        lines.append("op")
        for index, device in enumerate(devices):
            lines.append(f"let base_{index} = {volts(device.nodes['b'])}")
            lines.append(f"print base_{index}")
    lines.append(f"tran {MAX_STEP_S:.3g} {SETTLE_S + WINDOW_S:.4g} 0 {MAX_STEP_S:.3g}")
    for index, device in enumerate(devices):
        lines.append(f"let vce_{index} = {volts(device.nodes['c'])} - {volts(device.nodes['e'])}")
        lines.append(f"meas tran vce_peak_{index} max vce_{index} from={SETTLE_S:.4g} to={SETTLE_S + WINDOW_S:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance_deck(device, copies_path, base_volts):
    net = device.nodes["b"]
    lines = [f"* base resistance of {device.path}", includes([copies_path]), bench(TOP + "_lift", ["lift_base"]),
             drives(LO_DBM["lo_high"]),
             f"vlift lift_base 0 dc {base_volts:.6g}",
             f"itest 0 {net} dc 0",
             ".control", "set num_threads=1", f"tf v({net}) itest", "print transfer_function", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(folder, jobs):
    """Run decks two at a time; a log with an error or a failed exit is fatal."""
    logs = {}
    pending = list(jobs.items())
    while pending:
        batch, pending = pending[:PARALLEL_RUNS], pending[PARALLEL_RUNS:]
        running = []
        for name, text in batch:
            (folder / f"{name}.sp").write_text(text)
            log = open(folder / f"{name}.log", "w")
            running.append((name, log, subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log,
                                                        stderr=subprocess.STDOUT, env={**os.environ, "PDK": "ihp-sg13g2"})))
        for name, log, process in running:
            code = process.wait()
            log.close()
            text = (folder / f"{name}.log").read_text(errors="replace")
            errors = [line.strip() for line in text.split("\n") if ERROR.search(line)]
            if code != 0 or errors:
                raise BreakdownError(f"ngspice run {name} failed (exit {code}): {'; '.join(errors[:3])}")
            logs[name] = text
    return logs


def values(log, prefix, count, run):
    found = {}
    for name, number in re.findall(rf"(?m)^\s*{prefix}_(\d+)\s*=\s*({NUMBER})(?:\s|$)", log, re.I):
        found[int(name)] = float(number)
    missing = [index for index in range(count) if index not in found or not math.isfinite(found[index])]
    if missing:
        raise BreakdownError(f"run {run}: no {prefix} value for device {missing[0]}")
    return [found[index] for index in range(count)]


def worst(rows, key):
    """Rows sorted worst first; ties keep their order."""
    return sorted(rows, key=lambda row: -row[key])


def measure(folder, netlist_path):
    text = Path(netlist_path).read_text()
    subckts, globals_ = parse(text, Path(netlist_path).parent)
    devices = flatten(subckts, globals_, TOP, "xdut", TOP_NETS)
    if not devices:
        raise BreakdownError(f"no npn13G2 under .subckt {TOP}")

    decks = {name: transient_deck(devices, dbm, name == "lo_high") for name, dbm in LO_DBM.items()}
    logs = simulate(folder, decks)
    bases = values(logs["lo_high"], "base", len(devices), "lo_high")
    peaks = [max(pair) for pair in zip(*(values(logs[name], "vce_peak", len(devices), name) for name in LO_DBM))]

    rows = [{"path": device.path, "vce": peak, "rb": None, "device": device, "base": base}
            for device, peak, base in zip(devices, peaks, bases)]
    exposed = [row for row in rows if row["vce"] > VCE_LIMIT_V]
    jobs = {}
    for index, row in enumerate(exposed):
        copies = folder / f"lift_{index}.spice"
        copies.write_text("\n\n".join(copy.text() for copy in lift_base(subckts, row["device"])) + "\n")
        jobs[f"lift_{index}"] = resistance_deck(row["device"], copies, row["base"])
    logs = simulate(folder, jobs)
    for index, row in enumerate(exposed):
        found = re.search(rf"(?m)^\s*transfer_function\s*=\s*({NUMBER})(?:\s|$)", logs[f"lift_{index}"], re.I)
        if not found or not math.isfinite(float(found[1])):
            raise BreakdownError(f"run lift_{index}: no base resistance for {row['path']}")
        row["rb"] = abs(float(found[1]))
    return rows


def table(rows):
    ranked = worst(rows, "vce")[:TABLE_ROWS]
    width = max(len(row["path"]) for row in ranked)
    lines = [f"{'device':<{width}}  vce_peak_v  rb_ohm"]
    for row in ranked:
        rb = "-" if row["rb"] is None else f"{row['rb']:.1f}"
        lines.append(f"{row['path']:<{width}}  {row['vce']:10.4f}  {rb}")
    return lines


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        rows = measure(folder, os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    except (BreakdownError, NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    exposed = [row for row in rows if row["rb"] is not None]
    print(f"vce_peak_v = {worst(rows, 'vce')[0]['vce']:.4f}")
    if exposed:
        print(f"rb_max_ohm = {worst(exposed, 'rb')[0]['rb']:.1f}")
    else:
        print(f"no npn13G2 exceeds {VCE_LIMIT_V} V, so no base was lifted")
        print("rb_max_ohm = 0")
    for line in table(rows):
        print(line)


if __name__ == "__main__":
    main()
