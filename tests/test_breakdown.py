import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from noomix import breakdown
from noomix.netlist import NetlistError, chain, lift_base, parse

CASES = Path(__file__).resolve().parent / "cases"
ROOT = CASES.parents[1]
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models")

needs_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None or not MODELS.is_dir(),
                                   reason="ngspice or the kit's models are missing")


def header(folder):
    path = Path(folder, "header.spice")
    path.write_text(f"* test header\n.lib {MODELS}/cornerHBT.lib hbt_typ\n.option seed=1 method=gear reltol=1e-4\n"
                    ".temp 27\n.param vdd=3.6\n.param vdd_core=1.2\n")
    return path


def macro():
    return parse((CASES / "breakdown_macro.spice").read_text())


# netlist rewriting

def test_chain_follows_instance_names():
    steps = chain(macro(), "noomix", "xpair.xb.xq1")
    assert [(cell, instance.name) for cell, instance in steps] == [("noomix", "xpair"), ("pair", "xb"), ("stage", "xq1")]


def test_chain_refuses_a_missing_instance_or_another_cell():
    with pytest.raises(NetlistError, match="no instance xc"):
        chain(macro(), "noomix", "xpair.xc.xq1")
    with pytest.raises(NetlistError, match="not a npn13g2"):
        chain(macro(), "noomix", "xr1")
    with pytest.raises(NetlistError, match="no .subckt noomix"):
        chain(parse(".subckt other a\n.ends other\n"), "noomix", "xq1")


def test_unterminated_subckt_fails():
    with pytest.raises(NetlistError, match="no .ends"):
        parse(".subckt noomix a b\nxq a b a 0 npn13G2\n")


def test_lifted_copy_touches_one_path_only():
    subckts = macro()
    copies = {copy.name: copy for copy in lift_base(subckts, chain(subckts, "noomix", "xpair.xb.xq1"))}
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


# ngspice output

LISTING = """\
  12 : .model xdut.xa.xq:npn13g2_nx_vbic npn level=9 is=1e-18
  12 : .model xdut.xb:npn13g2_nx_vbic npn level=9 is=1e-18
  40 : q.xdut.xa.xq.qnpn13g2 xdut.xa.c xdut.bias 0 xdut.xa.xq.s1 xdut.xa.xq.t xdut.xa.xq:npn13g2_nx_vbic dtemp=0 m=1
  40 : q.xdut.xb.qnpn13g2 vcc xdut.b2 xdut.e2 xdut.xb.s1 xdut.xb.t xdut.xb:npn13g2_nx_vbic dtemp=0 m=1
  41 : r.xdut.xa.r1 xdut.xa.c vcc 1000
"""


def test_listing_names_every_device_in_port_order():
    devices = breakdown.listed_devices(LISTING)
    assert [(device.path, device.collector, device.base, device.emitter) for device in devices] == [
        ("xdut.xa.xq", "xdut.xa.c", "xdut.bias", "0"),
        ("xdut.xb", "vcc", "xdut.b2", "xdut.e2"),
    ]


def test_listing_without_npn_fails():
    with pytest.raises(breakdown.BreakdownError, match="no npn13G2"):
        breakdown.listed_devices("  41 : r.xdut.r1 a b 1000\n")


def test_listing_with_a_truncated_device_fails():
    cut = "\n".join(line for line in LISTING.split("\n") if not line.startswith("  40 : q.xdut.xb."))
    with pytest.raises(breakdown.BreakdownError, match="xdut.xb"):
        breakdown.listed_devices(cut)


def test_raw_values_keep_node_voltages_only():
    text = ("Title: op\nNo. Variables: 3\nNo. Points: 1\nVariables:\n\t0\tv(xdut.a)\tvoltage\n"
            "\t1\ti(vcc)\tcurrent\n\t2\tb\tvoltage\nValues:\n 0\t1.5e+00\n\t-2e-03\n\t7e-01\n")
    assert breakdown.raw_values(text) == {"xdut.a": 1.5, "b": 0.7}
    with pytest.raises(breakdown.BreakdownError, match="2 values for 3 names"):
        breakdown.raw_values(text.replace("\t7e-01\n", ""))
    with pytest.raises(breakdown.BreakdownError):
        breakdown.raw_values(text.replace("7e-01", "nan"))


def test_log_values_are_all_required():
    log = "vce_peak_0 = 1.5e+00 at= 1.2e-07\nvce_peak_2 = 1.7e+00 at= 1.5e-07\n"
    with pytest.raises(breakdown.BreakdownError, match="device 1"):
        breakdown.values(log, "vce_peak", 3, "lo_high")
    log += "vce_peak_1             =  1.650000e+00 at=  1.3e-07\n"
    assert breakdown.values(log, "vce_peak", 3, "lo_high") == [1.5, 1.65, 1.7]


def test_garbled_log_value_fails():
    with pytest.raises(breakdown.BreakdownError):
        breakdown.values("vce_peak_0 = nan\n", "vce_peak", 1, "lo_low")


# picking the worst

def rows(*triples):
    return [{"path": path, "vce": vce, "rb": rb} for path, vce, rb in triples]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_largest_in_either_order(order):
    table = rows(("low", 1.2, None), ("high", 1.9, 800.0), ("mid", 1.6, 950.0))[::order]
    assert breakdown.worst(table, "vce")[0]["path"] == "high"
    report = breakdown.report(table, 0)
    assert report[:3] == ["vce_peak_v = 1.9000", "rb_max_ohm = 950.0", "largest base resistance: mid"]


def test_nothing_lifted_gives_no_resistance_figure():
    report = breakdown.report(rows(("low", 1.2, None)), 0)
    assert report[0] == "vce_peak_v = 1.2000"
    assert not any(line.startswith("rb_max_ohm") for line in report)


def test_source_levels():
    assert breakdown.source_amplitude(-10) == pytest.approx(0.2, rel=1e-9)
    assert breakdown.source_amplitude(-4) == pytest.approx(0.3991, rel=1e-3)


# whole command on small circuits

@needs_ngspice
def test_known_circuit(tmp_path):
    rows, cpu = breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"])
    found = {row["path"]: row for row in rows}
    assert set(found) == {"xdut.xhigh.xq", "xdut.xlow.xq", "xdut.xq3"}

    assert found["xdut.xhigh.xq"]["vce"] == pytest.approx(3.6 + breakdown.source_amplitude(-4), abs=5e-3)
    assert found["xdut.xlow.xq"]["vce"] == pytest.approx(3.6 + breakdown.source_amplitude(-10), abs=5e-3)
    assert found["xdut.xq3"]["vce"] == pytest.approx(1.2, abs=5e-3)

    assert found["xdut.xhigh.xq"]["rb"] == pytest.approx(500, rel=1e-3)
    assert found["xdut.xlow.xq"]["rb"] == pytest.approx(2000, rel=1e-3)
    assert found["xdut.xq3"]["rb"] is None

    report = breakdown.report(rows, cpu)
    assert float(report[0].split(" = ")[1]) == pytest.approx(3.6 + breakdown.source_amplitude(-4), abs=5e-3)
    assert report[1:3] == ["rb_max_ohm = 2000.0", "largest base resistance: xdut.xlow.xq"]


@needs_ngspice
def test_peak_at_the_low_lo_level(tmp_path):
    # the detector conducts hard at -4 dbm and pulls its collector to about 2.5 v, and barely at -10 dbm
    rows, _ = breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_lo_low.spice"])
    assert [row["path"] for row in rows] == ["xdut.xq"]
    assert rows[0]["vce"] == pytest.approx(3.6, abs=5e-3)
    assert rows[0]["rb"] == pytest.approx(1600, rel=1e-3)


@needs_ngspice
def test_every_rf_level_is_run(tmp_path):
    rows, cpu = breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"], rf_levels=[-10, -4])
    found = {row["path"]: row["vce"] for row in rows}
    assert found["xdut.xlow.xq"] == pytest.approx(3.6 + breakdown.source_amplitude(-4), abs=5e-3)
    assert found["xdut.xhigh.xq"] == pytest.approx(3.6 + breakdown.source_amplitude(-4), abs=5e-3)
    assert "rf at -10, -4 dBm, lo at -4, -10 dBm" in breakdown.report(rows, cpu, [-10, -4], [-4, -10])


@needs_ngspice
def test_units_in_parallel_are_lifted_once(tmp_path):
    # xa and xb share their nets and model card, so one lift stands for both, while xc has a card of its own
    rows, _ = breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_parallel.spice"])
    assert sorted(path.name for path in tmp_path.glob("lift_*.spice")) == ["lift_0.spice", "lift_1.spice"]
    found = {row["path"]: row for row in rows}
    assert set(found) == {"xdut.xa", "xdut.xb", "xdut.xc"}
    for row in rows:
        assert row["vce"] == pytest.approx(3.6 + breakdown.source_amplitude(-4), abs=5e-3)
        assert row["rb"] == pytest.approx(500, rel=1e-3)


def test_levels_from_the_command_line():
    chosen = breakdown.options(["--rf-dbm=-4", "--lo-dbm=-4,-10"])
    assert (chosen.rf_dbm, chosen.lo_dbm) == ([-4.0], [-4.0, -10.0])
    chosen = breakdown.options([])
    assert (chosen.rf_dbm, chosen.lo_dbm) == ([-10], [-4, -10])
    assert breakdown.run_name(-4, -10) != breakdown.run_name(-10, -4)
    assert breakdown.run_name(-4.5, 2) == "rf_m4p5_lo_p2"
    for garbled in (["--rf-dbm=-4,x"], ["--lo-dbm=nan"], ["--rf-dbm=-4,"]):
        with pytest.raises(SystemExit):
            breakdown.options(garbled)


@needs_ngspice
def test_failed_lift_names_the_device(tmp_path, monkeypatch):
    def broken(paths, copies_path, device, nodeset, gmin=None):
        return f"* broken lift of {device.path}\nxq a b c 0 no_such_cell\n.end\n"

    monkeypatch.setattr(breakdown, "resistance_deck", broken)
    with pytest.raises(breakdown.BreakdownError, match=r"base lift of xdut\.xhigh\.xq \(lift_0\) failed"):
        breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"])


@needs_ngspice
def test_failed_lift_is_retried(tmp_path, monkeypatch):
    def first_fails(paths, copies_path, device, nodeset, gmin=None):
        if not gmin:
            return "* first lift\nxq a b c 0 no_such_cell\n.end\n"
        return "* retried lift\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho base_re = 750\necho base_im = 0\n.endc\n.end\n"

    monkeypatch.setattr(breakdown, "resistance_deck", first_fails)
    rows, _ = breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"])
    assert sorted(row["rb"] for row in rows if row["rb"] is not None) == [750, 750]


@needs_ngspice
def test_unparsed_resistance_fails(tmp_path, monkeypatch):
    def silent(paths, copies_path, device, nodeset, gmin=None):
        return "* lift that prints nothing\nr1 a 0 1k\nv1 a 0 1\n.control\nop\n.endc\n.end\n"

    monkeypatch.setattr(breakdown, "resistance_deck", silent)
    with pytest.raises(breakdown.BreakdownError, match="lift_0: no base impedance"):
        breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"])


def printed_lift(real, imaginary):
    """A stand-in lift deck that prints a given base impedance."""
    def deck(paths, copies_path, device, nodeset, gmin=None):
        return f"* lift\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho base_re = {real}\necho base_im = {imaginary}\n.endc\n.end\n"
    return deck


@needs_ngspice
def test_negative_resistance_counts_by_its_magnitude(tmp_path, monkeypatch):
    monkeypatch.setattr(breakdown, "resistance_deck", printed_lift(-500, 0))
    rows, _ = breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"])
    assert sorted(row["rb"] for row in rows if row["rb"] is not None) == [500, 500]


@needs_ngspice
def test_reactive_base_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(breakdown, "resistance_deck", printed_lift(500, 40))
    with pytest.raises(breakdown.BreakdownError, match=r"xdut\.xhigh\.xq \(lift_0\) gave 500 \+40j") as failure:
        breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_known.spice"])
    assert "xdut.xlow.xq (lift_1) gave 500 +40j" in str(failure.value)
    assert failure.value.rows[0]["vce"] > 3.5


@needs_ngspice
def test_circuit_without_npn_fails(tmp_path):
    with pytest.raises(breakdown.BreakdownError, match="no npn13G2"):
        breakdown.measure(tmp_path, [header(tmp_path), CASES / "breakdown_none.spice"])


def test_command_without_netlist_fails(tmp_path):
    result = subprocess.run([sys.executable, "-m", "noomix.breakdown"], cwd=ROOT, capture_output=True, text=True,
                            env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                                 "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert " = " not in result.stdout
