import numpy as np
import pytest

from measure import linearity

FULL_SCALE = 1.370
LSB = FULL_SCALE / 1024


def quantise(levels, edges=None):
    """Codes of an ideal quantiser, or of one with the given transition levels (V)."""
    if edges is None:
        codes = np.floor(levels / LSB + 512)
    else:
        codes = np.searchsorted(edges, levels, side="right")
    return np.clip(codes, 0, 1023).astype(int)


def ideal_edges():
    return (np.arange(1, 1024) - 512) * LSB


# ideal quantiser

def test_ramp_fills_every_code_evenly():
    levels = linearity.ramp_levels(FULL_SCALE, hits=40)
    counts = linearity.histogram(quantise(levels))
    assert np.all(counts[1:-1] == 40)
    assert counts[0] == counts[-1] == 40 * (linearity.OVERRANGE_CODES + 1)


def test_ideal_quantiser_has_no_dnl_or_inl():
    result = linearity.figures(linearity.histogram(quantise(linearity.ramp_levels(FULL_SCALE))))
    assert result["missing_codes"] == 0
    assert abs(result["dnl_min_lsb"]) < 1e-9 and abs(result["dnl_max_lsb"]) < 1e-9
    assert result["inl_max_lsb"] < 1e-9
    assert result["hits_per_code"] == pytest.approx(linearity.HITS_PER_CODE)


def test_gain_error_alone_leaves_no_dnl():
    # a full scale 1 % narrow shrinks every code alike, and the endpoint fit removes it
    edges = ideal_edges() * 0.99
    result = linearity.figures(linearity.histogram(quantise(linearity.ramp_levels(FULL_SCALE, hits=64), edges)))
    assert result["dnl_max_lsb"] < 0.05 and result["dnl_min_lsb"] > -0.05
    assert result["inl_max_lsb"] < 0.05


# one missing code

def test_missing_code_reads_minus_one_and_is_counted():
    edges = ideal_edges()
    edges[500] = edges[499]          # code 500 has no width, so 501 starts where it would
    levels = linearity.ramp_levels(FULL_SCALE, hits=64)
    result = linearity.figures(linearity.histogram(quantise(levels, edges)))
    assert result["missing_codes"] == 1
    assert result["dnl"][500] == pytest.approx(-1.0, abs=0.01)
    assert result["dnl_min_lsb"] == pytest.approx(-1.0, abs=0.01)
    assert result["dnl"][501] == pytest.approx(1.0, abs=0.03)


# one wide code

def test_wide_code_reads_its_extra_width():
    edges = ideal_edges()
    edges[300] += 0.5 * LSB          # code 300 ends half an LSB late, so 301 is that much narrower
    levels = linearity.ramp_levels(FULL_SCALE, hits=64)
    result = linearity.figures(linearity.histogram(quantise(levels, edges)))
    assert result["dnl"][300] == pytest.approx(0.5, abs=0.03)
    assert result["dnl"][301] == pytest.approx(-0.5, abs=0.03)
    assert result["dnl_max_lsb"] == pytest.approx(0.5, abs=0.03)
    assert result["dnl_min_lsb"] == pytest.approx(-0.5, abs=0.03)
    assert result["missing_codes"] == 0
    # the transition into code 301 sits half an LSB late
    assert result["inl"][301] == pytest.approx(0.5, abs=0.03)
    assert result["inl_max_lsb"] == pytest.approx(0.5, abs=0.03)


# worst of unequal values, in both orders

@pytest.mark.parametrize("first, second", [(0.3, -0.6), (-0.6, 0.3), (0.6, -0.3), (-0.3, 0.6)])
def test_inl_takes_the_larger_excursion_in_either_order(first, second):
    edges = ideal_edges()
    edges[200:400] += first * LSB
    edges[600:800] += second * LSB
    levels = linearity.ramp_levels(FULL_SCALE, hits=64)
    result = linearity.figures(linearity.histogram(quantise(levels, edges)))
    expected = max(abs(first), abs(second))
    assert result["inl_max_lsb"] == pytest.approx(expected, abs=0.03)


@pytest.mark.parametrize("wide, narrow", [(100, 700), (700, 100)])
def test_dnl_extremes_in_either_order(wide, narrow):
    edges = ideal_edges()
    edges[wide] += 0.4 * LSB         # code `wide` gains 0.4 LSB from the next one
    edges[narrow] -= 0.7 * LSB       # code `narrow` gives 0.7 LSB to the next one
    levels = linearity.ramp_levels(FULL_SCALE, hits=64)
    result = linearity.figures(linearity.histogram(quantise(levels, edges)))
    assert result["dnl_max_lsb"] == pytest.approx(0.7, abs=0.03)
    assert result["dnl_min_lsb"] == pytest.approx(-0.7, abs=0.03)
    assert result["dnl"][wide] == pytest.approx(0.4, abs=0.03)


# bad inputs fail

def test_codes_out_of_range_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([0, 5, 1024])
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([-1, 5])


def test_no_codes_or_broken_codes_fail():
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([])
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([1.5, 2.0])
    with pytest.raises(linearity.LinearityError):
        linearity.histogram([np.nan, 2.0])


def test_too_few_hits_fail():
    levels = linearity.ramp_levels(FULL_SCALE, hits=4)
    with pytest.raises(linearity.LinearityError):
        linearity.figures(linearity.histogram(quantise(levels)))


@pytest.mark.parametrize("end", [0, 1023])
def test_end_code_never_reached_is_missing(end):
    # a transfer that never reaches an end code, as with a large gain error, is a result
    levels = linearity.ramp_levels(FULL_SCALE, hits=64)
    codes = quantise(levels)
    result = linearity.figures(linearity.histogram(codes[codes != end]))
    assert result["missing_codes"] == 1
    assert result["dnl_min_lsb"] > -0.05


def test_table_round_trip_and_garbled_table(tmp_path):
    result = linearity.figures(linearity.histogram(quantise(linearity.ramp_levels(FULL_SCALE))))
    path = linearity.write_table(tmp_path / "table.txt", result)
    codes, dnl, inl = linearity.read_table(path)
    assert len(codes) == 1024 and np.nanmax(np.abs(dnl)) < 1e-4
    path.write_text("# header\n1 0.1\n")
    with pytest.raises(linearity.LinearityError):
        linearity.read_table(path)
    with pytest.raises(linearity.LinearityError):
        linearity.read_table(tmp_path / "missing.txt")
