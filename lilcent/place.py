from dataclasses import dataclass, field

from .geometry import snap
from .strips import break_positions
from .spec import Size


class PlaceError(Exception):
    pass


@dataclass
class Placed:
    """One segment on its row; x() is the cell origin of a finger, measured from the block's axis."""
    row: int
    segment: object
    variant: object
    origin: float

    def x(self, finger):
        return snap(self.origin + finger.position * self.variant.pitch)

    def gate(self, finger):
        return snap(self.x(finger) + self.variant.gate_centre)

    def span(self):
        low, high = self.segment.span
        return snap(self.origin + low * self.variant.pitch), snap(self.origin + high * self.variant.pitch
                                                                    + self.variant.width)


@dataclass
class Pin:
    """A diffusion column or a gate group's contact; fingers name the fingers it serves."""
    net: str
    x: float
    kind: str
    row: int
    fingers: list = field(default_factory=list)
    placed: object = None


def _image_origin(origin, segment, variant):
    low, high = segment.span
    return snap(-(origin + (low + high) * variant.pitch) - variant.width)


def _break(segment):
    finger = segment.fingers[-1]
    return break_positions(Size("", finger.kind, finger.w, finger.l, 1))


def _row_centre(index, row, shapes, gap):
    placed = []
    if row.layout == "centre":
        centre, variant = row.segments[0], shapes[0]
        low, high = centre.span
        origin = snap(-(low + high) * variant.pitch / 2 - variant.width / 2)
        placed.append(Placed(index, centre, variant, origin))
        rest = list(zip(row.segments[1:], shapes[1:]))
    else:
        left, variant = row.segments[0], shapes[0]
        high = left.span[1]
        positions = max(_break(left), row.break_positions)
        origin = snap(-positions * variant.pitch / 2 - high * variant.pitch - variant.gate_centre)
        placed.append(Placed(index, left, variant, origin))
        placed.append(Placed(index, row.segments[1], shapes[1], _image_origin(origin, left, variant)))
        rest = list(zip(row.segments[2:], shapes[2:]))
    edge = min(item.span()[0] for item in placed)
    for (segment, variant), (image, image_variant) in zip(rest[::2], rest[1::2]):
        low, high = segment.span
        origin = snap(edge - gap - (high - low) * variant.pitch - variant.width - low * variant.pitch)
        placed.append(Placed(index, segment, variant, origin))
        placed.append(Placed(index, image, image_variant, _image_origin(origin, segment, variant)))
        edge = placed[-2].span()[0]
    return placed


def _row_free(index, row, shapes, gap):
    widths = [(s.span[1] - s.span[0]) * v.pitch + v.width for s, v in zip(row.segments, shapes)]
    edge = -(sum(widths) + gap * (len(widths) - 1)) / 2
    placed = []
    for segment, variant, width in zip(row.segments, shapes, widths):
        placed.append(Placed(index, segment, variant, snap(edge - segment.span[0] * variant.pitch)))
        edge += width + gap
    return placed


def arrange(rows, variant_of, gap):
    """x of every segment: centre and split rows about the axis with side pairs packed outwards, free rows
    packed and centred."""
    placed = []
    for index, row in enumerate(rows):
        shapes = [variant_of(segment) for segment in row.segments]
        if row.layout in ("centre", "split"):
            if len(row.segments) % 2 != (1 if row.layout == "centre" else 0):
                raise PlaceError(f"row {row.name}: side segments must come in pairs")
            placed += _row_centre(index, row, shapes, gap)
        elif row.layout == "free":
            placed += _row_free(index, row, shapes, gap)
        else:
            raise PlaceError(f"row {row.name}: unknown layout {row.layout}")
    return placed


def pins(placed):
    """Diffusion columns of every row, merged where fingers share them, and one contact per group of
    neighbouring fingers that share a gate net; dummies get no gate pin."""
    found, columns = [], {}
    for item in placed:
        for finger in item.segment.fingers:
            x = item.x(finger)
            for offset, net in zip(item.variant.columns, (finger.left, finger.right)):
                key = (item.row, snap(x + offset))
                if key in columns:
                    if columns[key].net != net:
                        raise PlaceError(f"{item.segment.name}: the diffusion at x = {key[1]} joins "
                                         f"{columns[key].net} and {net}")
                    columns[key].fingers.append(finger)
                    continue
                columns[key] = Pin(net, key[1], "diffusion", item.row, [finger], item)
        found += _gate_groups(item)
    return list(columns.values()) + found


def _gate_groups(item):
    groups = []
    for finger in sorted(item.segment.fingers, key=lambda f: f.position):
        if finger.dummy:
            continue
        last = groups[-1] if groups else None
        if last and last.net == finger.g and last.fingers[-1].position == finger.position - 1:
            last.fingers.append(finger)
        else:
            groups.append(Pin(finger.g, 0.0, "gate", item.row, [finger], item))
    for group in groups:
        xs = [item.gate(finger) for finger in group.fingers]
        group.x = snap((min(xs) + max(xs)) / 2)
    return groups


PAD = 0.325
BAR = 0.3
BAR_GAP = 0.33


def _gate_channel(rules):
    """Activ to activ where two rows contact their gates from both sides at two levels."""
    return snap(2 * PAD + max(rules.poly_pad + rules.poly_space, rules.pad_long + rules.m1_space))


def _bar_then_gates():
    """Diffusion side, a tap bar, then a row whose gates face the bar."""
    return snap(BAR_GAP + BAR + 0.18 + 0.145 + PAD)


GAPS = {
    ("switch", "hold"): "gates",
    ("hold", "tail"): "bar_then_gates",
    ("tail", "input_1"): "bus",
    ("input_1", "input_2"): "gates",
    ("input_2", "latch_n_1"): "level",
    ("latch_n_1", "latch_n_2"): "gates",
    ("latch_n_2", "precharge_xy"): "bar_then_gates",
    ("precharge_xy", "latch_p_1"): "supply",
    ("latch_p_1", "latch_p_2"): "gates",
    ("latch_p_2", "inverter_p"): "supply",
    ("inverter_p", "inverter_n"): "shared_gates",
    ("inverter_n", "generator_nmos"): "supply",
    ("generator_nmos", "generator_pmos"): "gates",
}


def above(rules):
    """Height of the extra Metal2 level over a row's diffusion side, from the activ edge."""
    return snap(rules.metal_space + rules.metal_width / 2)


def gap(kind, rules):
    """Activ to activ between two neighbouring rows, by what the space between them holds."""
    if kind == "gates":
        return _gate_channel(rules)
    if kind == "shared_gates":
        return snap(2 * PAD)
    if kind == "bar_then_gates":
        return _bar_then_gates()
    bus = snap(rules.via + 2 * rules.m1_via_side)
    spaced = {"bus": 2 * rules.m1_space + bus, "supply": 2 * rules.m1_space + BAR,
              "level": above(rules) + rules.pad_long / 2 + rules.m1_space}
    if kind in spaced:
        return snap(max(spaced[kind], 2 * 0.18 + rules.poly_space))
    raise PlaceError(f"no gap of kind {kind}")


@dataclass
class Level:
    """Where one row lies: its activ from bottom to top, with every segment on the side opposite its gates."""
    bottom: float
    top: float
    gates: str

    def origin_y(self, variant):
        return self.bottom if self.gates == "up" else snap(self.top - variant.height)

    def pad(self):
        return snap(self.top + PAD) if self.gates == "up" else snap(self.bottom - PAD)


EDGE = 0.35
TOP_EDGE = snap(0.3 + 0.18 + BAR + 0.24)


def stack(rows, placed, rules):
    """The activ extent of every row from the bitline edge up, and the height of the block."""
    levels, cursor = [], EDGE
    for index, row in enumerate(rows):
        height = max(item.variant.height for item in placed if item.row == index)
        if index:
            key = (rows[index - 1].name, row.name)
            if key not in GAPS:
                raise PlaceError(f"no gap is defined between rows {key[0]} and {key[1]}")
            cursor = snap(cursor + gap(GAPS[key], rules))
        levels.append(Level(cursor, snap(cursor + height), row.gates))
        cursor = snap(cursor + height)
    return levels, snap(cursor + TOP_EDGE)


def rail_y(lower, upper):
    """Height of the supply bar halfway between two levels."""
    return snap((lower.top + upper.bottom) / 2)


CRITICAL = ("input", "latch_n", "latch_p")


def drain_profile(pins, net):
    """How a drain net lies in the rows: the span of its diffusion columns in um, over every row, and
    the nets of the columns beside each of them in the same row, left and right."""
    own = [pin for pin in pins if pin.kind == "diffusion" and pin.net == net]
    if not own:
        raise PlaceError(f"no diffusion of {net} is placed")
    span = snap(max(pin.x for pin in own) - min(pin.x for pin in own))
    neighbours = []
    for pin in own:
        row = sorted((other for other in pins if other.kind == "diffusion" and other.row == pin.row),
                     key=lambda other: other.x)
        index = row.index(pin)
        left = row[index - 1].net if index > 0 else ""
        right = row[index + 1].net if index + 1 < len(row) else ""
        neighbours.append((left, right))
    return span, neighbours


def check_balanced(pins, pairs, swap):
    """The two devices of every critical pair must see the same wire and the same neighbours: their drains
    span the same width, and B's drains, read through the mirror with A and B exchanged, have the
    neighbours that A's have."""
    for pair in pairs:
        if pair.name not in CRITICAL:
            continue
        a_span, a_near = drain_profile(pins, pair.a.d)
        b_span, b_near = drain_profile(pins, pair.b.d)
        mirrored = sorted((swap.get(right, right), swap.get(left, left)) for left, right in b_near)
        if abs(a_span - b_span) > 1e-6 or sorted(a_near) != mirrored:
            raise PlaceError(f"the {pair.name} pair is not balanced: {pair.a.d} spans {a_span} um beside "
                             f"{sorted(a_near)}, {pair.b.d} {b_span} um beside {sorted(b_near)}")
