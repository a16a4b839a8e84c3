"""Tests of the deck composer of the command benches."""

import pytest

from guibisar import decks
from guibisar.measure import MeasurementError


def test_compose_writes_in_includes_and_puts_the_corner_last(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models.lib mos_ss\n.temp -20\n.param vdd=1.08\n")
    deck = "title line\n.param vdd=1.2\n.include benches/cosim/sar_ctrl_cosim.spice\nV1 a 0 {vdd}\n.end\n"
    text = decks.compose(deck, header, tmp_path / "cells.spice")
    lines = text.splitlines()
    print("\n".join(lines[:8]))
    assert lines[0] == "title line"
    assert f".include {tmp_path / 'cells.spice'}" in lines
    assert "$ROOT" not in text
    assert f"{decks.ROOT}/build/cosim/sar_ctrl" in text
    assert ".subckt ctrl_cosim" in text
    # the corner's supply must follow the deck's own default
    assert lines.index(".param vdd=1.08", lines.index("V1 a 0 {vdd}")) > lines.index(".param vdd=1.2")
    assert lines[-1] == ".end"
    assert text.count("\n.end\n") == 1


def test_compose_refuses_a_missing_include_or_an_empty_deck(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    with pytest.raises(MeasurementError):
        decks.compose("title\n.include spice/none.spice\n.end\n", header, tmp_path / "cells.spice")
    with pytest.raises(MeasurementError):
        decks.compose("", header, tmp_path / "cells.spice")


def test_cosim_programs_are_linked_into_the_run_folder(tmp_path):
    program = tmp_path / "Build" / "sar_ctrl"
    program.parent.mkdir()
    program.write_text("")
    work = tmp_path / "run"
    work.mkdir()
    text = decks.link_cosim(f'.model logic d_cosim simulation="ivlng" sim_args=["{program}"] delay=1n', work)
    print(text)
    assert 'sim_args=["sar_ctrl"]' in text
    assert (work / "sar_ctrl").resolve() == program
    with pytest.raises(MeasurementError):
        decks.link_cosim('sim_args=["/nowhere/sar_ctrl"]', work)
