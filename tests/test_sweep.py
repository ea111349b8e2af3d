import pytest

from noomix import sweep
from noomix.spectrum import MeasureError
from test_conversion import mixer_record


def test_compression_point_between_points():
    powers = [-30, -12, -10, -8, -6]
    gains = [19.0, 18.9, 18.7, 18.2, 17.6]
    assert sweep.compression_point(powers, gains, 19.0) == pytest.approx(-8 + 2 * 0.2 / 0.6)


def test_first_crossing_wins_over_a_later_one():
    powers = [-30, -10, -8, -6, -4]
    gains = [19.0, 17.9, 18.5, 17.0, 16.0]
    assert sweep.compression_point(powers, gains, 19.0) == pytest.approx(-30 + 20 * 1.0 / 1.1)


def test_expansion_then_compression():
    powers = [-30, -10, -8, -6]
    gains = [19.0, 19.3, 18.5, 17.5]
    assert sweep.compression_point(powers, gains, 19.0) == pytest.approx(-8 + 2 * 0.5 / 1.0)


def test_no_compression_fails():
    with pytest.raises(MeasureError, match="does not fall"):
        sweep.compression_point([-30, -10, 0], [19.0, 18.8, 18.5], 19.0)


def test_records_give_the_point(tmp_path):
    for power, gain in [(-30, 19.0), (-10, 18.8), (-6, 18.2), (-2, 17.5)]:
        mixer_record(tmp_path / f"sweep_m{-power}.txt", gain, power)
    figures = sweep.measure(tmp_path)
    assert figures["gain_at_m30_dbm"] == pytest.approx(19.0, abs=0.02)
    assert figures["p1db_dbm"] == pytest.approx(-6 + 4 * 0.2 / 0.7, abs=0.2)


def test_missing_small_signal_record_fails(tmp_path):
    for power, gain in [(-10, 18.8), (-6, 18.2), (-2, 17.5)]:
        mixer_record(tmp_path / f"sweep_m{-power}.txt", gain, power)
    with pytest.raises(MeasureError, match="-30 dBm record"):
        sweep.measure(tmp_path)
