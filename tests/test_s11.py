import cmath

import numpy as np
import pytest

from noomix import s11
from noomix.spectrum import MeasureError
from records import uneven_time, write_record

REFLECTIONS = {5.725e9: 0.30 * cmath.exp(0.4j), 5.8e9: 0.10 * cmath.exp(-2.0j), 5.875e9: 0.05 * cmath.exp(2.9j)}


def port_record(path, reflections, stop=400e-9, leak=0.0):
    time = uneven_time(stop, 2e-12)
    vsrc = np.zeros_like(time)
    vport = leak * np.cos(2 * np.pi * s11.LO_HZ * time) + 0.5 * leak * np.cos(2 * np.pi * (2 * s11.LO_HZ - 5.8e9) * time)
    for number, (frequency, gamma) in enumerate(reflections.items()):
        incident = 0.01 * np.exp(1j * (2 * np.pi * frequency * time + number))
        vsrc += np.real(2 * incident)
        vport += np.real(incident * (1 + gamma))
    write_record(path, {"time": time, "vport": vport, "vsrc": vsrc})


def test_each_tone_gets_its_own_reflection(tmp_path):
    port_record(tmp_path / "s11.txt", REFLECTIONS)
    figures = s11.measure(tmp_path)
    assert figures["s11_5725_db"] == pytest.approx(20 * np.log10(0.30), abs=0.02)
    assert figures["s11_5800_db"] == pytest.approx(20 * np.log10(0.10), abs=0.02)
    assert figures["s11_5875_db"] == pytest.approx(20 * np.log10(0.05), abs=0.05)


def test_lo_leak_and_image_are_no_reflection(tmp_path):
    port_record(tmp_path / "s11.txt", REFLECTIONS, stop=137e-9, leak=0.02)
    figures = s11.measure(tmp_path)
    assert figures["s11_5725_db"] == pytest.approx(20 * np.log10(0.30), abs=0.02)
    assert figures["s11_5800_db"] == pytest.approx(20 * np.log10(0.10), abs=0.02)
    assert figures["s11_5875_db"] == pytest.approx(20 * np.log10(0.05), abs=0.05)


def test_matched_port_reads_far_down(tmp_path):
    port_record(tmp_path / "s11.txt", {frequency: 0.0 for frequency in REFLECTIONS})
    for value in s11.measure(tmp_path).values():
        assert value < -50


def test_short_circuit_reads_zero_db(tmp_path):
    port_record(tmp_path / "s11.txt", {frequency: -1.0 for frequency in REFLECTIONS})
    figures = s11.measure(tmp_path)
    for value in figures.values():
        assert value == pytest.approx(0.0, abs=0.01)


def test_missing_tone_fails(tmp_path):
    reflections = dict(REFLECTIONS)
    del reflections[5.8e9]
    port_record(tmp_path / "s11.txt", reflections)
    with pytest.raises(MeasureError, match="no drive at 5.8e"):
        s11.measure(tmp_path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        s11.measure(tmp_path)


def test_short_record_fails(tmp_path):
    port_record(tmp_path / "s11.txt", REFLECTIONS, stop=40e-9)
    with pytest.raises(MeasureError, match="shorter"):
        s11.measure(tmp_path)


def test_header_only_fails(tmp_path):
    (tmp_path / "s11.txt").write_text("time vport vsrc\n")
    with pytest.raises(MeasureError, match="no samples"):
        s11.measure(tmp_path)
