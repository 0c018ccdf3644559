# ------------------------------------------------------------------
# test_spice.py    Unit tests of the shared deck text
# ------------------------------------------------------------------

import pytest

from tokring import spice


# ------------------------------------------------------------------
# Greatest of several measurements
# ------------------------------------------------------------------

@pytest.mark.parametrize("values", [(1.0, 3.0, 2.0), (3.0, 2.0, 1.0), (2.0, 1.0, 3.0), (3.0, 1.0, 2.0)])
def test_greatest_picks_the_largest_in_any_order(values):
    names = [f"x{at}" for at in range(len(values))]
    assert eval(spice.greatest(names), {"max": max}, dict(zip(names, values))) == 3.0


def test_greatest_of_many_stays_shallow():
    names = [f"x{at}" for at in range(28)]
    formula = spice.greatest(names)
    depth = most = 0
    for character in formula:
        depth += {"(": 1, ")": -1}.get(character, 0)
        most = max(most, depth)
    assert most == 5
    assert eval(formula, {"max": max}, {name: float(at == 17) for at, name in enumerate(names)}) == 1.0


def test_greatest_of_one_is_itself():
    assert spice.greatest(["x0"]) == "x0"


def test_greatest_of_nothing_fails():
    with pytest.raises(ValueError, match="no name"):
        spice.greatest([])


# ------------------------------------------------------------------
# PWL sources
# ------------------------------------------------------------------

def test_pwl_holds_each_level_until_its_ramp():
    points = spice.pwl_points(1, [(0.5, 0), (2.0, 1)], 0.06)
    assert points == ["0 {vdd}", "0.500n {vdd}", "0.560n 0", "2.000n 0", "2.060n {vdd}"]


def test_pwl_without_steps_stays_at_its_level():
    assert spice.pwl_points(0, [], 0.05) == ["0 0"]


def test_rails():
    assert (spice.rail(1), spice.rail(0)) == ("{vdd}", "0")
