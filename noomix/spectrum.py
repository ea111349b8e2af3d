import math
import os
import sys
from pathlib import Path

import numpy as np

MIN_POINTS_PER_PERIOD = 4


class MeasureError(Exception):
    pass


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, columns):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split() if lines else []
    missing = [name for name in columns if name not in names]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)} in '{' '.join(names)}'")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable number in '{line.strip()[:60]}'")
    if not rows:
        raise MeasureError(f"{path} holds no samples")

    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a non-finite sample")
    return {name: table[:, names.index(name)] for name in columns}


def last(time, signals, length, settle, highest):
    """The samples of the last `length` seconds, after at least `settle` seconds of settling."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    end = time[-1]
    start = end - length
    if time[0] > start + 1e-3 * length:
        raise MeasureError(f"record ends at {end:.4g} s, shorter than the {length:.4g} s window")
    if start < settle * (1 - 1e-6):
        raise MeasureError(f"record ends at {end:.4g} s, so the window starts before {settle:.4g} s of settling")
    inside = time >= start
    if np.count_nonzero(inside) < MIN_POINTS_PER_PERIOD * highest * length:
        raise MeasureError(f"only {np.count_nonzero(inside)} samples in the window, too few for {highest:.4g} Hz")
    return time[inside], [signal[inside] for signal in signals]


def tones(time, signal, frequencies):
    """Complex amplitudes of known tones, by a least-squares fit with a constant term.

    Each sample is weighted by its share of the window, because ngspice's steps are uneven.
    """
    share = np.zeros_like(time)
    share[:-1] += np.diff(time) / 2
    share[1:] += np.diff(time) / 2
    phase = 2 * np.pi * np.outer(time - time[0], frequencies)
    basis = np.column_stack([np.ones_like(time), np.cos(phase), np.sin(phase)]) * np.sqrt(share)[:, None]
    if np.linalg.cond(basis) > 1e3:
        raise MeasureError("the tones cannot be told apart in this window")
    solution = np.linalg.lstsq(basis, signal * np.sqrt(share), rcond=None)[0]
    count = len(frequencies)
    return solution[1:1 + count] - 1j * solution[1 + count:]


def drive(time, samples, frequency, share):
    """Amplitude of a source tone, refused when it carries less than `share` of the record's amplitude."""
    value = tones(time, samples, [frequency])[0]
    whole = np.sqrt(2) * np.std(samples)
    if not abs(value) >= share * whole or whole == 0:
        raise MeasureError(f"no drive at {frequency:.6g} Hz")
    return value


def db(ratio):
    if not ratio > 0 or not math.isfinite(ratio):
        raise MeasureError(f"ratio {ratio} has no finite dB value")
    return 20 * math.log10(ratio)


def report(figures):
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


def main(measure):
    try:
        report(measure(run_folder()))
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
