import subprocess
import sys
from pathlib import Path

import numpy as np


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
