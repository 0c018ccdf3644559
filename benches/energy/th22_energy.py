#!/usr/bin/env python3
# ------------------------------------------------------------------
# th22_energy.py    Energy deck of nclp_th22_1 against the Liberty
# ------------------------------------------------------------------

import math
import os
import shutil
import sys
from pathlib import Path

from tokring import spice

ROOT    = Path(__file__).resolve().parents[2]
CELL    = "nclp_th22_1"
DECK    = ROOT / "benches" / "energy" / "th22_energy.spice"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib" / "tokring_nclp_typ_1p20V_25C.lib"
RUNS    = ROOT / "build" / "energy"

# grid point of the deck, off the table's diagonal (index 6, 1), so that a transposed table shows
VDD       = 1.2
SLEW_NS   = 2.5074
LOAD_PF   = 0.0234

# The deck and the table may differ by this share; the transposed table is 20% off at this point.
TOLERANCE = 0.10

FIGURES = {"fall": "energy_fall_fj", "rise": "energy_rise_fj"}

# level of Y at the end of each window (1 = VDD, 0 = VSS)
SETTLED = {"y_data": 0, "y_spacer": 1}


class EnergyError(Exception):
    pass


# ------------------------------------------------------------------
# Deck
# ------------------------------------------------------------------

def run_deck(folder):
    """Run the deck in its own folder and return its log text and path."""
    if "PDK_ROOT" not in os.environ:
        raise EnergyError("PDK_ROOT is not set")
    if not NETLIST.exists():
        raise EnergyError(f"{NETLIST.relative_to(ROOT)} is missing, run make")

    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # The deck includes the netlist relative to its own folder, so it is run in place.
    log = folder / "ngspice.log"
    status, _, _ = spice.run(folder, DECK, log)
    if status != 0:
        raise EnergyError(f"ngspice exited with {status}, see {log}")
    return log.read_text(), log


def parse_measures(text, source, names):
    return spice.parse_measures(text, source, names, EnergyError)


def deck_energies(text, source):
    """Internal energy of Y falling and Y rising on the A-last edges, in fJ."""
    values = parse_measures(text, source, tuple(FIGURES.values()) + tuple(SETTLED))
    for name, level in SETTLED.items():
        if abs(values[name] - level * VDD) > 0.1 * VDD:
            raise EnergyError(f"{source}: measurement {name} = {values[name]:.3g} V, "
                              f"Y did not settle at {level * VDD:.1f} V")
    return {edge: values[name] for edge, name in FIGURES.items()}


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

def grid_index(axis, value, name, source):
    for index, point in enumerate(axis):
        if math.isclose(point, value, rel_tol=1e-4):
            return index
    raise EnergyError(f"{source}: {name} holds no {value:g}")


def grid_value(table, source):
    """Value of a table at the deck's slew and load."""
    row = grid_index(table.index_1, SLEW_NS, "index_1", source)
    column = grid_index(table.index_2, LOAD_PF, "index_2", source)
    return table.at(row, column)


def liberty_energies(cell, source):
    """Internal energy of Y related to A from the rise_power and fall_power tables, in fJ.

    An edge without a table gets None.
    """
    energies = {}
    for edge in FIGURES:
        try:
            table = cell.power("Y", "A", edge)
        except LookupError:
            table = None
        energies[edge] = None if table is None else grid_value(table, source) * 1e3
    return energies


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def swap_limit():
    """Least fall/rise ratio at which no value is within TOLERANCE of both edges."""
    return (1 + TOLERANCE) / (1 - TOLERANCE)


def compare(deck, liberty, source):
    """Each Liberty energy within TOLERANCE of the deck's, both as {edge: fJ}."""
    for edge in FIGURES:
        if not deck[edge] > 0:
            raise EnergyError(f"deck energy of Y {edge} is {deck[edge]:.3g} fJ, not positive")
    ratio = max(deck.values()) / min(deck.values())
    if ratio <= swap_limit():
        raise EnergyError(f"deck energies of Y fall and rise are {ratio:.3f} times apart, "
                          f"under the {swap_limit():.3f} that shows a swap")

    for edge in FIGURES:
        if liberty.get(edge) is None:
            raise EnergyError(f"{source}: no {edge}_power table of Y related to A")
        difference = liberty[edge] / deck[edge] - 1
        if abs(difference) > TOLERANCE:
            raise EnergyError(f"{source}: {edge}_power of Y related to A is {liberty[edge]:.3f} fJ "
                              f"against {deck[edge]:.3f} fJ from {DECK.name}, "
                              f"{difference:+.2%} (limit {TOLERANCE:.0%})")
    return ratio


# ------------------------------------------------------------------
# Main
# ------------------------------------------------------------------

def main():
    text, log = run_deck(RUNS / "main")
    energies = deck_energies(text, log)
    print(f"energy_fall_fj {energies['fall']:.3f}")
    print(f"energy_rise_fj {energies['rise']:.3f}")
    print(f"fall/rise      {energies['fall'] / energies['rise']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except EnergyError as error:
        print(f"th22_energy: {error}", file=sys.stderr)
        sys.exit(1)
