import math

import pytest

from measure import model_run

UNIT = 6.32e-15
GROUP_UNITS = [1, 2, 4, 8, 3, 6, 12, 24, 48, 96]
RAMP_CODES = [51.5, 190.5, 383.5, 384.5, 512.5, 641.5, 801.5, 972.5]


def full_scale_of(units, dummy, fine_dummy, left_extra, fine_extra, vref=1.0):
    left = (units[9] + units[8] + dummy) * UNIT + left_extra
    fine = (sum(units[:8]) + fine_dummy) * UNIT + fine_extra
    return vref * sum(units[4:]) * UNIT / (left + fine) * 128 / 63


# the drawn trim with the top-plate account's wiring and block loads
NOMINAL_FULL_SCALE = full_scale_of(GROUP_UNITS, 7, 16, 156e-15, 130e-15)


def plan_parameters():
    """The plan's array without parasitics, where the fine LSB equals the coarse one."""
    values = {}
    for side in "pn":
        for bit, units in enumerate(GROUP_UNITS):
            values["c_b%d_%s" % (bit, side)] = units * UNIT
        values.update({
            "c_dum_" + side: 8 * UNIT, "c_fd_" + side: 16 * UNIT, "c_fb_" + side: 19 * UNIT,
            "c_left_" + side: 0.0, "c_fine_" + side: 0.0,
            "sw_k0_" + side: 0.0, "sw_k1_" + side: 1.0, "sw_k2_" + side: 0.0, "sw_k3_" + side: 0.0,
            "top_k0_" + side: 0.0, "top_k1_" + side: 1.0, "top_k2_" + side: 0.0, "top_k3_" + side: 0.0,
        })
    values.update({
        "vref": 1.0, "vcm": 0.5, "temp_k": 300.15, "sw_fin": 2.5e6,
        "amp_gain": 8.0, "amp_gain3": 0.0, "amp_offset_v": 0.0, "amp_settle": 0.0,
        "cmp_offset_v": 0.0, "cmp_noise_v": 0.25e-3,
        "noise_sample_v": 83e-6, "noise_split_v": 58e-6, "noise_amp_v": 70e-6, "noise_reset_v": 50e-6,
        "memory": 0.0,
    })
    return values


def write_parameters(path, values):
    lines = ["# plan's array", ""] + ["%s %.9e  # test value" % item for item in values.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def ramp_levels(full_scale):
    return [(code - 512) * full_scale / 1024 for code in RAMP_CODES]


def ideal_codes():
    return [math.floor(code) for code in RAMP_CODES]


@pytest.fixture(scope="module")
def workdir(tmp_path_factory):
    path = tmp_path_factory.mktemp("model")
    model_run.build(path)
    return path


@pytest.fixture(scope="module")
def plan_file(tmp_path_factory):
    return write_parameters(tmp_path_factory.mktemp("params") / "plan.txt", plan_parameters())


# codes file

def test_missing_codes_file_raises(tmp_path):
    with pytest.raises(model_run.ModelRunError):
        model_run.read_codes(tmp_path / "codes.txt", 1)


@pytest.mark.parametrize("text", [
    "0.1 512 0.1\n0.2 513\n",
    "0.1 512 0.1\n0.2 5x3 0.2\n",
    "0.1 512 0.1\n0.2 513 0.2 7\n",
    "0.1 512 0.1\n0.2 1024 0.2\n",
    "0.1 512 0.1\n0.2 513 nan\n",
    "0.1 512 0.1\n",
    "0.1 512 0.1\n0.2 513 0.2\n0.3 514 0.3\n",
])
def test_garbled_or_short_codes_file_raises(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(model_run.ModelRunError):
        model_run.read_codes(path, 2)


def test_codes_file_reads_back(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("-1.5e-01 400 -1.49e-01\n2.0e-01 660 1.98e-01\n")
    assert model_run.read_codes(path, 2) == ([-0.15, 0.2], [400, 660], [-0.149, 0.198])


def test_nyquist_cycles():
    assert model_run.nyquist_cycles(4096) == 2047
    assert model_run.nyquist_cycles(1000) == 499
    assert model_run.nyquist_cycles(30) == 13


# model

def test_nominal_full_scale_follows_the_array(workdir):
    assert NOMINAL_FULL_SCALE == pytest.approx(1.4105, abs=1e-4)
    assert model_run.full_scale(None, workdir) == pytest.approx(NOMINAL_FULL_SCALE, rel=1e-5)


def test_nominal_ramp_within_1_lsb(workdir):
    codes = model_run.run_ramp(None, ramp_levels(NOMINAL_FULL_SCALE), workdir, 1, False)
    assert max(abs(code - ideal) for code, ideal in zip(codes, ideal_codes())) <= 1


def test_plan_array_ramp_is_exact(workdir, plan_file):
    full_scale = 384 / 228
    codes = model_run.run_ramp(plan_file, ramp_levels(full_scale), workdir, 1, False)
    assert codes == ideal_codes()


def test_plan_array_sine_matches_the_ideal_quantiser(workdir, plan_file):
    result = model_run.run_fft(plan_file, workdir, 1, False)
    assert result["full_scale_v"] == pytest.approx(384 / 228, rel=1e-5)
    assert result["sndr_db"] == pytest.approx(60.96, abs=0.3)


def test_nominal_sine(workdir):
    # 57.85 dB without noise: the drawn fine node is 6 % too large for its top plate, so the
    # fine LSB is 0.94 of the coarse one and the codes carry a sawtooth of 0.5 LSB
    quiet = model_run.run_fft(None, workdir, 1, False)
    noisy = model_run.run_fft(None, workdir, 1, True)
    assert quiet["sndr_db"] == pytest.approx(57.85, abs=0.5)
    assert quiet["sndr_db"] - 1.0 < noisy["sndr_db"] < quiet["sndr_db"]
    assert len(noisy["codes"]) == 4096
    assert noisy["cpu_s"] < 10.0


def test_missing_parameter_is_fatal(workdir, tmp_path):
    values = plan_parameters()
    del values["amp_gain"]
    path = write_parameters(tmp_path / "short.txt", values)
    with pytest.raises(model_run.ModelRunError, match="amp_gain"):
        model_run.run_ramp(path, [0.0], workdir, 1, False)


# memory of the held top plate

MEMORY_LEVELS = [0.0, -0.6, 0.3, 0.3, 0.5, -0.2]


def test_held_top_plate_follows_the_input_without_memory(workdir, plan_file):
    _, tops = model_run.run_ramp_tops(plan_file, MEMORY_LEVELS, workdir, 1, False)
    assert tops == pytest.approx(MEMORY_LEVELS, abs=1e-12)


@pytest.mark.parametrize("memory", [2e-3, -1e-3])
def test_memory_keeps_its_fraction_of_the_previous_step(workdir, tmp_path, memory):
    values = plan_parameters()
    values["memory"] = memory
    path = write_parameters(tmp_path / "memory.txt", values)
    _, tops = model_run.run_ramp_tops(path, MEMORY_LEVELS, workdir, 1, False)
    previous = [0.0] + MEMORY_LEVELS[:-1]
    expected = [now + memory * (before - now) for now, before in zip(MEMORY_LEVELS, previous)]
    assert tops == pytest.approx(expected, abs=1e-12)
    # the same level held twice keeps nothing the second time
    assert tops[3] == pytest.approx(0.3, abs=1e-12)
    assert tops[2] - tops[3] == pytest.approx(memory * -0.9, rel=1e-9)


def test_memory_shifts_the_code_by_its_share_of_the_step(workdir, tmp_path):
    # 2 % of a step of 600 LSB is 12 LSB, so the level after the far one reads 12 codes low
    lsb = 384 / 228 / 1024
    levels = [-300.0 * lsb, 300.5 * lsb, 300.5 * lsb]
    values = plan_parameters()
    quiet = model_run.run_ramp(write_parameters(tmp_path / "none.txt", values), levels, workdir, 1, False)
    values["memory"] = 0.02
    remembering = model_run.run_ramp(write_parameters(tmp_path / "some.txt", values), levels, workdir, 1, False)
    assert quiet[1:] == [812, 812]
    assert remembering[1] == quiet[1] - 12
    assert remembering[2] == quiet[2]


def test_printed_plate_is_the_raw_fit_and_conversion_the_equivalent(workdir, tmp_path):
    # a raw plate 1 % above the input and 2 mV up on the p side, while the codes follow
    # the equivalent sample alone
    values = plan_parameters()
    values.update({"top_k1_p": 1.01, "top_k1_n": 1.01, "top_k0_p": 2e-3})
    path = write_parameters(tmp_path / "raw.txt", values)
    levels = [0.1, -0.3, 0.45]
    codes, tops = model_run.run_ramp_tops(path, levels, workdir, 1, False)
    assert tops == pytest.approx([1.01 * level + 2e-3 for level in levels], abs=1e-12)
    plain = model_run.run_ramp(write_parameters(tmp_path / "plain.txt", plan_parameters()), levels,
                               workdir, 1, False)
    assert codes == plain
