#!/usr/bin/env python3
import argparse
import csv
import json
import os
import re
import sys
import textwrap
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from noomix import ngspice, s11_sweep
from noomix.spectrum import MeasureError
from noomix.sweep import SMALL_SIGNAL_DBM, compression_point

DATA = ROOT / "doc" / "data"
PICTURES = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]
P1DB_CORNERS = ["tt", "ss_cold"]
MODEL_FILE = DATA / "model_compression.csv"
GAIN = re.compile(r"gain_at_m(\d+)_dbm")
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ss_cold": "tab:purple", "ff_cold": "tab:green"}
TYPICAL = "tt"

# electrical characteristics: a row of values.csv, or a figure that a bench prints at every corner of the run
CHARACTERISTICS = [
    ("Conversion gain", "", ("row", "cg_corners"), "conversion", "dB", "at least 12 at every corner"),
    ("Compression (gain at -10 dBm less gain at -30 dBm)", "RF -10 dBm", ("row", "compression"), "conversion", "dB",
     "within 1"),
    ("S11 at 5.725 GHz", "LO on", ("row", "s11_5725"), "s11", "dB", "at most -10"),
    ("S11 at 5.8 GHz", "LO on", ("row", "s11_5800"), "s11", "dB", "at most -10"),
    ("S11 at 5.875 GHz", "LO on", ("row", "s11_5875"), "s11", "dB", "at most -10"),
    ("Supply current", "TM = 00", ("row", "supply_current"), "conversion", "mA", "at most 21 at tt"),
    ("Detector step (DCMON, LO -4 dBm against -10 dBm)", "TM = 01", ("row", "detector_step"), "detector", "mV",
     "at least 50"),
    ("Detector reading at LO -4 dBm (DCMON)", "TM = 01", ("figure", "dcmon_high"), "detector", "V", ""),
    ("Detector reading at LO -10 dBm (DCMON)", "TM = 01", ("figure", "dcmon_low"), "detector", "V", ""),
    ("Tail monitor reading (DCMON)", "TM = 10, LO off", ("figure", "dcmon_mv"), "tail_monitor", "mV",
     "see Test modes"),
    ("Tail monitor reading against tail current x sense resistor", "TM = 10, LO off", ("row", "tail_monitor"),
     "tail_monitor", "%", "within 5 (project)"),
    ("DCMON leakage, VDD at 0 V", "LO on", ("row", "power_order"), "power_order", "uA", "under 1 (project)"),
    ("SSB noise figure, estimate from .noise with the quad frozen, 290 K source", "", ("row", "nf_ssb"), "noise", "dB",
     "at most 12 at tt (stretch)"),
    ("Model conversion gain less the transistors'", "RF -30 dBm", ("row", "model_agreement"), "model", "dB",
     "within 1 at every corner"),
]


NOISE_FIGURES = ["hold_v", "nf_ssb_db", "nf_ssb_no_rbp_db", "nf_run_temperature_db", "nf_no_image_db", "frozen_gain_db",
                 "g_ms", "z_t_ohm", "if_noise_pct", "sink_noise_pct"]


class DataError(Exception):
    pass


# reading run folders

def printed(path):
    """Figures that a post script printed as "name = value"."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return {name: found[-1] for name, found in ngspice.printed(path.read_text()).items()
            if not isinstance(found[-1], complex)}


def netlist(folder):
    path = folder / "cells.spice"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    return "extracted" if re.search(r"(?m)^\* mixer_core, extracted", path.read_text()) else "schematic"


def corner_folders(run, bench, corners):
    folders = {corner: run / "spec" / bench / corner for corner in corners}
    missing = [str(folder) for folder in folders.values() if not folder.is_dir()]
    if missing:
        raise DataError(f"no run folder {', '.join(missing)}")
    return folders


def one_label(folders):
    labels = {netlist(folder) for folder in folders.values()}
    if len(labels) != 1:
        raise DataError(f"the corners mix netlists: {sorted(labels)}")
    return labels.pop()


def finished(paths):
    stamp = max(path.stat().st_mtime for path in paths)
    return datetime.fromtimestamp(stamp, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


# the tables that the documents include carry no comment line, which a csv-table would show as a row; their
# sources go to doc/data/tables.csv instead
SOURCES = {}


def write(name, comment, header, rows, folder=DATA, included=False):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / name
    with open(path, "w", newline="") as stream:
        if included:
            SOURCES[name] = comment
        else:
            stream.write(f"# {comment}\n")
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(header)
        table.writerows(rows)
    print(f"wrote {path} ({len(rows)} rows)")


def provenance(command, run, label, paths):
    return f"{label}, {command} (run folder {run}, finished {finished(paths)}), written by doc/plots.py data"


# data mode

def s11_data(run, command):
    folders = corner_folders(run, "s11_sweep", CORNERS)
    logs = [folder / "post.log" for folder in folders.values()]
    rows = []
    for corner, folder in folders.items():
        figures = printed(folder / "post.log")
        for name, frequency in s11_sweep.TONES_HZ.items():
            if name not in figures:
                raise DataError(f"{folder / 'post.log'} has no {name}")
            rows.append([corner, f"{frequency / 1e9:.3f}", f"{figures[name]:.3f}"])
    label = one_label(folders)
    write("s11_sweep.csv", provenance(command, run, label, logs), ["corner", "frequency_ghz", "s11_db"], rows)


def conversion_data(run, command):
    values = run / "spec" / "values.csv"
    if not values.is_file():
        raise DataError(f"{values} is missing")
    gains = {}
    with open(values, newline="") as stream:
        for entry in csv.DictReader(stream):
            if entry["row"] == "cg_corners":
                gains[entry["where"]] = float(entry["value"])
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise DataError(f"{values} has no cg_corners value at {', '.join(missing)}")
    label = one_label(corner_folders(run, "conversion", CORNERS))
    rows = [[corner, f"{gains[corner]:.3f}"] for corner in CORNERS]
    write("conversion_corners.csv", provenance(command, run, label, [values]), ["corner", "cg_db"], rows)


def p1db_data(run, command):
    folders = corner_folders(run, "compression_sweep", P1DB_CORNERS)
    logs = [folder / "post.log" for folder in folders.values()]
    rows = []
    for corner, folder in folders.items():
        figures = printed(folder / "post.log")
        points = sorted((-int(match[1]), value) for name, value in figures.items() if (match := GAIN.fullmatch(name)))
        if len(points) < 3:
            raise DataError(f"{folder / 'post.log'} holds {len(points)} gain points")
        rows += [[corner, power, f"{gain:.3f}"] for power, gain in points]
    label = one_label(folders)
    write("p1db.csv", provenance(command, run, label, logs), ["corner", "prf_dbm", "cg_db"], rows)


# table mode

def row_values(run):
    """{row: [(where, value)]} from a run's spec/values.csv."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or []):
            raise DataError(f"{path} has no row, where and value columns")
        for entry in table:
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DataError(f"{path}: unreadable value of {entry['row']} at {entry['where']}")
            found.setdefault(entry["row"], []).append((entry["where"], value))
    return found, path


def figure_values(run, bench, name):
    """[(corner, value)] of a figure that the bench printed in every corner folder of the run."""
    folder = run / "spec" / bench
    found = []
    for place in sorted(folder.glob("*/run.log")) if folder.is_dir() else []:
        figures = printed(place)
        if name not in figures:
            raise DataError(f"{place} has no {name}")
        found.append((place.parent.name, figures[name]))
    return found


def characteristic(source, bench, runs):
    """Every (value, corner, run name, label) of one characteristic over the runs."""
    entries = []
    for run_name, (run, rows) in runs.items():
        kind, name = source
        pairs = rows.get(name, []) if kind == "row" else figure_values(run, bench, name)
        for where, value in pairs:
            folder = run / "spec" / bench / where
            if not folder.is_dir():
                raise DataError(f"no run folder {folder} for {name} at {where}")
            entries.append((value, where, run_name, netlist(folder)))
    return entries


def place(entry):
    value, where, run_name, label = entry
    return f"{value:.2f} ({where}, {run_name})"


def table_data(runs, commands, folder=DATA):
    """doc/data/characteristics.csv and doc/data/characteristic_runs.csv from the runs' values and logs.

    The first run that holds a figure at tt gives its typical value, and minimum and maximum are taken over every run.
    """
    read = {run_name: (run, row_values(run)[0]) for run_name, run in runs.items()}
    lines = []
    for parameter, conditions, source, bench, unit, limit in CHARACTERISTICS:
        entries = characteristic(source, bench, read)
        if not entries:
            raise DataError(f"no run holds {source[1]}")
        low, high = min(entries, key=lambda entry: entry[0]), max(entries, key=lambda entry: entry[0])
        typical = [entry for entry in entries if entry[1] == TYPICAL]
        labels = sorted({entry[3] for entry in entries})
        lines.append([parameter, conditions, place(low), f"{typical[0][0]:.2f}" if typical else "", place(high), unit,
                      limit, ", ".join(labels)])
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "characteristics.csv", "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Specification's limit", "Label"])
        table.writerows(lines)
    runs_table(runs, commands, folder)
    print(          f"({len(runs)} runs)")


def runs_table(runs, commands, folder):
    with open(folder / "characteristic_runs.csv", "w", newline="") as stream:
        table = csv.writer(stream, lineterminator="\n")
        table.writerow(["Run", "Command", "Run folder", "Finished"])
        for run_name, run in runs.items():
            table.writerow([run_name, commands[run_name], str(run), finished([run / "spec" / "values.csv"])])


def extremes(pairs):
    low, high = min(pairs, key=lambda pair: pair[1]), max(pairs, key=lambda pair: pair[1])
    return f"{low[1]:.3g} ({low[0]})", f"{high[1]:.3g} ({high[0]})"


def rows_table(run, command, name, folder=DATA):
    """Every row of a run's values.csv with its least and largest figure and where each fell."""
    found, path = row_values(run)
    if not found:
        raise DataError(f"{path} holds no rows")
    lines = [[row, *extremes(pairs)] for row, pairs in found.items()]
    write(name, f"{command} (run folder {run}, finished {finished([path])}), written by doc/plots.py table",
          ["Row", "Least (where)", "Largest (where)"], lines, folder, included=True)


def bench_table(run, command, bench, names, name, folder=DATA, corners=CORNERS):
    """Figures that a bench printed at each of its corners in a run, a row per corner."""
    lines = []
    for corner in corners:
        place = run / "spec" / bench / corner
        logs = [place / log for log in ("command.log", "run.log", "post.log") if (place / log).is_file()]
        if not logs:
            raise DataError(f"no log of {bench} in {place}")
        figures = {}
        for log in logs:
            figures.update(printed(log))
        missing = [figure for figure in names if figure not in figures]
        if missing:
            raise DataError(f"{place} has no {', '.join(missing)}")
        lines.append([corner, *[f"{figures[figure]:.4g}" for figure in names]])
    write(name, f"{netlist(run / 'spec' / bench / corners[0])}, {command} (run folder {run}), written by doc/plots.py table",
          ["corner", *names], lines, folder, included=True)


def layout_table(run, command, cell):
    path = run / "report.json"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
        figures = report["figures"]
        rows = [["verdict", report["verdict"]], ["area (um2)", f"{figures[f'{cell}.area_um2']:.0f}"],
                ["extracted wiring (fF)", f"{figures[f'{cell}.wiring_fF']:.0f}"]]
    except (ValueError, KeyError, TypeError) as error:
        raise DataError(f"{path} is unreadable: {error}")
    write(f"{cell}_layout.csv", f"{command} (run folder {run}, finished {finished([path])}), written by doc/plots.py table",
          ["Figure", "Value"], rows, included=True)


def compression_table(folder=DATA):
    """Input 1 dB compression point of each corner of the p1db data, and of the model's curves where they exist."""
    lines = []
    model = folder / MODEL_FILE.name
    sources = [(folder / "p1db.csv", "transistors")] + ([(model, "model")] if model.is_file() else [])
    for path, kind in sources:
        comment, rows = read_table(path)
        for corner in sorted({row["corner"] for row in rows}, key=lambda corner: CORNERS.index(corner)):
            mine = rows_at(rows, corner, path)
            powers, gains = numbers(mine, "prf_dbm", path), numbers(mine, "cg_db", path)
            if SMALL_SIGNAL_DBM not in powers:
                raise DataError(f"{path} has no {SMALL_SIGNAL_DBM} dBm point at {corner}")
            small = gains[powers.index(SMALL_SIGNAL_DBM)]
            at_ten = gains[powers.index(-10)] - small if -10 in powers else float("nan")
            lines.append([corner, kind, f"{small:.2f}", f"{at_ten:.2f}", f"{compression_point(powers, gains, small):.2f}",
                          comment.split(" (run folder")[0]])
    write("compression_points.csv", "from doc/data/p1db.csv and doc/data/model_compression.csv, written by doc/plots.py table",
          ["Corner", "Source", "Gain at -30 dBm (dB)", "Gain change at -10 dBm (dB)", "Input P1dB (dBm)", "Label, run"],
          lines, folder, included=True)


def s11_table(folder=DATA):
    path = folder / "s11_sweep.csv"
    comment, rows = read_table(path)
    lines = []
    for corner in CORNERS:
        mine = rows_at(rows, corner, path)
        frequencies, values = numbers(mine, "frequency_ghz", path), numbers(mine, "s11_db", path)
        worst = max(range(len(values)), key=lambda index: values[index])
        band = [value for frequency, value in zip(frequencies, values) if 5.725 - 1e-6 <= frequency <= 5.875 + 1e-6]
        if not band:
            raise DataError(f"{path} has no tone in the band at {corner}")
        lines.append([corner, f"{values[worst]:.2f} at {frequencies[worst]:.3f} GHz", f"{max(band):.2f}"])
    write("s11_sweep_summary.csv", comment.split(", written by")[0] + ", written by doc/plots.py table",
          ["Corner", "Worst S11, 5.6 to 6.0 GHz (dB)", "Worst S11 in the 5.725 to 5.875 GHz band (dB)"], lines, folder, included=True)


# plot mode

def read_table(path):
    """A CSV with an optional first comment line, which is returned with the rows."""
    if not path.is_file():
        raise DataError(f"{path} is missing; make plot-data writes it")
    lines = path.read_text().splitlines()
    comment = lines[0][1:].strip() if lines and lines[0].startswith("#") else ""
    rows = list(csv.DictReader(line for line in lines if not line.startswith("#")))
    if not rows:
        raise DataError(f"{path} holds no rows")
    return comment, rows


def numbers(rows, column, path):
    try:
        return [float(row[column]) for row in rows]
    except (KeyError, TypeError, ValueError):
        raise DataError(f"{path}: column {column} is missing or unreadable")


def rows_at(rows, corner, path):
    mine = [row for row in rows if row.get("corner") == corner]
    if not mine:
        raise DataError(f"{path} has no rows at {corner}")
    return mine


def figure(plt):
    drawing, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.grid(True, color="0.85", linewidth=0.6)
    axes.set_axisbelow(True)
    return drawing, axes


def footnote(drawing, *comments):
    lines = [line for comment in comments for line in textwrap.wrap(comment, 125)]
    drawing.text(0.01, 0.01, "\n".join(lines), fontsize=6.5, color="0.35", ha="left", va="bottom")
    return len(lines)


def save(plt, drawing, name, lines):
    drawing.tight_layout(rect=(0, 0.025 * lines + 0.005, 1, 1))
    path = PICTURES / name
    drawing.savefig(path, dpi=100, metadata={"Software": "doc/plots.py"})
    plt.close(drawing)
    print(f"wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")


def s11_plot(plt):
    path = DATA / "s11_sweep.csv"
    comment, rows = read_table(path)
    drawing, axes = figure(plt)
    axes.axvspan(5.725, 5.875, color="0.93", label="channels")
    for corner in CORNERS:
        mine = rows_at(rows, corner, path)
        axes.plot(numbers(mine, "frequency_ghz", path), numbers(mine, "s11_db", path), "o-", markersize=3,
                  color=COLOURS[corner], label=corner)
    axes.axhline(-10, color="black", linestyle="--", linewidth=0.8, label="limit, -10 dB")
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB)")
    axes.set_title("RF input reflection, LO at -4 dBm")
    axes.legend(fontsize=8, loc="upper right")
    save(plt, drawing, "s11_sweep.png", footnote(drawing, comment))


def conversion_plot(plt):
    path = DATA / "conversion_corners.csv"
    comment, rows = read_table(path)
    gains = dict(zip([row["corner"] for row in rows], numbers(rows, "cg_db", path)))
    missing = [corner for corner in CORNERS if corner not in gains]
    if missing:
        raise DataError(f"{path} has no gain at {', '.join(missing)}")
    drawing, axes = figure(plt)
    bars = axes.bar(CORNERS, [gains[corner] for corner in CORNERS], color=[COLOURS[corner] for corner in CORNERS], width=0.55)
    axes.bar_label(bars, fmt="%.2f dB", fontsize=8)
    axes.axhline(12, color="black", linestyle="--", linewidth=0.8, label="limit at every corner, 12 dB")
    axes.set_ylim(0, max(gains.values()) + 4)
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain, RF -30 dBm at 5.81 GHz, LO -4 dBm at 5.79 GHz")
    axes.legend(fontsize=8, loc="lower right")
    save(plt, drawing, "conversion_corners.png", footnote(drawing, comment))


def p1db_plot(plt):
    path = DATA / "p1db.csv"
    comment, rows = read_table(path)
    drawing, axes = figure(plt)
    for corner in P1DB_CORNERS:
        mine = rows_at(rows, corner, path)
        powers, gains = numbers(mine, "prf_dbm", path), numbers(mine, "cg_db", path)
        if SMALL_SIGNAL_DBM not in powers:
            raise DataError(f"{path} has no {SMALL_SIGNAL_DBM} dBm point at {corner}")
        point = compression_point(powers, gains, gains[powers.index(SMALL_SIGNAL_DBM)])
        axes.plot(powers, gains, "o", markersize=4, color=COLOURS[corner], label=f"{corner}, extracted, P1dB {point:.1f} dBm")
        axes.axvline(point, color=COLOURS[corner], linestyle=":", linewidth=0.8)

    axes.axvline(-10, color="black", linestyle="--", linewidth=0.8, label="compression row, -10 dBm")

    notes = [comment]
    if MODEL_FILE.is_file():
        model_comment, model = read_table(MODEL_FILE)
        notes.append(model_comment or f"model, {MODEL_FILE.relative_to(ROOT)}")
        for corner in P1DB_CORNERS:
            curve = rows_at(model, corner, MODEL_FILE)
            axes.plot(numbers(curve, "prf_dbm", MODEL_FILE), numbers(curve, "cg_db", MODEL_FILE), "-", linewidth=1,
                      color=COLOURS[corner], alpha=0.6, label=f"{corner}, model")
    else:
        print(f"note: {MODEL_FILE.relative_to(ROOT)} does not exist, so p1db.png has no model curve")

    axes.set_xlabel("RF input power (dBm)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title("Conversion gain against RF input power")
    axes.legend(fontsize=8, loc="lower left")
    save(plt, drawing, "p1db.png", footnote(drawing, *notes))


def main():
    parser = argparse.ArgumentParser(description="datasheet plots, and their data from run folders")
    parser.add_argument("mode", nargs="?", choices=["plot", "data", "table"], default="plot")
    parser.add_argument("--s11", default="build/s11-sweep")
    parser.add_argument("--s11-command", default="make s11-sweep")
    parser.add_argument("--conversion", default="build/signoff/noomix")
    parser.add_argument("--conversion-command", default="make check")
    parser.add_argument("--p1db", default="build/p1db")
    parser.add_argument("--p1db-command", default="make p1db")
    parser.add_argument("--run", nargs=3, action="append", metavar=("NAME", "FOLDER", "COMMAND"),
                        help="a run for the table mode; the first one that holds a figure at tt gives its typical value")
    parser.add_argument("--core", default="build/signoff/mixer_core")
    parser.add_argument("--core-command", default="make check")
    parser.add_argument("--ratings", default="build/ratings")
    parser.add_argument("--ratings-command", default="make ratings")
    args = parser.parse_args()
    os.chdir(ROOT)

    try:
        if args.mode == "table":
            chosen = args.run or [("CI run", "build/signoff/noomix", "make check"),
                                  ("crossings", "build/crossings", "make crossings")]
            table_data({name: Path(folder) for name, folder, _ in chosen}, {name: command for name, _, command in chosen})
            # the locked nf_ssb row, and so the CI run, sets the noise at typical only
            bench_table(Path(chosen[0][1]), chosen[0][2], "noise", NOISE_FIGURES, "noise.csv", corners=("tt",))
            rows_table(Path(args.core), args.core_command, "core_rows.csv")
            layout_table(Path(args.core), args.core_command, "mixer_core")
            rows_table(Path(args.ratings), args.ratings_command, "ratings.csv")
            compression_table()
            s11_table()
            write("tables.csv", "", ["Table", "Source"], sorted(SOURCES.items()), included=True)
        elif args.mode == "data":
            s11_data(Path(args.s11), args.s11_command)
            conversion_data(Path(args.conversion), args.conversion_command)
            p1db_data(Path(args.p1db), args.p1db_command)
        else:
            import matplotlib
            matplotlib.use("Agg")
            import matplotlib.pyplot as plt
            plt.rcParams.update({"font.size": 9, "savefig.facecolor": "white"})
            s11_plot(plt)
            conversion_plot(plt)
            p1db_plot(plt)
    except (DataError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
