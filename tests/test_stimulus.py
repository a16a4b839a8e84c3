"""Tests of the benches' input frames and their generator."""

import re
import subprocess

import numpy as np
import pytest

from benches import stimulus


def test_decks_hold_the_generated_frames():
    assert len(stimulus.decks()) == 3
    for deck, block in stimulus.decks():
        text = deck.read_text()
        print("checking", deck.name)
        assert stimulus.replace_block(text, block) == text, f"run benches/stimulus.py to update {deck.name}"


@pytest.mark.parametrize("edge, supply", [(512, 1.2), (768, 1.08), (768, 1.2), (768, 1.32)])
def test_testmode_deck_inputs_follow_the_frame_plan(edge, supply):
    levels = stimulus.deck_inputs(stimulus.TESTMODE_DECKS[edge], supply)
    plan = [level for _, _, level in stimulus.testmode_frames(edge, supply)]
    assert levels == pytest.approx(plan, abs=1e-3)


@pytest.mark.parametrize("deck_edge", [512, 768])
def test_sweeps_resolve_both_transitions(deck_edge):
    frames = stimulus.testmode_frames(deck_edge)
    sweeps = stimulus.sweeps(deck_edge)
    assert sum(count for _, count, _, _ in sweeps) == len(frames)
    assert {edge for _, _, _, edge in sweeps} == {deck_edge}
    assert [mode for _, _, mode, _ in sweeps] == ["normal", "test"]
    for first, count, mode, edge in sweeps:
        levels = np.array([frames[index][2] for index in range(first, first + count)])
        codes = {frames[index][1] for index in range(first, first + count)}
        modes = {frames[index][0] for index in range(first, first + count)}
        print(mode, edge, levels)
        assert modes == {mode}
        assert codes == ({0} if mode == "normal" else {edge})
        assert np.all(np.diff(levels) > 0)
        if edge == 512:
            assert count == 8
            assert np.diff(levels) == pytest.approx([0.25] * 7)
            assert np.all(levels != 0)
        else:
            assert count == 5
            assert np.diff(levels) == pytest.approx([0.5] * 4)


@pytest.mark.parametrize("supply", [1.08, 1.2, 1.32])
def test_the_768_sweep_centres_on_its_own_corner(supply):
    edge = stimulus.EDGES_768[supply]
    levels = [level for mode, _, level in stimulus.testmode_frames(768, supply) if mode == "normal"]
    print("768 sweep at", supply, "V:", levels)
    assert np.mean(levels) == pytest.approx(edge, abs=1e-9)
    assert levels[0] == pytest.approx(edge - 1.0) and levels[-1] == pytest.approx(edge + 1.0)


def test_a_supply_far_from_every_corner_has_no_768_edge():
    for supply in (0.9, 1.0, 1.4):
        with pytest.raises(ValueError):
            stimulus.edge_768(supply)


@pytest.mark.parametrize("supply", [1.08, 1.13, 1.15, 1.2, 1.25, 1.27, 1.32])
def test_the_deck_picks_the_same_768_edge_as_the_plan(tmp_path, supply):
    deck = tmp_path / "edge.sp"
    deck.write_text("edge parameter\n"
                    f".param vdd={supply}\n"
                    f"{stimulus.edge_768_param()}\n"
                    "Vedge edge 0 {edge768}\nRedge edge 0 1k\n"
                    ".control\nset num_threads=1\nop\nprint v(edge)\nquit\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=60)
    found = re.search(r"v\(edge\) = ([-+0-9.eE]+)", result.stdout)
    assert result.returncode == 0 and found, result.stdout + result.stderr
    print("deck edge at", supply, "V:", found.group(1))
    assert float(found.group(1)) == pytest.approx(stimulus.edge_768(supply), abs=1e-6)


@pytest.mark.parametrize("edge", [512, 768])
def test_testmode_record_holds_every_frame_and_the_next_cycle_0(edge):
    text = stimulus.TESTMODE_DECKS[edge].read_text()
    frames = len(stimulus.testmode_frames(edge))
    assert f".param tstop={{t0+{12 * frames + 1}*tclk}}" in text


def test_testmode_has_no_sweep_for_another_edge():
    with pytest.raises(ValueError):
        stimulus.testmode_frames(640)


def test_a_deck_without_one_block_is_refused(tmp_path):
    with pytest.raises(ValueError):
        stimulus.replace_block("title\n.end\n", ["x"])
    with pytest.raises(ValueError):
        stimulus.replace_block(f"{stimulus.END}\n{stimulus.BEGIN}\n", ["x"])
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param vd0={1.5*lsb}\n.param vd2={2.5*lsb}\n")
    with pytest.raises(ValueError):
        stimulus.deck_inputs(deck)
    deck.write_text("title\n.param vd0={1.5*lsb}\n.param vd1={2.5*lsb}\n")
    assert stimulus.deck_inputs(deck) == [1.5, 2.5]


def test_inputs_keep_clear_of_code_edges_at_every_gain():
    assert stimulus.edge_distance(100.0) < 0.5
    for level, _ in stimulus.convert_frames():
        assert stimulus.edge_distance(level) > 0.15
    on_edge = 100 / stimulus.GAINS[0]
    moved = stimulus.clear_of_edges(on_edge)
    print("moved from a code edge:", on_edge, moved)
    assert stimulus.edge_distance(on_edge) < 0.01
    assert stimulus.edge_distance(moved) > 0.1
    assert abs(moved - on_edge) <= stimulus.SEARCH_LSB + 0.005


def test_a_pwl_source_needs_one_change_between_each_pair_of_levels():
    source = stimulus.pwl("VX", "x 0", ["1", "2", "3"], [6, 18.25])
    print(source)
    assert source == "VX x 0 PWL(0 1 {t0+6*tclk} 1 {t0+6*tclk+100p} 2 {t0+18.25*tclk} 2 {t0+18.25*tclk+100p} 3)"
    assert stimulus.pwl("VX", "x 0", ["1", "2"]) == "VX x 0 PWL(0 1 {t0+6*tclk} 1 {t0+6*tclk+100p} 2)"
    with pytest.raises(ValueError):
        stimulus.pwl("VX", "x 0", ["1", "2", "3"], [6])

