"""Controller bench and reset test in Icarus: build, run and read their counts."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = "model/adc_model.sv"
RUN_SECONDS = 600

# Each run prints a count that must be zero and one that must not, so an empty run can't pass.
RUNS = {
    "bench": {
        "top": "sar_ctrl_tb",
        "files": ["rtl/sar_ctrl.sv", MODEL, "tb/logic/sar_ctrl_tb.sv"],
        "plusargs": ["+noise=0", "+seed=1"],
        "counts": ("failures", "checks"),
    },
    "reset": {
        "top": "sar_ctrl_reset_tb",
        "files": ["rtl/sar_ctrl.sv", "tb/logic/sar_ctrl_reset_tb.sv"],
        "plusargs": [],
        "counts": ("unknown_outputs", "instants"),
    },
}


class LogicError(Exception):
    pass


def read_counts(text, names):
    """The lines 'name = N' of a run's output; both names must appear exactly once."""
    counts = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in names:
            continue
        if len(words) != 3 or words[1] != "=":
            raise LogicError("garbled line in the run's output: %r" % line)
        try:
            value = int(words[2])
        except ValueError:
            raise LogicError("garbled count in the run's output: %r" % line)
        if value < 0:
            raise LogicError("negative count in the run's output: %r" % line)
        if words[0] in counts:
            raise LogicError("%s printed twice" % words[0])
        counts[words[0]] = value
    for name in names:
        if name not in counts:
            raise LogicError("no '%s =' line in the run's output" % name)
    if counts[names[1]] == 0:
        raise LogicError("the run made no %s" % names[1])
    return counts


def source_files(run, model=None):
    files = []
    for name in RUNS[run]["files"]:
        path = Path(model) if model and name == MODEL else ROOT / name
        if not path.is_file():
            raise LogicError("missing source %s" % path)
        files.append(str(path))
    return files


def run_logic(run, out_dir, model=None):
    settings = RUNS[run]
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    image = out_dir / ("%s.vvp" % run)
    log = out_dir / ("%s.log" % run)
    image.unlink(missing_ok=True)

    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", settings["top"]]
        + source_files(run, model),
        capture_output=True, text=True)
    (out_dir / ("%s_build.log" % run)).write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.is_file():
        raise LogicError("iverilog failed for %s:\n%s" % (run, build.stderr))

    try:
        sim = subprocess.run(["vvp", "-n", str(image)] + settings["plusargs"],
                             capture_output=True, text=True, timeout=RUN_SECONDS, cwd=out_dir)
    except subprocess.TimeoutExpired:
        raise LogicError("vvp ran over %d s for %s" % (RUN_SECONDS, run))
    log.write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise LogicError("vvp exited with %d for %s, see %s" % (sim.returncode, run, log))
    return read_counts(sim.stdout, settings["counts"]), sim.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="*", help="bench, reset or both (the default)")
    parser.add_argument("--out", help="build and log folder (default $SIGNOFF_DIR, else build/logic)")
    parser.add_argument("--model", help="another model file in place of %s" % MODEL)
    args = parser.parse_args(argv)

    runs = args.runs or sorted(RUNS)
    for run in runs:
        if run not in RUNS:
            parser.error("unknown run %r" % run)
    out_dir = args.out or os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "logic")
    try:
        for run in runs:
            counts, output = run_logic(run, out_dir, args.model)
            for line in output.splitlines():
                if line.startswith(("FAIL", "UNKNOWN")):
                    print(line, file=sys.stderr)
            for name in RUNS[run]["counts"]:
                print("%s = %d" % (name, counts[name]))
    except (LogicError, OSError) as error:
        print("logic: %s" % error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
