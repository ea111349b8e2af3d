import csv

import pytest

from noomix import bias_table
from noomix.bias_table import BiasError
from noomix.netlist import parse

NETLIST = """
.subckt noomix vcc vdd gnd rf lo ifp ifn tm1 tm0 dcmon
xbias vcc gnd pg bias
xcore pg ifp gnd mixer_core
.ends noomix
.subckt bias vcc gnd pg
xmp1 ng pg vcc vcc sg13_hv_pmos w=16u l=2u
xq1 ng ng gnd gnd npn13G2 Nx=1
.ends bias
.subckt mixer_core bias out gnd
xgm bias out gnd gm_pair
.ends mixer_core
.subckt gm_pair bias out gnd
xqta out bias te gnd npn13G2 Nx=1
xqtb out bias te gnd npn13G2 Nx=1
xrx te gnd gnd rppd w=2u l=2u
.ends gm_pair
"""

LISTED = [("xbias.xmp1", "sg13_hv_pmos", {}), ("xbias.xq1", "npn13g2", {}), ("xcore.xgm.xqta", "npn13g2", {})]


def values(vds=-1.5, vdsat=0.4, vce=0.7, tail_vce=0.55):
    found = {"vds_0": vds, "vdsat_0": vdsat, "id_0": -50e-6, "vce_1": vce, "ic_1": 50e-6, "vce_2": tail_vce, "ic_2": 0.75e-3}
    found.update({f"level_{name}": 1.0 for name, *_ in bias_table.LEVELS})
    return found


def test_devices_get_their_flat_nets():
    found = {path: (kind, nets) for path, kind, nets in bias_table.devices(parse(NETLIST))}
    assert found["xbias.xmp1"] == ("sg13_hv_pmos", {"d": "xdut.xbias.ng", "g": "xdut.pg", "s": "vcc"})
    assert found["xbias.xq1"] == ("npn13g2", {"c": "xdut.xbias.ng", "b": "xdut.xbias.ng", "e": "0"})
    assert found["xcore.xgm.xqtb"] == ("npn13g2", {"c": "ifp", "b": "xdut.pg", "e": "xdut.xcore.xgm.te"})
    assert "xcore.xgm.xrx" not in found


def test_margins_of_mos_and_npn():
    table = bias_table.rows(LISTED, values())
    assert [row["margin_v"] for row in table] == pytest.approx([1.1, 0.3, 0.15])
    assert table[0]["current_ua"] == pytest.approx(50)
    assert table[0]["kind"] == "pmos"
    assert table[2]["current_ua"] == pytest.approx(750)


def test_worst_is_the_lowest_margin_in_either_order():
    low_mos = bias_table.rows(LISTED, values(vds=0.5, vdsat=0.45))
    assert bias_table.worst(low_mos)["device"] == "xbias.xmp1"
    low_npn = bias_table.rows(LISTED, values(vce=0.41))
    assert bias_table.worst(low_npn)["device"] == "xbias.xq1"


def test_missing_device_value_fails():
    found = values()
    del found["vce_2"]
    with pytest.raises(BiasError, match="no vce for xcore.xgm.xqta"):
        bias_table.rows(LISTED, found)


def test_missing_level_fails():
    found = values()
    del found["level_tail"]
    with pytest.raises(BiasError, match="gm tail current"):
        bias_table.levels(found)


def test_printed_reads_numbers_and_levels():
    log = "vce_3 = 7.160000e-01\nlevel_tail = 6.083e-03\nnot a value line\n"
    assert bias_table.printed(log) == {"vce_3": pytest.approx(0.716), "level_tail": pytest.approx(6.083e-3)}


def write_rows(path, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)


def test_garbled_row_fails(tmp_path):
    rows = bias_table.rows(LISTED, values())
    rows[1]["voltage_v"] = "0.7x"
    write_rows(tmp_path / "bias_op.csv", rows)
    with pytest.raises(BiasError, match="unreadable voltage_v of xbias.xq1"):
        bias_table.read_rows(tmp_path / "bias_op.csv")


def test_missing_rows_file_fails(tmp_path):
    with pytest.raises(BiasError, match="missing"):
        bias_table.read_rows(tmp_path / "bias_op.csv")


def test_array_instances_merge_only_when_equal():
    table = bias_table.rows(LISTED + [("xcore.xgm.xqtb", "npn13g2", {})], {**values(), "vce_3": 0.55, "ic_3": 0.75e-3})
    merged = bias_table.grouped(table)
    assert [row["device"] for row in merged] == ["xbias.xmp1", "xbias.xq1", "xcore.xgm.xqta to xqtb"]
    table[3]["voltage_v"] = 0.60
    assert len(bias_table.grouped(table)) == 4


def corner_files(run):
    for corner in bias_table.CORNERS:
        folder = run / "spec" / "bias_op" / corner
        folder.mkdir(parents=True)
        write_rows(folder / bias_table.ROWS_FILE, bias_table.rows(LISTED, values()))
        write_rows(folder / bias_table.LEVELS_FILE, bias_table.levels(values()))


def test_section_is_replaced(tmp_path):
    corner_files(tmp_path)
    document = tmp_path / "bias.rst"
    document.write_text("Bias\n====\n\nOperating point\n---------------\n\nold table\n\nLoop stability\n--------------\n")
    bias_table.write_main([str(tmp_path), str(document), "make bias-table"])
    text = document.read_text()
    assert "old table" not in text
    assert text.count("lowest margin 0.150 V (xcore.xgm.xqta)") == 4
    assert text.endswith("Loop stability\n--------------\n")


def test_document_without_its_section_fails(tmp_path):
    corner_files(tmp_path)
    document = tmp_path / "bias.rst"
    document.write_text("Bias\n====\n\nLoop stability\n--------------\n")
    with pytest.raises(SystemExit):
        bias_table.write_main([str(tmp_path), str(document), "make bias-table"])
    assert document.read_text() == "Bias\n====\n\nLoop stability\n--------------\n"
