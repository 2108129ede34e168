"""SNDR, SFDR and ENOB of a coherently sampled sine."""

import numpy as np


class FftError(Exception):
    pass


def spectrum(record):
    """Power of each bin from DC to N/2, one-sided, so that the bins add up to the record's AC power."""
    record = np.asarray(record, dtype=float)
    if record.ndim != 1:
        raise FftError("the record must be one-dimensional, not of shape %s" % (record.shape,))
    if len(record) < 16:
        raise FftError("a record of %d points is too short" % len(record))
    if not np.all(np.isfinite(record)):
        raise FftError("the record holds a value that is not finite")

    points = len(record)
    power = np.abs(np.fft.rfft(record)) ** 2 / points**2
    power[1:] *= 2.0
    if points % 2 == 0:
        power[-1] /= 2.0
    return power


def harmonic_bins(signal_bin, points, count=9):
    """Bins of harmonics 2 to count, folded into the first Nyquist zone."""
    bins = []
    for order in range(2, count + 1):
        folded = (order * signal_bin) % points
        bins.append(min(folded, points - folded))
    return bins


def figures(record, harmonics=9):
    """sndr_db, sfdr_db, thd_db, enob and signal_bin; no window, DC left out."""
    power = spectrum(record)
    points = len(record)

    # signal
    signal_bin = int(np.argmax(power[1:])) + 1
    signal = power[signal_bin]
    if signal <= 0.0:
        raise FftError("the record holds no signal")

    # everything else except DC
    rest = power.copy()
    rest[0] = 0.0
    rest[signal_bin] = 0.0
    noise_and_distortion = np.sum(rest)
    largest_spur = np.max(rest)
    distortion = sum(power[k] for k in set(harmonic_bins(signal_bin, points, harmonics)) if k != 0)

    sndr = _db(signal, noise_and_distortion)
    return {
        "sndr_db": sndr,
        "sfdr_db": _db(signal, largest_spur),
        "thd_db": -_db(signal, distortion),
        "enob": enob(sndr),
        "signal_bin": signal_bin,
    }


def sndr_db(record):
    return figures(record)["sndr_db"]


def sfdr_db(record):
    return figures(record)["sfdr_db"]


def enob(sndr):
    return (sndr - 1.76) / 6.02


def _db(signal, other):
    if other <= 0.0:
        return float("inf")
    return float(10.0 * np.log10(signal / other))
