"""Ramp bench: the eight-level ramp on the transistors and on the model, in one run."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_params, model_run

RAMP_DECK = "tb/ramp.sp"
SETTLING_CONVERSIONS = 2
END_REPEATS = 4
# settling conversions and the eight-level ramp; the off-centre levels follow them
RAMP_CONVERSIONS = 16

# A failed meas keeps its old value, so its message must void the run.
LOG_PROBLEMS = re.compile(r"timestep too small|out of interval|failed!|no such vector|aborted",
                          re.IGNORECASE)


class RampError(Exception):
    pass


# deck and log

def read_levels(deck_text):
    levels = {}
    for match in re.finditer(r"^\.param\s+level(\d+)\s*=\s*([-+0-9.eE]+)\s*$", deck_text, re.M):
        levels[int(match[1])] = float(match[2])
    if not levels:
        raise RampError("no .param levelN lines in the deck")
    count = max(levels) + 1
    if sorted(levels) != list(range(count)):
        raise RampError("the deck's levels are not numbered 0 to %d" % (count - 1))
    if count <= RAMP_CONVERSIONS:
        raise RampError("the deck has %d levels, not the ramp's %d and off-centre levels after them"
                        % (count, RAMP_CONVERSIONS))
    return np.array([levels[k] for k in range(count)])


def read_log(log_text):
    """Codes, power terms and held top plates from the simulation log."""
    codes, power, tops = {}, None, {}
    for line in log_text.splitlines():
        if LOG_PROBLEMS.search(line):
            raise RampError("ngspice reported: %s" % line.strip())
        words = line.split()
        if not words or words[0] not in ("ramp_code", "ramp_power_w", "ramp_top"):
            continue
        try:
            if words[0] == "ramp_code":
                if len(words) != 3:
                    raise ValueError
                codes[int(words[1])] = int(float(words[2]))
            elif words[0] == "ramp_top":
                if len(words) != 4:
                    raise ValueError
                tops[int(words[1])] = (float(words[2]), float(words[3]))
            else:
                if len(words) != 4:
                    raise ValueError
                power = [float(word) for word in words[1:]]
        except ValueError:
            raise RampError("garbled line in the simulation log: %r" % line)
    return codes, power, tops


def complete(values, count, what):
    if sorted(values) != list(range(count)):
        raise RampError("the log has %s for %d of %d conversions" % (what, len(values), count))
    return [values[k] for k in range(count)]


def held_tops(tops, count):
    """Held differential top plates in conversion order; their read times must rise by
    whole frames, which a stale measure would not."""
    pairs = complete(tops, count, "top plates")
    times = np.array([time for time, _ in pairs])
    if np.any(np.diff(times) < 150e-9):
        raise RampError("the top-plate reads are not one a conversion: %s"
                        % " ".join("%.4g" % time for time in times))
    return np.array([value for _, value in pairs])


# figures

def endpoint_errors(levels, codes):
    """Code minus the line through the mean codes of the two end levels, for every conversion
    of the eight-level ramp. The off-centre levels that follow it are left out."""
    levels = np.asarray(levels, dtype=float)[:RAMP_CONVERSIONS]
    codes = np.asarray(codes, dtype=float)[:RAMP_CONVERSIONS]
    if levels.shape != codes.shape or len(levels) != RAMP_CONVERSIONS:
        raise RampError("%d levels but %d codes" % (len(levels), len(codes)))
    measured = np.arange(SETTLING_CONVERSIONS, RAMP_CONVERSIONS)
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


def largest_difference(model, transistors, indices):
    """Largest absolute difference over the given conversions, and the conversion where it is."""
    model, transistors = np.asarray(model, dtype=float), np.asarray(transistors, dtype=float)
    if model.shape != transistors.shape:
        raise RampError("%d model values against %d transistor values" % (len(model), len(transistors)))
    indices = np.asarray(indices)
    if indices.size == 0:
        raise RampError("no conversions to compare")
    difference = np.abs(model[indices] - transistors[indices])
    worst = int(np.argmax(difference))
    return float(difference[worst]), int(indices[worst])


def ramp_indices(count):
    return np.arange(SETTLING_CONVERSIONS, RAMP_CONVERSIONS), np.arange(RAMP_CONVERSIONS, count)


# transistor ramp

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RampError("%s is not set: run this through signoff" % name)
    return value


def flatten(path, root, seen=()):
    """The deck with every project include inlined and $ROOT made absolute. An include is
    found beside its file first, as ngspice finds it, then from the project's root."""
    path = Path(path)
    if path in seen:
        raise RampError("%s includes itself" % path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not match[1].startswith(("/", "$", "@")):
            beside = path.parent / match[1]
            lines.extend(flatten(beside if beside.is_file() else root / match[1], root, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def ramp_deck(root, header, netlist):
    lines = flatten(root / RAMP_DECK, root)
    title, body = lines[0], lines[1:]
    return "\n".join([title, ".include %s" % header, ".include %s" % netlist] + body) + "\n"


def start_transistor_ramp(root, workdir):
    """Starts the transistor ramp's ngspice; finish_transistor_ramp waits for it."""
    deck = workdir / "ramp.sp"
    log = workdir / "ramp.log"
    deck.write_text(ramp_deck(root, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))
    return subprocess.Popen(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)


def finish_transistor_ramp(process, root, workdir):
    """Levels, codes, power terms and held top plates of the transistor ramp."""
    log = workdir / "ramp.log"
    returncode = process.wait()
    if returncode != 0 or not log.exists():
        raise RampError("the transistor ramp failed (ngspice exit %d, %s)" % (returncode, log))
    levels = read_levels((root / RAMP_DECK).read_text())
    codes, power, tops = read_log(log.read_text(errors="replace"))
    codes = np.array(complete(codes, len(levels), "codes"))
    if power is None:
        raise RampError("the log has no power line")
    return levels, codes, power, held_tops(tops, len(levels))


# bench

def report(levels, transistor, model, power, lsb):
    """Printed lines and figures of one run, from the transistors' and the model's codes and
    held top plates."""
    codes, tops = transistor
    model_codes, model_tops = model
    ramp, off_centre = ramp_indices(len(levels))
    measured, errors = endpoint_errors(levels, codes)
    lines = ["ramp level %7.3f LSB  code %4d  error %+6.2f LSB" % (levels[index], codes[index], error)
             for index, error in zip(measured, errors)]
    for index in range(len(levels)):
        kind = "settling" if index < SETTLING_CONVERSIONS else (
            "ramp" if index < RAMP_CONVERSIONS else "off-centre")
        lines.append("ramp conversion %2d %-10s level %8.3f LSB  transistors %4d  model %4d  "
                     "top plate transistors %+9.3f model %+9.3f LSB" % (
                         index, kind, levels[index], codes[index], model_codes[index],
                         tops[index] / lsb, model_tops[index] / lsb))
    code_diff, worst = largest_difference(model_codes, codes, ramp)
    off_diff, off_worst = largest_difference(model_codes, codes, off_centre)
    top_diff, top_worst = largest_difference(model_tops, tops, np.concatenate([ramp, off_centre]))
    figures = {
        "code_error_lsb": "%.3f" % np.max(np.abs(errors)),
        "power_mw": "%.4f" % power_mw(power),
        "code_diff_lsb": "%d" % code_diff,
        "code_diff_level_lsb": "%.3f" % levels[worst],
        "code_diff_off_centre_lsb": "%d" % off_diff,
        "code_diff_off_centre_level_lsb": "%.3f" % levels[off_worst],
        "top_diff_lsb": "%.3f" % (top_diff / lsb),
        "top_diff_level_lsb": "%.3f" % levels[top_worst],
    }
    return lines, figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    root = Path.cwd().resolve()
    process = None
    try:
        workdir = Path(environment("SIGNOFF_DIR")).resolve()

        # The transistor ramp is the longest run, so it starts first and the model's short
        # parameter runs go beside it; a broken parameter run still stops the bench.
        process = start_transistor_ramp(root, workdir)
        params, parameters = model_params.characterise(workdir)
        for name, value in parameters.items():
            print("%s = %.6g" % (name, value))
        levels, codes, power, tops = finish_transistor_ramp(process, root, workdir)
        process = None

        # ngspice's transient is noiseless, so the model runs with its noise off here
        lsb = model_params.full_scale(root) / 1024
        volts = (levels - 512) * lsb
        model_codes, model_tops = model_run.run_ramp_tops(params, list(volts), workdir, seed=1, noise=False)
        lines, figures = report(levels, (codes, tops), (np.array(model_codes), np.array(model_tops)),
                                power, lsb)
    except (OSError, ValueError, RampError, model_params.ParameterError, model_run.ModelRunError) as error:
        print("ramp: %s" % error, file=sys.stderr)
        return 1
    finally:
        if process is not None and process.poll() is None:
            process.kill()
            process.wait()
    for line in lines:
        print(line)
    for name, value in figures.items():
        print("%s = %s" % (name, value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
