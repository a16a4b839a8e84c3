"""Known-answer tests of the frame, linearity and spectrum measurements."""

import numpy as np
import pytest

from benches import stimulus
from guibisar import measure
from guibisar.measure import MeasurementError

CODES = np.array([28, 92, 157, 221, 286, 350, 415, 479, 544, 608, 673, 737, 802, 866, 931, 995])


def ideal_codes(inputs_lsb):
    """Ideal quantizer: code c covers (c - 512) to (c - 511) LSB."""
    return np.clip(np.floor(np.asarray(inputs_lsb) + 512), 0, 1023)


# Crossings

def test_crossings_find_rising_and_falling_edges_of_a_ramp():
    time = np.linspace(0, 4e-9, 401)
    wave = np.interp(time, [0, 1e-9, 2e-9, 3e-9, 4e-9], [0, 1.2, 1.2, 0, 0])
    print("crossings: ramp up 0-1 ns, down 2-3 ns")
    assert measure.crossings(time, wave, 0.6) == pytest.approx([0.5e-9], abs=1e-13)
    assert measure.crossings(time, wave, 0.6, rising=False) == pytest.approx([2.5e-9], abs=1e-13)


def test_crossings_refuse_a_garbled_record():
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([], [], 0.5)
    with pytest.raises(MeasurementError):
        measure.crossings([0, 1, 2], ["a", "b", "c"], 0.5)


# Linearity

def test_ideal_staircase_on_code_centres_has_no_error():
    inputs = measure.code_centre_lsb(CODES)
    assert not np.any(inputs == 0), "no stimulus may sit at 0 V"
    codes = ideal_codes(inputs)
    assert np.array_equal(codes, CODES)
    line = measure.linearity(inputs, codes)
    print("ideal staircase:", line["slope"], line["offset_lsb"], line["max_error_lsb"])
    assert line["plausible"]
    assert line["slope"] == pytest.approx(1.0, abs=1e-12)
    assert line["offset_lsb"] == pytest.approx(0.0, abs=1e-9)
    assert line["max_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_half_lsb_shift_of_the_stimulus_lands_on_edges():
    inputs = measure.code_centre_lsb(CODES) + 0.5
    assert np.array_equal(ideal_codes(inputs), CODES + 1), "centres moved half an LSB reach the next code"


def test_gain_error_and_offset_inside_bounds_are_removed_by_the_fit():
    inputs = measure.code_centre_lsb(CODES)
    codes = np.round(0.98 * inputs + 511.5 + 6.0)
    line = measure.linearity(inputs, codes)
    assert line["plausible"]
    assert line["slope"] == pytest.approx(0.98, abs=0.002)
    assert line["offset_lsb"] == pytest.approx(6.0, abs=0.6)
    assert line["max_error_lsb"] < 1.0


@pytest.mark.parametrize("position", [0, 7, 15])
def test_one_code_off_by_three_is_the_worst_error_wherever_it_sits(position):
    inputs = measure.code_centre_lsb(CODES)
    codes = ideal_codes(inputs)
    codes[position] += 3
    line = measure.linearity(inputs, codes)
    worst = int(np.argmax(np.abs(line["errors_lsb"])))
    print("worst error at", worst, line["max_error_lsb"])
    assert worst == position
    assert 2.0 < line["max_error_lsb"] < 3.0


@pytest.mark.parametrize("name, codes", [
    ("stuck at zero", np.zeros(16)),
    ("inverted", 1023 - CODES),
    ("gain of two", np.clip(2 * (CODES - 511.5) + 511.5, 0, 1023)),
    ("half gain", np.round(0.5 * (CODES - 511.5) + 511.5)),
    ("offset of 40 LSB", CODES + 40),
])
def test_implausible_transfers_fail_linearity(name, codes):
    line = measure.linearity(measure.code_centre_lsb(CODES), codes)
    print(name, line["slope"], line["offset_lsb"], line["max_error_lsb"])
    assert not line["plausible"]
    assert line["max_error_lsb"] > 2.0


def test_linearity_refuses_missing_or_short_input():
    with pytest.raises(MeasurementError):
        measure.linearity([], [])
    with pytest.raises(MeasurementError):
        measure.linearity([1.0, 2.0], [1.0, 2.0])
    with pytest.raises(MeasurementError):
        measure.linearity([1.0, 2.0, 3.0], [1.0, 2.0])


# Frames

PERIOD = 1 / 150e6
FIRST_EDGE = 25e-9
VDD = 1.2


def synthetic_record(codes, inputs_lsb, drop_clock=None, extra_valid=None, late_valid=False,
                     sample_until=2.0):
    """Waveforms of a converter that outputs the given codes, one frame each.

    SAMPLE is high from half a cycle into each frame to sample_until cycles,
    both plus the 1 ns launch delay.
    """
    frames = len(codes)
    time = np.arange(0, FIRST_EDGE + (12 * frames + 2) * PERIOD, 25e-12)
    valid = np.zeros_like(time)
    clock = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(10)]
    inputs = np.zeros_like(time)
    sample = np.zeros_like(time)

    def high(wave, start, width):
        wave[(time >= start) & (time < start + width)] = VDD

    for frame, code in enumerate(codes):
        frame_start = FIRST_EDGE + 12 * frame * PERIOD
        inputs[(time >= frame_start - 4 * PERIOD)] = inputs_lsb[frame] * measure.LSB_V
        high(sample, frame_start + 0.5 * PERIOD + 1e-9, (sample_until - 0.5) * PERIOD)
        for cycle in range(2, 12):
            if (frame, cycle) == drop_clock:
                continue
            high(clock, frame_start + (cycle + 0.5) * PERIOD + 0.4e-9, 0.4 * PERIOD)
        valid_edge = frame_start + 12 * PERIOD + (4 * PERIOD if late_valid else 1e-9)
        high(valid, valid_edge, PERIOD)
        if frame == extra_valid:
            high(valid, valid_edge - 3 * PERIOD, PERIOD)
        for index in range(10):
            if (code >> (9 - index)) & 1:
                high(bits[index], valid_edge, 12 * PERIOD)
    edges = FIRST_EDGE + PERIOD * np.arange(12 * frames + 2)
    return time, valid, clock, bits, inputs, sample, edges


def judge(record):
    time, valid, clock, bits, inputs, sample, edges = record
    return measure.judge_frames(time, valid, clock, bits, inputs, sample, edges, VDD / 2, len(CODES))


def test_sixteen_ideal_frames_are_good():
    inputs = measure.code_centre_lsb(CODES)
    result = judge(synthetic_record(CODES, inputs))
    print("frames:", [frame["code"] for frame in result["frames"]])
    assert [frame["code"] for frame in result["frames"]] == list(CODES)
    assert [frame["clock_pulses"] for frame in result["frames"]] == [10] * 16
    assert result["good_frames"] == 16
    assert result["max_error_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_switches_open_before_the_msb_decision_give_margin():
    result = judge(synthetic_record(CODES, measure.code_centre_lsb(CODES)))
    margins = [frame["sample_margin"] for frame in result["frames"]]
    print("sample margins:", margins[:2])
    # SAMPLE falls at cycle 2 + 1 ns, the first comparison at cycle 2.5 + 0.4 ns
    assert margins == pytest.approx([0.5 * PERIOD - 0.6e-9] * 16, abs=30e-12)


def test_switches_still_closed_at_the_msb_decision_spoil_every_frame():
    result = judge(synthetic_record(CODES, measure.code_centre_lsb(CODES), sample_until=2.5))
    assert all(frame["sample_margin"] is None for frame in result["frames"])
    assert result["good_frames"] == 0
    assert result["max_error_lsb"] == 1024


def test_a_missing_comparator_pulse_spoils_its_frame_only():
    result = judge(synthetic_record(CODES, measure.code_centre_lsb(CODES), drop_clock=(3, 7)))
    assert result["frames"][3]["clock_pulses"] == 9
    assert not result["frames"][3]["good"]
    assert result["good_frames"] == 15


def test_a_second_valid_pulse_spoils_its_frame():
    result = judge(synthetic_record(CODES, measure.code_centre_lsb(CODES), extra_valid=10))
    assert result["frames"][10]["valid_pulses"] == 2
    assert result["good_frames"] == 15


def test_a_stuck_converter_scores_no_good_frame():
    inputs = measure.code_centre_lsb(CODES)
    result = judge(synthetic_record(np.zeros(16, dtype=int), inputs))
    assert result["good_frames"] == 0
    assert result["max_error_lsb"] > 400


def test_swapped_inputs_score_no_good_frame():
    inputs = measure.code_centre_lsb(CODES)
    result = judge(synthetic_record(1023 - CODES, inputs))
    assert result["slope"] == pytest.approx(-1.0, abs=0.01)
    assert result["good_frames"] == 0


def test_a_record_too_short_for_its_frames_fails():
    time, valid, clock, bits, inputs, sample, edges = synthetic_record(CODES[:8], measure.code_centre_lsb(CODES[:8]))
    with pytest.raises(MeasurementError):
        measure.judge_frames(time, valid, clock, bits, inputs, sample, edges, VDD / 2, 16)


def test_judging_needs_ten_data_bits():
    time, valid, clock, bits, inputs, sample, edges = synthetic_record(CODES, measure.code_centre_lsb(CODES))
    with pytest.raises(MeasurementError):
        measure.judge_frames(time, valid, clock, bits[:9], inputs, sample, edges, VDD / 2, 16)


# Spectrum

def tone(count, bins_and_amplitudes):
    n = np.arange(count)
    return sum(a * np.sin(2 * np.pi * k * n / count + 0.3 * k) for k, a in bins_and_amplitudes)


def test_sfdr_of_a_tone_with_a_known_spur():
    samples = tone(64, [(31, 0.8), (2, 0.8e-3)])
    print("sfdr:", measure.sfdr_dbc(samples, 31))
    assert measure.sfdr_dbc(samples, 31) == pytest.approx(60.0, abs=0.01)


def test_sfdr_doubles_the_spur_in_both_orders():
    first = tone(64, [(31, 1.0), (3, 2e-3), (5, 1e-3)])
    second = tone(64, [(31, 1.0), (3, 1e-3), (5, 2e-3)])
    assert measure.sfdr_dbc(first, 31) == pytest.approx(53.98, abs=0.01)
    assert measure.sfdr_dbc(second, 31) == pytest.approx(53.98, abs=0.01)


def test_sfdr_ignores_dc_and_rejects_bad_input():
    samples = tone(64, [(31, 1.0), (7, 1e-4)]) + 0.55
    assert measure.sfdr_dbc(samples, 31) == pytest.approx(80.0, abs=0.01)
    with pytest.raises(MeasurementError):
        measure.sfdr_dbc(samples, 40)
    with pytest.raises(MeasurementError):
        measure.sfdr_dbc([1.0, 2.0], 1)
    with pytest.raises(MeasurementError):
        measure.sfdr_dbc(np.full(64, np.nan), 31)


def test_sndr_of_a_tone_with_known_noise_and_distortion():
    # a tone of 1.0 with spurs of 1e-3 and 2e-3: SNDR = -10 log10(1e-6 + 4e-6)
    samples = tone(4096, [(2039, 1.0), (3, 1e-3), (101, 2e-3)])
    figures = measure.spectrum(samples, 2039)
    print("spectrum:", figures)
    assert figures["sndr_db"] == pytest.approx(53.01, abs=0.01)
    assert figures["sfdr_db"] == pytest.approx(53.98, abs=0.01)
    assert figures["enob"] == pytest.approx((53.01 - 1.76) / 6.02, abs=0.01)


def test_sndr_of_an_ideal_ten_bit_quantizer():
    count = 4096
    level = 512 * 10 ** (-0.5 / 20) * np.sin(2 * np.pi * 2039 * np.arange(count) / count + 0.1)
    codes = np.floor(level + 512)
    figures = measure.spectrum(codes, 2039)
    print("spectrum of an ideal quantizer at -0.5 dBFS:", figures)
    assert figures["sndr_db"] == pytest.approx(6.02 * 10 + 1.76 - 0.5, abs=0.3)


def test_sndr_refuses_a_record_that_repeats_or_is_garbled():
    samples = tone(4096, [(2048 - 16, 1.0)])
    with pytest.raises(MeasurementError):
        measure.spectrum(samples, 2032)
    with pytest.raises(MeasurementError):
        measure.spectrum(["a"] * 64, 31)
    with pytest.raises(MeasurementError):
        measure.spectrum([], 31)


def ramp_codes(edges_lsb, hits=32):
    """Codes of a fine ramp through a quantizer with the given transition levels in LSB."""
    inputs = np.arange(-520 * hits, 520 * hits) / hits + 0.5 / hits
    return np.clip(np.searchsorted(np.asarray(edges_lsb), inputs, side="right"), 0, 1023)


def ideal_edges():
    return np.arange(1, 1024) - 512.0


def test_code_density_of_an_ideal_quantizer_is_flat():
    result = measure.code_density(ramp_codes(ideal_edges()))
    print("ideal code density:", result["dnl_max"], result["inl_max"], result["missing"])
    assert result["dnl_max"] < 0.05
    assert result["inl_max"] < 0.05
    assert result["missing"] == 0


def test_code_density_finds_wide_and_missing_codes():
    # code 300 takes the whole of code 301; codes 600 and 602 share code 601
    edges = ideal_edges()
    edges[300] += 1.0
    edges[600] += 0.5
    edges[601] -= 0.5
    result = measure.code_density(ramp_codes(edges))
    dnl = dict(zip(result["codes"], result["dnl"]))
    print("codes 300, 301, 600, 601, 602:", dnl[300], dnl[301], dnl[600], dnl[601], dnl[602])
    assert dnl[300] == pytest.approx(1.0, abs=0.05)
    assert dnl[301] == pytest.approx(-1.0, abs=0.05)
    assert dnl[600] == pytest.approx(0.5, abs=0.05)
    assert dnl[601] == pytest.approx(-1.0, abs=0.05)
    assert dnl[602] == pytest.approx(0.5, abs=0.05)
    assert result["missing"] == 2
    assert result["dnl_max"] == pytest.approx(1.0, abs=0.05)


def test_code_density_sign_of_a_bowed_transfer():
    # Transitions raised by a half-sine bow of 0.5 LSB stand 0.5 (1 - 2/pi) above the
    # best-fit line in the middle and 0.5 (2/pi) below it at the ends.
    edges = ideal_edges() + 0.5 * np.sin(np.pi * np.arange(1023) / 1022)
    result = measure.code_density(ramp_codes(edges))
    middle = result["inl"][511]
    print("bowed transfer, INL at code 512:", middle, "largest:", result["inl_max"])
    assert middle == pytest.approx(0.5 * (1 - 2 / np.pi), abs=0.05)
    assert result["inl_max"] == pytest.approx(1 / np.pi, abs=0.05)


def test_code_density_refuses_a_short_ramp_or_garbled_codes():
    codes = ramp_codes(ideal_edges())
    with pytest.raises(MeasurementError):
        measure.code_density(codes[codes < 1023])
    with pytest.raises(MeasurementError):
        measure.code_density(np.append(codes, 1024))
    with pytest.raises(MeasurementError):
        measure.code_density(np.append(codes, 3.5))
    with pytest.raises(MeasurementError):
        measure.code_density(np.arange(1024))


def test_a_broken_frame_makes_the_linearity_figure_fail():
    result = judge(synthetic_record(CODES, measure.code_centre_lsb(CODES), drop_clock=(0, 2)))
    assert result["good_frames"] == 15
    assert result["max_error_lsb"] == 1024


# Transitions

def test_transition_of_a_sharp_step_lies_midway():
    inputs = np.arange(-0.875, 0.9, 0.25)
    fractions = (inputs > 0.3).astype(float)
    print("transition:", measure.transition(inputs, fractions))
    assert measure.transition(inputs, fractions) == pytest.approx(0.25, abs=1e-12)


def test_transition_interpolates_a_partial_share():
    assert measure.transition([0.0, 1.0, 2.0], [0.0, 0.25, 1.0]) == pytest.approx(4 / 3)


@pytest.mark.parametrize("inputs, fractions", [
    ([0.0, 1.0, 2.0], [1.0, 1.0, 0.0]),
    ([0.0, 1.0, 2.0], [0.0, 0.0, 0.0]),
    ([0.0, 1.0, 2.0, 3.0], [0.0, 1.0, 0.0, 1.0]),
    ([1.0, 0.0, 2.0], [0.0, 1.0, 1.0]),
    ([0.0, 1.0], [0.0, 2.0]),
    ([0.0], [1.0]),
])
def test_an_undecided_or_inverted_transition_fails(inputs, fractions):
    with pytest.raises(MeasurementError):
        measure.transition(inputs, fractions)


# Clock edges

def test_clock_edges_start_at_the_first_rising_edge_after_reset():
    time = np.arange(0, 60e-9, 10e-12)
    clock = np.where((time % PERIOD) > PERIOD / 2, VDD, 0.0)
    reset_n = np.where(time > 20e-9, VDD, 0.0)
    edges = measure.clock_edges(time, reset_n, clock, VDD / 2)
    print("clock edges:", edges[:3])
    assert edges[0] == pytest.approx(3.5 * PERIOD, abs=20e-12)
    assert np.diff(edges) == pytest.approx([PERIOD] * (edges.size - 1), abs=20e-12)


def test_clock_edges_refuse_a_record_without_one_reset_release():
    time = np.arange(0, 60e-9, 10e-12)
    clock = np.where((time % PERIOD) > PERIOD / 2, VDD, 0.0)
    with pytest.raises(MeasurementError):
        measure.clock_edges(time, np.zeros_like(time), clock, VDD / 2)
    pulses = np.where((time > 10e-9) & (time < 15e-9) | (time > 30e-9), VDD, 0.0)
    with pytest.raises(MeasurementError):
        measure.clock_edges(time, pulses, clock, VDD / 2)


# Windows and strobes from a clock on a 50 ps grid

def gridded_clock(cycles, tau=15e-12, delay=30e-12, step=50e-12):
    """Bench clock with RC edges, rising at (n + 0.5) periods plus delay, linearized onto a grid.

    Returns the record, reset released at 20 ns, and the true rising edges after reset.
    """
    start = 3.5 * PERIOD + delay
    time = np.arange(0, start + (cycles + 0.75) * PERIOD, step)
    since = (time - start) % PERIOD
    high_end = 1 - np.exp(-0.5 * PERIOD / tau)
    clock = VDD * np.where(since < PERIOD / 2, 1 - np.exp(-since / tau),
                           high_end * np.exp(-(since - PERIOD / 2) / tau))
    reset_n = np.where(time > 20e-9, VDD, 0.0)
    true_edges = start + tau * np.log(2) + PERIOD * np.arange(cycles + 1)
    return time, reset_n, clock, true_edges


def test_windows_follow_the_clock_over_the_convert_record():
    time, reset_n, clock, true_edges = gridded_clock(193)
    edges = measure.clock_edges(time, reset_n, clock, VDD / 2)
    windows = measure.frame_windows(edges, 16)
    expected = true_edges[0] + PERIOD * (12 * np.arange(17) + 0.5)
    print("window drift:", np.max(np.abs(windows[:, 0] - expected[:-1])))
    assert windows.shape == (16, 2)
    assert windows[:, 0] == pytest.approx(expected[:-1], abs=30e-12)
    assert windows[:, 1] == pytest.approx(expected[1:], abs=30e-12)


def test_windows_refuse_a_lost_edge_or_a_short_record():
    edges = FIRST_EDGE + PERIOD * np.arange(12 * 16 + 1)
    assert measure.frame_windows(edges, 16).shape == (16, 2)
    with pytest.raises(MeasurementError):
        measure.frame_windows(np.delete(edges, 100), 16)
    with pytest.raises(MeasurementError):
        measure.frame_windows(np.insert(edges, 50, edges[50] + PERIOD / 2), 16)
    with pytest.raises(MeasurementError):
        measure.frame_windows(edges[:-1], 16)
    with pytest.raises(MeasurementError):
        measure.frame_windows(edges, 0)


def test_count_in_windows_takes_the_start_and_leaves_the_end():
    windows = np.array([[0.0, 1.0], [1.0, 2.0]])
    assert measure.count_in_windows([0.0, 0.5, 1.0, 1.5, 2.0], windows) == [2, 2]
    assert measure.count_in_windows([], windows) == [0, 0]


def test_cycle_strobes_lie_half_a_cycle_after_their_edges():
    edges = FIRST_EDGE + PERIOD * np.arange(30)
    strobes = measure.cycle_strobes(edges, [1, 4, 29])
    assert strobes == pytest.approx(FIRST_EDGE + PERIOD * np.array([1.5, 4.5, 29.5]), abs=1e-15)
    with pytest.raises(MeasurementError):
        measure.cycle_strobes(edges, [0])
    with pytest.raises(MeasurementError):
        measure.cycle_strobes(edges, [30])
    with pytest.raises(MeasurementError):
        measure.cycle_strobes(edges, [2.5])


def test_strobes_read_bit_without_drift_over_the_testmode_record():
    frames = 30
    cycles = 12 * frames + 1
    time, reset_n, clock, true_edges = gridded_clock(cycles)
    pattern = np.random.default_rng(1).integers(0, 2, cycles + 1)
    # BIT takes each cycle's decision 1 ns after the edge that starts it
    index = np.searchsorted(true_edges + 1e-9, time, side="right") - 1
    bit = np.where(index >= 0, VDD * pattern[np.clip(index, 0, None)], 0.0)
    held = (12 * np.arange(frames)[:, None] + np.arange(4, 13)).ravel()

    # the median period drifts a cycle early by the last frames
    all_edges = measure.crossings(time, clock, VDD / 2)
    first = measure.clock_edges(time, reset_n, clock, VDD / 2)[0]
    drifted = first + (held + 0.5) * np.median(np.diff(all_edges))
    drifted_bits = measure.sample_at(time, bit, drifted) > VDD / 2
    print("median-period strobes misread", np.count_nonzero(drifted_bits != pattern[held].astype(bool)))
    assert np.any(drifted_bits != pattern[held].astype(bool))

    edges = measure.clock_edges(time, reset_n, clock, VDD / 2)
    strobes = measure.cycle_strobes(edges, held)
    assert np.max(np.abs(strobes - true_edges[held] - PERIOD / 2)) < 50e-12
    bits = measure.sample_at(time, bit, strobes) > VDD / 2
    assert np.array_equal(bits, pattern[held].astype(bool))


# Convert stimulus against a converter without redundancy

def sar_codes(inputs_lsb, gain, shifts=None):
    """Binary SAR with transitions at (k - 512) / gain LSB; shifts moves a bit's decisions, in LSB.

    A wrong decision is never corrected, so the later bits saturate toward the transition.
    """
    shifts = shifts or {}
    codes = []
    for level in inputs_lsb:
        code = 0
        for bit in range(9, -1, -1):
            trial = code | (1 << bit)
            if level >= (trial - 512) / gain + shifts.get(bit, 0.0):
                code = trial
        codes.append(code)
    return np.array(codes)


def convert_inputs():
    inputs = np.array(stimulus.deck_inputs(stimulus.CONVERT_DECK))
    print("convert inputs:", inputs)
    return inputs


def test_sar_model_matches_the_ideal_quantizer():
    levels = np.linspace(-520, 520, 2001) + 0.123
    assert np.array_equal(sar_codes(levels, 1.0), ideal_codes(levels))


def test_convert_inputs_cover_the_ends_and_both_sides_of_the_first_transitions():
    inputs = convert_inputs()
    assert inputs.size == 16
    assert np.all(np.abs(inputs) * measure.LSB_V <= 0.85)
    assert np.all(inputs != 0)
    assert np.count_nonzero(inputs * measure.LSB_V > 0.75) >= 2
    assert np.count_nonzero(inputs * measure.LSB_V < -0.75) >= 2
    assert np.all(np.sign(inputs[1:]) != np.sign(inputs[:-1])), "consecutive frames must swing"
    for code in (128, 256, 384, 640, 768, 896):
        edge = (code - 512) / stimulus.NOMINAL_GAIN
        below = inputs[(inputs > edge - 3.5) & (inputs < edge)]
        above = inputs[(inputs > edge) & (inputs < edge + 3.5)]
        assert below.size == 1 and above.size == 1, f"no probe pair at {code}"
        assert edge - below[0] > 2.0 and above[0] - edge > 2.0, f"probe at {code} too close"
    for gain in stimulus.GAINS:
        fraction = gain * inputs % 1
        assert np.all((fraction > 0.15) & (fraction < 0.85)), f"an input sits on a code edge at gain {gain}"


def test_an_ideal_converter_at_the_fitted_gain_passes():
    inputs = convert_inputs()
    gain = stimulus.NOMINAL_GAIN
    line = measure.linearity(inputs, sar_codes(inputs, gain))
    print(f"ideal at {gain}:", line["slope"], line["max_error_lsb"])
    assert line["plausible"]
    assert line["slope"] == pytest.approx(gain, abs=0.002)
    assert line["max_error_lsb"] < 1.0


@pytest.mark.parametrize("shift", [3.0, -3.0])
@pytest.mark.parametrize("halves", [(256, 768), (256,), (768,)])
def test_a_shifted_decision_after_the_msb_fails_linearity(shift, halves):
    inputs = convert_inputs()

    def codes_with_shift(levels):
        shifted = sar_codes(levels, stimulus.NOMINAL_GAIN, {8: shift})
        plain = sar_codes(levels, stimulus.NOMINAL_GAIN)
        keep = np.array([768 if level > 0 else 256 for level in levels])
        return np.where(np.isin(keep, halves), shifted, plain)

    line = measure.linearity(inputs, codes_with_shift(inputs))
    print(f"bit 8 shifted {shift:+} LSB at {halves}:", line["max_error_lsb"])
    assert line["max_error_lsb"] > 2.0


def test_a_shift_of_two_lsb_is_left_to_the_model():
    inputs = convert_inputs()
    line = measure.linearity(inputs, sar_codes(inputs, stimulus.NOMINAL_GAIN, {8: 2.0}))
    assert line["max_error_lsb"] < 2.0



# Probe pairs against the fitted gain

def convert_pairs():
    return measure.probe_pairs([label for _, label in stimulus.convert_frames()])


def straddle_check(gain):
    inputs = convert_inputs()
    line = measure.linearity(inputs, sar_codes(inputs, gain))
    intercept = line["offset_lsb"] + measure.MID_EDGE
    return measure.unstraddled(inputs, line["slope"], intercept, convert_pairs())


def test_the_convert_frames_hold_six_probe_pairs():
    pairs = convert_pairs()
    assert sorted(pairs) == [128, 256, 384, 640, 768, 896]
    inputs = convert_inputs()
    for code, (lower, upper) in pairs.items():
        assert inputs[lower] < (code - 512) / stimulus.NOMINAL_GAIN < inputs[upper]


@pytest.mark.parametrize("gain", stimulus.GAINS)
def test_every_pair_straddles_at_the_measured_gains(gain):
    assert straddle_check(gain) == []


def test_a_gain_moved_past_the_probes_is_refused():
    # Walk the gain up and down from the nominal one until a pair no longer straddles.
    found = {}
    for direction in (1, -1):
        for step in range(1, 200):
            gain = stimulus.NOMINAL_GAIN + direction * 0.0005 * step
            missed = straddle_check(gain)
            if missed:
                found[direction] = (gain, missed)
                break
    print("first refused gains:", found)
    assert set(found) == {1, -1}
    # the outer transitions go first, well inside the gains that a drawn array could give
    for gain, missed in found.values():
        assert abs(gain - stimulus.NOMINAL_GAIN) < 0.02
        assert set(missed) <= {128, 896, 256, 768}


def test_straddle_knows_lower_from_upper():
    inputs = [-10.0, 10.0]
    assert measure.unstraddled(inputs, 1.0, 511.5, {512: (0, 1)}) == []
    assert measure.unstraddled(inputs, 1.0, 511.5, {512: (1, 0)}) == [512]
    # one code beyond the edge is the least that counts
    assert measure.unstraddled([-1.1, 1.1], 1.0, 511.5, {512: (0, 1)}) == []
    assert measure.unstraddled([-0.9, 1.1], 1.0, 511.5, {512: (0, 1)}) == [512]
    assert measure.unstraddled([-1.1, 0.9], 1.0, 511.5, {512: (0, 1)}) == [512]


def test_straddle_refuses_garbled_input():
    with pytest.raises(MeasurementError):
        measure.probe_pairs(["end", "768 +", "256 -"])
    with pytest.raises(MeasurementError):
        measure.unstraddled([1.0, 2.0], float("nan"), 511.5, {512: (0, 1)})
    with pytest.raises(MeasurementError):
        measure.unstraddled([1.0, 2.0], -1.0, 511.5, {512: (0, 1)})
    with pytest.raises(MeasurementError):
        measure.unstraddled([1.0, 2.0], 1.0, 511.5, {512: (0, 5)})



# Residues of the model against the transistors' codes

def swept_ideal(inputs_lsb, offsets, gain=1.0):
    return np.array([sar_codes(level + offsets, gain) for level in inputs_lsb])


def test_residue_is_the_distance_to_the_target_codes_nearest_input():
    offsets = np.arange(-4, 4 + 1 / 32, 1 / 16)
    inputs = np.array([0.25, -100.75])
    targets = np.array([512, 410])
    residues = measure.code_residues(offsets, swept_ideal(inputs, offsets), targets)
    # 0.25 lies in code 512 (0 to 1 LSB); code 410 spans -102 to -101, 0.25 LSB below -100.75
    assert residues == pytest.approx([0.0, 0.3125], abs=1e-9)


def test_residue_of_a_shifted_model_grows_with_the_shift_in_both_orders():
    offsets = np.arange(-4, 4 + 1 / 32, 1 / 16)
    inputs = np.array([10.5, -20.5])
    # the inputs sit on code centres, so a code 1.3 LSB away lies 0.5 LSB off and one 2.3 away 1.5
    near = measure.code_residues(offsets, swept_ideal(inputs, offsets), sar_codes(inputs + 1.3, 1.0))
    far = measure.code_residues(offsets, swept_ideal(inputs, offsets), sar_codes(inputs - 2.3, 1.0))
    assert near == pytest.approx([0.5, 0.5], abs=0.07)
    assert far == pytest.approx([1.5, 1.5], abs=0.07)
    for order in ((1.3, -2.3), (-2.3, 1.3)):
        targets = [sar_codes([level + shift], 1.0)[0] for level, shift in zip(inputs, order)]
        mixed = measure.code_residues(offsets, swept_ideal(inputs, offsets), targets)
        assert mixed.max() == pytest.approx(1.5, abs=0.07)
        assert mixed.argmax() == order.index(-2.3)


def test_residue_refuses_a_code_beyond_the_sweep_or_garbled_input():
    offsets = np.arange(-2, 2 + 1 / 32, 1 / 16)
    inputs = np.array([0.5])
    with pytest.raises(MeasurementError):
        measure.code_residues(offsets, swept_ideal(inputs, offsets), [520])
    with pytest.raises(MeasurementError):
        measure.code_residues(offsets[::-1], swept_ideal(inputs, offsets), [512])
    with pytest.raises(MeasurementError):
        measure.code_residues(offsets, swept_ideal(inputs, offsets)[:, :-1], [512])
    with pytest.raises(MeasurementError):
        measure.code_residues(offsets + 10, swept_ideal(inputs, offsets), [512])


# Device stress

SWITCH = """* switch
.subckt sw VIN VOUT G VDD VSS
XM1 VOUT G VIN VSS sg13_lv_nmos w=2u l=0.13u
XM2 G NODE VDD VDD
+ sg13_lv_pmos w=1u l=0.13u
XC1 NODE VSS cap_cmim w=5e-6 l=5e-6
.ends
"""
BENCH = "X1 in out gate vdd 0 sw\n"


def stress_pairs(**volts):
    pairs = {frozenset(("in", "out")): 0.1, frozenset(("gate", "in")): 1.2, frozenset(("gate", "out")): 1.2,
             frozenset(("gate", "x1.node")): 0.3, frozenset(("gate", "vdd")): 1.0,
             frozenset(("x1.node", "vdd")): 0.9}
    pairs.update({frozenset(key.split("_")): value for key, value in volts.items()})
    return pairs


def test_subcircuit_devices_reads_mos_only_and_joins_continuations():
    ports, devices = measure.subcircuit_devices(SWITCH, "sw")
    print("devices:", devices)
    assert ports == ["vin", "vout", "g", "vdd", "vss"]
    assert devices == [("M1", "vout", "g", "vin"), ("M2", "g", "node", "vdd")]
    assert measure.instance_nets(BENCH, "x1") == ["in", "out", "gate", "vdd", "0"]


def test_subcircuit_devices_refuse_a_missing_or_empty_cell():
    with pytest.raises(MeasurementError):
        measure.subcircuit_devices(SWITCH, "other")
    with pytest.raises(MeasurementError):
        measure.subcircuit_devices(".subckt sw A B\nR1 A B 1k\n.ends\n", "sw")
    with pytest.raises(MeasurementError):
        measure.instance_nets(BENCH, "x2")


@pytest.mark.parametrize("first, second", [(1.45, 1.60), (1.60, 1.45)])
def test_device_stress_picks_the_worst_pair_in_either_order(first, second):
    ports, devices = measure.subcircuit_devices(SWITCH, "sw")
    pairs = stress_pairs(gate_in=first, **{"x1.node_vdd": second})
    stress = measure.device_stress(ports, devices, measure.instance_nets(BENCH, "x1"), "x1", pairs)
    print("stress:", stress[:3])
    worst = (1.60, "M1", "gs") if first > second else (1.60, "M2", "gs")
    assert stress[0] == worst
    assert len(stress) == 6


def test_device_stress_maps_ground_and_ports():
    ports, devices = measure.subcircuit_devices(SWITCH.replace("VIN VSS", "VSS VSS"), "sw")
    pairs = stress_pairs(**{"out_0": 0.7, "gate_0": 1.3})
    stress = measure.device_stress(ports, devices, ["in", "out", "gate", "vdd", "gnd"], "x1", pairs)
    assert (1.3, "M1", "gs") in stress and (0.7, "M1", "ds") in stress


def test_device_stress_refuses_a_missing_pair_or_port():
    ports, devices = measure.subcircuit_devices(SWITCH, "sw")
    pairs = stress_pairs()
    del pairs[frozenset(("gate", "x1.node"))]
    with pytest.raises(MeasurementError):
        measure.device_stress(ports, devices, ["in", "out", "gate", "vdd", "0"], "x1", pairs)
    with pytest.raises(MeasurementError):
        measure.device_stress(ports, devices, ["in", "out", "gate", "vdd"], "x1", stress_pairs())


def test_pair_table_keeps_the_larger_of_both_orders(tmp_path):
    path = tmp_path / "stress.txt"
    path.write_text("net_a net_b max_v\na b 1.2\nb a 1.4\na 0 -0.3\n")
    pairs = measure.read_pair_table(path)
    assert pairs[frozenset(("a", "b"))] == pytest.approx(1.4)
    assert pairs[frozenset(("a", "0"))] == pytest.approx(0.3)


@pytest.mark.parametrize("text", ["", "net_a net_b max_v\n", "net_a net_b max_v\na b\n",
                                  "net_a net_b max_v\na b volts\n", "net_a net_b max_v\na b nan\n"])
def test_pair_table_refuses_a_garbled_file(tmp_path, text):
    path = tmp_path / "stress.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        measure.read_pair_table(path)
    with pytest.raises(MeasurementError):
        measure.read_pair_table(tmp_path / "absent.txt")
