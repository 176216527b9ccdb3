"""Running ngspice from the project's command benches, and reading what it wrote.

ASAP7 runs can abort with exit code 0, and a failed .meas keeps its old value, so a run counts
only when its log holds no error and ends with the deck's own end marker. A run that completed
is kept in build/spicecache under a hash of everything it reads (doc/notes/cpu.md).
"""

import fcntl
import hashlib
import os
import re
import shutil
import subprocess
import tempfile
import threading
from pathlib import Path

DONE = "PENNANT_RUN_COMPLETE"
ERRORS = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
                    r"Unable to open input file|could not find a valid modelname|"
                    r"^Too (few|many) parameters for subcircuit|measure .* failed|failed!", re.M | re.I)
VALUE = re.compile(r"^\s*([A-Za-z_][\w()#.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


class SpiceError(Exception):
    """A simulation that failed, aborted or measured nothing."""


CACHE_SETTING = "PENNANT_SPICE_CACHE"  # a folder, or "off"
CACHE_FORMAT = "pennant-spicecache-1"
INCLUDE = re.compile(r"(?im)^[ \t]*\.(?:include|inc|lib)[ \t]+(\"[^\"]*\"|'[^']*'|\S+)(.*)$")
OUTPUT = re.compile(r"(?im)^[ \t]*(?:wrdata|write)[ \t]+(\S+)")
OSDI = re.compile(r"(?im)^[ \t]*osdi[ \t]+(\"[^\"]*\"|'[^']*'|\S+)")
_digests = {}


def _file_digest(path):
    """sha256 of a file's bytes, remembered by path, size and time."""
    stat = path.stat()
    key = (str(path), stat.st_size, stat.st_mtime_ns)
    if key not in _digests:
        _digests[key] = hashlib.sha256(path.read_bytes()).hexdigest()
    return _digests[key]


def _inlined(text, places, depth=0):
    """The text with each include line replaced by the file it names, inlined in turn. None if a
    file is missing, or if a relative name finds files of different contents."""
    if depth > 8:
        return None
    parts, end = [], 0
    for found in INCLUDE.finditer(text):
        name = found[1].strip("\"'")
        candidates = [Path(name)] if os.path.isabs(name) else [Path(place) / name for place in places]
        existing = [path for path in candidates if path.is_file()]
        if not existing or len({_file_digest(path) for path in existing}) > 1:
            return None
        inner = _inlined(existing[0].read_text(errors="replace"), [existing[0].parent, *places], depth + 1)
        if inner is None:
            return None
        parts += [text[end:found.start()], f"* include {found[2].strip()}\n{inner}\n"]
        end = found.end()
    return "".join(parts) + text[end:]


def _used_text(text):
    """What of a whole deck the simulation reads: every line outside a subcircuit, and the
    subcircuits that its instances reach, without comment lines. None where an instance's
    subcircuit can't be told from its line."""
    joined = re.sub(r"\n[ \t]*\+", " ", text)
    outside, subckts, body = [], {}, None
    for line in joined.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and body is None:
            body = subckts.setdefault(words[1].lower(), [])
        elif words[0].lower().startswith(".ends") and body is not None:
            body.append(line)
            body = None
            continue
        (outside if body is None else body).append(line)
    if body is not None:
        return None

    def called(lines):
        names = []
        for line in lines:
            words = line.split()
            if words[0][0] in "xX":
                plain = [word for word in words[1:] if "=" not in word]
                if not plain or "=" in words or plain[-1].lower() not in subckts:
                    raise KeyError(line)
                names.append(plain[-1].lower())
        return names

    try:
        waiting, used = called(outside), set()
        while waiting:
            name = waiting.pop()
            if name not in used:
                used.add(name)
                waiting += called(subckts[name][1:])
    except KeyError:
        return None
    return "\n".join(outside + [line for name in sorted(used) for line in subckts[name]])


def _version():
    if "ngspice" not in _digests:
        done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, stdin=subprocess.DEVNULL)
        _digests["ngspice"] = done.stdout
    return _digests["ngspice"]


def cache_key(deck, folder, name):
    """A hash of the run's inputs: the deck with the included files' lines and the subcircuits
    that it instantiates, ngspice's start-up file with the compiled models it loads, ngspice's
    version and the run's name. Folder and project paths count only through what they hold, and
    a library's unused subcircuits not at all. None where an input is missing."""
    places = [Path(folder), Path.cwd()]
    init = Path(os.environ.get("SPICE_USERINIT_DIR", Path.home())) / ".spiceinit"
    init_text = init.read_text(errors="replace") if init.is_file() else ""
    models = []
    for found in OSDI.finditer(init_text):
        path = Path(found[1].strip("\"'"))
        if not path.is_file():
            return None
        models.append(_file_digest(path))
    init_text = re.sub(r"(?im)^[ \t]*(setcs sourcepath|osdi)\b.*$", "", init_text)
    whole_deck = _inlined(deck, places)
    body = _used_text(whole_deck) if whole_deck is not None else None
    if body is None:
        return None
    whole = "\0".join([CACHE_FORMAT, _version(), init_text, *models, name, body])
    return hashlib.sha256(whole.encode()).hexdigest()


def cache_folder():
    """Where completed runs are kept: $PENNANT_SPICE_CACHE, else build/spicecache of the
    project the bench runs in; None when set to off or when there is no build folder."""
    setting = os.environ.get(CACHE_SETTING, "")
    if setting == "off":
        return None
    if setting:
        return Path(setting)
    return Path.cwd() / "build" / "spicecache" if (Path.cwd() / "build").is_dir() else None


def run(deck, folder, name, minutes=60):
    """Write deck to folder/name.sp, run ngspice in folder, and return the log's text. A run
    whose inputs match a kept one takes its log and output files instead of running again."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    store = cache_folder()
    key = cache_key(deck, folder, name) if store else None
    if key is None:
        return _run(deck, folder, name, minutes)
    outputs = list(dict.fromkeys(found[1] for found in OUTPUT.finditer(deck)))
    if any("/" in output or output.startswith(".") for output in outputs):
        return _run(deck, folder, name, minutes)
    entry = store / key[:2] / key
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)  # a second bench with the same run waits for the first
        if (entry / "log").is_file() and all((entry / output).is_file() for output in outputs):
            for output in outputs:
                shutil.copyfile(entry / output, folder / output)
            log = (entry / "log").read_text()
            (folder / f"{name}.log").write_text(log)
            RUN_CPU.append((str(folder), name, 0.0))
            return log
        log = _run(deck, folder, name, minutes)
        kept = Path(tempfile.mkdtemp(prefix=".new-", dir=store))
        for output in outputs:
            shutil.copyfile(folder / output, kept / output)
        (kept / "log").write_text(log)
        entry.parent.mkdir(exist_ok=True)
        shutil.rmtree(entry, ignore_errors=True)
        os.rename(kept, entry)
    return log


RUN_CPU = []  # (folder, name, CPU s) of each run of this process; 0 for a kept one


def _run(deck, folder, name, minutes):
    path = folder / f"{name}.sp"
    try:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise SpiceError(f"{name}: ngspice did not start: {error}") from None
    late = threading.Event()

    def stop():
        late.set()
        process.kill()

    timer = threading.Timer(minutes * 60, stop)
    timer.start()
    try:
        log = process.stdout.read().decode(errors="replace")
        _, status, usage = os.wait4(process.pid, 0)  # reaped here, for the run's own CPU
    finally:
        timer.cancel()
        process.stdout.close()
    process.returncode = code = os.waitstatus_to_exitcode(status)
    RUN_CPU.append((str(folder), name, usage.ru_utime + usage.ru_stime))
    (folder / f"{name}.log").write_text(log)
    if late.is_set():
        raise SpiceError(f"{name}: ngspice had not finished after {minutes} minutes")
    found = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if code != 0 or found or DONE not in log:
        why = found[0] if found else f"exit code {code}" if code else "the run never reached its end"
        raise SpiceError(f"{name}: {why}; see {folder / (name + '.log')}")
    return log


def run_cpu(folder, names):
    """CPU seconds of this process's runs of the given names in folder (0 for a kept run)."""
    return sum(cpu for place, name, cpu in RUN_CPU if place == str(folder) and name in names)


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
