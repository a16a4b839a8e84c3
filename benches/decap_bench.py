#!/usr/bin/env python3
"""Decoupling bench: extracted and schematic capacitance from VREF to VSS."""

import math
import os
import pathlib
import re
import resource
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from guibisar import decks  # noqa: E402
from guibisar.measure import MeasurementError  # noqa: E402

SCHEMATIC = ROOT / "build" / "xschem" / "vref_decap.spice"
FREQUENCY_HZ = 1e6

# The cell is held at the corner's VREF, since the MIM capacitance moves with its bias.
# A plate cut off from VREF would leave a floating node and no operating point, so
# every node gets 1 Tohm to ground, far above the 7 kohm of 22 pF at 1 MHz.
DECK = f"""reference decoupling capacitance at {FREQUENCY_HZ:g} Hz

.param vref=0.9
Vref vref 0 DC {{vref}} AC 1
Xdecap vref 0 vref_decap
.options rshunt=1e12

.control
set num_threads=1
ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}
let capacitance_pf = -imag(i(vref)) / (2 * pi * {FREQUENCY_HZ:g}) * 1e12
echo "capacitance_pf = $&capacitance_pf"
quit
.endc

.end
"""

FIGURE = re.compile(r"^capacitance_pf = (.*)$", re.MULTILINE)


def capacitance(log):
    """The one capacitance that a run's log prints, in pF."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise MeasurementError(f"expected one capacitance in the log, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"capacitance is not a number: {found[0]!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise MeasurementError(f"capacitance must be positive, read {value}")
    return value


def simulate(header, netlist, work, name):
    """Run the deck on one netlist of the cell and return its capacitance in pF."""
    netlist = pathlib.Path(netlist)
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing")
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(decks.compose(DECK, header, netlist))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice ended with status {result.returncode}")
    errors = decks.simulation_errors(log)
    if errors:
        raise MeasurementError(f"{name}: {errors[0]}")
    return capacitance(log)


def compare(header, extracted, schematic, work):
    """Capacitance of both netlists and their ratio, extracted over schematic."""
    figures = {"cap_extracted_pf": simulate(header, extracted, work, "extracted"),
               "cap_schematic_pf": simulate(header, schematic, work, "schematic")}
    figures["cap_ratio"] = figures["cap_extracted_pf"] / figures["cap_schematic_pf"]
    return figures


def main():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
    if missing:
        print(f"decap_bench: not set: {', '.join(missing)}")
        return 1
    print(f"decap_bench: AC at {FREQUENCY_HZ:g} Hz on {os.environ['SIGNOFF_NETLIST']} and {SCHEMATIC}", flush=True)
    try:
        figures = compare(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], SCHEMATIC,
                          os.environ["SIGNOFF_DIR"])
    except MeasurementError as error:
        print(f"decap_bench: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"decap_bench: ngspice took {usage.ru_utime + usage.ru_stime:.2f} s of CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
