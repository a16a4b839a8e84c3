"""Parameters of the behavioural model from block simulations."""

import math
import re

import numpy as np

from guibisar.measure import MeasurementError

GROUPS = 9
DECISIONS = 10
SIGNAL_TERMS = 4
SLOPE_TERMS = 2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# Simulator output

def read_figures(text, names):
    """Values of 'name = number' lines; every name must appear, and the last one counts."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        if name.lower() not in found:
            raise MeasurementError(f"no figure {name} in the output")
        try:
            value = float(found[name.lower()])
        except ValueError as error:
            raise MeasurementError(f"figure {name} is not a number: {found[name.lower()]}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
        values[name] = value
    return values


# Array capacitance

def group_capacitance(figures):
    """Capacitance from the top plate to each group's line, groups 0 to 8, in farads.

    figures holds top_fF_b0 to top_fF_b8, the array's own capacitance deck's reading of each line.
    """
    values = []
    for group in range(GROUPS):
        name = f"top_fF_b{group}"
        if name not in figures:
            raise MeasurementError(f"no capacitance {name}")
        if not figures[name] > 0:
            raise MeasurementError(f"{name} is not positive: {figures[name]}")
        values.append(figures[name] * 1e-15)
    return values


# Array

def array_steps(reads):
    """Step of each group from 0 to 8, in volts, from one side's plate read before the first step and
    after each step (group 8 rising first, then groups 7 to 0 falling)."""
    reads = np.asarray(reads, dtype=float)
    if reads.shape != (GROUPS + 1,) or not np.all(np.isfinite(reads)):
        raise MeasurementError(f"expected {GROUPS + 1} finite plate reads")
    changes = np.diff(reads)
    if changes[0] <= 0:
        raise MeasurementError("the plate did not rise when group 8 rose")
    if np.any(changes[1:] >= 0):
        raise MeasurementError("the plate did not fall at every step of groups 7 to 0")
    steps = np.abs(changes)
    return [float(step) for step in steps[::-1]]


def top_capacitance(group_capacitance, steps, vref):
    """Whole capacitance on the top plate, from the sum of the steps of the switched groups."""
    if len(group_capacitance) != GROUPS or len(steps) != GROUPS:
        raise MeasurementError(f"expected {GROUPS} groups")
    total_step = float(np.sum(steps))
    if total_step <= 0 or vref <= 0:
        raise MeasurementError("steps and reference must be positive")
    return float(np.sum(group_capacitance)) * vref / total_step


def decision_common_modes(sampled_cm, steps_p, steps_n):
    """Top-plate common mode before each decision, from the sampled level and the mean steps.

    Group 8 rises on one side before decision 1, and group g falls on one side before decision 9 - g.
    """
    steps = (np.asarray(steps_p, dtype=float) + np.asarray(steps_n, dtype=float)) / 2
    if steps.shape != (GROUPS,):
        raise MeasurementError(f"expected {GROUPS} steps a side")
    levels = [float(sampled_cm), float(sampled_cm + steps[8] / 2)]
    for group in range(7, -1, -1):
        levels.append(levels[-1] - float(steps[group]) / 2)
    return levels


def interpolate_offsets(levels, measured):
    """Offset of every decision, linear in common mode between the measured decisions.

    measured maps a decision to its offset. A level outside the measured ones is extended from
    the two nearest.
    """
    if len(measured) < 2:
        raise MeasurementError("two or more measured decisions are needed")
    points = sorted((levels[index], offset) for index, offset in measured.items())
    grid = np.array([point[0] for point in points])
    values = np.array([point[1] for point in points])
    if np.any(np.diff(grid) <= 0):
        raise MeasurementError("two measured decisions share a common mode")
    result = []
    for index, level in enumerate(levels):
        if index in measured:
            result.append(float(measured[index]))
            continue
        right = int(np.clip(np.searchsorted(grid, level), 1, grid.size - 1))
        left = right - 1
        share = (level - grid[left]) / (grid[right] - grid[left])
        result.append(float(values[left] + share * (values[right] - values[left])))
    return result


def check_offset_search(pinned, above, below, vdd):
    """Refuse a search that ended at its span, or a comparator whose Q does not rise with TOPP - TOPN."""
    if pinned:
        raise MeasurementError("an offset lies at the edge of the search span")
    if not above > vdd / 2:
        raise MeasurementError("Q is low just above the offset")
    if not below < vdd / 2:
        raise MeasurementError("Q is high just below the offset")


# Sampler

def sine_inputs(times, amplitude, frequency, sign):
    """One side's input from the common mode, and its slope, for a sine of the given differential amplitude."""
    phase = 2 * math.pi * frequency * np.asarray(times, dtype=float)
    peak = sign * amplitude / 2
    return peak * np.sin(phase), peak * 2 * math.pi * frequency * np.cos(phase)


def fit_held(inputs, slopes, held):
    """Least-squares fit of held = c0 + c1 x + c2 x^2 + c3 x^3 + (d0 + d1 x) dx/dt.

    Returns the four c, the two d, and the rms and largest residue in volts.
    """
    inputs = np.asarray(inputs, dtype=float)
    slopes = np.asarray(slopes, dtype=float)
    held = np.asarray(held, dtype=float)
    if not (inputs.shape == slopes.shape == held.shape) or inputs.ndim != 1:
        raise MeasurementError("inputs, slopes and held values differ in shape")
    terms = SIGNAL_TERMS + SLOPE_TERMS
    if inputs.size < terms + 2:
        raise MeasurementError(f"{inputs.size} samples are too few for {terms} terms")
    if not (np.all(np.isfinite(inputs)) and np.all(np.isfinite(slopes)) and np.all(np.isfinite(held))):
        raise MeasurementError("a sample is not finite")

    # scale the slope columns to volts so the matrix is well conditioned
    time_scale = np.max(np.abs(inputs)) / max(np.max(np.abs(slopes)), 1e-30)
    columns = [inputs**power for power in range(SIGNAL_TERMS)]
    columns += [slopes * time_scale, inputs * slopes * time_scale]
    matrix = np.column_stack(columns)
    if np.linalg.matrix_rank(matrix) < terms:
        raise MeasurementError("the samples do not determine every term")
    solution, _, _, _ = np.linalg.lstsq(matrix, held, rcond=None)
    residue = held - matrix @ solution
    solution[SIGNAL_TERMS:] *= time_scale
    return {"poly": [float(value) for value in solution[:SIGNAL_TERMS]],
            "slope": [float(value) for value in solution[SIGNAL_TERMS:]],
            "residue_rms_v": float(np.sqrt(np.mean(residue**2))),
            "residue_max_v": float(np.max(np.abs(residue)))}


# Leakage

def leak_rate(current_a, top_minus_input_v, top_cap_f):
    """Rate g of dV/dt = -g (V_top - V_in) from the current that a source holding the plate
    carries from the plate into the source (ngspice's i(V) with the source's plus on the plate)."""
    if top_minus_input_v == 0 or top_cap_f <= 0:
        raise MeasurementError("the held voltage and the capacitance must not be zero")
    if not math.isfinite(current_a):
        raise MeasurementError("the leakage current is not finite")
    return -current_a / (top_cap_f * top_minus_input_v)


# Feedthrough

FEEDTHROUGH_LIMIT = 0.05
INPUT_SWING_MIN_V = 0.1


def feedthrough(input_before, input_after, top_before, top_after):
    """Signed share of an input's move that reaches a held top plate.

    The share is negative where the replica of the other input outweighs the switch's own
    coupling. A share beyond FEEDTHROUGH_LIMIT either way is refused.
    """
    for value in (input_before, input_after, top_before, top_after):
        if not math.isfinite(value):
            raise MeasurementError("a feedthrough reading is not finite")
    swing = input_after - input_before
    if abs(swing) < INPUT_SWING_MIN_V:
        raise MeasurementError(f"the input moved only {swing:.3g} V")
    share = (top_after - top_before) / swing
    if not abs(share) <= FEEDTHROUGH_LIMIT:
        raise MeasurementError(f"the top plate took {share:.4g} of the input's move")
    return share
