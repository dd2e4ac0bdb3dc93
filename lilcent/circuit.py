from dataclasses import dataclass, field

from .pattern import Pattern
from .spec import SpecError

PORTS = ("VDD", "VSS", "EN", "BL", "BLB", "Q", "QB")
LABELLED = ("hbl", "hblb", "x", "y", "tail", "ox", "oy")
QUAD = Pattern.parse("AB/BA", 1)


@dataclass(frozen=True)
class Device:
    name: str
    size: str
    d: str
    g: str
    s: str

    def nets(self):
        return (self.d, self.s)


@dataclass(frozen=True)
class Pair:
    name: str
    a: Device
    b: Device
    pattern: Pattern


@dataclass
class Finger:
    """One ng = 1 transistor of the layout and the schematic."""
    name: str
    device: str
    kind: str
    w: float
    l: float
    g: str
    left: str
    right: str
    position: int = 0
    dummy: bool = False
    d: str = ""
    s: str = ""

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass
class Segment:
    """Fingers on one diffusion row; a break between two fingers is a gap of one position."""
    name: str
    fingers: list
    pair: str = ""


@dataclass
class Band:
    name: str
    kind: str
    segments: list = field(default_factory=list)
    ring: bool = False


@dataclass
class Circuit:
    cell: str
    devices: dict
    pairs: list
    bands: list
    sizes: dict

    def fingers(self):
        for band in self.bands:
            for segment in band.segments:
                yield from segment.fingers


def _core(inputs):
    hold_a, hold_b = ("hbl", "hblb") if inputs == "isolated" else ("BL", "BLB")
    pairs = {
        "input": (Device("M1", "input", "x", hold_a, "tail"), Device("M2", "input", "y", hold_b, "tail")),
        "latch_n": (Device("M3", "latch_n", "ox", "oy", "x"), Device("M4", "latch_n", "oy", "ox", "y")),
        "latch_p": (Device("M5", "latch_p", "ox", "oy", "VDD"), Device("M6", "latch_p", "oy", "ox", "VDD")),
        "precharge_out": (Device("M8", "precharge_out", "ox", "pt", "VDD"),
                          Device("M9", "precharge_out", "oy", "pt", "VDD")),
        "precharge_xy": (Device("M10", "precharge_xy", "x", "pt", "VDD"),
                         Device("M11", "precharge_xy", "y", "pt", "VDD")),
        "inverter_n": (Device("M16", "inverter_n", "Q", "ox", "VSS"), Device("M17", "inverter_n", "QB", "oy", "VSS")),
        "inverter_p": (Device("M18", "inverter_p", "Q", "ox", "VDD"), Device("M19", "inverter_p", "QB", "oy", "VDD")),
    }
    if inputs == "isolated":
        pairs["switch"] = (Device("M12", "switch", "BL", "ps", "hbl"), Device("M13", "switch", "BLB", "ps", "hblb"))
        pairs["hold"] = (Device("M14", "hold", "VSS", "hbl", "VSS"), Device("M15", "hold", "VSS", "hblb", "VSS"))
    singles = {
        "tail": [Device("M7", "tail", "tail", "pt", "VSS")],
        "delay_n": [Device("M20", "delay_n", "enb", "EN", "VSS"), Device("M22", "delay_n", "ed", "enb", "VSS")],
        "delay_p": [Device("M21", "delay_p", "enb", "EN", "VDD"), Device("M23", "delay_p", "ed", "enb", "VDD")],
        "nand_n": [Device("M24", "nand_n", "nt", "EN", "nand_m"), Device("M25", "nand_n", "nand_m", "ed", "VSS")],
        "nand_p": [Device("M26", "nand_p", "nt", "EN", "VDD"), Device("M27", "nand_p", "nt", "ed", "VDD")],
        "tail_drive_n": [Device("M28", "tail_drive_n", "pt", "nt", "VSS")],
        "tail_drive_p": [Device("M29", "tail_drive_p", "pt", "nt", "VDD")],
        "nor_n": [Device("M30", "nor_n", "ns", "EN", "VSS"), Device("M31", "nor_n", "ns", "ed", "VSS")],
        "nor_p": [Device("M32", "nor_p", "nor_m", "EN", "VDD"), Device("M33", "nor_p", "ns", "ed", "nor_m")],
        "switch_drive_n": [Device("M34", "switch_drive_n", "ps", "ns", "VSS")],
        "switch_drive_p": [Device("M35", "switch_drive_p", "ps", "ns", "VDD")],
    }
    return pairs, singles


def _orient(device, left):
    """(left, right) diffusion nets of a finger of device whose left side is net left, or None."""
    if device.d == left:
        return device.d, device.s
    if device.s == left:
        return device.s, device.d
    return None


def strip(name, devices, sizes, dummies=0, pair=""):
    """Lay devices' fingers in order on one row, sharing a diffusion wherever the nets allow it."""
    best = None
    for start in (0, 1):
        fingers, breaks, position = [], 0, 0
        previous = None
        for index, device in enumerate(devices):
            size = sizes[device.size]
            if previous is None:
                left, right = (device.d, device.s) if start == 0 else (device.s, device.d)
            else:
                shared = _orient(device, previous.right)
                if shared and size.w == previous.w and size.l == previous.l:
                    left, right = shared
                    position += 1
                else:
                    # a break mirrors the finger before it, so drains face the same way on both sides
                    left, right = (device.s, device.d) if previous.left == _drain(previous, devices) else (device.d, device.s)
                    position += 2
                    breaks += 1
            count = sum(1 for f in fingers if f.device == device.name) + 1
            finger = Finger(f"{device.name}_{count}", device.name, size.type, size.w, size.l, device.g, left, right, position)
            fingers.append(finger)
            previous = finger
        key = (breaks, start)
        if best is None or key < best[0]:
            best = (key, fingers)
    fingers = best[1]
    if dummies:
        first, last = fingers[0], fingers[-1]
        rail = first.body
        left = [Finger("", "", first.kind, first.w, first.l, rail, rail, rail if k else first.left, -(dummies - k), True)
                for k in range(dummies)]
        right = [Finger("", "", last.kind, last.w, last.l, rail, last.right if k == 0 else rail, rail,
                        last.position + 1 + k, True) for k in range(dummies)]
        fingers = left + fingers + right
    return Segment(name, fingers, pair=pair)


def _drain(finger, devices):
    for device in devices:
        if device.name == finger.device:
            return device.d
    raise KeyError(finger.device)


def _pair_rows(name, a, b, pattern, sizes):
    rows = []
    for index, row in enumerate(pattern.rows):
        devices = [a if letter == "A" else b for letter in row]
        suffix = f"_{index + 1}" if len(pattern.rows) > 1 else ""
        rows.append(strip(f"{name}{suffix}", devices, sizes, pattern.dummies, pair=name))
    return rows


def build(spec):
    sizes = spec.sizes
    pairs, singles = _core(spec.inputs)
    needed = set(pairs) | set(singles)
    missing = sorted(needed - set(sizes))
    if missing:
        raise SpecError(f"{spec.sizes_path}: no size for {', '.join(missing)}")

    patterns = dict(spec.patterns)
    unknown = sorted(set(patterns) - set(pairs))
    if unknown:
        raise SpecError(f"{spec.path}: patterns for unknown pairs {', '.join(unknown)}")
    if "input" not in patterns:
        raise SpecError(f"{spec.path}: the input pair needs a pattern")
    devices, pair_list, rows = {}, [], {}
    for name, (a, b) in pairs.items():
        chosen = patterns.get(name, QUAD)
        size = sizes[name]
        if chosen.fingers != size.fingers:
            raise SpecError(f"{spec.path}: pattern '{name}' {chosen.text} places {chosen.fingers} fingers per device, "
                            f"but the sizes give {size.fingers}")
        devices[a.name], devices[b.name] = a, b
        pair_list.append(Pair(name, a, b, chosen))
        rows[name] = _pair_rows(name, a, b, chosen, sizes)
    for name, members in singles.items():
        for device in members:
            devices[device.name] = device

    def single(name):
        members = singles[name]
        fingers = [device for device in members for _ in range(sizes[name].fingers)]
        return strip(name, fingers, sizes)

    def quad(name, row):
        return rows[name][row] if len(rows[name]) > row else None

    first_row = [quad(name, 0) for name in ("inverter_n", "latch_n", "hold") if name in rows]
    second_row = [quad(name, 1) for name in ("inverter_n", "latch_n", "hold") if name in rows]
    p_first = [quad(name, 0) for name in ("inverter_p", "latch_p", "precharge_out", "precharge_xy", "switch") if name in rows]
    p_second = [quad(name, 1) for name in ("inverter_p", "latch_p", "precharge_out", "precharge_xy", "switch") if name in rows]
    bands = [
        Band("input", "nmos", rows["input"], ring=True),
        Band("n1", "nmos", [s for s in first_row if s] + [single("tail"), single("tail_drive_n"), single("switch_drive_n")]),
        Band("n2", "nmos", [s for s in second_row if s] + [single("delay_n"), single("nand_n"), single("nor_n")]),
        Band("p1", "pmos", [s for s in p_first if s] + [single("tail_drive_p"), single("switch_drive_p"), single("nor_p")]),
        Band("p2", "pmos", [s for s in p_second if s] + [single("delay_p"), single("nand_p")]),
    ]
    if len(rows["input"]) != 1:
        raise SpecError(f"{spec.path}: the input pair is placed on one strip; use a one-row pattern")
    # both ends of an ABBAABBA strip are x, so its dummies load x alone; a strip of two dummies
    # sharing one y diffusion carries the same junction and overlap on y
    strip_row = rows["input"][0]
    a, b = pairs["input"]
    active = [finger for finger in strip_row.fingers if not finger.dummy]
    ends = {active[0].left, active[-1].right}
    if ends == {a.d} or ends == {b.d}:
        other = b.d if ends == {a.d} else a.d
        size = sizes["input"]
        rail = active[0].body
        balance = [Finger("", "", size.type, size.w, size.l, rail, rail, other, 0, True),
                   Finger("", "", size.type, size.w, size.l, rail, other, rail, 1, True)]
        bands[0].segments.append(Segment("input_balance", balance))
    elif len(ends) != 2 and strip_row.fingers[0].dummy:
        raise SpecError(f"{spec.path}: the input pattern {patterns['input'].text} ends on the common net; "
                        "its drains are left unbalanced")

    counts = {}
    for band in bands:
        for segment in band.segments:
            dummy = 0
            for finger in segment.fingers:
                if finger.dummy:
                    dummy += 1
                    finger.name = finger.device = f"D{segment.name}_{dummy}"
                    finger.s = finger.body
                    finger.d = finger.right if finger.left == finger.body else finger.left
                else:
                    counts[finger.device] = counts.get(finger.device, 0) + 1
                    finger.name = f"{finger.device}_{counts[finger.device]}"
                    finger.d, finger.s = devices[finger.device].d, devices[finger.device].s
    return Circuit(spec.cell, devices, pair_list, bands, sizes)
