# ----------------------------------------------------------------------------
# spice.py   ngspice batch runs of the command benches
# ----------------------------------------------------------------------------
import re
import subprocess
import sys

from measure.linearity import MeasureError

# The last is Icarus, when d_cosim cannot load the compiled control.
FAILED = re.compile(r"(?im)^\s*error|\berror:|timestep too small|simulation\(s\) aborted|unable to open input file")


def run_deck(folder, name, text):
    """Writes NAME.sp in the folder, runs it, keeps NAME.log, returns the log."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or FAILED.search(log):
        raise MeasureError(f"ngspice failed on {path}, see {name}.log")
    return log


def values(log, prefix=""):
    """Every 'name = number' line of a log whose name starts with the prefix."""
    found = {}
    for line in log.splitlines():
        match = re.match(rf"\s*({prefix}\w*)\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                found.setdefault(match[1], []).append(float(match[2]))
            except ValueError:
                raise MeasureError(f"unreadable value in {line.strip()!r}") from None
    return found


def run_bench(name, main):
    """Runs a bench's main and exits; a failed measurement prints one line and exits 1."""
    try:
        status = main()
    except (MeasureError, IndexError, KeyError) as failure:
        print(f"{name}: {failure}", file=sys.stderr)
        status = 1
    sys.exit(status or 0)
