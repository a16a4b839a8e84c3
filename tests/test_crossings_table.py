"""Tests of the crossing table."""

import importlib.util
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("crossings_table", ROOT / "scripts/crossings_table.py")
crossings_table = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings_table)


def write_runs(root, skip=None):
    """Fake run folders, each figure numbered so that a swap shows."""
    for bench, names in crossings_table.FIGURES.items():
        folder = root / "hot" / "spec" / bench / "ss_1p08V_m20C_temp_85"
        folder.mkdir(parents=True)
        text = ["Doing analysis at TEMP = 85", "decision=1.2"]
        for index, name in enumerate(names):
            if name != skip:
                text.append(f"{name:20s}=  {index + 1}.5e+00")
        (folder / "run.log").write_text("\n".join(text) + "\n")
        (folder / "post.log").write_text("slope = 1.0170\n" if bench == "convert" else "")


def test_known_figures(tmp_path):
    # check every figure lands under its own name
    write_runs(tmp_path)
    table = crossings_table.collect(tmp_path)
    delay = table["cmp_delay"]["hot/ss_1p08V_m20C_temp_85"]
    assert delay == {"resolve_ns": 1.5, "power_uw": 2.5}
    convert = table["convert"]["hot/ss_1p08V_m20C_temp_85"]
    assert convert["slope"] == pytest.approx(1.017)
    assert convert["good_frames"] == 1.5
    text = crossings_table.render(table)
    assert "hot/ss_1p08V_m20C_temp_85" in text and "resolve_ns" in text


def test_missing_figure_fails(tmp_path):
    write_runs(tmp_path, skip="shift_mv")
    with pytest.raises(crossings_table.CrossingError, match="shift_mv"):
        crossings_table.collect(tmp_path)


def test_empty_root_fails(tmp_path):
    with pytest.raises(crossings_table.CrossingError):
        crossings_table.collect(tmp_path)


def test_garbled_value_is_not_read(tmp_path):
    write_runs(tmp_path)
    log = tmp_path / "hot/spec/cmp_noise/ss_1p08V_m20C_temp_85/run.log"
    log.write_text("noise_lsb = 0.2x\nreset_noise_mv = 0.1\n")
    with pytest.raises(crossings_table.CrossingError, match="noise_lsb"):
        crossings_table.collect(tmp_path)
