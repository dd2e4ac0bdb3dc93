import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from . import pattern

KITS = ("ihp-sg13g2",)
TOPOLOGIES = ("strongarm",)
INPUTS = ("isolated", "plain")
GRID_UM = 0.01
MIN_FINGER_UM = 0.15
MIN_LENGTH_UM = 0.13
LENGTH_GRID_UM = 0.005

PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
EXAMPLES = {"V": "1.2 V", "F": "64 fF"}
QUANTITY = re.compile(r"^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*([fpnum]?)([A-Za-z]+)\s*$")

# key: (unit, unit the tool works in, default); a default of None makes the key required
QUANTITIES = {
    "supply": ("V", 1.0, "1.2 V"),
    "bitline": ("F", 1e-15, None),
    "load": ("F", 1e-15, None),
}
CHOICES = {"kit": (KITS, KITS[0]), "topology": (TOPOLOGIES, TOPOLOGIES[0]), "inputs": (INPUTS, "isolated")}
KEYS = ("cell", "sizes", "patterns", *CHOICES, *QUANTITIES)
SIZE_KEYS = ("type", "w", "l", "fingers")
DEFAULT_DUMMIES = 1


class SpecError(Exception):
    pass


class Block(dict):
    """A YAML mapping that remembers the line of each key."""

    def __init__(self):
        super().__init__()
        self.lines = {}


class _Loader(yaml.SafeLoader):
    pass


def _mapping(loader, node):
    block = Block()
    yield block
    loader.flatten_mapping(node)
    for key_node, value_node in node.value:
        key = loader.construct_object(key_node, deep=True)
        line = key_node.start_mark.line + 1
        try:
            repeated = key in block
        except TypeError:
            raise yaml.constructor.ConstructorError(None, None, f"a key of type {type(key).__name__}",
                                                    key_node.start_mark) from None
        if repeated:
            raise yaml.constructor.ConstructorError(None, None, f"key '{key}' repeats the one at line "
                                                    f"{block.lines[key]}", key_node.start_mark)
        block[key] = loader.construct_object(value_node, deep=True)
        block.lines[key] = line


_Loader.add_constructor("tag:yaml.org,2002:map", _mapping)


@dataclass
class Size:
    name: str
    type: str
    w: float
    l: float
    fingers: int


@dataclass
class Spec:
    path: Path
    cell: str
    kit: str
    topology: str
    inputs: str
    supply_v: float
    bitline_ff: float
    load_ff: float
    sizes_path: Path
    sizes: dict
    patterns: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    size_lines: dict = field(default_factory=dict)

    def where(self, key):
        """Path and line of a key of the spec, for messages."""
        return _where(self.path, self.lines.get(key))

    def where_size(self, name):
        return _where(self.sizes_path, self.size_lines.get(name))


def _where(path, line):
    return f"{path}:{line}" if line else str(path)


def _read_yaml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such {what}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: cannot read the {what}: {error}") from None
    try:
        data = yaml.load(text, Loader=_Loader)
    except yaml.MarkedYAMLError as error:
        mark = error.problem_mark or error.context_mark
        where = _where(path, mark.line + 1 if mark else None)
        kind = "" if isinstance(error, yaml.constructor.ConstructorError) else "garbled YAML: "
        raise SpecError(f"{where}: {kind}{error.problem or error.context}") from None
    except yaml.YAMLError as error:
        raise SpecError(f"{path}: garbled YAML: {error}") from None
    if data is None:
        raise SpecError(f"{path}: the {what} is empty")
    if not isinstance(data, Block):
        raise SpecError(f"{path}:1: the {what} must be a mapping of keys, not a {type(data).__name__}")
    return data


def quantity(text, unit, scale, where):
    """A value with its unit, such as '64 fF', in units of scale."""
    if isinstance(text, bool) or isinstance(text, (int, float)):
        raise SpecError(f"{where}: {text!r} has no unit; write it with one, for example {text} "
                        f"{'f' if unit == 'F' else ''}{unit}")
    match = QUANTITY.match(text) if isinstance(text, str) else None
    if not match:
        raise SpecError(f"{where}: {text!r} is not a number with a unit, such as {EXAMPLES[unit]}")
    number, prefix, symbol = match.groups()
    if symbol != unit:
        raise SpecError(f"{where}: {text!r} is not in {unit}; write it as, for example, {EXAMPLES[unit]}")
    value = float(number) * PREFIXES[prefix] / scale
    if not math.isfinite(value):
        raise SpecError(f"{where}: {text!r} is out of range")
    if value <= 0:
        raise SpecError(f"{where}: {text!r} must be positive")
    return value


def _size(name, entry, where):
    if not isinstance(entry, Block):
        raise SpecError(f"{where}: size '{name}' must be a mapping of {', '.join(SIZE_KEYS)}")
    unknown = sorted(set(map(str, entry)) - set(SIZE_KEYS))
    if unknown:
        raise SpecError(f"{where}: size '{name}' has unknown keys {', '.join(unknown)}")
    missing = [key for key in SIZE_KEYS if key not in entry]
    if missing:
        raise SpecError(f"{where}: size '{name}' lacks {', '.join(missing)}")
    kind = entry["type"]
    if kind not in ("nmos", "pmos"):
        raise SpecError(f"{where}: size '{name}' has type {kind!r}; expected nmos or pmos")
    numbers = {}
    for key in ("w", "l"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SpecError(f"{where}: size '{name}' {key} must be a positive number of um, not {value!r}")
        numbers[key] = float(value)
    w, l = numbers["w"], numbers["l"]
    fingers = entry["fingers"]
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SpecError(f"{where}: size '{name}' needs a whole finger count of at least 1, not {fingers!r}")
    if w < MIN_FINGER_UM - 1e-9:
        raise SpecError(f"{where}: size '{name}' finger width {w:g} um is under {MIN_FINGER_UM} um")
    if abs(w / GRID_UM - round(w / GRID_UM)) > 1e-6:
        raise SpecError(f"{where}: size '{name}' finger width {w:g} um is not a multiple of 10 nm")
    if l < MIN_LENGTH_UM - 1e-9:
        raise SpecError(f"{where}: size '{name}' length {l:g} um is under {MIN_LENGTH_UM} um")
    if abs(l / LENGTH_GRID_UM - round(l / LENGTH_GRID_UM)) > 1e-6:
        raise SpecError(f"{where}: size '{name}' length {l:g} um is off the 5 nm grid")
    return Size(name, kind, round(w, 3), round(l, 3), fingers)


def _patterns(data, spec):
    patterns = data.get("patterns")
    if not isinstance(patterns, Block):
        raise SpecError(f"{spec.where('patterns')}: patterns must be a mapping of pair names, "
                        "such as input: {pattern: ABBAABBA, dummies: 1}")
    result = {}
    for name, entry in patterns.items():
        spec.lines[f"patterns.{name}"] = patterns.lines[name]
        where = _where(spec.path, patterns.lines[name])
        if not isinstance(entry, Block):
            raise SpecError(f"{where}: pattern '{name}' must be a mapping with 'pattern' and 'dummies'")
        unknown = sorted(set(map(str, entry)) - {"pattern", "dummies"})
        if unknown:
            raise SpecError(f"{where}: pattern '{name}' has unknown keys {', '.join(unknown)}")
        try:
            result[name] = pattern.Pattern.parse(entry.get("pattern"), entry.get("dummies", DEFAULT_DUMMIES))
        except pattern.PatternError as error:
            raise SpecError(f"{where}: pattern '{name}': {error}") from None
    return result


def load(path):
    """Read and check a use's spec and its sizes; raises SpecError before anything is written."""
    path = Path(path)
    data = _read_yaml(path, "spec")
    unknown = sorted(set(map(str, data)) - set(KEYS))
    if unknown:
        key = next(key for key in data if str(key) == unknown[0])
        raise SpecError(f"{_where(path, data.lines[key])}: unknown key '{unknown[0]}'; "
                        f"the spec knows {', '.join(KEYS)}")
    for key in ("cell", "sizes", "patterns", *(name for name, entry in QUANTITIES.items() if entry[2] is None)):
        if key not in data:
            raise SpecError(f"{path}: {key} is missing")

    def where(key):
        return _where(path, data.lines.get(key))

    cell = data["cell"]
    if not isinstance(cell, str) or not cell.isidentifier():
        raise SpecError(f"{where('cell')}: cell must be a plain identifier, not {cell!r}")
    chosen = {}
    for key, (choices, default) in CHOICES.items():
        value = data.get(key, default)
        if value not in choices:
            raise SpecError(f"{where(key)}: unknown {key} {value!r}; expected one of {', '.join(choices)}")
        chosen[key] = value
    values = {key: quantity(data.get(key, default), unit, scale, f"{where(key)}: {key}")
              for key, (unit, scale, default) in QUANTITIES.items()}
    sizes_name = data["sizes"]
    if not isinstance(sizes_name, str) or not sizes_name.strip():
        raise SpecError(f"{where('sizes')}: sizes must name a sizes file, not {sizes_name!r}")

    spec = Spec(path=path, cell=cell, kit=chosen["kit"], topology=chosen["topology"], inputs=chosen["inputs"],
                supply_v=values["supply"], bitline_ff=values["bitline"], load_ff=values["load"],
                sizes_path=path.parent / sizes_name, sizes={}, lines=dict(data.lines))
    spec.patterns = _patterns(data, spec)

    if not spec.sizes_path.is_file():
        raise SpecError(f"{where('sizes')}: sizes file {spec.sizes_path} not found")
    sizes = _read_yaml(spec.sizes_path, "sizes file")
    spec.size_lines = dict(sizes.lines)
    spec.sizes = {str(name): _size(name, entry, spec.where_size(name)) for name, entry in sizes.items()}
    return spec
