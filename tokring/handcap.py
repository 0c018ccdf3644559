# ------------------------------------------------------------------
# handcap.py    Hand estimate of an input pin's capacitance
# ------------------------------------------------------------------

import argparse
import ast
import dataclasses
import operator
import os
import re
import sys
from pathlib import Path

EPS0      = 8.8541878128e-12
NORM      = 1e-6          # PSP's LEN and WEN

# Liberty over hand is 1.09 with Y switching and 0.77 without, and 2.2 or 0.55 after a factor of 2.
TOLERANCE = 0.30

CORNERS = "cornerMOSlv.lib"
SUBCKTS = "sg13g2_moslv_mod.lib"
CARDS   = "sg13g2_moslv_parm.lib"

# The kit's subcircuits call these cards while rfmode = 0.
CARD_OF = {
    "sg13_lv_nmos": "sg13g2_lv_nmos_psp",
    "sg13_lv_pmos": "sg13g2_lv_pmos_psp",
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER   = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?$",
                      re.IGNORECASE)
SETTING  = re.compile(r"(\w+)\s*=\s*('[^']*'|\S+)")


class HandcapError(Exception):
    pass


# ------------------------------------------------------------------
# Values
# ------------------------------------------------------------------

def number(text):
    """A SPICE number such as 0.96u or 86.39999f, or None."""
    match = NUMBER.match(text.strip())
    if not match:
        return None
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow,
             ast.USub: operator.neg, ast.UAdd: operator.pos}


def evaluate(text, names, where):
    """Value of a model-card expression made of numbers, names and + - * / **."""
    text = text.strip().strip("'").strip()
    plain = number(text)
    if plain is not None:
        return plain

    def walk(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in names:
                raise HandcapError(f"{where}: {node.id} in {text!r} is not defined")
            return names[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        raise HandcapError(f"{where}: cannot evaluate {text!r}")

    try:
        return walk(ast.parse(text, mode="eval").body)
    except (SyntaxError, ZeroDivisionError, OverflowError):
        raise HandcapError(f"{where}: cannot evaluate {text!r}") from None


def statements(path):
    """Lines of a SPICE file with + continuations joined, and their first line numbers."""
    try:
        text = path.read_text()
    except OSError as error:
        raise HandcapError(f"{path}: {error.strerror}") from None

    joined = []
    for line_number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        if stripped.startswith("+") and joined:
            joined[-1][1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            joined.append([line_number, stripped])
    return [(line_number, line) for line_number, line in joined]


# ------------------------------------------------------------------
# Kit models
# ------------------------------------------------------------------

def kit_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise HandcapError("PDK_ROOT is not set")
    return Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corner_params(path, corner):
    """The .param values of one .LIB section of the corner file."""
    values = {}
    inside = False
    for line_number, line in statements(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".lib" and len(words) == 2 and words[1].lower() == corner.lower():
            inside = True
        elif keyword == ".endl" and inside:
            return values
        elif inside and keyword == ".param":
            for name, text in SETTING.findall(line[len(words[0]):]):
                values[name.lower()] = evaluate(text, values, f"{path}:{line_number}")
    raise HandcapError(f"{path}: no .LIB {corner} section")


def subckt_defaults(path, name):
    """Instance parameters of a kit MOS subcircuit, as its .subckt line sets them."""
    for line_number, line in statements(path):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            return {key.lower(): evaluate(text, {}, f"{path}:{line_number}")
                    for key, text in SETTING.findall(line)}
    raise HandcapError(f"{path}: no .subckt {name}")


def model_card(path, name):
    """Parameters of one .model card as (text, line) pairs, keyed in lower case."""
    for line_number, line in statements(path):
        words = line.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == name.lower():
            return {key.lower(): (text, line_number) for key, text in SETTING.findall(line)}
    raise HandcapError(f"{path}: no .model {name}")


# ------------------------------------------------------------------
# Gate capacitance of one device
# ------------------------------------------------------------------

@dataclasses.dataclass
class Share:
    device:  str
    model:   str
    w:       float
    l:       float
    channel: float
    overlap: float
    fringe:  float

    @property
    def total(self):
        return self.channel + self.overlap + self.fringe


class Models:
    """The kit's lv MOS cards at one corner, read from a models folder."""

    def __init__(self, folder=None, corner="mos_tt"):
        self.folder = Path(folder) if folder else kit_models()
        self.corner = corner
        self.globals = corner_params(self.folder / CORNERS, corner)
        self.cards = {}
        self.defaults = {}

    def card(self, model):
        if model not in self.cards:
            self.cards[model] = model_card(self.folder / CARDS, CARD_OF[model])
            self.defaults[model] = subckt_defaults(self.folder / SUBCKTS, model)
        return self.cards[model]

    def value(self, model, name, names):
        card = self.card(model)
        if name not in card:
            raise HandcapError(f"{self.folder / CARDS}: .model {CARD_OF[model]} "
                               f"has no parameter {name}")
        text, line_number = card[name]
        return evaluate(text, names, f"{self.folder / CARDS}:{line_number}")

    def share(self, device, model, settings):
        """Gate capacitance of one device in F, split into channel, overlap and fringe.

        PSP 103 (cards sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp in
        sg13g2_moslv_parm.lib) sizes its gate charge with
          LEcv = L + LVARO (1 + LVARL LEN/L)(1 + LVARW WEN/W) - 2 LAP + DLQ
          WEcv = W + WVARO (1 + WVARL LEN/L)(1 + WVARW WEN/W) - 2 WOT + DWQ
          Wcv  = WEcv + 2 WOT
        and the hand figure adds, per finger,
          channel  EPSROXO eps0 / TOXO   * WEcv * LEcv        (all of COX)
          overlap  EPSROXO eps0 / TOXOVO * WEcv * LOV         (CGOV, source side)
          fringe   CFRW * Wcv / WEN                           (CFR, source side)
        with the drain side equal to the source side while SWJUNASYM = 0, and
        LOVD, TOXOVDO and CFRDW otherwise. TOXO and TOXOVO scale with the
        corner's .param lines in cornerMOSlv.lib, and LOV and DLQ shrink with
        the instance's pre_layout = 0.

        The kit's LAP and DLQ leave a charge length of about 25 nm (pmos) and
        37 nm (nmos) of the drawn 130 nm, so the drawn L would overstate the
        channel share three to five times.
        """
        names = dict(self.globals)
        self.card(model)
        names.update(self.defaults[model])
        names.update(settings)

        def get(name):
            return self.value(model, name, names)

        if get("swgeo") != 1:
            raise HandcapError(f"{self.folder / CARDS}: .model {CARD_OF[model]} "
                               f"is not a global geometry card (swgeo = {get('swgeo'):g})")

        fingers = names.get("ng", 1.0)
        width = names["w"] / fingers
        length = names["l"]
        length_var = (get("lvaro") * (1 + get("lvarl") * NORM / length)
                      * (1 + get("lvarw") * NORM / width))
        width_var = (get("wvaro") * (1 + get("wvarl") * NORM / length)
                     * (1 + get("wvarw") * NORM / width))
        charge_length = max(length + length_var - 2 * get("lap") + get("dlq"), 1e-9)
        charge_width = max(width + width_var - 2 * get("wot") + get("dwq"), 1e-9)
        fringe_width = max(width + width_var + get("dwq"), 1e-9)

        oxide = EPS0 * get("epsroxo")
        source_overlap = oxide * charge_width * get("lov") / get("toxovo")
        source_fringe = get("cfrw") * fringe_width / NORM
        if get("swjunasym") == 0:
            drain_overlap, drain_fringe = source_overlap, source_fringe
        else:
            drain_overlap = oxide * charge_width * get("lovd") / get("toxovdo")
            drain_fringe = get("cfrdw") * fringe_width / NORM

        count = fingers * names.get("m", 1.0)
        return Share(device, model, names["w"], length,
                     count * oxide * charge_width * charge_length / get("toxo"),
                     count * (source_overlap + drain_overlap),
                     count * (source_fringe + drain_fringe))


# ------------------------------------------------------------------
# Pin estimate
# ------------------------------------------------------------------

@dataclasses.dataclass
class Estimate:
    pin:    str
    shares: list
    wiring: float

    @property
    def total(self):
        return sum(share.total for share in self.shares) + self.wiring


def pin_capacitance(netlist, cell, pin, models=None):
    """Gate and wiring capacitance of pin in F: every device gated by it, every C on it.

    It leaves out the bias dependence of the gate charge (depletion below
    threshold, inversion and the Miller share of drains that move) and CGBOV.
    """
    netlist = Path(netlist)
    models = models or Models()

    ports = None
    lines = []
    for line_number, line in statements(netlist):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == cell:
            ports = [word.lower() for word in words[2:] if "=" not in word]
        elif keyword == ".ends" and ports is not None:
            break
        elif ports is not None:
            lines.append((line_number, line))
    if ports is None:
        raise HandcapError(f"{netlist}: no .subckt {cell}")
    if pin.lower() not in ports:
        raise HandcapError(f"{netlist}: .subckt {cell} has no pin {pin}")

    shares = []
    wiring = 0.0
    for line_number, line in lines:
        words = line.split()
        where = f"{netlist}:{line_number}"
        kind = words[0][0].upper()
        if kind in "XM" and len(words) >= 6 and words[2].lower() == pin.lower():
            model = words[5].lower()
            if model not in CARD_OF:
                raise HandcapError(f"{where}: {words[0]} on {pin} is a {model}, "
                                   f"not an lv MOS device")
            settings = {}
            for key, text in SETTING.findall(" ".join(words[6:])):
                value = number(text)
                if value is None:
                    raise HandcapError(f"{where}: {key}={text} of {words[0]} is garbled")
                settings[key.lower()] = value
            for key in ("w", "l"):
                if key not in settings:
                    raise HandcapError(f"{where}: {words[0]} has no {key}")
            shares.append(models.share(words[0], model, settings))
        elif kind == "C" and len(words) >= 4 and pin.lower() in (words[1].lower(), words[2].lower()):
            value = number(words[3])
            if value is None:
                raise HandcapError(f"{where}: value {words[3]!r} of {words[0]} is garbled")
            wiring += value

    if not shares:
        raise HandcapError(f"{netlist}: no device of {cell} has its gate on {pin}")
    return Estimate(pin, shares, wiring)


def check(hand_pf, liberty_pf, source, pin):
    """Liberty capacitance of a pin within TOLERANCE of the hand estimate, both in pF."""
    if liberty_pf is None:
        raise HandcapError(f"{source}: pin {pin} has no capacitance")
    ratio = liberty_pf / hand_pf
    if abs(ratio - 1) > TOLERANCE:
        raise HandcapError(f"{source}: pin {pin} has {liberty_pf:.5f} pF, {ratio:.2f} times "
                           f"the hand estimate of {hand_pf:.5f} pF (limit {TOLERANCE:.0%})")
    return ratio


# ------------------------------------------------------------------
# Report
# ------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="Hand estimate of an input pin's capacitance")
    parser.add_argument("netlist", help="extracted netlist, such as build/extracted/nclp_th22_1.spice")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("--corner", default="mos_tt")
    arguments = parser.parse_args()

    estimate = pin_capacitance(arguments.netlist, arguments.cell, arguments.pin,
                               Models(corner=arguments.corner))
    femto = 1e15
    print(f"{'device':<8}{'model':<14}{'w um':>7}{'l um':>7}"
          f"{'channel':>10}{'overlap':>10}{'fringe':>10}{'fF':>8}")
    for share in estimate.shares:
        print(f"{share.device:<8}{share.model:<14}{share.w * 1e6:>7.2f}{share.l * 1e6:>7.2f}"
              f"{share.channel * femto:>10.3f}{share.overlap * femto:>10.3f}"
              f"{share.fringe * femto:>10.3f}{share.total * femto:>8.3f}")
    print(f"{'wiring':<56}{estimate.wiring * femto:>8.3f}")
    print(f"{'total':<56}{estimate.total * femto:>8.3f}")


if __name__ == "__main__":
    try:
        main()
    except HandcapError as error:
        print(f"handcap: {error}", file=sys.stderr)
        sys.exit(1)
