#!/usr/bin/env python3
"""Agreement bench: the sixteen DC frames on transistors and on the model."""

import csv
import os
import pathlib
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import stimulus  # noqa: E402
from guibisar import decks, measure, model  # noqa: E402
from model_bench import prepare  # noqa: E402

FRAMES = 16
SWEEP_LSB = 8.0
SWEEP_STEP_LSB = 1 / 16


def transistor_frames(work):
    """Run the convert deck at this corner and read its frames."""
    folder = work / "convert"
    decks.run((ROOT / "benches/convert.sp").read_text(), folder, "convert")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(ROOT / "benches/convert_post.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    (folder / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise measure.MeasurementError(f"convert_post failed: {result.stderr.strip()}")
    inputs, codes = [], []
    with open(folder / "frames.csv") as handle:
        for row in csv.DictReader(handle):
            if not row["code"].isdigit():
                raise measure.MeasurementError(f"frame {row['frame']} of the transistor run gave no code")
            inputs.append(float(row["input_lsb"]))
            codes.append(int(row["code"]))
    if len(codes) != FRAMES:
        raise measure.MeasurementError(f"the transistor run gave {len(codes)} frames, {FRAMES} expected")
    return np.array(inputs), np.array(codes)


def judged_codes(image, params_file, work, inputs_lsb):
    """Model codes of the judged frames, run behind the offset frame's input as on transistors."""
    levels = pathlib.Path(work) / "dc_inputs.txt"
    history = np.concatenate(([stimulus.offset_input()], inputs_lsb))
    levels.write_text("".join(f"{value * measure.LSB_V:.9e}\n" for value in history))
    codes = model.run(image, params_file, work, "dc", history.size, {"mode": "dc", "inputs": levels},
                      noiseless=True)
    return codes[1:]


def main():
    work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    params_file, image = prepare(work)

    print("agreement_bench: sixteen DC frames on transistors")
    inputs_lsb, transistor = transistor_frames(work)

    # Run the model noiseless, because the transistor transient is.
    print("agreement_bench: the offset frame and the same inputs on the model")
    modelled = judged_codes(image, params_file, work, inputs_lsb)

    difference = modelled - transistor

    # sweep the model about every input to show how far it lies from the transistors' code
    offsets = np.arange(-SWEEP_LSB, SWEEP_LSB + SWEEP_STEP_LSB / 2, SWEEP_STEP_LSB)
    print(f"agreement_bench: the model swept {SWEEP_LSB:g} LSB about each input in {SWEEP_STEP_LSB:g} LSB steps")
    swept = model.sweep_sequence(inputs_lsb, offsets)
    sweep_levels = work / "sweep_inputs.txt"
    sweep_levels.write_text("".join(f"{value * measure.LSB_V:.9e}\n" for value in swept))
    codes = model.run(image, params_file, work, "sweep", swept.size,
                      {"mode": "dc", "inputs": sweep_levels}, noiseless=True)
    residues = measure.code_residues(offsets, codes[::2].reshape(FRAMES, offsets.size), transistor)

    with open(work / "agreement.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frame", "input_lsb", "transistor", "model", "difference", "residue_lsb"])
        for frame in range(FRAMES):
            writer.writerow([frame, f"{inputs_lsb[frame]:.3f}", transistor[frame], modelled[frame],
                             difference[frame], f"{residues[frame]:.4f}"])
            print(f"agreement_bench: frame {frame:2d} input {inputs_lsb[frame]:8.2f} LSB "
                  f"transistors {transistor[frame]:4d} model {modelled[frame]:4d} "
                  f"residue {residues[frame]:.3f} LSB")
    print(f"max_diff_lsb = {np.abs(difference).max():.0f}")
    print(f"residue_lsb = {residues.max():.4f}")
    print(f"mean_diff_lsb = {difference.mean():.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, KeyError) as error:
        print(f"agreement_bench: {error}", file=sys.stderr)
        sys.exit(1)
