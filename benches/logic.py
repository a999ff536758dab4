#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# logic.py   Control testbench and reset test in Icarus
# ----------------------------------------------------------------------------
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("failures", "reset_unknowns")
BUILD_SECONDS = 300
RUN_SECONDS = 300


class LogError(Exception):
    pass


def read_figures(text):
    """Both figures of the testbench's log, each printed once as 'name = N'."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] not in FIGURES:
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line.strip())
        if match is None:
            raise LogError(f"unreadable figure line: {line.strip()!r}")
        name, value = match.groups()
        if name in found:
            raise LogError(f"{name} printed twice")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise LogError(f"no {' or '.join(missing)} in the log")
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "tdc_control_tb.vvp"
    log = folder / "logic.log"

    # build through rtl.mk, so that make tb and this bench compile alike
    try:
        build = subprocess.run(["make", "--no-print-directory", "-f", "rtl/rtl.mk", f"BUILD={folder}", str(image)],
                               cwd=ROOT, capture_output=True, text=True, timeout=BUILD_SECONDS)
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: the testbench did not build within {BUILD_SECONDS} s")
    sys.stderr.write(build.stdout + build.stderr)
    if build.returncode != 0:
        sys.exit(f"logic: the testbench did not build (make exit {build.returncode})")

    # run
    try:
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True,
                             timeout=RUN_SECONDS)
    except subprocess.TimeoutExpired:
        sys.exit(f"logic: vvp did not end within {RUN_SECONDS} s")
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        sys.exit(f"logic: vvp exit {run.returncode}, see {log}")

    # figures
    try:
        figures = read_figures(run.stdout)
    except LogError as failure:
        sys.exit(f"logic: {failure}, see {log}")
    for line in run.stdout.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()
