"""Known-answer tests of the model parameter fits."""

import math

import numpy as np
import pytest

from benches import model_params as driver
from guibisar import decks
from guibisar import model_params as fit
from guibisar.measure import MeasurementError

VREF = 0.9
UNIT_F = 1.5e-15 * 1.145**2 + 40e-18 * 4 * 1.145
UNIT_COUNTS = [2**group for group in range(9)]


def ideal_reads(top_cap, start=0.55):
    """Plate of one side walked through group 8 up and groups 7 to 0 down, on an ideal array."""
    steps = [count * UNIT_F * VREF / top_cap for count in UNIT_COUNTS]
    reads = [start, start + steps[8]]
    for group in range(7, -1, -1):
        reads.append(reads[-1] - steps[group])
    return reads, steps


# Simulator output

def test_figures_are_read_by_name():
    text = "Circuit: deck\noffset0_v = 1.5625000000e-05\ndecision  =  8.5e-07 from= 1e-9\nnoise_v = 3.4e-04\n"
    figures = fit.read_figures(text, ["offset0_v", "noise_v"])
    print("figures:", figures)
    assert figures == {"offset0_v": pytest.approx(1.5625e-05), "noise_v": pytest.approx(3.4e-4)}


@pytest.mark.parametrize("text", ["noise_v = 3.4e-04\n", "offset0_v = garbage\nnoise_v = 1\n",
                                  "offset0_v = nan\nnoise_v = 1\n", ""])
def test_missing_or_garbled_figures_raise(text):
    with pytest.raises(MeasurementError):
        fit.read_figures(text, ["offset0_v", "noise_v"])


def test_failed_measures_and_errors_are_found():
    log = ("No. of Data Rows : 65\n meas tran x when v(a)=0.5 fall=1 failed!\n"
           "Error: measure  x  when(WHEN) : out of interval\n")
    errors = decks.simulation_errors(log)
    print("errors:", errors)
    assert len(errors) == 2
    assert decks.simulation_errors("Note: Transient op started\n")
    assert decks.simulation_errors("No. of Data Rows : 65\nx = 1.0\n") == []


# Array capacitance

def test_group_capacitance_is_read_in_group_order():
    figures = {f"top_fF_b{group}": 2.4 * 2**group for group in range(9)}
    figures["top_fF_bd"] = 2.4
    values = fit.group_capacitance(figures)
    print("groups in fF:", [round(value * 1e15, 3) for value in values])
    assert values == pytest.approx([2.4e-15 * 2**group for group in range(9)], rel=1e-12)
    assert values[8] > values[0]


@pytest.mark.parametrize("broken", [{"top_fF_b3": 0.0}, {"top_fF_b8": -600.0}, {"top_fF_b0": float("nan")}])
def test_group_capacitance_refuses_a_missing_or_non_positive_line(broken):
    figures = {f"top_fF_b{group}": 2.4 * 2**group for group in range(9)}
    figures.update(broken)
    with pytest.raises(MeasurementError):
        fit.group_capacitance(figures)
    del figures[next(iter(broken))]
    with pytest.raises(MeasurementError):
        fit.group_capacitance(figures)


# Array steps and common modes

def test_steps_and_top_capacitance_of_an_ideal_array():
    top_cap = 530 * UNIT_F
    reads, expected = ideal_reads(top_cap)
    steps = fit.array_steps(reads)
    print("steps in mV:", [round(step * 1e3, 4) for step in steps])
    assert steps == pytest.approx(expected, rel=1e-9)
    assert steps[8] == pytest.approx(256 / 530 * VREF, rel=1e-9)
    capacitance = [count * UNIT_F for count in UNIT_COUNTS]
    assert fit.top_capacitance(capacitance, steps, VREF) == pytest.approx(top_cap, rel=1e-9)


def test_steps_of_the_wrong_sense_or_count_raise():
    reads, _ = ideal_reads(530 * UNIT_F)
    with pytest.raises(MeasurementError):
        fit.array_steps([2 * reads[0] - read for read in reads])
    with pytest.raises(MeasurementError):
        fit.array_steps(reads[:-1])
    with pytest.raises(MeasurementError):
        fit.array_steps(reads[:-1] + [float("nan")])


def test_common_modes_rise_a_quarter_reference_then_return():
    _, steps = ideal_reads(512 * UNIT_F)
    levels = fit.decision_common_modes(0.54, steps, steps)
    print("common modes:", [round(level, 5) for level in levels])
    assert len(levels) == 10
    assert levels[0] == pytest.approx(0.54)
    assert levels[1] == pytest.approx(0.54 + VREF / 4)
    assert levels[2] == pytest.approx(0.54 + VREF / 8)
    assert levels[9] == pytest.approx(0.54 + VREF / 1024)


def test_offsets_are_linear_in_common_mode_between_measured_decisions():
    levels = [0.55, 0.775, 0.6625, 0.60625, 0.578125, 0.5640625, 0.557, 0.5535, 0.55175, 0.550875]
    measured = {0: 1e-3, 1: 2e-3, 2: 1.5e-3, 3: 1.25e-3, 4: 1.125e-3}
    offsets = fit.interpolate_offsets(levels, measured)
    print("offsets in mV:", [round(offset * 1e3, 5) for offset in offsets])
    assert offsets[:5] == [1e-3, 2e-3, 1.5e-3, 1.25e-3, 1.125e-3]
    slope = (1.125e-3 - 1e-3) / (0.578125 - 0.55)
    for index in range(5, 10):
        assert offsets[index] == pytest.approx(1e-3 + slope * (levels[index] - 0.55), rel=1e-9)
    with pytest.raises(MeasurementError):
        fit.interpolate_offsets(levels, {0: 1e-3})


def test_offset_search_must_end_inside_its_span_with_q_rising():
    fit.check_offset_search(False, 1.2, 0.0, 1.2)
    with pytest.raises(MeasurementError):
        fit.check_offset_search(True, 1.2, 0.0, 1.2)
    with pytest.raises(MeasurementError):
        fit.check_offset_search(False, 0.0, 1.2, 1.2)


# Sampler

def test_held_fit_recovers_known_terms():
    frequency = 31 / 64 / 80e-9
    times = np.arange(16) * 3 / (16 * frequency) + 11e-9
    poly = [-0.0128, 0.9938, -8e-4, 2e-4]
    slope = [-49e-12, -27e-12]
    for sign in (1, -1):
        inputs, slopes = fit.sine_inputs(times, 0.85, frequency, sign)
        held = sum(c * inputs**power for power, c in enumerate(poly)) + (slope[0] + slope[1] * inputs) * slopes
        result = fit.fit_held(inputs, slopes, held)
        print("fit:", result["poly"], result["slope"])
        assert result["poly"] == pytest.approx(poly, abs=1e-9)
        assert result["slope"] == pytest.approx(slope, rel=1e-6)
        assert result["residue_rms_v"] < 1e-9


def test_sine_inputs_of_the_two_sides_are_opposite():
    inputs, slopes = fit.sine_inputs([0.0, 1e-8], 0.8, 1e7, -1)
    assert inputs[0] == pytest.approx(0.0)
    assert slopes[0] == pytest.approx(-0.4 * 2 * math.pi * 1e7)
    assert inputs[1] == pytest.approx(-0.4 * math.sin(2 * math.pi * 0.1))


def test_held_fit_refuses_too_few_or_degenerate_samples():
    inputs = np.linspace(-0.4, 0.4, 16)
    with pytest.raises(MeasurementError):
        fit.fit_held(inputs[:6], inputs[:6], inputs[:6])
    with pytest.raises(MeasurementError):
        fit.fit_held(inputs, np.zeros(16), inputs)
    with pytest.raises(MeasurementError):
        fit.fit_held(inputs, inputs, np.append(inputs[:-1], np.nan))


# Leakage

def test_leak_rate_is_positive_toward_the_input():
    # Above its input, the plate draws 4.5 pA from its holding source, so i(V) is negative.
    assert fit.leak_rate(-4.5e-12, 0.45, 1e-12) == pytest.approx(10.0)
    assert fit.leak_rate(4.5e-12, -0.45, 1e-12) == pytest.approx(10.0)
    assert fit.leak_rate(4.5e-12, 0.45, 1e-12) == pytest.approx(-10.0)
    with pytest.raises(MeasurementError):
        fit.leak_rate(1e-12, 0.45, 0.0)


# Decks

def test_a_deck_gets_the_corner_first_and_its_parameters_last(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models.lib mos_ss\n.temp -20\n.param vdd=1.08\n.param vref=0.9\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt comparator INP INN CLK EN Q VDD VSS\n.ends\n")
    stdcell = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    stdcell.parent.mkdir(parents=True)
    stdcell.write_text("")
    for name, value in {"SIGNOFF_DIR": tmp_path, "SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                        "SIGNOFF_CORNER": "ss_1p08V_m20C", "SIGNOFF_VDD": "1.08", "SIGNOFF_TEMP": "-20",
                        "SIGNOFF_VREF": "0.9", "SIGNOFF_SEED": "", "PDK_ROOT": tmp_path}.items():
        monkeypatch.setenv(name, str(value))
    corner = driver.Corner()
    text = decks.compose((driver.DECKS / "cmp_noise_cm.sp").read_text(), corner.header, corner.netlist,
                         {"vcm": 0.5383})
    lines = text.splitlines()
    print("\n".join(lines[:5] + ["..."] + lines[-4:]))
    assert lines[0].startswith("model parameters")
    assert lines[1:3] == ["* ss", ".lib models.lib mos_ss"]
    assert lines[-4:] == [".param vdd=1.08", ".param vref=0.9", ".param vcm=0.5383", ".end"]
    assert corner.seed is None

    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(MeasurementError):
        driver.Corner()


def test_feedthrough_is_the_plates_share_of_the_input_move():
    assert fit.feedthrough(0.125, 0.975, 0.55, 0.55 + 0.85 * 0.0024) == pytest.approx(0.0024)
    assert fit.feedthrough(0.975, 0.125, 0.55, 0.55 - 0.85 * 0.0024) == pytest.approx(0.0024)
    assert fit.feedthrough(0.125, 0.975, 0.55, 0.55) == 0.0


def test_feedthrough_keeps_a_negative_share():
    # a replica slightly larger than the switch's own coupling, in both step directions
    assert fit.feedthrough(0.125, 0.975, 0.55, 0.55 - 0.85 * 0.00008) == pytest.approx(-0.00008)
    assert fit.feedthrough(0.975, 0.125, 0.55, 0.55 + 0.85 * 0.00008) == pytest.approx(-0.00008)
    assert fit.feedthrough(0.125, 0.975, 0.55, 0.55 - 0.85 * 0.049) == pytest.approx(-0.049)


@pytest.mark.parametrize("readings", [
    (0.125, 0.975, 0.55, 0.65),             # more than 5% of the move
    (0.125, 0.975, 0.55, 0.45),             # more than 5% of the move, against it
    (0.5, 0.52, 0.55, 0.5501),              # the input hardly moved
    (0.125, float("nan"), 0.55, 0.551),     # a garbled reading
])
def test_feedthrough_refuses_implausible_readings(readings):
    with pytest.raises(MeasurementError):
        fit.feedthrough(*readings)
