import pytest

from noomix import coupling
from noomix.coupling import CouplingError

# rc names split a net at its label, and the same pair can come in several pieces
KNOWN = """* mixer_core, extracted by Magic
.subckt mixer_core rfp rfn bp bn gnd
C0 bp__label1xn1 rfp 2f
C1 bp__label1xn2 rfp__label3xt0 1e-15
C2 bn rfn 4f
C3 bp rfn 0.5f
C4 bn rfp 1.5e-15
C5 bp gnd 10f
C6 bn gnd
+ 12.5f
C7 bp__label1xn1 bp__label1xn2 9f
C8 bp bn 0.2f
.ends
"""


def test_known_sums():
    caps = coupling.capacitors(KNOWN)
    assert coupling.differential(caps) == pytest.approx(5.0)
    rows = coupling.table(caps, ("bp", "bn"))
    assert rows["bp"]["total"] == pytest.approx(13.7)
    assert rows["bp"]["ground"] == pytest.approx(10.0)
    assert rows["bp"]["couplings"] == pytest.approx({"rfp": 3.0})
    assert rows["bn"]["total"] == pytest.approx(18.2)
    assert list(rows["bn"]["couplings"]) == ["rfn", "rfp"]


def test_report_lists_pairs_and_sum():
    text = coupling.report(coupling.capacitors(KNOWN))
    assert "differential sum" in text and "+5.00 fF" in text
    assert "bp/bn total mismatch" in text


def test_garbled_value_fails():
    with pytest.raises(CouplingError, match="line 2"):
        coupling.capacitors("* x\nC0 bp rfp 2q7\n")


def test_short_line_fails():
    with pytest.raises(CouplingError, match="two nodes"):
        coupling.capacitors("C0 bp 2f\n")


def test_empty_netlist_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt a b\nR0 a b 1\n.ends\n")
    assert coupling.main([str(path)]) == 1
    assert coupling.main([str(tmp_path / "missing.spice")]) == 1
