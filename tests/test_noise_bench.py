import numpy as np
import pytest

from noomix import noise_bench
from noomix.netlist import parse
from noomix.spectrum import MeasureError
from records import uneven_time, write_record

CORE = """* mixer_core, extracted
.subckt mixer_core rfp rfn lop lon ifp ifn s1 s2 vcc gnd vb_quad vb_ztc vg_sink
X0 op bp e1 gnd npn13G2 Nx=1
X1 on bn e1 gnd npn13G2 Nx=1
X2 vcc op gnd rppd l=13.4u w=8.5u
X3 xload_cf1 op ifp gnd npn13G2 Nx=1
X4 vcc vcc xload_cf1 gnd npn13G2 Nx=1
X5 ifp vg_sink gnd gnd sg13_hv_nmos w=5u l=1u
X6 s1 vb_ztc xquad_r1 gnd npn13G2 Nx=1
X7 xquad_r1 gnd gnd rppd l=1.9u w=13.3u
X8 rfp e1 cap_cmim l=20u w=20u
X9 bp vb_quad gnd rppd l=4.6u w=2u
X10 lop bp cap_cmim l=18u w=18u
X11 lon bn cap_cmim l=18u w=18u
Cw0 bn bp 4.9e-14
Cw1 on gnd 3e-15
.ends mixer_core
"""

TOP = """.subckt noomix vcc gnd rf lo ifp ifn
xbias vcc gnd vb_quad vb_ztc vg_sink bias
xcore rfp rfn lop lon ifp ifn s1 s2 vcc gnd vb_quad vb_ztc vg_sink mixer_core
xlq1 s1 e1 coil l=6n
.ends noomix
"""


def test_groups_by_the_nets_each_device_touches():
    found = noise_bench.groups(parse(CORE)["mixer_core"])
    # quad devices sit on op and on too, and stay out of the load
    assert found["load"] == ["xcore.x2", "xcore.x3", "xcore.x4", "xcore.x5"]
    assert found["sinks"] == ["xcore.x6", "xcore.x7"]
    with pytest.raises(noise_bench.NoiseBenchError):
        noise_bench.groups(parse(CORE.replace("s1 vb_ztc xquad_r1", "tail vb_ztc te").replace("xquad_r1 gnd", "te gnd"))["mixer_core"])


def test_probed_copies_bring_out_the_quad_nets():
    cells, core = noise_bench.probed(CORE, TOP)
    copies = parse(cells)
    top = copies["noomix_probed"]
    assert top.ports[-5:] == ["xcore_bp", "xcore_bn", "xcore_op", "xcore_on", "vb_quad"]
    line = next(line for line in top.instances() if line.name == "xcore")
    assert line.cell == "mixer_core_probed" and line.nodes[-4:] == ["xcore_bp", "xcore_bn", "xcore_op", "xcore_on"]
    assert copies["mixer_core_probed"].ports[-4:] == ["bp", "bn", "op", "on"]
    assert "cw0 bn bp 4.9e-14" in cells
    with pytest.raises(noise_bench.NoiseBenchError):
        noise_bench.probed(CORE.replace(" bp ", " bq ").replace("bp vb_quad", "bq vb_quad"), TOP)


def test_drive_reads_each_side(tmp_path):
    time = uneven_time(31e-9, 2e-12)
    lo = 2 * np.pi * noise_bench.LO_HZ * time
    vbp = 1.9 + 0.21 * np.sin(lo + 0.3) + 0.03 * np.sin(2 * lo)
    vbn = 1.9 - 0.17 * np.sin(lo + 0.3) + 0.02 * np.sin(3 * lo)
    write_record(tmp_path / "drive.txt", {"time": time, "vbp": vbp, "vbn": vbn})
    found = noise_bench.drive(tmp_path)
    assert found["bp"] == pytest.approx(0.21, rel=1e-3)
    assert found["bn"] == pytest.approx(0.17, rel=1e-3)
    assert found["hold"] == pytest.approx(0.19, rel=1e-3)
    write_record(tmp_path / "drive.txt", {"time": time, "vbp": vbp, "vbn": 1.9 + 0 * time})
    with pytest.raises(MeasureError, match="no lo"):
        noise_bench.drive(tmp_path)
    (tmp_path / "drive.txt").write_text("time vbp\n0 1\n")
    with pytest.raises(MeasureError):
        noise_bench.drive(tmp_path)
