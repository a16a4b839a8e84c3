#!/usr/bin/env python3
"""Draw the model bench's output spectrum, DNL and INL from one run folder."""

import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path, columns):
    if not path.is_file():
        sys.exit(f"plot_model: {path} is missing")
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows or any(column not in rows[0] for column in columns):
        sys.exit(f"plot_model: {path} lacks {columns}")
    return [[float(row[column]) for row in rows] for column in columns]


def figures(run_dir):
    values = {}
    log = run_dir / "command.log"
    if log.is_file():
        for line in log.read_text().splitlines():
            name, _, value = line.partition(" = ")
            if value and name.isidentifier():
                values[name] = value
    return values


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: plot_model.py RUN_DIR LABEL SPECTRUM_PNG LINEARITY_PNG")
    run_dir, label = pathlib.Path(sys.argv[1]), sys.argv[2]
    printed = figures(run_dir)

    # spectrum against the record's frequency
    bins, dbfs = read(run_dir / "spectrum.csv", ["bin", "dbfs"])
    frequency = [index / (2 * len(bins)) * 12.5 for index in bins]
    figure, axis = plt.subplots(figsize=(5.0, 3.0), dpi=100)
    axis.plot(frequency, dbfs, linewidth=0.6)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power (dBFS)")
    axis.set_ylim(-140, 5)
    axis.set_xlim(0, 6.25)
    axis.grid(alpha=0.3)
    note = ", ".join(f"{key} {printed[key]}" for key in ("sndr_db", "sfdr_db", "enob") if key in printed)
    axis.set_title(f"model, {label}\n{note}", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[3])
    print(f"plot_model: wrote {sys.argv[3]}")

    # DNL and INL over the codes
    codes, dnl, inl = read(run_dir / "linearity.csv", ["code", "dnl_lsb", "inl_lsb"])
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 3.6), dpi=100, sharex=True)
    upper.plot(codes, dnl, linewidth=0.6)
    upper.set_ylabel("DNL (LSB)")
    upper.grid(alpha=0.3)
    lower.plot(codes, inl, linewidth=0.6)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    lower.grid(alpha=0.3)
    upper.set_title(f"model code density, noiseless ramp\n{label}", fontsize=8)
    figure.tight_layout()
    figure.savefig(sys.argv[4])
    print(f"plot_model: wrote {sys.argv[4]}")


if __name__ == "__main__":
    main()
