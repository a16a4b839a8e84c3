#!/usr/bin/env python3
"""Logic bench: the controller around the model, and its reset test."""

import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guibisar.model import SOURCES  # noqa: E402

MODEL = [source for source in SOURCES if source.startswith("model/")]
CONTROLLER = ["rtl/sar_ctrl.sv"]
PARAMS = "tests/cases/logic.params"

BENCHES = [
    ("logic_tb", MODEL + CONTROLLER + ["benches/logic_tb.sv"],
     [f"+params={ROOT / PARAMS}", "+noiseless"], "failures"),
    ("logic_reset_tb", CONTROLLER + ["benches/logic_reset_tb.sv"], [], "unknown_outputs"),
]


class BenchError(Exception):
    pass


def figure(output, name):
    """The count on the one line "NAME = N" of a bench's output."""
    lines = [line.strip() for line in output.splitlines() if line.strip().startswith(name)]
    counts = [re.fullmatch(rf"{re.escape(name)} = (\d+)", line) for line in lines]
    if not lines:
        raise BenchError(f"no line '{name} = N' in the output")
    if len(lines) > 1:
        raise BenchError(f"{len(lines)} lines start with '{name}', expected one")
    if counts[0] is None:
        raise BenchError(f"garbled line '{lines[0]}'")
    return int(counts[0].group(1))


def run(command, work):
    """Run one step, echo its output as it comes, and return it."""
    lines = []
    with subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                          text=True) as process:
        for line in process.stdout:
            sys.stdout.write(line)
            sys.stdout.flush()
            lines.append(line)
    if process.returncode != 0:
        raise BenchError(f"{' '.join(command[:2])} exited with {process.returncode}")
    return "".join(lines)


def bench(work, name, sources, arguments, figure_name):
    """Compile and run one testbench, and read its figure."""
    image = work / f"{name}.vvp"
    print(f"logic_bench: compiling {name}", flush=True)
    run(["iverilog", "-g2012", "-o", str(image)] + [str(ROOT / source) for source in sources], work)
    print(f"logic_bench: running {name}", flush=True)
    output = run(["vvp", "-n", str(image)] + arguments, work)
    return figure(output, figure_name)


def main():
    if os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"])
    else:
        work = pathlib.Path(tempfile.mkdtemp(prefix="logic_bench_"))
    work.mkdir(parents=True, exist_ok=True)

    # run each bench, and keep going past a broken one
    figures = {}
    errors = []
    for name, sources, arguments, figure_name in BENCHES:
        try:
            figures[figure_name] = bench(work, name, sources, arguments, figure_name)
        except (BenchError, OSError) as error:
            errors.append(f"{name}: {error}")

    for figure_name, count in figures.items():
        print(f"{figure_name} = {count}")
    for error in errors:
        print(f"logic_bench: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
