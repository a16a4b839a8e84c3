#!/usr/bin/env python3
"""CPU table of a sign-off run, from the analysis times that its ngspice runs log."""

import argparse
import pathlib
import re
import sys

ANALYSIS = re.compile(r"^Total analysis time \(seconds\) =\s*(\S+)\s*$", re.M)


class CpuTableError(RuntimeError):
    """Raised when a run folder cannot be read."""


def analysis_seconds(log):
    """Sum of the analysis times in one ngspice log, or None if it holds none."""
    values = ANALYSIS.findall(pathlib.Path(log).read_text(errors="replace"))
    if not values:
        return None
    try:
        return sum(float(value) for value in values)
    except ValueError as error:
        raise CpuTableError(f"{log}: unreadable analysis time") from error


def run_folders(config_dir):
    """Each simulation run folder of one configuration, with its bench and the fault that ran it."""
    config_dir = pathlib.Path(config_dir)
    for folder in sorted(config_dir.rglob("spec/*/*")):
        if not folder.is_dir():
            continue
        parts = folder.relative_to(config_dir).parts
        fault = parts[parts.index("faults") + 1] if "faults" in parts else None
        yield parts[-2], fault, folder


def folder_seconds(folder):
    """Analysis time of a run folder: its deck's log, or every ngspice log of a command bench."""
    if (folder / "run.sp").is_file():
        seconds = analysis_seconds(folder / "run.log")
        if seconds is None:
            raise CpuTableError(f"{folder / 'run.log'} logs no analysis time")
        return seconds
    # A command bench whose runs log no analysis time (RTL, flow, operating points) gives None, never zero.
    if (folder / "command.log").is_file():
        found = [analysis_seconds(log) for log in sorted(folder.rglob("*.log")) if log.name != "command.log"]
        found = [seconds for seconds in found if seconds is not None]
        return sum(found) if found else None
    raise CpuTableError(f"{folder} holds neither a deck nor a command log")


def collect(signoff_dir):
    """Rows of (configuration, bench or fault, runs, largest run, all runs) in seconds."""
    signoff_dir = pathlib.Path(signoff_dir)
    configs = sorted(path for path in signoff_dir.iterdir() if (path / "report.json").is_file())
    if not configs:
        raise CpuTableError(f"{signoff_dir} holds no configuration's report")
    rows = {}
    for config in configs:
        for bench, fault, folder in run_folders(config):
            key = (config.name, f"fault {fault}" if fault else bench)
            rows.setdefault(key, []).append(folder_seconds(folder))
    result = []
    for (config, name), times in sorted(rows.items()):
        if any(seconds is None for seconds in times):
            if not all(seconds is None for seconds in times):
                raise CpuTableError(f"{config} {name}: some runs log an analysis time and some do not")
            result.append((config, name, len(times), None, None))
        else:
            result.append((config, name, len(times), max(times), sum(times)))
    return result


def table(rows):
    """The rows as a reStructuredText table in minutes, with the total of the ngspice runs."""
    header = ("Configuration", "Bench", "Runs", "A run, largest", "All runs")
    body = []
    for config, name, runs, largest, total in rows:
        if total is None:
            body.append((config, name, str(runs), "not logged", ""))
        else:
            body.append((config, name, str(runs), f"{largest / 60:.1f} min", f"{total / 60:.1f} min"))
    timed = [row for row in rows if row[4] is not None]
    body.append(("all", "", str(sum(row[2] for row in timed)), "", f"{sum(row[4] for row in timed) / 60:.1f} min"))
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    rule = " ".join("=" * width for width in widths)
    lines = [rule, " ".join(text.ljust(width) for text, width in zip(header, widths)), rule]
    lines += [" ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in body[:-1]]
    lines += [rule, " ".join(text.ljust(width) for text, width in zip(body[-1], widths)).rstrip(), rule]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("signoff_dir", nargs="?", default="build/signoff", help="folder of the sign-off runs")
    args = parser.parse_args(argv)
    print(table(collect(args.signoff_dir)))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CpuTableError, OSError) as error:
        print(f"cpu_table: {error}", file=sys.stderr)
        sys.exit(1)
