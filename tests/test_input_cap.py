# ------------------------------------------------------------------
# test_input_cap.py    Liberty capacitance of pin A against a hand figure
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from tokring import handcap

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MODELS  = CASES / "handcap_models"
CELL    = "nclp_th22_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib" / "tokring_nclp_typ_1p20V_25C.lib"

EPS0 = 8.8541878128e-12

# shares of the made-up cards, written out from their parameters
NMOS_1U = (EPS0 * 4.0 / 2e-9 * 1e-6 * 1e-6
           + 2 * EPS0 * 4.0 / 2e-9 * 1e-6 * 5e-9
           + 2 * 1e-16)
PMOS_1U = (EPS0 * 4.0 / 2e-9 * 1e-6 * 0.99e-6
           + 2 * EPS0 * 4.0 / 2e-9 * 1e-6 * 1e-8
           + 2 * 2e-16 * 1.01)
WIRING  = 1.5e-15


@pytest.fixture
def case(tmp_path):
    """A copy of the made-up cell and models that a test can edit."""
    shutil.copytree(MODELS, tmp_path / "models")
    shutil.copy(CASES / "handcap_cell.spice", tmp_path / "cell.spice")
    return tmp_path


def estimate(netlist, models=MODELS, corner="mos_tt", pin="A"):
    return handcap.pin_capacitance(netlist, "handcap_cell", pin, handcap.Models(models, corner))


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# ------------------------------------------------------------------
# Liberty
# ------------------------------------------------------------------

def test_liberty_capacitance_of_a_matches_hand_figure():
    if not LIBERTY.exists():
        pytest.fail(f"{LIBERTY.relative_to(ROOT)} is missing")
    from tokring.liberty import read

    hand_pf = handcap.pin_capacitance(NETLIST, CELL, "A").total * 1e12
    liberty_pf = read(LIBERTY).cells[CELL].pins["A"].capacitance
    handcap.check(hand_pf, liberty_pf, LIBERTY, "A")


def test_kit_figure_counts_every_gate_on_a():
    gates = [line.split()[0] for line in NETLIST.read_text().splitlines()
             if line.startswith("X") and line.split()[2] == "A"]
    result = handcap.pin_capacitance(NETLIST, CELL, "A")
    assert [share.device for share in result.shares] == gates
    assert all(share.channel > 0 and share.overlap > 0 for share in result.shares)


# ------------------------------------------------------------------
# Bound
# ------------------------------------------------------------------

@pytest.mark.parametrize("ratio", [1.2999, 0.7001])
def test_liberty_within_bound_passes(ratio):
    assert handcap.check(0.004, 0.004 * ratio, "cell.lib", "A") == pytest.approx(ratio)


@pytest.mark.parametrize("ratio", [1.3001, 0.6999, 2.0, 0.5])
def test_liberty_past_bound_fails(ratio):
    with pytest.raises(handcap.HandcapError, match="cell.lib: pin A has .* the hand estimate"):
        handcap.check(0.004, 0.004 * ratio, "cell.lib", "A")


def test_missing_liberty_capacitance_fails():
    with pytest.raises(handcap.HandcapError, match="cell.lib: pin A has no capacitance"):
        handcap.check(0.004, None, "cell.lib", "A")


# ------------------------------------------------------------------
# Calculation
# ------------------------------------------------------------------

def test_made_up_cell_gives_its_written_out_figure():
    result = estimate(CASES / "handcap_cell.spice")
    assert [share.device for share in result.shares] == ["X0", "X1"]
    assert result.wiring == pytest.approx(WIRING)
    assert result.total == pytest.approx(NMOS_1U + PMOS_1U + WIRING, rel=1e-9)


def test_device_added_on_a_raises_figure_by_its_own_share(case):
    before = estimate(case / "cell.spice").total
    edit(case / "cell.spice", "Cw0 A B", "X9 VDD A Y VDD sg13_lv_pmos w=1u l=1u\nCw0 A B")
    assert estimate(case / "cell.spice").total - before == pytest.approx(PMOS_1U, rel=1e-9)


def test_multiplier_counts_each_device(case):
    before = estimate(case / "cell.spice").total
    edit(case / "cell.spice", "sg13_lv_nmos w=1u l=1u pre_layout=0",
         "sg13_lv_nmos w=1u l=1u pre_layout=0 m=2")
    assert estimate(case / "cell.spice").total - before == pytest.approx(NMOS_1U, rel=1e-9)


def test_pre_layout_lengthens_the_overlap(case):
    before = estimate(case / "cell.spice").total
    edit(case / "cell.spice", "sg13_lv_nmos w=1u l=1u pre_layout=0", "sg13_lv_nmos w=1u l=1u")
    added = 2 * EPS0 * 4.0 / 2e-9 * 1e-6 * 5e-9
    assert estimate(case / "cell.spice").total - before == pytest.approx(added, rel=1e-9)


def test_other_subckt_is_left_out(case):
    before = estimate(case / "cell.spice").total
    with (case / "cell.spice").open("a") as stream:
        stream.write(".subckt other A Y VSS\nX0 Y A VSS VSS sg13_lv_nmos w=1u l=1u\nC0 A VSS 1f\n.ends other\n")
    assert estimate(case / "cell.spice").total == before


def test_no_device_on_pin_fails(case):
    edit(case / "cell.spice", "X0 Y A", "X0 Y B")
    edit(case / "cell.spice", "X1 Y A", "X1 Y B")
    with pytest.raises(handcap.HandcapError,
                       match=r"cell.spice: no device of handcap_cell has its gate on A"):
        estimate(case / "cell.spice")


def test_unknown_pin_fails(case):
    with pytest.raises(handcap.HandcapError, match="cell.spice: .subckt handcap_cell has no pin C"):
        estimate(case / "cell.spice", pin="C")


def test_missing_subckt_fails(case):
    edit(case / "cell.spice", ".subckt handcap_cell", ".subckt other_cell")
    with pytest.raises(handcap.HandcapError, match="cell.spice: no .subckt handcap_cell"):
        estimate(case / "cell.spice")


def test_missing_netlist_names_file(tmp_path):
    with pytest.raises(handcap.HandcapError, match="absent.spice: No such file"):
        estimate(tmp_path / "absent.spice")


def test_garbled_width_names_file_and_line(case):
    edit(case / "cell.spice", "X1 Y A VDD VDD sg13_lv_pmos w=1u", "X1 Y A VDD VDD sg13_lv_pmos w=1x")
    with pytest.raises(handcap.HandcapError, match=r"cell.spice:7: w=1x of X1 is garbled"):
        estimate(case / "cell.spice")


def test_device_without_length_names_file_and_line(case):
    edit(case / "cell.spice", "X1 Y A VDD VDD sg13_lv_pmos w=1u l=1u", "X1 Y A VDD VDD sg13_lv_pmos w=1u")
    with pytest.raises(handcap.HandcapError, match=r"cell.spice:7: X1 has no l"):
        estimate(case / "cell.spice")


def test_foreign_device_on_pin_fails(case):
    edit(case / "cell.spice", "sg13_lv_pmos w=1u l=1u\n", "sg13_hv_pmos w=1u l=1u\n")
    with pytest.raises(handcap.HandcapError, match=r"cell.spice:7: X1 on A is a sg13_hv_pmos"):
        estimate(case / "cell.spice")


def test_garbled_wiring_names_file_and_line(case):
    edit(case / "cell.spice", "Cw1 VSS A 0.5f", "Cw1 VSS A half")
    with pytest.raises(handcap.HandcapError, match=r"cell.spice:11: value 'half' of Cw1 is garbled"):
        estimate(case / "cell.spice")


@pytest.mark.parametrize("parameter", ["toxovo", "lov", "toxo", "dlq", "cfrw"])
def test_missing_model_parameter_names_file(case, parameter):
    text = (case / "models" / handcap.CARDS).read_text()
    start = text.index(".model sg13g2_lv_pmos_psp")
    card = text[start:]
    removed = card.replace(f"+ {parameter} ", "+ removed_", 1).replace(f" {parameter} ", " removed_", 1)
    (case / "models" / handcap.CARDS).write_text(text[:start] + removed)
    with pytest.raises(handcap.HandcapError,
                       match=rf"models/{handcap.CARDS}: .model sg13g2_lv_pmos_psp has no parameter {parameter}"):
        estimate(case / "cell.spice", models=case / "models")


def test_missing_model_card_names_file(case):
    edit(case / "models" / handcap.CARDS, ".model sg13g2_lv_nmos_psp", ".model other_psp")
    with pytest.raises(handcap.HandcapError, match=rf"{handcap.CARDS}: no .model sg13g2_lv_nmos_psp"):
        estimate(case / "cell.spice", models=case / "models")


def test_missing_corner_names_file():
    with pytest.raises(handcap.HandcapError, match=rf"{handcap.CORNERS}: no .LIB mos_ss section"):
        estimate(CASES / "handcap_cell.spice", corner="mos_ss")


def test_undefined_corner_parameter_names_file_and_line(case):
    edit(case / "models" / handcap.CORNERS, "sg13g2_lv_pmos_toxo = 2.0", "sg13g2_lv_pmos_tox = 2.0")
    with pytest.raises(handcap.HandcapError,
                       match=rf"{handcap.CARDS}:\d+: sg13g2_lv_pmos_toxo in .* is not defined"):
        estimate(case / "cell.spice", models=case / "models")


def test_binned_card_fails(case):
    edit(case / "models" / handcap.CARDS, "swgeo         =  1.0", "swgeo         =  2.0")
    with pytest.raises(handcap.HandcapError, match="is not a global geometry card"):
        estimate(case / "cell.spice", models=case / "models")
