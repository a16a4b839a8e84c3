"""Own and cross feedthrough shares of the open switch pair."""

import os
import pathlib
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from guibisar import measure  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

COLUMNS = ["time", "inp", "inn", "outp", "outn", "still_outp", "still_outn"]
SMALLEST_STEP = 0.05


def shares(levels):
    """Own and cross share of each plate from three reads: before the steps, after VINP's, after VINN's.

    Each plate's move in a window, less its move in the same window of the run with the inputs
    still, is divided by the input that stepped in that window. Returns {side: (own, cross)}.
    """
    if len(levels["time"]) != 3:
        raise measure.MeasurementError(f"expected 3 reads, found {len(levels['time'])}")
    if not all(np.isfinite(levels[column]).all() for column in COLUMNS):
        raise measure.MeasurementError("a read is not a finite number")
    if not np.all(np.diff(levels["time"]) > 0):
        raise measure.MeasurementError("the reads are not in time order")
    moves = {name: np.diff(levels[name]) for name in COLUMNS[1:]}

    # check that exactly one input steps in each window
    for window, stepped, still in ((0, "inp", "inn"), (1, "inn", "inp")):
        if abs(moves[stepped][window]) < SMALLEST_STEP:
            raise measure.MeasurementError(f"{stepped} moves {moves[stepped][window]:.4f} V in window {window}, no step")
        if abs(moves[still][window]) > 1e-3 * abs(moves[stepped][window]):
            raise measure.MeasurementError(f"{still} moves {moves[still][window]:.6f} V while {stepped} steps")

    # each plate's move against the input that stepped, its drift in the still run taken off
    result = {}
    for side, other in (("p", "n"), ("n", "p")):
        plate = moves[f"out{side}"] - moves[f"still_out{side}"]
        own_window, cross_window = (0, 1) if side == "p" else (1, 0)
        result[side] = (plate[own_window] / moves[f"in{side}"][own_window],
                        plate[cross_window] / moves[f"in{other}"][cross_window])
    return result


def main():
    run_dir = pathlib.Path(os.environ["SIGNOFF_DIR"])
    path = run_dir / "levels.txt"
    print(f"reading {path}")
    result = shares(read_table(path, COLUMNS))
    worst = 0.0
    for side, (own, cross) in result.items():
        print(f"own_{side}_pct = {own * 100:.5f}")
        print(f"cross_{side}_pct = {cross * 100:.5f}")
        print(f"difference_{side}_pct = {abs(own - cross) * 100:.5f}")
        worst = max(worst, abs(own - cross))
    print(f"feedthrough_pct = {worst * 100:.5f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasurementError, OSError, KeyError) as error:
        print(f"feedthrough_post: {error}", file=sys.stderr)
        sys.exit(1)
