import numpy as np

from .spectrum import MeasureError, db, last, main, read_wrdata, tones
from .tones import LO_HZ

TONES_HZ = {"s11_5725_db": 5.725e9, "s11_5800_db": 5.8e9, "s11_5875_db": 5.875e9}
SETTLE_S = 20e-9
WINDOW_S = 50e-9
SOURCE_SHARE = 0.1
RECORD_FILE = "s11.txt"


def reflections(path, named_tones, lo_hz=LO_HZ):
    """S11 in dB at each named tone of a port record, with the lo and each tone's image in the fit."""
    record = read_wrdata(path, ["time", "vport", "vsrc"])
    highest = max(named_tones.values())
    time, (vport, vsrc) = last(record["time"], [record["vport"], record["vsrc"]], WINDOW_S, SETTLE_S, highest)

    # the lo leaks back to the port, and each tone's image about the lo with it
    wanted = list(named_tones.values())
    others = [lo_hz] + [2 * lo_hz - frequency for frequency in wanted]
    incident = vsrc / 2
    forward = tones(time, incident, wanted)
    reflected = tones(time, vport - incident, wanted + others)[:len(wanted)]

    whole = np.sqrt(2) * np.std(incident)
    figures = {}
    for (name, frequency), a, b in zip(named_tones.items(), forward, reflected):
        if not abs(a) >= SOURCE_SHARE * whole:
            raise MeasureError(f"no drive at {frequency:.6g} Hz")
        figures[name] = db(abs(b / a))
    return figures


def measure(folder):
    return reflections(folder / RECORD_FILE, TONES_HZ)


if __name__ == "__main__":
    main(measure)
