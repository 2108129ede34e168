"""Command bench of the real-number model: model_ramp and model_fft at one corner and sample."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import model_params, model_run, ramp

RAMP_DECK = "tb/ramp.sp"


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError("%s is not set: run this through signoff" % name)
    return value


def flatten(path, root, seen=()):
    """The deck with every project include inlined and $ROOT made absolute."""
    path = Path(path)
    if path in seen:
        raise ModelError("%s includes itself" % path)
    lines = []
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*\.include\s+(\S+)\s*$", line, re.I)
        if match and not match[1].startswith(("/", "$")):
            lines.extend(flatten(root / match[1], root, seen + (path,)))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return lines


def ramp_deck(root, header, netlist):
    lines = flatten(root / RAMP_DECK, root)
    title, body = lines[0], lines[1:]
    return "\n".join([title, ".include %s" % header, ".include %s" % netlist] + body) + "\n"


def transistor_ramp(root, workdir):
    deck = workdir / "ramp.sp"
    log = workdir / "ramp.log"
    deck.write_text(ramp_deck(root, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")))
    result = subprocess.run(["ngspice", "-b", "-o", str(log), str(deck)], cwd=workdir,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not log.exists():
        raise ModelError("the transistor ramp failed (ngspice exit %d, %s)" % (result.returncode, log))
    levels = ramp.read_levels((root / RAMP_DECK).read_text())
    codes, _ = ramp.read_log(log.read_text())
    if sorted(codes) != list(range(len(levels))):
        raise ModelError("the transistor ramp gave codes for %d of %d conversions" % (len(codes), len(levels)))
    return levels, np.array([codes[k] for k in range(len(levels))])


def code_difference(model_codes, transistor_codes):
    """Largest code difference over the measured conversions, and the index where it is."""
    model_codes = np.asarray(model_codes)
    transistor_codes = np.asarray(transistor_codes)
    if model_codes.shape != transistor_codes.shape:
        raise ModelError("%d model codes against %d transistor codes" % (len(model_codes), len(transistor_codes)))
    difference = np.abs(model_codes - transistor_codes)[ramp.SETTLING_CONVERSIONS:]
    worst = int(np.argmax(difference))
    return int(difference[worst]), worst + ramp.SETTLING_CONVERSIONS


def print_parameters(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


def run_ramp(root, workdir):
    params, figures = model_params.characterise(workdir)
    print_parameters(figures)

    levels, transistor_codes = transistor_ramp(root, workdir)
    volts = (levels - 512) * model_params.full_scale(root) / 1024

    # ngspice's transient is noiseless, so the model runs with its noise off here
    model_codes = np.array(model_run.run_ramp(params, list(volts), workdir, seed=1, noise=False))
    difference, worst = code_difference(model_codes, transistor_codes)
    for index in range(ramp.SETTLING_CONVERSIONS, len(levels)):
        print("model_ramp level %8.3f LSB  transistors %4d  model %4d" % (
            levels[index], transistor_codes[index], model_codes[index]))
    print("worst_level_lsb = %.3f" % levels[worst])
    print("code_diff_lsb = %d" % difference)


def run_fft(workdir, seed):
    params, figures = model_params.characterise(workdir)
    print_parameters(figures)
    result = model_run.run_fft(params, workdir, seed=seed, noise=True)
    np.savetxt(workdir / "model_fft_codes.txt", np.asarray(result["codes"], dtype=int), fmt="%d")
    print("full_scale_v = %.5f" % result["full_scale_v"])
    for name in ("sndr_db", "sfdr_db", "enob"):
        if name not in result:
            raise ModelError("the model's FFT gave no %s" % name)
        print("%s = %.3f" % (name, result[name]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["ramp", "fft"])
    args = parser.parse_args(argv)
    root = Path.cwd().resolve()
    try:
        workdir = Path(environment("SIGNOFF_DIR")).resolve()
        if args.bench == "ramp":
            run_ramp(root, workdir)
        else:
            run_fft(workdir, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    except (OSError, ValueError, ModelError, model_params.ParameterError, model_run.ModelRunError) as error:
        print("model_%s: %s" % (args.bench, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
