"""Tests of the benches' input frames and their generator."""

import numpy as np
import pytest

from benches import stimulus


def test_decks_hold_the_generated_frames():
    assert len(stimulus.decks()) == 3
    for deck, block in stimulus.decks():
        text = deck.read_text()
        print("checking", deck.name)
        assert stimulus.replace_block(text, block) == text, f"run benches/stimulus.py to update {deck.name}"


@pytest.mark.parametrize("edge", [512, 768])
def test_testmode_deck_inputs_follow_the_frame_plan(edge):
    levels = stimulus.deck_inputs(stimulus.TESTMODE_DECKS[edge])
    plan = [level for _, _, level in stimulus.testmode_frames(edge)]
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
            assert np.max(np.diff(levels)) <= 0.5
            assert np.mean(levels) == pytest.approx(np.mean(stimulus.EDGES_768), abs=0.01)
            assert levels[0] < min(stimulus.EDGES_768) - 0.9
            assert levels[-1] > max(stimulus.EDGES_768) + 0.9


def test_the_768_sweep_widens_with_the_spread_of_edges(monkeypatch):
    monkeypatch.setattr(stimulus, "EDGES_768", (244.0, 243.5, 243.0))
    levels = stimulus.sweep_768()
    assert len(levels) == 7 and levels[0] == pytest.approx(242.0) and levels[-1] == pytest.approx(245.0)
    monkeypatch.setattr(stimulus, "EDGES_768", (246.0, 243.5, 241.0))
    levels = stimulus.sweep_768()
    print("wider sweep:", levels)
    assert levels[0] < 241.0 - 0.9 and levels[-1] > 246.0 + 0.9
    assert len(levels) == 15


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
