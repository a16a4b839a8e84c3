#!/usr/bin/env python3
"""Check a GDS against the latch-up and wide-metal spacing rules."""

import sys
from pathlib import Path

# run from anywhere in the tree without installing the package
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from guibisar.layout_rules import LayoutRuleError, check_all, load  # noqa: E402

MARKERS_SHOWN = 5


def progress(text):
    print(f"check_layout_rules: {text}", flush=True)


def main():
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: check_layout_rules.py GDS [TOPCELL]")
    path = sys.argv[1]
    top_name = sys.argv[2] if len(sys.argv) == 3 else None

    # read the layout and pick the top cell
    progress(f"reading {path}")
    try:
        layout, top = load(path, top_name)
    except LayoutRuleError as error:
        progress(f"FAIL, {error}")
        return 2
    progress(f"top cell {top.name}, database unit {layout.dbu * 1000:g} nm")

    # run every rule and print its line
    results = []
    for result in check_all(layout, top, progress):
        results.append(result)
        print(result.line(), flush=True)
        for x, y in result.markers[:MARKERS_SHOWN]:
            print(f"    at ({x:.3f}, {y:.3f}) um")

    # summarize
    failed = [result.name for result in results if result.failed]
    if failed:
        progress(f"FAIL, {len(failed)} of {len(results)} rules: {', '.join(failed)}")
        return 1 if all(not result.error for result in results) else 2
    progress(f"pass, {len(results)} rules")
    return 0


if __name__ == "__main__":
    sys.exit(main())
