"""Compose plain ngspice decks for the command benches from the corner's header and cells."""

import os
import pathlib
import re
import subprocess

from guibisar.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]


def standard_cells():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def compose(deck_text, header, netlist):
    """A runnable deck: title, the corner's header and cells, the deck's body, the corner's parameters last.

    The corner's .param lines are repeated at the end because the last .param wins and a
    deck keeps its own defaults for running by hand.
    """
    header_text = pathlib.Path(header).read_text()
    lines = deck_text.splitlines()
    if not lines:
        raise MeasurementError("empty deck")
    title, body = lines[0], lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    root = str(ROOT)
    fixed = []
    for line in body:
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            line = f".include {ROOT / match.group(1)}"
        fixed.append(line.replace("$ROOT", root))
    params = [line for line in header_text.splitlines() if line.lower().startswith(".param")]
    return "\n".join([title, header_text, f".include {netlist}", f".include {standard_cells()}"]
                     + fixed + params + [".end", ""])


def run(deck_text, work, name):
    """Run a composed deck in its own folder and return its log."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    deck.write_text(compose(deck_text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE | re.IGNORECASE):
        raise MeasurementError(f"ngspice failed on {name}, see {work / (name + '.log')}")
    return log
