# ------------------------------------------------------------------
# test_sizing.py    Unit tests of the nclp_th22_1 sizing driver
# ------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

DRIVER = Path(__file__).resolve().parents[1] / "benches" / "sizing" / "th22_sizing.py"
spec = importlib.util.spec_from_file_location("th22_sizing", DRIVER)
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
MMP3 ZN Y ph VDD sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
MMN6 Y ZN VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
.ends
"""

LOG = """\
  Measurements for Transient Analysis

data_b              =  1.379690e-10 targ=  1.167969e-09 trig=  1.030000e-09
spacer_b            =  1.053819e-10 targ=  2.135382e-09 trig=  2.030000e-09
data_a              =  1.406638e-10 targ=  3.170664e-09 trig=  3.030000e-09
spacer_a            =  1.071028e-10 targ=  4.137103e-09 trig=  4.030000e-09
hold_b_data         =  1.199994e+00
hold_b_spacer       =  9.167138e-06
hold_a_data         =  1.200000e+00
hold_a_spacer       =  -8.784717e-06
Total analysis time (seconds) = 2.67204
"""

NAMES = sizing.DELAYS + tuple(sizing.HOLDS)


def point(wset, reset, data_ps, spacer_ps):
    return (wset, reset, data_ps * PS, spacer_ps * PS)


def measures(**delays_ps):
    values = {name: level * sizing.VDD for name, level in sizing.HOLDS.items()}
    values.update({name: value * PS for name, value in delays_ps.items()})
    return values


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
# Edge delays
# ------------------------------------------------------------------

@pytest.mark.parametrize("b_last, a_last", [(140.0, 130.0), (130.0, 140.0)])
def test_slower_input_order_is_taken(b_last, a_last):
    values = measures(data_b=b_last, data_a=a_last, spacer_b=a_last - 30, spacer_a=b_last - 30)
    data, spacer = sizing.edge_delays(values, "run.log")
    assert data == pytest.approx(140 * PS)
    assert spacer == pytest.approx(110 * PS)


def test_output_that_did_not_hold_fails():
    values = measures(data_b=140.0, data_a=130.0, spacer_b=100.0, spacer_a=110.0)
    values["hold_a_spacer"] = 0.13
    with pytest.raises(sizing.SizingError, match="run.log: measurement hold_a_spacer"):
        sizing.edge_delays(values, "run.log")


def test_negative_delay_fails():
    values = measures(data_b=-1.0, data_a=130.0, spacer_b=100.0, spacer_a=110.0)
    with pytest.raises(sizing.SizingError, match="run.log: measurement data_b"):
        sizing.edge_delays(values, "run.log")


# ------------------------------------------------------------------
# Log parser
# ------------------------------------------------------------------

def test_measurements_are_read():
    values = sizing.parse_measures(LOG, "run.log", NAMES)
    assert values["data_a"] == pytest.approx(1.406638e-10)
    assert values["hold_a_spacer"] == pytest.approx(-8.784717e-06)


def test_missing_measurement_names_file():
    text = LOG.replace("spacer_a ", "spacer_x ")
    with pytest.raises(sizing.SizingError, match="run.log: measurement spacer_a is missing"):
        sizing.parse_measures(text, "run.log", NAMES)


def test_garbled_measurement_names_file_and_line():
    text = LOG.replace("1.053819e-10", "failed")
    with pytest.raises(sizing.SizingError, match="run.log:4: measurement spacer_b is garbled"):
        sizing.parse_measures(text, "run.log", NAMES)


def test_repeated_measurement_fails():
    text = LOG + "data_b              =  1.379690e-10\n"
    with pytest.raises(sizing.SizingError, match="run.log:12: measurement data_b printed twice"):
        sizing.parse_measures(text, "run.log", NAMES)


def test_empty_log_fails():
    with pytest.raises(sizing.SizingError, match="run.log: measurement data_b is missing"):
        sizing.parse_measures("", "run.log", NAMES)


# ------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------

def test_stack_widths_are_set_and_devices_called():
    text = sizing.sized_netlist(NETLIST, "cell.spice", 0.96, 0.48)
    lines = {line.split()[0]: line for line in text.splitlines() if line.startswith("X")}
    assert "w=0.96u" in lines["XMMP1"] and "w=0.96u" in lines["XMMP2"]
    assert "w=0.48u" in lines["XMMN1"] and "w=0.48u" in lines["XMMN2"]
    assert "w=0.15u" in lines["XMMP3"] and "w=0.74u" in lines["XMMN6"]
    assert not any(line.startswith("M") for line in text.splitlines())


def test_netlist_as_drawn_keeps_widths():
    text = sizing.sized_netlist(NETLIST, "cell.spice")
    assert "XMMP1 ZN A ps VDD sg13_lv_pmos w=0.72u" in text
    assert sizing.drawn_widths(NETLIST, "cell.spice") == (0.72, 0.60)


def test_missing_stack_device_names_file():
    text = NETLIST.replace("MMN2 ", "MMN7 ")
    with pytest.raises(sizing.SizingError, match="cell.spice: devices MN2 not found"):
        sizing.sized_netlist(text, "cell.spice", 0.96, 0.48)


def test_missing_subckt_names_file():
    text = NETLIST.replace(".subckt nclp_th22_1", ".subckt other")
    with pytest.raises(sizing.SizingError, match="cell.spice: no .subckt nclp_th22_1"):
        sizing.sized_netlist(text, "cell.spice", 0.96, 0.48)


def test_unequal_stack_widths_fail():
    text = NETLIST.replace("MMN2 ns B VSS VSS sg13_lv_nmos w=0.60u", "MMN2 ns B VSS VSS sg13_lv_nmos w=0.54u")
    with pytest.raises(sizing.SizingError, match="cell.spice: devices MN1 MN2 differ"):
        sizing.drawn_widths(text, "cell.spice")


# ------------------------------------------------------------------
# Waveform check
# ------------------------------------------------------------------

def printed_log(rows):
    header = ("Index   time            v(a)            v(b)            v(y)\n"
              "--------------------------------------------------------------------------------\n")
    body = "".join(f"{index}\t{time:e}\t{a:e}\t{b:e}\t{y:e}\n"
                   for index, (time, a, b, y) in enumerate(rows))
    return "title\n" + header + body


def ramp_rows(b_last_ps, a_last_ps):
    # 10 ps ramps on a 1 ps grid; B last for the first DATA, A last for the second
    def level(time, edges):
        value = 1.2
        for start, falling in edges:
            if time >= start + 10 * PS:
                value = 0.0 if falling else 1.2
            elif time > start:
                fraction = (time - start) / (10 * PS)
                value = 1.2 * (1 - fraction) if falling else 1.2 * fraction
        return value

    a_edges = [(1e-9, True), (3e-9, False), (5e-9, True)]
    b_edges = [(2e-9, True), (4e-9, False)]
    y_edges = [(2e-9 + b_last_ps * PS, True), (4.1e-9, False), (5e-9 + a_last_ps * PS, True)]
    times = [index * PS for index in range(6000)]
    return [(time, level(time, a_edges), level(time, b_edges), level(time, y_edges))
            for time in times]


@pytest.mark.parametrize("b_last, a_last", [(100.0, 120.0), (120.0, 100.0)])
def test_printed_waveform_gives_slower_data_delay(b_last, a_last):
    columns = sizing.printed_wave(printed_log(ramp_rows(b_last, a_last)), "check.log")
    assert sizing.wave_data_delay(columns, "check.log") == pytest.approx(120 * PS, rel=1e-6)


def test_short_sample_names_file_and_line():
    text = printed_log(ramp_rows(100.0, 120.0)[:5]).replace("\n3\t", "\n3\t0.0\t", 1)
    with pytest.raises(sizing.SizingError, match="check.log:7: expected 5 columns"):
        sizing.printed_wave(text, "check.log")


def test_garbled_sample_names_file_and_line():
    lines = printed_log(ramp_rows(100.0, 120.0)[:5]).splitlines()
    lines[6] = lines[6].replace("1.200000e+00", "1.2000x0e+00", 1)
    with pytest.raises(sizing.SizingError, match="check.log:7: garbled sample"):
        sizing.printed_wave("\n".join(lines), "check.log")


def test_missing_waveform_names_file():
    with pytest.raises(sizing.SizingError, match="check.log: no printed waveform"):
        sizing.printed_wave("title\nno table here\n", "check.log")


def test_missing_crossing_names_file():
    rows = [(index * PS, 1.2, 1.2, 1.2) for index in range(10)]
    columns = sizing.printed_wave(printed_log(rows), "check.log")
    with pytest.raises(sizing.SizingError, match="check.log: falling crossing 1"):
        sizing.wave_data_delay(columns, "check.log")


@pytest.mark.parametrize("first, second", [(100.0, 102.01), (102.01, 100.0)])
def test_methods_just_past_agreement_limit_fail(first, second):
    with pytest.raises(sizing.SizingError, match="differ by"):
        sizing.confirm(first * PS, second * PS, "check")


@pytest.mark.parametrize("first, second", [(100.0, 101.99), (101.99, 100.0)])
def test_methods_within_agreement_limit_pass(first, second):
    sizing.confirm(first * PS, second * PS, "check")
