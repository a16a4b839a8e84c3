"""Tests of the CPU table's reading of sign-off run folders."""

import pytest

from scripts import cpu_table


def deck_run(folder, seconds):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text("deck\n.end\n")
    (folder / "run.log").write_text(f"note: a line\nTotal analysis time (seconds) = {seconds}\n")


def command_run(folder, *seconds):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("model_params: array_steps took 1.0 s of CPU\n")
    for index, value in enumerate(seconds):
        (folder / f"block{index}.log").write_text(f"Total analysis time (seconds) = {value}\n")


def lane(tmp_path, first=120.0, second=180.0):
    config = tmp_path / "lane"
    config.mkdir()
    (config / "report.json").write_text("{}")
    deck_run(config / "spec/convert/tt_1p20V_27C", first)
    deck_run(config / "spec/convert/ss_1p08V_m20C", second)
    command_run(config / "spec/model/tt_1p20V_27C", 20.0, 40.0)
    command_run(config / "spec/logic/tt_1p20V_27C")
    deck_run(config / "faults/array_lines_swapped/run/spec/model_deck/tt_1p20V_27C", 90.0)
    return tmp_path


@pytest.mark.parametrize("first, second", [(120.0, 180.0), (180.0, 120.0)])
def test_known_runs_give_their_counts_largest_and_sums(tmp_path, first, second):
    rows = cpu_table.collect(lane(tmp_path, first, second))
    print(rows)
    assert rows == [("lane", "convert", 2, 180.0, 300.0),
                    ("lane", "fault array_lines_swapped", 1, 90.0, 90.0),
                    ("lane", "logic", 1, None, None),
                    ("lane", "model", 1, 60.0, 60.0)]


def test_the_table_totals_the_ngspice_runs_in_minutes(tmp_path):
    text = cpu_table.table(cpu_table.collect(lane(tmp_path)))
    print(text)
    assert "7.5 min" in text.splitlines()[-2]
    assert "not logged" in text
    assert "3.0 min" in text and "5.0 min" in text


def test_a_deck_without_its_analysis_time_fails(tmp_path):
    root = lane(tmp_path)
    (root / "lane/spec/convert/tt_1p20V_27C/run.log").write_text("ngspice crashed\n")
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.collect(root)


def test_a_garbled_analysis_time_fails(tmp_path):
    root = lane(tmp_path)
    (root / "lane/spec/convert/tt_1p20V_27C/run.log").write_text("Total analysis time (seconds) = 1.2.3\n")
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.collect(root)


def test_a_folder_without_reports_fails(tmp_path):
    with pytest.raises(cpu_table.CpuTableError):
        cpu_table.collect(tmp_path)
    with pytest.raises(OSError):
        cpu_table.collect(tmp_path / "missing")
