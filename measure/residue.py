"""Residue gain and settling, CMFB start-up and conversions lost, from the residue benches' samples."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

CM_WINDOW_V = 5e-3
POSITION_TOLERANCE_LSB = 0.25


class Frames:
    """Which conversion of a bench does what."""

    def __init__(self, count, warm_up, gain=(), interrupted=None, after_reset=()):
        self.count = count
        self.warm_up = list(warm_up)
        self.gain = list(gain)
        self.interrupted = interrupted
        self.after_reset = list(after_reset)

    @property
    def coded(self):
        """Conversions whose code the bench prints: every completed one, where it prints codes."""
        if not self.after_reset:
            return []
        return [k for k in range(self.count) if k != self.interrupted]


# tb/residue.sp and tb/residue_overrange.sp: four conversions from the supply ramp (the last
# of them over range in the second), then four residues for the gain
GAIN_BENCH = Frames(8, warm_up=range(4), gain=range(4, 8))

# tb/residue_startup.sp: four from the supply ramp, one on another level, one cut short by a
# reset, four after it
STARTUP_BENCH = Frames(10, warm_up=range(4), interrupted=5, after_reset=range(6, 10))

BENCHES = {"gain": GAIN_BENCH, "startup": STARTUP_BENCH}


class ResidueError(Exception):
    pass


def read_log(log_text, frames):
    samples, codes, lsb = {}, {}, None
    for line in log_text.splitlines():
        words = line.split()
        if not words or words[0] not in ("residue_sample", "residue_code", "residue_lsb"):
            continue
        try:
            if words[0] == "residue_sample":
                if len(words) != 6:
                    raise ValueError
                samples[int(words[1])] = [float(word) for word in words[2:]]
            elif words[0] == "residue_code":
                if len(words) != 4:
                    raise ValueError
                codes[int(words[1])] = (int(float(words[2])), float(words[3]))
            else:
                if len(words) != 2:
                    raise ValueError
                lsb = float(words[1])
        except ValueError:
            raise ResidueError("garbled line in the simulation log: %r" % line)
    if sorted(samples) != list(range(frames.count)):
        raise ResidueError("the log has residue samples for %d of %d conversions"
                           % (len(samples), frames.count))
    if sorted(codes) != frames.coded:
        raise ResidueError("the log has codes for %d of %d completed conversions"
                           % (len(codes), len(frames.coded)))
    if frames.coded and (lsb is None or lsb <= 0):
        raise ResidueError("the log has no LSB")
    return np.array([samples[k] for k in range(frames.count)]), codes, lsb


def slope(x, y):
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if len(x) < 2 or np.ptp(x) <= 0:
        raise ResidueError("the residues do not spread, so no gain can be fitted")
    return np.polyfit(x, y, 1)[0]


def startup_conversions(common_mode, window=CM_WINDOW_V):
    """Conversions from the start until the output common mode stays within the window."""
    outside = np.nonzero(np.abs(np.asarray(common_mode)) >= window)[0]
    return 0 if len(outside) == 0 else int(outside[-1]) + 1


def input_position(code, last_residue, lsb):
    """The input in LSB, from the code and the fine node's residue before the last decision.

    CF0 moves the fine node by eight LSB, so the residue r before F0 places the input at
    code + r / 8 LSB when F0 is 1, and one LSB higher when it is 0.
    """
    return code + (1 - (code & 1)) + last_residue / (8.0 * lsb)


def conversions_lost(frames, codes, common_mode, lsb, reference):
    """Conversions from the first of frames until every later one is settled.

    A conversion is settled when its input position is within a quarter LSB of the
    reference conversion's on the same level and its output common mode is inside the window.
    """
    settled_position = input_position(*codes[reference], lsb)
    lost = 0
    for count, frame in enumerate(frames, start=1):
        position = input_position(*codes[frame], lsb)
        if (abs(position - settled_position) > POSITION_TOLERANCE_LSB
                or abs(common_mode[frame]) >= CM_WINDOW_V):
            lost = count
    return lost


def gain_figures(samples, frames=GAIN_BENCH):
    gain_samples = samples[frames.gain]
    left, fine, early = gain_samples[:, 0], gain_samples[:, 1], gain_samples[:, 2]
    gain = slope(left, fine)
    gain_early = slope(left, early)
    return {
        "gain": gain,
        "settling_pct": 100.0 * abs(gain - gain_early) / abs(gain),
        "output_cm_mv": 1e3 * np.max(np.abs(samples[frames.gain, 3])),
    }


def startup_figures(samples, codes, lsb, frames=STARTUP_BENCH):
    common_mode = samples[:, 3]
    reference = frames.after_reset[-1]
    return {
        "cmfb_startup_conversions": startup_conversions(common_mode[:frames.interrupted]),
        "conversions_lost_power_up": conversions_lost(frames.warm_up, codes, common_mode, lsb, reference),
        "conversions_lost_reset": conversions_lost(frames.after_reset, codes, common_mode, lsb, reference),
    }


FORMATS = {
    "gain": "%.4f",
    "settling_pct": "%.3f",
    "output_cm_mv": "%.2f",
    "cmfb_startup_conversions": "%d",
    "conversions_lost_power_up": "%d",
    "conversions_lost_reset": "%d",
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--log", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args(argv)
    frames = BENCHES[args.bench]
    try:
        samples, codes, lsb = read_log(Path(args.log).read_text(), frames)
        if args.bench == "gain":
            values = gain_figures(samples, frames)
        else:
            values = startup_figures(samples, codes, lsb, frames)
    except (OSError, ResidueError) as error:
        print("residue: %s" % error, file=sys.stderr)
        return 1

    for k, (left, fine, early, common_mode) in enumerate(samples):
        if k in codes:
            position = "code %4d  input %8.3f LSB" % (codes[k][0], input_position(*codes[k], lsb))
        elif k == frames.interrupted:
            position = "cut short by the reset"
        else:
            position = ""
        print("residue conversion %2d  left %+8.3f mV  fine %+8.2f mV  output cm %+6.2f mV  %s"
              % (k, 1e3 * left, 1e3 * fine, 1e3 * common_mode, position))
    for name, value in values.items():
        print(("%s = " + FORMATS[name]) % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
