import itertools
from dataclasses import dataclass, field

from .geometry import model_variant
from .spec import SpecError
from .strips import Finger, Segment, check_shared, mirrored, strip


@dataclass
class Row:
    """Strips side by side on one diffusion row, placed about the block's axis.

    A centre row has one segment on the axis, a split row a left half and its image with a break between
    them of at least break_positions positions; the side segments that follow come in pairs, each left one with its image. A free row is packed
    as it is. Gates are contacted on the side named by gates, up or down.
    """
    name: str
    kind: str
    region: str
    gates: str
    layout: str
    segments: list = field(default_factory=list)
    break_positions: int = 0


def _orient(finger, left, right):
    finger.left, finger.right = left, right
    return finger


def _finger(device, sizes, position, left, right):
    size = sizes[device.size]
    return Finger(device.name, device.name, size.type, size.w, size.l, device.g, left, right, position)


def _dummy(next_to, position, toward):
    """A dummy held off on its rail, sharing the diffusion toward its neighbour."""
    rail = next_to.body
    left, right = (rail, toward) if position < next_to.position else (toward, rail)
    return Finger("", "", next_to.kind, next_to.w, next_to.l, rail, left, right, position, True)


def pair(name, device, sizes, outer, pair_name=""):
    """Two fingers of one device sharing the inner diffusion, with outer at both ends."""
    inner = device.s if outer == device.d else device.d
    fingers = [_finger(device, sizes, 0, outer, inner), _finger(device, sizes, 1, inner, outer)]
    return Segment(name, fingers, pair=pair_name)


def single(name, device, sizes, inner_net, pair_name=""):
    """One finger whose right side is inner_net, for a left-side segment."""
    outer = device.s if inner_net == device.d else device.d
    return Segment(name, [_finger(device, sizes, 0, outer, inner_net)], pair=pair_name)


def half(name, device, sizes, outer_net, pair_name):
    """A dummy and one finger, the finger's outer_net side shared with the dummy, for a split row's left half."""
    inner = device.s if outer_net == device.d else device.d
    finger = _finger(device, sizes, 0, outer_net, inner)
    segment = Segment(name, [_dummy(finger, -1, outer_net), finger], pair=pair_name)
    check_shared(segment)
    return segment


def _split(name, kind, region, gates, left, swap, sides=()):
    segments = [left, mirrored(left, f"{left.name}_r", **swap)]
    for side in sides:
        segments += [side, mirrored(side, f"{side.name}_r", **swap)]
    return Row(name, kind, region, gates, "split", segments)


def _centre(name, kind, region, gates, centre, swap, sides=()):
    segments = [centre]
    for side in sides:
        segments += [side, mirrored(side, f"{side.name}_r", **swap)]
    return Row(name, kind, region, gates, "centre", segments)


def _exchanged(segment, name, swap):
    """The same segment in place with the two sides of every pair exchanged."""
    net, device = swap["net"], swap["device"]
    fingers = [Finger("", finger.device if finger.dummy else device(finger.device), finger.kind, finger.w,
                      finger.l, net(finger.g), net(finger.left), net(finger.right), finger.position, finger.dummy)
               for finger in segment.fingers]
    return Segment(name, fingers, segment.pair, segment.side)


def symmetric(segment, swap):
    """True when the segment maps onto itself under the mirror with the two sides of every pair exchanged."""
    image = mirrored(segment, "", **swap)
    key = [(f.device if not f.dummy else "", f.g, f.left, f.right, f.position) for f in segment.fingers]
    return key == [(f.device if not f.dummy else "", f.g, f.left, f.right, f.position) for f in image.fingers]


def _input_half(name, letters, devices, sizes, dummies):
    """The left half of one input row, its outer end on dummies held off on the rail."""
    body = strip(name, [devices[letter] for letter in letters], sizes)
    first = body.fingers[0]
    rail = first.body
    extra = [Finger("", "", first.kind, first.w, first.l, rail, rail, first.left if k == 1 else rail, -k, True)
             for k in range(dummies, 0, -1)]
    segment = Segment(name, extra + body.fingers, pair="input")
    check_shared(segment)
    return segment


def _input_rows(parts, pattern, where):
    a, b = parts["pairs"]["input"]
    devices = {"A": a, "B": b}
    if len(pattern.rows) != 2:
        raise SpecError(f"{where}: pattern 'input' {pattern.text}: the input pair is drawn as two rows, "
                        "each a half and its mirror image, such as BBAA/AABB")
    rows = []
    for index, text in enumerate(pattern.rows):
        exchanged = text[::-1].translate(str.maketrans("AB", "BA"))
        if len(text) % 2 or text != exchanged:
            raise SpecError(f"{where}: pattern 'input' row {text} is not its own mirror image with A and B "
                            f"exchanged, so it cannot be drawn as a half and its image")
        left = _input_half(f"input_{index + 1}", text[:len(text) // 2], devices, parts["sizes"], pattern.dummies)
        rows.append(_split(f"input_{index + 1}", "nmos", "ring", "up" if index == 0 else "down", left,
                           parts["swap"]))
    return rows


def _hold_rows(parts):
    devices, sizes, swap = parts["devices"], parts["sizes"], parts["swap"]
    switch = pair("switch", devices["M12"], sizes, "hbl", "switch")
    hold = strip("hold", [devices[name] for name in ("M14", "M14", "M15", "M15")], sizes, pair="hold")
    return [_split("switch", "pmos", "bitline_well", "up", switch, swap),
            _centre("hold", "nmos", "open", "down", hold, swap)]


def _tail(device, sizes):
    """The tail's fingers side by side with the tail diffusion at both ends and between every other pair,
    so that the group's one gate contact sits over a tail diffusion and every VSS diffusion is free to
    reach the ring below."""
    count = sizes[device.size].fingers
    fingers = []
    for position in range(count):
        outer = position % 2 == 0
        left, right = (device.d, device.s) if outer else (device.s, device.d)
        fingers.append(_finger(device, sizes, position, left, right))
    segment = Segment("tail", fingers)
    check_shared(segment)
    return segment


def _latch_n_rows(parts):
    devices, sizes, swap = parts["devices"], parts["sizes"], parts["swap"]
    tail = _tail(devices["M7"], sizes)
    first = half("latch_n_1", devices["M3"], sizes, "ox", "latch_n")
    second = half("latch_n_2", devices["M4"], sizes, "y", "latch_n")
    return [_centre("tail", "nmos", "ring", "down", tail, swap),
            _split("latch_n_1", "nmos", "ring", "up", first, swap),
            _split("latch_n_2", "nmos", "ring", "down", second, swap)]


def _latch_p_rows(parts):
    """The PMOS quad in the NMOS quad's form: the lower row has each output's drain outer and VDD inner,
    the upper row VDD outer and the drains inner, so that each half routes in Metal1 without a crossing.
    The output precharge devices sit at the rows' ends."""
    devices, sizes, swap = parts["devices"], parts["sizes"], parts["swap"]
    precharge_xy = strip("precharge_xy", [devices[name] for name in ("M11", "M11", "M10", "M10")], sizes,
                         pair="precharge_xy")
    first = half("latch_p_1", devices["M5"], sizes, "ox", "latch_p")
    second = half("latch_p_2", devices["M6"], sizes, "VDD", "latch_p")
    out = single("precharge_out_1", devices["M8"], sizes, "ox", "precharge_out")
    rows = [_centre("precharge_xy", "pmos", "well", "down", precharge_xy, swap),
            _split("latch_p_1", "pmos", "well", "up", first, swap, [out]),
            _split("latch_p_2", "pmos", "well", "down", second, swap, [_exchanged(out, "precharge_out_2", swap)])]
    return rows + _inverter_rows(devices, sizes, swap)


def _inverter_rows(devices, sizes, swap):
    """Each inverter row is a half and its image with ox and oy exchanged, so the latch outputs see the
    same load and the same neighbours. The PMOS half is ABB from the outside in (A on ox) and its image
    AAB from the axis out, three fingers a device, so both devices' fingers centre on the axis; a half of
    two fingers of one device and its image would put the PMOS centroids three positions apart, more than
    the gradient bound of the non-critical pairs allows. The NMOS half is AB under the PMOS row's outer
    two positions, so its gates lie on the PMOS gates of their nets and the NMOS centroids lie one
    position apart."""
    inverter_p = strip("inverter_p", [devices[name] for name in ("M18", "M19", "M19")], sizes, pair="inverter_p")
    inverter_n = strip("inverter_n", [devices[name] for name in ("M16", "M17")], sizes, pair="inverter_n")
    n_row = _split("inverter_n", "nmos", "top", "down", inverter_n, swap)
    n_row.break_positions = 2 * (len(inverter_p.fingers) - len(inverter_n.fingers)) + 2
    return [_split("inverter_p", "pmos", "well", "up", inverter_p, swap), n_row]


GENERATOR = {"nmos": ((("M20", "M30", "M31", "M22"), ("M20", "M31", "M30", "M22")), (("M24", "M25"),), (("M28",),),
                      (("M34",),)),
             "pmos": ((("M21", "M27", "M26", "M32", "M33"), ("M21", "M26", "M27", "M32", "M33")), (("M23",),),
                      (("M29", "M29", "M35"),))}
GENERATOR_GAP = 0.21


def _span(row, gap):
    """Gate and diffusion x of every net in a row of segments packed side by side and centred."""
    shapes = [model_variant("", segment.fingers[0].w, segment.fingers[0].l) for segment in row]
    widths = [(segment.span[1] - segment.span[0]) * shape.pitch + shape.width for segment, shape in zip(row, shapes)]
    edge = -(sum(widths) + gap * (len(widths) - 1)) / 2
    found = {}
    for segment, shape, width in zip(row, shapes, widths):
        for finger in segment.fingers:
            x = edge + (finger.position - segment.span[0]) * shape.pitch
            for net, at in ((finger.g, x + shape.gate_centre), (finger.left, x + shape.columns[0]),
                            (finger.right, x + shape.columns[1])):
                found.setdefault(net, []).append(at)
        edge += width + gap
    return found


def _arrangements(kind, devices, sizes):
    """Every order of the generator's segments of one row, each segment as listed or reversed."""
    options = []
    for choice in GENERATOR[kind]:
        built = []
        for order in choice:
            for names in (order, order[::-1]):
                segment = strip(f"generator_{kind}", [devices[name] for name in names], sizes)
                built.append(segment)
        options.append(built)
    for permutation in itertools.permutations(range(len(options))):
        for picked in itertools.product(*(options[k] for k in permutation)):
            yield picked


def _cost(nmos, pmos):
    spans = {}
    for row in (nmos, pmos):
        for net, xs in _span(row, GENERATOR_GAP).items():
            spans.setdefault(net, []).extend(xs)
    return sum(max(xs) - min(xs) for net, xs in spans.items() if net not in ("VDD", "VSS"))


def _generator_rows(parts):
    """The phase generator's two rows, their segments in the order and orientation that keep its nets
    shortest, so that they route over the two rows."""
    devices, sizes = parts["devices"], parts["sizes"]
    nmos_options = list(_arrangements("nmos", devices, sizes))
    pmos_options = list(_arrangements("pmos", devices, sizes))
    best = min(((_cost(n, p), k, j) for k, n in enumerate(nmos_options) for j, p in enumerate(pmos_options)))
    rows = []
    for kind, region, gates, picked in (("nmos", "top", "up", nmos_options[best[1]]),
                                        ("pmos", "generator_well", "down", pmos_options[best[2]])):
        segments = [Segment(f"generator_{kind}_{k}", segment.fingers, segment.pair)
                    for k, segment in enumerate(picked)]
        rows.append(Row(f"generator_{kind}", kind, region, gates, "free", segments))
    return rows


def rows(parts, patterns, spec):
    """Every row of the block from the bitline edge to the output edge."""
    where = spec.where("patterns.input")
    if parts["sizes"]["tail"].fingers % 2:
        raise SpecError(f"{spec.where_size('tail')}: tail needs an even finger count, so that its row is its own "
                        "image")
    return (_hold_rows(parts) + _latch_n_rows(parts)[:1] + _input_rows(parts, patterns["input"], where)
            + _latch_n_rows(parts)[1:] + _latch_p_rows(parts) + _generator_rows(parts))
