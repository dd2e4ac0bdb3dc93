"""Whether the kit's lv MOS models shift a device with its diffusion ends (PSP stress and well proximity)."""
import argparse
import hashlib
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .environment import SetupError, kit_root
from .spec import KITS

LIBRARY = "libs.tech/ngspice/models/cornerMOSlv.lib"
SUBCIRCUITS = ("sg13_lv_nmos", "sg13_lv_pmos")
OUTPUT = "doc/offset/stress.md"
COMMAND = "python -m lilcent.stress"

LENGTH = "length of diffusion"
WELL = "well proximity"

# PSP 103.6 model parameters: name, effect, and whether it decides.
# saref, sbref, scref and lodetao default to non-zero values and act only through the others,
# so they are listed but never decide.
PARAMETERS = (
    ("saref", LENGTH, False),
    ("sbref", LENGTH, False),
    ("wlod", LENGTH, True),
    ("kuo", LENGTH, True),
    ("kvsat", LENGTH, True),
    ("tkuo", LENGTH, True),
    ("lkuo", LENGTH, True),
    ("wkuo", LENGTH, True),
    ("pkuo", LENGTH, True),
    ("llodkuo", LENGTH, True),
    ("wlodkuo", LENGTH, True),
    ("kvtho", LENGTH, True),
    ("lkvtho", LENGTH, True),
    ("wkvtho", LENGTH, True),
    ("pkvtho", LENGTH, True),
    ("llodvth", LENGTH, True),
    ("wlodvth", LENGTH, True),
    ("stetao", LENGTH, True),
    ("lodetao", LENGTH, False),
    ("scref", WELL, False),
    ("web", WELL, True),
    ("wec", WELL, True),
    ("kvthoweo", WELL, True),
    ("kvthowel", WELL, True),
    ("kvthowew", WELL, True),
    ("kvthowelw", WELL, True),
    ("kuoweo", WELL, True),
    ("kuowel", WELL, True),
    ("kuowew", WELL, True),
    ("kuowelw", WELL, True),
)

# PSP instance parameters that carry the layout distances
DISTANCES = {LENGTH: ("sa", "sb", "sd"), WELL: ("sc", "sca", "scb", "scc")}

TOKEN = re.compile(r"\s*(?:('[^']*')|(\{[^}]*\})|(=)|([^\s='{}]+))")
NAME = re.compile(r"[A-Za-z_][\w.]*")
SCALES = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FUNCTIONS = {
    "min": min, "max": max, "abs": abs, "sqrt": math.sqrt, "exp": math.exp, "log": math.log, "ln": math.log,
    "pow": math.pow, "floor": math.floor, "ceil": math.ceil, "int": math.trunc,
}


class StressError(Exception):
    pass


@dataclass(frozen=True)
class Line:
    where: str
    text: str


@dataclass
class Card:
    name: str
    kind: str
    values: dict
    line: Line


@dataclass(frozen=True)
class Instance:
    model: str
    names: tuple
    line: Line


class Scope:
    def __init__(self, name, parent=None, header=None, line=None):
        self.name = name
        self.parent = parent
        self.header = header or {}
        self.line = line
        self.params = {}
        self.cards = {}
        self.subcircuits = {}
        self.instances = []


@dataclass(frozen=True)
class Row:
    """One model parameter and its value in every (section, card)."""
    name: str
    effect: str
    decides: bool
    values: dict


@dataclass(frozen=True)
class Verdict:
    length_of_diffusion: bool
    well_proximity: bool
    sentence: str
    well_sentence: str
    rows: tuple
    cards: dict
    passed: dict
    sections: tuple
    files: tuple
    library: str

    @property
    def modelled(self):
        """True when the models shift a device with its layout through either effect."""
        return self.length_of_diffusion or self.well_proximity


def words(items, last="and"):
    items = list(items)
    if len(items) < 2:
        return "".join(items)
    return f"{', '.join(items[:-1])} {last} {items[-1]}"


def tokens(line):
    found = []
    position = 0
    text = line.text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise StressError(f"{line.where}: cannot parse '{text[position:position + 40].strip()}'")
        found.append(match.group(match.lastindex))
        position = match.end()
    return found


def assignments(line, found, start):
    pairs = []
    for index in range(start, len(found), 3):
        group = found[index:index + 3]
        if len(group) < 3 or group[1] != "=" or group[2] == "=" or not NAME.fullmatch(group[0]):
            raise StressError(f"{line.where}: cannot parse '{' '.join(group)}' as name = value")
        value = group[2][1:-1].strip() if group[2][0] in "'{" else group[2]
        if not value:
            raise StressError(f"{line.where}: {group[0]} has an empty value")
        pairs.append((group[0].lower(), value))
    return pairs


def split(line, found):
    """The positional words of an element or directive and the index where its name = value pairs start."""
    for index in range(len(found) - 1):
        if found[index + 1] == "=":
            return found[:index], index
    return found, len(found)


class Expression:
    """A SPICE parameter expression, evaluated with names looked up through a callback."""

    LEXEME = re.compile(r"\s*(?:(\d+\.?\d*(?:[eE][-+]?\d+)?|\.\d+(?:[eE][-+]?\d+)?)([A-Za-z]*)"
                        r"|([A-Za-z_][\w.]*)|(\*\*|==|!=|<=|>=|&&|\|\||[-+*/^%()<>?:,!]))")

    def __init__(self, text, lookup, where):
        self.text = text
        self.lookup = lookup
        self.where = where
        self.items = []
        position = 0
        while position < len(text):
            if text[position:].strip() == "":
                break
            match = self.LEXEME.match(text, position)
            if not match:
                self.fail(f"cannot read '{text[position:].strip()[:30]}'")
            if match[1] is not None:
                self.items.append(("number", self.number(match[1], match[2])))
            elif match[3] is not None:
                self.items.append(("name", match[3].lower()))
            else:
                self.items.append(("symbol", match[4]))
            position = match.end()
        self.index = 0

    def fail(self, what):
        raise StressError(f"{self.where}: '{self.text}' {what}")

    def number(self, digits, suffix):
        suffix = suffix.lower()
        if not suffix:
            return float(digits)
        if suffix.startswith("meg"):
            return float(digits) * 1e6
        if suffix.startswith("mil"):
            return float(digits) * 25.4e-6
        if suffix[0] in SCALES:
            return float(digits) * SCALES[suffix[0]]
        self.fail(f"has a number with the unknown scale '{suffix}'")

    def value(self):
        if not self.items:
            self.fail("is empty")
        result = self.ternary()
        if self.index != len(self.items):
            self.fail(f"has '{self.items[self.index][1]}' where the expression should end")
        if not math.isfinite(result):
            self.fail(f"evaluates to {result}")
        return result

    def peek(self):
        return self.items[self.index] if self.index < len(self.items) else (None, None)

    def take(self, *symbols):
        kind, item = self.peek()
        if kind == "symbol" and item in symbols:
            self.index += 1
            return item
        return None

    def expect(self, symbol):
        if not self.take(symbol):
            self.fail(f"lacks '{symbol}'")

    def ternary(self):
        condition = self.either()
        if self.take("?"):
            chosen = self.ternary()
            self.expect(":")
            other = self.ternary()
            return chosen if condition else other
        return condition

    def either(self):
        result = self.both()
        while self.take("||"):
            right = self.both()
            result = float(bool(result) or bool(right))
        return result

    def both(self):
        result = self.compare()
        while self.take("&&"):
            right = self.compare()
            result = float(bool(result) and bool(right))
        return result

    def compare(self):
        result = self.sum()
        operators = {"==": lambda a, b: a == b, "!=": lambda a, b: a != b, "<=": lambda a, b: a <= b,
                     ">=": lambda a, b: a >= b, "<": lambda a, b: a < b, ">": lambda a, b: a > b}
        while (symbol := self.take(*operators)):
            result = float(operators[symbol](result, self.sum()))
        return result

    def sum(self):
        result = self.product()
        while (symbol := self.take("+", "-")):
            right = self.product()
            result = result + right if symbol == "+" else result - right
        return result

    def product(self):
        result = self.unary()
        while (symbol := self.take("*", "/", "%")):
            right = self.unary()
            if symbol == "*":
                result *= right
            elif right == 0:
                self.fail("divides by zero")
            else:
                result = result / right if symbol == "/" else math.fmod(result, right)
        return result

    def unary(self):
        if (symbol := self.take("-", "+", "!")):
            operand = self.unary()
            return {"-": -operand, "+": operand, "!": float(not operand)}[symbol]
        return self.power()

    def power(self):
        base = self.atom()
        if self.take("^", "**"):
            exponent = self.unary()
            try:
                return math.pow(base, exponent)
            except (ValueError, OverflowError):
                self.fail(f"cannot raise {base} to {exponent}")
        return base

    def atom(self):
        kind, item = self.peek()
        if kind is None:
            self.fail("ends too early")
        self.index += 1
        if kind == "number":
            return item
        if kind == "name":
            if self.take("("):
                arguments = [] if self.take(")") else self.arguments()
                if item not in FUNCTIONS:
                    self.fail(f"calls {item}(), which has no fixed value")
                try:
                    return float(FUNCTIONS[item](*arguments))
                except (TypeError, ValueError, OverflowError):
                    self.fail(f"cannot evaluate {item}() of {arguments}")
            return self.lookup(item)
        if item == "(":
            result = self.ternary()
            self.expect(")")
            return result
        self.fail(f"has '{item}' where a value should be")

    def arguments(self):
        found = [self.ternary()]
        while self.take(","):
            found.append(self.ternary())
        self.expect(")")
        return found


class Reader:
    """Reads a corner library and the files it includes, each file once, keeping their digests."""

    def __init__(self, root):
        self.root = Path(root)
        self.cache = {}
        self.digests = {}

    def name(self, path):
        return Path(os.path.relpath(path, self.root)).as_posix()

    def lines(self, path, origin=None):
        path = Path(os.path.normpath(path))
        if path in self.cache:
            return self.cache[path]
        if not path.is_file():
            source = f" (included from {origin.where})" if origin else ""
            raise StressError(f"{self.name(path)}: no such file{source}")
        data = path.read_bytes()
        self.digests[path] = hashlib.sha256(data).hexdigest()
        try:
            text = data.decode()
        except UnicodeDecodeError:
            text = data.decode("latin-1")
        found = []
        for number, raw in enumerate(text.splitlines(), 1):
            stripped = raw.strip()
            if not stripped or stripped.startswith("*"):
                continue
            if stripped.startswith("+"):
                if not found:
                    raise StressError(f"{self.name(path)}:{number}: a continuation line with nothing to continue")
                found[-1] = Line(found[-1].where, f"{found[-1].text} {stripped[1:]}")
            else:
                found.append(Line(f"{self.name(path)}:{number}", stripped))
        self.cache[path] = found
        return found

    def sections(self, path, origin=None):
        """The .LIB sections of a library, each as its name and its lines."""
        sections = {}
        current = None
        for line in self.lines(path, origin):
            head = line.text.split()
            directive = head[0].lower()
            if directive == ".lib" and len(head) == 2:
                if current is not None:
                    raise StressError(f"{line.where}: section {head[1]} starts inside section {current[0]}")
                if head[1].lower() in sections:
                    raise StressError(f"{line.where}: section {head[1]} is defined twice")
                current = (head[1], [])
            elif directive == ".endl":
                if current is None:
                    raise StressError(f"{line.where}: .endl outside a section")
                sections[current[0].lower()] = current
                current = None
            elif current is not None:
                current[1].append(line)
        if current is not None:
            raise StressError(f"{self.name(path)}: section {current[0]} has no .endl")
        return sections

    def fill(self, scope, lines, path, depth=0):
        """Adds the parameters, cards, subcircuits and instances of lines to scope, following includes."""
        stack = [scope]
        branches = 0
        for line in lines:
            found = tokens(line)
            directive = found[0].lower()
            inner = stack[-1]
            if directive == ".param":
                for key, value in assignments(line, found, 1):
                    inner.params.setdefault(key, []).append((value, line, inner))
            elif directive in (".include", ".inc"):
                if len(found) != 2:
                    raise StressError(f"{line.where}: cannot parse the include '{line.text}'")
                self.include(inner, path.parent / found[1].strip("'\""), line, depth)
            elif directive == ".lib":
                if len(found) != 3:
                    raise StressError(f"{line.where}: cannot parse '{line.text}' as .lib FILE SECTION")
                target = path.parent / found[1].strip("'\"")
                sections = self.sections(target, line)
                if found[2].lower() not in sections:
                    raise StressError(f"{line.where}: {self.name(target)} has no section {found[2]}")
                self.fill(inner, sections[found[2].lower()][1], target, depth + 1)
            elif directive == ".model":
                self.card(inner, line, found)
            elif directive == ".subckt":
                positional, start = split(line, found)
                if len(positional) < 2:
                    raise StressError(f"{line.where}: a subcircuit without a name")
                pairs = assignments(line, found, start)
                child = Scope(positional[1].lower(), inner, dict(pairs), line)
                inner.subcircuits.setdefault(child.name, []).append(child)
                stack.append(child)
            elif directive == ".ends":
                if len(stack) == 1:
                    raise StressError(f"{line.where}: .ends outside a subcircuit")
                stack.pop()
            elif directive == ".if":
                branches += 1
            elif directive in (".elseif", ".else"):
                if not branches:
                    raise StressError(f"{line.where}: {directive} outside an .if")
            elif directive == ".endif":
                if not branches:
                    raise StressError(f"{line.where}: .endif without an .if")
                branches -= 1
            elif directive.startswith("."):
                raise StressError(f"{line.where}: unknown directive {found[0]}")
            elif inner.line is None:
                raise StressError(f"{line.where}: an element line outside a subcircuit")
            elif directive[0] in "nm":
                positional, start = split(line, found)
                if len(positional) < 2:
                    raise StressError(f"{line.where}: cannot find the model of '{line.text[:60]}'")
                names = tuple(key for key, _ in assignments(line, found, start))
                inner.instances.append(Instance(positional[-1].lower(), names, line))
        if len(stack) != 1:
            raise StressError(f"{stack[-1].line.where}: subcircuit {stack[-1].name} has no .ends")
        if branches:
            raise StressError(f"{self.name(path)}: an .if has no .endif")

    def include(self, scope, target, origin, depth):
        if depth > 20:
            raise StressError(f"{origin.where}: includes nest more than 20 deep")
        self.fill(scope, self.lines(target, origin), Path(os.path.normpath(target)), depth + 1)

    def card(self, scope, line, found):
        positional, start = split(line, found)
        if len(positional) != 3:
            raise StressError(f"{line.where}: cannot parse '{' '.join(positional)[:60]}' as .model NAME TYPE")
        values = {}
        for key, value in assignments(line, found, start):
            values.setdefault(key, []).append(value)
        name = positional[1].lower()
        scope.cards.setdefault(name, []).append(Card(name, positional[2], values, line))


def lookup(scope, name, where, seen=()):
    """The number a name stands for where a card is defined: its .param, never an instance parameter."""
    while scope is not None:
        if name in scope.params:
            definitions = scope.params[name]
            texts = {value for value, _, _ in definitions}
            if len(texts) > 1:
                places = words(line.where for _, line, _ in definitions)
                raise StressError(f"{where}: {name} is defined differently at {places}")
            value, line, home = definitions[0]
            if name in seen:
                raise StressError(f"{line.where}: {name} is defined through itself")
            return Expression(value, lambda other: lookup(home, other, line.where, seen + (name,)),
                              line.where).value()
        if name in scope.header:
            raise StressError(f"{where}: depends on the instance parameter {name} of {scope.name}, "
                              f"so it has no single value")
        scope = scope.parent
    raise StressError(f"{where}: {name} is not defined")


def find(table, name, scope, what, origin):
    while scope is not None:
        if name in getattr(scope, table):
            found = getattr(scope, table)[name]
            if len(found) > 1:
                raise StressError(f"{origin}: {what} {name} is defined {len(found)} times, "
                                  f"at {words(item.line.where for item in found)}")
            return found[0], scope
        scope = scope.parent
    return None, None


def read_card(card, scope):
    values = {}
    for name, _, _ in PARAMETERS:
        given = card.values.get(name)
        if not given:
            raise StressError(f"{card.line.where}: card {card.name} has no {name}")
        if len(set(given)) > 1:
            raise StressError(f"{card.line.where}: card {card.name} gives {name} {len(given)} times "
                              f"({words(given)})")
        where = f"{card.line.where}: {card.name} {name}"
        values[name] = Expression(given[0], lambda other: lookup(scope, other, where), where).value()
    return values


def read_section(reader, path, title, lines):
    """The stress values of every card the lv subcircuits use, the cards of each and the distances each passes."""
    top = Scope(f"section {title}")
    reader.fill(top, lines, path)
    values = {}
    uses = {}
    passed = {}
    for subcircuit in SUBCIRCUITS:
        found, _ = find("subcircuits", subcircuit, top, "subcircuit", f"{reader.name(path)} section {title}")
        if found is None:
            raise StressError(f"{reader.name(path)}: section {title} defines no subcircuit {subcircuit}")
        if not found.instances:
            raise StressError(f"{found.line.where}: subcircuit {subcircuit} holds no N or M instance")
        uses[subcircuit] = []
        names = set()
        for instance in found.instances:
            card, home = find("cards", instance.model, found, "card", instance.line.where)
            if card is None:
                raise StressError(f"{instance.line.where}: {subcircuit} uses the model {instance.model}, "
                                  f"which section {title} does not define")
            if "psp" not in card.kind.lower():
                raise StressError(f"{card.line.where}: card {card.name} is a {card.kind} model, not PSP, "
                                  f"so its stress parameters are not known")
            if card.name not in values:
                values[card.name] = read_card(card, home)
            if card.name not in uses[subcircuit]:
                uses[subcircuit].append(card.name)
            names.update(name for name in instance.names if name in DISTANCES[LENGTH] + DISTANCES[WELL])
        passed[subcircuit] = tuple(sorted(names))
    return values, uses, passed


def verdict(root=None, library=LIBRARY, kit=KITS[0]):
    """Reads the lv cards in every section of the corner library and decides whether stress is modelled.

    root is the kit's folder (PDK_ROOT/kit when None) and library the corner library relative to it.
    """
    if kit not in KITS:
        raise StressError(f"unknown kit '{kit}'; the model cards are read for {words(KITS, 'or')} only")
    root = Path(kit_root(kit) if root is None else root)
    reader = Reader(root)
    path = root / library
    sections = reader.sections(path)
    if not sections:
        raise StressError(f"{reader.name(path)}: holds no .LIB section")

    table = {name: {} for name, _, _ in PARAMETERS}
    cards = {subcircuit: [] for subcircuit in SUBCIRCUITS}
    passed = {}
    titles = []
    for title, lines in sections.values():
        titles.append(title)
        values, uses, distances = read_section(reader, path, title, lines)
        for subcircuit in SUBCIRCUITS:
            cards[subcircuit] += [card for card in uses[subcircuit] if card not in cards[subcircuit]]
            passed[(title, subcircuit)] = distances[subcircuit]
        for card, numbers in values.items():
            for name, number in numbers.items():
                table[name][(title, card)] = number
    for subcircuit in SUBCIRCUITS:
        for card in cards[subcircuit]:
            missing = [title for title in titles if (title, card) not in table[PARAMETERS[0][0]]]
            if missing:
                raise StressError(f"{reader.name(path)}: {subcircuit} uses {card} in some sections but not in "
                                  f"section {words(missing)}, so the table cannot compare them")

    rows = tuple(Row(name, effect, decides, table[name]) for name, effect, decides in PARAMETERS)
    length, length_reasons = reasons(rows, passed, LENGTH, titles)
    well, well_reasons = reasons(rows, passed, WELL, titles)
    listed = [card for subcircuit in SUBCIRCUITS for card in cards[subcircuit]]
    if length:
        sentence = f"Length-of-diffusion effects are modelled: {words(length_reasons)}."
    else:
        sentence = (f"Length-of-diffusion effects are not modelled: the stress terms of {words(listed)} "
                    f"are all zero, and neither {SUBCIRCUITS[0]} nor {SUBCIRCUITS[1]} passes "
                    f"{words(DISTANCES[LENGTH], 'or')} to its PSP instance.")
    if well:
        well_sentence = f"Well-proximity effects are modelled: {words(well_reasons)}."
    else:
        well_sentence = (f"Well-proximity effects are not modelled{'' if length else ' either'}: the "
                         f"well-proximity terms of the same cards are all zero, and neither subcircuit passes "
                         f"{words(DISTANCES[WELL], 'or')}.")
    files = tuple((reader.name(item), digest) for item, digest in reader.digests.items())
    return Verdict(length, well, sentence, well_sentence, rows,
                   {subcircuit: tuple(names) for subcircuit, names in cards.items()}, passed, tuple(titles), files,
                   reader.name(path))


def reasons(rows, passed, effect, titles):
    """The findings that make an effect modelled, each naming the sections it holds in unless it holds in all."""
    def sections(found):
        return "" if len(found) == len(titles) else f" in section {words(found)}"

    found = []
    for row in rows:
        if row.effect != effect or not row.decides:
            continue
        cells = {}
        for (title, card), value in row.values.items():
            if value != 0:
                cells.setdefault((card, value), []).append(title)
        for (card, value), where in cells.items():
            found.append(f"{row.name} is {value:g} in {card}{sections(where)}")
    instances = {}
    for (title, subcircuit), distances in passed.items():
        named = tuple(name for name in distances if name in DISTANCES[effect])
        if named:
            instances.setdefault((subcircuit, named), []).append(title)
    for (subcircuit, named), where in instances.items():
        found.append(f"{subcircuit} passes {words(named)} to its PSP instance{sections(where)}")
    return bool(found), found


def columns(verdict):
    """The value columns: one per card when no card differs between sections, else one per card and section."""
    cards = [card for subcircuit in SUBCIRCUITS for card in verdict.cards[subcircuit]]
    uniform = all(len({row.values[(title, card)] for title in verdict.sections}) == 1
                  for row in verdict.rows for card in cards)
    if uniform:
        return [(card, [(verdict.sections[0], card)]) for card in cards], uniform
    return [(f"{card} ({title})", [(title, card)]) for card in cards for title in verdict.sections], uniform


def render(verdict):
    lines = ["# Length-of-diffusion effects in the lv MOS models", ""]
    lines.append(f"Written by `{COMMAND}` from these files of the {KITS[0]} kit, named from the kit's root.")
    lines += ["", "| File | sha256 |", "|---|---|"]
    lines += [f"| {name} | {digest[:12]} |" for name, digest in verdict.files]
    lines += ["", verdict.sentence, "", verdict.well_sentence, ""]

    lines.append("The PSP model shifts a device's threshold (kvtho), mobility (kuo) and DIBL (stetao) with the "
                 "distances sa and sb from its gate to the ends of its diffusion. It applies them only when the "
                 "instance is given sa and sb above zero, and sd as well when it has more than one finger. Well "
                 "proximity works the same way through sc, sca, scb and scc and the kvthowe and kuowe terms. An "
                 "effect is reported as modelled when a card carries a non-zero term for it or when a subcircuit "
                 "passes its distances, even though PSP needs both, so that a kit that adds either half changes "
                 "the report.")
    lines += ["", "## Subcircuits", "", "| Subcircuit | PSP cards | Distances passed |", "|---|---|---|"]
    for subcircuit in SUBCIRCUITS:
        given = sorted({name for (_, other), names in verdict.passed.items() if other == subcircuit
                        for name in names})
        lines.append(f"| {subcircuit} | {', '.join(verdict.cards[subcircuit])} | {', '.join(given) or 'none'} |")

    heads, uniform = columns(verdict)
    lines += ["", "## Parameters", ""]
    if uniform:
        lines.append(f"Every card has the same values in all {len(verdict.sections)} sections of "
                     f"{verdict.library} ({', '.join(verdict.sections)}).")
    else:
        lines.append(f"The cards differ between the sections of {verdict.library}, so each section has its own "
                     f"column.")
    lines.append("A parameter decides when its PSP default is zero, and every such parameter must be zero for its "
                 "effect to be absent. The reference distances saref, sbref and scref and the exponent lodetao "
                 "default to non-zero values and act only through the others, so they do not decide.")
    for effect in (LENGTH, WELL):
        lines += ["", f"### {effect.capitalize()}", "",
                  "| Parameter | Decides | " + " | ".join(head for head, _ in heads) + " |",
                  "|---|---|" + "---|" * len(heads)]
        for row in verdict.rows:
            if row.effect == effect:
                cells = " | ".join(f"{row.values[keys[0]]:g}" for _, keys in heads)
                lines.append(f"| {row.name} | {'yes' if row.decides else 'no'} | {cells} |")
    return "\n".join(lines) + "\n"


def arguments(argv):
    parser = argparse.ArgumentParser(prog=COMMAND, description="Reports whether the kit's lv MOS models "
                                     "carry length-of-diffusion and well-proximity effects.")
    parser.add_argument("--kit", default=KITS[0], help=f"kit under PDK_ROOT (default {KITS[0]})")
    parser.add_argument("--library", default=LIBRARY, help=f"corner library, relative to the kit (default {LIBRARY})")
    parser.add_argument("--output", default=OUTPUT, help=f"report to write (default {OUTPUT})")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        found = verdict(library=options.library, kit=options.kit)
        text = render(found)
        output = Path(options.output)
        output.parent.mkdir(parents=True, exist_ok=True)
        output.write_text(text)
    except (StressError, SetupError, OSError) as error:
        print(f"stress: {error}".replace("\n", " "), file=sys.stderr)
        return 1
    print(found.sentence)
    print(found.well_sentence)
    return 0


if __name__ == "__main__":
    sys.exit(main())
