#!/usr/bin/env python3
"""Draw the extracted comparator's delay against its input from a cmp_delay sweep."""

import csv
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

POINT = re.compile(r"^(\S+) vdiff=([0-9.eE+-]+)(m|u)?$")
SCALE = {"m": 1e-3, "u": 1e-6, None: 1.0}


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_delay.py VALUES_CSV PNG")
    curves = {}
    with open(sys.argv[1], newline="") as handle:
        for row in csv.DictReader(handle):
            if row["row"] != "comparator_delay":
                continue
            match = POINT.match(row["where"])
            if not match:
                sys.exit(f"plot_delay: cannot read {row['where']!r}")
            corner, number, prefix = match.groups()
            delay = float(row["value"])
            # The bench presets the opposite decision with 27 mV, so larger inputs give no delay.
            if delay > 10:
                print(f"plot_delay: {row['where']} gave no decision, left out")
                continue
            curves.setdefault(corner, []).append((float(number) * SCALE[prefix] * 1e3, delay))
    if not curves:
        sys.exit("plot_delay: no comparator_delay rows")

    figure, axis = plt.subplots(figsize=(4.6, 3.2), dpi=100)
    for corner, points in sorted(curves.items()):
        points.sort()
        axis.semilogx([p[0] for p in points], [p[1] for p in points], "o-", markersize=3, label=corner)
        for inputs_mv, delay in points:
            print(f"plot_delay: {corner} {inputs_mv:8.3f} mV {delay:.3f} ns")
    axis.axhline(1.8, color="0.5", linestyle="--", linewidth=1, label="limit at 1 mV")
    axis.set_xlabel("differential input (mV)")
    axis.set_ylabel("CLK to Q (ns)")
    axis.set_title("cmp_delay, extracted comparator, 0.53 V common mode", fontsize=8)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_delay: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
