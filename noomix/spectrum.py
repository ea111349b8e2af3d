import math
import os
import sys
from pathlib import Path

import numpy as np

GRID_POINTS = 8192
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


def window(time, signals, length, highest):
    """Resample the last `length` seconds onto a uniform grid."""
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time is not strictly increasing")
    end = time[-1]
    start = end - length
    if time[0] > start + 1e-3 * length:
        raise MeasureError(f"record ends at {end:.4g} s, shorter than the {length:.4g} s window")
    inside = np.count_nonzero(time >= start)
    if inside < MIN_POINTS_PER_PERIOD * highest * length:
        raise MeasureError(f"only {inside} samples in the window, too few for {highest:.4g} Hz")

    grid = start + np.arange(GRID_POINTS) * (length / GRID_POINTS)
    return [resample(time, signal, grid) for signal in signals]


def resample(time, signal, grid):
    """Cubic Lagrange interpolation through the four nearest samples.

    Linear interpolation would shrink a 5.8 GHz tone by about 0.02 dB at a 5 ps step, so a cubic is used.
    """
    if len(time) < 4:
        raise MeasureError("fewer than four samples")
    first = np.clip(np.searchsorted(time, grid, side="right") - 2, 0, len(time) - 4)
    points = first[:, None] + np.arange(4)
    knots, values = time[points], signal[points]
    result = np.zeros_like(grid)
    for j in range(4):
        weight = np.ones_like(grid)
        for m in range(4):
            if m != j:
                weight *= (grid - knots[:, m]) / (knots[:, j] - knots[:, m])
        result += weight * values[:, j]
    return result


def phasor(samples, frequency, length):
    """Complex amplitude of one tone that falls on a bin of the window."""
    cycles = frequency * length
    bin_index = round(cycles)
    if abs(cycles - bin_index) > 1e-6 or not 0 < bin_index < len(samples) // 2:
        raise MeasureError(f"{frequency:.6g} Hz is not coherent with a {length:.4g} s window")
    return 2 * np.fft.rfft(samples)[bin_index] / len(samples)


def drive(samples, frequency, length, share):
    """Phasor of a source tone, refused when it carries less than `share` of the record's amplitude."""
    value = phasor(samples, frequency, length)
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
