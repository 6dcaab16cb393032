"""Kit model cards"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

# kit layout
COMBINED = Path("sky130A") / "libs.tech" / "combined"
LIBRARY = "sky130.lib.spice"

# vacuum permittivity, F/m
EPSILON_0 = 8.8541878128e-12

# ngspice bin bounds tolerance, m
BIN_TOLERANCE = 1e-9

# resistor body and head elements
RESISTORS = {
    "sky130_fd_pr__res_high_po": ("rbody", "rhead", None),
    "sky130_fd_pr__res_xhigh_po": ("rbody", "rend1", "sw_sky130_fd_pr__res_xhigh_po_rs"),
    "sky130_fd_pr__res_generic_nd": ("r0", None, None),
}

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
            "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

TOKEN = re.compile(r"""\s*(?:
    (?P<number>(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(?P<suffix>meg|mil|[tgkmunpfa])?(?P<unit>[a-z]*)
  | (?P<name>[a-z_][a-z0-9_.]*)
  | (?P<symbol>[-+*/(),])
)""", re.VERBOSE | re.IGNORECASE)
QUOTED = re.compile(r"""(['"])([^'"]*)\1""")
ASSIGNMENT = re.compile(r"(?<![\w.<>!=])([a-z_][\w.]*)\s*=(?!=)", re.IGNORECASE)
BIN_NAME = re.compile(r"^(.+)\.(\d+)$")
MODEL = re.compile(r"^\.model\s+(\S+)\s+([a-z0-9_]+)(.*)$", re.IGNORECASE)


class KitCardError(Exception):
    pass


@dataclass(frozen=True)
class Text:
    """An expression as written, with the file and line it came from."""
    text: str
    path: Path
    line: int

    def where(self):
        return f"{self.path}:{self.line}"


@dataclass(frozen=True)
class ResistorCard:
    """Temperature coefficients and sheet figures of a resistor body."""
    device: str
    corner: str
    body_device: str
    body_model: str
    tc1: float
    tc2: float
    tnom: float | None
    sheet_ohm: float | None
    narrow_m: float | None
    head_model: str | None
    head_sheet_ohm: float | None
    head_tc1: float | None
    head_tc2: float | None
    head_tnom: float | None
    width_um: float | None
    subckt_params: dict = field(repr=False)
    files: tuple = field(repr=False)


@dataclass(frozen=True)
class MosBin:
    """One BSIM4 bin of a MOS device and the figures for mu Cox."""
    device: str
    corner: str
    model: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    u0: float
    toxe: float
    epsrox: float
    vth0: float
    tnom: float | None
    leff: float
    weff: float
    u0_effective: float
    vth0_effective: float
    delvto: float
    cox: float
    scale: float
    source: str
    files: tuple = field(repr=False)

    @property
    def mu_cox(self):
        """Return the binned u0 times Cox in A/V^2."""
        return self.u0_effective * self.cox


# expression evaluator

class Cancelled:
    """A function call, kept only until an exact zero factor cancels it."""

    def __init__(self, function):
        self.function = function


class Parser:
    """Recursive descent over numbers, names, + - * / and parentheses."""

    def __init__(self, text, lookup, label):
        self.label = label
        self.lookup = lookup
        self.tokens = []
        body = QUOTED.sub(r"(\2)", text).replace("{", "(").replace("}", ")")
        position = 0
        body = body.rstrip()
        while position < len(body):
            match = TOKEN.match(body, position)
            if not match or match.end() == position:
                raise KitCardError(f"{label}: cannot read {body[position:].strip()!r} in {text!r}")
            position = match.end()
            if match.group("number"):
                value = float(match.group("number"))
                suffix = (match.group("suffix") or "").lower()
                self.tokens.append(("number", value * SUFFIXES.get(suffix, 1.0)))
            elif match.group("name"):
                self.tokens.append(("name", match.group("name").lower()))
            elif match.group("symbol"):
                self.tokens.append(("symbol", match.group("symbol")))
        self.text = text
        self.index = 0

    def fail(self, what):
        raise KitCardError(f"{self.label}: {what} in {self.text!r}")

    def peek(self):
        return self.tokens[self.index] if self.index < len(self.tokens) else ("end", None)

    def take(self, symbol):
        if self.peek() != ("symbol", symbol):
            self.fail(f"expected {symbol!r}")
        self.index += 1

    def parse(self):
        if not self.tokens:
            self.fail("empty expression")
        value = self.sum()
        if self.index != len(self.tokens):
            self.fail(f"unexpected {self.peek()[1]!r}")
        if isinstance(value, Cancelled):
            self.fail(f"function {value.function}() is not evaluated")
        return value

    def sum(self):
        value = self.product()
        while self.peek() in (("symbol", "+"), ("symbol", "-")):
            symbol = self.peek()[1]
            self.index += 1
            other = self.product()
            if isinstance(value, Cancelled) or isinstance(other, Cancelled):
                value = value if isinstance(value, Cancelled) else other
            else:
                value = value + other if symbol == "+" else value - other
        return value

    def product(self):
        value = self.unary()
        while self.peek() in (("symbol", "*"), ("symbol", "/")):
            symbol = self.peek()[1]
            self.index += 1
            other = self.unary()
            if symbol == "*":
                if value == 0.0 or other == 0.0:
                    value = 0.0
                elif isinstance(value, Cancelled) or isinstance(other, Cancelled):
                    value = value if isinstance(value, Cancelled) else other
                else:
                    value = value * other
            else:
                if other == 0.0:
                    self.fail("division by zero")
                if value == 0.0:
                    value = 0.0
                elif isinstance(value, Cancelled) or isinstance(other, Cancelled):
                    value = value if isinstance(value, Cancelled) else other
                else:
                    value = value / other
        return value

    def unary(self):
        if self.peek() in (("symbol", "+"), ("symbol", "-")):
            symbol = self.peek()[1]
            self.index += 1
            value = self.unary()
            if isinstance(value, Cancelled) or symbol == "+":
                return value
            return -value
        return self.atom()

    def atom(self):
        kind, value = self.peek()
        self.index += 1
        if kind == "number":
            return value
        if kind == "symbol" and value == "(":
            inner = self.sum()
            self.take(")")
            return inner
        if kind == "name":
            if self.peek() == ("symbol", "("):
                # statistical terms: only an exact zero factor removes them
                self.index += 1
                if self.peek() != ("symbol", ")"):
                    self.sum()
                    while self.peek() == ("symbol", ","):
                        self.index += 1
                        self.sum()
                self.take(")")
                return Cancelled(value)
            return self.lookup(value)
        self.index -= 1
        self.fail("unexpected " + ("end" if kind == "end" else repr(value)))


def evaluate(text, values=None, label="expression"):
    """Return the value of a SPICE .param expression.

    Numbers may carry SPICE suffixes; names are looked up in values (a mapping
    or a function of the lower-case name). Only + - * / and parentheses, with
    braces and quotes read as parentheses, are evaluated. A function call is
    refused unless an exact zero factor cancels it, as MC_PR_SWITCH = 0 and
    MC_MM_SWITCH = 0 cancel the GAUSS and AGAUSS terms of the kit.
    """
    if callable(values):
        lookup = values
    else:
        table = {name.lower(): number for name, number in (values or {}).items()}

        def lookup(name):
            if name not in table:
                raise KitCardError(f"{label}: unknown name {name!r}")
            return table[name]
    return Parser(text, lookup, label).parse()


class Scope:
    """Names of a deck level, evaluated on demand."""

    def __init__(self, texts, parent=None, numbers=None):
        self.texts = texts
        self.parent = parent
        self.numbers = dict(numbers or {})
        self.busy = set()

    def value(self, name, user="expression"):
        if name in self.numbers:
            return self.numbers[name]
        if name in self.texts:
            text = self.texts[name]
            if name in self.busy:
                raise KitCardError(f"{text.where()}: parameter {name} refers to itself")
            self.busy.add(name)
            try:
                number = self.evaluate(text, f"parameter {name}")
            finally:
                self.busy.discard(name)
            self.numbers[name] = number
            return number
        if self.parent is not None:
            return self.parent.value(name, user)
        raise KitCardError(f"{user}: unknown parameter {name!r}")

    def evaluate(self, text, what):
        label = f"{text.where()}: {what}"
        return evaluate(text.text, lambda name: self.value(name, label), label)


# deck reading

@dataclass
class Subckt:
    name: str
    path: Path
    line: int
    header: dict = field(default_factory=dict)
    params: dict = field(default_factory=dict)
    elements: dict = field(default_factory=dict)
    models: dict = field(default_factory=dict)


@dataclass
class Card:
    name: str
    kind: str
    params: dict
    path: Path
    line: int


def split_assignments(text):
    """Return the words before the first name=value and the name=value pairs."""
    depth = 0
    level = []
    quote = None
    for character in text:
        if quote:
            if character == quote:
                quote = None
        elif character in "'\"":
            quote = character
        elif character in "({":
            depth += 1
        elif character in ")}":
            depth -= 1
        level.append(depth if not quote else 1)
    starts = [match for match in ASSIGNMENT.finditer(text) if level[match.start()] == 0]
    head = text[:starts[0].start()] if starts else text
    pairs = {}
    for index, match in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        pairs[match.group(1).lower()] = text[match.end():end].strip()
    return head.split(), pairs


def logical_lines(path):
    """Yield line number and text with continuations joined and comments dropped."""
    number = 0
    text = None
    for index, raw in enumerate(path.read_text(errors="replace").splitlines(), 1):
        line = raw.split(";", 1)[0]
        line = re.split(r"\s\$", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if text is not None:
                text += " " + line[1:]
            continue
        if text is not None:
            yield number, text
        number, text = index, line
    if text is not None:
        yield number, text


class Kit:
    """The decks one corner section of sky130.lib.spice reads, in order."""

    def __init__(self, root, corner):
        self.root = root
        self.corner = corner
        self.params = {}
        self.models = {}
        self.subckts = {}
        self.scale = 1.0
        self.files = []
        self.missing = []
        library = root / COMBINED / LIBRARY
        if not library.is_file():
            raise KitCardError(f"{library}: no such file; no SKY130 kit at {root}")
        if not self.read(library, corner.lower()):
            raise KitCardError(f"{library}: no section .lib {corner}")
        self.scope = Scope(self.params)

    def read(self, path, section=None):
        inside = section is None
        subckt = None
        self.files.append(path)
        for number, text in logical_lines(path):
            words = text.split()
            keyword = words[0].lower()
            if section is not None:
                if keyword == ".lib" and len(words) == 2 and words[1].lower() == section:
                    inside = True
                    continue
                if keyword == ".endl" and inside:
                    return True
                if not inside:
                    continue
            if keyword in (".include", ".inc"):
                self.include(path, text.split(None, 1)[1], None)
            elif keyword == ".lib" and len(words) == 3:
                self.include(path, words[1], words[2].lower())
            elif keyword == ".param":
                target = subckt.params if subckt else self.params
                for name, value in split_assignments(text[len(words[0]):])[1].items():
                    target[name] = Text(value, path, number)
            elif keyword in (".option", ".options"):
                pairs = split_assignments(text[len(words[0]):])[1]
                if "scale" in pairs:
                    self.scale = evaluate(pairs["scale"], {}, f"{path}:{number}: option scale")
            elif keyword == ".model":
                match = MODEL.match(text)
                if not match:
                    raise KitCardError(f"{path}:{number}: cannot read .model line")
                rest = match.group(3).strip()
                if rest.startswith("(") and rest.endswith(")"):
                    rest = rest[1:-1]
                card = Card(match.group(1).lower(), match.group(2).lower(),
                            {name: Text(value, path, number)
                             for name, value in split_assignments(rest)[1].items()}, path, number)
                (subckt.models if subckt else self.models)[card.name] = card
            elif keyword == ".subckt":
                head, pairs = split_assignments(text)
                subckt = Subckt(head[1].lower(), path, number,
                                {name: Text(value, path, number) for name, value in pairs.items()})
            elif keyword == ".ends":
                if subckt is not None:
                    self.subckts[subckt.name] = subckt
                subckt = None
            elif subckt is not None and not keyword.startswith("."):
                subckt.elements[keyword] = Text(text, path, number)
        if not inside:
            self.files.pop()
        return inside

    def include(self, path, target, section):
        target = Path(target.strip().strip("'\""))
        full = target if target.is_absolute() else path.parent / target
        if not full.is_file() or not self.read(full, section):
            self.missing.append(full)

    def subckt(self, device):
        name = device.lower()
        if name not in self.subckts:
            raise KitCardError(f"{self.root / COMBINED / LIBRARY}: device {device!r} not found "
                               f"in corner {self.corner}")
        return self.subckts[name]

    def local_scope(self, subckt, numbers=None):
        """Return the scope inside subckt with instance values bound."""
        texts = dict(subckt.header)
        texts.update(subckt.params)
        return Scope(texts, self.scope, numbers)

    def model(self, subckt, name):
        name = name.lower()
        if name in subckt.models:
            return subckt.models[name]
        if name in self.models:
            return self.models[name]
        raise KitCardError(f"{subckt.path}:{subckt.line}: model {name!r} of {subckt.name} not found")

    def read_files(self):
        return tuple(str(path) for path in dict.fromkeys(self.files))


KITS = {}


def kit(corner="tt", pdk_root=None):
    """Return the kit read for corner, reading it once."""
    if pdk_root is None:
        pdk_root = os.environ.get("PDK_ROOT")
        if not pdk_root:
            raise KitCardError("PDK_ROOT: not set; no SKY130 kit to read")
    root = Path(pdk_root)
    key = (str(root.resolve()), corner.lower())
    if key not in KITS:
        KITS[key] = Kit(root, corner)
    return KITS[key]


def element(subckt, name):
    """Return positional words and parameters of one element of subckt."""
    text = subckt.elements.get(name)
    if text is None:
        raise KitCardError(f"{subckt.path}:{subckt.line}: {subckt.name} has no element {name}")
    words, pairs = split_assignments(text.text)
    return words, {key: Text(value, text.path, text.line) for key, value in pairs.items()}, text


def optional(scope, texts, name, what):
    """Return a resolved parameter or None when the card does not set it."""
    if name not in texts:
        return None
    return scope.evaluate(texts[name], what)


def resistor_tc(device, corner="tt", pdk_root=None):
    """Return tc1 (1/K), tc2 (1/K^2) and tnom (C) of a resistor body as the kit writes them.

    The section .lib <corner> of sky130.lib.spice is followed with every file
    it includes, so the sheet parameters come from the parameters_res_*.spice
    file that corner names (parameters_res_nom.spice for tt, ss, ff, sf, fs).
    For sky130_fd_pr__res_high_po the body is element rbody with model
    rbody_model (tc1sky130_fd_pr__res_generic_pobody, tnom = 30) and the head
    is rhead with rhead_model (no temperature coefficient); for
    sky130_fd_pr__res_xhigh_po the body model is resbody and the head model
    reshead (tnom = 25); for sky130_fd_pr__res_generic_nd the body is model
    rndiff (tc1rsn, tref = 30), all in continuous/models_resistors.spice.
    A _0p35 style wrapper from rescap/sky130_fd_pr__model__res.model.spice is
    followed to the device it instantiates and its width is returned.
    tnom is None where the card leaves it to the simulator option.
    """
    kit_read = kit(corner, pdk_root)
    subckt = kit_read.subckt(device)
    width_um = None
    if subckt.name not in RESISTORS:
        # wrappers instantiate one device of fixed width
        calls = [name for name in subckt.elements if name.startswith("x")]
        if len(calls) != 1:
            raise KitCardError(f"{subckt.path}:{subckt.line}: {device} is not a known resistor")
        words, pairs, text = element(subckt, calls[0])
        inner = words[-1].lower()
        if inner not in RESISTORS:
            raise KitCardError(f"{text.where()}: {device} wraps {inner}, not a known resistor")
        if "w" in pairs:
            width_um = kit_read.local_scope(subckt).evaluate(pairs["w"], f"w of {device}")
        subckt = kit_read.subckt(inner)
    body_name, head_name, sheet_name = RESISTORS[subckt.name]
    scope = kit_read.local_scope(subckt, {"w": width_um} if width_um is not None else None)

    words, pairs, text = element(subckt, body_name)
    card = kit_read.model(subckt, words[3])
    label = f"{card.name} of {subckt.name}"
    tc1 = optional(scope, pairs, "tc1", f"tc1 of {body_name}")
    tc2 = optional(scope, pairs, "tc2", f"tc2 of {body_name}")
    if tc1 is None:
        tc1 = optional(scope, card.params, "tc1", f"tc1 of {label}") or 0.0
    if tc2 is None:
        tc2 = optional(scope, card.params, "tc2", f"tc2 of {label}") or 0.0
    tnom = optional(scope, card.params, "tnom", f"tnom of {label}")
    if tnom is None:
        tnom = optional(scope, card.params, "tref", f"tref of {label}")
    if sheet_name is not None:
        sheet = scope.value(sheet_name, f"{text.where()}: sheet of {subckt.name}")
    else:
        sheet = optional(scope, card.params, "rsh", f"rsh of {label}")
    narrow = optional(scope, card.params, "dw", f"dw of {label}")

    head_model = head_sheet = head_tc1 = head_tc2 = head_tnom = None
    if head_name is not None:
        words, pairs, text = element(subckt, head_name)
        head = kit_read.model(subckt, words[3])
        head_label = f"{head.name} of {subckt.name}"
        head_model = head.name
        head_sheet = optional(scope, head.params, "rsh", f"rsh of {head_label}")
        head_tc1 = optional(scope, head.params, "tc1", f"tc1 of {head_label}") or 0.0
        head_tc2 = optional(scope, head.params, "tc2", f"tc2 of {head_label}") or 0.0
        head_tnom = optional(scope, head.params, "tnom", f"tnom of {head_label}")

    return ResistorCard(
        device=device, corner=corner, body_device=subckt.name, body_model=card.name,
        tc1=tc1, tc2=tc2, tnom=tnom, sheet_ohm=sheet, narrow_m=narrow,
        head_model=head_model, head_sheet_ohm=head_sheet, head_tc1=head_tc1,
        head_tc2=head_tc2, head_tnom=head_tnom, width_um=width_um,
        subckt_params={name: text.text for name, text in subckt.params.items()},
        files=kit_read.read_files())


def holds(value, low, high, rule):
    """Return whether a bin range holds value under rule."""
    if rule == "half_open":
        return (abs(value - low) < BIN_TOLERANCE or value > low) and value < high \
            and abs(value - high) >= BIN_TOLERANCE
    return abs(value - low) < BIN_TOLERANCE or abs(value - high) < BIN_TOLERANCE or \
        low < value < high


def card_number(scope, card, name, default):
    """Return a resolved card parameter, or default when the card leaves it out."""
    value = optional(scope, card.params, name, f"{name} of {card.name}")
    return default if value is None else value


def binned(scope, card, length, width):
    """Return Leff, Weff and u0, vth0 with their BSIM4 L, W and P terms."""
    def number(name, default=0.0):
        return card_number(scope, card, name, default)

    # BSIM4 effective size for binning, as in b4temp.c
    long = length * number("lmlt", 1.0) + number("xl")
    wide = width * number("wmlt", 1.0) + number("xw")
    power_l, power_w = long ** number("lln", 1.0), wide ** number("lwn", 1.0)
    delta_l = number("lint") + number("ll") / power_l + number("lw") / power_w + \
        number("lwl") / (power_l * power_w)
    power_l, power_w = long ** number("wln", 1.0), wide ** number("wwn", 1.0)
    delta_w = number("wint") + number("wl") / power_l + number("ww") / power_w + \
        number("wwl") / (power_l * power_w)
    leff = long - 2 * delta_l
    weff = wide - 2 * delta_w
    # binunit 1 counts the terms in um, any other value in m
    unit = 1e-6 if number("binunit", 1.0) == 1.0 else 1.0
    inverse_l, inverse_w = unit / leff, unit / weff
    values = []
    for name in ("u0", "vth0"):
        values.append(number(name) + number("l" + name) * inverse_l +
                      number("w" + name) * inverse_w +
                      number("p" + name) * inverse_l * inverse_w)
    return leff, weff, values[0], values[1]


def mos_bin(device, w_um, l_um, corner="tt", pdk_root=None, rule="ngspice"):
    """Return the BSIM4 bin ngspice takes for a device of w_um by l_um, with u0, toxe and Cox.

    The section .lib <corner> of sky130.lib.spice is followed with every file
    it includes: continuous/parameters_fet_<corner>.spice (sw_vth0_* and
    sw_u0_*), continuous/models_global.spice, continuous/models_fet.spice (the
    subckt, its M element and the bin cards such as nlowvt_model.N, which sit
    inside the subckt) and corners/<corner>.spice, whose corners/all.spice sets
    .option scale=1.0u. The subckt passes l and w in um; the scale turns them
    into metres before the bin is chosen.

    rule "ngspice" is what ngspice-45 took in a probe of this kit: both bounds
    count within 1 nm and the last card written wins, so a device on a bin
    boundary takes the bin below it (L = 0.5 um is in nlowvt_model.38,
    0.25 to 0.5 um). rule "half_open" is the documented lmin <= L < lmax.
    u0 (m^2/Vs), toxe (m), epsrox and vth0 (V) are the card values at the
    card's tnom (C). Most short bins also carry lu0, wu0, pu0 and lvth0 style
    terms, so u0_effective and vth0_effective add them at the BSIM4 Leff and
    Weff (lint, wint; binunit 2 counts in m); mu_cox uses u0_effective. The
    kit does not apply sw_u0_* (its mulu0 line is commented out); the corner
    moves the threshold through delvto on the M element, resolved at this
    W/L. Cox = epsrox * EPSILON_0 / toxe in F/m^2.
    """
    if rule not in ("ngspice", "half_open"):
        raise KitCardError(f"bin rule {rule!r}: not ngspice or half_open")
    kit_read = kit(corner, pdk_root)
    subckt = kit_read.subckt(device)
    scope = kit_read.local_scope(subckt, {"w": float(w_um), "l": float(l_um)})
    transistors = [name for name in subckt.elements if name.startswith("m")]
    if len(transistors) != 1:
        raise KitCardError(f"{subckt.path}:{subckt.line}: {device} has no single M element")
    words, pairs, text = element(subckt, transistors[0])
    base = words[-1].lower()
    length = scope.evaluate(pairs["l"], f"l of {transistors[0]}") * kit_read.scale
    width = scope.evaluate(pairs["w"], f"w of {transistors[0]}") * kit_read.scale

    cards = [card for name, card in subckt.models.items()
             if (match := BIN_NAME.match(name)) and match.group(1) == base]
    cards += [card for name, card in kit_read.models.items()
              if (match := BIN_NAME.match(name)) and match.group(1) == base]
    if not cards:
        raise KitCardError(f"{text.where()}: no bin cards {base}.N for {device}")
    chosen = None
    for card in reversed(cards):
        bounds = [scope.evaluate(card.params[key], f"{key} of {card.name}")
                  for key in ("lmin", "lmax", "wmin", "wmax")]
        if holds(length, bounds[0], bounds[1], rule) and holds(width, bounds[2], bounds[3], rule):
            chosen = card, bounds
            break
    if chosen is None:
        raise KitCardError(f"{text.where()}: no bin of {base} holds W = {w_um} um, L = {l_um} um "
                           f"({rule} rule)")
    card, bounds = chosen
    values = {}
    for key in ("u0", "toxe", "epsrox", "vth0"):
        if key not in card.params:
            raise KitCardError(f"{card.path}:{card.line}: {card.name} has no {key}")
        values[key] = scope.evaluate(card.params[key], f"{key} of {card.name}")
    delvto = optional(scope, pairs, "delvto", f"delvto of {transistors[0]}") or 0.0
    leff, weff, u0_effective, vth0_effective = binned(scope, card, length, width)
    if leff <= 0 or weff <= 0:
        raise KitCardError(f"{card.path}:{card.line}: {card.name} gives Leff {leff} m, Weff {weff} m")
    return MosBin(
        device=device, corner=corner, model=card.name, lmin=bounds[0], lmax=bounds[1],
        wmin=bounds[2], wmax=bounds[3], u0=values["u0"], toxe=values["toxe"],
        epsrox=values["epsrox"], vth0=values["vth0"],
        tnom=optional(scope, card.params, "tnom", f"tnom of {card.name}"),
        leff=leff, weff=weff, u0_effective=u0_effective, vth0_effective=vth0_effective,
        delvto=delvto,
        cox=values["epsrox"] * EPSILON_0 / values["toxe"], scale=kit_read.scale,
        source=f"{card.path}:{card.line}", files=kit_read.read_files())


def parameter(name, corner="tt", pdk_root=None):
    """Return one global .param of a corner, such as a mismatch coefficient."""
    return kit(corner, pdk_root).scope.value(name, f"parameter {name}")
