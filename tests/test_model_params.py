import math
import os
import stat

import numpy as np
import pytest

from measure import model_params

SETTING = {
    "SIGNOFF_HEADER": "/tmp/header.spice", "SIGNOFF_NETLIST": "/tmp/cells.spice",
    "SIGNOFF_CORNER": "typ", "SIGNOFF_TEMP": "27", "SIGNOFF_VREF": "1.0", "SIGNOFF_VCM": "0.5",
}


# fits

def test_cubic_recovered():
    x = np.linspace(-0.3, 0.3, 10)
    y = 2e-3 + 0.98 * x - 0.01 * x ** 2 + 0.05 * x ** 3
    assert model_params.fit_polynomial(x, y, 3) == pytest.approx([2e-3, 0.98, -0.01, 0.05], rel=1e-9)


def test_cubic_needs_enough_spread_points():
    with pytest.raises(model_params.ParameterError):
        model_params.fit_polynomial([0.1, 0.1, 0.2, 0.2], [0, 0, 1, 1], 3)
    with pytest.raises(model_params.ParameterError):
        model_params.fit_polynomial([0.1, 0.2, 0.3], [0, 1, 2], 3)


@pytest.mark.parametrize("gain", [4.0, 8.0, 16.0])
def test_amplifier_gain_cubic_and_offset(gain):
    residues = np.array(model_params.RESIDUES)
    offset, cubic = 1.5e-3, -2.0
    fine = gain * ((residues + offset) + cubic * residues ** 3)
    fit = model_params.amplifier_fit(residues, fine)
    assert fit["gain"] == pytest.approx(gain, rel=1e-6)
    assert fit["gain3"] == pytest.approx(cubic, rel=1e-6)
    assert fit["offset"] == pytest.approx(offset, rel=1e-6)


def test_inverted_amplifier_fails():
    residues = np.array(model_params.RESIDUES)
    with pytest.raises(model_params.ParameterError, match="not positive"):
        model_params.amplifier_fit(residues, -8 * residues)


def test_settling_error():
    assert model_params.settling_error(0.318, 0.320) == pytest.approx(0.00625)
    assert model_params.settling_error(-0.318, -0.320) == pytest.approx(0.00625)
    with pytest.raises(model_params.ParameterError):
        model_params.settling_error(0.1, 0.0)


@pytest.mark.parametrize("values", [[1e-3, -4e-3, 2e-3], [2e-3, -4e-3, 1e-3], [-4e-3, 2e-3, 1e-3]])
def test_largest_magnitude_in_any_order(values):
    assert model_params.largest_magnitude(values) == -4e-3


def test_largest_magnitude_of_nothing_fails():
    with pytest.raises(model_params.ParameterError):
        model_params.largest_magnitude([])


def test_threshold_between_the_decisions():
    inputs = [-20e-3, 20e-3, 0.0, -10e-3, -5e-3, -2.5e-3]
    decisions = [0, 1, 1, 0, 0, 1]
    centre, resolution = model_params.threshold(inputs, decisions)
    assert centre == pytest.approx(-3.75e-3)
    assert resolution == pytest.approx(2.5e-3)
    reversed_centre, _ = model_params.threshold(inputs[::-1], decisions[::-1])
    assert reversed_centre == pytest.approx(centre)


@pytest.mark.parametrize("decisions", [[0, 0, 0], [1, 1, 1], [0, 1, 0], [0, 1, 2]])
def test_threshold_needs_both_decisions_in_order(decisions):
    with pytest.raises(model_params.ParameterError):
        model_params.threshold([-1e-3, 0.0, 1e-3], decisions)


@pytest.mark.parametrize("delay", [0.0, 0.4e-9])
def test_switch_fit_per_side(delay):
    times = 75.05e-9 + 50e-9 * np.arange(8)
    amplitude, frequency = 0.305, 2.45e6
    x = model_params.sine_input(times - delay, amplitude, frequency)
    reference = np.full(8, 0.5)
    held_p = 0.5 + 1e-3 + 0.99 * x + 0.02 * x ** 2 - 0.1 * x ** 3
    held_n = 0.5 + 1e-3 - 0.98 * x + 0.02 * x ** 2 + 0.1 * x ** 3
    k_p, delay_p, residual_p = model_params.switch_fit(times, held_p, reference, amplitude, frequency, 1)
    k_n, delay_n, _ = model_params.switch_fit(times, held_n, reference, amplitude, frequency, -1)
    assert k_p == pytest.approx([1e-3, 0.99, 0.02, -0.1], rel=2e-2, abs=2e-5)
    assert k_n == pytest.approx([1e-3, 0.98, 0.02, -0.1], rel=2e-2, abs=2e-5)
    assert delay_p == pytest.approx(delay, abs=5e-12)
    assert delay_n == pytest.approx(delay, abs=5e-12)
    assert abs(residual_p) < 1e-4


def test_switch_fit_needs_the_instants():
    times = 75.05e-9 + 50e-9 * np.arange(5)
    with pytest.raises(model_params.ParameterError):
        model_params.switch_fit(times, np.zeros(5), np.zeros(5), 0.305, 2.45e6, 1)


def test_kt_over_c():
    assert model_params.kt_noise(300.0, 1e-12) == pytest.approx(64.36e-6, rel=1e-3)
    with pytest.raises(model_params.ParameterError):
        model_params.kt_noise(300.0, 0.0)


def test_noise_terms_differential_and_input_referred():
    caps = {"left_total_p": 1.1e-12, "left_total_n": 1.1e-12, "fine_total_p": 0.6e-12,
            "fine_total_n": 0.6e-12, "summing_p": 0.3e-12, "summing_n": 0.3e-12,
            "c_fb_p": 0.15e-12, "c_fb_n": 0.15e-12}
    kt = model_params.BOLTZMANN * 300.0
    terms = model_params.noise_terms(300.0, caps, 8.0, 400e-6, 250e-6)
    assert terms["sample"] == pytest.approx(math.sqrt(2 * kt / 1.7e-12))
    assert terms["split"] == pytest.approx(math.sqrt(2 * kt * 0.6e-12 / (1.1e-12 * 1.7e-12)))
    assert terms["reset"] == pytest.approx(math.sqrt(2 * kt * 0.3e-12) / (0.15e-12 * 8.0))
    assert terms["amp"] == pytest.approx(50e-6)
    assert terms["comparator"] == pytest.approx(31.25e-6)


# logs and decks

def capacitance_log(cross=0.3e-15):
    lines = []
    for side in ("p", "n"):
        other = 1e-15 if side == "p" else 1.2e-15
        own = [600e-15, 300e-15]
        couplings = []
        for value in own:
            pair = (value, cross) if side == "p" else (cross, value)
            couplings += pair
        lines.append("cap_left %s 1100e-15 6e-15 40e-15 %s" % (side, " ".join("%g" % c for c in couplings)))
        fine = []
        for value in [150e-15, 75e-15, 37.5e-15, 18.8e-15, 50e-15, 25e-15, 12.5e-15, 6.3e-15]:
            pair = (value, 0.0) if side == "p" else (0.0, value)
            fine += pair
        lines.append("cap_fine %s 610e-15 3e-15 100e-15 %s" % (side, " ".join("%g" % c for c in fine)))
    lines.append("cap_feedback 151e-15 150e-15")
    lines.append("cap_summing 300e-15 301e-15")
    return "\n".join(lines) + "\n"


def test_capacitance_log_read():
    caps = model_params.capacitance_results(capacitance_log())
    assert caps["c_b9_p"] == pytest.approx(599.7e-15)
    assert caps["c_b9_n"] == pytest.approx(599.7e-15)
    assert caps["c_b0_n"] == pytest.approx(6.3e-15)
    assert caps["c_dum_p"] == pytest.approx(40e-15)
    assert caps["left_total_p"] == pytest.approx(1106e-15)
    assert caps["c_left_p"] == pytest.approx(1106e-15 - 599.7e-15 - 299.7e-15 - 40e-15)
    assert caps["c_fine_p"] == pytest.approx(613e-15 - 375.1e-15 - 100e-15)
    assert caps["c_fb_n"] == pytest.approx(150e-15)


def test_capacitance_log_missing_side_fails():
    text = "\n".join(line for line in capacitance_log().splitlines() if not line.startswith("cap_fine n"))
    with pytest.raises(model_params.ParameterError, match="cap_fine"):
        model_params.capacitance_results(text)


def test_garbled_value_fails():
    text = capacitance_log().replace("cap_feedback 151e-15", "cap_feedback $&feedback_p")
    with pytest.raises(model_params.ParameterError, match="garbled"):
        model_params.capacitance_results(text)


def test_comparator_noise_read():
    result = model_params.comparator_noise_results("cmp_noise 16.5 2.5e-4\n")
    assert result["cmp_noise_v"] == pytest.approx(2.5e-4)
    with pytest.raises(model_params.ParameterError, match="garbled"):
        model_params.comparator_noise_results("cmp_noise 16.5\n")
    with pytest.raises(model_params.ParameterError, match="one cmp_noise"):
        model_params.comparator_noise_results("cmp_noise 16.5 2.5e-4\ncmp_noise 16.5 2.5e-4\n")


def amplifier_log(frames=None, gain=8.0):
    frames = model_params.WARM_UP_FRAMES + len(model_params.RESIDUES) if frames is None else frames
    residues = [0.0] * model_params.WARM_UP_FRAMES + model_params.RESIDUES
    lines = ["amp_frame %d %.9g %.9g 1e-3" % (k, residues[k], gain * residues[k]) for k in range(frames)]
    lines.append("amp_settle 0.3195 0.32")
    return "\n".join(lines) + "\n"


def test_amplifier_log_read():
    result = model_params.amplifier_results(amplifier_log())
    assert result["gain"] == pytest.approx(8.0)
    assert result["settle"] == pytest.approx(0.0015625)


def test_amplifier_log_missing_frame_fails():
    with pytest.raises(model_params.ParameterError, match="amp_frame"):
        model_params.amplifier_results(amplifier_log(frames=6))


def test_amplifier_log_repeated_frame_fails():
    text = amplifier_log() + "amp_frame 4 0.01 0.08 1e-3\n"
    with pytest.raises(model_params.ParameterError, match="repeated"):
        model_params.amplifier_results(text)


def test_offset_log_read_and_sign():
    runs = [(-20e-3, -19e-3, 0), (20e-3, 21e-3, 1), (0.0, 1e-3, 1), (-10e-3, -9e-3, 0),
            (-5e-3, -4e-3, 1), (-7.5e-3, -6.5e-3, 0), (-6.25e-3, -5.25e-3, 1),
            (-6.875e-3, -5.875e-3, 1), (-7.1875e-3, -6.1875e-3, 0)]
    text = "\n".join("cmp_search %d %g %g %d" % (k, *run) for k, run in enumerate(runs))
    result = model_params.offset_results(text)
    assert result["offset"] == pytest.approx(6.03125e-3)
    assert result["resolution"] == pytest.approx(0.3125e-3)


@pytest.mark.parametrize("text", [
    "Error: no such vector fine\n",
    "Error: measure  left_p  find(AT) : out of interval\n",
    "meas tran t_open when v(amp)=0.6 fall=9 failed!\n",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n",
    "Error on line 12: unknown subckt: x1 a b cdac\n",
])
def test_ngspice_problems_fail(text):
    with pytest.raises(model_params.ParameterError):
        model_params.check_log("amplifier", text)


def test_ngspice_warnings_pass():
    model_params.check_log("amplifier", "Warning: singular matrix:  check node fine_n\n"
                                        "Note: Starting dynamic gmin stepping\n")


def test_unknown_marker_fails():
    assert model_params.fill("x @a@ @n.xadc.xm1[delvto]", {"a": 1}) == "x 1 @n.xadc.xm1[delvto]"
    with pytest.raises(model_params.ParameterError, match="@b@"):
        model_params.fill("@a@ @b@", {"a": 1})


def test_missing_environment_fails():
    with pytest.raises(model_params.ParameterError, match="SIGNOFF_NETLIST"):
        model_params.environment({k: v for k, v in SETTING.items() if k != "SIGNOFF_NETLIST"})
    assert model_params.environment(SETTING)["temp_k"] == pytest.approx(300.15)


def fake_ngspice(tmp_path, script):
    path = tmp_path / "fake_ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_ngspice_exit_status_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "NGSPICE", fake_ngspice(tmp_path, "echo cap_summing 1 1\nexit 1\n"))
    with pytest.raises(model_params.ParameterError, match="exited with 1"):
        model_params.run_deck("capacitance", "deck\n", tmp_path)


def test_run_without_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_params, "NGSPICE", fake_ngspice(tmp_path, "exit 0\n"))
    for name, value in SETTING.items():
        monkeypatch.setenv(name, value)
    with pytest.raises(model_params.ParameterError, match="draw"):
        model_params.run_all(model_params.environment(), tmp_path, runs=["amplifier_noise"])


def test_parameter_file_needs_every_name(tmp_path):
    values = {name: 1.0 for name in model_params.PARAMETER_NAMES}
    path = model_params.write_parameters(tmp_path / "p.txt", values, ["test"])
    assert model_params.read_parameters(path) == values
    del values["amp_gain3"]
    with pytest.raises(model_params.ParameterError, match="amp_gain3"):
        model_params.write_parameters(tmp_path / "q.txt", values, ["test"])
    values["amp_gain3"] = float("nan")
    with pytest.raises(model_params.ParameterError, match="amp_gain3"):
        model_params.write_parameters(tmp_path / "q.txt", values, ["test"])


def test_contract_names():
    names = set(model_params.PARAMETER_NAMES)
    assert len(names) == len(model_params.PARAMETER_NAMES) == 2 * 19 + 14
    for side in ("p", "n"):
        assert {"c_b9_" + side, "c_b0_" + side, "c_left_" + side, "sw_k3_" + side} <= names
