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
PLATES = ["v(xcore.topp)", "v(xcore.topn)"]
REQUIRED = (["time", "v(valid)", CLOCK, "v(sample)", "v(inp_source)", "v(inn_source)", "v(rst_n)", "v(clk)"]
            + DATA + PLATES)
# The shift is an ideal sample of an exact expression, and the table carries ten digits, so a
# hundredth of an LSB (18 uV) leaves room only for the interpolation of the linearized record.
SHIFT_TOLERANCE_LSB = 0.01
RESIDUE_BEFORE_END = 0.3e-9


def offset_pass(frame, starts, time, inputs, plates, first_input_lsb):
    """Code, estimate, applied shift and residue of the offset frame, checked against the stimulus.

    The applied shift is the input's move across the shift window, from between the first
    judged input's arrival and the window to the first judged frame's sampling instant.
    """
    if not measure.sound(frame):
        raise measure.MeasurementError(f"the offset frame gave no sound code (code {frame['code']}, "
                                       f"{frame['valid_pulses']} VALID, {frame['clock_pulses']} comparisons)")
    planned = stimulus.offset_input()
    if abs(frame["input_lsb"] - planned) > SHIFT_TOLERANCE_LSB:
        raise measure.MeasurementError(f"the offset frame converted {frame['input_lsb']:.3f} LSB, "
                                       f"not the stimulus's {planned:.2f} LSB")
    cycle = (starts[2] - starts[1]) / measure.CYCLES
    before_window = starts[1] + 0.5 * (stimulus.FIRST_STEP_CYCLES + stimulus.SHIFT_CYCLES) * cycle
    before = float(measure.sample_at(time, inputs, before_window)[0]) / measure.LSB_V
    applied = first_input_lsb - before
    expected = stimulus.offset_shift(frame["code"])
    if abs(applied - expected) > SHIFT_TOLERANCE_LSB:
        raise measure.MeasurementError(f"the deck moved the inputs by {applied:.4f} LSB where code "
                                       f"{frame['code']} asks for {expected:.4f} LSB")
    residue = float(measure.sample_at(time, plates, starts[1] - RESIDUE_BEFORE_END)[0])
    return {"code": frame["code"], "estimate_lsb": stimulus.offset_estimate(frame["code"]),
            "shift_lsb": applied, "residue_mv": residue * 1e3}


def main():
    run_dir = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    table = read_table(run_dir / "convert.txt", REQUIRED)
    time = table["time"]
    threshold = vdd / 2

    # find the rising clock edges after reset
    edges = measure.clock_edges(time, table["v(rst_n)"], table["v(clk)"], threshold)
    print(f"convert_post: {edges.size} clock edges after reset, first at {edges[0] * 1e9:.3f} ns")

    # read the offset frame and the judged frames behind it
    inputs = table["v(inp_source)"] - table["v(inn_source)"]
    frames = measure.read_frames(time, table["v(valid)"], table[CLOCK], [table[name] for name in DATA], inputs,
                                 table["v(sample)"], edges, threshold, FRAMES + 1)
    offset_frame = frames[0]
    result = measure.score(frames[1:])
    print(f"convert_post: offset frame input {offset_frame['input_lsb']:8.2f} LSB code {offset_frame['code']} "
          f"valid {offset_frame['valid_pulses']} clocks {offset_frame['clock_pulses']}")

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

    # check the shift against the estimate from the offset frame's code
    starts = measure.frame_starts(edges, FRAMES + 1)
    offset = offset_pass(offset_frame, starts, time, inputs, table[PLATES[0]] - table[PLATES[1]],
                         result["frames"][0]["input_lsb"])
    print(f"offset_code = {offset['code']}")
    print(f"offset_estimate_lsb = {offset['estimate_lsb']:.3f}")
    print(f"offset_shift_lsb = {offset['shift_lsb']:.4f}")
    print(f"offset_residue_mv = {offset['residue_mv']:.3f}")
    print(f"convert_post: the inputs moved by {offset['shift_lsb']:.4f} LSB, as the offset frame's code asks, "
          f"within {SHIFT_TOLERANCE_LSB} LSB")
    # refuse a run whose probes miss their transitions, which would leave the linearity rows blind
    if result["plausible"]:
        pairs = measure.probe_pairs([label for _, label in stimulus.convert_frames()])
        inputs_lsb = [frame["input_lsb"] for frame in result["frames"]]
        missed = measure.unstraddled(inputs_lsb, result["slope"], result["offset_lsb"] + measure.MID_EDGE, pairs)
        if missed:
            raise measure.MeasurementError(f"the probes of transitions {missed} do not straddle them "
                                           f"at a gain of {result['slope']:.4f}; regenerate the stimulus")
        print(f"convert_post: every probe pair straddles its transition by {measure.STRADDLE_MARGIN} code or more")
        print(f"offset_estimate_error_lsb = {offset['estimate_lsb'] - result['offset_lsb']:.3f}")
    print(f"good_frames = {result['good_frames']}")
    print(f"max_error_lsb = {result['max_error_lsb']:.4f}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasurementError as error:
        print(f"convert_post: {error}", file=sys.stderr)
        sys.exit(1)
