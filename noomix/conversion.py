from .spectrum import db, drive, main, phasor, read_wrdata, window

RF_HZ = 5.81e9
LO_HZ = 5.79e9
IF_HZ = 20e6
WINDOW_S = 100e-9
SMALL_FILE = "conv_small.txt"
LARGE_FILE = "conv_large.txt"


def gain_db(path):
    record = read_wrdata(path, ["time", "vif", "vsrc"])
    vif, vsrc = window(record["time"], [record["vif"], record["vsrc"]], WINDOW_S, RF_HZ)

    # the source's open-circuit voltage is twice the incident wave into a matched 50 ohm port
    incident = abs(drive(vsrc, RF_HZ, WINDOW_S, 0.5)) / 2
    output = abs(phasor(vif, IF_HZ, WINDOW_S))
    return db(output / incident)


def measure(folder):
    small = gain_db(folder / SMALL_FILE)
    large = gain_db(folder / LARGE_FILE)
    return {"cg_db": small, "compression_db": large - small}


if __name__ == "__main__":
    main(measure)
