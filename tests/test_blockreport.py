# ------------------------------------------------------------------
# test_blockreport.py    Summary and timing check of nclp_demo
# ------------------------------------------------------------------

from pathlib import Path

import pytest

from tokring import blockreport
from tokring.blockreport import ReportError

CASE = Path(__file__).parent / "cases" / "nclp_demo_summary.txt"
FLOW = "finish report_worst_slack\n" + "-" * 40 + "\nworst slack max 3.35\n"


def text(**changes):
    lines = []
    for line in CASE.read_text().splitlines():
        key = line.split()[0]
        if key in changes:
            if changes[key] is None:
                continue
            line = f"{key} {changes[key]}"
        lines.append(line)
    return "\n".join(lines) + "\n"


def values(**changes):
    return blockreport.parse(text(**changes), "summary.txt")


# Reading

def test_case_reads():
    read = values()
    assert read["rows"] == 27
    assert read["core_um"] == [19.68, 18.9, 120.48, 120.96]
    assert read["cell"]["nclp_th22_1"] == (8, 18.144)
    assert read["loop_cut"][0] == ("nclp_th22_1", "stage[0].first.gate", "B", "Y", "disabled")
    assert read["unconstrained"] == ["rin_sync1/D"]


@pytest.mark.parametrize("removed, line, message", [
    (None, "route_um 12", "unknown key"),
    (None, "rows 27", "given twice"),
    ("rows", "rows twenty", "not a number"),
    ("die_um", "die_um 0 0 140", "needs 4 values"),
    (None, "cell nclp_th22_2 8", "a master, a count and an area"),
    (None, "cell nclp_th22_1 8 18.144", "listed twice"),
    (None, "loop_cut nclp_th22_1 stage[1].rest.gate B Y", "two pins and disabled or enabled"),
    (None, "loop_cut nclp_th22_1 stage[1].rest.gate B Y cut", "two pins and disabled or enabled"),
    (None, "unconstrained", "one pin"),
])
def test_garbled_line_names_file_and_line(removed, line, message):
    broken = (text(**{removed: None}) if removed else text()) + line + "\n"
    number = len(broken.splitlines())
    with pytest.raises(ReportError, match=message) as error:
        blockreport.parse(broken, "summary.txt")
    assert f"summary.txt:{number}:" in str(error.value)


@pytest.mark.parametrize("key", ["setup_slack_ns", "hold_slack_ns", "rows", "loop_cuts",
                                 "handshake_paths", "adder_paths", "unconstrained_endpoints"])
def test_missing_key_fails(key):
    with pytest.raises(ReportError, match=f"no {key}"):
        values(**{key: None})


def test_missing_cells_fail():
    kept = "".join(line + "\n" for line in text().splitlines() if not line.startswith("cell "))
    with pytest.raises(ReportError, match="no cell lines"):
        blockreport.parse(kept, "summary.txt")


def test_loop_count_must_match_the_cuts_listed():
    with pytest.raises(ReportError, match="loop_cuts is 3 but 2"):
        values(loop_cuts=3)


def test_unconstrained_count_must_match_the_pins_listed():
    with pytest.raises(ReportError, match="unconstrained_endpoints is 0 but 1"):
        values(unconstrained_endpoints=0)


def test_empty_summary_fails():
    with pytest.raises(ReportError, match="no die_um"):
        blockreport.parse("", "summary.txt")


def test_flow_slack():
    assert blockreport.flow_slack(FLOW, "6_finish.rpt") == 3.35
    with pytest.raises(ReportError, match="found 0"):
        blockreport.flow_slack("worst slack min 0.10\n", "6_finish.rpt")
    with pytest.raises(ReportError, match="found 2"):
        blockreport.flow_slack(FLOW + FLOW, "6_finish.rpt")
    with pytest.raises(ReportError, match="not a number"):
        blockreport.flow_slack("worst slack max nan%\n", "6_finish.rpt")


# Figures

def test_kinds_and_utilisation_by_hand():
    counts, placed, core, utilisation = blockreport.figures(values())
    assert counts == {"NCL+ leaves": 8, "flip-flops": 4, "clock buffers": 5,
                      "buffers and inverters": 3, "logic gates": 8, "tie cells": 1,
                      "fill cells": 100}
    # 8 x 18.144 + 5 x 14.5152 + 3 x 7.2576 + 4 x 48.9888 + 8 x 7.2576 + 7.2576
    assert placed == pytest.approx(145.152 + 72.576 + 21.7728 + 195.9552 + 58.0608 + 7.2576)
    assert core == pytest.approx(100.8 * 102.06)
    assert utilisation == pytest.approx(0.048677, abs=1e-6)


def test_more_clock_buffers_than_buffers_fails():
    with pytest.raises(ReportError, match="9 clock buffers but only 8"):
        blockreport.figures(values(clock_buffers=9))


def test_core_without_area_fails():
    with pytest.raises(ReportError, match="no area"):
        blockreport.figures(values(core_um="20 20 20 120"))


# Timing check

def test_case_meets_timing():
    assert blockreport.check(values(), 3.35) == []


@pytest.mark.parametrize("key", ["setup_slack_ns", "hold_slack_ns"])
def test_slack_just_below_zero_fails(key):
    flow = 0.0 if key == "setup_slack_ns" else 3.35
    assert blockreport.check(values(**{key: "0.0000"}), flow) == []
    problems = blockreport.check(values(**{key: "-0.0010"}), flow)
    assert problems and key.split("_")[0] in problems[0]


def test_negative_total_slack_fails():
    assert "total negative" in blockreport.check(values(setup_tns_ns="-0.0010"), 3.35)[0]


@pytest.mark.parametrize("key", ["slew_violations", "cap_violations"])
def test_one_violation_fails(key):
    assert blockreport.check(values(**{key: 1}), 3.35) == [f"1 {key.replace('_', ' ')}"]


@pytest.mark.parametrize("flow", [3.3370, 3.3550])
def test_flow_agreement_within_limit_passes(flow):
    assert blockreport.check(values(), flow) == []


@pytest.mark.parametrize("flow", [3.3345, 3.3575])
def test_flow_disagreement_past_limit_fails(flow):
    assert "flow's report" in blockreport.check(values(), flow)[0]


@pytest.mark.parametrize("core, passes", [
    ("19.680 18.900 120.480 120.960", True),
    ("19.680 18.900 119.640 120.960", False),
    ("19.680 18.900 120.480 118.800", False),
])
def test_core_of_100_um(core, passes):
    problems = blockreport.check(values(core_um=core), 3.35)
    assert (problems == []) == passes
    if not passes:
        assert "under 100 um" in problems[0]


def test_period_must_be_the_testbench_one():
    assert "not the 5.0 ns" in blockreport.check(values(period_ns="5.001"), 3.35)[0]


@pytest.mark.parametrize("key", ["setup_slack_ns", "hold_slack_ns"])
def test_slack_of_an_untimed_block_fails(key):
    problems = blockreport.check(values(**{key: "1e30"}), 1e30)
    assert any("nothing is timed" in problem for problem in problems)


def test_timed_path_through_handshake_fails():
    assert blockreport.check(values(handshake_paths=1), 3.35) == [
        "1 timed paths run through the handshake"]


def test_adder_without_timed_paths_fails():
    assert blockreport.check(values(adder_paths=1), 3.35) == []
    assert blockreport.check(values(adder_paths=0), 3.35) == ["no timed path runs through the adder"]


CUT = "loop_cut nclp_th22_1 stage[1].rest.gate B Y disabled"


@pytest.mark.parametrize("old, new, problem", [
    (CUT, "loop_cut sg13g2_nor2_1 stage[0].inner.ack_nor A Y enabled",
     "OpenSTA cut a loop at stage[0].inner.ack_nor A to Y, an arc that the constraints leave enabled"),
    (CUT, "loop_cut sg13g2_nor2_1 stage[0].inner.ack_nor B Y disabled",
     "OpenSTA cut a loop at stage[0].inner.ack_nor B to Y, which is not the acknowledge arc A to Y"),
    (CUT, "loop_cut sg13g2_nand2_1 stage[0].inner.ack_nand A Y disabled",
     "OpenSTA cut a loop outside the handshake, at stage[0].inner.ack_nand (sg13g2_nand2_1) A to Y"),
    # The forward arc of a stage, which OpenSTA chose in an earlier netlist
    (CUT, "loop_cut nclp_th22_1 stage[1].rest.gate A Y enabled",
     "OpenSTA cut a loop at stage[1].rest.gate A to Y, an arc that the constraints leave enabled"),
    (CUT, "loop_cut nclp_th22_1 stage[1].rest.gate A Y disabled",
     "OpenSTA cut a loop at stage[1].rest.gate A to Y, which is not the acknowledge arc B to Y"),
    (CUT, "loop_cut nclp_th23_1 adder[0].carry_true B Y disabled",
     "OpenSTA cut a loop outside the handshake, at adder[0].carry_true (nclp_th23_1) B to Y"),
    ("unconstrained rin_sync1/D", "unconstrained req_reg/D", "req_reg/D is not constrained"),
    ("unconstrained rin_sync1/D", "unconstrained done_sync2/D", "done_sync2/D is not constrained"),
])
def test_loop_cut_or_endpoint_outside_handshake_fails(old, new, problem):
    changed = text().replace(old, new)
    assert blockreport.check(blockreport.parse(changed, "summary.txt"), 3.35) == [problem]


def test_loop_cut_on_a_disabled_acknowledge_nor_passes():
    # The search that reaches hold before req closes stage 0's loop at its NOR
    changed = text().replace(CUT, "loop_cut sg13g2_nor2_1 stage[0].inner.ack_nor A Y disabled")
    assert blockreport.check(blockreport.parse(changed, "summary.txt"), 3.35) == []


def test_every_first_synchroniser_flop_may_be_unconstrained():
    pins = "".join(f"unconstrained {pin}\n" for pin in ("rin_sync1/D", "ack_sync1/D", "done_sync1/D"))
    changed = text().replace("unconstrained rin_sync1/D\n", pins)
    changed = changed.replace("unconstrained_endpoints 1", "unconstrained_endpoints 3")
    assert blockreport.check(blockreport.parse(changed, "summary.txt"), 3.35) == []


# Command line

def test_main_writes_summary(tmp_path):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FLOW)
    out = tmp_path / "summary.txt"
    assert blockreport.main([str(CASE), str(report), str(out)]) == 0
    written = out.read_text()
    assert "utilisation_pct  4.9" in written
    assert "NCL+ leaves" in written
    assert "adder_paths      24" in written


def test_main_fails_and_leaves_nothing(tmp_path, capsys):
    out = tmp_path / "summary.txt"
    out.write_text("stale")
    assert blockreport.main([str(CASE), str(tmp_path / "missing.rpt"), str(out)]) == 1
    assert "missing.rpt: no such file" in capsys.readouterr().err
    assert not out.exists()


def test_main_fails_on_violation(tmp_path, capsys):
    report = tmp_path / "6_finish.rpt"
    report.write_text(FLOW.replace("3.35", "-0.20"))
    summary = tmp_path / "summary.raw"
    summary.write_text(text(setup_slack_ns="-0.2000"))
    out = tmp_path / "summary.txt"
    assert blockreport.main([str(summary), str(report), str(out)]) == 1
    assert "setup slack is -0.2 ns" in capsys.readouterr().err
    assert not out.exists()
