"""Sampler spectrum, pedestal and switch stress."""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guibisar import measure  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

SIGNAL_BIN = 31
FRAMES = 64
SWITCHES = ("Xswp", "Xmon")


def switch_stress(run_dir):
    """Worst terminal pair of each switch from the deck's table of net-pair maxima."""
    pairs = measure.read_pair_table(run_dir / "stress.txt")
    cells = (run_dir / "cells.spice").read_text()
    deck = (run_dir / "run.sp").read_text()
    ports, devices = measure.subcircuit_devices(cells, "bootstrap")
    worst = []
    for instance in SWITCHES:
        nets = measure.instance_nets(deck, instance)
        stress = measure.device_stress(ports, devices, nets, instance, pairs)
        for volts, device, pair in stress[:3]:
            print(f"stress: {instance} {device} {pair} {volts:.3f} V")
        worst.append(stress[0] + (instance,))
    return max(worst)


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # read the held samples
    path = run_dir / "held.txt"
    print(f"reading {path}")
    table = read_table(path, ["held_p", "held_n", "track_cm"])
    if table["held_p"].size != FRAMES:
        raise measure.MeasurementError(f"{path}: {table['held_p'].size} frames, expected {FRAMES}")

    # spectrum of the differential samples
    differential = table["held_p"] - table["held_n"]
    print(f"held differential from {differential.min():.4f} to {differential.max():.4f} V")
    print(f"sfdr_dbc = {measure.sfdr_dbc(differential, SIGNAL_BIN):.2f}")

    # common-mode step from tracking to hold
    held_cm = (table["held_p"] + table["held_n"]) / 2
    pedestal = np.mean(table["track_cm"] - held_cm)
    print(f"pedestal_mv = {abs(pedestal) * 1e3:.3f}")

    # largest voltage across two terminals of a switch device
    volts, device, pair, instance = switch_stress(run_dir)
    print(f"stress: worst is {device} {pair} in {instance}")
    print(f"stress_max_v = {volts:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, KeyError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        sys.exit(1)
