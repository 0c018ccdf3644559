# ------------------------------------------------------------------
# measures.py    Values that an ngspice deck prints with .meas
# ------------------------------------------------------------------

import re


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
