"""Running ngspice in batch and reading what it printed."""
import os
import re
import subprocess
from pathlib import Path

# ngspice only warns about an .ic on a node that does not exist and starts that node from 0 V, so the warning
# fails the run
FAILURE = re.compile(r"(?m)^[ \t]*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|interrupted due to error|"
                     r"Timestep too small|no such command|Unable to open input file|^Undefined parameter|"
                     r"Too (few|many) parameters for subcircuit|Unable to find definition of model|"
                     r"Warning\s*:\s*IC on non-existent node")
VALUE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+)\b")


class SimulationError(Exception):
    """ngspice failed, stopped early or printed an error."""


def failure_line(text):
    """The line of the first error in an ngspice log, or None."""
    found = FAILURE.search(text)
    if not found:
        return None
    start = text.rfind("\n", 0, found.start()) + 1
    return text[start:].split("\n")[0].strip()


def run(deck, folder, name):
    """Write the deck as NAME.sp in folder, run it there and return the log's text."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=stream, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {folder / name}.sp; see {log}")
    line = failure_line(text)
    if line:
        raise SimulationError(f"ngspice printed '{line}' on {folder / name}.sp; see {log}")
    return text


def values(text):
    """{name: value} of the lines 'name = number' in a log; the last one wins."""
    return {name.lower(): float(number) for name, number in VALUE.findall(text)}


def measured(text, *names):
    """The named measures of a log, each of which must be there."""
    found = values(text)
    missing = [name for name in names if name.lower() not in found]
    if missing or re.search(r"(?im)^\s*(" + "|".join(map(re.escape, names)) + r")\s*=\s*failed", text):
        raise SimulationError(f"the measure {', '.join(missing) or 'of the deck'} failed")
    return [found[name.lower()] for name in names]
