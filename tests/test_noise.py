import cmath
import math

import pytest

from noomix import noise
from noomix.spectrum import MeasureError


# most records are made at 290 K, where the run's figure and the referred one are the same
ROOM = 16.85
SOURCE_DENSITY = 4 * 1.380649e-23 * 290 * 50
G_SIEMENS = 0.016
H_VOLT = 0.25
Z_T_OHM = 400.0


def density(celsius):
    return 4 * 1.380649e-23 * (celsius + 273.15) * 50


def noise_record(path, frequency, powers, spectrum=None, rbp=None):
    """A noise plot as ngspice prints it: each device's total, then its generators under longer names."""
    lines = [f"frequency = {frequency:.10e}", "inoise_spectrum = 2.1e-09"]
    for name, power in powers.items():
        amplitude = math.sqrt(power)
        lines.append(f"{name} = {amplitude:.10e}")
        lines.append(f"{name}_thermal = {0.9 * amplitude:.10e}")
        lines.append(f"{name}_flicker = 0.0000000000e+00")
        lines.append(f"{name}_flicker = {0.1 * amplitude:.10e}")
        if name in (rbp or {}):
            lines.append(f"{name}_rbp = {math.sqrt(rbp[name]):.10e}")
    total = sum(powers.values()) if spectrum is None else spectrum
    lines.append(f"onoise_spectrum = {math.sqrt(total):.10e}")
    path.write_text("\n".join(lines) + "\n")


def rf_powers(factor, sink_share, h_volt=H_VOLT, celsius=ROOM):
    source = density(celsius) * h_volt ** 2
    sinks = sink_share * factor * source
    return {
        "onoise_rrf": source,
        "onoise_q.xdut.xcore.x20.qnpn13g2": 0.7 * (factor * source - source - sinks),
        "onoise_n.xdut.xbias.xmgf.nsg13_hv_nmos": 0.3 * (factor * source - source - sinks),
        "onoise_q.xdut.xcore.x30.qnpn13g2": 0.5 * sinks,
        "onoise_n.xdut.xcore.x31.nr1": 0.3 * sinks,
        "onoise_r.xdut.xlq1.r1": 0.2 * sinks,
        # the load's own noise at rf never reaches the if and must be left out
        "onoise_n.xdut.xcore.x1.nr1": 2 * source,
    }


def if_powers(if_factor, gain=G_SIEMENS, celsius=ROOM):
    load = if_factor * noise.SWITCHING * gain ** 2 * density(celsius) * Z_T_OHM ** 2
    return {
        "onoise_rrf": 1e-6 * load,
        "onoise_n.xdut.xcore.x1.nr1": 0.4 * load,
        "onoise_q.xdut.xcore.x2.qnpn13g2": 0.4 * load,
        "onoise_n.xdut.xcore.x3.nsg13_hv_nmos": 0.2 * load,
        # in the frozen quad the sinks reach the if directly, which the switching quad prevents
        "onoise_q.xdut.xcore.x30.qnpn13g2": 30 * load,
    }


def ac_record(path, frequency, values):
    lines = [f"frequency = {frequency:.10e},0.0000000000e+00"]
    lines += [f"{name} = {value.real:.10e},{value.imag:.10e}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n")


# the bench's groups, instance paths below the macro; x3 must not take x30 or x31 with it
GROUPS = '{"load": ["xcore.x1", "xcore.x2", "xcore.x3"], "sinks": ["xcore.x30", "xcore.x31", "xlq1", "xlq2"]}\n'
LOAD_DEVICES = {"onoise_n.xdut.xcore.x1.nr1", "onoise_q.xdut.xcore.x2.qnpn13g2", "onoise_n.xdut.xcore.x3.nsg13_hv_nmos"}
# the rf voltage at the quad outputs over their impedance is the quad's current; phases as an ac run gives them
H_PHASOR = H_VOLT * cmath.exp(-1.81j)


GM_DEVICE = "onoise_q.xdut.xcore.x20.qnpn13g2"
FOLLOWER = "onoise_q.xdut.xcore.x2.qnpn13g2"


def frozen_records(folder, f_rf=None, f_image=4.0, image_gain=G_SIEMENS, if_factor=1.0, sink_share=0.05,
                   celsius=ROOM, rbp_share=0.0):
    """Records of both states. With rbp_share, the gm device's _rbp generator carries that many times the source's
    noise at rf and at the image, and the follower's carries that share of the if load's noise."""
    f_rf = f_rf or {"plus": 4.0, "minus": 4.0}
    for side in noise.STATES:
        for name, frequency, factor in (("rf", noise.RF_HZ, f_rf[side]), ("image", noise.IMAGE_HZ, f_image)):
            powers = rf_powers(factor, sink_share, celsius=celsius)
            rbp = {GM_DEVICE: rbp_share * powers["onoise_rrf"]}
            noise_record(folder / f"noise_{side}_{name}.txt", frequency, powers, rbp=rbp)
        powers = if_powers(if_factor, celsius=celsius)
        load = sum(value for name, value in powers.items() if name in LOAD_DEVICES)
        noise_record(folder / f"noise_{side}_if.txt", noise.IF_HZ, powers, rbp={FOLLOWER: rbp_share * load})
        ac_record(folder / f"ac_{side}_rf.txt", noise.RF_HZ, {"h_volt": H_PHASOR})
        ac_record(folder / f"ac_{side}_image.txt", noise.IMAGE_HZ, {"h_volt": H_PHASOR})
        ac_record(folder / f"z_{side}_rf.txt", noise.RF_HZ, {"z_ohm": H_PHASOR / G_SIEMENS * cmath.exp(0.93j)})
        ac_record(folder / f"z_{side}_image.txt", noise.IMAGE_HZ, {"z_ohm": H_PHASOR / image_gain * cmath.exp(-0.64j)})
        ac_record(folder / f"ac_{side}_if.txt", noise.IF_HZ, {"z_t_ohm": Z_T_OHM * cmath.exp(2.86j)})
    (folder / noise.GROUPS_FILE).write_text(GROUPS)


def test_known_noise_figure(tmp_path):
    # 4 at rf, 4 at the image and 1 from the if load make 9, so a lost image, a lost (2/pi)^2
    # or the load counted at rf too would each move the figure by 0.3 dB or more
    frozen_records(tmp_path)
    result = noise.estimate(tmp_path, ROOM)
    assert result["nf_ssb_db"] == pytest.approx(10 * math.log10(9), abs=0.005)
    assert result["nf_no_image_db"] == pytest.approx(10 * math.log10(5), abs=0.005)
    assert result["f_rf"] == pytest.approx({"plus": 4.0, "minus": 4.0}, rel=1e-6)
    assert result["g_siemens"] == pytest.approx(G_SIEMENS, rel=1e-6)
    assert result["z_t_ohm"] == pytest.approx(Z_T_OHM, rel=1e-6)
    assert result["source_density"] == pytest.approx(SOURCE_DENSITY, rel=1e-6)
    assert result["sink_noise_pct"] == pytest.approx(5.0, abs=0.01)
    assert result["if_noise_pct"] == pytest.approx(100 / 9, abs=0.01)
    assert result["frozen_gain_db"] == pytest.approx(20 * math.log10(2 * 2 / math.pi * G_SIEMENS * Z_T_OHM), abs=0.005)
    assert result["rf_gain_db"] == pytest.approx(20 * math.log10(2 * H_VOLT), abs=0.005)


def test_states_are_averaged(tmp_path):
    frozen_records(tmp_path, f_rf={"plus": 3.0, "minus": 5.0})
    result = noise.estimate(tmp_path, ROOM)
    assert result["f_rf"] == pytest.approx({"plus": 3.0, "minus": 5.0}, rel=1e-6)
    assert result["nf_ssb_db"] == pytest.approx(10 * math.log10(9), abs=0.005)


def test_image_counts_with_its_own_gain(tmp_path):
    frozen_records(tmp_path, image_gain=1.1 * G_SIEMENS)
    assert noise.estimate(tmp_path, ROOM)["nf_ssb_db"] == pytest.approx(10 * math.log10(4 + 4 * 1.21 + 1), abs=0.005)


def test_figures_of_the_estimate(tmp_path):
    frozen_records(tmp_path)
    figures = noise.figures(noise.estimate(tmp_path, ROOM))
    assert figures["nf_ssb_db"] == pytest.approx(9.5424, abs=0.001)
    assert figures["nf_ssb_no_rbp_db"] == pytest.approx(9.5424, abs=0.001)
    assert figures["g_ms"] == pytest.approx(1e3 * G_SIEMENS, rel=1e-6)
    assert figures["z_t_ohm"] == pytest.approx(Z_T_OHM, rel=1e-6)
    assert {"frozen_gain_db", "sink_noise_pct", "f_rf_plus", "f_rf_minus"} <= set(figures)


def test_records_of_another_temperature_fail(tmp_path):
    # records of a 290 K run told that the run was at 125 C
    frozen_records(tmp_path)
    with pytest.raises(MeasureError, match="290.0 K"):
        noise.estimate(tmp_path, 125)


def test_groups_are_required(tmp_path):
    frozen_records(tmp_path)
    (tmp_path / noise.GROUPS_FILE).write_text('{"load": ["xcore.x1"], "sinks": []}\n')
    with pytest.raises(MeasureError, match="no quad sink"):
        noise.estimate(tmp_path, ROOM)
    (tmp_path / noise.GROUPS_FILE).unlink()
    with pytest.raises(MeasureError, match="missing"):
        noise.estimate(tmp_path, ROOM)


def test_hot_run_is_referred_to_290_kelvin(tmp_path):
    # at 125 C the source resistor makes 1.37 times the noise of a 290 K source, and the devices' excess over the
    # rf and image source noise is carried at that ratio, while the image's own source noise counts once
    frozen_records(tmp_path, celsius=125)
    result = noise.estimate(tmp_path, 125)
    ratio = 398.15 / 290
    assert result["nf_run_temperature_db"] == pytest.approx(10 * math.log10(9), abs=0.005)
    assert result["f_ssb"] == pytest.approx(2 + 7 * ratio, rel=1e-4)
    assert result["nf_no_image_db"] == pytest.approx(10 * math.log10(1 + 4 * ratio), abs=0.005)
    assert result["nf_ssb_db"] > result["nf_run_temperature_db"] + 1.0


def test_cold_run_is_referred_to_290_kelvin(tmp_path):
    frozen_records(tmp_path, celsius=-40)
    assert noise.estimate(tmp_path, -40)["f_ssb"] == pytest.approx(2 + 7 * 233.15 / 290, rel=1e-4)


def test_rbp_generators_are_left_out_apart(tmp_path):
    # 0.2 of the source's noise at rf and at the image, and a quarter of the if load's noise, are _rbp noise
    frozen_records(tmp_path, rbp_share=0.2)
    for side in noise.STATES:
        powers = if_powers(1.0)
        load = sum(value for name, value in powers.items() if name in LOAD_DEVICES)
        noise_record(tmp_path / f"noise_{side}_if.txt", noise.IF_HZ, powers, rbp={FOLLOWER: 0.25 * load})
    result = noise.estimate(tmp_path, ROOM)
    assert result["nf_ssb_db"] == pytest.approx(10 * math.log10(9), abs=0.005)
    assert result["f_ssb_no_rbp"] == pytest.approx(noise.referred(3.8 + 3.8 + 0.75, 2, ROOM), rel=1e-4)
    assert result["nf_ssb_no_rbp_db"] < result["nf_ssb_db"] - 0.3


def test_rbp_larger_than_its_device_fails(tmp_path):
    frozen_records(tmp_path)
    powers = rf_powers(4.0, 0.05)
    noise_record(tmp_path / "noise_minus_rf.txt", noise.RF_HZ, powers, rbp={GM_DEVICE: 2 * powers[GM_DEVICE]})
    with pytest.raises(MeasureError, match="_rbp noise of onoise_q.xdut.xcore.x20"):
        noise.estimate(tmp_path, ROOM)


def test_missing_file_fails(tmp_path):
    frozen_records(tmp_path)
    (tmp_path / "noise_minus_image.txt").unlink()
    with pytest.raises(MeasureError, match="missing"):
        noise.estimate(tmp_path, ROOM)


def test_garbled_number_fails(tmp_path):
    frozen_records(tmp_path)
    path = tmp_path / "noise_plus_rf.txt"
    path.write_text(path.read_text().replace("e-", "x-", 1))
    with pytest.raises(MeasureError, match="unreadable"):
        noise.estimate(tmp_path, ROOM)


def test_truncated_noise_plot_fails(tmp_path):
    frozen_records(tmp_path)
    powers = rf_powers(4.0, 0.05)
    noise_record(tmp_path / "noise_plus_rf.txt", noise.RF_HZ, powers, spectrum=1.5 * sum(powers.values()))
    with pytest.raises(MeasureError, match="adds up"):
        noise.estimate(tmp_path, ROOM)


def test_nan_noise_fails(tmp_path):
    frozen_records(tmp_path)
    path = tmp_path / "noise_minus_if.txt"
    lines = path.read_text().split("\n")
    lines[2] = lines[2].split(" = ")[0] + " = nan"
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="non-finite"):
        noise.estimate(tmp_path, ROOM)


def test_missing_source_fails(tmp_path):
    frozen_records(tmp_path)
    powers = rf_powers(4.0, 0.05)
    powers["onoise_rsource"] = powers.pop("onoise_rrf")
    noise_record(tmp_path / "noise_plus_rf.txt", noise.RF_HZ, powers)
    with pytest.raises(MeasureError, match="source resistor"):
        noise.estimate(tmp_path, ROOM)


def test_wrong_frequency_fails(tmp_path):
    frozen_records(tmp_path)
    noise_record(tmp_path / "noise_plus_image.txt", noise.RF_HZ, rf_powers(4.0, 0.05))
    with pytest.raises(MeasureError, match="expected 5.77e"):
        noise.estimate(tmp_path, ROOM)


def test_missing_impedance_fails(tmp_path):
    frozen_records(tmp_path)
    ac_record(tmp_path / "z_minus_rf.txt", noise.RF_HZ, {"h_volt": H_VOLT})
    with pytest.raises(MeasureError, match="no z_ohm"):
        noise.estimate(tmp_path, ROOM)
