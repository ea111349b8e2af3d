import json
import math
import re
import sys
from pathlib import Path

from . import conversion, ngspice
from .model import OSDI_FILE, ModelError, model_card, model_deck
from .noise import REFERENCE_KELVIN, kelvin
from .spectrum import MeasureError
from .sweep import compression_point

POWERS_DBM = list(range(-40, 1, 2))
SMALL_SIGNAL_DBM = -30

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
pre_osdi {osdi}
noise v(ifp,ifn) vrf lin 1 5.81e9 5.81e9 1
print all
.endc
.end
"""


def load(folder):
    path = Path(folder) / "model.json"
    if not path.is_file():
        raise ModelError(f"{path} is missing")
    try:
        data = json.loads(path.read_text())
        return data["values"], data["settings"]
    except (ValueError, KeyError) as error:
        raise ModelError(f"{path} is unreadable: {error}")


def gain_deck(values, settings, dbm):
    text = model_deck(values, settings, OSDI_FILE)
    if ".param prf=-30 plo=-4\n" not in text:
        raise ModelError("the conversion bench no longer sets prf=-30 plo=-4")
    text = text.replace(".param prf=-30 plo=-4\n", f".param prf={dbm} plo=-4\n")
    return text.split("\n* -10 dbm\n")[0] + "\n.endc\n.end\n"


def noise_deck(values, settings):
    head = f"* verilog-a model, noise with the lo held at one extreme\n.temp {settings['temp']:.6g}\n"
    return head + NOISE_CONTROL.format(card=model_card(values), osdi=OSDI_FILE)


def noise_figure(log, celsius):
    """Noise figure from the model's own output noise over the source resistor's at the rf frequency, referred to
    a 290 K source.

    The bench's 2 kohm loads are left out, as in the transistor noise bench.
    """
    found = {}
    for name in ("onoise_nmix", "onoise_rrf"):
        values = re.findall(rf"(?m)^{name}\s*=\s*({ngspice.NUMBER})\s*$", log)
        if len(values) != 1:
            raise ModelError(f"model noise run printed {name} {len(values)} times")
        found[name] = float(values[0])
    if not found["onoise_rrf"] > 0:
        raise ModelError("the source resistor gives no output noise")
    ratio = (found["onoise_nmix"] / found["onoise_rrf"]) ** 2
    return 10 * math.log10(1 + ratio * kelvin(celsius) / REFERENCE_KELVIN)


def corner_curve(folder, work):
    values, settings = load(folder)
    work.mkdir(parents=True, exist_ok=True)
    places = {}
    jobs = {}
    for dbm in POWERS_DBM:
        name = f"prf_m{-dbm}"
        places[name] = work / name
        places[name].mkdir(exist_ok=True)
        jobs[name] = gain_deck(values, settings, dbm)
    jobs["noise"] = noise_deck(values, settings)
    logs, _ = ngspice.run(work, jobs, where=places)
    gains = [conversion.gain_db(places[f"prf_m{-dbm}"] / conversion.SMALL_FILE) for dbm in POWERS_DBM]
    reference = gains[POWERS_DBM.index(SMALL_SIGNAL_DBM)]
    return {"gains": gains, "p1db_dbm": compression_point(POWERS_DBM, gains, reference),
            "nf_db": noise_figure(logs["noise"], settings["temp"])}


def main(arguments):
    if len(arguments) < 2:
        print("usage: python3 -m noomix.model_curve OUTPUT.csv MODEL_RUN_FOLDER...", file=sys.stderr)
        sys.exit(2)
    output, folders = Path(arguments[0]), [Path(folder) for folder in arguments[1:]]
    try:
        curves = {folder.name: corner_curve(folder, Path("build/model-curve") / folder.name) for folder in folders}
    except (ModelError, MeasureError, ngspice.SimulationError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)

    lines = [f"# model, written by python3 -m noomix.model_curve from the model bench runs in {folders[0].parent}",
             "corner,prf_dbm,cg_db"]
    for corner, curve in curves.items():
        lines += [f"{corner},{dbm},{gain:.3f}" for dbm, gain in zip(POWERS_DBM, curve["gains"])]
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(lines) + "\n")
    for corner, curve in curves.items():
        print(f"{corner}: cg {curve['gains'][POWERS_DBM.index(SMALL_SIGNAL_DBM)]:.2f} dB, "
              f"input p1db {curve['p1db_dbm']:.2f} dBm, nf {curve['nf_db']:.2f} dB (model)")


if __name__ == "__main__":
    main(sys.argv[1:])
