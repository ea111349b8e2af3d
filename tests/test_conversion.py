import math

import numpy as np
import pytest

from noomix import conversion, tones
from noomix.spectrum import MeasureError
from records import mixer_record, run_post, uneven_time, write_record


def test_gain_and_compression(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30)
    mixer_record(tmp_path / "conv_large.txt", 15.7, -10)
    figures = conversion.measure(tmp_path)
    assert figures["cg_db"] == pytest.approx(16.5, abs=0.02)
    assert figures["compression_db"] == pytest.approx(-0.8, abs=0.02)


def test_expansion_keeps_its_sign(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 14.0, -30)
    mixer_record(tmp_path / "conv_large.txt", 14.6, -10)
    figures = conversion.measure(tmp_path)
    assert figures["cg_db"] == pytest.approx(14.0, abs=0.02)
    assert figures["compression_db"] == pytest.approx(0.6, abs=0.02)


def test_window_is_the_end_of_the_record(tmp_path):
    time = uneven_time(200e-9, 2e-12)
    settled = time >= 100e-9
    vsrc = 0.02 * np.cos(2 * np.pi * conversion.RF_HZ * time)
    vif = np.where(settled, 0.05, 0.5) * np.cos(2 * np.pi * conversion.IF_HZ * time)
    for name in ("conv_small.txt", "conv_large.txt"):
        write_record(tmp_path / name, {"time": time, "vif": vif, "vsrc": vsrc})
    assert conversion.measure(tmp_path)["cg_db"] == pytest.approx(20 * math.log10(0.05 / 0.01), abs=0.05)


def test_command_prints_two_figures(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30)
    mixer_record(tmp_path / "conv_large.txt", 16.0, -10)
    result = run_post("noomix.conversion", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = [line for line in result.stdout.splitlines() if " = " in line]
    assert [line.split(" = ")[0] for line in figures] == ["cg_db", "compression_db"]


def test_missing_file_fails(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30)
    with pytest.raises(MeasureError, match="missing"):
        conversion.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    time = uneven_time(200e-9, 2e-12)
    for name in ("conv_small.txt", "conv_large.txt"):
        write_record(tmp_path / name, {"time": time, "v(ifp)": time, "vsrc": time})
    with pytest.raises(MeasureError, match="no column vif"):
        conversion.measure(tmp_path)


def test_short_record_fails(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30, stop=40e-9)
    mixer_record(tmp_path / "conv_large.txt", 16.0, -10, stop=40e-9)
    with pytest.raises(MeasureError, match="shorter"):
        conversion.measure(tmp_path)


def test_unsettled_window_fails(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30, stop=60e-9)
    mixer_record(tmp_path / "conv_large.txt", 16.0, -10, stop=60e-9)
    with pytest.raises(MeasureError, match="settling"):
        conversion.measure(tmp_path)


def test_window_needs_no_whole_number_of_cycles(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30, stop=83.7e-9)
    mixer_record(tmp_path / "conv_large.txt", 15.7, -10, stop=91.3e-9)
    figures = conversion.measure(tmp_path)
    assert figures["cg_db"] == pytest.approx(16.5, abs=0.02)
    assert figures["compression_db"] == pytest.approx(-0.8, abs=0.02)


def test_sparse_record_fails(tmp_path):
    time = np.linspace(0, 200e-9, 801)
    for name in ("conv_small.txt", "conv_large.txt"):
        write_record(tmp_path / name, {"time": time, "vif": np.sin(time), "vsrc": np.cos(time)})
    with pytest.raises(MeasureError, match="too few"):
        conversion.measure(tmp_path)


def test_garbled_number_fails(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30)
    mixer_record(tmp_path / "conv_large.txt", 16.0, -10)
    lines = (tmp_path / "conv_large.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "conv_large.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable"):
        conversion.measure(tmp_path)


def test_non_finite_sample_fails(tmp_path):
    mixer_record(tmp_path / "conv_small.txt", 16.5, -30)
    mixer_record(tmp_path / "conv_large.txt", 16.0, -10)
    lines = (tmp_path / "conv_small.txt").read_text().split("\n")
    fields = lines[900].split()
    lines[900] = " ".join([fields[0], "nan", fields[2]])
    (tmp_path / "conv_small.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-finite"):
        conversion.measure(tmp_path)


def test_silent_output_fails(tmp_path):
    time = uneven_time(200e-9, 2e-12)
    vsrc = 0.02 * np.cos(2 * np.pi * conversion.RF_HZ * time)
    for name in ("conv_small.txt", "conv_large.txt"):
        write_record(tmp_path / name, {"time": time, "vif": np.zeros_like(time), "vsrc": vsrc})
    with pytest.raises(MeasureError, match="finite"):
        conversion.measure(tmp_path)


def test_missing_rf_drive_fails(tmp_path):
    time = uneven_time(200e-9, 2e-12)
    vsrc = 0.02 * np.cos(2 * np.pi * tones.LO_HZ * time)
    vif = 0.05 * np.cos(2 * np.pi * conversion.IF_HZ * time)
    for name in ("conv_small.txt", "conv_large.txt"):
        write_record(tmp_path / name, {"time": time, "vif": vif, "vsrc": vsrc})
    with pytest.raises(MeasureError, match="no drive"):
        conversion.measure(tmp_path)
