import csv
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("plots", ROOT / "doc" / "plots.py")
plots = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(plots)

ROWS = {name: bench for _, _, (kind, name), bench, _, _ in plots.CHARACTERISTICS if kind == "row"}
FIGURES = {}
for _, _, (kind, name), bench, _, _ in plots.CHARACTERISTICS:
    if kind == "figure":
        FIGURES.setdefault(bench, []).append(name)


def fake_run(folder, corners, offset, extracted=True):
    """A run folder with values.csv, a cells.spice per bench and corner, and the tail monitor's log."""
    lines = ["row,where,value,unit,netlist"]
    for index, corner in enumerate(corners):
        for name, bench in ROWS.items():
            lines.append(f"{name},{corner},{offset + index + len(name) / 100:.6f},dB,schematic")
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True, exist_ok=True)
            (place / "cells.spice").write_text("* mixer_core, extracted\n" if extracted else "* mixer_core\n")
        for bench, names in FIGURES.items():
            place = folder / "spec" / bench / corner
            place.mkdir(parents=True, exist_ok=True)
            (place / "cells.spice").write_text("* mixer_core, extracted\n" if extracted else "* mixer_core\n")
            lines_of_log = [f"{name} = {20 + offset + index + position}" for position, name in enumerate(names)]
            (place / "run.log").write_text("Circuit: bench\n" + "\n".join(lines_of_log) + "\n")
    (folder / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def table(folder):
    with open(folder / "characteristics.csv", newline="") as stream:
        return {row["Parameter"]: row for row in csv.DictReader(stream)}


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_come_from_either_run(tmp_path, order):
    # the second run spans the first, so min and max come from it while typical stays with the first
    fake_run(tmp_path / "ci", ["tt", "ss_hot"], 10)
    fake_run(tmp_path / "cross", ["ff_hot_low", "ss_passives_bcs"], 10 - 5 * order, extracted=False)
    runs = {"CI run": tmp_path / "ci", "crossings": tmp_path / "cross"}
    plots.table_data(runs, {"CI run": "make check", "crossings": "make crossings"}, tmp_path / "out")
    found = table(tmp_path / "out")
    gain = found["Conversion gain"]
    assert gain["Typ"] == "10.10"
    if order == 1:
        assert gain["Min"] == "5.10 (ff_hot_low, crossings)" and gain["Max"] == "11.10 (ss_hot, CI run)"
    else:
        assert gain["Min"] == "10.10 (tt, CI run)" and gain["Max"] == "16.10 (ss_passives_bcs, crossings)"
    assert gain["Label"] == "extracted, schematic"
    monitor = found["Tail monitor reading (DCMON)"]
    assert monitor["Typ"] == "30.00"
    with open(tmp_path / "out" / "characteristic_runs.csv", newline="") as stream:
        assert [row["Run"] for row in csv.DictReader(stream)] == ["CI run", "crossings"]


def test_missing_or_garbled_runs_fail(tmp_path):
    fake_run(tmp_path / "ci", ["tt"], 10)
    with pytest.raises(plots.DataError, match="values.csv is missing"):
        plots.table_data({"CI run": tmp_path / "ci", "crossings": tmp_path / "none"}, {}, tmp_path / "out")

    values = tmp_path / "ci" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("10.1", "x", 1))
    with pytest.raises(plots.DataError, match="unreadable value"):
        plots.table_data({"CI run": tmp_path / "ci"}, {}, tmp_path / "out")

    fake_run(tmp_path / "ci", ["tt"], 10)
    (tmp_path / "ci" / "spec" / "tail_monitor" / "tt" / "run.log").write_text("no figure here\n")
    with pytest.raises(plots.DataError, match="no dcmon_mv"):
        plots.table_data({"CI run": tmp_path / "ci"}, {}, tmp_path / "out")

    fake_run(tmp_path / "ci", ["tt"], 10)
    values.write_text(values.read_text().replace(",tt,", ",ss_cold,", 1))
    with pytest.raises(plots.DataError, match="no run folder"):
        plots.table_data({"CI run": tmp_path / "ci"}, {}, tmp_path / "out")


def test_s11_summary_takes_the_worst_in_and_out_of_band(tmp_path):
    rows = ["# extracted, make s11-sweep (run folder build/s11-sweep), written by doc/plots.py data",
            "corner,frequency_ghz,s11_db"]
    for corner in plots.CORNERS:
        rows += [f"{corner},5.700,-17.0", f"{corner},5.750,-19.5", f"{corner},5.850,-18.2", f"{corner},6.000,-15.1"]
    (tmp_path / "s11_sweep.csv").write_text("\n".join(rows) + "\n")
    plots.s11_table(tmp_path)
    with open(tmp_path / "s11_sweep_summary.csv", newline="") as stream:
        found = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    assert [row["Corner"] for row in found] == plots.CORNERS
    assert found[0]["Worst S11, 5.6 to 6.0 GHz (dB)"] == "-15.10 at 6.000 GHz"
    assert found[0]["Worst S11 in the 5.725 to 5.875 GHz band (dB)"] == "-18.20"
    (tmp_path / "s11_sweep.csv").write_text("\n".join(rows[:6]) + "\n")
    with pytest.raises(plots.DataError, match="no rows at ss_hot"):
        plots.s11_table(tmp_path)


def test_compression_points_of_each_corner(tmp_path):
    rows = ["# extracted, make p1db (run folder build/p1db), written by doc/plots.py data", "corner,prf_dbm,cg_db"]
    rows += ["tt,-30,18.0", "tt,-10,17.8", "tt,-6,17.5", "tt,-4,16.5", "ss_cold,-30,18.2", "ss_cold,-10,17.9",
             "ss_cold,-6,16.9", "ss_cold,-4,16.0"]
    (tmp_path / "p1db.csv").write_text("\n".join(rows) + "\n")
    plots.compression_table(tmp_path)
    with open(tmp_path / "compression_points.csv", newline="") as stream:
        found = list(csv.DictReader(line for line in stream if not line.startswith("#")))
    assert [(row["Corner"], row["Input P1dB (dBm)"]) for row in found] == [("tt", "-5.00"), ("ss_cold", "-7.20")]
    assert found[1]["Gain change at -10 dBm (dB)"] == "-0.30"
    (tmp_path / "p1db.csv").write_text("\n".join(rows[:2] + rows[3:6]) + "\n")
    with pytest.raises(plots.DataError, match="-30 dBm"):
        plots.compression_table(tmp_path)
