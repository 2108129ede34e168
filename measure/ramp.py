"""Endpoint-fit code error and power of the eight-level ramp."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

SETTLING_CONVERSIONS = 3
END_REPEATS = 4


class RampError(Exception):
    pass


def read_levels(deck_text):
    levels = {}
    for match in re.finditer(r"^\.param\s+level(\d+)\s*=\s*([-+0-9.eE]+)\s*$", deck_text, re.M):
        levels[int(match[1])] = float(match[2])
    if not levels:
        raise RampError("no .param levelN lines in the deck")
    count = max(levels) + 1
    if sorted(levels) != list(range(count)):
        raise RampError("the deck's levels are not numbered 0 to %d" % (count - 1))
    return np.array([levels[k] for k in range(count)])


def read_log(log_text):
    codes, power = {}, None
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("ramp_code", "ramp_power_w"):
            continue
        try:
            if words[0] == "ramp_code":
                if len(words) != 3:
                    raise ValueError
                codes[int(words[1])] = int(float(words[2]))
            else:
                if len(words) != 4:
                    raise ValueError
                power = [float(word) for word in words[1:]]
        except ValueError:
            raise RampError("garbled line in the simulation log: %r" % line)
    return codes, power


def endpoint_errors(levels, codes):
    """Code minus the line through the mean codes of the two end levels, for every measured conversion."""
    levels = np.asarray(levels, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if levels.shape != codes.shape:
        raise RampError("%d levels but %d codes" % (len(levels), len(codes)))
    measured = np.arange(SETTLING_CONVERSIONS, len(levels))
    order = measured[np.argsort(levels[measured], kind="stable")]
    low, high = order[:END_REPEATS], order[-END_REPEATS:]
    for group in (low, high):
        if np.ptp(levels[group]) >= 1.0:
            raise RampError("an end level is not four conversions within one LSB")
    x_low, x_high = levels[low].mean(), levels[high].mean()
    if x_high - x_low <= 0:
        raise RampError("the end levels coincide")
    c_low, c_high = codes[low].mean(), codes[high].mean()
    slope = (c_high - c_low) / (x_high - x_low)
    line = c_low + slope * (levels[measured] - x_low)
    return measured, codes[measured] - line


def power_mw(power_w):
    # Power pushed back into a reference pin counts like power drawn from it. The
    # linear buffer that holds the pin must sink it and burns it, so it never offsets VDD.
    return 1e3 * sum(abs(value) for value in power_w)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--deck", default="tb/ramp.sp")
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args(argv)
    try:
        levels = read_levels(Path(args.deck).read_text())
        codes, power = read_log(Path(args.log).read_text())
        if sorted(codes) != list(range(len(levels))):
            raise RampError("the log has codes for %d of %d conversions" % (len(codes), len(levels)))
        if power is None:
            raise RampError("the log has no power line")
        measured, errors = endpoint_errors(levels, [codes[k] for k in range(len(levels))])
    except (OSError, RampError) as error:
        print("ramp: %s" % error, file=sys.stderr)
        return 1
    for index, error in zip(measured, errors):
        print("ramp level %7.3f LSB  code %4d  error %+6.2f LSB" % (levels[index], codes[index], error))
    print("code_error_lsb = %.3f" % np.max(np.abs(errors)))
    print("power_mw = %.4f" % power_mw(power))
    return 0


if __name__ == "__main__":
    sys.exit(main())
