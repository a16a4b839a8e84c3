"""Parameters of the behavioural model from block simulations."""

import ast
import math
import operator
import pathlib
import re

import numpy as np

from guibisar.measure import MeasurementError

GROUPS = 9
DECISIONS = 10
SIGNAL_TERMS = 4
SLOPE_TERMS = 2

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

_OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
              ast.Div: operator.truediv, ast.USub: operator.neg, ast.UAdd: operator.pos}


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


# Capacitors of the kit and the netlist

def evaluate(expression):
    """Value of a numeric SPICE expression of numbers, + - * / and parentheses."""
    text = expression.strip().strip("'{}").replace("^", "**")
    try:
        tree = ast.parse(text, mode="eval")
    except SyntaxError as error:
        raise MeasurementError(f"cannot read the expression {expression}") from error

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.BinOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in _OPERATORS:
            return _OPERATORS[type(node.op)](walk(node.operand))
        raise MeasurementError(f"the expression {expression} is not a plain number")

    return walk(tree)


def _library_section(path, section):
    """Lines of one .LIB section of a model file."""
    lines = pathlib.Path(path).read_text().splitlines()
    inside = None
    for line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".lib" and words[1].lower() == section.lower():
            inside = []
            continue
        if inside is not None:
            if words and words[0].lower() == ".endl":
                return inside
            inside.append(line)
    raise MeasurementError(f"{path} has no section {section}")


def _param(lines, name):
    """Expression of a .param NAME = EXPRESSION line."""
    pattern = re.compile(rf"^\s*\.param\s+{name}\s*=\s*(.+?)\s*$", re.IGNORECASE)
    for line in lines:
        match = pattern.match(line)
        if match:
            return match.group(1)
    raise MeasurementError(f"no .param {name}")


def cmim_coefficients(header_text):
    """Area and perimeter capacitance of cap_cmim, its temperature terms and length scale, for the
    capacitor corner that a SPICE header selects."""
    corner = None
    for line in header_text.splitlines():
        words = line.split()
        if len(words) == 3 and words[0].lower() == ".lib" and words[1].lower().endswith("cornercap.lib"):
            corner = (pathlib.Path(words[1]), words[2])
    if corner is None:
        raise MeasurementError("the header selects no capacitor corner")
    path, section = corner
    lines = _library_section(path, section)
    area = evaluate(_param(lines, "cap_carea"))
    includes = [line.split()[1] for line in lines if line.split()[:1] == [".include"]]
    if len(includes) != 1:
        raise MeasurementError(f"{path} section {section} includes {len(includes)} files, expected one")
    models = (path.parent / includes[0].strip("'\"")).read_text()

    model = re.search(r"\.model\s+cmim_core\s+C\s*\(([^)]*)\)", models, re.IGNORECASE)
    if model is None:
        raise MeasurementError(f"{includes[0]} has no cmim_core model")
    fields = dict(re.findall(r"(\w+)\s*=\s*([^\s)]+)", model.group(1)))
    fields = {key.upper(): value for key, value in fields.items()}
    if fields.get("CJ", "").lower() != "cap_carea":
        raise MeasurementError("cmim_core does not take its area term from cap_carea")
    subcircuit = re.search(r"\.subckt\s+cap_cmim\b(.*?)\.ends", models, re.IGNORECASE | re.DOTALL)
    if subcircuit is None:
        raise MeasurementError(f"{includes[0]} has no cap_cmim subcircuit")
    scale = evaluate(_param(subcircuit.group(1).splitlines(), "sf"))
    return {"area_f_per_um2": area, "perimeter_f_per_um": evaluate(fields["CJSW"]),
            "tc1": evaluate(fields.get("TC1", "0")), "tc2": evaluate(fields.get("TC2", "0")),
            "tnom_c": evaluate(fields.get("TNOM", "27")), "scale_m": scale}


def cmim_capacitance(width_m, length_m, coefficients, temp_c):
    """Capacitance of one cap_cmim, as the kit's model computes it."""
    width = width_m / coefficients["scale_m"]
    length = length_m / coefficients["scale_m"]
    if width <= 0 or length <= 0:
        raise MeasurementError("a capacitor has no area")
    nominal = (coefficients["area_f_per_um2"] * width * length
               + coefficients["perimeter_f_per_um"] * 2 * (width + length))
    rise = temp_c - coefficients["tnom_c"]
    return nominal * (1 + coefficients["tc1"] * rise + coefficients["tc2"] * rise**2)


def _joined_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def array_groups(netlist_text, subcircuit="cdac"):
    """Width and length of every cap_cmim from the top plate to each bottom-plate port, by port.

    Ports after the top plate are the groups from 8 down to 0, the dummy and VSS. Any other
    element in the array is refused, because it would not be counted.
    """
    lines = _joined_lines(netlist_text)
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == subcircuit:
            start = index
            break
    if start is None:
        raise MeasurementError(f"no subcircuit {subcircuit} in the netlist")
    ports = [word.upper() for word in lines[start].split()[2:] if "=" not in word]
    if len(ports) != GROUPS + 3:
        raise MeasurementError(f"{subcircuit} has {len(ports)} ports, expected {GROUPS + 3}")
    top = ports[0]
    groups = {port: [] for port in ports[1:-1]}
    for line in lines[start + 1:]:
        words = line.split()
        if words[0].lower().startswith(".ends"):
            break
        settings = dict(word.lower().split("=", 1) for word in words if "=" in word)
        nodes = [word.upper() for word in words[1:] if "=" not in word]
        if not words[0].upper().startswith("X") or len(nodes) != 3 or nodes[2].lower() != "cap_cmim":
            raise MeasurementError(f"{subcircuit} holds an element other than cap_cmim: {line}")
        if nodes[0] != top or nodes[1] not in groups:
            raise MeasurementError(f"{subcircuit}: {words[0]} does not join the top plate to a port")
        copies = int(round(evaluate(settings.get("m", "1"))))
        for _ in range(copies):
            groups[nodes[1]].append((evaluate(settings["w"]), evaluate(settings["l"])))
    else:
        raise MeasurementError(f"{subcircuit} has no .ends")
    return [groups[port] for port in ports[1:-1]]


def switched_capacitance(groups, coefficients, temp_c):
    """Capacitance of each group from 0 to 8 (the dummy is left out)."""
    if len(groups) != GROUPS + 1:
        raise MeasurementError(f"expected {GROUPS} groups and a dummy, got {len(groups)}")
    by_group = [sum(cmim_capacitance(width, length, coefficients, temp_c) for width, length in group)
                for group in groups[:GROUPS]]
    if min(by_group) <= 0:
        raise MeasurementError("a group has no capacitor")
    return list(reversed(by_group))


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
