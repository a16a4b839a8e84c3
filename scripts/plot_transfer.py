#!/usr/bin/env python3
"""Draw the convert bench's transfer curve and print its codes."""

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_transfer.py FRAMES_CSV PNG")
    with open(sys.argv[1], newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) != 16:
        sys.exit(f"plot_transfer: expected 16 frames, found {len(rows)}")
    inputs = [float(row["input_lsb"]) for row in rows]
    codes = [int(row["code"]) if row["code"] not in ("", "None") else -1 for row in rows]

    # print the codes in input order
    print("plot_transfer: input (LSB)  code")
    for value, code in sorted(zip(inputs, codes)):
        print(f"plot_transfer: {value:10.2f}  {code:5d}")

    # draw codes against the ideal transfer, and their error from the best-fit line
    errors = [float(row["error_lsb"]) for row in rows]
    figure, (axis, lower) = plt.subplots(2, 1, figsize=(4.2, 4.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [2, 1]})
    ideal = sorted(inputs)
    axis.plot(ideal, [value + 511.5 for value in ideal], color="0.6", linewidth=1, label="ideal")
    axis.plot(inputs, codes, "o", markersize=4, label="transistors")
    axis.set_ylabel("code")
    lower.axhline(0, color="0.6", linewidth=1)
    lower.plot(inputs, errors, "o", markersize=4)
    lower.set_ylim(-2, 2)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("differential input (LSB)")
    lower.grid(alpha=0.3)
    axis.set_title("convert bench, tt_1p20V_27C, extracted core", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])
    print(f"plot_transfer: wrote {sys.argv[2]}")


if __name__ == "__main__":
    main()
