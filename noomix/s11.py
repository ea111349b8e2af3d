from .spectrum import db, drive, main, phasor, read_wrdata, window

TONES_HZ = {"s11_5725_db": 5.725e9, "s11_5800_db": 5.8e9, "s11_5875_db": 5.875e9}
WINDOW_S = 200e-9
RECORD_FILE = "s11.txt"


def measure(folder):
    record = read_wrdata(folder / RECORD_FILE, ["time", "vport", "vsrc"])
    vport, vsrc = window(record["time"], [record["vport"], record["vsrc"]], WINDOW_S, max(TONES_HZ.values()))

    incident = vsrc / 2
    reflected = vport - incident
    figures = {}
    for name, frequency in TONES_HZ.items():
        a = drive(incident, frequency, WINDOW_S, 0.1)
        b = phasor(reflected, frequency, WINDOW_S)
        figures[name] = db(abs(b / a))
    return figures


if __name__ == "__main__":
    main(measure)
