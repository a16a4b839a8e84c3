#!/usr/bin/env python3
"""Frame pulses of the power bench."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

from guibisar import measure  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

FRAMES = 2
CLOCK = "v(xcore.xcomparator.clk_eval)"
REQUIRED = ["time", "v(valid)", "v(rst_n)", "v(clk)", CLOCK]


def count_pulses(table, threshold, frames):
    """VALID and comparator clock pulses in each frame's window."""
    time = table["time"]
    edges = measure.clock_edges(time, table["v(rst_n)"], table["v(clk)"], threshold)
    windows = measure.frame_windows(edges, frames)
    if windows[-1, 1] > time[-1]:
        raise measure.MeasurementError("the record ends before the last frame's window")
    valid = measure.count_in_windows(measure.crossings(time, table["v(valid)"], threshold), windows)
    clocks = measure.count_in_windows(measure.crossings(time, table[CLOCK], threshold), windows)
    return list(zip(valid, clocks))


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    table = read_table(run_dir / "power.txt", REQUIRED)

    # count each frame's pulses
    counts = count_pulses(table, vdd / 2, FRAMES)
    bad = 0
    for index, (valid, clocks) in enumerate(counts):
        good = valid == 1 and clocks == measure.DECISIONS
        bad += not good
        print(f"power_post: frame {index} valid {valid} clocks {clocks} {'good' if good else 'bad'}")
    print(f"bad_frames = {bad}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"power_post: {error}", file=sys.stderr)
        sys.exit(1)
