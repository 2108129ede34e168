"""Code-density DNL and INL of the model on a slow ramp slightly beyond full scale."""

import concurrent.futures
from pathlib import Path

import numpy as np

from measure import model_run

CODES = 1024
HITS_PER_CODE = 63
OVERRANGE_CODES = 8
LEAST_HITS = 16
TABLE = "model_linearity.txt"


class LinearityError(Exception):
    pass


def ramp_levels(full_scale, hits=HITS_PER_CODE, overrange=OVERRANGE_CODES, codes=CODES):
    """Differential levels (V) of a ramp that puts `hits` conversions in every ideal code.

    The ramp runs `overrange` codes past each end, so both end codes are reached and the
    inner codes see the whole ramp.
    """
    if full_scale <= 0 or hits < 1 or overrange < 1:
        raise LinearityError("no ramp for full scale %r, %r hits, %r codes of over-range"
                             % (full_scale, hits, overrange))
    lsb = full_scale / codes
    span = (codes + 2 * overrange) * lsb
    count = hits * (codes + 2 * overrange)
    return -full_scale / 2 - overrange * lsb + (np.arange(count) + 0.5) * span / count


def histogram(codes, codes_count=CODES):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise LinearityError("no codes")
    if not np.issubdtype(codes.dtype, np.integer):
        if not np.all(np.isfinite(codes)) or np.any(codes != np.round(codes)):
            raise LinearityError("the codes are not whole numbers")
        codes = codes.astype(int)
    if codes.min() < 0 or codes.max() >= codes_count:
        raise LinearityError("a code lies outside 0 to %d" % (codes_count - 1))
    return np.bincount(codes, minlength=codes_count)


def dnl_inl(counts):
    """DNL of each inner code and INL at each inner transition, in LSB, endpoint-fitted.

    The two end codes take the over-range and are left out, so the average width is that of
    codes 1 to N-2. An end code that the ramp never reaches is no error here, because the
    figures count it as missing. dnl[k] is for code k (NaN at both ends); inl[k] is the transition into
    code k against the line through the transitions into codes 1 and N-1 (NaN at code 0).
    """
    counts = np.asarray(counts, dtype=float)
    if counts.ndim != 1 or counts.size < 4:
        raise LinearityError("too few codes for a code-density test")
    inner = counts[1:-1]
    width = inner.mean()
    if width < LEAST_HITS:
        raise LinearityError("%.1f hits a code, fewer than %d" % (width, LEAST_HITS))

    dnl = np.full(counts.size, np.nan)
    dnl[1:-1] = inner / width - 1

    # transitions into codes 1 .. N-1, in average code widths from the first
    edges = np.concatenate(([0.0], np.cumsum(inner))) / width
    inl = np.full(counts.size, np.nan)
    inl[1:] = edges - np.arange(edges.size)
    return dnl, inl


def figures(counts):
    dnl, inl = dnl_inl(counts)
    inner = np.asarray(counts)[1:-1]
    worst_inl = int(np.nanargmax(np.abs(inl)))
    return {
        "dnl_min_lsb": float(np.nanmin(dnl)),
        "dnl_max_lsb": float(np.nanmax(dnl)),
        "inl_max_lsb": float(abs(inl[worst_inl])),
        "inl_worst_code": worst_inl,
        "missing_codes": int(np.count_nonzero(np.asarray(counts) == 0)),
        "hits_per_code": float(inner.mean()),
        "dnl": dnl,
        "inl": inl,
    }


# The ramp is converted in three pieces side by side, each a run of its own with its own noise
# seed; the first conversion of a piece takes mid-scale as its predecessor in the memory term.
PIECES = 3
PIECE_SEED_STEP = 1000


def code_density(params_path, workdir, seed, noise=True, hits=HITS_PER_CODE, pieces=PIECES):
    """The model's code-density figures on its own full scale, with the ramp's codes."""
    full_scale = model_run.full_scale(params_path, workdir)
    levels = ramp_levels(full_scale, hits)
    parts = [part for part in np.array_split(levels, max(1, pieces)) if len(part)]
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(parts)) as pool:
        futures = [pool.submit(model_run.run_ramp, params_path, list(part), workdir,
                               seed=seed + PIECE_SEED_STEP * k, noise=noise)
                   for k, part in enumerate(parts)]
        codes = [code for future in futures for code in future.result()]
    result = figures(histogram(codes))
    result["conversions"] = len(codes)
    return result


def write_table(path, result):
    lines = ["# code dnl_lsb inl_lsb (model, code-density ramp)"]
    for code, (dnl, inl) in enumerate(zip(result["dnl"], result["inl"])):
        lines.append("%d %.5f %.5f" % (code, dnl, inl))
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise LinearityError("no linearity table %s" % path)
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            rows.append((int(words[0]), float(words[1]), float(words[2])))
        except ValueError:
            raise LinearityError("%s line %d cannot be read: %r" % (path, number, line))
    if not rows:
        raise LinearityError("%s holds no codes" % path)
    table = np.array(rows)
    return table[:, 0].astype(int), table[:, 1], table[:, 2]
