import math
import stat
from pathlib import Path

import numpy as np
import pytest

from measure import ramp

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tb" / "ramp.sp"
LSB = 1.37 / 1024


def deck_levels():
    return ramp.read_levels(DECK.read_text())


def ideal_codes(levels):
    return [math.floor(level) for level in levels]


def log_text(codes, power=(1e-3, 2e-4, -5e-5), tops=None):
    lines = ["ramp_code %d %d" % (k, code) for k, code in enumerate(codes)]
    tops = [0.0] * len(codes) if tops is None else tops
    lines += ["ramp_top %d %.9g %.9g" % (k, 86.55e-9 + 200e-9 * k, top) for k, top in enumerate(tops)]
    lines.append("ramp_power_w %g %g %g" % tuple(power))
    return "\n".join(lines) + "\n"


def index_of(levels, level):
    return int(np.where(np.isclose(levels, level))[0][0])


# deck

def test_deck_levels_follow_the_plan():
    levels = deck_levels()
    assert len(levels) == ramp.RAMP_CONVERSIONS + 4
    measured = np.sort(levels[ramp.SETTLING_CONVERSIONS:ramp.RAMP_CONVERSIONS])
    assert np.allclose(measured[:4], [51.125, 51.375, 51.625, 51.875])
    assert np.allclose(measured[-4:], [972.125, 972.375, 972.625, 972.875])
    inner = measured[4:-4]
    assert len(inner) == 6
    assert np.allclose(inner % 1.0, 0.5)
    near_boundary = [level for level in inner if abs(level - 16 * round(level / 16)) <= 2]
    assert len(near_boundary) >= 3


def test_off_centre_levels_sit_away_from_their_centres_on_both_sides_of_mid_scale():
    off_centre = deck_levels()[ramp.RAMP_CONVERSIONS:]
    from_centre = off_centre - (np.floor(off_centre) + 0.5)
    assert sorted(np.round(from_centre, 6)) == [-0.45, -0.3, 0.1, 0.4]
    assert np.sum(off_centre < 512) == 2 and np.sum(off_centre > 512) == 2


def test_deck_runs_with_klu_and_reads_every_conversion():
    text = DECK.read_text()
    assert ".option method=gear reltol=3e-3 klu" in text
    assert "while k < %d" % len(deck_levels()) in text


def test_deck_without_levels_fails():
    with pytest.raises(ramp.RampError):
        ramp.read_levels("title\n.param lsb = 1\n")


def test_deck_without_off_centre_levels_fails():
    text = "".join(".param level%d = %g\n" % (k, 100 + k) for k in range(ramp.RAMP_CONVERSIONS))
    with pytest.raises(ramp.RampError, match="off-centre"):
        ramp.read_levels(text)


def test_ramp_deck_is_flattened_with_header_and_netlist_first():
    text = ramp.ramp_deck(ROOT, "/h/header.spice", "/n/cells.spice")
    lines = text.splitlines()
    assert lines[1:3] == [".include /h/header.spice", ".include /n/cells.spice"]
    assert ".subckt sar_adc" in text and "xcmp fine_p fine_n" in text and "$ROOT" not in text
    assert str(ROOT / "build/rtl/sar_ctrl.vvp") in text


def test_flatten_finds_an_include_beside_its_file(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "deck.sp").write_text("title\n.include sub/top.spice\n")
    (tmp_path / "sub" / "top.spice").write_text(".include part.spice\n")
    (tmp_path / "sub" / "part.spice").write_text("r1 a b 1k\n")
    assert ramp.flatten(tmp_path / "deck.sp", tmp_path) == ["title", "r1 a b 1k"]


def test_flatten_fails_on_a_missing_include(tmp_path):
    (tmp_path / "deck.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(OSError):
        ramp.flatten(tmp_path / "deck.sp", tmp_path)


# endpoint fit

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
    index = index_of(levels, 512.5)
    codes[index] += 3
    measured, errors = ramp.endpoint_errors(levels, codes)
    assert errors[list(measured).index(index)] == pytest.approx(3.0)


def test_off_centre_levels_stay_out_of_the_fit():
    levels = deck_levels()
    codes = ideal_codes(levels)
    for index in range(ramp.RAMP_CONVERSIONS, len(levels)):
        codes[index] += 40
    measured, errors = ramp.endpoint_errors(levels, codes)
    assert list(measured) == list(range(ramp.SETTLING_CONVERSIONS, ramp.RAMP_CONVERSIONS))
    assert np.max(np.abs(errors)) == pytest.approx(0.375)


def test_power_counts_absorbed_power():
    assert ramp.power_mw([4e-4, 1e-4, -2e-4]) == pytest.approx(0.7, abs=1e-9)
    assert ramp.power_mw([4e-4, -1e-4, 2e-4]) == pytest.approx(0.7, abs=1e-9)
    assert ramp.power_mw([2e-4, 1e-3, 0.0]) == pytest.approx(1.2, abs=1e-9)


# model against transistors

def report(codes, model_codes, tops=None, model_tops=None, power=(4e-4, 1e-4, -2e-4)):
    levels = deck_levels()
    tops = (levels - 512) * LSB if tops is None else np.asarray(tops)
    model_tops = tops if model_tops is None else np.asarray(model_tops)
    return ramp.report(levels, (np.array(codes), tops), (np.array(model_codes), model_tops),
                       power, LSB)


def test_equal_codes_and_plates_read_zero():
    codes = ideal_codes(deck_levels())
    lines, figures = report(codes, codes)
    assert figures["code_diff_lsb"] == "0" and figures["code_diff_off_centre_lsb"] == "0"
    assert figures["top_diff_lsb"] == "0.000"
    assert figures["code_error_lsb"] == "0.375"
    assert figures["power_mw"] == "0.7000"
    assert sum("ramp conversion" in line for line in lines) == len(codes)


@pytest.mark.parametrize("first, second", [(2, -3), (-3, 2)])
def test_worst_code_difference_in_either_order(first, second):
    levels = deck_levels()
    codes = ideal_codes(levels)
    model = list(codes)
    model[index_of(levels, 255.5)] += first
    model[index_of(levels, 650.5)] += second
    _, figures = report(codes, model)
    assert figures["code_diff_lsb"] == "3"
    assert figures["code_diff_level_lsb"] == ("650.500" if second == -3 else "255.500")
    assert figures["code_diff_off_centre_lsb"] == "0"


def test_settling_conversions_are_not_compared():
    codes = ideal_codes(deck_levels())
    model = list(codes)
    for index in range(ramp.SETTLING_CONVERSIONS):
        model[index] += 50
    _, figures = report(codes, model)
    assert figures["code_diff_lsb"] == "0" and figures["top_diff_lsb"] == "0.000"


@pytest.mark.parametrize("first, second", [(1, -2), (-2, 1)])
def test_off_centre_difference_has_its_own_figure(first, second):
    levels = deck_levels()
    codes = ideal_codes(levels)
    model = list(codes)
    model[index_of(levels, 200.6)] += first
    model[index_of(levels, 850.05)] += second
    _, figures = report(codes, model)
    assert figures["code_diff_off_centre_lsb"] == "2"
    assert figures["code_diff_off_centre_level_lsb"] == ("850.050" if second == -2 else "200.600")
    assert figures["code_diff_lsb"] == "0"
    assert figures["code_error_lsb"] == "0.375"


@pytest.mark.parametrize("first, second", [(0.3, -0.7), (-0.7, 0.3)])
def test_top_plate_difference_in_lsb_in_either_order(first, second):
    levels = deck_levels()
    tops = (levels - 512) * LSB
    model_tops = tops.copy()
    model_tops[index_of(levels, 400.5)] += first * LSB
    model_tops[index_of(levels, 380.9)] += second * LSB
    _, figures = report(ideal_codes(levels), ideal_codes(levels), tops, model_tops)
    assert figures["top_diff_lsb"] == "0.700"
    assert figures["top_diff_level_lsb"] == ("380.900" if second == -0.7 else "400.500")


def test_unequal_counts_fail():
    with pytest.raises(ramp.RampError):
        ramp.largest_difference([1, 2, 3], [1, 2], [0])


# log

def test_log_reads_back():
    levels = deck_levels()
    codes = ideal_codes(levels)
    tops = list((levels - 512) * LSB)
    read_codes, power, read_tops = ramp.read_log(log_text(codes, tops=tops))
    assert ramp.complete(read_codes, len(levels), "codes") == codes
    assert power == pytest.approx([1e-3, 2e-4, -5e-5])
    assert ramp.held_tops(read_tops, len(levels)) == pytest.approx(tops)


@pytest.mark.parametrize("line", ["ramp_code 3 abc", "ramp_top 3 1e-7", "ramp_power_w 1 2"])
def test_garbled_line_fails(line):
    with pytest.raises(ramp.RampError):
        ramp.read_log(line + "\n")


@pytest.mark.parametrize("line", [
    "Error: measure  t_valid  when(WHEN) : out of interval",
    "meas tran t_samp when v(samp)=0.6 fall=21 failed!",
    "doAnalyses: TRAN:  Timestep too small; time = 1.2e-06",
])
def test_simulation_problem_fails(line):
    with pytest.raises(ramp.RampError, match="ngspice"):
        ramp.read_log(log_text([0, 1]) + line + "\n")


def test_missing_code_fails():
    codes, _, _ = ramp.read_log(log_text([5, 6, 7]).replace("ramp_code 1 6\n", ""))
    with pytest.raises(ramp.RampError, match="codes"):
        ramp.complete(codes, 3, "codes")


def test_stale_top_plate_read_fails():
    tops = {0: (86.55e-9, 0.1), 1: (286.55e-9, 0.2), 2: (286.55e-9, 0.2)}
    with pytest.raises(ramp.RampError, match="one a conversion"):
        ramp.held_tops(tops, 3)


def fake_ngspice(tmp_path, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(folder)


@pytest.mark.parametrize("script", ["exit 1\n", "exit 0\n"])
def test_failed_or_silent_transistor_ramp_fails(tmp_path, monkeypatch, script):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, script) + ":/usr/bin:/bin")
    monkeypatch.setenv("SIGNOFF_HEADER", "/h/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n/cells.spice")
    process = ramp.start_transistor_ramp(ROOT, tmp_path)
    with pytest.raises(ramp.RampError):
        ramp.finish_transistor_ramp(process, ROOT, tmp_path)


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert ramp.main([]) == 1
