import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import ngspice
from .ngspice import includes, source_amplitude
from .netlist import NetlistError, chain, lift_base, parse
from .tones import LO_HZ, RF_HZ

TOP = "noomix"
TOP_FILE = "circuits/noomix.spice"
DUT = "xdut"
DEVICE_MODEL = "npn13g2_nx_vbic"
RF_DBM = [-10]
LO_DBM = [-4, -10]
SETTLE_S = 20e-9
WINDOW_S = 50e-9
MAX_STEP_S = 4e-12
VCE_LIMIT_V = 1.5
PROBE_HZ = 1e-3
LIFT_HENRY = 1e12
LIFT_FARAD = 1e12
TABLE_ROWS = 8
RETRY_GMIN = [1e-11, 1e-10]

NUMBER = ngspice.NUMBER


class BreakdownError(Exception):
    def __init__(self, message, rows=None):
        super().__init__(message)
        self.rows = rows


@dataclass
class Device:
    path: str
    collector: str
    base: str
    emitter: str


def volts(net):
    return "0" if net == "0" else f"v({net})"


def bench(top_cell, extra_nodes=()):
    nodes = " ".join(["vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon", *extra_nodes])
    return f"""{DUT} {nodes} {top_cell}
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


def drives(rf_dbm, lo_dbm):
    return f"""vrf rf_drive 0 dc 0 sin(0 {source_amplitude(rf_dbm):.6g} {RF_HZ:.6g})
rrf rf_drive rf 50
vlo lo_drive 0 dc 0 sin(0 {source_amplitude(lo_dbm):.6g} {LO_HZ:.6g})
rlo lo_drive lo 50
"""


def run_name(rf_dbm, lo_dbm):
    return f"rf_{level_name(rf_dbm)}_lo_{level_name(lo_dbm)}"


def level_name(dbm):
    return f"{'m' if dbm < 0 else 'p'}{abs(dbm):g}".replace(".", "p")


def operating_point_deck(paths):
    # the sources' dc is zero, so the rf and lo levels do not change the operating point
    lines = ["* breakdown, npn13g2 list and operating point", includes(paths), bench(TOP), drives(RF_DBM[0], LO_DBM[0]),
             ".control", "set num_threads=1", "listing expand", "op", "set filetype=ascii", "write op.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def transient_deck(paths, devices, rf_dbm, lo_dbm, settle=SETTLE_S, windows=None):
    windows = windows or {"": (settle, settle + WINDOW_S)}
    stop = max(end for _, end in windows.values())
    start = min(begin for begin, _ in windows.values())
    nets = sorted({net for device in devices for net in (device.collector, device.emitter)} - {"0"})
    lines = [f"* breakdown, rf {rf_dbm:g} dbm, lo {lo_dbm:g} dbm", includes(paths), bench(TOP), drives(rf_dbm, lo_dbm),
             ".control", "set num_threads=1", "save " + " ".join(volts(net) for net in nets),
             f"tran {MAX_STEP_S:.3g} {stop:.4g} {start:.4g} {MAX_STEP_S:.3g}"]
    for index, device in enumerate(devices):
        lines.append(f"let vce_{index} = {volts(device.collector)} - {volts(device.emitter)}")
        for suffix, (begin, end) in windows.items():
            lines.append(f"meas tran vce_peak{suffix}_{index} max vce_{index} from={begin:.4g} to={end:.4g}")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance_deck(paths, copies_path, device, nodeset, gmin=None):
    # the inductor closes the lift at dc and the capacitor grounds it at PROBE_HZ, so the operating point stays the
    # unlifted one while the ac run sees the base held at that voltage. The unlifted operating point seeds every node,
    # because at 125 C gmin and source stepping fail now and then on this same circuit.
    seeds = {**nodeset, "lift_base": nodeset.get(device.base, 0.0)} if nodeset else {}
    lines = [f"* base resistance of {device.path}", includes([*paths, copies_path]), bench(TOP + "_lift", ["lift_base"]),
             drives(RF_DBM[0], LO_DBM[0]), f"llift lift_base {device.base} {LIFT_HENRY:g}", f"clift lift_base 0 {LIFT_FARAD:g}",
             f"itest 0 {device.base} dc 0 ac 1", *(f".nodeset v({net})={value:.10g}" for net, value in sorted(seeds.items())),
             # a larger gmin (10 to 100 gohm on each junction) gets a retry past the self-heating stall
             *([f".option gmin={gmin:g}"] if gmin else []),
             ".control", "set num_threads=1", f"ac lin 1 {PROBE_HZ:g} {PROBE_HZ:g}",
             f"let base_re = real(v({device.base}))", f"let base_im = imag(v({device.base}))", "print base_re base_im",
             ".endc", ".end", ""]
    return "\n".join(lines)


def listed_devices(listing):
    """Every npn13G2 in ngspice's expanded netlist, by instance path, with its c, b and e nets."""
    model = re.compile(rf"^(\S+):{DEVICE_MODEL}$", re.I)
    devices, models = {}, set()
    for line in listing.split("\n"):
        words = line.split(":", 1)[-1].split() if re.match(r"^\s*\d+\s*:", line) else []
        if not words:
            continue
        if words[0].lower() == ".model" and len(words) > 1 and model.match(words[1]):
            models.add(model.match(words[1])[1].lower())
        elif words[0].lower().startswith("q"):
            found = next((model.match(word) for word in words[1:] if model.match(word)), None)
            if found is None:
                continue
            path = found[1].lower()
            if path in devices:
                raise BreakdownError(f"npn13G2 {path} is listed twice")
            if len(words) < 5:
                raise BreakdownError(f"npn13G2 {path} has too few nodes: {line.strip()}")
            devices[path] = Device(path, *(word.lower() for word in words[1:4]))
    if models != set(devices):
        missing = sorted(models ^ set(devices))
        raise BreakdownError(f"npn13G2 models and devices of the expanded netlist disagree at {missing[0]}")
    if not devices:
        raise BreakdownError("no npn13G2 in the expanded netlist")
    return [devices[path] for path in sorted(devices)]


def raw_values(text):
    """Node voltages of a one-point ascii raw file."""
    if "\nValues:" not in text or "\nVariables:" not in text:
        raise BreakdownError("operating point raw file has no values")
    head, body = text.split("\nValues:", 1)
    names = []
    for line in head.split("\nVariables:", 1)[1].strip().split("\n"):
        words = line.split()
        if len(words) >= 3:
            names.append((re.sub(r"^v\((.*)\)$", r"\1", words[1].lower()), words[2].lower()))
    numbers = re.findall(NUMBER, body)
    if len(numbers) != len(names) + 1 or not all(math.isfinite(float(number)) for number in numbers):
        raise BreakdownError(f"operating point raw file has {len(numbers) - 1} values for {len(names)} names")
    return {name: float(number) for (name, kind), number in zip(names, numbers[1:]) if kind == "voltage" and "#" not in name}


def run(folder, jobs, failed=None):
    try:
        return ngspice.run(folder, jobs, failed)
    except ngspice.SimulationError as error:
        raise BreakdownError(str(error))


def values(log, prefix, count, run_name):
    found = {}
    for name, printed in ngspice.printed(log).items():
        match = re.fullmatch(rf"{prefix}_(\d+)", name, re.I)
        if match and not isinstance(printed[-1], complex):
            found[int(match[1])] = printed[-1]
    missing = [index for index in range(count) if index not in found or not math.isfinite(found[index])]
    if missing:
        raise BreakdownError(f"run {run_name}: no {prefix} value for device {missing[0]}")
    return [found[index] for index in range(count)]


def impedance(log, run_name):
    printed = {name.lower(): found for name, found in ngspice.printed(log).items()}
    parts = [printed.get(f"base_{part}", []) for part in ("re", "im")]
    if any(len(found) != 1 or isinstance(found[0], complex) or not math.isfinite(found[0]) for found in parts):
        raise BreakdownError(f"run {run_name}: no base impedance")
    return parts[0][0], parts[1][0]


def worst(rows, key):
    """Rows sorted worst first; ties keep their order."""
    return sorted(rows, key=lambda row: -row[key])


def steps_to(subckts, device):
    prefix = f"{DUT}."
    if not device.path.startswith(prefix):
        raise BreakdownError(f"npn13G2 {device.path} is not under {DUT}")
    return chain(subckts, TOP, device.path[len(prefix):])


def twin(device, steps):
    """The same for units in parallel: their nets, and the cells and parameters of every instance on their paths.

    Lifting either of two such units leaves the same circuit, so one lift gives the resistance of both.
    """
    return (device.collector, device.base, device.emitter,
            tuple((instance.cell, tuple(instance.parameters)) for _, instance in steps))


def measure(folder, paths, rf_levels=RF_DBM, lo_levels=LO_DBM):
    """Peak Vce of every npn13G2 over every rf and lo level, and base resistance of those above VCE_LIMIT_V.

    paths[0] is the model header.
    """
    folder = Path(folder)
    levels = {run_name(rf, lo): (rf, lo) for rf in rf_levels for lo in lo_levels}
    if not levels:
        raise BreakdownError("no rf or lo level to run")
    subckts = {}
    for path in paths[1:]:
        for name, subckt in parse(Path(path).read_text(), Path(path).parent).items():
            subckts.setdefault(name, subckt)
    cpu = 0.0

    # device list and operating point
    logs, seconds = run(folder, {"op": operating_point_deck(paths)})
    cpu += seconds
    devices = listed_devices(logs["op"])
    nodes = raw_values((folder / "op.raw").read_text(errors="replace"))
    unknown = sorted({device.base for device in devices} - set(nodes) - {"0"})
    if unknown:
        raise BreakdownError(f"no operating-point voltage for base net {unknown[0]}")

    # peak vce at every pair of levels
    logs, seconds = run(folder, {name: transient_deck(paths, devices, *pair) for name, pair in levels.items()})
    cpu += seconds
    peaks = [max(group) for group in zip(*(values(logs[name], "vce_peak", len(devices), name) for name in levels))]
    rows = [{"path": device.path, "vce": peak, "rb": None, "device": device} for device, peak in zip(devices, peaks)]

    # base lifted onto its operating-point voltage, once for each group of units in parallel
    groups = {}
    for row in rows:
        if row["vce"] > VCE_LIMIT_V:
            row["steps"] = steps_to(subckts, row["device"])
            groups.setdefault(twin(row["device"], row["steps"]), []).append(row)
    exposed = [members[0] for members in groups.values()]
    jobs = {}
    for index, row in enumerate(exposed):
        device, steps = row["device"], row["steps"]
        copies = folder / f"lift_{index}.spice"
        copies.write_text("\n\n".join(copy.text() for copy in lift_base(subckts, steps)) + "\n")
        jobs[f"lift_{index}"] = resistance_deck(paths, copies, device, nodes)
    failed = {}
    logs, seconds = run(folder, jobs, failed)
    cpu += seconds

    # at 125 C the seeded start sometimes stalls in self-heating (nan temperature), so a failed lift is retried
    for gmin in RETRY_GMIN:
        retries = {f"{name}_retry": resistance_deck(paths, folder / f"{name}.spice", exposed[int(name[5:])]["device"], nodes, gmin)
                   for name in failed}
        failed = {}
        more, seconds = run(folder, retries, failed)
        cpu += seconds
        logs.update({name.removesuffix("_retry"): text for name, text in more.items()})
        failed = {name.removesuffix("_retry"): text for name, text in failed.items()}
    if failed:
        named = {f"lift_{index}": row["path"] for index, row in enumerate(exposed)}
        lines = [re.sub(r"ngspice run (lift_\d+)_retry", lambda found: f"base lift of {named[found[1]]} ({found[1]})", line)
                 for line in failed.values()]
        raise BreakdownError("\n".join(lines), rows)
    failures = []
    for index, row in enumerate(exposed):
        real, imaginary = impedance(logs[f"lift_{index}"], f"lift_{index}")
        # at a node held by a bias loop the hbt self-heating can leave a small negative real part, so the magnitude counts
        if real != 0 and abs(imaginary) <= 1e-3 * abs(real):
            row["rb"] = abs(real)
        else:
            failures.append(f"base lift of {row['path']} (lift_{index}) gave {real:.4g} {imaginary:+.4g}j ohm")
    for members in groups.values():
        for row in members[1:]:
            row["rb"] = members[0]["rb"]
    if failures:
        raise BreakdownError("\n".join(failures), rows)
    return rows, cpu


def table(rows):
    if not rows:
        return []
    ranked = worst(rows, "vce")
    ranked = [row for index, row in enumerate(ranked) if row["vce"] > VCE_LIMIT_V or index < TABLE_ROWS]
    width = max(len(row["path"]) for row in ranked)
    lines = [f"{'device':<{width}}  vce_peak_v  rb_ohm"]
    for row in ranked:
        rb = "-" if row["rb"] is None else f"{row['rb']:.1f}"
        lines.append(f"{row['path']:<{width}}  {row['vce']:10.4f}  {rb}")
    return lines


def report(rows, cpu, rf_levels=RF_DBM, lo_levels=LO_DBM):
    lines = [f"vce_peak_v = {worst(rows, 'vce')[0]['vce']:.4f}"]
    exposed = [row for row in rows if row["rb"] is not None]
    if exposed:
        top = worst(exposed, "rb")[0]
        lines.append(f"rb_max_ohm = {top['rb']:.1f}")
        lines.append(f"largest base resistance: {top['path']}")
    else:
        # nothing lifted means nothing measured, so the row is left without a figure
        lines.append(f"no npn13G2 exceeds {VCE_LIMIT_V} V, so no base was lifted and rb_max_ohm is not given")
    lines += table(rows)
    lines.append(f"rf at {', '.join(f'{level:g}' for level in rf_levels)} dBm, lo at {', '.join(f'{level:g}' for level in lo_levels)} dBm")
    lines.append(f"ngspice cpu time: {cpu:.0f} s")
    return lines


def levels(text):
    try:
        found = [float(word) for word in text.split(",")]
    except ValueError:
        raise argparse.ArgumentTypeError(f"unreadable levels '{text}'")
    if not all(math.isfinite(level) for level in found):
        raise argparse.ArgumentTypeError(f"levels '{text}' are not finite")
    return found


def options(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m noomix.breakdown",
                                     description="peak Vce and base resistance of every npn13G2 in the macro")
    parser.add_argument("--rf-dbm", type=levels, default=RF_DBM, help="RF source levels, with commas between them")
    parser.add_argument("--lo-dbm", type=levels, default=LO_DBM, help="LO source levels, with commas between them")
    return parser.parse_args(arguments)


def main(arguments=None):
    chosen = options(sys.argv[1:] if arguments is None else arguments)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], TOP_FILE]
        rows, cpu = measure(folder, paths, chosen.rf_dbm, chosen.lo_dbm)
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    except BreakdownError as error:
        print(f"error: {error}", file=sys.stderr)
        for line in table(error.rows or []):
            print(line, file=sys.stderr)
        sys.exit(1)
    except (NetlistError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    for line in report(rows, cpu, chosen.rf_dbm, chosen.lo_dbm):
        print(line)


if __name__ == "__main__":
    main()
