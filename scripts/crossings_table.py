#!/usr/bin/env python3
"""Crossing figures from signoff sim run folders, as reStructuredText tables."""

import pathlib
import re
import sys

FIGURES = {
    "sampler": ["sfdr_dbc", "pedestal_mv", "stress_max_v"],
    "cmp_delay": ["resolve_ns", "power_uw"],
    "cmp_noise": ["noise_lsb", "reset_noise_mv"],
    "cmp_offset": ["offset_low_mv", "offset_high_mv", "shift_mv"],
    "convert": ["good_frames", "max_error_lsb", "slope", "top_max_v", "top_min_v"],
}
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


class CrossingError(RuntimeError):
    """Raised when a run folder lacks a figure."""


def read_figures(run):
    """Last value printed under each name in a run's logs."""
    values = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = LINE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return values


def collect(root):
    """Figures of every bench and run under root, {bench: {run name: {figure: value}}}."""
    root = pathlib.Path(root)
    table = {}
    for bench, names in FIGURES.items():
        for folder in sorted(root.glob(f"*/spec/{bench}/*")):
            if not folder.is_dir():
                continue
            values = read_figures(folder)
            missing = [name for name in names if name not in values]
            if missing:
                raise CrossingError(f"{folder}: no {', '.join(missing)}")
            run = f"{folder.parent.parent.parent.name}/{folder.name}"
            table.setdefault(bench, {})[run] = {name: values[name] for name in names}
    if not table:
        raise CrossingError(f"{root}: no crossing runs")
    absent = [bench for bench in FIGURES if bench not in table]
    if absent:
        raise CrossingError(f"{root}: no runs of {', '.join(absent)}")
    return table


def render(table):
    """One list-table for each bench, a row for each run."""
    lines = []
    for bench, runs in table.items():
        names = FIGURES[bench]
        lines += [bench, "-" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        lines.append("   * - Run")
        lines += [f"     - {name}" for name in names]
        for run, values in runs.items():
            lines.append(f"   * - {run}")
            lines += [f"     - {values[name]:.4g}" for name in names]
        lines.append("")
    return "\n".join(lines)


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: crossings_table.py ROOT")
    try:
        print(render(collect(sys.argv[1])))
    except CrossingError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
