import json
import sys
from pathlib import Path

from . import conversion, ngspice
from .model import OSDI_FILE, ModelError, model_deck, model_noise_deck, model_noise_figure
from .spectrum import MeasureError
from .sweep import compression_point

POWERS_DBM = list(range(-40, 1, 2))
SMALL_SIGNAL_DBM = -30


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
    jobs["noise"] = model_noise_deck(values, settings, OSDI_FILE)
    logs, _ = ngspice.run(work, jobs, where=places)
    gains = [conversion.gain_db(places[f"prf_m{-dbm}"] / conversion.SMALL_FILE) for dbm in POWERS_DBM]
    reference = gains[POWERS_DBM.index(SMALL_SIGNAL_DBM)]
    return {"gains": gains, "p1db_dbm": compression_point(POWERS_DBM, gains, reference),
            "nf_db": model_noise_figure(logs["noise"], settings["temp"])}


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
