import itertools
from dataclasses import dataclass, field

from .spec import SpecError
from .strips import Finger, Segment, mirrored, strip

GAP = 0.3


@dataclass
class Row:
    """Strips side by side on one diffusion row, placed about the block's axis.

    A mirror row is its left half and that half's image with the two sides of every matched pair
    exchanged. A symmetric row maps onto itself with its nets kept. A free row is placed as it is.
    The region is ring (inside the p+ guard ring), well (in the NWell) or open.
    """
    name: str
    kind: str
    layout: str
    region: str
    segments: list = field(default_factory=list)


def _centre(name, members, devices, sizes, dummies=0, pair=""):
    return strip(name, [devices[member] for member in members], sizes, dummies, pair=pair)


def _half(name, members, devices, sizes, dummies=0, pair=""):
    segment = _centre(name, members, devices, sizes, dummies, pair)
    segment.side = "left"
    return segment


def _fewest_breaks(name, members, devices, sizes):
    """The order of members that needs the fewest diffusion breaks."""
    best = None
    for order in itertools.permutations(members):
        segment = strip(name, [devices[member] for member in order], sizes)
        width = segment.span[1] - segment.span[0]
        if best is None or width < best[0]:
            best = (width, segment)
    return best[1]


def _mirror_row(name, kind, region, centre, left, swap):
    right = [mirrored(segment, f"{segment.name}_r", **swap) for segment in left]
    return Row(name, kind, "mirror", region, ([centre] if centre else []) + left + right)


def _exchanged(segment, name, swap):
    """The same segment in place with the two sides of every pair exchanged."""
    net, device = swap["net"], swap["device"]
    fingers = [Finger("", finger.device if finger.dummy else device(finger.device), finger.kind, finger.w,
                      finger.l, net(finger.g), net(finger.left), net(finger.right), finger.position, finger.dummy)
               for finger in segment.fingers]
    return Segment(name, fingers, segment.pair, segment.side)


def _balance(strip_row, a, b, size):
    """Both ends of an ABBAABBA strip are one drain, so its dummies load that drain alone; a strip of two
    dummies sharing one diffusion of the other drain carries the same junction and overlap."""
    active = [finger for finger in strip_row.fingers if not finger.dummy]
    ends = {active[0].left, active[-1].right}
    if ends != {a.d} and ends != {b.d}:
        return None
    other = b.d if ends == {a.d} else a.d
    rail = active[0].body
    fingers = [Finger("", "", size.type, size.w, size.l, rail, rail, other, 0, True),
               Finger("", "", size.type, size.w, size.l, rail, other, rail, 1, True)]
    return Segment("input_balance", fingers)


def _check_input_balance(rows, a, b, where):
    diffusions, overlaps = [], []
    for row in rows:
        for segment in row.segments:
            if not segment.name.startswith("input"):
                continue
            diffusions += [segment.fingers[0].left] + [finger.right for finger in segment.fingers]
            overlaps += [finger.right if finger.left == finger.g else finger.left
                         for finger in segment.fingers if finger.dummy]
    if diffusions.count(a.d) != diffusions.count(b.d) or overlaps.count(a.d) != overlaps.count(b.d):
        raise SpecError(f"{where}: the input pattern leaves {a.d} and {b.d} with unequal diffusions or dummy loads")


def _nmos_rows(parts, patterns, spec):
    devices, sizes, swap = parts["devices"], parts["sizes"], parts["swap"]
    a, b = parts["pairs"]["input"]
    pattern = patterns["input"]
    if len(pattern.rows) != 1:
        raise SpecError(f"{spec.where('patterns.input')}: pattern 'input': the input pair is placed on one strip; "
                        "use a one-row pattern")
    if sizes["tail"].fingers % 2:
        raise SpecError(f"{spec.where_size('tail')}: tail needs an even finger count, half on each side")
    inputs = strip("input", [a if letter == "A" else b for letter in pattern.rows[0]], sizes,
                   pattern.dummies, pair="input")
    tail_left = _half("tail", ["M7"] * (sizes["tail"].fingers // 2), devices, sizes)
    tail_row = Row("tail", "nmos", "symmetric", "ring",
                   [tail_left, mirrored(tail_left, "tail_r")])
    balance = _balance(inputs, a, b, sizes["input"])
    if balance:
        tail_row.segments.insert(0, balance)
    hold_a, hold_b = parts["pairs"]["hold"]
    hold = _centre("hold", [hold_a.name, hold_b.name, hold_b.name, hold_a.name], devices, sizes, pair="hold")
    rows = [Row("hold", "nmos", "symmetric", "ring", [hold]), tail_row,
            Row("input", "nmos", "symmetric", "ring", [inputs])]
    _check_input_balance(rows, a, b, spec.where("patterns.input"))

    latch = _centre("latch_n_1", ["M3", "M4"], devices, sizes, 1, "latch_n")
    inverter = _half("inverter_n_1", ["M16"], devices, sizes, pair="inverter_n")
    first = _mirror_row("latch_n_1", "nmos", "ring", latch, [inverter], swap)
    second = _mirror_row("latch_n_2", "nmos", "ring", _centre("latch_n_2", ["M4", "M3"], devices, sizes, 1, "latch_n"),
                         [_exchanged(inverter, "inverter_n_2", swap)], swap)
    return rows + [first, second]


def _pmos_rows(parts):
    devices, sizes, swap = parts["devices"], parts["sizes"], parts["swap"]
    latch = _centre("latch_p_1", ["M18", "M5", "M6", "M19"], devices, sizes, 1, "latch_p")
    precharge = _half("precharge_1", ["M10", "M8"], devices, sizes, pair="precharge_out")
    first = _mirror_row("latch_p_1", "pmos", "well", latch, [precharge], swap)
    second_latch = _exchanged(latch, "latch_p_2", swap)
    second = _mirror_row("latch_p_2", "pmos", "well", second_latch, [_exchanged(precharge, "precharge_2", swap)], swap)
    switch = _centre("switch", ["M12", "M13", "M13", "M12"], devices, sizes, pair="switch")
    return [Row("switch", "pmos", "symmetric", "well", [switch]), first, second]


def _generator_rows(parts):
    devices, sizes = parts["devices"], parts["sizes"]
    rows = []
    for kind, region in (("pmos", "well"), ("nmos", "open")):
        groups = {}
        for name, members in parts["singles"].items():
            if name == "tail" or sizes[name].type != kind:
                continue
            size = sizes[name]
            groups.setdefault((size.w, size.l), []).extend(
                device.name for device in members for _ in range(size.fingers))
        segments = [_fewest_breaks(f"gen_{kind}_{k}", members, devices, sizes)
                    for k, (_, members) in enumerate(sorted(groups.items()))]
        rows.append(Row(f"gen_{kind}", kind, "free", region, segments))
    return rows


def rows(parts, patterns, spec):
    """Every row of the block from bottom to top: the guard-ring rows, the well rows, then the generator's
    nmos row above the well; the ports leave at the top edge, next to the switches and the generator."""
    return _nmos_rows(parts, patterns, spec) + _pmos_rows(parts) + _generator_rows(parts)
