from .spectrum import db, drive, last, main, read_wrdata, tones
from .tones import IF_HZ, RF_HZ
SETTLE_S = 20e-9
WINDOW_S = 50e-9
SMALL_FILE = "conv_small.txt"
LARGE_FILE = "conv_large.txt"


def gain_db(path):
    record = read_wrdata(path, ["time", "vif", "vsrc"])
    time, (vif, vsrc) = last(record["time"], [record["vif"], record["vsrc"]], WINDOW_S, SETTLE_S, RF_HZ)

    # the source's open-circuit voltage is twice the incident wave into a matched 50 ohm port
    incident = abs(drive(time, vsrc, RF_HZ, 0.5)) / 2
    output = abs(tones(time, vif, [IF_HZ, 2 * IF_HZ, 3 * IF_HZ])[0])
    return db(output / incident)


def measure(folder):
    small = gain_db(folder / SMALL_FILE)
    large = gain_db(folder / LARGE_FILE)
    return {"cg_db": small, "compression_db": large - small}


if __name__ == "__main__":
    main(measure)
