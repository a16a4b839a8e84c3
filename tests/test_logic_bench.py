"""Tests of the logic bench's reading of its testbenches' output."""

import pytest

from benches import logic_bench

BENCH_OUTPUT = """logic_tb: 3126 frames planned, 8 of them cut by a reset
FAIL at 365.000 ns, frame 4 cycle 3: BIT is 0, expected 1
logic_tb: 3126 frames run in 37482 clock cycles
failures = 2
benches/logic_tb.sv:535: $finish called at 249881641679 (1fs)
"""

RESET_OUTPUT = """logic_reset_tb: data[3] unknown after reset
logic_reset_tb: 32 output bits checked at 49 points
unknown_outputs = 1
"""


def test_known_output_gives_its_figures():
    assert logic_bench.figure(BENCH_OUTPUT, "failures") == 2
    assert logic_bench.figure(RESET_OUTPUT, "unknown_outputs") == 1


def test_zero_is_read_as_zero():
    assert logic_bench.figure("failures = 0\n", "failures") == 0


@pytest.mark.parametrize("output", [
    "",
    "logic_tb: 3126 frames run in 37482 clock cycles\n",
    "unknown_outputs = 0\n",
])
def test_missing_line_fails(output):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(output, "failures")


@pytest.mark.parametrize("line", [
    "failures = ",
    "failures = many",
    "failures = -1",
    "failures = 2.5",
    "failures = 3 4",
    "failures: 3",
    "failures=3",
    "failures = 0x",
])
def test_garbled_line_fails(line):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure(f"logic_tb: done\n{line}\n", "failures")


def test_repeated_line_fails():
    with pytest.raises(logic_bench.BenchError):
        logic_bench.figure("failures = 0\nfailures = 0\n", "failures")
