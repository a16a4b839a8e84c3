#!/usr/bin/env python3
"""Model bench: block runs for the parameters, then the model's spectrum and code density."""

import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guibisar import measure, model  # noqa: E402

SINE_FRAMES = 4096
SINE_CYCLES = 2039
SINE_DBFS = -0.5
RAMP_HITS = 16
RAMP_MARGIN_V = 0.02


def block_parameters(work):
    """Run the block simulations at this corner and read their parameters."""
    result = subprocess.run([sys.executable, str(ROOT / "benches/model_params.py")], cwd=ROOT)
    if result.returncode != 0:
        raise measure.MeasurementError("the block runs for the model's parameters failed")
    return model.read_params(work / "params.json")


def prepare(work):
    """Measure the block parameters at this corner and build the model that takes them."""
    params_file = model.write_params(block_parameters(work), work / "model.params")
    return params_file, model.compile_model(work)


def sine_record(image, params_file, work):
    codes = model.run(image, params_file, work, "sine", SINE_FRAMES,
                      {"mode": "sine", "cycles": SINE_CYCLES, "dbfs": SINE_DBFS})
    figures = measure.spectrum(codes, SINE_CYCLES)
    power = figures["power"]
    full_scale = (2**measure.BITS / 2) ** 2 * (SINE_FRAMES / 2) ** 2
    with open(work / "spectrum.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bin", "dbfs"])
        for index in range(1, power.size):
            writer.writerow([index, f"{10 * np.log10(max(power[index], 1e-12) / full_scale):.2f}"])
    return figures


def ramp_record(image, params_file, work):
    # Run the ramp noiseless, so that the widths are those of the converter's static transfer.
    span = measure.FULL_SCALE_V / 2 + RAMP_MARGIN_V
    frames = int(round(2 * span / measure.LSB_V * RAMP_HITS))
    codes = model.run(image, params_file, work, "ramp", frames,
                      {"mode": "ramp", "start": -span, "stop": span}, noiseless=True)
    figures = measure.code_density(codes)
    with open(work / "linearity.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "dnl_lsb", "inl_lsb"])
        for code, dnl, inl in zip(figures["codes"], figures["dnl"], figures["inl"]):
            writer.writerow([int(code), f"{dnl:.4f}", f"{inl:.4f}"])
    return figures


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    params_file, image = prepare(work)

    # near-Nyquist sine with the model's noise
    print(f"model_bench: sine of {SINE_CYCLES} cycles in {SINE_FRAMES} frames at {SINE_DBFS} dBFS")
    sine = sine_record(image, params_file, work)
    print(f"sndr_db = {sine['sndr_db']:.3f}")
    print(f"sfdr_db = {sine['sfdr_db']:.3f}")
    print(f"enob = {sine['enob']:.3f}")

    # code density of a ramp past both ends
    print(f"model_bench: noiseless ramp at {RAMP_HITS} frames an LSB")
    ramp = ramp_record(image, params_file, work)
    print(f"dnl_max_lsb = {ramp['dnl_max']:.4f}")
    print(f"inl_max_lsb = {ramp['inl_max']:.4f}")
    print(f"missing_codes = {ramp['missing']}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"model_bench: {error}", file=sys.stderr)
        sys.exit(1)
