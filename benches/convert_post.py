#!/usr/bin/env python3
"""Judge the convert bench's frames from its waveform table."""

import csv
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))


from benches import stimulus  # noqa: E402
from guibisar import measure  # noqa: E402
from guibisar.waves import read_table  # noqa: E402

FRAMES = 16
DATA = [f"v(data{bit})" for bit in range(9, -1, -1)]
CLOCK = "v(xcore.xcomparator.clk_eval)"
REQUIRED = ["time", "v(valid)", CLOCK, "v(sample)", "v(inp_source)", "v(inn_source)", "v(rst_n)", "v(clk)"] + DATA


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    table = read_table(run_dir / "convert.txt", REQUIRED)
    time = table["time"]
    threshold = vdd / 2

    # find the rising clock edges after reset
    edges = measure.clock_edges(time, table["v(rst_n)"], table["v(clk)"], threshold)
    print(f"convert_post: {edges.size} clock edges after reset, first at {edges[0] * 1e9:.3f} ns")

    inputs = table["v(inp_source)"] - table["v(inn_source)"]
    result = measure.judge_frames(time, table["v(valid)"], table[CLOCK],
                                  [table[name] for name in DATA], inputs, table["v(sample)"], edges,
                                  threshold, FRAMES)

    # report each frame
    with open(run_dir / "frames.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["frame", "input_lsb", "code", "valid_pulses", "clock_pulses", "error_lsb", "good"])
        for index, frame in enumerate(result["frames"]):
            error = frame.get("error_lsb", float("nan"))
            writer.writerow([index, f"{frame['input_lsb']:.3f}", frame["code"], frame["valid_pulses"],
                             frame["clock_pulses"], f"{error:.3f}", int(frame["good"])])
            print(f"convert_post: frame {index:2d} input {frame['input_lsb']:8.2f} LSB code {frame['code']} "
                  f"valid {frame['valid_pulses']} clocks {frame['clock_pulses']} error {error:6.2f} LSB")
    print(f"slope = {result['slope']:.5f}")
    print(f"offset_lsb = {result['offset_lsb']:.3f}")
    margins = [frame["sample_margin"] for frame in result["frames"] if frame["sample_margin"] is not None]
    if margins:
        print(f"sample_margin_ns = {min(margins) * 1e9:.3f}")
    # refuse a run whose probes miss their transitions, which would leave the linearity rows blind
    if result["plausible"]:
        pairs = measure.probe_pairs([label for _, label in stimulus.convert_frames()])
        inputs_lsb = [frame["input_lsb"] for frame in result["frames"]]
        missed = measure.unstraddled(inputs_lsb, result["slope"], result["offset_lsb"] + measure.MID_EDGE, pairs)
        if missed:
            raise measure.MeasurementError(f"the probes of transitions {missed} do not straddle them "
                                           f"at a gain of {result['slope']:.4f}; regenerate the stimulus")
        print(f"convert_post: every probe pair straddles its transition by {measure.STRADDLE_MARGIN} code or more")
    print(f"good_frames = {result['good_frames']}")
    print(f"max_error_lsb = {result['max_error_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
