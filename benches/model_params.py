#!/usr/bin/env python3
"""Behavioural model parameters at one corner."""

import json
import os
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guibisar import decks  # noqa: E402
from guibisar import model_params as fit  # noqa: E402
from guibisar.measure import MeasurementError  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

DECKS = ROOT / "benches" / "model"
ARRAY_CAPACITANCE = ROOT / "benches" / "cdac_caps.sp"
CORE = ROOT / "spice" / "adc_core.spice"
CM = 0.55
SIDES = ("p", "n")
MEASURED_DECISIONS = (0, 1, 2, 3, 4)
WARMUP_FRAMES = 1
RESIDUE_LIMIT_V = 0.1 * 1.8 / 1024


class Corner:
    """The run folder, files and settings that signoff passes to a command bench."""

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_VREF", "PDK_ROOT")
                   if not os.environ.get(name)]
        if missing:
            raise MeasurementError(f"not set: {', '.join(missing)}")
        self.run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
        self.header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
        self.netlist = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        for path in (self.header, self.netlist, decks.standard_cells(), CORE):
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
        self.name = os.environ["SIGNOFF_CORNER"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.temp = float(os.environ["SIGNOFF_TEMP"])
        self.vref = float(os.environ["SIGNOFF_VREF"])
        self.seed = os.environ.get("SIGNOFF_SEED") or None


def simulate(corner, deck, with_core=True, params=None):
    """Run one deck with ngspice in the run folder and return its output, refusing any error."""
    name = pathlib.Path(deck).stem
    text = (DECKS / deck).read_text()
    if with_core:
        title, _, body = text.partition("\n")
        text = f"{title}\n.include spice/adc_core.spice\n{body}"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    output = decks.run(text, corner.run_dir, name, params)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"model_params: {name} took {seconds:.1f} s of CPU", flush=True)
    return output


def run_array(corner, group_capacitance):
    """Steps and top-plate capacitance of each side, and the sampled common mode.

    Each side is walked in a run of its own from the same start, with the comparator clocked.
    """
    reads = {}
    for side, walk in (("p", 1), ("n", 0)):
        simulate(corner, "array_steps.sp", params={"walk_p": walk})
        path = corner.run_dir / f"array_reads_{side}.txt"
        (corner.run_dir / "array_reads.txt").replace(path)
        reads[side] = read_table(path, ["plate_p", "plate_n", "late_p", "late_n"])
    array = {}
    for side, other_side in (("p", "n"), ("n", "p")):
        table = reads[side]
        walked = table[f"plate_{side}"]
        other = table[f"plate_{other_side}"]
        steps = fit.array_steps(walked)

        # check that the other side holds while this one walks
        if np.ptp(other) > 0.01 * steps[8]:
            raise MeasurementError(f"the other side moved by {np.ptp(other):.4g} V while side {side} walked")
        array[side] = {"step_v": steps,
                       "top_cap_f": fit.top_capacitance(group_capacitance, steps, corner.vref),
                       "settling_v": float(np.max(np.abs(table[f"late_{side}"][1:] - walked[1:]))),
                       "other_side_v": [float(change) for change in np.diff(other)[::-1]]}
    sampled = float((reads["p"]["plate_p"][0] + reads["p"]["plate_n"][0]) / 2)
    return array, sampled


def run_offsets(corner, levels):
    """Offset of each decision, measured at decisions 0 to 4 and interpolated in common mode for 5 to 9."""
    params = {f"cm{index}": levels[index] for index in MEASURED_DECISIONS}
    output = simulate(corner, "cmp_offset_cm.sp", with_core=False, params=params)
    names = [f"offset{index}_v" for index in MEASURED_DECISIONS]
    figures = fit.read_figures(output, names + ["pinned", "resolution_v", "q_above_v", "q_below_v"])
    fit.check_offset_search(figures["pinned"] != 0, figures["q_above_v"], figures["q_below_v"], corner.vdd)
    measured = {index: figures[f"offset{index}_v"] for index in MEASURED_DECISIONS}
    return fit.interpolate_offsets(levels, measured), figures["resolution_v"]


def run_noise(corner, level):
    """Input-referred comparator noise at the final-bit common mode."""
    output = simulate(corner, "cmp_noise_cm.sp", with_core=False, params={"vcm": level})
    figures = fit.read_figures(output, ["noise_v", "integration_v", "reset_v"])
    if figures["noise_v"] <= 0:
        raise MeasurementError("the comparator noise is not positive")
    return figures


def run_sampler(corner):
    """Fit of the held top plate on each side over the instants of a near-Nyquist sine."""
    output = simulate(corner, "sampler_fit.sp")
    sine = fit.read_figures(output, ["fin", "amplitude", "cm"])
    table = read_table(corner.run_dir / "sampler_frames.txt",
                       ["opened", "held_p", "held_n", "early_p", "early_n", "charge_p", "charge_n"])
    frames = slice(WARMUP_FRAMES, None)
    instants = table["opened"][frames]
    sampler = {}
    for side, sign in (("p", 1), ("n", -1)):
        inputs, slopes = fit.sine_inputs(instants, sine["amplitude"], sine["fin"], sign)
        inputs = inputs + sine["cm"] - CM
        held = table[f"held_{side}"][frames]
        result = fit.fit_held(inputs, slopes, held)
        if result["residue_rms_v"] > RESIDUE_LIMIT_V:
            raise MeasurementError(f"side {side}: the held fit misses by {result['residue_rms_v']:.3g} V rms")
        result["drift_v"] = float(np.max(np.abs(held - table[f"early_{side}"][frames])))

        # The frames are shorter than the converter's, so the boost capacitor must be full again
        # before every sample. A shortfall of 1 mV would move the pedestal by about 30 uV.
        result["boost_deficit_v"] = float(corner.vdd - np.min(table[f"charge_{side}"][frames]))
        if result["boost_deficit_v"] > 1e-3:
            raise MeasurementError(f"side {side}: the boost capacitor lacks {result['boost_deficit_v']:.4g} V")
        sampler[side] = result
    return sampler, int(instants.size)


def run_leakage(corner, array):
    """Leakage rates of each held top plate, above and below its input."""
    output = simulate(corner, "leakage.sp")
    figures = fit.read_figures(output, ["across_v", "p_above_a", "p_below_a", "n_above_a", "n_below_a"])
    across = figures["across_v"]
    leakage = {}
    for side in SIDES:
        capacitance = array[side]["top_cap_f"]
        leakage[side] = {"above_per_s": fit.leak_rate(figures[f"{side}_above_a"], across, capacitance),
                         "below_per_s": fit.leak_rate(figures[f"{side}_below_a"], -across, capacitance),
                         "above_a": figures[f"{side}_above_a"], "below_a": figures[f"{side}_below_a"]}
    return leakage


def run_feedthrough(corner):
    """Own and cross share of each held top plate, from each input stepped alone.

    The positive input steps first and the negative one second, so step 1 gives p's own share
    and n's cross share, and step 2 the other two.
    """
    output = simulate(corner, "feedthrough.sp")
    names = [f"{kind}_{side}_{when}{step}" for step in (1, 2) for side in SIDES for kind in ("in", "top")
             for when in ("before", "after")]
    figures = fit.read_figures(output, names)

    def share(moved, plate, step):
        return fit.feedthrough(figures[f"in_{moved}_before{step}"], figures[f"in_{moved}_after{step}"],
                               figures[f"top_{plate}_before{step}"], figures[f"top_{plate}_after{step}"])

    return {"p": {"own": share("p", "p", 1), "cross": share("n", "p", 2)},
            "n": {"own": share("n", "n", 2), "cross": share("p", "n", 1)}}


def main():
    corner = Corner()
    print(f"model_params: corner {corner.name}, seed {corner.seed}", flush=True)

    # measure the capacitance from the top plate to each group's line
    output = simulate(corner, ARRAY_CAPACITANCE, with_core=False)
    names = [f"top_fF_b{group}" for group in range(fit.GROUPS)]
    group_capacitance = fit.group_capacitance(fit.read_figures(output, names))

    # walk the arrays, then place the decisions' common modes
    array, sampled = run_array(corner, group_capacitance)
    levels = fit.decision_common_modes(sampled, array["p"]["step_v"], array["n"]["step_v"])

    # measure the comparator at those common modes
    offsets, resolution = run_offsets(corner, levels)
    noise = run_noise(corner, levels[-1])

    # fit the sampler and the hold
    sampler, instants = run_sampler(corner)
    leakage = run_leakage(corner, array)
    for side, shares in run_feedthrough(corner).items():
        array[side]["feedthrough"] = shares["own"]
        array[side]["cross_feedthrough"] = shares["cross"]

    params = {
        "corner": corner.name, "temp_c": corner.temp, "vdd": corner.vdd, "vref": corner.vref,
        "seed": corner.seed, "cm_v": CM,
        "sampler": sampler,
        "array": array,
        "comparator": {"cm_v": levels, "offset_v": offsets, "noise_v": noise["noise_v"],
                       "measured_decisions": list(MEASURED_DECISIONS), "offset_resolution_v": resolution,
                       "integration_noise_v": noise["integration_v"], "reset_noise_v": noise["reset_v"]},
        "leakage": leakage,
        "sampled_cm_v": sampled,
        "sampler_instants": instants,
        "group_cap_f": group_capacitance,
    }
    path = corner.run_dir / "params.json"
    path.write_text(json.dumps(params, indent=2) + "\n")
    print(f"model_params: wrote {path}", flush=True)

    # print the main figures
    figures = {
        "cmp_noise_uv": noise["noise_v"] * 1e6,
        "offset_msb_uv": offsets[0] * 1e6,
        "offset_second_uv": offsets[1] * 1e6,
        "offset_lsb_uv": offsets[-1] * 1e6,
        "sampled_cm_mv": sampled * 1e3,
    }
    for side in SIDES:
        figures[f"msb_step_{side}_mv"] = array[side]["step_v"][8] * 1e3
        figures[f"cross8_{side}_mv"] = array[side]["other_side_v"][8] * 1e3
        figures[f"array_gain_{side}"] = sum(array[side]["step_v"]) / (corner.vref * 511 / 512)
        figures[f"top_cap_{side}_ff"] = array[side]["top_cap_f"] * 1e15
        figures[f"sampler_gain_{side}"] = sampler[side]["poly"][1]
        figures[f"sampler_residue_{side}_uv"] = sampler[side]["residue_rms_v"] * 1e6
        figures[f"leak_above_{side}_per_s"] = leakage[side]["above_per_s"]
        figures[f"leak_below_{side}_per_s"] = leakage[side]["below_per_s"]
        figures[f"feedthrough_{side}_ppm"] = array[side]["feedthrough"] * 1e6
        figures[f"cross_feedthrough_{side}_ppm"] = array[side]["cross_feedthrough"] * 1e6
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        sys.exit(1)
