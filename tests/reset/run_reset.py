"""Icarus reset test: prints unknown_outputs = N, the top's output bits that are X or Z after reset."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = Path(__file__).with_name("reset_tb.sv")
BITS = 35


class ResetTestError(Exception):
    pass


def unknown_outputs(sources, top="pennant_ctrl", workdir=None):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise ResetTestError(f"{tool} is not on the PATH")
    if not sources:
        raise ResetTestError("no RTL sources")
    for source in sources:
        if not Path(source).is_file():
            raise ResetTestError(f"missing source {source}")
    workdir = Path(workdir or tempfile.mkdtemp(prefix="reset_"))
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "reset_tb.vvp"

    compile_cmd = ["iverilog", "-g2012", f"-DRESET_TOP={top}", "-s", "reset_tb", "-o", str(image),
                   str(BENCH), *[str(s) for s in sources]]
    result = subprocess.run(compile_cmd, capture_output=True, text=True, timeout=120)
    (workdir / "compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not image.is_file():
        raise ResetTestError(f"iverilog failed:\n{result.stdout}{result.stderr}")

    result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=120)
    log = result.stdout + result.stderr
    (workdir / "vvp.log").write_text(log)
    if result.returncode != 0:
        raise ResetTestError(f"vvp exited with {result.returncode}:\n{log}")

    bits = re.findall(r"^reset_tb bits (\d+)$", log, re.MULTILINE)
    counts = re.findall(r"^reset_tb unknown (\d+)$", log, re.MULTILINE)
    if bits != [str(BITS)] or len(counts) != 1:
        raise ResetTestError(f"the testbench's result lines are missing or repeated:\n{log}")
    named = re.findall(r"^reset_tb unknown bit (\S+)$", log, re.MULTILINE)
    if len(named) != int(counts[0]):
        raise ResetTestError(f"{counts[0]} unknown bits counted but {len(named)} named:\n{log}")
    return int(counts[0]), named


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="pennant_ctrl", help="module under test")
    parser.add_argument("sources", nargs="*", type=Path, help="RTL files (default: rtl/*.sv)")
    args = parser.parse_args(argv)
    sources = args.sources or sorted((ROOT / "rtl").glob("*.sv"))
    try:
        count, named = unknown_outputs(sources, args.top, os.environ.get("SIGNOFF_DIR"))
    except (ResetTestError, OSError, subprocess.TimeoutExpired) as error:
        print(f"reset test failed: {error}", file=sys.stderr)
        return 1
    for name in named:
        print(f"unknown after reset: {name}")
    print(f"unknown_outputs = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
