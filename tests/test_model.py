import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from noomix import conversion, model, model_curve
from noomix.spectrum import MeasureError
from records import mixer_record, uneven_time, write_record

ROOT = Path(__file__).resolve().parents[1]
OMEGA_RF = 2 * math.pi * model.RF_HZ
OMEGA_IF = 2 * math.pi * model.IF_HZ


def test_switching_gain_limits():
    assert model.switching_gain(1e3) == pytest.approx(2 / math.pi, rel=1e-3)
    assert model.switching_gain(0.01) == pytest.approx(0.005, rel=1e-3)
    assert model.switching_gain(1) < model.switching_gain(3)
    with pytest.raises(model.ModelError):
        model.switching_gain(0)


def test_limiter_fundamental():
    assert model.limiter_fundamental(1e-6, 1e-3, 2) == pytest.approx(1e-6, rel=1e-4)

    # a hard knee clips like an ideal limiter: (2/pi)(asin r + r sqrt(1 - r^2)) of the drive
    ratio = 0.5
    clipped = 2 / math.pi * (math.asin(ratio) + ratio * math.sqrt(1 - ratio ** 2))
    assert model.limiter_fundamental(2e-3, 1e-3, 10) == pytest.approx(2e-3 * clipped, rel=0.02)

    # the soft knee alone loses 3/8 (a/isoft)^2 of a small drive
    assert model.limiter_fundamental(1e-3, 1, 2, 10e-3) == pytest.approx(1e-3 * (1 - 3 / 8 * 0.01), rel=2e-4)


def test_limiter_fit_finds_known_knees():
    drives = [0.3e-3, 3e-3, 6e-3, 12e-3]
    outputs = [model.limiter_fundamental(drive, 5e-3, 3, 20e-3) for drive in drives]
    isat, smooth, isoft = model.fit_limiter(drives, outputs)
    assert isat == pytest.approx(5e-3, rel=0.02)
    assert smooth == pytest.approx(3, rel=0.05)
    assert isoft == pytest.approx(20e-3, rel=0.05)


def tanh_fundamental(amplitude, knee):
    phase = (np.arange(2048) + 0.5) * 2 * np.pi / 2048
    return float(2 * np.mean(knee * np.tanh(amplitude * np.sin(phase) / knee) * np.sin(phase)))


def test_limiter_follows_every_point_of_another_curve():
    # a tanh has neither knee of the limiter, so the fit must follow its own points and not the form it knows
    drives = [0.3e-3, 3e-3, 6e-3, 12e-3]
    outputs = [tanh_fundamental(drive, 5e-3) for drive in drives]
    fitted = model.fit_limiter(drives, outputs)
    assert max(abs(error) for error in model.limiter_errors(drives, outputs, *fitted)) < 0.02
    assert outputs[0] / drives[0] == pytest.approx(1 - 0.06 ** 2 / 4, rel=1e-5)


def test_limiter_fit_refuses_a_linear_or_short_record():
    with pytest.raises(model.ModelError):
        model.fit_limiter([1e-3, 2e-3, 4e-3], [1e-3, 2e-3, 4e-3])
    with pytest.raises(model.ModelError):
        model.fit_limiter([1e-3, 2e-3, 4e-3], [-1e-3, 1e-3, 2e-3])
    with pytest.raises(model.ModelError):
        model.fit_limiter([1e-3, 4e-3], [1e-3, 2e-3])


def test_input_network_with_a_capacitor_and_with_an_inductor():
    capacitive = 1 / (1 / 60 + 1j * OMEGA_RF * 0.3e-12)
    gin, cin, lin = model.input_network(capacitive, model.RF_HZ)
    assert (gin, cin, lin) == pytest.approx((1 / 60, 0.3e-12, 0), rel=1e-6)

    inductive = 1 / (1 / 45 + 1 / (1j * OMEGA_RF * 7e-9))
    gin, cin, lin = model.input_network(inductive, model.RF_HZ)
    assert (gin, cin, lin) == pytest.approx((1 / 45, 0, 7e-9), rel=1e-6)

    with pytest.raises(model.ModelError):
        model.input_network(-20 + 5j, model.RF_HZ)


def test_follower_from_a_loaded_bench():
    rl, cl, af, rout = 430.0, 2.5e-12, 0.97, 40.0
    load = 1 / (1 / 2e3 + 1j * OMEGA_IF * 1e-12)
    side = 1 / (1 / rl + 1j * OMEGA_IF * cl)
    loaded_gain = af * load / (load + rout)
    loaded_output = 1 / (1 / rout + 1 / load)
    values = model.follower(side, loaded_gain, loaded_output, load)
    assert values == pytest.approx({"rl": rl, "cl": cl, "af": af, "rout": rout}, rel=1e-6)

    with pytest.raises(model.ModelError):
        model.follower(-side, loaded_gain, loaded_output, load)


def test_noise_density_of_a_matched_port():
    # a 3 dB noise figure doubles a 290 K source's noise at the port, where a matched port halves its voltage
    density = model.noise_density(2, 1 / 50, 0, 0)
    assert density == pytest.approx(4 * 1.380649e-23 * 290 * 50 / 4, rel=1e-6)
    with pytest.raises(model.ModelError):
        model.noise_density(0.9, 1 / 50, 0, 0)


EXTRACTION = """* mixer_core, extracted
.subckt mixer_core rfp rfn cp e1 gnd
X0 cp e1 cap_cmim l=36u w=36u
Cw0 cp gnd 2.5e-15
Cw1 e1 xgm_te 1e-15
Cw2 net_1_2_3 gnd 4e-15
.ends mixer_core
"""


def test_wiring_keeps_named_nets():
    capacitors, kept, dropped = model.wiring(EXTRACTION)
    assert capacitors == [("cp", "0", 2.5e-15), ("e1", "xgm.te", 1e-15)]
    assert kept == pytest.approx(3.5e-15)
    assert dropped == pytest.approx(4e-15)

    lines = model.wire_lines(capacitors, {"cp", "e1"}, set())
    assert lines.split("\n")[:-1] == ["cw0 cp 0 2.5e-15"]
    assert "xgm.te" in model.wire_lines(capacitors, {"cp", "e1"}, {"xgm"})


def test_wiring_refuses_a_garbled_extraction():
    with pytest.raises(model.ModelError):
        model.wiring(EXTRACTION.replace("mixer_core", "other_core"))
    with pytest.raises(model.ModelError):
        model.wiring(EXTRACTION.replace("2.5e-15", "2.5q"))


IF_LOAD_LOG = """v(ifp) = 1.418e+00
v(ifn) = 1.420e+00
v(op,on) = 4.2681345479e+02,-6.683042626e+01
v(ifp,ifn) = 4.1933891635e+02,-6.877241942e+01
v(ifp,ifn) = 3.5334432227e+01,-2.090069712e+00
open_ifp = 1.444e+00
open_ifn = 1.446e+00
"""


def test_if_load_reads_its_log():
    # the model's source is the level without the 2 kohm loads, which the loaded level misses by 26 mV
    values = model.if_load(IF_LOAD_LOG)
    assert values["vdc"] == pytest.approx(1.445)
    assert values["vdc_loaded"] == pytest.approx(1.419)
    assert values["transimpedance"] == pytest.approx(abs(419.33891635 - 68.77241942j))
    assert values["rl"] == pytest.approx(1 / (1 / (426.81345479 - 66.83042626j)).real)
    with pytest.raises(model.ModelError):
        model.if_load(IF_LOAD_LOG.replace("v(op,on)", "v(op)"))
    with pytest.raises(model.ModelError):
        model.if_load(IF_LOAD_LOG + "v(ifp,ifn) = 1,2\n")
    with pytest.raises(model.ModelError, match="open_ifn"):
        model.if_load(IF_LOAD_LOG.replace("open_ifn = 1.446e+00\n", ""))


def test_if_load_deck_reads_the_level_without_the_loads():
    deck = model.if_load_deck([], lambda nets, instances: "")
    control = deck.split(".control")[1]
    assert control.index("alter rif1 = 1e12") < control.rindex("op\n") < control.index("print open_ifp")
    assert "alter rif2 = 1e12" in control


def test_quad_records_are_required(tmp_path):
    with pytest.raises(MeasureError):
        model.quad_frozen(tmp_path)
    (tmp_path / "quad_frozen.txt").write_text("time iq\n0 x\n")
    with pytest.raises(MeasureError):
        model.quad_frozen(tmp_path)


def test_quad_frozen_amplitude(tmp_path):
    time = uneven_time(21e-9, 2e-12)
    current = 1.2e-3 * np.cos(2 * np.pi * model.RF_HZ * time + 0.4) + 0.3e-3 * np.cos(2 * np.pi * 2 * model.RF_HZ * time)
    write_record(tmp_path / "quad_frozen.txt", {"time": time, "iq": current + 4.8e-3})
    assert model.quad_frozen(tmp_path) == pytest.approx(1.2e-3, rel=1e-3)


def test_model_deck_replaces_the_macro():
    values = {"gin": 0.02, "gm": 0.03}
    deck = model.model_deck(values, {"temp": 27, "vdd": 3.3, "vdd_core": 1.2})
    assert "xdut" not in deck and "noomix.spice" not in deck
    assert "nmix rf lo ifp ifn noomix_model\n.model noomix_model noomix gin=0.02 gm=0.03" in deck
    assert ".temp 27\n" in deck


def model_gain(folder, values, loaded=True):
    deck = model.model_deck(values, {"temp": 27, "vdd": 3.3, "vdd_core": 1.2}, folder / "noomix.osdi")
    if not loaded:
        deck = deck.replace("rif1 ifp 0 2k\ncif1 ifp 0 1p\nrif2 ifn 0 2k\ncif2 ifn 0 1p\n", "")
    (folder / "model.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "model.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    return conversion.gain_db(folder / conversion.SMALL_FILE)


@pytest.fixture
def compiled(tmp_path):
    if not shutil.which("openvaf") or not shutil.which("ngspice"):
        pytest.fail("openvaf and ngspice are needed to run the model")
    subprocess.run(["openvaf", str(ROOT / "model/noomix.va"), "-o", str(tmp_path / "noomix.osdi")], check=True,
                   capture_output=True)
    return tmp_path


VALUES = {"gin": 0.02, "cin": 0, "lin": 0, "gm": 0.03, "isat": 0.01, "smooth": 2, "isoft": 1, "rlo": 50, "alo": 2.6,
          "kq": 1.0,
          "rl": 420, "cl": 0.1e-12, "af": 1.0, "rout": 40, "vdc": 1.4, "vn2": 0}


def test_model_gain_follows_its_equations(compiled):
    # matched port, so the port carries the incident wave; -4 dbm steers the quad hard
    lo_port = model.source_amplitude(-4) / 2
    steering = model.switching_gain(VALUES["alo"] * lo_port / (2 * model.thermal_voltage(27)))
    load = 1 / (1 / 2e3 + 1j * OMEGA_IF * 1e-12)
    side = 1 / (1 / VALUES["rl"] + 1j * OMEGA_IF * VALUES["cl"])
    expected = VALUES["gm"] * steering * abs(side) * abs(load / (load + VALUES["rout"]))
    assert model_gain(compiled, VALUES) == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_model_steering_follows_its_equations_where_it_is_soft(compiled):
    # x = alo v_lo / (2 vt) near 3, where a factor of two in x moves the gain by 0.36 dB
    lo_port = model.source_amplitude(-4) / 2
    thermal = model.thermal_voltage(27)
    values = dict(VALUES, alo=3 * 2 * thermal / lo_port)
    load = 1 / (1 / 2e3 + 1j * OMEGA_IF * 1e-12)
    side = 1 / (1 / VALUES["rl"] + 1j * OMEGA_IF * VALUES["cl"])
    expected = VALUES["gm"] * model.switching_gain(3) * abs(side) * abs(load / (load + VALUES["rout"]))
    assert model_gain(compiled, values) == pytest.approx(20 * math.log10(expected), abs=0.05)


def test_model_limiter_follows_its_equations(compiled):
    # a hard knee as the fits give it, smoothness 1000, with the soft knee ahead of it
    values = dict(VALUES, isat=5e-3, smooth=1000, isoft=16e-3)
    small = model_gain(compiled, values)
    for dbm in (-10, -4):
        deck = model_curve.gain_deck(values, {"temp": 27, "vdd": 3.3, "vdd_core": 1.2}, dbm)
        (compiled / "large.sp").write_text(deck.replace(str(model.OSDI_FILE), str(compiled / "noomix.osdi")))
        done = subprocess.run(["ngspice", "-b", "large.sp"], cwd=compiled, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout[-2000:]
        drive = values["gm"] * model.source_amplitude(dbm) / 2
        expected = 20 * math.log10(model.limiter_fundamental(drive, 5e-3, 1000, 16e-3) / drive)
        found = conversion.gain_db(compiled / conversion.SMALL_FILE) - small
        assert found == pytest.approx(expected, abs=0.02), dbm


def test_model_pins_carry_the_follower_resistance(compiled):
    loaded = model_gain(compiled, VALUES)
    unloaded = model_gain(compiled, VALUES, loaded=False)
    load = 1 / (1 / 2e3 + 1j * OMEGA_IF * 1e-12)
    assert unloaded - loaded == pytest.approx(-20 * math.log10(abs(load / (load + VALUES["rout"]))), abs=0.02)


@pytest.mark.parametrize("celsius", [16.85, 125])
def test_model_noise_figure_is_its_noise_bench_figure(compiled, tmp_path, celsius):
    # at 125 C the source makes 37 % more noise than at 290 K, which would read 1 dB low if it were not referred
    values = dict(VALUES, vn2=model.noise_density(10 ** 1.05, VALUES["gin"], 0, 0))
    (tmp_path / "noise.sp").write_text(model.model_noise_deck(values, {"temp": celsius}, compiled / "noomix.osdi"))
    done = subprocess.run(["ngspice", "-b", "noise.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout[-2000:]
    assert model.model_noise_figure(done.stdout, celsius) == pytest.approx(10.5, abs=0.01)


def test_model_noise_log_must_name_both_sources():
    log = "onoise_nmix = 3e-9\nonoise_rrf = 1e-9\n"
    assert model.model_noise_figure(log, 16.85) == pytest.approx(10.0, abs=1e-9)
    assert model.model_noise_figure(log, 106.85) == pytest.approx(10 * math.log10(1 + 9 * 380 / 290), abs=1e-9)
    with pytest.raises(model.ModelError):
        model.model_noise_figure("onoise_nmix = 3e-9\n", 27)
    with pytest.raises(model.ModelError):
        model.model_noise_figure("onoise_nmix = 3e-9\nonoise_rrf = 0\n", 27)


def test_model_curve_needs_the_model_bench_parameters(tmp_path):
    with pytest.raises(model.ModelError):
        model_curve.load(tmp_path)
    (tmp_path / "model.json").write_text('{"values": {}}')
    with pytest.raises(model.ModelError):
        model_curve.load(tmp_path)


def test_gain_deck_sets_the_power():
    deck = model_curve.gain_deck(VALUES, {"temp": 27, "vdd": 3.3, "vdd_core": 1.2}, -14)
    assert ".param prf=-14 plo=-4\n" in deck and "alterparam" not in deck
    assert deck.rstrip().endswith(".endc\n.end")


def test_block_benches_copy_the_schematics():
    lines = model.copied("mixer_core", ["xrq1", "xcc1"], {"xrq1": {"vb_quad": "vqp"}})
    assert lines == "xrq1 bp vqp 0 rppd w=2u l=4.6u\nxcc1 cp e1 cap_cmim w=36u l=36u\n"
    with pytest.raises(model.ModelError):
        model.copied("noomix", ["xnothere"])


# known-answer records of the block benches

def tone(time, phasor, frequency):
    return (phasor * np.exp(2j * np.pi * frequency * time)).real


PORT_SHARE = 0.52 * np.exp(0.3j)
IMPEDANCE = 48 + 11j
GM = 0.032
KNEES = (5e-3, 3.0, 20e-3)


def gm_records(folder):
    """gm path records whose current follows the limiter with KNEES behind a port that holds PORT_SHARE of the source."""
    time = uneven_time(21e-9, 2e-12)
    for dbm in model.GM_DBM:
        source = model.source_amplitude(dbm)
        port = PORT_SHARE * source
        # the port draws (source - port) / 50 ohm, and the port voltage over that current is its impedance
        share = abs(port) / (source / 2)
        current = model.limiter_fundamental(GM * share * source / 2, *KNEES) * np.exp(1j * np.angle(port) + 0.5j)
        write_record(folder / f"gm_{-dbm}.txt", {
            "time": time,
            "iq": tone(time, current, model.RF_HZ) + tone(time, 0.1 * current, 2 * model.RF_HZ) + 2e-3,
            "vport": tone(time, port, model.RF_HZ) + 1.1,
            "vsrc": tone(time, source, model.RF_HZ)})


def test_gm_path_reads_every_point(tmp_path):
    gm_records(tmp_path)
    points = model.gm_path(tmp_path)
    assert [point["dbm"] for point in points] == model.GM_DBM
    for point in points:
        source = model.source_amplitude(point["dbm"])
        assert point["incident"] == pytest.approx(source / 2, rel=1e-4)
        assert abs(point["port"]) == pytest.approx(abs(PORT_SHARE) * source, rel=1e-4)
        assert point["impedance"] == pytest.approx(50 * PORT_SHARE / (1 - PORT_SHARE), rel=1e-4)
        expected = model.limiter_fundamental(GM * abs(PORT_SHARE) * source, *KNEES)
        assert abs(point["current"]) == pytest.approx(expected, rel=1e-4)


def test_gm_path_needs_its_drive(tmp_path):
    gm_records(tmp_path)
    path = tmp_path / "gm_4.txt"
    lines = path.read_text().split("\n")
    # the source column at a tenth of its level, as a run at -24 dbm would leave it
    rows = [lines[0]] + [" ".join([*line.split()[:3], f"{0.1 * float(line.split()[3]):.12e}"]) for line in lines[1:] if line]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError, match="-4 dBm: no rf drive"):
        model.gm_path(tmp_path)
    gm_records(tmp_path)
    (tmp_path / "gm_0.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.gm_path(tmp_path)


def test_quad_switching_reads_three_amplitudes(tmp_path):
    time = uneven_time(71e-9, 5e-12)
    current = tone(time, 3.1e-3 * np.exp(0.7j), model.IF_HZ) + tone(time, 1.5e-3, model.LO_HZ) + tone(time, 0.8e-3, model.RF_HZ)
    base = tone(time, 0.55 * np.exp(-0.2j), model.LO_HZ) + tone(time, 0.02, model.RF_HZ) + tone(time, 0.05, 3 * model.LO_HZ)
    source = tone(time, model.source_amplitude(-4), model.LO_HZ)
    write_record(tmp_path / "quad_switching.txt", {"time": time, "iq": current + 4.6e-3, "vb": base, "vlo": source})
    found = model.quad_switching(tmp_path)
    assert found["if_current"] == pytest.approx(3.1e-3, rel=1e-3)
    assert found["base_drive"] == pytest.approx(0.55, rel=1e-3)
    assert found["lo_source"] == pytest.approx(model.source_amplitude(-4), rel=1e-4)


def test_parameters_from_known_records(tmp_path):
    gm_records(tmp_path)
    points = model.gm_path(tmp_path)
    # the lo source drives a 50 ohm port from 50 ohm, so the port carries half the source amplitude
    switching = {"if_current": 2.2e-3, "base_drive": 0.5, "lo_source": 0.4}
    load = {"rl": 420.0, "cl": 2.9e-12, "af": 0.98, "rout": 36.0, "vdc": 1.4445}
    estimate = {"nf_ssb_db": 9.0, "nf_run_temperature_db": 10.2}
    values = model.parameters(points, switching, 3.4e-3, load, estimate, 125)

    assert values["gm"] == pytest.approx(GM, rel=1e-3)
    admittance = 1 / (50 * PORT_SHARE / (1 - PORT_SHARE))
    assert values["gin"] == pytest.approx(admittance.real, rel=1e-3)
    # the port leads the source, so the input is a conductance with an inductor
    assert values["cin"] == 0 and values["lin"] == pytest.approx(-1 / (OMEGA_RF * admittance.imag), rel=1e-3)
    assert (values["isat"], values["smooth"], values["isoft"]) == pytest.approx(KNEES, rel=0.05)
    assert values["alo"] == pytest.approx(0.5 / 0.2, rel=1e-9)
    thermal = model.thermal_voltage(125)
    assert values["kq"] == pytest.approx(2.2e-3 / 3.4e-3 / model.switching_gain(0.5 / (2 * thermal)), rel=1e-9)
    assert values["vn2"] == pytest.approx(model.noise_density(10 ** 0.9, values["gin"], 0, values["lin"]), rel=1e-9)
    assert {name: values[name] for name in load} == load


def test_noise_factor_is_the_290_kelvin_power_ratio():
    # 3.0103 dB is a factor of two in power; the run-temperature figure must not be taken
    assert model.noise_factor({"nf_ssb_db": 10 * math.log10(2), "nf_run_temperature_db": 4.5}) == pytest.approx(2, rel=1e-9)
    assert model.noise_factor({"nf_ssb_db": 10.0, "nf_run_temperature_db": 11.0}) == pytest.approx(10, rel=1e-9)
    with pytest.raises(KeyError):
        model.noise_factor({"nf_run_temperature_db": 4.5})


def test_agreement_takes_each_small_signal_run(tmp_path):
    # the macro compresses 0.17 dB at -10 dbm and the model 0.4 dB, so a large-signal reference reads 0.17 dB off
    folders = {name: tmp_path / name for name in ("model", "macro", "macro_large")}
    for folder in folders.values():
        folder.mkdir()
    mixer_record(folders["model"] / conversion.SMALL_FILE, 18.9, -30, stop=75e-9)
    mixer_record(folders["model"] / conversion.LARGE_FILE, 18.5, -10, stop=75e-9)
    mixer_record(folders["macro"] / conversion.SMALL_FILE, 18.6, -30, stop=75e-9)
    mixer_record(folders["macro_large"] / conversion.SMALL_FILE, 18.43, -10, stop=75e-9)
    found = model.agreement(folders["model"], folders["macro"], folders["macro_large"])
    assert found["cg_error_db"] == pytest.approx(0.3, abs=0.02)
    assert found["cg_macro_db"] == pytest.approx(18.6, abs=0.02)
    assert found["macro_compression_db"] == pytest.approx(-0.17, abs=0.02)
    assert found["model_compression_db"] == pytest.approx(-0.4, abs=0.02)
    (folders["macro"] / conversion.SMALL_FILE).unlink()
    with pytest.raises(MeasureError, match="missing"):
        model.agreement(folders["model"], folders["macro"], folders["macro_large"])
