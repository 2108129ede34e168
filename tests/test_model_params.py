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


def test_amplifier_fit_has_a_residual():
    residues = np.array(model_params.RESIDUES)
    assert len(residues) > 4
    fine = 8.0 * residues
    assert model_params.amplifier_fit(residues, fine)["residual"] == pytest.approx(0.0, abs=1e-12)
    fine[2] += 2e-3
    residual = model_params.amplifier_fit(residues, fine)["residual"]
    assert 0.5e-3 < residual < 2e-3


def test_amplifier_fit_on_four_residues_fails():
    residues = np.array([16e-3, -16e-3, 40e-3, -40e-3])
    with pytest.raises(model_params.ParameterError, match="no residual"):
        model_params.amplifier_fit(residues, 8 * residues)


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


# sampled charge run

@pytest.mark.parametrize("x", np.linspace(-0.68, 0.68, 41))
def test_coarse_code_returns_near_zero(x):
    scale = 1.37
    directions = model_params.coarse_code(x, scale)
    left = x + sum(d * scale / 2 ** (11 - bit) for d, bit in zip(directions, model_params.COARSE_BITS))
    assert len(directions) == 6
    assert abs(left) <= scale / 128 + 1e-12


def test_charge_plan_spreads_and_balances():
    plan = model_params.charge_plan()
    assert len(plan) >= 12
    x = model_params.sine_input([opening["instant"] for opening in plan],
                                model_params.sample_amplitude(), model_params.SAMPLE_FIN)
    amplitude = model_params.sample_amplitude()
    assert x.max() > 0.95 * amplitude and x.min() < -0.95 * amplitude
    for name in ("top", "fine"):
        directions = [opening[name] for opening in plan]
        assert directions.count(1) == directions.count(-1) >= 2


def test_charge_deck_gets_every_marker():
    common = {name: "x" for name in ("header", "netlist", "front_end_blocks", "supplies", "integration")}
    template = (model_params.DECKS / "charge.sp").read_text()
    deck = model_params.fill(template, {**common, **model_params.charge_controls(model_params.charge_plan())})
    assert "@" not in deck.replace("@n.", "")


CAPS = {"c_b%d_%s" % (bit, side): value for side in ("p", "n") for bit, value in
        zip(range(9, -1, -1), [640e-15, 320e-15, 160e-15, 80e-15, 40e-15, 20e-15, 53e-15, 27e-15, 13e-15, 6.7e-15])}
CAPS.update({"c_dum_p": 70e-15, "c_dum_n": 58e-15, "c_fd_p": 123e-15, "c_fd_n": 122e-15})


def charge_log(totals, fine_totals, k, delay=0.4e-9, vref=1.0, vcm=0.5, caps=CAPS, raw_k=(0, 1, 0, 0)):
    """Log of a linear top plate with the given totals, sampled-voltage cubic and raw-plate cubic."""
    plan = model_params.charge_plan()
    amplitude, frequency = model_params.sample_amplitude(), model_params.SAMPLE_FIN
    lines = ["charge_sine %.9g %.9g" % (amplitude, frequency)]
    for index, opening in enumerate(plan):
        instant = opening["instant"]
        held, top, fine, raw = [], [], [], []
        for side, sign in (("p", 1), ("n", -1)):
            x = sign * model_params.sine_input(instant - delay, amplitude, frequency)
            sampled = vcm + k[0] + k[1] * x + k[2] * x ** 2 + k[3] * x ** 3
            raw.append(vcm + raw_k[0] + raw_k[1] * x + raw_k[2] * x ** 2 + raw_k[3] * x ** 3)
            moved = sum(caps["c_b%d_%s" % (bit, side)] * model_params.plate_step(sign * d, vref, vcm)
                        for bit, d in zip(model_params.COARSE_BITS, opening["coarse"]))
            held.append(sampled + moved / totals[side])
            top.append(caps["c_b3_" + side] * model_params.plate_step(sign * opening["top"], vref, vcm)
                       / totals[side] if opening["top"] else 0.0)
            fine.append(caps["c_b2_" + side] * model_params.plate_step(sign * opening["fine"], vref, vcm)
                        / fine_totals[side] if opening["fine"] else 0.0)
        lines.append("charge_sample %d %.12g %.12g %.12g %.12g %.12g %.12g"
                     % (index, instant, held[0], held[1], vcm, raw[0], raw[1]))
        lines.append("charge_step %d %.12g %.12g %.12g %.12g" % (index, top[0], top[1], fine[0], fine[1]))
    return "\n".join(lines) + "\n", plan


def test_charge_results_recover_the_top_plate():
    totals, fine_totals = {"p": 1.91e-12, "n": 1.92e-12}, {"p": 632e-15, "n": 637e-15}
    k = [11e-3, 0.98, 1e-3, 2e-3]
    raw_k = [9e-3, 0.99, -2e-3, 1e-3]
    text, plan = charge_log(totals, fine_totals, k, raw_k=raw_k)
    result = model_params.charge_results(text, CAPS, plan, 1.0, 0.5)
    for side in ("p", "n"):
        assert result["top_total_" + side] == pytest.approx(totals[side], rel=1e-6)
        assert result["fine_total_" + side] == pytest.approx(fine_totals[side], rel=1e-6)
        assert result["c_left_" + side] == pytest.approx(
            totals[side] - fine_totals[side] - 960e-15 - CAPS["c_dum_" + side], rel=1e-6)
        assert result["c_fine_" + side] == pytest.approx(
            fine_totals[side] - 399.7e-15 - CAPS["c_fd_" + side], rel=1e-6)
        coefficients = [result["sw_k%d_%s" % (order, side)] for order in range(4)]
        assert coefficients == pytest.approx(k, rel=1e-3, abs=1e-5)
        raw = [result["top_k%d_%s" % (order, side)] for order in range(4)]
        assert raw == pytest.approx(raw_k, rel=2e-2, abs=2e-5)
        assert result["delay_" + side] == pytest.approx(0.4e-9, abs=5e-12)
    assert abs(result["residual"]) < 1e-5
    assert abs(result["step_spread"]) < 1e-6


def test_charge_results_reject_a_wrong_step():
    text, plan = charge_log({"p": 1.91e-12, "n": 1.92e-12}, {"p": 632e-15, "n": 637e-15}, [0, 1, 0, 0])
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words[0] == "charge_step" and float(words[2]) != 0:
            words[2] = "%.9g" % -float(words[2])
            lines[index] = " ".join(words)
            break
    with pytest.raises(model_params.ParameterError, match="wrong sign"):
        model_params.charge_results("\n".join(lines), CAPS, plan, 1.0, 0.5)


def test_charge_results_need_every_opening():
    text, plan = charge_log({"p": 1.91e-12, "n": 1.92e-12}, {"p": 632e-15, "n": 637e-15}, [0, 1, 0, 0])
    text = "\n".join(line for line in text.splitlines() if not line.startswith("charge_sample 3 "))
    with pytest.raises(model_params.ParameterError, match="charge_sample"):
        model_params.charge_results(text, CAPS, plan, 1.0, 0.5)


def test_unbalanced_steps_fail():
    with pytest.raises(model_params.ParameterError, match="equally"):
        model_params.effective_total(10e-15, [0.5, 0.5, -0.5], [5e-3, 5e-3, -5e-3])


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
    frames = model_params.WARM_UP_FRAMES + len(model_params.RESIDUES) - 1
    with pytest.raises(model_params.ParameterError, match="amp_frame"):
        model_params.amplifier_results(amplifier_log(frames=frames))


def settling_log(frames=None):
    frames = model_params.WARM_UP_FRAMES + len(model_params.RESIDUES) if frames is None else frames
    lines = ["amp_window %d %.9g %.9g" % (k, 100e-9 + 200e-9 * k, 131e-9 + 200e-9 * k) for k in range(frames)]
    return "\n".join(lines) + "\n"


def test_settling_window_written(tmp_path):
    times = np.linspace(0, 2e-6, 20001)
    (tmp_path / "wave.txt").write_text("".join("%.9e %.6e\n" % (t, t * 1e3) for t in times))
    path = model_params.write_settling(tmp_path / "amp_settling.txt", settling_log(), tmp_path / "wave.txt")
    data = np.loadtxt(path)
    frame = model_params.PLOTTED_FRAME
    assert data.shape == (model_params.SETTLING_ROWS, 2) and len(data) <= 200
    assert data[0, 0] == pytest.approx(100e-9 + 200e-9 * frame)
    assert data[-1, 0] == pytest.approx(136e-9 + 200e-9 * frame)
    assert data[:, 1] == pytest.approx(data[:, 0] * 1e3, rel=1e-6)


def test_settling_window_needs_the_waveform(tmp_path):
    with pytest.raises(model_params.ParameterError, match="waveform"):
        model_params.write_settling(tmp_path / "a.txt", settling_log(), tmp_path / "missing.txt")
    (tmp_path / "short.txt").write_text("0 0\n1e-9 0\n")
    with pytest.raises(model_params.ParameterError, match="does not cover"):
        model_params.write_settling(tmp_path / "a.txt", settling_log(), tmp_path / "short.txt")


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
    assert len(names) == len(model_params.PARAMETER_NAMES) == 2 * 23 + 15
    assert "memory" in names
    for side in ("p", "n"):
        assert {"c_b9_" + side, "c_b0_" + side, "c_left_" + side, "sw_k3_" + side} <= names


# memory run

def memory_log(memory, tracking=0.0, frames=None, ends=None, level_shift=0.0):
    """Log of a top plate that keeps a fraction of the step from the previous held level."""
    levels = model_params.MEMORY_LEVELS
    frames = len(levels) if frames is None else frames
    ends = len(levels) - 1 if ends is None else ends
    lines = []
    for k in range(frames):
        before = levels[k - 1] if k else 0.0
        level = levels[k] + (level_shift if k == model_params.MEMORY_AFTER_SELF else 0.0)
        held = memory * (before - level) - 1e-3
        tracked = tracking * (before - level)
        lines.append("memory_frame %d %.9g %.9g %.9g" % (k, level, tracked, held))
    lines += ["memory_end %d %.9g" % (k, 2e-3 * (-1) ** k) for k in range(ends)]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("memory", [1e-3, -2e-3])
def test_memory_from_the_level_after_the_far_one(memory):
    result = model_params.memory_results(memory_log(memory, tracking=memory / 4))
    # the far level's own plate lags its predecessor too, which moves the step slightly
    step = -0.9 + memory / 4 * 0.6
    assert result["memory"] == pytest.approx(-0.9 * memory / step, rel=1e-9)
    assert result["memory"] == pytest.approx(memory, rel=2e-3)
    assert result["tracking"] == pytest.approx(-0.9 * memory / 4 / step, rel=1e-9)
    assert result["final_fine"] == pytest.approx(2e-3)


def test_memory_needs_every_frame():
    with pytest.raises(model_params.ParameterError, match="memory_frame"):
        model_params.memory_results(memory_log(1e-3, frames=3))
    with pytest.raises(model_params.ParameterError, match="memory_end"):
        model_params.memory_results(memory_log(1e-3, ends=2))


def test_memory_needs_the_same_level_twice():
    with pytest.raises(model_params.ParameterError, match="repeated level"):
        model_params.memory_results(memory_log(1e-3, level_shift=1e-3))


def test_memory_takes_the_source_drop_between_reads():
    # 1 uV between the two reads of one level at the pins, as seen behind the 50 ohm source
    result = model_params.memory_results(memory_log(1e-3, level_shift=1e-6))
    assert result["memory"] == pytest.approx(1e-3, rel=0.05)


def test_memory_needs_a_far_level(monkeypatch):
    monkeypatch.setattr(model_params, "MEMORY_LEVELS", [0.0, 0.25, 0.3, 0.3])
    with pytest.raises(model_params.ParameterError, match="far level"):
        model_params.memory_results(memory_log(1e-3))


def test_memory_plates_follow_the_controller():
    scale = 1.37
    controls = model_params.memory_controls(0.5, scale)
    assert len(model_params.MEMORY_LEVELS) == 4
    assert model_params.MEMORY_LEVELS[2] == model_params.MEMORY_LEVELS[3]
    assert abs(model_params.MEMORY_LEVELS[1] - model_params.MEMORY_LEVELS[2]) > scale / 2
    # CC5 of the far level (negative: p plate up) moves 0.5 ns after rising edge 3 of frame 1
    edge3 = model_params.FIRST_FRAME + model_params.FRAME + 3 * model_params.CLOCK
    assert "%s {vcm} %s {vref}" % (model_params.seconds(edge3 + 0.5e-9), model_params.seconds(edge3 + 0.6e-9)) \
        in controls["bp9"]
    assert "%s {vcm} %s 0" % (model_params.seconds(edge3 + 0.5e-9), model_params.seconds(edge3 + 0.6e-9)) \
        in controls["bn9"]
    # CF0 moves on rising edge 15, and every plate is back on VCM as the next frame samples
    edge15 = model_params.FIRST_FRAME + model_params.FRAME + 15 * model_params.CLOCK
    assert model_params.seconds(edge15 + 0.5e-9) + " {vcm}" in controls["bp0"]
    assert controls["bp5"].rstrip().endswith("{vcm}")


@pytest.mark.parametrize("x", [-0.6, -0.2, 0.0, 0.3, 0.66])
def test_search_code_lands_within_its_last_step(x):
    scale = 1.37
    lsb = scale / 1024
    coarse, residue = model_params.search_code(x, [scale / 2 ** (11 - bit) for bit in model_params.COARSE_BITS])
    fine, left = model_params.search_code(residue, [8 * lsb, 4 * lsb, 2 * lsb, lsb])
    assert abs(residue) <= scale / 128 + 1e-12
    assert abs(left) <= lsb + 1e-12
    assert len(coarse) == 6 and len(fine) == 4


def test_memory_deck_gets_every_marker():
    common = {name: "x" for name in ("header", "netlist", "front_end_blocks", "supplies", "integration")}
    template = (model_params.DECKS / "memory.sp").read_text()
    deck = model_params.fill(template, {**common, **model_params.memory_controls(0.5)})
    assert "@" not in deck.replace("@n.", "")


# draws and decks

def draw_logs(comparator_alone):
    logs = {name: "draw 1e-3 -2e-3\n" for name in model_params.FRONT_END_RUNS}
    logs.update({name: "draw_comparator %g\n" % comparator_alone for name in model_params.COMPARATOR_RUNS})
    return logs


def test_comparator_alone_draws_the_converters_comparator():
    model_params.same_draw(draw_logs(-2e-3))


@pytest.mark.parametrize("names", [("comparator_offset",), ("comparator_noise",),
                                   ("comparator_noise", "comparator_offset")])
def test_comparator_alone_with_another_draw_fails(names):
    logs = draw_logs(-2e-3)
    for name in names:
        logs[name] = "draw_comparator 3e-3\n"
    with pytest.raises(model_params.ParameterError, match="different mismatch"):
        model_params.same_draw(logs)


@pytest.mark.parametrize("name", ["capacitance", "memory"])
def test_front_end_with_another_draw_fails(name):
    logs = draw_logs(-2e-3)
    logs[name] = "draw 1.5e-3 -2e-3\n"
    with pytest.raises(model_params.ParameterError, match="different mismatch"):
        model_params.same_draw(logs)


# The decks that hold the switches run without KLU, which stopped on the isolated wells' junctions when
# the amplifier rings (the planted Miller fault).
WITHOUT_KLU = {"amplifier.sp", "charge.sp", "memory.sp"}


def test_klu_in_transient_decks_only():
    for deck in model_params.DECKS.glob("*.sp"):
        text = deck.read_text().lower()
        options = " ".join(line for line in text.splitlines() if line.startswith(".option"))
        if "\nnoise " in text or deck.name in WITHOUT_KLU:
            assert "klu" not in options, deck.name
        elif "\ntran " in text:
            assert "klu" in options, deck.name


def test_amplifier_noise_from_one_fft_bin():
    text = (model_params.DECKS / "amplifier_noise.sp").read_text()
    assert "noise v(xadc.fine_p, xadc.fine_n) vin dec 10 1.2k 10g" in text


# A deck that stops on a too-small time step is run once more with another integration.

@pytest.mark.parametrize("deck", ["amplifier.sp", "charge.sp", "memory.sp"])
def test_switch_decks_take_their_integration_from_the_marker(deck):
    options = [line for line in (model_params.DECKS / deck).read_text().splitlines()
               if line.startswith(".option")]
    assert len(options) == 1 and "@integration@" in options[0] and "reltol" not in options[0]


def test_too_small_step_repeats_with_gear(monkeypatch, tmp_path):
    seen = []

    def run_deck(name, text, workdir):
        option = [line for line in text.splitlines() if line.startswith(".option")][0]
        seen.append(option)
        if len(seen) == 1:
            raise model_params.ParameterError("charge: ngspice reported: doAnalyses: TRAN:  Timestep too small")
        return "log", 1.0

    monkeypatch.setattr(model_params, "run_deck", run_deck)
    template = ".option rshunt=1e12 @integration@\n"
    log, cpu, repeated = model_params.run_one("charge", template, {"integration": model_params.INTEGRATION}, tmp_path)
    assert repeated and seen == [".option rshunt=1e12 reltol=1e-3", ".option rshunt=1e12 method=gear reltol=1e-4"]


def test_other_deck_error_is_not_repeated(monkeypatch, tmp_path):
    def run_deck(name, text, workdir):
        raise model_params.ParameterError("charge: ngspice reported: singular matrix")

    monkeypatch.setattr(model_params, "run_deck", run_deck)
    with pytest.raises(model_params.ParameterError, match="singular"):
        model_params.run_one("charge", ".option @integration@\n", {"integration": "reltol=1e-3"}, tmp_path)
