"""Tests of the decoupling bench on ideal capacitors."""

import os
import pathlib
import subprocess
import sys

import pytest

from benches import decap_bench
from guibisar.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def cell(path, picofarads):
    path.write_text(f".subckt vref_decap VREF VSS\nC1 VREF VSS {picofarads}p\n.ends vref_decap\n")
    return path


@pytest.fixture
def header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* empty corner\n.param vref=0.9\n")
    return path


def test_capacitance_is_read_from_a_log():
    assert decap_bench.capacitance("noise\ncapacitance_pf = 21.5\nmore\n") == pytest.approx(21.5)


@pytest.mark.parametrize("log", [
    "",
    "capacitance_pf = nan\n",
    "capacitance_pf = -21.5\n",
    "capacitance_pf = twenty\n",
    "capacitance_pf = 21.5\ncapacitance_pf = 21.6\n",
])
def test_a_missing_or_garbled_capacitance_fails(log):
    with pytest.raises(MeasurementError):
        decap_bench.capacitance(log)


def test_an_ideal_capacitor_reads_its_value(header, tmp_path):
    value = decap_bench.simulate(header, cell(tmp_path / "ideal.spice", 22), tmp_path / "run", "ideal")
    print("read:", value)
    assert value == pytest.approx(22.0, rel=1e-3)


def test_the_ratio_is_extracted_over_schematic(header, tmp_path):
    larger = cell(tmp_path / "larger.spice", 23)
    smaller = cell(tmp_path / "smaller.spice", 20)
    figures = decap_bench.compare(header, larger, smaller, tmp_path / "one")
    print("figures:", figures)
    assert figures["cap_ratio"] == pytest.approx(1.15, rel=1e-3)
    figures = decap_bench.compare(header, smaller, larger, tmp_path / "other")
    assert figures["cap_ratio"] == pytest.approx(20 / 23, rel=1e-3)


def test_a_missing_netlist_fails_the_bench(header, tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(header),
                       SIGNOFF_NETLIST=str(tmp_path / "absent.spice"))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "decap_bench.py")], capture_output=True,
                            text=True, env=environment, cwd=ROOT)
    print(result.stdout)
    assert result.returncode != 0
    assert "cap_ratio" not in result.stdout


def test_a_netlist_without_the_cell_fails(header, tmp_path):
    other = tmp_path / "other.spice"
    other.write_text(".subckt something A B\nC1 A B 1p\n.ends something\n")
    with pytest.raises(MeasurementError):
        decap_bench.simulate(header, other, tmp_path / "run", "other")


def test_a_floating_plate_reads_as_missing_capacitance(header, tmp_path):
    netlist = tmp_path / "floating.spice"
    netlist.write_text(".subckt vref_decap VREF VSS\nC1 VREF VSS 15p\nC2 PLATE VSS 5p\n.ends vref_decap\n")
    value = decap_bench.simulate(header, netlist, tmp_path / "run", "floating")
    print("read:", value)
    assert value == pytest.approx(15.0, rel=1e-3)
