# ------------------------------------------------------------------
# spice.py    ngspice runs with the kit's set-up, and their .meas values
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
import time
from pathlib import Path


def run(folder, deck, log):
    """Run ngspice on deck in folder with one thread; return its exit status, wall seconds and usage."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    shutil.copy(kit / "libs.tech" / "ngspice" / ".spiceinit", Path(folder) / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.monotonic()
    with open(log, "w") as stream:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=stream,
                                   stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), time.monotonic() - started, usage


def parse_measures(text, source, names, error=ValueError):
    """Values of the named .meas lines in an ngspice log; anything else raises error."""
    values = {}
    for number, line in enumerate(text.splitlines(), start=1):
        match = re.match(r"^\s*(\w+)\s*=\s*(\S*)", line)
        if not match or match.group(1).lower() not in names:
            continue
        name = match.group(1).lower()
        if name in values:
            raise error(f"{source}:{number}: measurement {name} printed twice")
        try:
            values[name] = float(match.group(2))
        except ValueError:
            raise error(f"{source}:{number}: measurement {name} is garbled: {line.strip()!r}") from None

    for name in names:
        if name not in values:
            raise error(f"{source}: measurement {name} is missing")
    return values


# ------------------------------------------------------------------
# Deck text for signoff's benches
# ------------------------------------------------------------------

def rail(level):
    """A logic level as a PWL value; signoff sets the parameter vdd."""
    return "{vdd}" if level else "0"


def pwl_points(level, steps, ramp_ns):
    """'time value' points of a source that starts at level and ramps to each (start_ns, level) of steps."""
    points = [f"0 {rail(level)}"]
    for start_ns, after in steps:
        points += [f"{start_ns:.3f}n {rail(level)}", f"{start_ns + ramp_ns:.3f}n {rail(after)}"]
        level = after
    return points


def greatest(names):
    """A max() expression over names, nested as a balanced tree to keep it shallow."""
    if not names:
        raise ValueError("no name to take the greatest of")
    if len(names) == 1:
        return names[0]
    middle = len(names) // 2
    return f"max({greatest(names[:middle])}, {greatest(names[middle:])})"
