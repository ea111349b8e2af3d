import pytest

from noomix import ngspice

LOG = """Circuit: noomix
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
v(op,on) = 4.268135e+02,-6.683043e+01
icc_ma = 2.032000e+01
vce_peak_1             =  1.650000e+00 at=  1.300000e-07
offset              =  -2.21e-02 from=  1.020000e-06 to=  1.030017e-06
icc_ma = 2.1e+01
no. of data rows : 1
"""


def test_printed_reads_print_ac_and_meas_lines():
    # the analysis line holds 'TEMP = 27' mid-line and is no value
    values = ngspice.printed(LOG)
    assert list(values) == ["v(op,on)", "icc_ma", "vce_peak_1", "offset"]
    assert values["v(op,on)"] == [pytest.approx(426.8135 - 66.83043j)]
    assert values["icc_ma"] == [20.32, 21.0]
    assert values["vce_peak_1"] == [1.65]
    assert values["offset"] == [-0.0221]


def test_printed_passes_over_other_lines_unless_strict():
    assert ngspice.printed("no values here\n\n") == {}
    assert ngspice.printed("x = nan\n") == {}
    with pytest.raises(ngspice.PrintedError, match="run.txt:2"):
        ngspice.printed("a = 1\nb = 2x\n", strict=True, where="run.txt")
    with pytest.raises(ngspice.PrintedError, match="non-finite"):
        ngspice.printed("a = nan\n", strict=True)
    assert ngspice.printed("a = 1\n\nb = -2.5e-3,1e-3\n", strict=True) == {"a": [1.0], "b": [-2.5e-3 + 1e-3j]}
