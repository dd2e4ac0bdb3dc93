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
    side: str = "left"


@dataclass
class Band:
    """A row of segments.

    A mirror band is mirror symmetric about the block's axis with the two sides of every
    matched pair exchanged, and is routed as its left half and that half's mirror image.
    A symmetric band is placed the same way with the nets kept, and is routed whole. A
    straps band holds no devices, only the straps that join the halves of a pair's nets.
    """
    name: str
    kind: str
    segments: list = field(default_factory=list)
    ring: bool = False
    layout: str = "symmetric"


@dataclass
class Circuit:
    cell: str
    devices: dict
    pairs: list
    bands: list
    sizes: dict

    @property
    def matched(self):
        """Net pairs that a matched pair's two devices see at the same terminal, A side first."""
        found = []
        for pair in self.pairs:
            for terminal in ("d", "g", "s"):
                a, b = getattr(pair.a, terminal), getattr(pair.b, terminal)
                if a != b and (a, b) not in found and (b, a) not in found:
                    found.append((a, b))
        return found

    @property
    def swap(self):
        """Each net of a matched pair mapped to its partner."""
        return {net: partner for a, b in self.matched for net, partner in ((a, b), (b, a))}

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


def build(spec):
    if spec.inputs != "isolated":
        raise SpecError(f"{spec.where('inputs')}: inputs: only isolated inputs are laid out so far")
    sizes = spec.sizes
    pairs, singles = _core(spec.inputs)
    needed = set(pairs) | set(singles)
    missing = sorted(needed - set(sizes))
    if missing:
        raise SpecError(f"{spec.sizes_path}: no size for {', '.join(missing)}")
    extra = sorted(set(sizes) - needed)
    if extra:
        raise SpecError(f"{spec.where_size(extra[0])}: {extra[0]}: no device of the {spec.topology} "
                        f"takes this size")

    patterns = dict(spec.patterns)
    unknown = sorted(set(patterns) - set(pairs))
    if unknown:
        raise SpecError(f"{spec.where('patterns.' + unknown[0])}: patterns: no matched pair is named {unknown[0]}; "
                        f"the pairs are {', '.join(pairs)}")
    if "input" not in patterns:
        raise SpecError(f"{spec.where('patterns')}: patterns: the input pair needs a pattern")
    devices, pair_list = {}, []
    for name, (a, b) in pairs.items():
        chosen = patterns.get(name, QUAD)
        size = sizes[name]
        if chosen.fingers != size.fingers:
            raise SpecError(f"{spec.where('patterns.' + name)}: pattern '{name}' {chosen.text} places "
                            f"{chosen.fingers} fingers per device, but the sizes give {size.fingers}")
        devices[a.name], devices[b.name] = a, b
        pair_list.append(Pair(name, a, b, chosen))
    for name, members in singles.items():
        for device in members:
            devices[device.name] = device

    swap_devices = {}
    for pair in pair_list:
        swap_devices[pair.a.name], swap_devices[pair.b.name] = pair.b.name, pair.a.name
    swap_nets = Circuit(spec.cell, devices, pair_list, [], sizes).swap

    def exchanged(segment, name):
        """The same segment with the two sides of every pair exchanged, in place."""
        fingers = [Finger("", f.device if f.dummy else swap_devices.get(f.device, f.device), f.kind, f.w, f.l,
                          swap_nets.get(f.g, f.g), swap_nets.get(f.left, f.left), swap_nets.get(f.right, f.right),
                          f.position, f.dummy) for f in segment.fingers]
        return Segment(name, fingers, segment.pair, segment.side)

    def mirrored(segment, name, swap):
        """The segment's mirror image beyond the axis, with or without the exchange."""
        net = (lambda n: swap_nets.get(n, n)) if swap else (lambda n: n)
        device = (lambda d: swap_devices.get(d, d)) if swap else (lambda d: d)
        low = min(f.position for f in segment.fingers)
        high = max(f.position for f in segment.fingers)
        fingers = [Finger("", f.device if f.dummy else device(f.device), f.kind, f.w, f.l, net(f.g),
                          net(f.right), net(f.left), low + high - f.position, f.dummy)
                   for f in reversed(segment.fingers)]
        return Segment(name, fingers, segment.pair, "right")

    def half(name, members, pair=""):
        return strip(name, [devices[member] for member in members], sizes, QUAD.dummies, pair=pair)

    def centre(name, members, pair):
        segment = strip(name, [devices[member] for member in members], sizes, QUAD.dummies, pair=pair)
        segment.side = "centre"
        return segment

    def generator(name, kind, groups):
        """Half of each gate on each side of the axis, so the phases load both sides alike."""
        left = []
        for group in groups:
            count = sizes[group].fingers
            if count % 2:
                raise SpecError(f"{spec.where_size(group)}: {group} needs an even finger count, half on each side")
            members = [device for device in singles[group] for _ in range(count // 2)]
            left.append(strip(group, members, sizes))
        right = [mirrored(segment, f"{segment.name}_r", False) for segment in left]
        return Band(name, kind, left + right, layout="mirror")

    def mirror_band(name, kind, centre_segment, left):
        right = [mirrored(segment, f"{segment.name}_r", True) for segment in left]
        return Band(name, kind, [centre_segment] + left + right, layout="mirror")

    for name in pairs:
        if name != "input" and patterns.get(name, QUAD).rows != QUAD.rows:
            raise SpecError(f"{spec.where('patterns.' + name)}: pair '{name}' is placed as a mirrored quad, "
                            "so its pattern must be AB/BA")
    for name in pairs:
        if name != "input" and sizes[name].fingers != 2:
            raise SpecError(f"{spec.where_size(name)}: {name} needs two fingers per device, as every pair "
                            "but the input pair does")

    # nmos: latch pair across the axis, inverter and hold halves beside it
    n_first = mirror_band("n1", "nmos", centre("latch_n_1", ["M3", "M4"], "latch_n"),
                          [half("inverter_n_1", ["M16"], "inverter_n"), half("hold_1", ["M14"], "hold")])
    n_second_left = [exchanged(segment, segment.name.replace("_1", "_2"))
                     for segment in n_first.segments if segment.side == "left"]
    n_second = mirror_band("n2", "nmos", centre("latch_n_2", ["M4", "M3"], "latch_n"), n_second_left)

    # pmos: input switches across the axis, latch with inverter and both precharge pairs beside them
    p_left = [half("latch_p_1", ["M5", "M18"], "latch_p"), half("precharge_1", ["M8", "M10"], "precharge_out")]
    p_first = mirror_band("p1", "pmos", centre("switch_1", ["M12", "M13"], "switch"), p_left)
    p_second = mirror_band("p2", "pmos", centre("switch_2", ["M13", "M12"], "switch"),
                           [exchanged(segment, segment.name.replace("_1", "_2")) for segment in p_left])

    # input strip centred on the axis, with one half of the tail on each side of it
    if len(patterns["input"].rows) != 1:
        raise SpecError(f"{spec.where('patterns.input')}: pattern 'input': the input pair is placed on one strip; "
                        "use a one-row pattern")
    if sizes["tail"].fingers % 2:
        raise SpecError(f"{spec.where_size('tail')}: tail needs an even finger count, half on each side of the strip")
    a, b = pairs["input"]
    strip_row = strip("input", [a if letter == "A" else b for letter in patterns["input"].rows[0]], sizes,
                      patterns["input"].dummies, pair="input")
    strip_row.side = "centre"
    tail_right = strip("tail_r", [devices["M7"]] * (sizes["tail"].fingers // 2), sizes)
    tail_right.side = "right"
    tail_left = mirrored(tail_right, "tail", False)
    tail_left.side = "left"
    bands = [Band("input", "nmos", [strip_row, tail_left, tail_right], ring=True, layout="symmetric")]

    # both ends of an ABBAABBA strip are x, so its dummies load x alone; a strip of two dummies
    # sharing one y diffusion, centred below it, carries the same junction and overlap on y
    active = [finger for finger in strip_row.fingers if not finger.dummy]
    ends = {active[0].left, active[-1].right}
    if ends == {a.d} or ends == {b.d}:
        other = b.d if ends == {a.d} else a.d
        size = sizes["input"]
        rail = active[0].body
        balance = [Finger("", "", size.type, size.w, size.l, rail, rail, other, 0, True),
                   Finger("", "", size.type, size.w, size.l, rail, other, rail, 1, True)]
        bands.insert(0, Band("balance", "nmos", [Segment("input_balance", balance, side="centre")],
                             ring=True, layout="symmetric"))
    diffusions, overlaps = [], []
    for band in bands:
        for segment in band.segments:
            diffusions += [segment.fingers[0].left] + [finger.right for finger in segment.fingers]
            overlaps += [finger.right if finger.left == finger.g else finger.left
                         for finger in segment.fingers if finger.dummy]
    if diffusions.count(a.d) != diffusions.count(b.d) or overlaps.count(a.d) != overlaps.count(b.d):
        raise SpecError(f"{spec.where('patterns.input')}: pattern 'input' {patterns['input'].text} leaves {a.d} and {b.d} "
                        "with unequal diffusions or dummy loads")

    # the latch core sits in one stack, and the phase generator above it, so the latch nodes stay short
    bands += [n_first, n_second, Band("straps", "nmos", layout="straps"), p_first, p_second,
              generator("pgen", "pmos", ("switch_drive_p", "tail_drive_p", "nor_p", "nand_p", "delay_p")),
              generator("ngen", "nmos", ("switch_drive_n", "tail_drive_n", "nor_n", "nand_n", "delay_n"))]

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
