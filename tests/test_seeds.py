import pytest

from noomix import seeds


def test_core_seeds_are_written_from_the_macro_seeds():
    assert seeds.main(["seeds", "check"]) == 0


def test_core_seeds_rename_the_bias_and_copy_it():
    out = seeds.core_seeds({"xbias.nb": "0.77", "tail": "{vdd-2.19}", "vb_gm": "{vdd-1.34}", "hold": "1"})
    assert out["xbias.nb"] == out["xbias_ref.nb"] == "0.77"
    assert out["tail_ref"] == "{vdd-2.19}"
    assert "hold" not in out and "hold_ref" not in out
    assert out["xcore.xload_cf1"] == out["xref.xload.cf1"]


def test_an_unread_seed_line_stops():
    with pytest.raises(seeds.SeedError):
        seeds.macro_seeds(".nodeset v(xdut.nb)=0.7 v(nb)=1\n")


def test_missing_bias_seeds_stop():
    with pytest.raises(seeds.SeedError):
        seeds.core_seeds({"tail": "1"})
