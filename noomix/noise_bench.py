import json
import os
import sys
from pathlib import Path

import numpy as np

from . import ngspice, noise, seeds
from .netlist import NetlistError, expose, parse
from .ngspice import includes, source_amplitude
from .spectrum import MeasureError, last, read_wrdata, report, tones
from .tones import IF_HZ, IMAGE_HZ, LO_HZ, RF_HZ

ROOT = Path(__file__).resolve().parents[1]
TOP_FILE = ROOT / "circuits/noomix.spice"
NODESET_FILE = ROOT / "benches/operating_point.inc"
TOP = "noomix"
CORE = "mixer_core"
CORE_INSTANCE = "xcore"
PROBES = ["bp", "bn", "op", "on"]
LO_DBM = -4
DRIVE_SETTLE_S = 20e-9
DRIVE_WINDOW_S = 10e-9
CHOKE_HENRY = 1

# devices of the extracted core by the nets they touch: the if load with its followers and sinks, and the quad sinks
LOAD_NETS = {"op", "on", "ifp", "ifn"}
SINK_NETS = {"s1", "s2"}
QUAD_BASES = {"bp", "bn"}
SINK_CHOKES = ["xlq1", "xlq2"]


class NoiseBenchError(Exception):
    pass


def probed(netlist_text, top_text):
    """The macro and its core with the quad's base and collector nets brought out, and the parsed core."""
    try:
        subckts = parse(netlist_text)
        for name, subckt in parse(top_text).items():
            subckts.setdefault(name, subckt)
        copies = expose(subckts, TOP, CORE_INSTANCE, PROBES, ["vb_quad"])
    except NetlistError as error:
        raise NoiseBenchError(f"cannot bring out the quad nets: {error}")
    return "\n\n".join(copy.text() for copy in copies) + "\n", subckts[CORE]


def groups(core):
    """Instance paths below the macro of the core's if load and of its quad sinks."""
    load, sinks = [], []
    for line in core.instances():
        nets = set(line.nodes)
        is_quad = line.cell == "npn13g2" and len(line.nodes) > 1 and line.nodes[1] in QUAD_BASES
        if not is_quad and (nets & LOAD_NETS or any(net.startswith("xload_") for net in nets)):
            load.append(f"{CORE_INSTANCE}.{line.name}")
        elif nets & SINK_NETS or any(net.startswith("xquad_r") for net in nets):
            sinks.append(f"{CORE_INSTANCE}.{line.name}")
    if not load or not sinks:
        raise NoiseBenchError(f"the core has {len(load)} if load and {len(sinks)} quad sink devices")
    return {"load": load, "sinks": sinks}


BENCH = """vcc vcc 0 {{vdd}}
vdd vdd 0 {{vdd_core}}
rtm1 tm1 0 1k
rtm0 tm0 0 1k
xdut vcc vdd 0 rf lo ifp ifn tm1 tm0 dcmon qbp qbn qop qon qvb noomix_probed
rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p
rmon dcmon 0 1meg
cmon dcmon 0 10p
{nodeset}"""


def probe_seeds(hold=""):
    # the probed nets take the core's own seeds (noomix/seeds.py); a frozen deck moves the bases by the hold
    value = {net: seeds.INNER[net].strip("{}") for net in PROBES}
    return (f".nodeset v(qbp)={{{value['bp']}{hold and '+' + hold}}} v(qbn)={{{value['bn']}{hold and '-' + hold}}}"
            f" v(qop)={{{value['op']}}} v(qon)={{{value['on']}}}\n"
            + (f".nodeset v(hp)={{{value['bp']}+{hold}}} v(hn)={{{value['bn']}-{hold}}}\n" if hold else ""))


PROBE_SEEDS = probe_seeds()
FROZEN_SEEDS = probe_seeds("state*hold")


def nodeset(probes=PROBE_SEEDS):
    # vb_quad is a port of the probed macro, so its seed names the bench's node
    return NODESET_FILE.read_text().replace("v(xdut.vb_quad)", "v(qvb)") + probes


def drive_deck(paths, cells):
    return (f"* noomix lo drive at the quad bases, rf idle\n{includes(paths)}{cells}{BENCH.format(nodeset=nodeset())}"
            f"vrf rfs 0 0\nrrf rfs rf 50\n"
            f"vlo los 0 sin(0 {source_amplitude(LO_DBM):.6g} {LO_HZ:.6g})\nrlo los lo 50\n"
            ".control\nset wr_singlescale\nset wr_vecnames\nsave v(qbp) v(qbn)\n"
            f"tran 5p {DRIVE_SETTLE_S + DRIVE_WINDOW_S:.4g} 0 5p\n"
            "let vbp = v(qbp)\nlet vbn = v(qbn)\nwrdata drive.txt vbp vbn\n.endc\n.end\n")


def drive(folder):
    """LO fundamental per side at the quad bases, and the mean of the two sides."""
    record = read_wrdata(folder / "drive.txt", ["time", "vbp", "vbn"])
    time, sides = last(record["time"], [record["vbp"], record["vbn"]], DRIVE_WINDOW_S, DRIVE_SETTLE_S, 3 * LO_HZ)
    found = [abs(tones(time, side, [LO_HZ, 2 * LO_HZ, 3 * LO_HZ])[0]) for side in sides]
    if not all(value > 1e-3 for value in found):
        raise MeasureError(f"no lo at the quad bases ({found[0]:.3g} and {found[1]:.3g} V)")
    return {"bp": found[0], "bn": found[1], "hold": float(np.mean(found))}


def frozen_deck(paths, cells, hold):
    # the bases are held at vb_quad + hold and - hold through chokes that are open at rf and if, so that each keeps
    # its own network of base resistor, cq and buffer; .noise cannot follow the switching, so the quad is held in
    # each of its two states in turn, and the lo input is terminated with the lo off
    return f"""* noomix noise, quad frozen at its lo extremes on the drawn core
{includes(paths)}{cells}.options sparse
.param hold={hold:.6g} state=1
{BENCH.format(nodeset=nodeset(FROZEN_SEEDS))}vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
rlo lo 0 50
vhp hp qvb dc {{state*hold}}
lhp hp qbp {CHOKE_HENRY}
vhn hn qvb dc {{-state*hold}}
lhn hn qbn {CHOKE_HENRY}
iifp qop 0 dc 0 ac 0
iifn qon 0 dc 0 ac 0 180
.control
foreach value 1 -1
  alterparam state = $value
  reset
  if $value > 0
    set side = plus
  else
    set side = minus
  end

  * noise at rf, image and if
  noise v(qop,qon) vrf lin 1 {RF_HZ:.6g} {RF_HZ:.6g} 1
  print all > noise_{{$side}}_rf.txt
  noise v(qop,qon) vrf lin 1 {IMAGE_HZ:.6g} {IMAGE_HZ:.6g} 1
  print all > noise_{{$side}}_image.txt
  noise v(ifp,ifn) vrf lin 1 {IF_HZ:.6g} {IF_HZ:.6g} 1
  print all > noise_{{$side}}_if.txt

  * rf voltage at the quad outputs
  ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}
  let h_volt = v(qop) - v(qon)
  print frequency h_volt > ac_{{$side}}_rf.txt
  ac lin 1 {IMAGE_HZ:.6g} {IMAGE_HZ:.6g}
  let h_volt = v(qop) - v(qon)
  print frequency h_volt > ac_{{$side}}_image.txt

  * impedance at the quad outputs and transimpedance to the if pins, 1 a differential
  alter vrf acmag = 0
  alter iifp acmag = 0.5
  alter iifn acmag = 0.5
  ac lin 1 {RF_HZ:.6g} {RF_HZ:.6g}
  let z_ohm = v(qop) - v(qon)
  print frequency z_ohm > z_{{$side}}_rf.txt
  ac lin 1 {IMAGE_HZ:.6g} {IMAGE_HZ:.6g}
  let z_ohm = v(qop) - v(qon)
  print frequency z_ohm > z_{{$side}}_image.txt
  ac lin 1 {IF_HZ:.6g} {IF_HZ:.6g}
  let z_t_ohm = v(ifp) - v(ifn)
  print frequency z_t_ohm > ac_{{$side}}_if.txt
end
.endc
.end
"""


def cells_and_groups(paths):
    netlist = Path(paths[1]).read_text()
    cells, core = probed(netlist, TOP_FILE.read_text())
    found = groups(core)
    found["sinks"] += SINK_CHOKES
    return cells, found


def measure(folder, paths, celsius, hold=None):
    """The SSB estimate on the drawn core, with the quad frozen at the lo drive measured at its bases."""
    cells, found = cells_and_groups(paths)
    (folder / "groups.json").write_text(json.dumps(found, indent=1) + "\n")
    top = [*paths, TOP_FILE]
    cpu = 0.0
    measured = {}
    if hold is None:
        _, cpu = ngspice.run(folder, {"drive": drive_deck(top, cells)})
        measured = drive(folder)
        hold = measured["hold"]
    _, seconds = ngspice.run(folder, {"frozen": frozen_deck(top, cells, hold)})
    result = noise.estimate(folder, celsius)
    result["hold_v"] = hold
    result.update({f"drive_{side}_v": value for side, value in measured.items() if side != "hold"})
    return result, cpu + seconds


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        result, cpu = measure(folder, paths, noise.temperature())
        figures = noise.figures(result)
        figures.update({name: value for name, value in result.items() if name.startswith("drive_") or name == "hold_v"})
        report(figures)
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    except (NoiseBenchError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    print(f"ngspice cpu time {cpu:.0f} s")


if __name__ == "__main__":
    main()
