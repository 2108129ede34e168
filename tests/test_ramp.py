import math
from pathlib import Path

import numpy as np
import pytest

from measure import ramp

DECK = Path(__file__).resolve().parents[1] / "tb" / "ramp.sp"


def deck_levels():
    return ramp.read_levels(DECK.read_text())


def ideal_codes(levels):
    return [math.floor(level) for level in levels]


def log_text(codes, power=(1e-3, 2e-4, -5e-5)):
    lines = ["ramp_code %d %d" % (k, code) for k, code in enumerate(codes)]
    lines.append("ramp_power_w %g %g %g" % tuple(power))
    return "\n".join(lines) + "\n"


def test_deck_levels_follow_the_plan():
    levels = deck_levels()
    assert len(levels) == 17
    measured = np.sort(levels[3:])
    assert np.allclose(measured[:4], [51.125, 51.375, 51.625, 51.875])
    assert np.allclose(measured[-4:], [972.125, 972.375, 972.625, 972.875])
    inner = measured[4:-4]
    assert np.allclose(inner % 1.0, 0.5)
    near_boundary = [level for level in inner if abs(level - 16 * round(level / 16)) <= 2]
    assert len(near_boundary) >= 3


def test_ideal_converter_scores_only_end_quantisation():
    levels = deck_levels()
    _, errors = ramp.endpoint_errors(levels, ideal_codes(levels))
    assert np.max(np.abs(errors)) == pytest.approx(0.375)


def test_gain_and_offset_are_fitted_out():
    levels = deck_levels()
    codes = [math.floor(1.01 * level + 3.0) for level in levels]
    _, errors = ramp.endpoint_errors(levels, codes)
    assert np.max(np.abs(errors)) < 0.6


def test_a_step_of_three_codes_reads_plus_three():
    levels = deck_levels()
    codes = ideal_codes(levels)
    index = int(np.where(levels == 512.5)[0][0])
    codes[index] += 3
    measured, errors = ramp.endpoint_errors(levels, codes)
    assert errors[list(measured).index(index)] == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_is_the_largest_magnitude_in_either_order(first, second, tmp_path, capsys):
    levels = deck_levels()
    codes = ideal_codes(levels)
    codes[int(np.where(levels == 255.5)[0][0])] += first
    codes[int(np.where(levels == 650.5)[0][0])] += second
    log = tmp_path / "run.log"
    log.write_text(log_text(codes))
    assert ramp.main(["--deck", str(DECK), "--log", str(log)]) == 0
    assert "code_error_lsb = 3.000" in capsys.readouterr().out


def test_power_counts_absorbed_power():
    assert ramp.power_mw([4e-4, 1e-4, -2e-4]) == pytest.approx(0.7, abs=1e-9)
    assert ramp.power_mw([4e-4, -1e-4, 2e-4]) == pytest.approx(0.7, abs=1e-9)
    assert ramp.power_mw([2e-4, 1e-3, 0.0]) == pytest.approx(1.2, abs=1e-9)


def test_absorbed_power_reaches_the_printed_figure(tmp_path, capsys):
    levels = deck_levels()
    log = tmp_path / "run.log"
    log.write_text(log_text(ideal_codes(levels), power=(4e-4, 1e-4, -2e-4)))
    assert ramp.main(["--deck", str(DECK), "--log", str(log)]) == 0
    assert "power_mw = 0.7000" in capsys.readouterr().out


def test_garbled_line_fails():
    with pytest.raises(ramp.RampError):
        ramp.read_log("ramp_code 3 abc\n")


def test_missing_code_fails(tmp_path):
    levels = deck_levels()
    codes = ideal_codes(levels)
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log_text(codes).splitlines() if not line.startswith("ramp_code 7 ")))
    assert ramp.main(["--deck", str(DECK), "--log", str(log)]) == 1


def test_missing_power_fails(tmp_path):
    levels = deck_levels()
    log = tmp_path / "run.log"
    log.write_text("\n".join(line for line in log_text(ideal_codes(levels)).splitlines() if "power" not in line))
    assert ramp.main(["--deck", str(DECK), "--log", str(log)]) == 1


def test_missing_log_fails(tmp_path):
    assert ramp.main(["--deck", str(DECK), "--log", str(tmp_path / "absent.log")]) == 1


def test_deck_without_levels_fails():
    with pytest.raises(ramp.RampError):
        ramp.read_levels("title\n.param lsb = 1\n")
