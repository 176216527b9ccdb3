"""Running ngspice from the project's command benches, and reading what it wrote.

ASAP7 runs can abort with exit code 0, and a failed .meas keeps its old value, so a run counts
only when its log holds no error and ends with the deck's own end marker.
"""

import re
import subprocess
from pathlib import Path

DONE = "PENNANT_RUN_COMPLETE"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|could not find a valid modelname|"
                    r"^Too (few|many) parameters for subcircuit|measure .* failed|failed!", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class SpiceError(Exception):
    """A simulation that failed, aborted or measured nothing."""


def run(deck, folder, name, minutes=60):
    """Write deck to folder/name.sp, run ngspice in folder, and return the log's text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    except OSError as error:
        raise SpiceError(f"{name}: ngspice did not start: {error}") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode != 0 or found or DONE not in log:
        why = found[0] if found else f"exit code {done.returncode}" if done.returncode else "the run never reached its end"
        raise SpiceError(f"{name}: {why}; see {folder / (name + '.log')}")
    return log


def values(log):
    """{name: last value} of the 'name = number' lines of a log."""
    return {name.lower(): float(number) for name, number in VALUE.findall(log)}


def last_point(path):
    """{variable name: value} at the last point of an ngspice ASCII raw file (real data)."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpiceError(f"cannot read {path}: {error}") from None
    head, _, body = text.partition("\nValues:\n")
    count = re.search(r"(?m)^No\. Variables:\s*(\d+)", head)
    points = re.search(r"(?m)^No\. Points:\s*(\d+)", head)
    names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+\s*$", head.partition("\nVariables:\n")[2])
    if not (count and points and body) or len(names) != int(count[1]):
        raise SpiceError(f"{path} is not an ASCII raw file with its variables listed")
    numbers = body.split()
    width = len(names) + 1  # each point: its index, then one value a variable
    if len(numbers) < width or len(numbers) % width:
        raise SpiceError(f"{path}: {len(numbers)} numbers do not make whole points of {len(names)} variables")
    last = numbers[-width:]
    if int(last[0]) != int(points[1]) - 1:
        raise SpiceError(f"{path}: the last point is number {last[0]}, not {int(points[1]) - 1}: the file is cut short")
    try:
        return {name.lower(): float(value) for name, value in zip(names, last[1:])}
    except ValueError:
        raise SpiceError(f"{path}: a value of the last point is not a number") from None
