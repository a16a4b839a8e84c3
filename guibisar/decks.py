"""Compose plain ngspice decks for the command benches from the corner's header and cells."""

import os
import pathlib
import re
import subprocess

from guibisar.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parents[1]

# A failed operating point silently turns into a transient one, so that line voids a run too.
FAILURE = re.compile(r"(^\s*error\b|\bfailed!|simulation interrupted|doanalyses|timestep too small|transient op)",
                     re.IGNORECASE)


def standard_cells():
    pdk = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    path = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    return path


def _project_lines(lines, depth=0):
    """The deck's lines with the project's own includes written in, and $ROOT filled in.

    Included files are written in because d_cosim's sim_args in them name $ROOT, which
    ngspice itself does not expand.
    """
    if depth > 4:
        raise MeasurementError("includes nest too deep")
    fixed = []
    for line in lines:
        match = re.match(r"\s*\.include\s+\"?([^\s\"]+)\"?", line, re.IGNORECASE)
        if match and not match.group(1).startswith("/"):
            path = ROOT / match.group(1)
            if not path.is_file():
                raise MeasurementError(f"{path} is missing")
            fixed.append(f"* from {match.group(1)}")
            fixed += _project_lines(path.read_text().splitlines(), depth + 1)
        else:
            fixed.append(line.replace("$ROOT", str(ROOT)))
    return fixed


def compose(deck_text, header, netlist, params=None):
    """A runnable deck: title, the corner's header and cells, the deck's body, the corner's parameters last.

    The corner's .param lines are repeated at the end because the last .param wins and a
    deck keeps its own defaults for running by hand. The run's own params follow them.
    """
    header_text = pathlib.Path(header).read_text()
    lines = deck_text.splitlines()
    if not lines:
        raise MeasurementError("empty deck")
    title, body = lines[0], lines[1:]
    while body and body[-1].strip().lower() in ("", ".end"):
        body.pop()
    tail = [line for line in header_text.splitlines() if line.strip().lower().startswith(".param")]
    if params:
        tail.append(".param " + " ".join(f"{name}={value:.12g}" for name, value in params.items()))
    return "\n".join([title, header_text, f".include {netlist}", f".include {standard_cells()}"]
                      + _project_lines(body) + tail + [".end", ""])


def simulation_errors(text):
    """Lines of an ngspice log that report an error or a failed measurement."""
    return [line.strip() for line in text.splitlines() if FAILURE.search(line)]


def link_cosim(text, work):
    """Link each co-simulated program into the run folder and name it there.

    ngspice lowers the case of sim_args, so a path with capitals would not be found.
    """
    def local(match):
        program = pathlib.Path(match.group(1))
        if not program.is_file():
            raise MeasurementError(f"{program} is missing, build it with make cosim")
        link = pathlib.Path(work) / program.name.lower()
        link.unlink(missing_ok=True)
        link.symlink_to(program)
        return f'sim_args=["{link.name}"]'
    return re.sub(r'sim_args=\["([^"]+)"\]', local, text)


def run(deck_text, work, name, params=None):
    """Run a composed deck in its own folder and return its log, refusing any error."""
    work = pathlib.Path(work)
    work.mkdir(parents=True, exist_ok=True)
    deck = work / f"{name}.sp"
    text = compose(deck_text, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], params)
    deck.write_text(link_cosim(text, work))
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"{name}: ngspice ended with status {result.returncode}, see {work / (name + '.log')}")
    errors = simulation_errors(log)
    if errors:
        raise MeasurementError(f"{name}: {errors[0]}")
    return log
