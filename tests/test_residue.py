import numpy as np
import pytest

from measure import residue

LSB = 1.370 / 1024
SETTLED_CM = [30e-3, 9e-3, 2e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3, 1e-3]


def gain_log(gain=8.0, early_gain=None, common_mode=None, offset=2e-3):
    """A gain bench log: four warm-up conversions, then residues of -5.5 to +6.5 LSB."""
    early_gain = gain if early_gain is None else early_gain
    common_mode = common_mode or SETTLED_CM[:8]
    lines = []
    for k, cm in enumerate(common_mode):
        left = (-5.5 + 4 * (k - 4)) * 1.5625e-3
        lines.append("residue_sample %d %.9g %.9g %.9g %.9g"
                     % (k, left, gain * left + offset, early_gain * left + offset, cm))
    return "\n".join(lines) + "\n"


def startup_log(common_mode=None, positions=None):
    """A start-up bench log whose conversions sit at the given input positions, else at 300.5."""
    common_mode = common_mode or SETTLED_CM
    positions = positions or {}
    lines = ["residue_lsb %.9g" % LSB]
    for k, cm in enumerate(common_mode):
        lines.append("residue_sample %d %.9g %.9g %.9g %.9g" % (k, -0.3, 0.01, 0.01, cm))
        if k != residue.STARTUP_BENCH.interrupted:
            position = positions.get(k, 300.5)
            code = int(np.floor(position))
            last = 8 * LSB * ((position - code) - (1 - (code & 1)))
            lines.append("residue_code %d %d %.9g" % (k, code, last))
    return "\n".join(lines) + "\n"


def run(tmp_path, bench, text, capsys):
    log = tmp_path / "run.log"
    log.write_text(text)
    status = residue.main([bench, "--log", str(log)])
    return status, capsys.readouterr().out


def figure(out, name):
    for line in out.splitlines():
        if line.startswith(name + " = "):
            return float(line.split("=")[1])
    raise AssertionError("%s not printed" % name)


# gain bench

def test_gain_of_eight_with_offset(tmp_path, capsys):
    status, out = run(tmp_path, "gain", gain_log(), capsys)
    assert status == 0
    assert figure(out, "gain") == pytest.approx(8.0, abs=1e-3)


@pytest.mark.parametrize("gain", [-8.0, 4.0, 16.0])
def test_sign_and_factor_of_two_show(tmp_path, capsys, gain):
    status, out = run(tmp_path, "gain", gain_log(gain=gain), capsys)
    assert status == 0
    assert figure(out, "gain") == pytest.approx(gain, abs=1e-3)


def test_settling_against_five_ns_earlier(tmp_path, capsys):
    _, out = run(tmp_path, "gain", gain_log(gain=8.0, early_gain=7.9), capsys)
    assert figure(out, "settling_pct") == pytest.approx(1.25, abs=1e-3)


@pytest.mark.parametrize("first, second", [(-4.5e-3, 3e-3), (3e-3, -4.5e-3)])
def test_output_common_mode_is_the_largest_magnitude(tmp_path, capsys, first, second):
    common_mode = list(SETTLED_CM[:8])
    common_mode[5], common_mode[6] = first, second
    _, out = run(tmp_path, "gain", gain_log(common_mode=common_mode), capsys)
    assert figure(out, "output_cm_mv") == pytest.approx(4.5)


def test_gain_bench_needs_no_codes(tmp_path, capsys):
    status, out = run(tmp_path, "gain", gain_log(), capsys)
    assert status == 0
    assert "conversions_lost_reset" not in out


def test_gain_bench_with_a_missing_frame_fails(tmp_path, capsys):
    text = "".join(line + "\n" for line in gain_log().splitlines()
                   if not line.startswith("residue_sample 7"))
    status, _ = run(tmp_path, "gain", text, capsys)
    assert status != 0


def test_flat_residues_fail(tmp_path, capsys):
    lines = ["residue_sample %d -0.001 0.002 0.002 0.001" % k for k in range(8)]
    status, _ = run(tmp_path, "gain", "\n".join(lines) + "\n", capsys)
    assert status != 0


# start-up bench

@pytest.mark.parametrize("common_mode, expected", [
    ([30e-3, 9e-3, 2e-3, 1e-3, 1e-3], 2),
    ([2e-3, 9e-3, 30e-3, 1e-3, 1e-3], 3),
    ([1e-3, 1e-3, 1e-3, 1e-3, -6e-3], 5),
])
def test_startup_counts_the_last_conversion_outside(tmp_path, capsys, common_mode, expected):
    status, out = run(tmp_path, "startup", startup_log(common_mode=common_mode + [1e-3] * 5), capsys)
    assert status == 0
    assert figure(out, "cmfb_startup_conversions") == expected


def test_startup_ignores_the_conversions_after_the_reset(tmp_path, capsys):
    common_mode = [1e-3] * 5 + [-200e-3, 40e-3, 1e-3, 1e-3, 1e-3]
    _, out = run(tmp_path, "startup", startup_log(common_mode=common_mode), capsys)
    assert figure(out, "cmfb_startup_conversions") == 0
    assert figure(out, "conversions_lost_reset") == 1


def test_input_position_from_code_and_last_residue():
    assert residue.input_position(300, -4 * LSB, LSB) == pytest.approx(300.5)
    assert residue.input_position(301, 2 * LSB, LSB) == pytest.approx(301.25)
    assert residue.input_position(300, -6 * LSB, LSB) == pytest.approx(300.25)


def test_settled_converter_loses_nothing(tmp_path, capsys):
    _, out = run(tmp_path, "startup", startup_log(common_mode=[1e-3] * 10), capsys)
    assert figure(out, "conversions_lost_power_up") == 0
    assert figure(out, "conversions_lost_reset") == 0


@pytest.mark.parametrize("positions, power_up, reset", [
    ({0: 403.0, 1: 300.9}, 2, 0),
    ({1: 300.9, 0: 300.5}, 2, 0),
    ({0: 300.5, 1: 300.5, 2: 300.1}, 3, 0),
    ({6: 290.0, 7: 300.8}, 0, 2),
    ({6: 300.6, 7: 300.7}, 0, 0),
    ({4: 606.4}, 0, 0),
])
def test_lost_conversions_count_the_last_one_off(tmp_path, capsys, positions, power_up, reset):
    _, out = run(tmp_path, "startup", startup_log(common_mode=[1e-3] * 10, positions=positions), capsys)
    assert figure(out, "conversions_lost_power_up") == power_up
    assert figure(out, "conversions_lost_reset") == reset


def test_common_mode_outside_the_window_loses_the_conversion(tmp_path, capsys):
    common_mode = [1e-3] * 10
    common_mode[7] = -7e-3
    _, out = run(tmp_path, "startup", startup_log(common_mode=common_mode), capsys)
    assert figure(out, "conversions_lost_reset") == 2
    assert figure(out, "conversions_lost_power_up") == 0


# missing or garbled input

@pytest.mark.parametrize("bench", ["gain", "startup"])
def test_missing_log_fails(tmp_path, capsys, bench):
    assert residue.main([bench, "--log", str(tmp_path / "absent.log")]) != 0


@pytest.mark.parametrize("bench, text", [("gain", gain_log()), ("startup", startup_log())])
def test_garbled_line_fails(tmp_path, capsys, bench, text):
    status, _ = run(tmp_path, bench, text.replace("residue_sample 3", "residue_sample 3 x"), capsys)
    assert status != 0


@pytest.mark.parametrize("prefix", ["residue_sample 5", "residue_code 7 ", "residue_code 4 ", "residue_lsb"])
def test_missing_line_fails(tmp_path, capsys, prefix):
    text = "".join(line + "\n" for line in startup_log().splitlines() if not line.startswith(prefix))
    status, _ = run(tmp_path, "startup", text, capsys)
    assert status != 0


def test_startup_log_read_as_a_gain_log_fails(tmp_path, capsys):
    status, _ = run(tmp_path, "gain", startup_log(), capsys)
    assert status != 0


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(SystemExit):
        residue.main(["ramp", "--log", str(tmp_path / "run.log")])
