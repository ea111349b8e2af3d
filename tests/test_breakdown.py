import subprocess
import sys
from pathlib import Path

import pytest

from noomix import breakdown
from noomix.netlist import NetlistError, flatten, lift_base, parse

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]


def devices(name):
    subckts, globals_ = parse((CASES / name).read_text())
    return subckts, flatten(subckts, globals_, "noomix", "xdut", breakdown.TOP_NETS)


def test_flattening_names_every_device():
    _, found = devices("breakdown_macro.spice")
    nodes = {device.path: device.nodes for device in found}
    assert nodes == {
        "xdut.xpair.xa.xq1": {"c": "ifp", "b": "xdut.xpair.xa.b", "e": "xdut.xpair.xa.e", "bn": "0"},
        "xdut.xpair.xb.xq1": {"c": "ifn", "b": "xdut.xpair.xb.b", "e": "xdut.xpair.xb.e", "bn": "0"},
        "xdut.xpair.xtail": {"c": "xdut.xpair.t", "b": "xdut.vbias", "e": "0", "bn": "0"},
        "xdut.xq2": {"c": "vcc", "b": "xdut.vbias", "e": "xdut.hold", "bn": "0"},
    }


def test_port_count_mismatch_fails():
    with pytest.raises(NetlistError, match="3 ports"):
        devices("breakdown_bad_ports.spice")


def test_missing_top_fails():
    subckts, globals_ = parse(".subckt other a\n.ends other\n")
    with pytest.raises(NetlistError, match="no .subckt noomix"):
        flatten(subckts, globals_, "noomix", "xdut", breakdown.TOP_NETS)


def test_unterminated_subckt_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        parse(".subckt noomix a b\nxq a b a 0 npn13G2\n")


def test_lifted_copy_touches_one_path_only():
    subckts, found = devices("breakdown_macro.spice")
    device = next(item for item in found if item.path == "xdut.xpair.xb.xq1")
    copies = {copy.name: copy for copy in lift_base(subckts, device)}
    assert list(copies) == ["noomix_lift", "pair_lift", "stage_lift"]

    assert copies["noomix_lift"].ports[-1] == "lift_base"
    top_pair = next(line for line in copies["noomix_lift"].instances() if line.name == "xpair")
    assert top_pair.cell == "pair_lift" and top_pair.nodes[-1] == "lift_base"

    lines = {line.name: line for line in copies["pair_lift"].instances()}
    assert lines["xb"].cell == "stage_lift" and lines["xb"].nodes[-1] == "lift_base"
    assert lines["xa"].cell == "stage" and "lift_base" not in lines["xa"].nodes

    switch = next(line for line in copies["stage_lift"].instances() if line.name == "xq1")
    assert switch.nodes == ["out", "lift_base", "e", "gnd"]
    resistor = next(line for line in copies["stage_lift"].instances() if line.name == "xrb")
    assert resistor.nodes == ["vb", "b", "gnd"]
    assert subckts["stage"].instances()[0].nodes[1] == "b"


def rows(*pairs):
    return [{"path": path, "vce": vce, "rb": rb} for path, vce, rb in pairs]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    table = rows(("low", 1.2, 300.0), ("high", 1.9, 800.0), ("mid", 1.6, 950.0))[::order]
    assert breakdown.worst(table, "vce")[0]["path"] == "high"
    assert breakdown.worst(table, "rb")[0]["path"] == "mid"


def test_log_values_are_all_required():
    log = "vce_peak_0 = 1.5e+00 at= 1.2e-07\nvce_peak_2 = 1.7e+00 at= 1.5e-07\n"
    with pytest.raises(breakdown.BreakdownError, match="device 1"):
        breakdown.values(log, "vce_peak", 3, "lo_high")
    log += "vce_peak_1             =  1.650000e+00 at=  1.3e-07\n"
    assert breakdown.values(log, "vce_peak", 3, "lo_high") == [1.5, 1.65, 1.7]


def test_garbled_log_value_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.values("vce_peak_0 = nan\n", "vce_peak", 1, "lo_low")


def test_source_levels():
    assert breakdown.source_amplitude(-10) == pytest.approx(0.2, rel=1e-9)
    assert breakdown.source_amplitude(-4) == pytest.approx(0.3991, rel=1e-3)


def test_command_without_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "noomix.breakdown"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert " = " not in result.stdout
