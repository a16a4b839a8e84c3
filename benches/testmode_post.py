#!/usr/bin/env python3
"""Transition in normal and test mode, from a testmode bench's waveforms."""

import argparse
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from benches import stimulus  # noqa: E402
from guibisar import measure  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

REQUIRED = ["time", "v(valid)", "v(bit)", "v(data9)", "v(data8)", "v(inp_source)",
            "v(inn_source)", "v(rst_n)", "v(clk)"]
HELD_CYCLES = np.arange(4, 13)


def frame_decisions(table, edges, windows, valid_edges, threshold, frame, mode, edge):
    """Share of 1 decisions of one frame on the edge it tests."""
    time = table["time"]
    if mode == "normal":
        start, stop = windows[frame]
        valid = valid_edges[(valid_edges >= start) & (valid_edges < stop)]
        if valid.size != 1:
            raise measure.MeasurementError(f"frame {frame} has {valid.size} VALID pulses")
        strobe = valid[0] + 0.25 * (stop - start) / measure.CYCLES
        msb = measure.sample_at(time, table["v(data9)"], strobe)[0] > threshold
        second = measure.sample_at(time, table["v(data8)"], strobe)[0] > threshold
        return float(msb if edge == 512 else msb and second)

    # read the held-code decisions on BIT in cycles 4 to 11 and in cycle 0 of the next frame
    strobes = measure.cycle_strobes(edges, measure.CYCLES * frame + HELD_CYCLES)
    bits = measure.sample_at(time, table["v(bit)"], strobes) > threshold
    return float(np.mean(bits))


def transitions(table, threshold, edge):
    """Transition of each sweep across one edge in LSB, keyed by (mode, edge)."""
    time = table["time"]

    # find the rising clock edges after reset
    edges = measure.clock_edges(time, table["v(rst_n)"], table["v(clk)"], threshold)
    windows = measure.frame_windows(edges, len(stimulus.testmode_frames(edge)))
    valid_edges = measure.crossings(time, table["v(valid)"], threshold)
    inputs = table["v(inp_source)"] - table["v(inn_source)"]

    # locate each sweep's transition, reading the input as the switches open
    found = {}
    for first, count, mode, _ in stimulus.sweeps(edge):
        frames = np.arange(first, first + count)
        levels = measure.sample_at(time, inputs, edges[measure.CYCLES * frames + 2]) / measure.LSB_V
        shares = [frame_decisions(table, edges, windows, valid_edges, threshold, frame, mode, edge)
                  for frame in frames]
        for level, share in zip(levels, shares):
            print(f"testmode_post: {mode:6s} edge {edge} input {level:9.3f} LSB share of ones {share:.3f}")
        found[(mode, edge)] = measure.transition(levels, shares)
        print(f"testmode_post: {mode} mode, {edge} edge at {found[(mode, edge)]:.3f} LSB")
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--edge", type=int, choices=sorted(stimulus.TESTMODE_DECKS), default=512,
                        help="the edge that the deck's sweeps cross")
    edge = parser.parse_args().edge
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    table = read_table(run_dir / "testmode.txt", REQUIRED)
    found = transitions(table, vdd / 2, edge)
    prefix = "msb_" if edge == 512 else ""
    print(f"normal_{prefix}edge_lsb = {found[('normal', edge)]:.4f}")
    print(f"test_{prefix}edge_lsb = {found[('test', edge)]:.4f}")
    print(f"{prefix}shift_lsb = {abs(found[('test', edge)] - found[('normal', edge)]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"testmode_post: {error}", file=sys.stderr)
        sys.exit(1)
