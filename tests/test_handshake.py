# ------------------------------------------------------------------
# test_handshake.py    Handshake model and Icarus run of nclp_demo
# ------------------------------------------------------------------

import re
import shutil
from pathlib import Path

import pytest

from tokring import handshake
from tokring.handshake import HandshakeError

ROOT      = Path(__file__).resolve().parents[1]
NETLIST   = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "nclp_demo" / "base" / "6_final.v"
TESTBENCH = ROOT / "block" / "nclp_demo" / "nclp_demo_tb.v"
MODELS    = [ROOT / "verilog" / "nclp_th22_1.v"]
CYCLES    = 300


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make block first"
    return NETLIST


# Model

def test_settle_fills_pipeline_up_to_a_waiting_sink():
    assert handshake.settle([0] * 8, req=1, ack=1, hold=False) == [1] * 7 + [0]


def test_settle_passes_a_token_to_an_acknowledging_sink():
    assert handshake.settle([0] * 8, req=1, ack=0, hold=False) == [1] * 8


def test_hold_clears_stages_once_request_is_low():
    assert handshake.settle([1] * 8, req=0, ack=0, hold=True) == [0] * 8
    assert handshake.settle([1] * 8, req=1, ack=0, hold=True) == [1] * 8


def test_trace_by_hand():
    # The source starts three edges after release and then asks every third
    # edge while the pipeline has room. The sink first sees a request at the
    # fifth edge, but waits for the pacing LFSR (1, 2, 4, 8, 16, 32, 65 from
    # the third edge) to show a one in bit 0, at the ninth.
    assert handshake.changes(handshake.trace(9, 4)) == [(3, 0, 1), (6, 0, 2), (9, 1, 3)]
    assert handshake.changes(handshake.trace(9, 10)) == [(3, 0, 1), (6, 0, 2), (9, 1, 3)]


def test_counters_wrap_at_16_bits():
    values = handshake.trace(handshake.CYCLES, handshake.RESET_CYCLES)
    assert max(count for count, _ in values) == (1 << 16) - 1
    assert values[-1][0] < values[len(values) // 2][0]


def test_source_waits_for_a_full_pipeline():
    values = handshake.trace(3000, 4)
    assert max(issued - count for count, issued in values) > 4


def test_trace_needs_a_reset():
    with pytest.raises(HandshakeError, match="give no run"):
        handshake.trace(100, 0)


def test_changes_start_from_zero():
    assert handshake.changes([(0, 0), (0, 1), (0, 1), (2, 1)]) == [(2, 0, 1), (4, 2, 1)]


def test_compare_equal_moves():
    handshake.compare([(3, 0, 1), (6, 0, 2)], [(3, 0, 1), (6, 0, 2)])


@pytest.mark.parametrize("simulated, predicted, message", [
    ([(3, 0, 1), (7, 0, 2)], [(3, 0, 1), (6, 0, 2)], "from cycle 6 .* \\(0, 2\\) at cycle 7"),
    ([(3, 0, 1), (5, 0, 2)], [(3, 0, 1), (6, 0, 2)], "from cycle 5 .* \\(0, 2\\) at cycle 5"),
    ([(3, 0, 1), (6, 1, 2)], [(3, 0, 1), (6, 0, 2)], "from cycle 6 .* \\(1, 2\\) at cycle 6"),
    ([(3, 0, 1)], [(3, 0, 1), (6, 0, 2)], "1 times, the model 2 times.* at cycle 6"),
    ([(3, 0, 1), (6, 0, 2)], [(3, 0, 1)], "2 times, the model 1 times.* at cycle 6"),
])
def test_compare_finds_the_first_difference(simulated, predicted, message):
    with pytest.raises(HandshakeError, match=message):
        handshake.compare(simulated, predicted)


def test_band_both_sides():
    handshake.check(100, 100)
    handshake.check(101, 100, band=1)
    handshake.check(99, 100, band=1)
    with pytest.raises(HandshakeError, match="counted 101"):
        handshake.check(101, 100)
    with pytest.raises(HandshakeError, match="counted 99"):
        handshake.check(99, 100)


# Testbench output

RESULT = "nclp_demo count=1 issued=3 cycles=300 reset=4\n"


def test_parse_result():
    text = "change 3 0 1\nchange 9 1 3\n" + RESULT + "finish\n"
    assert handshake.parse(text, "out", 300, 4) == ([(3, 0, 1), (9, 1, 3)], 1)


@pytest.mark.parametrize("text, message", [
    ("finish\n", "printed no result"),
    ("change 3 0 1\nnclp_demo count=x issued=1 cycles=300 reset=4\n", "out:2: garbled result"),
    ("change 3 x 1\n" + RESULT, "out:1: garbled change"),
    ("change 9 1 3\nchange 3 0 1\n" + RESULT, "out:2: cycle 3 comes after 9"),
    ("change 9 1 3\n" + RESULT + RESULT, "out:3: .*second"),
    ("change 9 1 3\nnclp_demo count=1 issued=3 cycles=200 reset=4\n", "took 200 cycles"),
    ("change 9 1 3\nnclp_demo count=1 issued=3 cycles=300 reset=2\n", "after 2 in reset"),
    ("change 9 1 2\n" + RESULT, "not the last change"),
])
def test_parse_refuses(text, message):
    with pytest.raises(HandshakeError, match=message):
        handshake.parse(text, "out", 300, 4)


# Icarus runs

def test_routed_netlist_meets_model(netlist, tmp_path):
    moves, count = handshake.simulate(netlist, MODELS, TESTBENCH, tmp_path, cycles=CYCLES)
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    handshake.compare(moves, handshake.changes(expected))
    assert count == expected[-1][0]


def tie_acknowledge(netlist, value, folder):
    """Copy of the netlist with the acknowledge input of the fifth stage tied."""
    pattern = re.compile(r"(nclp_th22_1\s+\\stage\[4\]\S*\s*\([^;]*?\.B\()([^)]*)\)", re.S)
    tied, found = pattern.subn(rf"\g<1>{value})", netlist.read_text())
    assert found == 1
    copy = Path(folder) / "tied.v"
    copy.write_text(tied)
    return copy


def test_stalled_pipeline_fails(netlist, tmp_path):
    # With its acknowledge low the fifth stage clears in reset and then never
    # passes a DATA wavefront, so the counter stays at zero.
    copy = tie_acknowledge(netlist, "1'b0", tmp_path)
    moves, count = handshake.simulate(copy, MODELS, TESTBENCH, tmp_path / "run", cycles=CYCLES)
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    assert count == 0
    with pytest.raises(HandshakeError, match="from cycle 9"):
        handshake.compare(moves, handshake.changes(expected))
    with pytest.raises(HandshakeError, match=f"counted 0 handshakes, the model predicts {expected[-1][0]}"):
        handshake.check(count, expected[-1][0])


def test_stage_that_reset_cannot_clear_fails(netlist, tmp_path):
    # With its acknowledge high the fifth stage keeps its unknown start, and
    # so does the counter.
    copy = tie_acknowledge(netlist, "1'b1", tmp_path)
    with pytest.raises(HandshakeError, match="garbled change: 'change 9 X 3'"):
        handshake.simulate(copy, MODELS, TESTBENCH, tmp_path / "run", cycles=CYCLES)


# Netlist mutants: each must part from the model

INSTANCE = re.compile(r"^\s*(\S+)\s+(\\\S+ |\S+)\s*\((.*?)\);", re.M | re.S)


def instance(text, name):
    """Span, master and pin connections of one instance of a routed netlist."""
    for match in INSTANCE.finditer(text):
        if match.group(2).strip().lstrip("\\") == name:
            pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", match.group(3)))
            return match.span(), match.group(1), {pin: net.strip() for pin, net in pins.items()}
    raise AssertionError(f"no instance {name} in the netlist")


def rewire(text, name, pin, net):
    (start, end), _, _ = instance(text, name)
    block, found = re.subn(rf"\.{pin}\([^)]*\)", lambda _: f".{pin}({net} )", text[start:end])
    assert found == 1
    return text[:start] + block + text[end:]


def driver_of(text, port):
    for match in INSTANCE.finditer(text):
        if re.search(rf"\.X\({re.escape(port)}\)", match.group(3)):
            return match.group(2).strip().lstrip("\\")
    raise AssertionError(f"no buffer drives {port}")


def bypass_stage(text):
    (start, end), _, pins = instance(text, "stage[3].rest.gate")
    return text[:start] + f" assign {pins['Y']} = {pins['A']} ;" + text[end:]


def one_flop_sink(text):
    _, _, pins = instance(text, "rin_sync1")
    return rewire(text, "rin_sync2", "D", pins["D"])


def one_flop_source(text):
    _, _, pins = instance(text, "ack_sync1")
    return rewire(text, "ack_sync2", "D", pins["D"])


def sink_reads_stage_3(text):
    return rewire(text, "rin_sync1", "D", "\\c[3]")


def count_bit_stuck(bit):
    def mutate(text):
        return rewire(text, driver_of(text, f"count[{bit}]"), "A", "1'b0")
    return mutate


BUFFER_MODEL = "module nclp_th22_1 (Y, A, B);\n  output Y;\n  input A, B;\n  assign Y = A;\nendmodule\n"


@pytest.mark.parametrize("mutate", [bypass_stage, one_flop_sink, one_flop_source,
                                    sink_reads_stage_3, count_bit_stuck(0), count_bit_stuck(3)],
                         ids=lambda mutate: mutate.__name__)
def test_netlist_mutant_parts_from_model(netlist, tmp_path, mutate):
    copy = tmp_path / "mutant.v"
    copy.write_text(mutate(netlist.read_text()))
    moves, _ = handshake.simulate(copy, MODELS, TESTBENCH, tmp_path / "run", cycles=CYCLES)
    with pytest.raises(HandshakeError, match="from cycle|times, the model"):
        handshake.compare(moves, handshake.changes(handshake.trace(CYCLES, handshake.RESET_CYCLES)))


def test_buffer_model_parts_from_model(netlist, tmp_path):
    model = tmp_path / "nclp_th22_1.v"
    model.write_text(BUFFER_MODEL)
    moves, _ = handshake.simulate(netlist, [model], TESTBENCH, tmp_path / "run", cycles=CYCLES)
    with pytest.raises(HandshakeError, match="from cycle|times, the model"):
        handshake.compare(moves, handshake.changes(handshake.trace(CYCLES, handshake.RESET_CYCLES)))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandshakeError, match="nothing.v: no such file"):
        handshake.simulate(tmp_path / "nothing.v", MODELS, TESTBENCH, tmp_path)


def test_missing_model_fails(netlist, tmp_path):
    with pytest.raises(HandshakeError, match="nclp_th99_1.v: no such file"):
        handshake.simulate(netlist, [tmp_path / "nclp_th99_1.v"], TESTBENCH, tmp_path)


def test_no_model_fails(netlist, tmp_path):
    with pytest.raises(HandshakeError, match="no model"):
        handshake.simulate(netlist, [], TESTBENCH, tmp_path)


def test_model_without_the_cell_fails(netlist, tmp_path):
    empty = tmp_path / "empty.v"
    empty.write_text("module unrelated; endmodule\n")
    with pytest.raises(HandshakeError, match="iverilog failed"):
        handshake.simulate(netlist, [empty], TESTBENCH, tmp_path / "run")


def test_missing_kit_models_fail(netlist, tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(HandshakeError, match="sg13g2_stdcell.v: no such file"):
        handshake.simulate(netlist, MODELS, TESTBENCH, tmp_path / "run")


def test_kit_copy_drops_only_ifnone_lines(tmp_path):
    copy, primitives = handshake.kit_models(tmp_path)
    original = (primitives.parent / "sg13g2_stdcell.v").read_text().splitlines()
    kept = copy.read_text().splitlines()
    assert kept[0].startswith("// Generated by tokring.handshake")
    assert kept[1:] == [line for line in original if line.strip() != "ifnone"]
    assert len(original) - len(kept[1:]) > 0


# Command line

def test_main_writes_report(netlist, tmp_path):
    out = tmp_path / "nclp_demo.txt"
    models = [str(model) for model in MODELS]
    assert handshake.main(["--netlist", str(netlist), "--testbench", str(TESTBENCH), "--models",
                           *models, "--out", str(out), "--cycles", str(CYCLES)]) == 0
    assert "band       0" in out.read_text()


def test_main_fails_and_leaves_nothing(tmp_path, capsys):
    out = tmp_path / "nclp_demo.txt"
    out.write_text("stale")
    assert handshake.main(["--netlist", str(tmp_path / "nothing.v"), "--testbench", str(TESTBENCH),
                           "--models", str(MODELS[0]), "--out", str(out)]) == 1
    assert "nothing.v: no such file" in capsys.readouterr().err
    assert not out.exists()
