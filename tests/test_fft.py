import numpy as np
import pytest

from measure import fft

POINTS = 4096
CYCLES = 2047


def sine(cycles=CYCLES, points=POINTS, phase=0.0):
    return np.sin(2 * np.pi * cycles * np.arange(points) / points + phase)


def quantised(amplitude_lsb, phase=0.0):
    return np.clip(np.floor(512 + amplitude_lsb * sine(phase=phase)), 0, 1023)


@pytest.mark.parametrize("phase", [0.0, 0.3])
def test_ideal_10_bit_quantiser_reads_61_96_db(phase):
    result = fft.figures(quantised(511.999, phase))
    assert result["sndr_db"] == pytest.approx(61.96, abs=0.3)
    assert result["enob"] == pytest.approx(10.0, abs=0.05)
    assert result["signal_bin"] == CYCLES


def test_minus_1_dbfs_costs_1_db():
    result = fft.figures(quantised(512 * 10 ** (-1 / 20)))
    assert result["sndr_db"] == pytest.approx(60.96, abs=0.3)


def test_third_harmonic_at_minus_70_dbc():
    third = 10 ** (-70 / 20)
    record = 0.7 * (sine() + third * sine(3 * CYCLES % POINTS)) + 0.2
    result = fft.figures(record)
    assert result["sfdr_db"] == pytest.approx(70.0, abs=0.1)
    assert result["thd_db"] == pytest.approx(-70.0, abs=0.1)
    assert result["sndr_db"] == pytest.approx(70.0, abs=0.1)


def test_harmonics_fold_into_the_first_zone():
    assert fft.harmonic_bins(CYCLES, POINTS, 5) == [2, 2045, 4, 2043]


def test_a_spur_at_nyquist_counts_once():
    spur = 1e-3
    record = sine() + spur * (-1.0) ** np.arange(POINTS)
    assert fft.sfdr_db(record) == pytest.approx(10 * np.log10(0.5 / spur**2), abs=0.01)


@pytest.mark.parametrize("first, second", [(-60.0, -66.0), (-66.0, -60.0)])
def test_sfdr_takes_the_larger_spur(first, second):
    record = sine() + 10 ** (first / 20) * sine(101) + 10 ** (second / 20) * sine(733)
    assert fft.sfdr_db(record) == pytest.approx(60.0, abs=0.01)


def test_signal_bin_comes_from_the_record():
    assert fft.figures(512 + 300 * sine(1021))["signal_bin"] == 1021


def test_enob_formula():
    assert fft.enob(61.96) == pytest.approx(10.0, abs=1e-3)
    assert fft.enob(57.0) == pytest.approx(9.176, abs=1e-3)


@pytest.mark.parametrize("record", [
    np.full(POINTS, 512.0),
    np.ones((64, 64)),
    np.arange(8.0),
    np.where(np.arange(POINTS) == 7, np.nan, 512 + 300 * sine()),
])
def test_unusable_records_raise(record):
    with pytest.raises(fft.FftError):
        fft.figures(record)
