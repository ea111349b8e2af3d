import cmath

import numpy as np
import pytest

from noomix import s11, s11_sweep
from noomix.spectrum import MeasureError
from records import uneven_time, write_record

FREQUENCIES = list(s11_sweep.TONES_HZ.values())


def gammas(magnitudes):
    return {frequency: magnitude * cmath.exp(1j * (0.7 * number - 2.0))
            for number, (frequency, magnitude) in enumerate(zip(FREQUENCIES, magnitudes))}


def port_record(path, reflections, stop=75e-9, leak=0.0):
    time = uneven_time(stop, 2e-12)
    vsrc = np.zeros_like(time)
    vport = leak * np.cos(2 * np.pi * s11.LO_HZ * time)
    for number, (frequency, gamma) in enumerate(reflections.items()):
        incident = 0.01 * np.exp(1j * (2 * np.pi * frequency * time + 0.4 * number * number))
        vsrc += np.real(2 * incident)
        vport += np.real(incident * (1 + gamma))
        image = 2 * s11.LO_HZ - frequency
        vport += 0.5 * leak * np.cos(2 * np.pi * image * time + number)
    write_record(path, {"time": time, "vport": vport, "vsrc": vsrc})


def expected(magnitudes):
    return {name: 20 * np.log10(magnitude) for name, magnitude in zip(s11_sweep.TONES_HZ, magnitudes)}


def test_names_span_the_sweep():
    assert list(s11_sweep.TONES_HZ)[0] == "s11_5600_db"
    assert list(s11_sweep.TONES_HZ)[-1] == "s11_6000_db"
    assert FREQUENCIES == pytest.approx([5.6e9 + 50e6 * step for step in range(9)])


@pytest.mark.parametrize("magnitudes", [
    [0.02, 0.04, 0.08, 0.1, 0.12, 0.16, 0.2, 0.3, 0.5],
    [0.5, 0.3, 0.2, 0.16, 0.12, 0.1, 0.08, 0.04, 0.02],
])
def test_each_tone_gets_its_own_reflection(tmp_path, magnitudes):
    port_record(tmp_path / "s11_sweep.txt", gammas(magnitudes))
    figures = s11_sweep.measure(tmp_path)
    for name, value in expected(magnitudes).items():
        assert figures[name] == pytest.approx(value, abs=0.05)


def test_lo_leak_and_images_are_no_reflection(tmp_path):
    magnitudes = [0.1, 0.2, 0.05, 0.3, 0.1, 0.15, 0.25, 0.08, 0.4]
    port_record(tmp_path / "s11_sweep.txt", gammas(magnitudes), leak=0.02)
    figures = s11_sweep.measure(tmp_path)
    for name, value in expected(magnitudes).items():
        assert figures[name] == pytest.approx(value, abs=0.05)


def test_missing_tone_fails(tmp_path):
    reflections = gammas([0.1] * 9)
    del reflections[5.9e9]
    port_record(tmp_path / "s11_sweep.txt", reflections)
    with pytest.raises(MeasureError, match="no drive at 5.9e"):
        s11_sweep.measure(tmp_path)


def test_missing_record_fails(tmp_path):
    port_record(tmp_path / "s11.txt", gammas([0.1] * 9))
    with pytest.raises(MeasureError, match="s11_sweep.txt is missing"):
        s11_sweep.measure(tmp_path)


def test_garbled_line_fails(tmp_path):
    port_record(tmp_path / "s11_sweep.txt", gammas([0.1] * 9))
    lines = (tmp_path / "s11_sweep.txt").read_text().split("\n")
    lines[500] = lines[500].replace("e", "x", 1)
    (tmp_path / "s11_sweep.txt").write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="unreadable number"):
        s11_sweep.measure(tmp_path)


def test_missing_column_fails(tmp_path):
    time = uneven_time(75e-9, 2e-12)
    write_record(tmp_path / "s11_sweep.txt", {"time": time, "vport": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="no column vsrc"):
        s11_sweep.measure(tmp_path)
