#!/usr/bin/env python3
"""Step errors, top-plate load and outer ring of the drawn array."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from guibisar.measure import MeasurementError  # noqa: E402
from guibisar.model_params import read_figures  # noqa: E402

UNITS = 512
LINES = {"b8": 256, "b7": 128, "b6": 64, "b5": 32, "b4": 16,
         "b3": 8, "b2": 4, "b1": 2, "b0": 1, "bd": 1}
# TOP's own load must equal the units and TOP to VSS, which were driven apart
SUM_TOLERANCE = 0.005
# The split array differs from the array only in the ties of the ring and the plane
SPLIT_TOLERANCE = 0.02
SPLIT_PARTS = ("ring", "plane", "vss")
RING = re.compile(r"^cdac: ring (\w+) units = (\d+) of ([\d.]+)", re.MULTILINE)
DEFAULT_LAYOUT_LOG = "build/layout/cdac.log"


def step_errors(top_ff):
    """Each line's error in LSB (512 C_k / C_units - w_k) and C_units."""
    missing = [line for line in LINES if line not in top_ff]
    if missing:
        raise MeasurementError(f"no capacitance for {', '.join(missing)}")
    for line in LINES:
        if not top_ff[line] > 0:
            raise MeasurementError(f"capacitance of {line} to TOP is not positive: {top_ff[line]}")
    units_ff = sum(top_ff[line] for line in LINES)
    return {line: UNITS * top_ff[line] / units_ff - weight
            for line, weight in LINES.items()}, units_ff


def split_parts(split_ff, units_ff, top_vss_ff):
    """TOP to the ring, the plane and the substrate tie of the split array, checked against the array.

    split_ff holds the currents read on the split array: ring, plane, vss (the substrate tie
    alone) and top (TOP's whole load there). Its units must equal the array's, and its three
    parts must add up to the array's TOP to VSS, within SPLIT_TOLERANCE.
    """
    missing = [part for part in SPLIT_PARTS + ("top",) if part not in split_ff]
    if missing:
        raise MeasurementError(f"no split capacitance for {', '.join(missing)}")
    for part in SPLIT_PARTS:
        if split_ff[part] < 0:
            raise MeasurementError(f"TOP to the split array's {part} is negative: {split_ff[part]} fF")
    parts_ff = sum(split_ff[part] for part in SPLIT_PARTS)
    split_units_ff = split_ff["top"] - parts_ff
    if abs(split_units_ff - units_ff) > SPLIT_TOLERANCE * units_ff:
        raise MeasurementError(f"the split array's units {split_units_ff:.3f} fF differ from "
                               f"the array's {units_ff:.3f} fF")
    if abs(parts_ff - top_vss_ff) > SPLIT_TOLERANCE * top_vss_ff + 0.05:
        raise MeasurementError(f"ring, plane and substrate {parts_ff:.3f} fF do not add up to "
                               f"TOP to VSS {top_vss_ff:.3f} fF")
    return {part: split_ff[part] for part in SPLIT_PARTS}


def worst(errors):
    """Line with the largest error magnitude, and that magnitude."""
    line = max(errors, key=lambda name: abs(errors[name]))
    return line, abs(errors[line])


def ring_shares(text):
    """Units of each line on the outer ring and their share by size, from the layout log."""
    shares = {match.group(1).lower(): (int(match.group(2)), float(match.group(3)))
              for match in RING.finditer(text)}
    missing = [line for line in LINES if line not in shares]
    if missing:
        raise MeasurementError(f"layout log lists no ring share for {', '.join(missing)}")
    return shares


def split_main(run_dir):
    """Print TOP to VSS of the array beside its split into the ring, the plane and the substrate."""
    names = ["top_fF_vss", "total_fF_top"] + [f"split_fF_{part}" for part in SPLIT_PARTS + ("top",)]
    figures = read_figures((run_dir / "run.log").read_text(), names)
    print(f"cdac_caps_post: read {len(names)} capacitances from {run_dir / 'run.log'}")
    top_vss_ff = figures["top_fF_vss"]
    if top_vss_ff < 0:
        raise MeasurementError(f"TOP to VSS is negative: {top_vss_ff} fF")
    units_ff = figures["total_fF_top"] - top_vss_ff
    parts = split_parts({part: figures[f"split_fF_{part}"] for part in SPLIT_PARTS + ("top",)},
                        units_ff, top_vss_ff)
    print(f"c_units_pf = {units_ff / 1000:.5f}")
    print(f"c_top_vss_ff = {top_vss_ff:.3f}")
    print(f"attenuation = {units_ff / (units_ff + top_vss_ff):.5f}")
    print("cdac_caps_post: TOP to VSS split on cdac_split, the ring and the plane on nets of their own")
    print(f"c_top_ring_ff = {parts['ring']:.3f}")
    print(f"c_top_plane_ff = {parts['plane']:.3f}")
    print(f"c_top_substrate_ff = {parts['vss']:.3f}")


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    if not (run_dir / "run.log").is_file():
        raise MeasurementError(f"no run.log in {run_dir}")
    if sys.argv[1:] == ["--split"]:
        split_main(run_dir)
        return
    layout_log = pathlib.Path(sys.argv[1] if len(sys.argv) > 1 else DEFAULT_LAYOUT_LOG)
    if not layout_log.is_file():
        raise MeasurementError(f"no layout log {layout_log}")

    # read the deck's capacitances
    names = [f"top_fF_{line}" for line in LINES] + ["top_fF_vss", "total_fF_top"]
    figures = read_figures((run_dir / "run.log").read_text(), names)
    top_ff = {line: figures[f"top_fF_{line}"] for line in LINES}
    top_vss_ff = figures["top_fF_vss"]
    print(f"cdac_caps_post: read {len(names)} capacitances from {run_dir / 'run.log'}")

    # check that the array's parts add up to TOP's own load
    errors, units_ff = step_errors(top_ff)
    whole_ff = figures["total_fF_top"]
    if abs(units_ff + top_vss_ff - whole_ff) > SUM_TOLERANCE * whole_ff:
        raise MeasurementError(f"units {units_ff:.3f} fF and TOP to VSS {top_vss_ff:.3f} fF "
                               f"do not add up to TOP's load {whole_ff:.3f} fF")
    if top_vss_ff < 0:
        raise MeasurementError(f"TOP to VSS is negative: {top_vss_ff} fF")

    # print the array and each line's step
    print(f"c_units_pf = {units_ff / 1000:.5f}")
    print(f"c_top_vss_ff = {top_vss_ff:.3f}")
    print(f"attenuation = {units_ff / (units_ff + top_vss_ff):.5f}")
    for line, error in errors.items():
        print(f"step_error_{line}_lsb = {error:+.4f}")
    line, magnitude = worst(errors)
    print(f"cdac_caps_post: largest step error on {line.upper()}")
    print(f"step_error_lsb = {magnitude:.4f}")

    # print each line's share of the outer ring against its share by size
    shares = ring_shares(layout_log.read_text())
    print(f"cdac_caps_post: ring shares from {layout_log}")
    for line in LINES:
        units, target = shares[line]
        print(f"ring_units_{line} = {units}")
        print(f"ring_target_{line} = {target:.2f}")
    deviation = max(abs(units - target) for units, target in shares.values())
    print(f"ring_deviation_units = {deviation:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"cdac_caps_post: {error}", file=sys.stderr)
        sys.exit(1)
