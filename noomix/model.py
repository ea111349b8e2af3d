import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import conversion, ngspice, noise_bench
from .netlist import Instance, NetlistError, parse
from .ngspice import includes, source_amplitude
from .noise import REFERENCE_KELVIN
from .spectrum import MeasureError, last, read_wrdata, report, tones
from .tones import IF_HZ, LO_HZ, RF_HZ

ROOT = Path(__file__).resolve().parents[1]
OSDI_FILE = ROOT / "build/model/noomix.osdi"
CONVERSION_DECK = ROOT / "benches/conversion.sp"
BLOCK_FILES = ["circuits/gm_pair.spice", "circuits/quad.spice", "circuits/if_load.spice"]
CIRCUIT_FILES = {"noomix": ROOT / "circuits/noomix.spice", "mixer_core": ROOT / "circuits/mixer_core.spice"}
CORE = "mixer_core"

SOURCE_OHM = 50
LOAD_OHM = 2e3
LOAD_FARAD = 1e-12 + 30e-15
LO_DBM = -4
GM_DBM = [-30, -10, -4, 0]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
FROZEN_WINDOW_S = 10e-9
FROZEN_SETTLE_S = 10e-9
IF_WINDOW_S = 50e-9
IF_SETTLE_S = 20e-9

SMOOTH_RANGE = (0.5, 1000)
# a soft knee this far above the largest output leaves the limiter to the rapp knee alone
SOFT_OFF = 1e4

# the core's nets that the block benches name alike, and the instance names of its sub-blocks
CORE_NETS = {"rfp", "rfn", "cp", "cn", "ep", "en", "tail", "dp", "dn", "mon", "e1", "e2", "s1", "s2", "bp", "bn",
             "lop", "lon", "op", "on", "ifp", "ifn", "vcc", "gnd", "vb_gm", "vb_ptat", "vb_quad", "vb_ztc", "vg_sink"}
INSTANCES = {"xgm": "gm_pair", "xquad": "quad", "xload": "if_load"}
CONVERSION_LEVELS = ".param prf=-30 plo=-4\n"
LARGE_DBM = -10


class ModelError(Exception):
    pass


def thermal_voltage(celsius):
    return BOLTZMANN * (celsius + 273.15) / CHARGE


# fitting

def switching_gain(x):
    """IF current over RF current for a pair steered by tanh(x sin(wt)): half the fundamental of the steering."""
    if not x > 0:
        raise ModelError(f"lo drive {x} at the quad bases is not positive")
    phase = (np.arange(4096) + 0.5) * 2 * np.pi / 4096
    return float(np.mean(np.tanh(x * np.sin(phase)) * np.sin(phase)))


def rapp(x, knee, power):
    """x / (1 + |x/knee|^(2 power))^(1 / (2 power)), written above the knee so that a hard knee cannot overflow."""
    x = np.asarray(x, float)
    ratio = np.abs(x) / knee
    with np.errstate(divide="ignore", over="ignore"):
        below = x / (1 + np.minimum(ratio, 1) ** (2 * power)) ** (1 / (2 * power))
        above = np.sign(x) * knee / (1 + np.maximum(ratio, 1) ** (-2 * power)) ** (1 / (2 * power))
    return np.where(ratio <= 1, below, above)


def limiter(x, isat, smooth, isoft=math.inf):
    """A soft knee, x / sqrt(1 + (x/isoft)^2), ahead of a Rapp limiter of knee isat and smoothness smooth."""
    return rapp(rapp(x, isoft, 1), isat, smooth)


def limiter_fundamental(amplitude, *knees):
    """Fundamental of the limiter's output for x = amplitude sin(wt)."""
    phase = (np.arange(2048) + 0.5) * 2 * np.pi / 2048
    return float(2 * np.mean(limiter(amplitude * np.sin(phase), *knees) * np.sin(phase)))


def limiter_errors(drives, outputs, *knees):
    """Fitted over measured output of each point, in dB."""
    return [20 * math.log10(limiter_fundamental(drive, *knees) / output) for drive, output in zip(drives, outputs)]


def fit_limiter(drives, outputs):
    """isat, smooth and isoft that best give the measured output amplitudes for the linear drive amplitudes."""
    drives, outputs = np.asarray(drives, float), np.asarray(outputs, float)
    if len(drives) < 3 or not np.all(drives > 0) or not np.all(outputs > 0):
        raise ModelError("the compression fit needs three or more positive points")
    if not np.any(outputs < 0.98 * drives):
        raise ModelError("no point is compressed, so the knee cannot be placed")
    scale = float(np.max(outputs))
    bounds = [(0.05 * scale, 20 * scale), SMOOTH_RANGE, (0.3 * scale, SOFT_OFF * scale)]

    def error(point):
        return float(np.sum(np.square(limiter_errors(drives, outputs, *point))))

    best = None
    for smooth in np.geomspace(1, 300, 9):
        for isat in np.geomspace(0.3, 3, 13) * scale:
            for isoft in [*np.geomspace(1, 100, 11) * scale, SOFT_OFF * scale]:
                value = error((isat, smooth, isoft))
                if best is None or value < best[0]:
                    best = (value, [isat, smooth, isoft])

    # coordinate steps in log space, each step shrunk when none helps
    value, point = best
    step = 1.5
    while step > 1.0001:
        moved = False
        for index, (low, high) in enumerate(bounds):
            for factor in (step, 1 / step):
                candidate = list(point)
                candidate[index] *= factor
                if not low <= candidate[index] <= high:
                    continue
                trial = error(candidate)
                if trial < value:
                    value, point, moved = trial, candidate, True
        if not moved:
            step = math.sqrt(step)
    return tuple(float(number) for number in point)


def input_network(impedance, frequency):
    """Shunt conductance with a capacitance or an inductance that gives the port impedance at one frequency."""
    admittance = 1 / impedance
    if not admittance.real > 0:
        raise ModelError(f"input impedance {impedance:.4g} has no positive real part")
    omega = 2 * math.pi * frequency
    if admittance.imag >= 0:
        return admittance.real, admittance.imag / omega, 0.0
    return admittance.real, 0.0, -1 / (omega * admittance.imag)


def follower(side, loaded_gain, loaded_output, load):
    """Load per side (rl, cl) and the followers' open gain and output resistance from the loaded bench."""
    omega = 2 * math.pi * IF_HZ
    admittance = 1 / side
    if not admittance.real > 0 or admittance.imag < 0:
        raise ModelError(f"if load {side:.4g} is not a resistor with a shunt capacitor")
    source = 1 / (1 / loaded_output - 1 / load)
    if not source.real > 0:
        raise ModelError(f"follower output impedance {source:.4g} has no positive real part")
    open_gain = loaded_gain * (load + source) / load
    return {"rl": 1 / admittance.real, "cl": admittance.imag / omega, "af": abs(open_gain), "rout": abs(source)}


def noise_density(noise_factor, gin, cin, lin):
    """Input noise voltage density that, added to the port voltage, raises a 290 K source's own noise by the factor.

    The density does not follow the temperature, so the model's noise factor is the same at every temperature once
    it is referred to 290 K.
    """
    if not noise_factor >= 1:
        raise ModelError(f"noise factor {noise_factor} is below 1")
    omega = 2 * math.pi * RF_HZ
    admittance = gin + 1j * omega * cin + (1 / (1j * omega * lin) if lin > 0 else 0)
    share = abs((1 / admittance) / (1 / admittance + SOURCE_OHM)) ** 2
    return (noise_factor - 1) * 4 * BOLTZMANN * REFERENCE_KELVIN * SOURCE_OHM * share


# records

def phasor(time, samples, frequency, others):
    return tones(time, samples, [frequency, *others])[0]


def frozen(folder, name, columns):
    record = read_wrdata(folder / name, ["time", *columns])
    time, signals = last(record["time"], [record[column] for column in columns], FROZEN_WINDOW_S, FROZEN_SETTLE_S, 2 * RF_HZ)
    return time, dict(zip(columns, signals))


def quad_switching(folder):
    record = read_wrdata(folder / "quad_switching.txt", ["time", "iq", "vb", "vlo"])
    time, (iq, vb, vlo) = last(record["time"], [record["iq"], record["vb"], record["vlo"]], IF_WINDOW_S, IF_SETTLE_S, 2 * RF_HZ)
    mixing = [2 * IF_HZ, LO_HZ, RF_HZ, LO_HZ + RF_HZ, 2 * LO_HZ]
    return {"if_current": abs(phasor(time, iq, IF_HZ, mixing)),
            "base_drive": abs(phasor(time, vb, LO_HZ, [RF_HZ, 3 * LO_HZ])),
            "lo_source": abs(phasor(time, vlo, LO_HZ, []))}


def quad_frozen(folder):
    time, signals = frozen(folder, "quad_frozen.txt", ["iq"])
    return abs(phasor(time, signals["iq"], RF_HZ, [2 * RF_HZ]))


def gm_path(folder):
    points = []
    for dbm in GM_DBM:
        time, signals = frozen(folder, f"gm_{-dbm}.txt", ["iq", "vport", "vsrc"])
        current = phasor(time, signals["iq"], RF_HZ, [2 * RF_HZ])
        port = phasor(time, signals["vport"], RF_HZ, [2 * RF_HZ])
        source = phasor(time, signals["vsrc"], RF_HZ, [])
        if not abs(source) > 0.5 * source_amplitude(dbm):
            raise ModelError(f"gm path at {dbm} dBm: no rf drive")
        points.append({"dbm": dbm, "current": current, "port": port, "incident": abs(source) / 2,
                       "impedance": port / ((source - port) / SOURCE_OHM)})
    return points


def printed(log, name, count=1):
    found = ngspice.printed(log).get(name, [])
    if len(found) != count:
        raise ModelError(f"if load bench printed {name} {len(found)} times, expected {count}")
    return [complex(value) for value in found]


def printed_real(log, name):
    found = ngspice.printed(log).get(name, [])
    if len(found) != 1 or isinstance(found[0], complex):
        raise ModelError(f"if load bench printed {name} {len(found)} times, expected one real value")
    return found[0]


def if_load(log):
    side = printed(log, "v(op,on)")[0]
    output, back = printed(log, "v(ifp,ifn)", 2)
    load = 1 / (1 / LOAD_OHM + 2j * math.pi * IF_HZ * LOAD_FARAD)
    values = follower(side, output / side, back, load)

    # the model's pins are thevenin sources behind rout, so its level is the one without the 2 kohm loads
    values["vdc"] = (printed_real(log, "open_ifp") + printed_real(log, "open_ifn")) / 2
    values["vdc_loaded"] = (printed_real(log, "v(ifp)") + printed_real(log, "v(ifn)")) / 2
    values["transimpedance"] = abs(output)
    return values


# parameters

def limiter_points(gm_points):
    """Drive and output amplitudes of the limiter at each gm-path point, the first one taken as small signal.

    The limiter sees the port voltage that a linear port would give, so its knees also carry the port's own change.
    """
    small = gm_points[0]
    gm = abs(small["current"] / small["port"])
    port_gain = abs(small["port"]) / small["incident"]
    return [gm * port_gain * point["incident"] for point in gm_points], [abs(point["current"]) for point in gm_points]


def noise_factor(estimate):
    """SSB noise factor of the transistor estimate, referred to a 290 K source."""
    return 10 ** (estimate["nf_ssb_db"] / 10)


def parameters(gm_points, switching, frozen_current, load, estimate, celsius):
    small = gm_points[0]
    gm = abs(small["current"] / small["port"])
    gin, cin, lin = input_network(small["impedance"], RF_HZ)
    isat, smooth, isoft = fit_limiter(*limiter_points(gm_points))

    thermal = thermal_voltage(celsius)
    lo_port = switching["lo_source"] * SOURCE_OHM / (2 * SOURCE_OHM)
    alo = switching["base_drive"] / lo_port
    kq = switching["if_current"] / frozen_current / switching_gain(switching["base_drive"] / (2 * thermal))

    values = {"gin": gin, "cin": cin, "lin": lin, "gm": gm, "isat": isat, "smooth": smooth, "isoft": isoft,
              "rlo": SOURCE_OHM, "alo": alo, "kq": kq, "rl": load["rl"], "cl": load["cl"], "af": load["af"],
              "rout": load["rout"], "vdc": load["vdc"]}
    values["vn2"] = noise_density(noise_factor(estimate), gin, cin, lin)
    return values


def model_card(values):
    return ".model noomix_model noomix " + " ".join(f"{name}={value:.6g}" for name, value in values.items())


# decks

def wiring(netlist_text):
    """Capacitors of the extracted core between nets that the block benches share, with the sub-block nets renamed."""
    body = re.search(rf"(?ims)^\.subckt\s+{CORE}\s.*?^\.ends", netlist_text)
    if not body:
        raise ModelError(f"the netlist has no subcircuit {CORE}")
    capacitors, kept, dropped = [], 0.0, 0.0
    for line in body.group(0).split("\n"):
        words = line.split()
        if len(words) < 4 or not words[0].lower().startswith("c"):
            continue
        try:
            farads = float(words[3])
        except ValueError:
            raise ModelError(f"unreadable capacitor in the extraction: {line.strip()}")
        nets = [rename(net.lower()) for net in words[1:3]]
        if None in nets:
            dropped += farads
            continue
        capacitors.append((nets[0], nets[1], farads))
        kept += farads
    return capacitors, kept, dropped


def rename(net):
    if net == "gnd":
        return "0"
    if net in CORE_NETS:
        return net
    for instance in INSTANCES:
        if net.startswith(instance + "_"):
            return f"{instance}.{net[len(instance) + 1:]}"
    return None


def wire_lines(capacitors, nets, instances):
    lines = []
    for index, (first, second, farads) in enumerate(capacitors):
        if all(net == "0" or net in nets or net.split(".")[0] in instances for net in (first, second)):
            lines.append(f"cw{index} {first} {second} {farads:.6g}")
    return "\n".join(lines) + "\n"


def copied(cell, names, nets=None):
    """Instance lines of a schematic, by name, with gnd as node 0 and nets renamed per instance.

    The block benches take their coils, capacitors and sub-block instances from the schematics, so that a value
    changed there reaches them too.
    """
    path = CIRCUIT_FILES[cell]
    try:
        instances = {instance.name: instance for instance in parse(path.read_text())[cell].instances()}
    except (KeyError, NetlistError) as error:
        raise ModelError(f"{path}: no readable subcircuit {cell} ({error})")
    lines = []
    for name in names:
        if name not in instances:
            raise ModelError(f"{path} has no instance {name}")
        instance = instances[name]
        renamed = {"gnd": "0", **(nets or {}).get(name, {})}
        lines.append(Instance(name, [renamed.get(net, net) for net in instance.nodes], instance.cell,
                              instance.parameters).text())
    return "\n".join(lines) + "\n"


def supply():
    return "vcc vcc 0 {vdd}\n" + copied("noomix", ["xbias"])


def lo_path():
    # the detector's sink gate is low, as in tm = 00, and each quad base resistor hangs from its own hold source
    return (f"vlo los 0 sin(0 {{alo_source}} {LO_HZ:.6g})\nrlo los lo 50\n"
            + copied("noomix", ["xlobal", "xlobuf", "xlp1", "xlp2", "xdet", "xw1", "xw2"],
                     {"xdet": {"hold": "detector_hold", "det_gate": "0"}})
            + copied("mixer_core", ["xcq1", "xcq2", "xrq1", "xrq2"],
                     {"xrq1": {"vb_quad": "vqp"}, "xrq2": {"vb_quad": "vqn"}})
            + "vhp vqp vb_quad {hold}\nvhn vqn vb_quad {-hold}\n")


def quad_and_load():
    # zero-volt sources carry the quad's collector current into the load
    return (copied("mixer_core", ["xquad"], {"xquad": {"op": "opq", "on": "onq"}})
            + copied("noomix", ["xlq1", "xlq2"])
            + "vap opq op 0\nvan onq on 0\n"
            + copied("mixer_core", ["xload"])
            + copied("noomix", ["xw5", "xw6"])
            + "rif1 ifp 0 2k\ncif1 ifp 0 1p\nrif2 ifn 0 2k\ncif2 ifn 0 1p\n")


def coupling():
    return copied("mixer_core", ["xcc1", "xcc2"])


def gm_pair():
    return (f"vrf rfs 0 sin(0 {{rf_source}} {RF_HZ:.6g})\nrrf rfs rf 50\n"
            + copied("noomix", ["xrfbal", "xls1", "xls2", "xle1", "xle2", "xlc1", "xlc2", "xw3", "xw4"])
            + copied("mixer_core", ["xgm"]))


def injection():
    # the rf current reaches the quad through the coupling caps from 300 ohm, near the gm collector's own
    return (f"vinp ip 0 sin(0 0.2 {RF_HZ:.6g})\nrinp ip cp 300\n"
            f"vinn in 0 sin(0 -0.2 {RF_HZ:.6g})\nrinn in cn 300\n")

QUAD_NETS = {"cp", "cn", "e1", "e2", "s1", "s2", "bp", "bn", "lop", "lon", "op", "on", "ifp", "ifn", "vcc",
             "vb_quad", "vb_ztc", "vg_sink"}
LOAD_NETS = QUAD_NETS - {"cp", "cn"}


def control(runs):
    lines = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, (settings, stop, saves, record, vectors) in enumerate(runs):
        if index:
            lines += [f"alterparam {name}={value:.6g}" for name, value in settings.items()] + ["reset"]
        lines += [f"save {' '.join(saves)}", f"tran 5p {stop} 0 5p"]
        lines += [f"let {name} = {expression}" for name, expression in vectors.items()]
        lines.append(f"wrdata {record} {' '.join(vectors)}")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def block_deck(title, paths, parameters, parts, wires):
    head = f"* {title}\n" + includes(paths) + includes(ROOT / path for path in BLOCK_FILES)
    head += ".param " + " ".join(f"{name}={value:.6g}" for name, value in parameters.items()) + "\n"
    return head + supply() + "".join(part() for part in parts) + wires


def quad_switching_deck(paths, wires):
    runs = [({}, "70n", ["i(vap)", "i(van)", "v(bp)", "v(bn)", "v(los)"], "quad_switching.txt",
             {"iq": "i(vap)-i(van)", "vb": "v(bp)-v(bn)", "vlo": "v(los)"})]
    parameters = {"alo_source": source_amplitude(LO_DBM), "hold": 0}
    return block_deck("quad switching", paths, parameters, [lo_path, quad_and_load, coupling, injection],
                      wires(QUAD_NETS, {"xquad", "xload"})) + control(runs)


def quad_frozen_deck(paths, wires, hold):
    runs = [({}, "20n", ["i(vap)", "i(van)"], "quad_frozen.txt", {"iq": "i(vap)-i(van)"})]
    parameters = {"alo_source": 0, "hold": hold}
    return block_deck("quad frozen", paths, parameters, [lo_path, quad_and_load, coupling, injection],
                      wires(QUAD_NETS, {"xquad", "xload"})) + control(runs)


def gm_path_deck(paths, wires, hold):
    runs = [({"rf_source": source_amplitude(dbm)}, "20n", ["i(vap)", "i(van)", "v(rf)", "v(rfs)"], f"gm_{-dbm}.txt",
             {"iq": "i(vap)-i(van)", "vport": "v(rf)", "vsrc": "v(rfs)"}) for dbm in GM_DBM]
    parameters = {"alo_source": 0, "hold": hold, "rf_source": source_amplitude(GM_DBM[0])}
    return block_deck("gm path, quad frozen", paths, parameters, [lo_path, quad_and_load, coupling, gm_pair],
                      wires(CORE_NETS, set(INSTANCES))) + control(runs)


def if_load_deck(paths, wires):
    # a differential test current into the collectors, then into the follower outputs
    stimulus = """iinp 0 op dc 0 ac 0.5
iinn 0 on dc 0 ac 0.5 180
iotp 0 ifp dc 0 ac 0
iotn 0 ifn dc 0 ac 0
.control
op
print v(ifp)
print v(ifn)
ac lin 1 20e6 20e6
print v(op,on)
print v(ifp,ifn)
alter iinp acmag=0
alter iinn acmag=0
alter iotp acmag=0.5
alter iotn acmag=0.5
alter @iotn[acphase]=180
ac lin 1 20e6 20e6
print v(ifp,ifn)
alter rif1 = 1e12
alter rif2 = 1e12
op
let open_ifp = v(ifp)
let open_ifn = v(ifn)
print open_ifp
print open_ifn
.endc
.end
"""
    parameters = {"alo_source": 0, "hold": 0}
    return block_deck("if load and followers", paths, parameters, [lo_path, quad_and_load],
                      wires(LOAD_NETS, {"xquad", "xload"})) + stimulus


def conversion_text():
    text = CONVERSION_DECK.read_text()
    if "$ROOT/circuits/noomix.spice" not in text or "\n* -10 dbm\n" not in text:
        raise ModelError(f"{CONVERSION_DECK} no longer has the lines that the model bench edits")
    return text


def macro_deck(paths, dbm=-30):
    # the first transient of the conversion bench, on the whole macro, at one rf level
    title, body = conversion_text().split("\n", 1)
    if CONVERSION_LEVELS not in body:
        raise ModelError(f"{CONVERSION_DECK} no longer sets {CONVERSION_LEVELS.strip()}")
    body = body.replace(CONVERSION_LEVELS, f".param prf={dbm:g} plo=-4\n")
    body = body.replace("$ROOT", str(ROOT)).split("\n* -10 dbm\n")[0]
    return f"{title}, rf {dbm:g} dbm\n" + includes(paths) + body + "\n.endc\n.end\n"


def model_deck(values, settings, osdi=None):
    title, body = conversion_text().split("\n", 1)
    body = body.replace(".include $ROOT/circuits/noomix.spice\n", "").replace(".include $ROOT/benches/operating_point.inc\n", "")
    lines = body.split("\n")
    duts = [index for index, line in enumerate(lines) if line.startswith("xdut ")]
    if len(duts) != 1:
        raise ModelError(f"{CONVERSION_DECK} has {len(duts)} xdut lines, expected one")
    lines[duts[0]] = "nmix rf lo ifp ifn noomix_model\n" + model_card(values)
    head = f"{title}, verilog-a model\n.temp {settings['temp']:.6g}\n"
    head += f".param vdd={settings['vdd']:.6g} vdd_core={settings['vdd_core']:.6g}\n"
    text = head + "\n".join(lines)
    if osdi:
        # outside signoff no start-up file loads the model
        text = text.replace("\n.control\n", f"\n.control\npre_osdi {osdi}\n", 1)
    return text


NOISE_CONTROL = """vrf rfs 0 dc 0 ac 1
rrf rfs rf 50
vlo los 0 dc 1
rlo los lo 50
nmix rf lo ifp ifn noomix_model
{card}
rif1 ifp 0 2k
cif1 ifp 0 1p
rif2 ifn 0 2k
cif2 ifn 0 1p
.control
{load}noise v(ifp,ifn) vrf lin 1 {rf_hz:.6g} {rf_hz:.6g} 1
print all
.endc
.end
"""


def model_noise_deck(values, settings, osdi=None):
    head = f"* verilog-a model, noise with the lo held at one extreme\n.temp {settings['temp']:.6g}\n"
    # outside signoff no start-up file loads the model
    load = f"pre_osdi {osdi}\n" if osdi else ""
    return head + NOISE_CONTROL.format(card=model_card(values), load=load, rf_hz=RF_HZ)


def model_noise_figure(log, celsius):
    """Noise figure from the model's own output noise over the source resistor's at the rf frequency, referred to
    a 290 K source.

    The bench's 2 kohm loads are left out, as in the transistor noise bench.
    """
    found = {}
    values = ngspice.printed(log)
    for name in ("onoise_nmix", "onoise_rrf"):
        if len(values.get(name, [])) != 1 or isinstance(values[name][0], complex):
            raise ModelError(f"model noise run printed {name} {len(values.get(name, []))} times")
        found[name] = values[name][0]
    if not found["onoise_rrf"] > 0:
        raise ModelError("the source resistor gives no output noise")
    ratio = (found["onoise_nmix"] / found["onoise_rrf"]) ** 2
    return 10 * math.log10(1 + ratio * (celsius + 273.15) / REFERENCE_KELVIN)


def agreement(model_folder, macro_folder, macro_large_folder):
    """Model against transistors: each gain from its small-signal run, and each compression from its -10 dBm run."""
    figures = conversion.measure(model_folder)
    transistors = conversion.gain_db(macro_folder / conversion.SMALL_FILE)
    transistors_large = conversion.gain_db(macro_large_folder / conversion.SMALL_FILE)
    return {"cg_error_db": figures["cg_db"] - transistors, "cg_model_db": figures["cg_db"], "cg_macro_db": transistors,
            "model_compression_db": figures["compression_db"], "macro_compression_db": transistors_large - transistors}


# the bench

def subfolder(folder, name):
    path = folder / name
    path.mkdir(exist_ok=True)
    return path


def measure(folder, paths, settings):
    capacitors, kept, dropped = wiring(Path(paths[1]).read_text())

    def wires(nets, instances):
        return wire_lines(capacitors, nets, instances)

    # the long whole-macro runs go beside the block runs, each in a folder of its own
    macro = subfolder(folder, "macro")
    macro_large = subfolder(folder, "macro_large")
    blocks = subfolder(folder, "blocks")
    top = [*paths, ROOT / "circuits/noomix.spice"]
    jobs = {"macro": macro_deck(top), "quad_switching": quad_switching_deck(paths, wires),
            "if_load": if_load_deck(paths, wires), "macro_large": macro_deck(top, LARGE_DBM)}
    logs, cpu = ngspice.run(blocks, jobs, where={"macro": macro, "macro_large": macro_large})

    switching = quad_switching(blocks)
    hold = switching["base_drive"] / 2
    more, seconds = ngspice.run(blocks, {"quad_frozen": quad_frozen_deck(paths, wires, hold),
                                         "gm_path": gm_path_deck(paths, wires, hold)})
    cpu += seconds

    # the noise estimate on the drawn core, its quad held at the base drive of the switching run
    estimate, seconds = noise_bench.measure(subfolder(folder, "noise"), paths, settings["temp"], hold=hold)
    cpu += seconds
    points = gm_path(blocks)
    load = if_load(logs["if_load"])
    values = parameters(points, switching, quad_frozen(blocks), load, estimate, settings["temp"])
    drives, outputs = limiter_points(points)
    errors = limiter_errors(drives, outputs, values["isat"], values["smooth"], values["isoft"])
    large = GM_DBM.index(LARGE_DBM)

    model = subfolder(folder, "model")
    if not OSDI_FILE.is_file():
        raise ModelError(f"{OSDI_FILE} is missing (make model)")
    model_noise = subfolder(folder, "model_noise")
    model_logs, seconds = ngspice.run(model, {"model": model_deck(values, settings),
                                              "model_noise": model_noise_deck(values, settings)},
                                      where={"model_noise": model_noise})
    cpu += seconds

    result = agreement(model, macro, macro_large)
    result.update({"gm_compression_db": 20 * math.log10(outputs[large] / drives[large]),
                   "limiter_error_db": max(abs(error) for error in errors), "nf_ssb_db": estimate["nf_ssb_db"],
                   "nf_model_db": model_noise_figure(model_logs["model_noise"], settings["temp"]),
                   "gm_ms": values["gm"] * 1e3, "isat_ma": values["isat"] * 1e3, "smooth": values["smooth"],
                   "isoft_ma": values["isoft"] * 1e3, "lo_block_drive_v": switching["base_drive"] / 2,
                   "kq": values["kq"], "alo": values["alo"], "rl_ohm": values["rl"], "cl_pf": values["cl"] * 1e12,
                   "af": values["af"], "rout_ohm": values["rout"], "vdc_open_v": values["vdc"], "vdc_loaded_v": load["vdc_loaded"],
                   "zin_real_ohm": points[0]["impedance"].real,
                   "zin_imag_ohm": points[0]["impedance"].imag, "wiring_kept_ff": kept * 1e15,
                   "wiring_dropped_ff": dropped * 1e15})
    return result, values, cpu


def settings_from_environment():
    try:
        return {"temp": float(os.environ["SIGNOFF_TEMP"]), "vdd": float(os.environ["SIGNOFF_VDD"]),
                "vdd_core": float(os.environ["SIGNOFF_VDD_CORE"])}
    except KeyError as missing:
        raise ModelError(f"{missing} is not set")
    except ValueError as error:
        raise ModelError(f"unreadable corner setting: {error}")


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        paths = [os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]]
        settings = settings_from_environment()
        result, values, cpu = measure(folder, paths, settings)
        report(result)
    except KeyError as missing:
        print(f"error: {missing} is not set", file=sys.stderr)
        sys.exit(1)
    except (ModelError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
    (folder / "model.json").write_text(json.dumps({"values": values, "settings": settings}, indent=1) + "\n")
    print(f"model parameters in {folder / 'model.json'}, ngspice cpu time {cpu:.0f} s")


if __name__ == "__main__":
    main()
