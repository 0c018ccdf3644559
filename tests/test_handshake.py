# ------------------------------------------------------------------
# test_handshake.py    Handshake model and Icarus run of nclp_demo
# ------------------------------------------------------------------

import itertools
import re
import shutil
from pathlib import Path

import pytest

from tokring import function, handshake
from tokring.handshake import HandshakeError

ROOT      = Path(__file__).resolve().parents[1]
NETLIST   = ROOT / "build" / "block" / "results" / "ihp-sg13g2" / "nclp_demo" / "base" / "6_final.v"
TESTBENCH = ROOT / "block" / "nclp_demo" / "nclp_demo_tb.v"
MODELS    = [ROOT / "verilog" / f"{cell}.v" for cell in handshake.LEAVES]
CYCLES    = 300
SPACER    = handshake.settle_adder(handshake.rails(None), {}, handshake.adder())


@pytest.fixture
def netlist():
    assert NETLIST.is_file(), f"{NETLIST} is missing: run make block first"
    return NETLIST


# Pipeline model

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
    # the third edge) to show a one in bit 0, at the ninth. The adder's
    # synchroniser shows the spacer of reset at the fourth edge, the source
    # launches DATA at the fifth, and the sink counts it at the eighth.
    expected = [(3, 0, 1, 0, 0), (6, 0, 2, 0, 0), (8, 0, 2, 1, 0), (9, 1, 3, 1, 0)]
    assert handshake.changes(handshake.trace(9, 4)) == expected
    assert handshake.changes(handshake.trace(9, 10)) == expected


def test_count_wraps_at_16_bits():
    values = handshake.trace(270000, 4)
    assert max(count for count, *_ in values) == (1 << 16) - 1
    assert values[-1][0] < values[len(values) // 2][0]


def test_source_waits_for_a_full_pipeline():
    values = handshake.trace(3000, 4)
    assert max(issued - count for count, issued, *_ in values) > 4


def test_trace_needs_a_reset():
    with pytest.raises(HandshakeError, match="give no run"):
        handshake.trace(100, 0)


def test_changes_start_from_zero():
    values = [(0, 0, 0, 0), (0, 1, 0, 0), (0, 1, 0, 0), (0, 1, 1, 0), (2, 1, 1, 0)]
    assert handshake.changes(values) == [(2, 0, 1, 0, 0), (4, 0, 1, 1, 0), (5, 2, 1, 1, 0)]


def test_compare_equal_moves():
    handshake.compare([(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)], [(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)])


@pytest.mark.parametrize("simulated, predicted, message", [
    ([(3, 0, 1, 0, 0), (7, 0, 2, 0, 0)], [(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)],
     "from cycle 6 .* \\(0, 2, 0, 0\\) at cycle 7"),
    ([(3, 0, 1, 0, 0), (5, 0, 2, 0, 0)], [(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)],
     "from cycle 5 .* \\(0, 2, 0, 0\\) at cycle 5"),
    ([(3, 0, 1, 0, 0), (6, 1, 2, 0, 0)], [(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)],
     "from cycle 6 .* \\(1, 2, 0, 0\\) at cycle 6"),
    ([(3, 0, 1, 0, 0), (8, 0, 1, 2, 0)], [(3, 0, 1, 0, 0), (8, 0, 1, 1, 0)],
     "from cycle 8 .* \\(0, 1, 2, 0\\) at cycle 8"),
    ([(3, 0, 1, 0, 0), (8, 0, 1, 1, 1)], [(3, 0, 1, 0, 0), (8, 0, 1, 1, 0)],
     "from cycle 8 .* \\(0, 1, 1, 1\\) at cycle 8, the model \\(0, 1, 1, 0\\)"),
    ([(3, 0, 1, 0, 0)], [(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)], "1 times, the model 2 times.* at cycle 6"),
    ([(3, 0, 1, 0, 0), (6, 0, 2, 0, 0)], [(3, 0, 1, 0, 0)], "2 times, the model 1 times.* at cycle 6"),
])
def test_compare_finds_the_first_difference(simulated, predicted, message):
    with pytest.raises(HandshakeError, match=message):
        handshake.compare(simulated, predicted)


@pytest.mark.parametrize("at, name", [(0, "handshakes"), (2, "additions")])
def test_band_both_sides(at, name):
    def final(value):
        counters = [100, 100, 100, 0]
        counters[at] = value
        return tuple(counters)

    predicted = (100, 100, 100, 0)
    handshake.check(final(100), predicted)
    handshake.check(final(101), predicted, band=1)
    handshake.check(final(99), predicted, band=1)
    with pytest.raises(HandshakeError, match=f"counted 101 {name}, the model predicts 100"):
        handshake.check(final(101), predicted)
    with pytest.raises(HandshakeError, match=f"counted 99 {name}, the model predicts 100"):
        handshake.check(final(99), predicted)


def test_one_failed_addition_fails_whatever_the_band():
    with pytest.raises(HandshakeError, match="counted 1 wrong or illegal sums"):
        handshake.check((100, 100, 100, 1), (100, 100, 100, 1), band=10)


# Adder model

# Threshold and input weights of each leaf, from the architecture's leaf table
THRESHOLDS = {
    "nclp_th12_1":   (1, (1, 1)),
    "nclp_th22_1":   (2, (1, 1)),
    "nclp_th23_1":   (2, (1, 1, 1)),
    "nclp_th34w2_1": (3, (2, 1, 1, 1)),
    "nclp_th44_1":   (4, (1, 1, 1, 1)),
}


def test_leaves_follow_their_thresholds():
    assert set(handshake.LEAVES) == set(THRESHOLDS)
    for name, (threshold, weights) in THRESHOLDS.items():
        cell = function.cell(name)
        assert len(cell.inputs) == len(weights)
        for vector in cell.vectors():
            asserted = sum(weight for level, weight in zip(vector, weights) if level == 0)
            for before in (0, 1, None):
                wanted = 0 if asserted >= threshold else 1 if all(vector) else before
                assert handshake.leaf(name, vector, before) == wanted, (name, vector, before)


def test_unknown_leaf_fails():
    with pytest.raises(HandshakeError, match="no row for nclp_th99_1"):
        handshake.leaf("nclp_th99_1", (0, 0), 1)


def test_weight_two_input_of_th34w2_is_a():
    # A and one other low fall the gate; B, C and D with one of them high do not
    assert handshake.leaf("nclp_th34w2_1", (0, 0, 1, 1), 1) == 0
    assert handshake.leaf("nclp_th34w2_1", (1, 0, 0, 1), 1) == 1


def test_leaf_with_too_few_inputs_fails():
    with pytest.raises(HandshakeError, match="nclp_th23_1 has 3 inputs, not 2"):
        handshake.leaf("nclp_th23_1", (0, 0), 1)


def test_spacer_settles_every_leaf_high():
    leaves = handshake.adder()
    assert all(SPACER[output] == 1 for *_, output in leaves)
    assert len(leaves) == 17


def test_adder_adds_every_operand():
    for a, b, carry_in in itertools.product(range(8), range(8), range(2)):
        nets = handshake.settle_adder(handshake.rails((a, b, carry_in)), SPACER, handshake.adder())
        assert nets["done"] == 0
        assert not handshake.wrong(nets, (a, b, carry_in)), (a, b, carry_in)


def partial(values, kept, sources):
    """Rails of values with those of the operand bit kept taken from sources instead."""
    rails = handshake.rails(values)
    for rail in ("t", "f"):
        rails[kept.format(rail)] = sources[kept.format(rail)]
    return rails


OPERAND_BITS = ["cin_{}", "a_{}[0]", "a_{}[1]", "a_{}[2]", "b_{}[0]", "b_{}[1]", "b_{}[2]"]


@pytest.mark.parametrize("kept", OPERAND_BITS)
def test_completion_waits_for_every_operand_bit(kept):
    # From spacer, DATA on every operand bit but one leaves the completion at
    # spacer, and from DATA, spacer on every bit but one leaves it at DATA.
    leaves = handshake.adder()
    for values in itertools.product(range(8), range(8), range(2)):
        nets = handshake.settle_adder(partial(values, kept, handshake.rails(None)), SPACER, leaves)
        assert nets["done"] == 1, values
        data = handshake.settle_adder(handshake.rails(values), SPACER, leaves)
        nets = handshake.settle_adder(partial(None, kept, handshake.rails(values)), data, leaves)
        assert nets["done"] == 0, values


def test_wrong_reading():
    nets = handshake.settle_adder(handshake.rails((5, 6, 1)), SPACER, handshake.adder())
    assert not handshake.wrong(nets, (5, 6, 1))
    assert handshake.wrong(nets, (5, 6, 0))
    assert handshake.wrong(nets, (4, 6, 1))
    for rails in ((0, 0), (1, 1)):
        broken = dict(nets)
        broken["sum_t[1]"], broken["sum_f[1]"] = rails
        assert handshake.wrong(broken, (5, 6, 1))
        broken = dict(nets)
        broken["carry_t[3]"], broken["carry_f[3]"] = rails
        assert handshake.wrong(broken, (5, 6, 1))


def test_operand_lfsr_runs_through_every_operand():
    value, seen = handshake.SEED, []
    for _ in range(255):
        seen.append(handshake.operands(value))
        value = handshake.advance(value)
    assert value == handshake.SEED
    assert len(set(seen)) == 128
    assert handshake.operands(0b10110101) == (0b101, 0b110, 0)


def swapped(instance, pin):
    """Adder netlist with the weight-2 input of instance exchanged with the input on pin."""
    leaves = []
    for name, cell, inputs, output in handshake.adder():
        if name == instance:
            inputs = list(inputs)
            at = "ABCD".index(pin)
            inputs[0], inputs[at] = inputs[at], inputs[0]
            inputs = tuple(inputs)
        leaves.append((name, cell, inputs, output))
    return leaves


def test_model_counts_the_errors_of_a_swapped_weight():
    final = handshake.trace(CYCLES, 4, leaves=swapped("adder[1].sum_false", "B"))[-1]
    assert final[3] > 0
    assert handshake.trace(CYCLES, 4)[-1][3] == 0


def test_error_count_stops_at_255():
    # Bit 0's rails exchanged make every sum wrong without a stall
    leaves = [(name, cell, inputs, {"sum_t[0]": "sum_f[0]", "sum_f[0]": "sum_t[0]"}.get(output, output))
              for name, cell, inputs, output in handshake.adder()]
    values = handshake.trace(2000, 4, leaves=leaves)
    assert max(errors for *_, errors in values) == values[-1][3] == 255
    assert values[-1][2] > 256
    assert all(adds == errors for _, _, adds, errors in values if adds <= 255)


def test_undriven_leaf_input_fails():
    leaves = handshake.adder()
    with pytest.raises(HandshakeError, match="adder\\[0\\].sum_true reads carry_f\\[1\\]"):
        handshake.settle_adder(handshake.rails(None), {}, leaves[2:])


# Testbench output

RESULT = "nclp_demo count=1 issued=3 adds=1 add_errors=0 cycles=300 reset=4\n"


def test_parse_result():
    text = "change 3 0 1 0 0\nchange 9 1 3 1 0\n" + RESULT + "finish\n"
    assert handshake.parse(text, "out", 300, 4) == ([(3, 0, 1, 0, 0), (9, 1, 3, 1, 0)], (1, 3, 1, 0))


@pytest.mark.parametrize("text, message", [
    ("finish\n", "printed no result"),
    ("change 3 0 1 0 0\nnclp_demo count=x issued=1 adds=0 add_errors=0 cycles=300 reset=4\n",
     "out:2: garbled result"),
    ("change 3 0 1 0 0\nnclp_demo count=0 issued=1 cycles=300 reset=4\n", "out:2: garbled result"),
    ("change 3 x 1 0 0\n" + RESULT, "out:1: garbled change"),
    ("change 3 0 1\n" + RESULT, "out:1: garbled change"),
    ("change 9 1 3 1 0\nchange 3 0 1 0 0\n" + RESULT, "out:2: cycle 3 comes after 9"),
    ("change 9 1 3 1 0\n" + RESULT + RESULT, "out:3: .*second"),
    ("change 9 1 3 1 0\nnclp_demo count=1 issued=3 adds=1 add_errors=0 cycles=200 reset=4\n",
     "took 200 cycles"),
    ("change 9 1 3 1 0\nnclp_demo count=1 issued=3 adds=1 add_errors=0 cycles=300 reset=2\n",
     "after 2 in reset"),
    ("change 9 1 2 1 0\n" + RESULT, "not the last change"),
    ("change 9 1 3 0 0\n" + RESULT, "not the last change"),
    ("change 9 1 3 1 1\n" + RESULT, "not the last change"),
])
def test_parse_refuses(text, message):
    with pytest.raises(HandshakeError, match=message):
        handshake.parse(text, "out", 300, 4)


# Icarus runs

def test_routed_netlist_meets_model(netlist, tmp_path):
    moves, final = handshake.simulate(netlist, MODELS, TESTBENCH, tmp_path, cycles=CYCLES)
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    handshake.compare(moves, handshake.changes(expected))
    handshake.check(final, expected[-1])
    assert final == expected[-1]
    assert final[2] > 40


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
    moves, final = handshake.simulate(copy, MODELS, TESTBENCH, tmp_path / "run", cycles=CYCLES)
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    assert final[0] == 0
    with pytest.raises(HandshakeError, match="from cycle 9"):
        handshake.compare(moves, handshake.changes(expected))
    with pytest.raises(HandshakeError, match=f"counted 0 handshakes, the model predicts {expected[-1][0]}"):
        handshake.check(final, expected[-1])


def test_stage_that_reset_cannot_clear_fails(netlist, tmp_path):
    # With its acknowledge high the fifth stage keeps its unknown start, and
    # so does the counter.
    copy = tie_acknowledge(netlist, "1'b1", tmp_path)
    with pytest.raises(HandshakeError, match="garbled change: 'change 9 X 3 1 0'"):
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
    models = [model, *(path for path in MODELS if path.stem != "nclp_th22_1")]
    moves, _ = handshake.simulate(netlist, models, TESTBENCH, tmp_path / "run", cycles=CYCLES)
    with pytest.raises(HandshakeError, match="from cycle|times, the model"):
        handshake.compare(moves, handshake.changes(handshake.trace(CYCLES, handshake.RESET_CYCLES)))


# Adder mutants

def swap_weight(name, pin):
    def mutate(text):
        _, _, pins = instance(text, name)
        return rewire(rewire(text, name, "A", pins[pin]), name, pin, pins["A"])
    return mutate


def leave_out_of_completion(pin):
    """The completion reads bit 0's TH12 in place of the one on pin."""
    def mutate(text):
        _, _, pins = instance(text, "completion")
        return rewire(text, "completion", pin, pins["A"])
    return mutate


def slow_bit(bit, delay_ns):
    """Both sum rails of bit delayed by delay_ns on their way to every reader."""
    def mutate(text):
        assigns = []
        for rail in ("true", "false"):
            name = f"adder[{bit}].sum_{rail}"
            _, _, pins = instance(text, name)
            text = rewire(text, name, "Y", f"slow_{rail}")
            assigns.append(f" assign #{delay_ns} {pins['Y']} = slow_{rail} ;\n")
        head, tail = text.rsplit("endmodule", 1)
        return head + "".join(assigns) + "endmodule" + tail
    return mutate


def run_mutant(netlist, folder, *mutations):
    text = netlist.read_text()
    for mutate in mutations:
        text = mutate(text)
    copy = folder / "mutant.v"
    copy.write_text(text)
    return handshake.simulate(copy, MODELS, TESTBENCH, folder / "run", cycles=CYCLES)


def test_swapped_weight_counts_errors(netlist, tmp_path):
    moves, final = run_mutant(netlist, tmp_path, swap_weight("adder[1].sum_false", "B"))
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    assert final[3] > 0
    with pytest.raises(HandshakeError, match=f"counted {final[3]} wrong or illegal sums"):
        handshake.check(final, expected[-1])
    with pytest.raises(HandshakeError, match="from cycle|times, the model"):
        handshake.compare(moves, handshake.changes(expected))


SUM_GATES = [f"adder[{bit}].sum_{rail}" for bit in range(3) for rail in ("true", "false")]


@pytest.mark.parametrize("name", SUM_GATES)
def test_swapped_weight_meets_a_model_with_the_same_swap(netlist, tmp_path, name):
    # Most swaps leave both rails of a bit at spacer for some operands, which
    # stalls the adder before any sum is read wrong. Each must still part
    # from the intact model, and the model with the same swap must follow it.
    moves, _ = run_mutant(netlist, tmp_path, swap_weight(name, "B"))
    with pytest.raises(HandshakeError, match="from cycle|times, the model"):
        handshake.compare(moves, handshake.changes(handshake.trace(CYCLES, handshake.RESET_CYCLES)))
    handshake.compare(moves, handshake.changes(handshake.trace(CYCLES, handshake.RESET_CYCLES,
                                                               leaves=swapped(name, "B"))))


MISSED = ("every result bit settles within a few leaf delays, long before the sink reads it two clock "
          "cycles after the completion, so a bit left out of the completion changes neither the timing "
          "nor a sum under the zero-delay kit models")


@pytest.mark.xfail(strict=True, raises=pytest.fail.Exception, reason=MISSED)
def test_bit_left_out_of_completion_fails(netlist, tmp_path):
    moves, final = run_mutant(netlist, tmp_path, leave_out_of_completion("C"))
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    with pytest.raises(HandshakeError):
        handshake.compare(moves, handshake.changes(expected))
        handshake.check(final, expected[-1])


def test_slow_bit_left_out_of_completion_counts_errors(netlist, tmp_path):
    # Bit 2 takes 20 ns, four clock cycles, so the sink reads it before it has
    # settled once the completion no longer waits for it.
    moves, final = run_mutant(netlist, tmp_path, leave_out_of_completion("C"), slow_bit(2, 20))
    assert final[3] > 0
    with pytest.raises(HandshakeError, match="wrong or illegal sums"):
        handshake.check(final, handshake.trace(CYCLES, handshake.RESET_CYCLES)[-1])


def test_slow_bit_in_completion_only_slows_the_adder(netlist, tmp_path):
    moves, final = run_mutant(netlist, tmp_path, slow_bit(2, 20))
    expected = handshake.trace(CYCLES, handshake.RESET_CYCLES)
    assert final[3] == 0
    assert 0 < final[2] < expected[-1][2]
    with pytest.raises(HandshakeError, match="counted .* additions"):
        handshake.check(final, expected[-1])


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(HandshakeError, match="nothing.v: no such file"):
        handshake.simulate(tmp_path / "nothing.v", MODELS, TESTBENCH, tmp_path)


def test_missing_model_fails(netlist, tmp_path):
    with pytest.raises(HandshakeError, match="nclp_th99_1.v: no such file"):
        handshake.simulate(netlist, [tmp_path / "nclp_th99_1.v"], TESTBENCH, tmp_path)


def test_no_model_fails(netlist, tmp_path):
    with pytest.raises(HandshakeError, match="no model"):
        handshake.simulate(netlist, [], TESTBENCH, tmp_path)


@pytest.mark.parametrize("left_out", ["nclp_th23_1", "nclp_th34w2_1"])
def test_models_without_a_leaf_fail(netlist, tmp_path, left_out):
    models = [path for path in MODELS if path.stem != left_out]
    with pytest.raises(HandshakeError, match=f"iverilog failed(.|\n)*{left_out}"):
        handshake.simulate(netlist, models, TESTBENCH, tmp_path / "run")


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
    lines = out.read_text().splitlines()
    assert "band        0" in lines
    assert "add_errors  0" in lines
    assert f"adds        {handshake.trace(CYCLES, handshake.RESET_CYCLES)[-1][2]}" in lines


def test_main_fails_and_leaves_nothing(tmp_path, capsys):
    out = tmp_path / "nclp_demo.txt"
    out.write_text("stale")
    assert handshake.main(["--netlist", str(tmp_path / "nothing.v"), "--testbench", str(TESTBENCH),
                           "--models", str(MODELS[0]), "--out", str(out)]) == 1
    assert "nothing.v: no such file" in capsys.readouterr().err
    assert not out.exists()
