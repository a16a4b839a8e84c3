"""Run the real-number model of the lane in Icarus and read its codes."""

import json
import pathlib
import subprocess

import numpy as np

from guibisar.measure import MeasurementError
from guibisar.model_params import FEEDTHROUGH_LIMIT

ROOT = pathlib.Path(__file__).resolve().parents[1]
SOURCES = ["model/model_params.sv", "model/sampler.sv", "model/cdac.sv", "model/comparator.sv",
           "model/adc_model.sv", "rtl/sar_ctrl.sv", "benches/model_tb.sv"]
SIDES = ("p", "n")
DECISIONS = 10
GROUPS = 9


def _number(value, key):
    try:
        number = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"parameter {key} is not a number") from error
    if not np.isfinite(number):
        raise MeasurementError(f"parameter {key} is not finite")
    return number


def _list(block, key, length):
    if key not in block:
        raise MeasurementError(f"parameter {key} is missing")
    values = block[key]
    if not isinstance(values, list) or len(values) != length:
        raise MeasurementError(f"parameter {key} must hold {length} values")
    return [_number(value, key) for value in values]


def flatten(params):
    """The model's "name value" pairs from the block runs' parameters."""
    try:
        pairs = {"temp_c": _number(params["temp_c"], "temp_c"),
                 "vref": _number(params["vref"], "vref"),
                 "cm_v": _number(params["cm_v"], "cm_v")}
        for side in SIDES:
            sampler = params["sampler"][side]
            for k, value in enumerate(_list(sampler, "poly", 4)):
                pairs[f"sampler.{side}.c{k}"] = value
            for k, value in enumerate(_list(sampler, "slope", 2)):
                pairs[f"sampler.{side}.d{k}"] = value
            array = params["array"][side]
            for group, value in enumerate(_list(array, "step_v", GROUPS)):
                if value <= 0:
                    raise MeasurementError(f"step of group {group} on side {side} is not positive")
                pairs[f"array.{side}.step{group}"] = value
            # The other plate's move is measured in the conversion's direction: group 8 rises, the rest fall.
            for group, value in enumerate(_list(array, "other_side_v", GROUPS)):
                pairs[f"array.{side}.cross{group}"] = value if group == GROUPS - 1 else -value
            pairs[f"array.{side}.top_cap_f"] = _number(array["top_cap_f"], "top_cap_f")
            for name in ("feedthrough", "cross_feedthrough"):
                pairs[f"array.{side}.{name}"] = _number(array[name], name)
                if not abs(pairs[f"array.{side}.{name}"]) <= FEEDTHROUGH_LIMIT:
                    raise MeasurementError(f"{name} of side {side} lies beyond {FEEDTHROUGH_LIMIT:g} either way")
            if pairs[f"array.{side}.top_cap_f"] <= 0:
                raise MeasurementError(f"top-plate capacitance of side {side} is not positive")
            leakage = params["leakage"][side]
            pairs[f"leakage.{side}.above_per_s"] = _number(leakage["above_per_s"], "above_per_s")
            pairs[f"leakage.{side}.below_per_s"] = _number(leakage["below_per_s"], "below_per_s")
        comparator = params["comparator"]
        levels = _list(comparator, "cm_v", DECISIONS)
        offsets = _list(comparator, "offset_v", DECISIONS)
        for k in range(DECISIONS):
            pairs[f"comparator.cm{k}"] = levels[k]
            pairs[f"comparator.offset{k}"] = offsets[k]
        pairs["comparator.noise_v"] = _number(comparator["noise_v"], "noise_v")
        if pairs["comparator.noise_v"] < 0:
            raise MeasurementError("comparator noise is negative")
    except KeyError as error:
        raise MeasurementError(f"parameter {error} is missing") from error
    return pairs


def sweep_sequence(inputs, offsets):
    """DC frames that sweep each input by offsets, each swept frame followed by the next input.

    A DC frame's conversion sees the next frame's input arrive halfway through, so each swept
    frame is followed by the frame that follows it in the transistor run, and the last by
    itself, as the transistor run's last level holds. The swept frames are the even ones.
    """
    inputs = np.asarray(inputs, dtype=float)
    offsets = np.asarray(offsets, dtype=float)
    if inputs.ndim != 1 or offsets.ndim != 1 or inputs.size == 0 or offsets.size == 0:
        raise MeasurementError("a sweep needs a list of inputs and a list of offsets")
    following = np.append(inputs[1:], inputs[-1])
    frames = []
    for value, after in zip(inputs, following):
        for offset in offsets:
            frames += [value + offset, after]
    return np.array(frames)


def write_params(params, path):
    pairs = flatten(params)
    path = pathlib.Path(path)
    path.write_text("".join(f"{name} {value:.9e}\n" for name, value in pairs.items()))
    return path


def read_params(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path} is not JSON: {error}") from error


def compile_model(work):
    work = pathlib.Path(work)
    image = work / "model.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0 or not image.is_file():
        raise MeasurementError(f"iverilog failed: {result.stderr.strip()}")
    return image


def read_codes(path, count):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text.isdigit() or int(text) > 1023:
            raise MeasurementError(f"{path}:{number}: {line!r} is not a code")
        codes.append(int(text))
    if len(codes) != count:
        raise MeasurementError(f"{path} holds {len(codes)} codes, {count} expected")
    return np.array(codes)


def run(image, params_file, work, name, frames, settings, noiseless=False):
    """Run one record of the model and return its codes."""
    work = pathlib.Path(work).resolve()
    out = work / f"{name}.codes"
    out.unlink(missing_ok=True)
    command = ["vvp", "-n", str(pathlib.Path(image).resolve()), f"+params={pathlib.Path(params_file).resolve()}",
               f"+out={out}", f"+frames={frames}"]
    command += [f"+{key}={value}" for key, value in settings.items()]
    if noiseless:
        command.append("+noiseless")
    result = subprocess.run(command, capture_output=True, text=True, cwd=work)
    (work / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise MeasurementError(f"model run {name} failed: {(result.stdout + result.stderr).strip()[-400:]}")
    return read_codes(out, frames)
