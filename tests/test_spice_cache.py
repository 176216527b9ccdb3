"""The kept runs of pennant.spice: a run comes back from build/spicecache only when all it reads is the same."""

import os
from pathlib import Path

import pytest

from pennant import spice

FAKE = """#!/usr/bin/env python3
import re, sys
from pathlib import Path
if sys.argv[1] == "-v":
    print("ngspice-fake"); sys.exit(0)
deck = Path(sys.argv[2]).read_text()
calls = Path(__file__).parent / "calls"
calls.write_text(str(int(calls.read_text() if calls.exists() else 0) + 1))
for name in re.findall(r"(?m)^wrdata (\\S+)", deck):
    Path(name).write_text(f"run {calls.read_text()}\\n")
if "FAIL" not in deck:
    print("value = 1.5")
    print("PENNANT_RUN_COMPLETE")
"""


@pytest.fixture
def fake(tmp_path, monkeypatch):
    """A stand-in ngspice on PATH that counts its runs; the project's build folder in tmp_path."""
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    (bin_dir / "ngspice").write_text(FAKE)
    (bin_dir / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_dir}:{os.environ['PATH']}")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path / "init"))
    monkeypatch.delenv(spice.CACHE_SETTING, raising=False)
    monkeypatch.chdir(tmp_path)
    (tmp_path / "build").mkdir()
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\n")
    spice._digests.pop("ngspice", None)
    return lambda: int((bin_dir / "calls").read_text()) if (bin_dir / "calls").exists() else 0


def deck(include):
    return f'* t\n.include "{include}"\n.control\nwrdata out.txt v(a)\necho PENNANT_RUN_COMPLETE\n.endc\n.end\n'


def run_in(tmp_path, folder, text, name="r"):
    (tmp_path / folder).mkdir(exist_ok=True)
    log = spice.run(text, tmp_path / folder, name)
    return log, (tmp_path / folder / "out.txt").read_text()


def test_same_inputs_run_once(tmp_path, fake):
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    first = run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    second = run_in(tmp_path, "b", deck(tmp_path / "cells.spice"))
    assert fake() == 1
    assert first == second == (first[0], "run 1\n")
    assert spice.values(second[0]) == {"value": 1.5}
    assert (tmp_path / "b" / "r.log").read_text() == first[0]


def test_a_changed_include_runs_again(tmp_path, fake):
    cells = tmp_path / "cells.spice"
    cells.write_text("R1 a 0 1k\n")
    run_in(tmp_path, "a", deck(cells))
    cells.write_text("R1 a 0 2k\n")
    assert run_in(tmp_path, "b", deck(cells))[1] == "run 2\n"
    assert fake() == 2


def test_a_changed_nested_include_runs_again(tmp_path, fake):
    (tmp_path / "ip").mkdir()
    (tmp_path / "ip" / "junction.sp").write_text(".param aj=1\n")
    (tmp_path / "cells.spice").write_text(".include ip/junction.sp\nR1 a 0 1k\n")
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    assert fake() == 1
    (tmp_path / "ip" / "junction.sp").write_text(".param aj=2\n")
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    assert fake() == 2


def test_same_contents_at_another_path_hit(tmp_path, fake):
    for folder in ("x", "y"):
        (tmp_path / folder).mkdir()
        (tmp_path / folder / "cells.spice").write_text("R1 a 0 1k\n")
    run_in(tmp_path, "a", deck(tmp_path / "x" / "cells.spice"))
    run_in(tmp_path, "b", deck(tmp_path / "y" / "cells.spice"))
    assert fake() == 1


def test_start_up_file_and_name_count(tmp_path, fake):
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"), name="other")
    assert fake() == 2
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=2\n")
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    assert fake() == 3


def test_a_failed_run_is_not_kept(tmp_path, fake):
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    failing = deck(tmp_path / "cells.spice").replace("echo PENNANT_RUN_COMPLETE", "echo FAIL")
    for _ in range(2):
        with pytest.raises(spice.SpiceError):
            run_in(tmp_path, "a", failing)
    assert fake() == 2


def test_missing_include_or_cache_off_always_runs(tmp_path, fake, monkeypatch):
    for _ in range(2):
        run_in(tmp_path, "a", deck(tmp_path / "absent.spice"))
    assert fake() == 2
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    monkeypatch.setenv(spice.CACHE_SETTING, "off")
    for _ in range(2):
        run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    assert fake() == 4
    assert not list(Path(tmp_path / "build").glob("spicecache/*/*"))


def test_an_entry_without_its_output_runs_again(tmp_path, fake):
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    for kept in (tmp_path / "build" / "spicecache").glob("*/*/out.txt"):
        kept.unlink()
    assert run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))[1] == "run 2\n"


LIBRARY = """* the cells
.subckt inner a b
R1 a b {r}
.ends inner
.subckt used a b
Xi a b inner
.ends used
.subckt unused a b
R1 a b 3k
.ends unused
"""


def library_deck(cells, instance="Xu a 0 used"):
    return deck(cells).replace(".control", f"{instance}\n.control")


def test_only_the_subcircuits_reached_count(tmp_path, fake):
    cells = tmp_path / "cells.spice"
    cells.write_text(LIBRARY.replace("{r}", "1k"))
    run_in(tmp_path, "a", library_deck(cells))
    cells.write_text(LIBRARY.replace("{r}", "1k").replace("3k", "4k").replace("* the cells", "* the library"))
    run_in(tmp_path, "a", library_deck(cells))
    assert fake() == 1
    cells.write_text(LIBRARY.replace("{r}", "2k"))
    run_in(tmp_path, "a", library_deck(cells))
    assert fake() == 2


def test_an_instance_of_no_known_subcircuit_always_runs(tmp_path, fake):
    cells = tmp_path / "cells.spice"
    cells.write_text(LIBRARY.replace("{r}", "1k"))
    for _ in range(2):
        run_in(tmp_path, "a", library_deck(cells, "Xu a 0 elsewhere"))
    assert fake() == 2


def test_a_run_past_its_minutes_fails(tmp_path, fake, monkeypatch):
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\n[ \"$1\" = -v ] && exit 0\nexec sleep 30\n")
    monkeypatch.setenv(spice.CACHE_SETTING, "off")
    (tmp_path / "a").mkdir()
    with pytest.raises(spice.SpiceError, match="had not finished"):
        spice.run(deck(tmp_path / "cells.spice"), tmp_path / "a", "r", minutes=0.02)


def test_each_run_records_its_cpu(tmp_path, fake):
    (tmp_path / "cells.spice").write_text("R1 a 0 1k\n")
    before = len(spice.RUN_CPU)
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    run_in(tmp_path, "a", deck(tmp_path / "cells.spice"))
    first, second = spice.RUN_CPU[before:]
    assert first[:2] == second[:2] == (str(tmp_path / "a"), "r")
    assert first[2] > 0 and second[2] == 0
    assert spice.run_cpu(tmp_path / "a", {"r"}) == pytest.approx(first[2])
