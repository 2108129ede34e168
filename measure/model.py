"""Command bench of the real-number model's FFT and code density at one corner and sample."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from measure import linearity, model_params, model_run


class ModelError(Exception):
    pass


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ModelError("%s is not set: run this through signoff" % name)
    return value


def print_parameters(figures):
    for name, value in figures.items():
        print("%s = %.6g" % (name, value))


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

    # code density on the same parameters, noise on
    density = linearity.code_density(params, workdir, seed=seed)
    linearity.write_table(workdir / linearity.TABLE, density)
    print("linearity_conversions = %d" % density["conversions"])
    print("hits_per_code = %.2f" % density["hits_per_code"])
    print("dnl_min_lsb = %.3f" % density["dnl_min_lsb"])
    print("dnl_max_lsb = %.3f" % density["dnl_max_lsb"])
    print("inl_max_lsb = %.3f" % density["inl_max_lsb"])
    print("missing_codes = %d" % density["missing_codes"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["fft"])
    args = parser.parse_args(argv)
    try:
        workdir = Path(environment("SIGNOFF_DIR")).resolve()
        run_fft(workdir, seed=int(os.environ.get("SIGNOFF_SEED") or 1))
    except (OSError, ValueError, ModelError, model_params.ParameterError, model_run.ModelRunError,
            linearity.LinearityError) as error:
        print("model_%s: %s" % (args.bench, error), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
