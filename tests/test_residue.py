import numpy as np
import pytest

from measure import residue

LSB = 1.370 / 1024
SETTLED_CM = [30e-3, 9e-3, 2e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3]


def log_text(gain=8.0, early_gain=None, common_mode=None, offset=2e-3, positions=None):
    """A bench log whose conversions on level 300.5 sit at the given input positions."""
    early_gain = gain if early_gain is None else early_gain
    common_mode = common_mode or SETTLED_CM
    positions = positions or {}
    lines = ["residue_lsb %.9g" % LSB]
    for k, cm in enumerate(common_mode):
        left = (-5.5 + 4 * (k - 4)) * 1.5625e-3
        fine = gain * left + offset
        early = early_gain * left + offset
        lines.append("residue_sample %d %.9g %.9g %.9g %.9g" % (k, left, fine, early, cm))
        if k != residue.INTERRUPTED:
            position = positions.get(k, 300.5)
            code = int(np.floor(position))
            fraction = position - code
            last = 8 * LSB * (fraction - (1 - (code & 1)))
            lines.append("residue_code %d %d %.9g" % (k, code, last))
    return "\n".join(lines) + "\n"


def run(tmp_path, text, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    status = residue.main(["--log", str(log)])
    return status, capsys.readouterr().out


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError("%s not printed" % name)


def test_gain_of_eight_with_offset(tmp_path, capsys):
    status, out = run(tmp_path, log_text(), capsys)
    assert status == 0
    assert figure(out, "gain") == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("gain", [-8.0, 4.0, 16.0])
def test_sign_and_factor_of_two_show(tmp_path, capsys, gain):
    status, out = run(tmp_path, log_text(gain=gain), capsys)
    assert status == 0
    assert figure(out, "gain") == pytest.approx(gain, abs=1e-3)


def test_settling_against_five_ns_earlier(tmp_path, capsys):
    status, out = run(tmp_path, log_text(gain=8.0, early_gain=7.9), capsys)
    assert figure(out, "settling_pct") == pytest.approx(1.25, abs=1e-3)


@pytest.mark.parametrize("common_mode, expected", [
    ([30e-3, 9e-3, 2e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3], 2),
    ([2e-3, 9e-3, 30e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3], 3),
    ([1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, -6e-3], 8),
])
def test_startup_counts_the_last_conversion_outside(tmp_path, capsys, common_mode, expected):
    status, out = run(tmp_path, log_text(common_mode=common_mode + [1e-3] * 5), capsys)
    assert figure(out, "cmfb_startup_conversions") == expected


def test_settled_output_common_mode_is_the_largest_magnitude(tmp_path, capsys):
    common_mode = list(SETTLED_CM)
    common_mode[5], common_mode[6] = -4.5e-3, 3e-3
    _, out = run(tmp_path, log_text(common_mode=common_mode), capsys)
    assert figure(out, "output_cm_mv") == pytest.approx(4.5)


def test_input_position_from_code_and_last_residue():
    assert residue.input_position(300, -4 * LSB, LSB) == pytest.approx(300.5)
    assert residue.input_position(301, 2 * LSB, LSB) == pytest.approx(301.25)
    assert residue.input_position(300, -6 * LSB, LSB) == pytest.approx(300.25)


def test_settled_converter_loses_nothing(tmp_path, capsys):
    common_mode = [1e-3] * 13
    _, out = run(tmp_path, log_text(common_mode=common_mode), capsys)
    assert figure(out, "conversions_lost_power_up") == 0
    assert figure(out, "conversions_lost_reset") == 0


@pytest.mark.parametrize("positions, power_up, reset", [
    ({0: 403.0, 1: 300.9}, 2, 0),
    ({1: 300.9, 0: 300.5}, 2, 0),
    ({0: 300.5, 1: 300.5, 2: 300.1}, 3, 0),
    ({9: 290.0, 10: 300.8}, 0, 2),
    ({9: 300.6, 10: 300.7}, 0, 0),
])
def test_lost_conversions_count_the_last_one_off(tmp_path, capsys, positions, power_up, reset):
    common_mode = [1e-3] * 13
    _, out = run(tmp_path, log_text(common_mode=common_mode, positions=positions), capsys)
    assert figure(out, "conversions_lost_power_up") == power_up
    assert figure(out, "conversions_lost_reset") == reset


def test_common_mode_outside_the_window_loses_the_conversion(tmp_path, capsys):
    common_mode = [1e-3] * 13
    common_mode[10] = -7e-3
    _, out = run(tmp_path, log_text(common_mode=common_mode), capsys)
    assert figure(out, "conversions_lost_reset") == 2
    assert figure(out, "conversions_lost_power_up") == 0


def test_missing_log_fails(tmp_path, capsys):
    assert residue.main(["--log", str(tmp_path / "absent.log")]) != 0


def test_garbled_line_fails(tmp_path, capsys):
    text = log_text().replace("residue_sample 3", "residue_sample 3 x")
    status, _ = run(tmp_path, text, capsys)
    assert status != 0


@pytest.mark.parametrize("prefix", ["residue_sample 5", "residue_code 10 ", "residue_lsb"])
def test_missing_line_fails(tmp_path, capsys, prefix):
    text = "".join(line + "\n" for line in log_text().splitlines() if not line.startswith(prefix))
    status, _ = run(tmp_path, text, capsys)
    assert status != 0
