import re

import numpy as np

from .conversion import gain_db
from .spectrum import MeasureError, main

SMALL_SIGNAL_DBM = -30
COMPRESSION_DB = 1.0


def records(folder):
    found = {}
    for path in folder.glob("sweep_m*.txt"):
        match = re.fullmatch(r"sweep_m(\d+)\.txt", path.name)
        if match:
            found[-int(match[1])] = path
    if SMALL_SIGNAL_DBM not in found or len(found) < 3:
        raise MeasureError(f"the sweep needs the {SMALL_SIGNAL_DBM} dBm record and two more, found {sorted(found)}")
    return dict(sorted(found.items()))


def compression_point(powers, gains, reference):
    """Input power where the gain first falls 1 dB under the small-signal gain, linear between points."""
    drop = reference - np.asarray(gains)
    for index in range(1, len(powers)):
        if drop[index] >= COMPRESSION_DB > drop[index - 1]:
            share = (COMPRESSION_DB - drop[index - 1]) / (drop[index] - drop[index - 1])
            return powers[index - 1] + share * (powers[index] - powers[index - 1])
    raise MeasureError(f"the gain does not fall {COMPRESSION_DB} dB by {powers[-1]} dBm")


def measure(folder):
    paths = records(folder)
    gains = {power: gain_db(path) for power, path in paths.items()}
    reference = gains[SMALL_SIGNAL_DBM]
    figures = {f"gain_at_m{-power}_dbm": gain for power, gain in gains.items()}
    figures["p1db_dbm"] = compression_point(list(gains), list(gains.values()), reference)
    return figures


if __name__ == "__main__":
    main(measure)
