# ------------------------------------------------------------------
# test_energy_split.py    Liberty energy of nclp_th22_1 against a deck
# ------------------------------------------------------------------

import importlib.util
import os
from pathlib import Path

import pytest

from tokring.characterise import LOADS_PF, SLEWS_NS

DRIVER = Path(__file__).resolve().parents[1] / "benches" / "energy" / "th22_energy.py"
spec = importlib.util.spec_from_file_location("th22_energy", DRIVER)
energy = importlib.util.module_from_spec(spec)
spec.loader.exec_module(energy)

LOG = """\
  Measurements for Transient Analysis

q_fall              =   -9.50990e-15 from=  3.00000e-09 to=  4.99000e-09
q_rise              =   -3.33296e-14 from=  7.00000e-09 to=  8.99000e-09
i_fall              =  -4.900574e-09
i_rise              =  -4.553795e-11
energy_fall_fj      =  1.14002e+01
energy_rise_fj      =  6.29940e+00
y_data              =  6.055364e-08
y_spacer            =  1.200000e+00
"""

DECK = {"fall": 11.4, "rise": 6.3}


SLEWS = SLEWS_NS
LOADS = LOADS_PF


class Table:
    def __init__(self, values, slews=SLEWS, loads=LOADS):
        self.index_1 = list(slews)
        self.index_2 = list(loads)
        self.values = values

    def at(self, row, column):
        return self.values[row][column]


class Cell:
    def __init__(self, tables):
        self.tables = tables

    def power(self, output, related, edge):
        return self.tables[(output, related, edge)]


def table_with(value, row=6, column=1):
    values = [[0.5] * 7 for _ in range(7)]
    values[row][column] = value
    return Table(values)


def transposed(table):
    """The values mirrored on the diagonal under the same indices, as a writer that swapped them would give."""
    return Table([list(row) for row in zip(*table.values)], table.index_1, table.index_2)


# ------------------------------------------------------------------
# Deck and Liberty
# ------------------------------------------------------------------

@pytest.fixture(scope="module")
def deck():
    folder = energy.RUNS / os.environ.get("PYTEST_XDIST_WORKER", "pytest")
    text, log = energy.run_deck(folder)
    return energy.deck_energies(text, log)


def test_deck_edges_differ_enough_for_a_swap_to_show(deck):
    ratio = max(deck.values()) / min(deck.values())
    assert ratio > energy.swap_limit(), (
        f"deck energies {deck['fall']:.3f} fJ (fall) and {deck['rise']:.3f} fJ (rise) are "
        f"{ratio:.3f} times apart, a swap needs {energy.swap_limit():.3f}")


def test_liberty_internal_power_matches_deck(deck):
    if not energy.LIBERTY.exists():
        pytest.fail(f"{energy.LIBERTY.relative_to(energy.ROOT)} is missing")
    from tokring.liberty import read

    cell = read(energy.LIBERTY).cells[energy.CELL]
    energy.compare(deck, energy.liberty_energies(cell, energy.LIBERTY), energy.LIBERTY)


# ------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------

def test_matching_pair_passes():
    assert energy.compare(DECK, {"fall": 11.0, "rise": 6.6}, "cell.lib") == pytest.approx(11.4 / 6.3)


def test_rise_above_fall_passes():
    assert energy.compare({"fall": 6.3, "rise": 11.4}, {"fall": 6.3, "rise": 11.4}, "cell.lib")


@pytest.mark.parametrize("deck", [DECK, {"fall": 6.3, "rise": 11.4}])
def test_swapped_pair_fails(deck):
    swapped = {"fall": deck["rise"], "rise": deck["fall"]}
    with pytest.raises(energy.EnergyError, match="cell.lib: fall_power"):
        energy.compare(deck, swapped, "cell.lib")


@pytest.mark.parametrize("edge", ["fall", "rise"])
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_doubled_or_halved_value_fails(edge, factor):
    liberty = dict(DECK)
    liberty[edge] *= factor
    with pytest.raises(energy.EnergyError, match=f"{edge}_power"):
        energy.compare(DECK, liberty, "cell.lib")


@pytest.mark.parametrize("factor", [1.1001, 0.8999])
def test_value_just_past_tolerance_fails(factor):
    with pytest.raises(energy.EnergyError, match=r"rise_power .*\(limit 10%\)"):
        energy.compare(DECK, {"fall": 11.4, "rise": 6.3 * factor}, "cell.lib")


@pytest.mark.parametrize("factor", [1.0999, 0.9001])
def test_value_just_within_tolerance_passes(factor):
    energy.compare(DECK, {"fall": 11.4 * factor, "rise": 6.3 * factor}, "cell.lib")


@pytest.mark.parametrize("edge", ["fall", "rise"])
def test_missing_table_fails(edge):
    liberty = dict(DECK)
    liberty[edge] = None
    with pytest.raises(energy.EnergyError, match=f"cell.lib: no {edge}_power table"):
        energy.compare(DECK, liberty, "cell.lib")


@pytest.mark.parametrize("deck", [{"fall": 10.0, "rise": 8.19}, {"fall": 8.19, "rise": 10.0}])
def test_deck_edges_too_close_fail(deck):
    assert max(deck.values()) / min(deck.values()) < energy.swap_limit()
    with pytest.raises(energy.EnergyError, match="shows a swap"):
        energy.compare(deck, deck, "cell.lib")


@pytest.mark.parametrize("deck", [{"fall": 10.0, "rise": 8.18}, {"fall": 8.18, "rise": 10.0}])
def test_deck_edges_just_apart_enough_pass(deck):
    assert max(deck.values()) / min(deck.values()) > energy.swap_limit()
    energy.compare(deck, deck, "cell.lib")


def test_non_positive_deck_energy_fails():
    with pytest.raises(energy.EnergyError, match="rise is -1 fJ, not positive"):
        energy.compare({"fall": 11.4, "rise": -1.0}, DECK, "cell.lib")


# ------------------------------------------------------------------
# Liberty tables
# ------------------------------------------------------------------

def test_tables_are_read_at_the_grid_point_in_fj():
    cell = Cell({("Y", "A", "fall"): table_with(0.0114), ("Y", "A", "rise"): table_with(0.0063)})
    assert energy.liberty_energies(cell, "cell.lib") == pytest.approx({"fall": 11.4, "rise": 6.3})


def test_absent_table_reads_as_none_and_fails():
    cell = Cell({("Y", "A", "fall"): table_with(0.0114)})
    liberty = energy.liberty_energies(cell, "cell.lib")
    assert liberty["rise"] is None
    with pytest.raises(energy.EnergyError, match="no rise_power table"):
        energy.compare(DECK, liberty, "cell.lib")


def test_deck_point_is_off_the_diagonal():
    assert SLEWS.index(energy.SLEW_NS) != LOADS.index(energy.LOAD_PF)


def test_transposed_tables_fail():
    # the deck's point holds 14.4 and 7.2 fJ, the mirrored point 11.6 and 6.6 fJ, as in nclp_th22_1's tables
    fall, rise = table_with(0.0144), table_with(0.0072)
    fall.values[1][6], rise.values[1][6] = 0.0116, 0.0066
    deck = {"fall": 14.4, "rise": 7.2}
    energy.compare(deck, energy.liberty_energies(Cell({("Y", "A", "fall"): fall, ("Y", "A", "rise"): rise}), "cell.lib"), "cell.lib")
    swapped = Cell({("Y", "A", "fall"): transposed(fall), ("Y", "A", "rise"): transposed(rise)})
    with pytest.raises(energy.EnergyError, match="fall_power of Y related to A is 11.600 fJ"):
        energy.compare(deck, energy.liberty_energies(swapped, "cell.lib"), "cell.lib")


def test_transposed_liberty_fails(deck):
    if not energy.LIBERTY.exists():
        pytest.fail(f"{energy.LIBERTY.relative_to(energy.ROOT)} is missing")
    from tokring.liberty import read

    cell = read(energy.LIBERTY).cells[energy.CELL]
    swapped = Cell({("Y", "A", edge): transposed(cell.power("Y", "A", edge)) for edge in ("fall", "rise")})
    with pytest.raises(energy.EnergyError, match="_power of Y related to A"):
        energy.compare(deck, energy.liberty_energies(swapped, energy.LIBERTY), energy.LIBERTY)


def test_slew_off_the_grid_fails():
    table = Table([[0.0114] * 7] * 7, slews=SLEWS[:6] + (2.5,))
    with pytest.raises(energy.EnergyError, match="cell.lib: index_1 holds no 2.5074"):
        energy.grid_value(table, "cell.lib")


def test_load_off_the_grid_fails():
    table = Table([[0.0114] * 7] * 7, loads=(0.001, 0.039, 0.0648, 0.108, 0.18, 0.3, 0.5))
    with pytest.raises(energy.EnergyError, match="cell.lib: index_2 holds no 0.0234"):
        energy.grid_value(table, "cell.lib")


# ------------------------------------------------------------------
# Log parser
# ------------------------------------------------------------------

def test_deck_energies_are_read():
    assert energy.deck_energies(LOG, "run.log") == pytest.approx({"fall": 11.4002, "rise": 6.2994})


def test_missing_energy_names_file():
    with pytest.raises(energy.EnergyError, match="run.log: measurement energy_rise_fj is missing"):
        energy.deck_energies(LOG.replace("energy_rise_fj", "energy_rise"), "run.log")


def test_garbled_energy_names_file_and_line():
    with pytest.raises(energy.EnergyError, match="run.log:7: measurement energy_fall_fj is garbled"):
        energy.deck_energies(LOG.replace("1.14002e+01", "failed"), "run.log")


def test_repeated_energy_fails():
    with pytest.raises(energy.EnergyError, match="run.log:11: measurement energy_fall_fj printed twice"):
        energy.deck_energies(LOG + "energy_fall_fj = 1.0\n", "run.log")


@pytest.mark.parametrize("name, level", [("y_data", "1.200000e+00"), ("y_spacer", "6.055364e-08")])
def test_output_that_did_not_settle_fails(name, level):
    lines = [f"{name}  =  {level}" if line.startswith(name) else line for line in LOG.splitlines()]
    with pytest.raises(energy.EnergyError, match=f"run.log: measurement {name}"):
        energy.deck_energies("\n".join(lines), "run.log")
