import json
import math
import os
import re
from pathlib import Path

from .ngspice import PrintedError, printed
from .spectrum import MeasureError, db
from .tones import IF_HZ, IMAGE_HZ, RF_HZ

STATES = ("plus", "minus")
REFERENCE_KELVIN = 290
BOLTZMANN = 1.380649e-23
SOURCE_OHM = 50

# hard switching moves each sideband to the if with the square wave's fundamental, 2/pi in amplitude
SWITCHING = (2 / math.pi) ** 2

SOURCE = "onoise_rrf"
GROUPS_FILE = "groups.json"


def read_printed(path, complex_values=False):
    """The values of a file of ngspice print lines, as {name: [values]}; an ac value keeps its real part unless
    complex values are asked for."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        values = printed(path.read_text(), strict=True, where=str(path))
    except PrintedError as error:
        raise MeasureError(str(error))
    if not values:
        raise MeasureError(f"{path} holds no values")
    if complex_values:
        return values
    return {name: [value.real if isinstance(value, complex) else value for value in found] for name, found in values.items()}


def single(values, name, path):
    if name not in values:
        raise MeasureError(f"{path}: no {name}")
    if len(values[name]) != 1:
        raise MeasureError(f"{path}: {len(values[name])} values of {name}, expected one")
    return values[name][0]


def at_frequency(values, path, frequency):
    found = single(values, "frequency", path)
    if abs(found - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: run at {found:.6g} Hz, expected {frequency:.6g} Hz")


def groups(folder):
    """Patterns of the if load's and the quad sinks' noise lines, from the instance paths below the macro that the
    bench wrote to groups.json."""
    path = Path(folder) / GROUPS_FILE
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    try:
        found = json.loads(path.read_text())
        paths = {name: [str(item) for item in found[name]] for name in ("load", "sinks")}
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path} is unreadable: {error}")
    if not all(paths.values()):
        raise MeasureError(f"{path} names no if load or no quad sink")
    return {name: re.compile(rf"onoise_\w\.xdut\.(?:{'|'.join(re.escape(item) for item in items)})\.")
            for name, items in paths.items()}


def noise_powers(path, frequency, patterns):
    """Output noise power densities (V^2/Hz): the total, the source resistor's, the if load's and the quad sinks'.

    Each device prints its total and then its generators under its own name plus a suffix, so a name that
    extends another one by '_...' is a generator and is not counted again. The hbts' _rbp generators are summed
    apart as well, over every device and over the if load's, because ngspice places them across the emitter
    resistance, where the device makes no such noise.
    """
    values = read_printed(path)
    at_frequency(values, path, frequency)
    total = single(values, "onoise_spectrum", path) ** 2

    names = [name for name in values if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(names)
    devices = [name for name in names
               if not any("_".join(name.split("_")[:cut]) in known for cut in range(2, name.count("_") + 1))]
    for name in devices:
        if len(values[name]) != 1:
            raise MeasureError(f"{path}: {len(values[name])} values of {name}, expected one")
        if values[name][0] < 0:
            raise MeasureError(f"{path}: negative noise from {name}")
    power = {name: values[name][0] ** 2 for name in devices}

    # a missing line or a device without noise would otherwise pass unseen
    if not math.isclose(sum(power.values()), total, rel_tol=1e-3):
        raise MeasureError(f"{path}: the devices' noise adds up to {sum(power.values()):.4g} V^2/Hz, the total is {total:.4g}")
    if SOURCE not in power or not power[SOURCE] > 0:
        raise MeasureError(f"{path}: no noise from the source resistor ({SOURCE})")
    load = [value for name, value in power.items() if patterns["load"].match(name)]
    sinks = [value for name, value in power.items() if patterns["sinks"].match(name)]
    if not load:
        raise MeasureError(f"{path}: no noise from the if load")
    if not sinks:
        raise MeasureError(f"{path}: no noise from the quad sinks")

    rbp = {name: single(values, name + "_rbp", path) ** 2 for name in devices if name + "_rbp" in values}
    for name, value in rbp.items():
        if value > power[name] * (1 + 1e-6):
            raise MeasureError(f"{path}: the _rbp noise of {name} is larger than its total")
    return {"total": total, "source": power[SOURCE], "load": sum(load), "sinks": sum(sinks),
            "rbp": sum(rbp.values()), "load_rbp": sum(value for name, value in rbp.items() if patterns["load"].match(name))}


def ac_value(path, frequency, name):
    """One complex value of an ac print, with its frequency checked."""
    values = read_printed(path, complex_values=True)
    at_frequency({key: [complex(value).real for value in found] for key, found in values.items()}, path, frequency)
    value = complex(single(values, name, path))
    if not abs(value) > 0:
        raise MeasureError(f"{path}: {name} is zero")
    return value


def state(folder, side, keep_rbp=True):
    """One frozen state: noise powers at rf, image and if, and from the ac runs the rf voltage at the quad outputs
    (h), their impedance (z) and the if transimpedance, so that the quad's output current is h / z."""
    patterns = groups(folder)
    rf = noise_powers(folder / f"noise_{side}_rf.txt", RF_HZ, patterns)
    image = noise_powers(folder / f"noise_{side}_image.txt", IMAGE_HZ, patterns)
    intermediate = noise_powers(folder / f"noise_{side}_if.txt", IF_HZ, patterns)
    h_rf = ac_value(folder / f"ac_{side}_rf.txt", RF_HZ, "h_volt")
    h_image = ac_value(folder / f"ac_{side}_image.txt", IMAGE_HZ, "h_volt")
    g_rf = abs(h_rf / ac_value(folder / f"z_{side}_rf.txt", RF_HZ, "z_ohm"))
    g_image = abs(h_image / ac_value(folder / f"z_{side}_image.txt", IMAGE_HZ, "z_ohm"))
    z_t = abs(ac_value(folder / f"ac_{side}_if.txt", IF_HZ, "z_t_ohm"))
    h_rf = abs(h_rf)
    if not keep_rbp:
        for powers in (rf, image, intermediate):
            powers["total"] -= powers["rbp"]
            powers["load"] -= powers["load_rbp"]

    # the if load's own noise at rf stays at rf, so it is taken out before the factor is formed
    f_rf = (rf["total"] - rf["load"]) / rf["source"]
    f_image = (image["total"] - image["load"]) / image["source"]
    for name, value in (("rf", f_rf), ("image", f_image)):
        if value < 1:
            raise MeasureError(f"{side}: noise factor at {name} is {value:.4g}, below one")

    return {
        "f_rf": f_rf,
        "f_image": f_image,
        "g_rf": g_rf,
        "g_image": g_image,
        "h_rf": h_rf,
        "z_t": z_t,
        "source_density": rf["source"] / h_rf ** 2,
        "if_current": intermediate["load"] / z_t ** 2,
        "sink_share": rf["sinks"] / (rf["total"] - rf["load"]),
    }


def mean(values):
    values = list(values)
    return sum(values) / len(values)


def kelvin(celsius):
    return celsius + 273.15


def referred(factor, source_part, celsius):
    """Noise factor with a 290 K source, from one whose source was at the run's temperature.

    The devices' noise stays as it is, while source_part, the source's own share (1, plus the image's when it is
    counted), is that of a source at the reference temperature either way.
    """
    return source_part + (factor - source_part) * kelvin(celsius) / REFERENCE_KELVIN


def estimate(folder, celsius):
    """SSB noise factor from the two frozen quad states, with the if load's noise referred to the quad output.

    The figures are referred to a 290 K source. nf_ssb_db keeps every generator that ngspice sums, and
    nf_ssb_no_rbp_db leaves out the hbts' _rbp generators.
    """
    folder = Path(folder)
    states = {side: state(folder, side) for side in STATES}
    result = factors(states, celsius)
    without = factors({side: state(folder, side, keep_rbp=False) for side in STATES}, celsius)
    result["nf_ssb_no_rbp_db"] = without["nf_ssb_db"]
    result["f_ssb_no_rbp"] = without["f_ssb"]
    return result


def source_check(states, celsius):
    # the source resistor's noise tells the run's temperature, so a post script told another one is refused
    expected = 4 * BOLTZMANN * kelvin(celsius) * SOURCE_OHM
    for side, one in states.items():
        if not math.isclose(one["source_density"], expected, rel_tol=0.01):
            found = one["source_density"] / (4 * BOLTZMANN * SOURCE_OHM)
            raise MeasureError(f"{side}: the source resistor's noise is that of {found:.1f} K, "
                               f"the run is at {kelvin(celsius):.2f} K")


def factors(states, celsius):
    source_check(states, celsius)

    # each state holds for half the lo period, so output noise powers and gains are averaged over the states
    gain_squared = mean(one["g_rf"] ** 2 for one in states.values())
    source_density = mean(one["source_density"] for one in states.values())
    rf_part = mean(one["f_rf"] * one["g_rf"] ** 2 for one in states.values()) / gain_squared
    image_part = mean(one["f_image"] * one["g_image"] ** 2 for one in states.values()) / gain_squared
    if_part = mean(one["if_current"] for one in states.values()) / (SWITCHING * gain_squared * source_density)

    image_share = mean(one["g_image"] ** 2 for one in states.values()) / gain_squared
    f_run = rf_part + image_part + if_part
    f_ssb = referred(f_run, 1 + image_share, celsius)
    g = math.sqrt(gain_squared)
    z_t = mean(one["z_t"] for one in states.values())
    return {
        "nf_ssb_db": 10 * math.log10(f_ssb),
        "nf_run_temperature_db": 10 * math.log10(f_run),
        "nf_no_image_db": 10 * math.log10(referred(rf_part + if_part, 1, celsius)),
        "f_ssb": f_ssb,
        "f_rf": {side: one["f_rf"] for side, one in states.items()},
        "f_image": {side: one["f_image"] for side, one in states.items()},
        "g_siemens": g,
        "z_t_ohm": z_t,
        "source_density": source_density,
        "if_noise_pct": 100 * if_part / f_run,
        "sink_noise_pct": 100 * mean(one["sink_share"] for one in states.values()),
        # referred to the incident wave, half the source voltage, as the conversion bench's gain is
        "frozen_gain_db": db(2 * math.sqrt(SWITCHING) * g * z_t),
        "rf_gain_db": db(2 * mean(one["h_rf"] for one in states.values())),
    }


def temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the noise figure cannot be referred to 290 K")
    try:
        celsius = float(text)
    except ValueError:
        raise MeasureError(f"unreadable SIGNOFF_TEMP '{text}'")
    if not math.isfinite(celsius) or kelvin(celsius) <= 0:
        raise MeasureError(f"SIGNOFF_TEMP '{text}' is not a temperature")
    return celsius


def figures(result):
    return {
        "nf_ssb_db": result["nf_ssb_db"],
        "nf_ssb_no_rbp_db": result["nf_ssb_no_rbp_db"],
        "nf_run_temperature_db": result["nf_run_temperature_db"],
        "nf_no_image_db": result["nf_no_image_db"],
        "frozen_gain_db": result["frozen_gain_db"],
        "rf_gain_db": result["rf_gain_db"],
        "f_rf_plus": result["f_rf"]["plus"],
        "f_rf_minus": result["f_rf"]["minus"],
        "g_ms": 1e3 * result["g_siemens"],
        "z_t_ohm": result["z_t_ohm"],
        "if_noise_pct": result["if_noise_pct"],
        "sink_noise_pct": result["sink_noise_pct"],
    }
