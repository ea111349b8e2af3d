import math
import subprocess
import sys
from pathlib import Path

import numpy as np

from noomix.tones import IF_HZ, LO_HZ, RF_HZ


def uneven_time(stop, step, seed=7):
    # ngspice steps are uneven, so the records are too
    generator = np.random.default_rng(seed)
    steps = step * generator.uniform(0.5, 1.5, int(2.2 * stop / step))
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def write_record(path, columns):
    names = list(columns)
    table = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in table:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def run_post(module, folder, settings=None):
    # a post script as signoff starts it, from the project root with the run folder and any corner settings
    root = Path(__file__).resolve().parents[1]
    environment = {"PATH": "/usr/bin:/bin", **(settings or {})}
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", module], cwd=root, capture_output=True, text=True, env=environment)


def mixer_record(path, gain_db, rf_dbm, stop=200e-9):
    time = uneven_time(stop, 2e-12)
    incident = math.sqrt(2 * 50 * 1e-3 * 10 ** (rf_dbm / 10))
    output = incident * 10 ** (gain_db / 20)

    # larger neighbours catch a mixed-up tone: lo in the source, if harmonics and lo at the output
    vsrc = 2 * incident * np.cos(2 * np.pi * RF_HZ * time + 0.3)
    vsrc += 0.5 * incident * np.cos(2 * np.pi * LO_HZ * time)
    vif = output * np.sin(2 * np.pi * IF_HZ * time + 1.1)
    vif += 2 * output * np.cos(2 * np.pi * 2 * IF_HZ * time) + 1.5 * output * np.cos(2 * np.pi * 3 * IF_HZ * time)
    vif += 0.7 + 0.5 * output * np.cos(2 * np.pi * LO_HZ * time)
    write_record(path, {"time": time, "vif": vif, "vsrc": vsrc})
