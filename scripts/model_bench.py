#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# model_bench.py  model benches: block runs, model, figures
# ------------------------------------------------------------------------------
"""Runs one model bench at the corner and sample that signoff gives."""

import argparse
import os
import pathlib
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import blockruns    # noqa: E402
import codecheck    # noqa: E402
import modelcheck   # noqa: E402

ROOT = blockruns.ROOT
MODEL = ROOT / "build/model/sar_model_bench"

SINE_SAMPLES = 8192
SINE_CYCLES = 4093          # 999.3 kHz at 2 MS/s
SINE_DBFS = -0.5
LEVELS = 16
LEVEL_SPAN = 0.99
RAMP_SPAN = 1.03            # past full scale, so no inner code is starved
HITS_PER_CODE = 1100
NOISE_SEED = 20261


class BenchError(Exception):
    """A step of a model bench that failed."""


def run_model(params, codes, **plusargs):
    """Runs the model bench with its plusargs and returns the codes."""
    if not MODEL.is_file():
        raise BenchError(f"{MODEL}: not built (make model)")
    command = [str(MODEL), f"+params={params}", f"+codes={codes}"]
    command += [f"+{name}={value}" for name, value in plusargs.items()]
    log = pathlib.Path(codes).with_suffix(".model.log")
    with open(log, "w") as output:
        status = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"model ended with status {status}, see {log}")
    return modelcheck.read_code_list(codes, plusargs["frames"])


def parameters(workdir, ac_only):
    """Block runs at this corner and sample, written as the parameter file."""
    params = workdir / "model.params"
    return params, blockruns.parameter_file(params, workdir, ac_only)


def print_parameters(values):
    print(f"model_gain = {values['gain']:.6f}")
    print(f"model_offset_mv = {values['offset_v'] * 1e3:.4f}")
    print(f"model_cmp_offset_mv = {values['cmp_offset_v'] * 1e3:.4f}")
    print(f"model_cmp_delay_ns = {values['cmp_delay_ns']:.3f}")
    print(f"model_droop_per_cycle_ppm = {values['droop_per_cycle'] * 1e6:.3f}")
    if values["cmp_noise_v"] > 0:
        print("model: comparator noise is the .noise estimate of comparator_noise.spice")
        print(f"model_noise_uv = {values['cmp_noise_v'] * 1e6:.1f}")
    print(f"model_ktc_uv = {values['ktc_v'] * 1e6:.1f}")


# ------------------------------------------------------------------------------
# benches
# ------------------------------------------------------------------------------
def sine_bench(workdir):
    params, values = parameters(workdir, ac_only=False)
    print_parameters(values)
    codes = run_model(params, workdir / "sine.codes", stimulus="sine",
                      frames=SINE_SAMPLES, cycles=SINE_CYCLES, dbfs=SINE_DBFS,
                      noise=1, seed=NOISE_SEED)
    figures = codecheck.check_sine(codes, SINE_CYCLES, SINE_DBFS)
    print(f"sndr_db = {figures['sndr_db']:.3f}")
    print(f"amplitude_dbfs = {figures['amplitude_dbfs']:.3f}")


def density_bench(workdir):
    params, values = parameters(workdir, ac_only=True)
    print("model: weights from the AC solve, noise off")

    # A sample that drew no mismatch would pass as one more array.
    nominal = blockruns.nominal_weights(workdir, float(os.environ.get("SIGNOFF_VREF", "1.0")),
                                        float(os.environ["SIGNOFF_TEMP"]))
    spread = blockruns.weight_spread_lsb(values, nominal)
    print(f"weight_spread_lsb = {spread:.4f}")
    if spread < 1e-6:
        raise BenchError("the weights equal those of the nominal array, so no mismatch was drawn")
    frames = int(HITS_PER_CODE * codecheck.CODES * RAMP_SPAN)
    codes = run_model(params, workdir / "ramp.codes", stimulus="ramp",
                      frames=frames, span=RAMP_SPAN, noise=0, seed=NOISE_SEED)
    dnl, inl = modelcheck.density(codes, min_hits=1000)
    print(f"dnl_lsb = {np.max(np.abs(dnl)):.4f}")
    print(f"inl_lsb = {np.max(np.abs(inl)):.4f}")


def levels_bench(workdir):
    log = blockruns.run_deck("bench/levels.spice", "levels", workdir)
    transistor = codecheck.read_codes(workdir / "codes.vcd", LEVELS)
    inputs = codecheck.level_inputs(LEVELS, LEVEL_SPAN)
    print("transistor codes: " + " ".join(str(code) for code in transistor))
    print(f"inl_lsb = {codecheck.best_fit_inl(inputs, transistor):.3f}")
    print(f"cm_low_v = {blockruns.one(log, 'cm_low_v', 1)[0]:.4f}")

    params, values = parameters(workdir, ac_only=False)
    print_parameters(values)
    model = run_model(params, workdir / "levels.codes", stimulus="levels",
                      frames=LEVELS, span=LEVEL_SPAN, noise=0, seed=NOISE_SEED)
    print("model codes: " + " ".join(str(code) for code in model))
    print(f"model_error_lsb = {modelcheck.worst_difference(model, transistor)}")


BENCHES = {"model": sine_bench, "model_dnl": density_bench, "levels": levels_bench}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    workdir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[args.bench](workdir)
    except (BenchError, blockruns.BlockRunError, codecheck.CheckError,
            KeyError, ValueError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
