"""Tests of the convert bench's offset pass."""

import re

import numpy as np
import pytest

from benches import convert_post, stimulus
from guibisar import measure

OFFSETS = (-4.0, -3.3, -2.45, -1.2, -0.3, 0.0, 0.35, 1.15, 2.6, 3.7, 4.0)
PERIOD = 1 / 150e6
FIRST_EDGE = 25e-9
RELEASE = 20e-9
VDD = 1.2


def quantize(inputs_lsb, gain, offset):
    """Codes of an ideal quantizer whose transfer is moved up by offset codes, as a comparator offset would."""
    return np.clip(np.floor(gain * np.asarray(inputs_lsb, dtype=float) + 512 + offset), 0, 1023).astype(int)


def judged_inputs():
    return np.array([level for level, _ in stimulus.convert_frames()])


def pairs():
    return measure.probe_pairs([label for _, label in stimulus.convert_frames()])


def missed(inputs, gain, offset):
    line = measure.linearity(inputs, quantize(inputs, gain, offset))
    return measure.unstraddled(inputs, line["slope"], line["offset_lsb"] + measure.MID_EDGE, pairs())


# Estimate and shift

# The offset frame's input lies on the stimulus's 0.01 LSB grid, so its code sits within
# half a grid step of the code's centre.
GRID_CODES = 0.006


def test_a_converter_without_offset_reads_the_reference_code_and_is_not_moved():
    code = int(quantize([stimulus.offset_input()], stimulus.NOMINAL_GAIN, 0.0)[0])
    print("offset frame:", stimulus.offset_input(), "LSB, code", code)
    assert code == stimulus.OFFSET_CODE
    assert stimulus.offset_estimate(code) == pytest.approx(0.0, abs=GRID_CODES)
    assert stimulus.offset_shift(code) == pytest.approx(0.0, abs=GRID_CODES)


def test_known_codes_give_known_shifts():
    assert stimulus.offset_estimate(539) == pytest.approx(4.0, abs=GRID_CODES)
    assert stimulus.offset_shift(539) == pytest.approx(-4.0 / stimulus.NOMINAL_GAIN, abs=GRID_CODES)
    assert stimulus.offset_estimate(531) == pytest.approx(-4.0, abs=GRID_CODES)
    assert stimulus.offset_shift(531) == pytest.approx(4.0 / stimulus.NOMINAL_GAIN, abs=GRID_CODES)


@pytest.mark.parametrize("gain", stimulus.GAINS)
@pytest.mark.parametrize("offset", OFFSETS)
def test_the_estimate_lies_within_half_a_code_of_the_offset(gain, offset):
    code = int(quantize([stimulus.offset_input()], gain, offset)[0])
    estimate = stimulus.offset_estimate(code)
    shift = stimulus.offset_shift(code)
    # the gain's own spread moves the offset frame's code by under a tenth of a code
    bound = 0.5 + abs(gain - stimulus.NOMINAL_GAIN) * stimulus.offset_input() + 1e-3
    print(f"gain {gain} offset {offset:+.2f}: code {code} estimate {estimate:+.3f} shift {shift:+.3f} LSB")
    assert abs(estimate - offset) <= bound
    assert abs(shift + offset / stimulus.NOMINAL_GAIN) <= bound / stimulus.NOMINAL_GAIN


@pytest.mark.parametrize("gain", stimulus.GAINS[1:])
@pytest.mark.parametrize("offset", OFFSETS)
def test_every_pair_straddles_after_the_shift(gain, offset):
    code = int(quantize([stimulus.offset_input()], gain, offset)[0])
    inputs = judged_inputs() + stimulus.offset_shift(code)
    assert missed(inputs, gain, offset) == []


@pytest.mark.parametrize("offset", [4.0, -4.0, 2.2, -1.6])
def test_offsets_beyond_the_probes_miss_without_the_shift(offset):
    gain = stimulus.GAINS[2]
    failed = missed(judged_inputs(), gain, offset)
    print(f"offset {offset:+}: unstraddled {failed}")
    assert failed != []


@pytest.mark.parametrize("offset", [4.0, -4.0])
def test_a_doubled_or_inverted_shift_misses(offset):
    gain = stimulus.GAINS[2]
    code = int(quantize([stimulus.offset_input()], gain, offset)[0])
    shift = stimulus.offset_shift(code)
    assert missed(judged_inputs() + 2 * shift, gain, offset) != []
    assert missed(judged_inputs() - shift, gain, offset) != []


@pytest.mark.parametrize("code", [None, -1, 1024, 535.0, "535", True])
def test_a_garbled_code_has_no_estimate(code):
    with pytest.raises(ValueError):
        stimulus.offset_estimate(code)


def deck_shift(code, vdd):
    """Shift in LSB that the convert deck's B source gives for code, with DATA at 0 and vdd."""
    text = stimulus.CONVERT_DECK.read_text()
    match = re.search(r"^Bshift_estimate shift_estimate 0 V=(.+)$", text, re.M)
    assert match, "the convert deck has no shift estimate"
    expression = match.group(1).replace("{lsb/", "(1/").replace("}", ")").replace("{vdd", f"({vdd}")
    for bit in range(10):
        level = vdd if (code >> bit) & 1 else 0.0
        expression = re.sub(rf"v\(data{bit}\)", repr(level), expression)
    return eval(expression, {"__builtins__": {}})


@pytest.mark.parametrize("vdd", [1.08, 1.2, 1.32])
@pytest.mark.parametrize("code", [531, 533, 535, 536, 539, 0, 1023])
def test_the_deck_shifts_as_the_python_estimate(code, vdd):
    assert deck_shift(code, vdd) == pytest.approx(stimulus.offset_shift(code), abs=1e-6)


# Convert post on a synthetic record

def synthetic_table(path, gain, offset, shift_factor=1.0, offset_input=None, drop_offset_valid=False,
                    frames=17, plates=True):
    """Write a wrdata table of an offset frame and the judged frames from an ideal quantizer."""
    offset_input = stimulus.offset_input() if offset_input is None else offset_input
    judged = judged_inputs()
    offset_code = int(quantize([offset_input], gain, offset)[0])
    shift = shift_factor * stimulus.offset_shift(offset_code)
    levels = [offset_input] + list(judged + shift)
    codes = [offset_code] + list(quantize(judged + shift, gain, offset))
    time = np.arange(0, FIRST_EDGE + (12 * frames + 2) * PERIOD, 50e-12)
    columns = {name: np.zeros_like(time) for name in convert_post.REQUIRED}
    columns["time"] = time

    def high(name, start, width, level=VDD):
        columns[name][(time >= start) & (time < start + width)] = level

    high("v(rst_n)", RELEASE, time[-1])
    for cycle in range(-2, 12 * frames + 2):
        high("v(clk)", FIRST_EDGE + cycle * PERIOD, PERIOD / 2)
    differential = np.full_like(time, offset_input)
    for frame in range(frames):
        start = FIRST_EDGE + 12 * frame * PERIOD
        high("v(sample)", start + 0.5 * PERIOD + 1e-9, 1.5 * PERIOD)
        for cycle in range(2, 12):
            high(convert_post.CLOCK, start + (cycle + 0.5) * PERIOD + 0.4e-9, 0.4 * PERIOD)
        if not (frame == 0 and drop_offset_valid):
            high("v(valid)", start + 12 * PERIOD + 1e-9, PERIOD)
        for index, name in enumerate(convert_post.DATA):
            if (codes[frame] >> (9 - index)) & 1:
                high(name, start + 12 * PERIOD + 1e-9, 12 * PERIOD)
        if frame == 0:
            continue
        arrival = start + (stimulus.FIRST_STEP_CYCLES if frame == 1 else -6) * PERIOD
        differential[time >= arrival] = judged[frame - 1]
    differential[time >= FIRST_EDGE + (12 + stimulus.SHIFT_CYCLES) * PERIOD] += shift
    columns["v(inp_source)"] = 0.55 + differential * measure.LSB_V / 2
    columns["v(inn_source)"] = 0.55 - differential * measure.LSB_V / 2
    end = FIRST_EDGE + 12 * PERIOD
    high("v(xcore.topp)", end - 2e-9, 2e-9, 0.5306)
    high("v(xcore.topn)", end - 2e-9, 2e-9, 0.5294)
    names = [name for name in columns if plates or name not in convert_post.PLATES]
    table = np.column_stack([columns[name] for name in names])
    np.savetxt(path / "convert.txt", table, fmt="%.10e", header=" ".join(names), comments="")


def run_post(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    convert_post.main()
    output = capsys.readouterr().out
    print(output)
    return dict(re.findall(r"^(\w+) = (\S+)$", output, re.M))


@pytest.mark.parametrize("offset", [4.0, -4.0, 1.3])
def test_post_reads_the_offset_frame_and_passes_a_shifted_run(tmp_path, monkeypatch, capsys, offset):
    gain = stimulus.GAINS[2]
    synthetic_table(tmp_path, gain, offset)
    figures = run_post(tmp_path, monkeypatch, capsys)
    code = int(quantize([stimulus.offset_input()], gain, offset)[0])
    assert int(figures["offset_code"]) == code
    assert float(figures["offset_shift_lsb"]) == pytest.approx(stimulus.offset_shift(code), abs=2e-3)
    assert float(figures["offset_estimate_lsb"]) == pytest.approx(stimulus.offset_estimate(code), abs=2e-3)
    assert float(figures["offset_residue_mv"]) == pytest.approx(1.2, abs=1e-3)
    assert float(figures["offset_estimate_error_lsb"]) == pytest.approx(0.0, abs=0.5 + 0.01)
    assert int(figures["good_frames"]) == 16
    rows = (tmp_path / "frames.csv").read_text().splitlines()
    assert len(rows) == 17


@pytest.mark.parametrize("factor", [2.0, -1.0, 0.0, 1.02, 0.98])
def test_post_refuses_a_shift_other_than_the_estimate(tmp_path, monkeypatch, capsys, factor):
    synthetic_table(tmp_path, stimulus.GAINS[2], 4.0, shift_factor=factor)
    with pytest.raises(measure.MeasurementError, match="moved the inputs"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_refuses_an_offset_frame_without_valid(tmp_path, monkeypatch, capsys):
    synthetic_table(tmp_path, stimulus.GAINS[2], 2.0, drop_offset_valid=True)
    with pytest.raises(measure.MeasurementError, match="offset frame gave no sound code"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_refuses_an_offset_frame_at_another_input(tmp_path, monkeypatch, capsys):
    synthetic_table(tmp_path, stimulus.GAINS[2], 0.0, offset_input=stimulus.offset_input() + 0.5)
    with pytest.raises(measure.MeasurementError, match="offset frame converted"):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_refuses_a_record_without_the_offset_frame(tmp_path, monkeypatch, capsys):
    synthetic_table(tmp_path, stimulus.GAINS[2], 0.0, frames=16)
    with pytest.raises(measure.MeasurementError):
        run_post(tmp_path, monkeypatch, capsys)


def test_post_refuses_a_table_without_the_plates(tmp_path, monkeypatch, capsys):
    synthetic_table(tmp_path, stimulus.GAINS[2], 0.0, plates=False)
    with pytest.raises(measure.MeasurementError, match="lacks"):
        run_post(tmp_path, monkeypatch, capsys)
