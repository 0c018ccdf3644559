# ------------------------------------------------------------------
# test_sizing.py    Unit tests of the leaf sizing driver
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

from tokring import balance, function

DRIVER = Path(__file__).resolve().parents[1] / "benches" / "sizing" / "sizing.py"
spec = importlib.util.spec_from_file_location("sizing", DRIVER)
sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(sizing)

PS = 1e-12

NETLIST = """\
** sch_path: cells/nclp_th22_1/nclp_th22_1.sch
.subckt nclp_th22_1 A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MMP2 ps B VDD VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MMP1 ZN A ps VDD sg13_lv_pmos w=0.72u l=0.13u ng=1 m=1
MMN1 ZN A ns VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MMN2 ns B VSS VSS sg13_lv_nmos w=0.60u l=0.13u ng=1 m=1
MMP4 ph A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMP5 ph B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMP3 ZN Y ph VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMN3 ZN Y nh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMN4 nh A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMN5 nh B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMP6 Y ZN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMN6 Y ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
"""

# TH23: majority set network, reset stack, majority hold1 behind the Y device
TH23 = """\
.subckt nclp_th23_1 A B C Y VDD VSS
MMPS1 ps1 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MMPS2 ZN B ps1 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MMPS3 ps2 A VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MMPS4 ps2 B VDD VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MMPS5 ZN C ps2 VDD sg13_lv_pmos w=0.90u l=0.13u ng=1 m=1
MMNR1 ZN A ns1 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMNR2 ns1 B ns2 VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMNR3 ns2 C VSS VSS sg13_lv_nmos w=0.54u l=0.13u ng=1 m=1
MMNHY ZN Y nh VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMNH1 nh A nh1 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMNH2 nh1 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMNH3 nh C nh2 VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMNH4 nh2 A VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMNH5 nh2 B VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
MMPHY ZN Y ph VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMPH1 ph A VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMPH2 ph B VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMPH3 ph C VDD VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMPI Y ZN VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
MMNI Y ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
"""


def point(wset, reset, data_ps, spacer_ps):
    return (wset, reset, data_ps * PS, spacer_ps * PS)


# ------------------------------------------------------------------
# Pick rule
# ------------------------------------------------------------------

def test_mismatch_just_past_limit_is_refused():
    fast = point(0.96, 0.30, 100.0, 130.01)
    slow = point(0.90, 0.30, 140.0, 139.0)
    assert sizing.mismatch(fast[2], fast[3]) > sizing.MISMATCH_LIMIT
    assert sizing.pick([fast, slow]) == slow
    assert sizing.pick([slow, fast]) == slow


def test_mismatch_just_under_limit_is_taken():
    fast = point(0.96, 0.30, 100.0, 129.99)
    slow = point(0.90, 0.30, 140.0, 139.0)
    assert sizing.pick([fast, slow]) == fast
    assert sizing.pick([slow, fast]) == fast


def test_mismatch_is_symmetric():
    assert sizing.mismatch(110 * PS, 100 * PS) == pytest.approx(0.10)
    assert sizing.mismatch(100 * PS, 110 * PS) == pytest.approx(0.10)


def test_tie_goes_to_smaller_widths_in_both_orders():
    best = point(0.96, 0.48, 100.0, 99.0)
    narrow = point(0.90, 0.48, 101.9, 100.0)
    assert sizing.pick([best, narrow]) == narrow
    assert sizing.pick([narrow, best]) == narrow


def test_tie_margin_just_past_keeps_fastest():
    best = point(0.96, 0.48, 100.0, 99.0)
    narrow = point(0.90, 0.48, 102.1, 100.0)
    assert sizing.pick([best, narrow]) == best
    assert sizing.pick([narrow, best]) == best


def test_equal_sums_go_to_the_faster_in_both_orders():
    first = point(0.90, 0.54, 101.0, 100.0)
    second = point(0.96, 0.48, 100.0, 100.5)
    assert sizing.pick([first, second]) == second
    assert sizing.pick([second, first]) == second


def test_worst_edge_decides_with_unequal_delays_in_both_orders():
    data_slow = point(0.60, 0.60, 120.0, 100.0)
    spacer_slow = point(0.60, 0.60, 100.0, 115.0)
    assert sizing.pick([data_slow, spacer_slow]) == spacer_slow
    assert sizing.pick([spacer_slow, data_slow]) == spacer_slow

    data_slow = point(0.60, 0.60, 115.0, 100.0)
    spacer_slow = point(0.60, 0.60, 100.0, 120.0)
    assert sizing.pick([data_slow, spacer_slow]) == data_slow
    assert sizing.pick([spacer_slow, data_slow]) == data_slow


def test_no_point_within_limit_fails():
    with pytest.raises(sizing.SizingError, match="mismatch"):
        sizing.pick([point(0.48, 0.96, 190.0, 89.0)])


# ------------------------------------------------------------------
# Networks and netlist copies
# ------------------------------------------------------------------

def test_th22_networks_found():
    ports, devices = sizing.subckt(NETLIST, "nclp_th22_1", "cell.spice")
    assert ports == ["A", "B", "Y", "VDD", "VSS"]
    assert sizing.networks(ports, devices, ["A", "B"], "cell.spice") == (["MMP1", "MMP2"], ["MMN1", "MMN2"])


def test_th23_networks_leave_the_hold_devices_out():
    ports, devices = sizing.subckt(TH23, "nclp_th23_1", "cell.spice")
    sets, resets = sizing.networks(ports, devices, ["A", "B", "C"], "cell.spice")
    assert sets == [f"MMPS{index}" for index in range(1, 6)]
    assert resets == ["MMNR1", "MMNR2", "MMNR3"]


def test_stack_widths_are_set_and_devices_called():
    text = sizing.sized_netlist(NETLIST, "nclp_th22_1", "cell.spice", ["A", "B"], 0.96, 0.48)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "w=0.96u" in lines["XMMP1"] and "w=0.96u" in lines["XMMP2"]
    assert "w=0.48u" in lines["XMMN1"] and "w=0.48u" in lines["XMMN2"]
    assert "w=0.15u" in lines["XMMP3"] and "w=0.15u" in lines["XMMN4"] and "w=0.74u" in lines["XMMN6"]
    assert not any(line.startswith("M") for line in text.splitlines())


def test_netlist_as_drawn_keeps_widths():
    text = sizing.sized_netlist(NETLIST, "nclp_th22_1", "cell.spice", ["A", "B"])
    assert "XMMP1 ZN A ps VDD sg13_lv_pmos w=0.72u" in text
    assert sizing.drawn_widths(NETLIST, "nclp_th22_1", "cell.spice", ["A", "B"]) == (0.72, 0.60)
    assert sizing.drawn_widths(TH23, "nclp_th23_1", "cell.spice", ["A", "B", "C"]) == (0.90, 0.54)


def test_broken_reset_stack_names_file():
    text = NETLIST.replace("MMN2 ns B VSS VSS", "MMN2 ns B nx VSS")
    with pytest.raises(sizing.SizingError, match="cell.spice: no nmos network of the inputs joins ZN to VSS"):
        sizing.sized_netlist(text, "nclp_th22_1", "cell.spice", ["A", "B"], 0.96, 0.48)


def test_missing_inverter_names_file():
    text = NETLIST.replace("MMP6 Y ZN", "MMP6 Y2 ZN")
    with pytest.raises(sizing.SizingError, match="cell.spice: the output Y is not driven by one inverter"):
        sizing.networks(*sizing.subckt(text, "nclp_th22_1", "cell.spice"), ["A", "B"], "cell.spice")


def test_missing_subckt_names_file():
    text = NETLIST.replace(".subckt nclp_th22_1", ".subckt other")
    with pytest.raises(sizing.SizingError, match="cell.spice: no .subckt nclp_th22_1"):
        sizing.sized_netlist(text, "nclp_th22_1", "cell.spice", ["A", "B"], 0.96, 0.48)


def test_unterminated_subckt_names_file():
    text = NETLIST.replace(".ends\n", "")
    with pytest.raises(sizing.SizingError, match="cell.spice: .subckt nclp_th22_1 has no .ends"):
        sizing.subckt(text, "nclp_th22_1", "cell.spice")


def test_garbled_device_names_file_and_line():
    text = NETLIST.replace("MMN5 nh B VSS VSS sg13_lv_nmos", "MMN5 nh B VSS VSS sg13_hv_nmos")
    with pytest.raises(sizing.SizingError, match="cell.spice:13: not a device"):
        sizing.subckt(text, "nclp_th22_1", "cell.spice")


def test_width_without_unit_names_file_and_line():
    text = NETLIST.replace("MMN4 nh A VSS VSS sg13_lv_nmos w=0.15u", "MMN4 nh A VSS VSS sg13_lv_nmos w=0.15")
    with pytest.raises(sizing.SizingError, match="cell.spice:12: device MMN4 has no width"):
        sizing.subckt(text, "nclp_th22_1", "cell.spice")


def test_unequal_stack_widths_fail():
    text = NETLIST.replace("MMN2 ns B VSS VSS sg13_lv_nmos w=0.60u", "MMN2 ns B VSS VSS sg13_lv_nmos w=0.54u")
    with pytest.raises(sizing.SizingError, match="cell.spice: devices MMN1 MMN2 differ"):
        sizing.drawn_widths(text, "nclp_th22_1", "cell.spice", ["A", "B"])


# ------------------------------------------------------------------
# Waveform check
# ------------------------------------------------------------------

def printed_log(rows):
    header = ("Index   time            v(th22_a)       v(th22_b)       v(th22_y)\n"
              "--------------------------------------------------------------------------------\n")
    body = "".join(f"{index}\t{time:e}\t{a:e}\t{b:e}\t{y:e}\n"
                   for index, (time, a, b, y) in enumerate(rows))
    return "title\n" + header + body


WANTED = ["time", "v(th22_a)", "v(th22_b)", "v(th22_y)"]
EDGES = [balance.Edge("B", 0, 0.5), balance.Edge("A", 0, 1.0, "fall", {"B": 0}),
         balance.Edge("A", 1, 2.0), balance.Edge("B", 1, 2.5, "rise", {"A": 1}),
         balance.Edge("A", 0, 3.0), balance.Edge("B", 0, 3.5, "fall", {"A": 0})]


def ramp_rows(first_ps, second_ps):
    # 10 ps ramps on a 1 ps grid; A last for the first DATA edge, B last for the second
    def level(time, edges):
        value = 1.2
        for start, falling in edges:
            if time >= start + 10 * PS:
                value = 0.0 if falling else 1.2
            elif time > start:
                fraction = (time - start) / (10 * PS)
                value = 1.2 * (1 - fraction) if falling else 1.2 * fraction
        return value

    a_edges = [(1e-9, True), (2e-9, False), (3e-9, True)]
    b_edges = [(0.5e-9, True), (2.5e-9, False), (3.5e-9, True)]
    y_edges = [(1e-9 + first_ps * PS, True), (2.6e-9, False), (3.5e-9 + second_ps * PS, True)]
    times = [index * PS for index in range(4500)]
    return [(time, level(time, a_edges), level(time, b_edges), level(time, y_edges)) for time in times]


@pytest.mark.parametrize("first, second", [(100.0, 120.0), (120.0, 100.0)])
def test_printed_waveform_gives_worst_data_delay(first, second):
    columns = sizing.printed_wave(printed_log(ramp_rows(first, second)), "check.log", WANTED)
    assert sizing.wave_data_delay(columns, EDGES, "th22", "check.log") == pytest.approx(120 * PS, rel=1e-6)


def test_short_sample_names_file_and_line():
    text = printed_log(ramp_rows(100.0, 120.0)[:5]).replace("\n3\t", "\n3\t0.0\t", 1)
    with pytest.raises(sizing.SizingError, match="check.log:7: expected 5 columns"):
        sizing.printed_wave(text, "check.log", WANTED)


def test_garbled_sample_names_file_and_line():
    lines = printed_log(ramp_rows(100.0, 120.0)[:5]).splitlines()
    lines[6] = lines[6].replace("1.200000e+00", "1.2000x0e+00", 1)
    with pytest.raises(sizing.SizingError, match="check.log:7: garbled sample"):
        sizing.printed_wave("\n".join(lines), "check.log", WANTED)


def test_missing_waveform_names_file():
    with pytest.raises(sizing.SizingError, match="check.log: no printed waveform"):
        sizing.printed_wave("title\nno table here\n", "check.log", WANTED)


def test_missing_column_names_file():
    with pytest.raises(sizing.SizingError, match="check.log: printed waveform has no v\\(th22_c\\)"):
        sizing.printed_wave(printed_log(ramp_rows(100.0, 120.0)[:5]), "check.log", WANTED + ["v(th22_c)"])


def test_missing_crossing_names_file():
    rows = [(index * PS, 1.2, 1.2, 1.2) for index in range(10)]
    columns = sizing.printed_wave(printed_log(rows), "check.log", WANTED)
    with pytest.raises(sizing.SizingError, match="check.log: no falling crossing"):
        sizing.wave_data_delay(columns, EDGES, "th22", "check.log")


def test_schedule_without_data_edge_fails():
    columns = sizing.printed_wave(printed_log(ramp_rows(100.0, 120.0)), "check.log", WANTED)
    with pytest.raises(sizing.SizingError, match="measures no DATA edge"):
        sizing.wave_data_delay(columns, EDGES[2:4], "th22", "check.log")


@pytest.mark.parametrize("first, second", [(100.0, 102.01), (102.01, 100.0)])
def test_methods_just_past_agreement_limit_fail(first, second):
    with pytest.raises(sizing.SizingError, match="differ by"):
        sizing.confirm(first * PS, second * PS, "check")


@pytest.mark.parametrize("first, second", [(100.0, 101.99), (101.99, 100.0)])
def test_methods_within_agreement_limit_pass(first, second):
    sizing.confirm(first * PS, second * PS, "check")


def test_unknown_cell_fails():
    with pytest.raises(function.FunctionError, match="no row for nclp_th99_1"):
        sizing.size("nclp_th99_1", 1)
