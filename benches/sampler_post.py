"""Sampler spectrum, pedestal and switch stress."""

import argparse
import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guibisar import measure  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

SIGNAL_BIN = 5
FRAMES = 12
SWITCHES = ("Xsw",)
HARMONICS = 5


def harmonic_bins(frames, signal_bin, harmonics=HARMONICS):
    """Bins that harmonics 2 and up fold into; each must differ from DC, the signal and the others."""
    bins = []
    for order in range(2, harmonics + 1):
        folded = order * signal_bin % frames
        bins.append(min(folded, frames - folded))
    if len(set(bins)) < len(bins) or 0 in bins or signal_bin in bins:
        raise measure.MeasurementError(
            f"bin {signal_bin} of {frames} folds harmonics 2 to {harmonics} into bins {bins}")
    return bins


def switch_stress(run_dir, switches=SWITCHES):
    """Worst terminal pair of each switch instance from the deck's table of net-pair maxima."""
    pairs = measure.read_pair_table(run_dir / "stress.txt")
    cells = (run_dir / "cells.spice").read_text()
    deck = (run_dir / "run.sp").read_text()
    ports, devices = measure.subcircuit_devices(cells, "bootstrap")
    worst = []
    for instance in switches:
        nets = measure.instance_nets(deck, instance)
        stress = measure.device_stress(ports, devices, nets, instance, pairs)
        for volts, device, pair in stress[:3]:
            print(f"stress: {instance} {device} {pair} {volts:.3f} V")
        worst.append(stress[0] + (instance,))
    return max(worst)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frames", type=int, default=FRAMES, help="frames in the deck's record")
    parser.add_argument("--signal-bin", type=int, default=SIGNAL_BIN, help="input cycles in the record")
    parser.add_argument("--switches", nargs="+", default=SWITCHES, help="switch-pair instances whose stress counts")
    args = parser.parse_args(argv)
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])

    # read the held samples
    path = run_dir / "held.txt"
    print(f"reading {path}")
    table = read_table(path, ["held_p", "held_n", "track_cm"])
    if table["held_p"].size != args.frames:
        raise measure.MeasurementError(f"{path}: {table['held_p'].size} frames, expected {args.frames}")

    # spectrum of the differential samples
    bins = harmonic_bins(args.frames, args.signal_bin)
    print(f"signal in bin {args.signal_bin} of {args.frames}, harmonics 2 to {HARMONICS} in bins {bins}")
    differential = table["held_p"] - table["held_n"]
    print(f"held differential from {differential.min():.4f} to {differential.max():.4f} V")
    print(f"sfdr_dbc = {measure.sfdr_dbc(differential, args.signal_bin):.2f}")

    # common-mode step from tracking to hold
    held_cm = (table["held_p"] + table["held_n"]) / 2
    pedestal = np.mean(table["track_cm"] - held_cm)
    print(f"pedestal_mv = {abs(pedestal) * 1e3:.3f}")

    # largest voltage across two terminals of a switch device
    volts, device, pair, instance = switch_stress(run_dir, args.switches)
    print(f"stress: worst is {device} {pair} in {instance}")
    print(f"stress_max_v = {volts:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, KeyError) as error:
        print(f"sampler_post: {error}", file=sys.stderr)
        sys.exit(1)
