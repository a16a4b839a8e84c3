#!/usr/bin/env python3
"""Input frames of the convert and testmode benches."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
CONVERT_DECK = ROOT / "benches" / "convert.sp"
TESTMODE_DECKS = {512: ROOT / "benches" / "testmode.sp", 768: ROOT / "benches" / "testmode_768.sp"}
BEGIN = "* input frames, written by benches/stimulus.py"
END = "* end of input frames"

# codes per LSB of the extracted core: ss at 200 MHz, ss, tt, ff
# These were predicted for the array's second cut from the runs before it, and the convert runs
# of this placement fitted 1.0253, 1.0256, 1.0278 and 1.0304, within 0.001 of them. The nominal
# gain lies midway between the extremes, so that the probes straddle their transitions by the
# same margin at both.
GAINS = (1.0243, 1.0243, 1.0276, 1.0299)
NOMINAL_GAIN = 1.0271
TRANSITIONS = (768, 256, 896, 128, 640, 384)
PROBE_CODES = 2.5
# The outer transitions lie 384 LSB from the centre, where the spread of gains between the
# corners moves them by 1.5 codes, so their probes stand 3 codes off.
OUTER_PROBE_CODES = 3.0
OUTER_TRANSITIONS = (128, 896)
END_INPUTS = (482.0, 460.0)
SEARCH_LSB = 0.3
MSB_SWEEP = tuple(0.25 * step - 0.875 for step in range(8))
SWEEP_STEP = 0.5
# 768 edges in LSB on the gain lines of the extracted core's convert runs, keyed by the corner's supply
# The testmode_768 runs found them within 0.25 LSB of these. They lie 1.5 LSB apart from ss to ff,
# so the deck centres its sweep on its own corner's edge, which it picks from vdd.
EDGES_768 = {1.08: 249.93, 1.20: 249.18, 1.32: 248.56}
SWEEP_768 = tuple(SWEEP_STEP * step for step in range(-2, 3))
NOMINAL_SUPPLY = 1.20

# offset frame ahead of the judged convert frames
# Its input converts to the centre of code 535 at the nominal gain, 23 LSB above the MSB
# transition and clear of the transitions of bits 5 to 9 by more than the offsets seen under
# mismatch, so no large decision is taken on a near-zero residue.
OFFSET_CODE = 535
FRAME_CYCLES = 12
FIRST_STEP_CYCLES = 0.25
SHIFT_CYCLES = 0.5
SHIFT_WINDOW = "0.5n"


def edge_768(supply):
    """Measured 768 edge of the corner whose supply lies nearest, as the deck's vdd choice makes it."""
    if not min(EDGES_768) - 0.06 <= supply <= max(EDGES_768) + 0.06:
        raise ValueError(f"no 768 edge is known near a supply of {supply} V")
    return EDGES_768[min(EDGES_768, key=lambda known: abs(known - supply))]


def edge_768_param():
    """Deck parameter holding the 768 edge, chosen from vdd halfway between the known supplies."""
    supplies = sorted(EDGES_768)
    expression = f"{EDGES_768[supplies[-1]]:.3f}"
    for lower, upper in reversed(list(zip(supplies, supplies[1:]))):
        expression = f"vdd<{(lower + upper) / 2:.2f} ? {EDGES_768[lower]:.3f} : ({expression})"
    return f".param edge768={{{expression}}}"


def sweep_768(supply=NOMINAL_SUPPLY):
    """Inputs of the 768 sweep at one corner, centred on its measured edge and reaching 1 LSB either side."""
    return tuple(edge_768(supply) + step for step in SWEEP_768)


def edge_distance(input_lsb):
    """Distance in codes from the input to the nearest code edge, worst over GAINS."""
    return min(min(gain * input_lsb % 1, 1 - gain * input_lsb % 1) for gain in GAINS)


def clear_of_edges(target, window=SEARCH_LSB):
    """Input within window of target, on a 0.01 LSB grid, farthest from every gain's code edges."""
    candidates = np.round(np.arange(target - window, target + window + 1e-9, 0.01), 2)
    return float(max(candidates, key=lambda value: (round(edge_distance(value), 3), -abs(value - target))))


def convert_frames():
    """Sixteen (input in LSB, purpose) pairs in frame order, swinging sign every frame.

    Each probe sits at the centre of the code 2.5 codes (3 at 128 and 896) from a
    transition at the nominal gain, moved by up to 0.3 LSB away from every gain's
    code edges.
    """
    high, low = [], []
    for end in END_INPUTS:
        high.append((clear_of_edges(end, 0.5), "end"))
        low.append((clear_of_edges(-end, 0.5), "end"))
    for code in TRANSITIONS:
        side = high if code > 512 else low
        distance = OUTER_PROBE_CODES if code in OUTER_TRANSITIONS else PROBE_CODES
        for offset, label in ((distance, "+"), (-distance, "-")):
            target = (code - 512 + offset) / NOMINAL_GAIN
            side.append((clear_of_edges(target), f"{code} {label}"))
    return [frame for pair in zip(high, low) for frame in pair]


def offset_input():
    """Input in LSB of the offset frame, at the centre of OFFSET_CODE for the nominal gain."""
    return clear_of_edges((OFFSET_CODE + 0.5 - 512) / NOMINAL_GAIN)


def offset_reference():
    """Code that the offset frame would read from a converter without offset, before flooring.

    It is rounded to the five decimals that the deck prints, so the deck and the post use one number.
    """
    return round(NOMINAL_GAIN * offset_input() + 511.5, 5)


def offset_estimate(code):
    """Offset in codes of the converter whose offset frame read code.

    The code alone places the transfer within one code, and the estimate takes its centre. The
    top-plate residue adds nothing here, because the comparator's own offset never reaches the
    plates, and the last decision bounds it only to the same code.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 1023:
        raise ValueError(f"{code!r} is not a code")
    return float(code) - offset_reference()


def offset_shift(code):
    """Input move in LSB that brings the probes back onto their places at the nominal gain."""
    return -offset_estimate(code) / NOMINAL_GAIN


def shift_expression():
    """Deck expression of offset_shift in volts, from the DATA lines of the offset frame's code."""
    bits = "+".join(f"{1 << bit}*v(data{bit})" for bit in range(9, -1, -1))
    return f"V={{lsb/{NOMINAL_GAIN:.4f}}}*({offset_reference():.5f}-({bits})/{{vdd}})"


def testmode_levels(edge, supply=NOMINAL_SUPPLY):
    """Inputs in LSB of the sweep across one edge at the corner with this supply."""
    if edge == 512:
        return MSB_SWEEP
    if edge == 768:
        return sweep_768(supply)
    raise ValueError(f"no testmode sweep for edge {edge}")


def testmode_frames(edge, supply=NOMINAL_SUPPLY):
    """(mode, TM_CODE, input in LSB) of every frame of one edge's testmode deck, in order."""
    levels = testmode_levels(edge, supply)
    return [("normal", 0, level) for level in levels] + [("test", edge, level) for level in levels]


def sweeps(edge):
    """(first frame, frames, mode, edge) of each sweep of one edge's testmode deck."""
    count = len(testmode_levels(edge))
    return [(0, count, "normal", edge), (count, count, "test", edge)]


def pwl(name, nodes, levels, changes=None):
    """PWL source stepping to levels[k] at changes[k - 1] cycles after t0, with 100 ps steps.

    By default level k holds from frame k's mid-point on.
    """
    if changes is None:
        changes = [FRAME_CYCLES * frame - 6 for frame in range(1, len(levels))]
    if len(changes) != len(levels) - 1:
        raise ValueError(f"{len(levels)} levels need {len(levels) - 1} changes, not {len(changes)}")
    points = [f"0 {levels[0]}"]
    for frame, change in enumerate(changes, start=1):
        points.append(f"{{t0+{change}*tclk}} {levels[frame - 1]} {{t0+{change}*tclk+100p}} {levels[frame]}")
    return f"{name} {nodes} PWL({' '.join(points)})"


def input_sources(count):
    plus = [f"{{vcm+vd{frame}/2}}" for frame in range(count)]
    minus = [f"{{vcm-vd{frame}/2}}" for frame in range(count)]
    return [pwl("VINP", "inp_source 0", plus), pwl("VINN", "inn_source 0", minus)]


def convert_sources(count):
    """PWL inputs of the offset frame and count judged frames, and the held shift added to both.

    The offset frame's input holds until its conversion ends, because the switch's feedthrough
    would carry the next input's move onto the plates it converts. The first judged input
    arrives a quarter cycle into its frame, and the shift is sampled half a cycle in, when DATA
    holds the offset frame's code, both before SAMPLE rises.
    """
    first = FRAME_CYCLES
    changes = [first + FIRST_STEP_CYCLES] + [first + FRAME_CYCLES * frame - 6 for frame in range(1, count)]
    sides = []
    for name, sign in (("inp", "+"), ("inn", "-")):
        levels = [f"{{vcm{sign}vdoffset/2}}"] + [f"{{vcm{sign}vd{frame}/2}}" for frame in range(count)]
        sides.append(pwl(f"V{name.upper()}", f"{name}_level 0", levels, changes))
    opening = f"t0+{first + SHIFT_CYCLES}*tclk"
    return sides + [
        "Einp inp_source inp_level shift 0 0.5",
        "Einn inn_source inn_level shift 0 -0.5",
        f"Bshift_estimate shift_estimate 0 {shift_expression()}",
        "Sshift shift_estimate shift shift_gate 0 shift_switch",
        ".model shift_switch sw vt=0.5 vh=0 ron=1 roff=1e12",
        "Cshift shift 0 1p",
        f"Vshift_gate shift_gate 0 PWL(0 0 {{{opening}}} 0 {{{opening}+10p}} 1 "
        f"{{{opening}+{SHIFT_WINDOW}}} 1 {{{opening}+{SHIFT_WINDOW}+10p}} 0)",
    ]


def convert_block():
    frames = convert_frames()
    count = len(frames)
    lines = [BEGIN, "* frame, input in LSB, code at the nominal gain, probe",
             f"*  - {offset_input():8.2f} {OFFSET_CODE:5d}  offset"]
    for index, (level, label) in enumerate(frames):
        code = int(np.floor(NOMINAL_GAIN * level + 512))
        lines.append(f"* {index:2d} {level:8.2f} {code:5d}  {label}")
    lines.append(f".param vdoffset={{{offset_input():.2f}*lsb}}")
    lines += [f".param vd{index}={{{level:.2f}*lsb}}" for index, (level, _) in enumerate(frames)]
    lines.append(f".param tlast={{t0+{FRAME_CYCLES * (count + 1)}*tclk}}")
    lines.append(".param tstop={tlast+tclk}")
    lines += convert_sources(count)
    lines.append(END)
    return lines


def testmode_block(edge):
    frames = testmode_frames(edge)
    lines = [BEGIN]
    if edge == 768:
        lines += ["* frame, mode, TM_CODE, input in LSB about the corner's own edge", edge_768_param()]
        steps = SWEEP_768 + SWEEP_768
        for index, ((mode, code, _), step) in enumerate(zip(frames, steps)):
            lines.append(f"* {index:2d} {mode:6s} {code:4d} {step:+6.2f}")
        lines += [f".param vd{index}={{(edge768{step:+.3f})*lsb}}" for index, step in enumerate(steps)]
    else:
        lines.append("* frame, mode, TM_CODE, input in LSB")
        for index, (mode, code, level) in enumerate(frames):
            lines.append(f"* {index:2d} {mode:6s} {code:4d} {level:8.3f}")
        lines += [f".param vd{index}={{{level:.3f}*lsb}}" for index, (_, _, level) in enumerate(frames)]
    lines.append(f".param tstop={{t0+{12 * len(frames) + 1}*tclk}}")
    lines += input_sources(len(frames))
    lines.append(pwl("VTM", "tm 0", ["{vdd}" if mode == "test" else "0" for mode, _, _ in frames]))
    lines.append(pwl("VTMC9", "tmc9 0", ["{vdd}" if code & 512 else "0" for _, code, _ in frames]))
    lines.append(pwl("VTMC8", "tmc8 0", ["{vdd}" if code & 256 else "0" for _, code, _ in frames]))
    lines.append(END)
    return lines


def decks():
    """Each deck with the block of input frames it must hold."""
    return [(CONVERT_DECK, convert_block())] + [(deck, testmode_block(edge)) for edge, deck in TESTMODE_DECKS.items()]


def replace_block(text, block):
    """Deck text with the lines from BEGIN to END replaced by block."""
    lines = text.splitlines()
    if lines.count(BEGIN) != 1 or lines.count(END) != 1:
        raise ValueError("the deck must hold one block of input frames")
    start, stop = lines.index(BEGIN), lines.index(END)
    if stop < start:
        raise ValueError("the block of input frames ends before it begins")
    return "\n".join(lines[:start] + block + lines[stop + 1:]) + "\n"


def deck_inputs(path, supply=NOMINAL_SUPPLY):
    """Differential inputs in LSB of the deck's frames in order, from its vd parameters.

    A parameter written about the 768 edge takes the edge of the corner with this supply.
    """
    found = {}
    pattern = r"^\.param vd(\d+)=\{(?:(-?[0-9.]+)|\(edge768([-+][0-9.]+)\))\*lsb\}\s*$"
    for match in re.finditer(pattern, pathlib.Path(path).read_text(), re.M):
        index, level, step = match.groups()
        found[int(index)] = float(level) if level is not None else edge_768(supply) + float(step)
    if not found or sorted(found) != list(range(len(found))):
        raise ValueError(f"{path} has no complete set of vd parameters")
    return [found[index] for index in range(len(found))]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="fail if a deck differs from its frames")
    args = parser.parse_args()
    stale = []
    for deck, block in decks():
        text = deck.read_text()
        updated = replace_block(text, block)
        if updated == text:
            print(f"stimulus: {deck.name} is up to date")
        elif args.check:
            stale.append(deck.name)
        else:
            deck.write_text(updated)
            print(f"stimulus: wrote {deck.name}")
    if stale:
        print(f"stimulus: {', '.join(stale)} differ from benches/stimulus.py", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
