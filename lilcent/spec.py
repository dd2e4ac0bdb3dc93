import math
import os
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


class SpecError(Exception):
    pass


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

    @property
    def pdk_root(self):
        return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / self.kit


def _read_yaml(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such file")
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        mark = getattr(error, "problem_mark", None)
        where = f" at line {mark.line + 1}" if mark else ""
        raise SpecError(f"{path}: garbled YAML{where}") from None
    if not isinstance(data, dict):
        raise SpecError(f"{path}: expected a mapping at the top level")
    return data


def _number(data, key, path, positive=True):
    value = data.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: '{key}' must be a number, not {value!r}")
    if positive and value <= 0:
        raise SpecError(f"{path}: '{key}' must be positive")
    return float(value)


def _choice(data, key, choices, path):
    value = data.get(key)
    if value not in choices:
        raise SpecError(f"{path}: unknown {key} {value!r}; expected one of {', '.join(choices)}")
    return value


def _size(name, entry, path):
    if not isinstance(entry, dict):
        raise SpecError(f"{path}: size '{name}' must be a mapping")
    unknown = set(entry) - {"type", "w", "l", "fingers"}
    if unknown:
        raise SpecError(f"{path}: size '{name}' has unknown keys {sorted(unknown)}")
    kind = entry.get("type")
    if kind not in ("nmos", "pmos"):
        raise SpecError(f"{path}: size '{name}' has type {kind!r}; expected nmos or pmos")
    w = _number(entry, "w", f"{path}: size '{name}'")
    l = _number(entry, "l", f"{path}: size '{name}'")
    fingers = entry.get("fingers")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise SpecError(f"{path}: size '{name}' needs a whole finger count of at least 1")
    if w < MIN_FINGER_UM - 1e-9:
        raise SpecError(f"{path}: size '{name}' finger width {w} um is under {MIN_FINGER_UM} um")
    if abs(w / GRID_UM - round(w / GRID_UM)) > 1e-6:
        raise SpecError(f"{path}: size '{name}' finger width {w} um is not a multiple of 10 nm")
    if l < MIN_LENGTH_UM - 1e-9:
        raise SpecError(f"{path}: size '{name}' length {l} um is under {MIN_LENGTH_UM} um")
    if abs(l / 0.005 - round(l / 0.005)) > 1e-6:
        raise SpecError(f"{path}: size '{name}' length {l} um is off the 5 nm grid")
    return Size(name, kind, round(w, 3), round(l, 3), fingers)


def load(path):
    """Read and check a use's spec and its sizes; raises SpecError before anything is written."""
    path = Path(path)
    data = _read_yaml(path)
    known = {"cell", "kit", "topology", "inputs", "supply_v", "bitline_ff", "load_ff", "sizes", "patterns"}
    unknown = set(data) - known
    if unknown:
        raise SpecError(f"{path}: unknown keys {sorted(unknown)}")
    cell = data.get("cell")
    if not isinstance(cell, str) or not cell.isidentifier():
        raise SpecError(f"{path}: 'cell' must be a plain identifier")
    kit = data.get("kit")
    if kit not in KITS:
        raise SpecError(f"{path}: unknown kit {kit!r}; this tool supports {', '.join(KITS)}")
    spec = Spec(
        path=path,
        cell=cell,
        kit=kit,
        topology=_choice(data, "topology", TOPOLOGIES, path),
        inputs=_choice(data, "inputs", INPUTS, path),
        supply_v=_number(data, "supply_v", path),
        bitline_ff=_number(data, "bitline_ff", path),
        load_ff=_number(data, "load_ff", path),
        sizes_path=path.parent / str(data.get("sizes", "")),
        sizes={},
    )
    if not spec.pdk_root.is_dir():
        raise SpecError(f"{path}: kit {kit} not found under {spec.pdk_root.parent}")
    if not data.get("sizes") or not spec.sizes_path.is_file():
        raise SpecError(f"{path}: sizes file {spec.sizes_path} not found")
    sizes = _read_yaml(spec.sizes_path)
    spec.sizes = {name: _size(name, entry, spec.sizes_path) for name, entry in sizes.items()}

    patterns = data.get("patterns") or {}
    if not isinstance(patterns, dict):
        raise SpecError(f"{path}: 'patterns' must be a mapping")
    for name, entry in patterns.items():
        if not isinstance(entry, dict) or set(entry) - {"pattern", "dummies"}:
            raise SpecError(f"{path}: pattern '{name}' needs exactly 'pattern' and 'dummies'")
        try:
            spec.patterns[name] = pattern.Pattern.parse(entry.get("pattern"), entry.get("dummies"))
        except pattern.PatternError as error:
            raise SpecError(f"{path}: pattern '{name}': {error}") from None
    return spec
