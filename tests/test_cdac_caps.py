"""Tests of the drawn array's capacitance post script."""

import os
import pathlib
import subprocess
import sys

import pytest

from benches import cdac_caps_post
from guibisar.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "cdac_caps_post.py"
UNIT_FF = 2.4


def binary(extra=None):
    """TOP capacitance of each line for ideal units, with extra fF on some lines."""
    top = {line: UNIT_FF * weight for line, weight in cdac_caps_post.LINES.items()}
    for line, value in (extra or {}).items():
        top[line] += value
    return top


def run_log(top, top_vss=30.0, whole=None):
    lines = [f"top_fF_{line} = {value:g}" for line, value in top.items()]
    lines.append(f"top_fF_vss = {top_vss:g}")
    if whole is None:
        whole = sum(top.values()) + top_vss
    lines.append(f"total_fF_top = {whole:g}")
    return "\n".join(lines) + "\n"


def layout_log(units=None):
    units = units or {}
    lines = ["cdac: 96 dummies, 84 units on the outer ring with 92 open sides"]
    for line, weight in cdac_caps_post.LINES.items():
        port = line.upper()
        lines.append(f"cdac: ring {port} units = {units.get(line, 0)} of {84 * weight / 512:.2f}, "
                     f"open sides = 0 of {92 * weight / 512:.2f}")
    return "\n".join(lines) + "\n"


def run_script(tmp_path, log_text, layout_text):
    (tmp_path / "run.log").write_text(log_text)
    layout = tmp_path / "cdac.log"
    if layout_text is not None:
        layout.write_text(layout_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT), str(layout)], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def figures(output):
    found = {}
    for line in output.splitlines():
        name, _, value = line.partition(" = ")
        if value:
            found[name] = float(value)
    return found


def test_ideal_array_has_no_step_error():
    errors, units_ff = cdac_caps_post.step_errors(binary())
    assert units_ff == pytest.approx(512 * UNIT_FF)
    assert max(abs(error) for error in errors.values()) < 1e-9


def test_one_extra_unit_on_the_lsb_reads_about_one_lsb():
    errors, _ = cdac_caps_post.step_errors(binary({"b0": UNIT_FF}))
    assert errors["b0"] == pytest.approx(512 * 2 / 513 - 1)
    assert errors["b8"] == pytest.approx(512 * 256 / 513 - 256)


def test_short_group_reads_negative():
    errors, _ = cdac_caps_post.step_errors(binary({"b5": -UNIT_FF / 2}))
    assert errors["b5"] == pytest.approx(512 * 31.5 / 511.5 - 32)
    assert errors["b5"] < 0


def test_worst_takes_the_largest_magnitude_in_either_order():
    assert cdac_caps_post.worst({"b8": 0.3, "b7": -0.1}) == ("b8", 0.3)
    assert cdac_caps_post.worst({"b8": 0.1, "b7": -0.3}) == ("b7", 0.3)


def test_missing_or_zero_line_is_refused():
    top = binary()
    del top["b3"]
    with pytest.raises(MeasurementError):
        cdac_caps_post.step_errors(top)
    with pytest.raises(MeasurementError):
        cdac_caps_post.step_errors(binary({"b1": -2 * UNIT_FF}))


def test_ring_shares_are_read_from_the_layout_log():
    shares = cdac_caps_post.ring_shares(layout_log({"b8": 44, "b7": 22}))
    assert shares["b8"] == (44, 42.0)
    assert shares["b7"] == (22, 21.0)
    with pytest.raises(MeasurementError):
        cdac_caps_post.ring_shares("cdac: 66.75 x 71.31 um\n")


def test_script_prints_step_error_attenuation_and_ring(tmp_path):
    top = binary({"b6": 0.5})
    ring = {"b8": 44, "b7": 21, "b6": 11, "b5": 5, "b4": 3}
    result = run_script(tmp_path, run_log(top, top_vss=25.0), layout_log(ring))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    units = sum(top.values())
    assert values["step_error_lsb"] == pytest.approx(abs(512 * top["b6"] / units - 64), abs=1e-4)
    assert values["c_units_pf"] == pytest.approx(units / 1000, rel=1e-4)
    assert values["attenuation"] == pytest.approx(units / (units + 25.0), abs=1e-5)
    assert values["ring_units_b8"] == 44
    assert values["ring_deviation_units"] == pytest.approx(2.0)


@pytest.mark.parametrize("case", ["missing", "garbled", "sum", "layout"])
def test_script_fails_on_bad_input(tmp_path, case):
    log_text = run_log(binary())
    layout_text = layout_log()
    if case == "missing":
        log_text = log_text.replace("top_fF_b4", "top_fF_bx")
    elif case == "garbled":
        log_text = log_text.replace(f"top_fF_b2 = {4 * UNIT_FF:g}", "top_fF_b2 = nan")
    elif case == "sum":
        log_text = run_log(binary(), whole=600.0)
    else:
        layout_text = None
    result = run_script(tmp_path, log_text, layout_text)
    assert result.returncode != 0
    assert "step_error_lsb" not in result.stdout


def split_ff(ring=7.0, plane=3.0, vss=4.0, units=1240.0):
    """Currents of the split array: TOP to each part, and TOP's whole load there."""
    return {"ring": ring, "plane": plane, "vss": vss, "top": units + ring + plane + vss}


def split_log(split, top_vss=14.0, units=1240.0):
    lines = [f"top_fF_vss = {top_vss:g}", f"total_fF_top = {units + top_vss:g}"]
    lines += [f"split_fF_{part} = {value:g}" for part, value in split.items()]
    return "\n".join(lines) + "\n"


def run_split(tmp_path, log_text):
    (tmp_path / "run.log").write_text(log_text)
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    return subprocess.run([sys.executable, str(SCRIPT), "--split"], capture_output=True,
                          text=True, env=environment, cwd=ROOT)


def test_split_parts_add_up_to_top_to_vss():
    parts = cdac_caps_post.split_parts(split_ff(), 1240.0, 14.0)
    assert parts == {"ring": 7.0, "plane": 3.0, "vss": 4.0}


@pytest.mark.parametrize("change", [
    {"ring": 12.0},             # parts of 19 fF against 14 fF of TOP to VSS
    {"vss": -0.5},              # a negative part
    {"top": 1300.0},            # the split array's units differ from the array's
])
def test_split_parts_refuse_what_does_not_match_the_array(change):
    split = split_ff()
    split.update(change)
    with pytest.raises(MeasurementError):
        cdac_caps_post.split_parts(split, 1240.0, 14.0)


def test_split_parts_refuse_a_missing_part():
    split = split_ff()
    del split["plane"]
    with pytest.raises(MeasurementError):
        cdac_caps_post.split_parts(split, 1240.0, 14.0)


def test_split_script_prints_total_and_parts(tmp_path):
    result = run_split(tmp_path, split_log(split_ff(ring=6.9, plane=2.8, vss=4.1), top_vss=13.8))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["c_top_vss_ff"] == pytest.approx(13.8)
    assert values["c_top_ring_ff"] == pytest.approx(6.9)
    assert values["c_top_plane_ff"] == pytest.approx(2.8)
    assert values["c_top_substrate_ff"] == pytest.approx(4.1)
    assert values["c_units_pf"] == pytest.approx(1.24)
    assert values["attenuation"] == pytest.approx(1240 / 1253.8, abs=1e-5)


def test_split_script_fails_when_the_parts_miss_the_total(tmp_path):
    result = run_split(tmp_path, split_log(split_ff(ring=16.0), top_vss=13.8))
    assert result.returncode != 0
    assert "c_top_ring_ff" not in result.stdout
