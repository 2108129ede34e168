"""Build the converter model in Icarus and run it on a ramp or a coherent sine."""

import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from measure import child, fft

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "rtl" / "sar_ctrl.sv", ROOT / "model" / "adc_model.sv", ROOT / "model" / "converter_tb.sv"]
TOP = "converter_tb"
PROGRAM = "converter.vvp"
TIMEOUT_S = 600
FIGURE = re.compile(r"^(adc_model|converter_tb): (\w+) (\S+)")


class ModelRunError(Exception):
    pass


def build(workdir):
    """Compile the testbench, model and controller into workdir unless an up-to-date build is there."""
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    program = workdir / PROGRAM
    for source in SOURCES:
        if not source.is_file():
            raise ModelRunError("missing source %s" % source)
    if program.is_file() and program.stat().st_mtime >= max(s.stat().st_mtime for s in SOURCES):
        return program

    # build under a private name, so that runs sharing workdir never see half a file
    partial = Path(tempfile.mkstemp(prefix="converter_", suffix=".vvp", dir=workdir)[1])
    command = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(partial)] + [str(s) for s in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        partial.unlink(missing_ok=True)
        raise ModelRunError("iverilog failed:\n%s%s" % (result.stdout, result.stderr))
    os.replace(partial, program)
    return program


def read_codes(path, count):
    """Input levels, codes and held differential top plates from the testbench's file, one
    'level code top' line a conversion."""
    path = Path(path)
    if not path.is_file():
        raise ModelRunError("no codes file %s" % path)
    levels, codes, tops = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        try:
            if len(words) != 3:
                raise ValueError
            level, code, top = float(words[0]), int(words[1]), float(words[2])
        except ValueError:
            raise ModelRunError("%s line %d cannot be read: %r" % (path, number, line))
        if not math.isfinite(level) or not math.isfinite(top) or not 0 <= code <= 1023:
            raise ModelRunError("%s line %d is out of range: %r" % (path, number, line))
        levels.append(level)
        codes.append(code)
        tops.append(top)
    if len(codes) != count:
        raise ModelRunError("%s holds %d codes, not %d" % (path, len(codes), count))
    return levels, codes, tops


def nyquist_cycles(points):
    """Largest odd cycle count below points/2 that is prime to points."""
    for cycles in range((points - 1) // 2, 0, -1):
        if cycles % 2 == 1 and math.gcd(cycles, points) == 1 and 2 * cycles < points:
            return cycles
    raise ModelRunError("no coherent cycle count for %d points" % points)


def _simulate(params_path, workdir, seed, noise, arguments, count, tag):
    workdir = Path(workdir).resolve()
    program = build(workdir)
    run_dir = Path(tempfile.mkdtemp(prefix=tag + "_", dir=workdir))
    codes_path = run_dir / "codes.txt"

    command = ["vvp", "-n", str(program), "+codes=%s" % codes_path, "+seed=%d" % int(seed),
               "+noise=%d" % (1 if noise else 0)]
    if params_path is not None:
        if not Path(params_path).is_file():
            raise ModelRunError("no parameter file %s" % params_path)
        command.append("+params=%s" % Path(params_path).resolve())
    command += arguments

    log_path = run_dir / "vvp.log"
    try:
        with open(log_path, "w") as output:
            returncode, cpu = child.run(command, run_dir, output, timeout=TIMEOUT_S)
    except child.ChildTimeout:
        raise ModelRunError("vvp ran longer than %d s in %s" % (TIMEOUT_S, run_dir))
    log = log_path.read_text(errors="replace")

    if returncode != 0 or re.search(r"^(FATAL|ERROR)", log, re.M):
        raise ModelRunError("vvp failed with exit code %d:\n%s" % (returncode, log))
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match[2]] = match[3]
    if "full_scale_v" not in figures:
        raise ModelRunError("the model printed no full scale:\n%s" % log)

    levels, codes, tops = read_codes(codes_path, count)
    figures["cpu_s"] = cpu
    figures["tops"] = tops
    return levels, codes, figures


def _run_levels(params_path, levels, workdir, seed, noise, tag):
    levels = [float(level) for level in levels]
    if not levels:
        raise ModelRunError("no levels to convert")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    handle, levels_path = tempfile.mkstemp(prefix="levels_", suffix=".txt", dir=workdir)
    with os.fdopen(handle, "w") as stream:
        stream.writelines("%.12e\n" % level for level in levels)

    sampled, codes, figures = _simulate(params_path, workdir, seed, noise, ["+levels=%s" % levels_path],
                                        len(levels), tag)
    for wanted, seen in zip(levels, sampled):
        if abs(wanted - seen) > 1e-9 + 1e-8 * abs(wanted):
            raise ModelRunError("the model converted %.9g V where %.9g V was asked" % (seen, wanted))
    return codes, figures


def run_ramp(params_path, levels, workdir, seed, noise):
    """Codes of the model for a list of differential input levels (V), one conversion each."""
    codes, _ = _run_levels(params_path, levels, workdir, seed, noise, "ramp")
    return codes


def run_ramp_tops(params_path, levels, workdir, seed, noise):
    """Codes and held differential top plates (V, 1 ns before CC5 moves) of the model."""
    codes, figures = _run_levels(params_path, levels, workdir, seed, noise, "ramp")
    return codes, figures["tops"]


def full_scale(params_path, workdir):
    """Differential peak-to-peak full scale (V) that the model computes from its parameters."""
    _, figures = _run_levels(params_path, [0.0], workdir, 1, False, "full_scale")
    return float(figures["full_scale_v"])


def run_fft(params_path, workdir, seed, noise, amplitude_dbfs=-1.0, points=4096, cycles=None):
    """Figures of a coherent sine near Nyquist at 5 MS/s, with the codes they came from."""
    if cycles is None:
        cycles = nyquist_cycles(points)
    arguments = ["+sine", "+amplitude_dbfs=%.6f" % amplitude_dbfs, "+cycles=%d" % cycles,
                 "+points=%d" % points]
    _, codes, figures = _simulate(params_path, workdir, seed, noise, arguments, points, "fft")

    result = fft.figures(codes)
    if result["signal_bin"] != cycles:
        raise ModelRunError("the largest bin is %d, not the input's %d" % (result["signal_bin"], cycles))
    result.update({
        "full_scale_v": float(figures["full_scale_v"]),
        "amplitude_v": float(figures["amplitude_v"]),
        "amplitude_dbfs": amplitude_dbfs,
        "cycles": cycles,
        "points": points,
        "seed": int(seed),
        "noise": bool(noise),
        "cpu_s": figures["cpu_s"],
        "codes": codes,
    })
    return result
