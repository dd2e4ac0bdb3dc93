import math
from dataclasses import dataclass, field

from .floorplan import GAP

LEVEL = 0.42
COLUMN = 0.42
VIA_REACH = 0.145
GATE_FIRST = 0.38
DIFFUSION_FIRST = 0.15
RAILS = ("VSS", "VDD")
QUIET = ("hbl", "hblb", "BL", "BLB")
PRIORITY = ("x", "y", "ox", "oy", "hbl", "hblb", "BL", "BLB", "tail", "pt", "ps", "Q", "QB")
PORT_EDGES = {"BL": "top", "BLB": "top", "EN": "top", "Q": "top", "QB": "top"}


class RouteError(Exception):
    pass


def snap(value, grid=0.005):
    return round(round(value / grid) * grid, 4)


@dataclass
class Variant:
    """Geometry of one ng = 1 device cell, with the activ's lower left corner at the origin."""
    name: str
    activ: tuple
    gate: tuple
    columns: tuple
    metal: tuple

    @property
    def pitch(self):
        return snap(self.columns[1] - self.columns[0])

    @property
    def width(self):
        return snap(self.activ[2] - self.activ[0])

    @property
    def height(self):
        return snap(self.activ[3] - self.activ[1])


def model_variant(name, w, l):
    """The kit PCell's geometry for an ng = 1 device, as drawn for a finger width of w and length l in um;
    a finger narrower than 0.3 um is drawn on a 0.3 um activ with wider contact columns."""
    narrow = w < 0.3
    side = 0.37 if narrow else 0.34
    height = 0.3 if narrow else w
    poly = 0.155 if narrow else 0.18
    width = snap(2 * side + l)
    return Variant(name, (0.0, 0.0, width, height), (side, -poly, snap(side + l), snap(height + poly)),
                   (0.15, snap(width - 0.15)), (0.02, 0.28) if narrow else (0.0, height))


@dataclass
class Pin:
    net: str
    x: float
    kind: str
    row: int


@dataclass
class Tie:
    """A dummy's gate tied in Metal1 to the rail diffusion at its strip's end."""
    row: int
    column: float
    gate: float
    net: str


@dataclass
class Track:
    net: str
    zone: tuple
    x0: float
    x1: float
    pins: list
    columns: list
    level: int = 0
    y: float = 0.0
    side: str = ""


@dataclass
class Placed:
    row: int
    segment: object
    variant: Variant
    origin: float

    def x(self, finger):
        return snap(self.origin + finger.position * self.variant.pitch)


@dataclass
class Routing:
    placed: list
    pins: list
    ties: list
    columns: dict
    tracks: list = field(default_factory=list)
    tops: list = field(default_factory=list)
    separators: dict = field(default_factory=dict)
    sides: dict = field(default_factory=dict)
    height: float = 0.0
    half_width: float = 0.0
    spans: dict = field(default_factory=dict)


def arrange(rows, variant_of):
    """x of every segment: a row's centre segments side by side on the axis, its left segments packed
    outwards from them, and its right segments as their images."""
    placed = []
    for index, row in enumerate(rows):
        centre = [segment for segment in row.segments if segment.side == "centre"]
        left = [segment for segment in row.segments if segment.side == "left"]
        right = [segment for segment in row.segments if segment.side == "right"]
        if len(left) != len(right):
            raise RouteError(f"row {row.name} has {len(left)} left and {len(right)} right segments")
        shapes = {id(s): variant_of(s) for s in row.segments}
        widths = {id(s): (s.span[1] - s.span[0]) * shapes[id(s)].pitch + shapes[id(s)].width
                  for s in row.segments}
        total = sum(widths[id(s)] for s in centre) + GAP * max(0, len(centre) - 1)
        edge = -total / 2
        for segment in centre:
            placed.append(Placed(index, segment, shapes[id(segment)],
                                 snap(edge - segment.span[0] * shapes[id(segment)].pitch)))
            edge += widths[id(segment)] + GAP
        edge = -total / 2 - (GAP if centre else GAP / 2)
        for segment, image in zip(left, right):
            shape = shapes[id(segment)]
            origin = snap(edge - widths[id(segment)] - segment.span[0] * shape.pitch)
            placed.append(Placed(index, segment, shape, origin))
            placed.append(Placed(index, image, shape,
                                 snap(-(origin + (segment.span[0] + segment.span[1]) * shape.pitch) - shape.width)))
            edge -= widths[id(segment)] + GAP
    return placed


def collect_pins(placed):
    """Diffusion columns and gate contacts of every finger, and the ties of the dummies."""
    pins, ties, seen = [], [], {}
    for item in placed:
        fingers = item.segment.fingers
        active = [finger.position for finger in fingers if not finger.dummy]
        for finger in fingers:
            x = item.x(finger)
            for column, net in zip(item.variant.columns, (finger.left, finger.right)):
                key = (item.row, snap(x + column))
                if key in seen and seen[key] != net:
                    raise RouteError(f"{item.segment.name}: the diffusion at x = {key[1]} joins {seen[key]} and {net}")
                if key not in seen:
                    seen[key] = net
                    pins.append(Pin(net, key[1], "diffusion", item.row))
            gate = snap(x + (item.variant.gate[0] + item.variant.gate[2]) / 2)
            if not finger.dummy:
                pins.append(Pin(finger.g, gate, "gate", item.row))
                continue
            outward = not active or finger.position < min(active)
            column = item.variant.columns[0] if outward else item.variant.columns[1]
            if (finger.left if outward else finger.right) != finger.g:
                column = item.variant.columns[1] if outward else item.variant.columns[0]
            ties.append(Tie(item.row, snap(x + column), gate, finger.g))
    return pins, ties


def _zone(pin):
    return (pin.row, "g" if pin.kind == "gate" else "d")


def column_nets(pins, direct):
    """Nets that run between zones, or to a port at an edge, and so need Metal3."""
    zones = {}
    for pin in pins:
        if pin.net in RAILS:
            continue
        if pin.kind == "diffusion" and (pin.row, pin.net) in direct:
            continue
        zones.setdefault(pin.net, set()).add(_zone(pin))
    return {net: found for net, found in zones.items() if len(found) > 1 or net in PORT_EDGES}


def assign_columns(pins, rows, swap, direct):
    """Metal3 x for each net: a matched net left of the axis and its partner at the image, a net that maps
    onto itself at both images, EN on the axis, and a net of a free row wherever it is shortest."""
    needed = column_nets(pins, direct)
    last = len(rows)
    spans = {}
    for net, zones in needed.items():
        low = min(row for row, _ in zones)
        high = max(row for row, _ in zones)
        edge = PORT_EDGES.get(net)
        spans[net] = (-1 if edge == "bottom" else low, last if edge == "top" else high)
    by_zone = {}
    for pin in pins:
        by_zone.setdefault((pin.net, _zone(pin)), []).append(pin.x)
    taken, columns = {}, {}

    def free(net, mirrored, x, span):
        if abs(x) < 1e-6 and (net in swap or mirrored):
            return False
        distance = 2 * COLUMN if net in QUIET else COLUMN
        return all(span[1] < low or high < span[0] or abs(snap(x) - other) >= distance - 1e-6
                   for other, ranges in taken.items() for low, high in ranges)

    def cost(net, x):
        total = 0.0
        for (name, _), xs in by_zone.items():
            if name == net:
                near = [p for p in xs if (p <= 0) == (x <= 0)] or xs
                total += max(0.0, min(near) - x, x - max(near))
        return total

    order = sorted(needed, key=lambda net: (PRIORITY.index(net) if net in PRIORITY else len(PRIORITY), net))
    limit = max(abs(pin.x) for pin in pins) + COLUMN
    coarse = [snap(COLUMN * k) for k in range(0, int(limit / COLUMN) + 8)]
    for net in order:
        if net in columns:
            continue
        partner = swap.get(net)
        grid = sorted({snap(abs(pin.x)) for pin in pins if pin.net in (net, partner)} | set(coarse))
        span = spans[net]
        mirrored = any(rows[pin.row].layout != "free" for pin in pins if pin.net == net)
        paired = bool(partner) and partner in needed
        both = paired or (mirrored and net not in PORT_EDGES)
        if paired:
            span = (min(span[0], spans[partner][0]), max(span[1], spans[partner][1]))
        if both:
            options = [(cost(net, -c) + cost(partner if paired else net, c), -c) for c in grid[1:]
                       if free(net, mirrored, -c, span) and free(net, mirrored, c, span)]
        else:
            options = [(cost(net, s * c), s * c) for c in grid for s in (-1, 1) if free(net, mirrored, s * c, span)]
        if not options:
            raise RouteError(f"no Metal3 column is free for {net}")
        _, x = min(options)
        places = (x, -x) if both else (x,)
        if paired:
            columns[net], columns[partner] = [x], [-x]
        else:
            columns[net] = list(places)
        for x in places:
            taken.setdefault(snap(x), []).append(span)
            if net in QUIET:
                # a floating hold node or bitline keeps its neighbouring slots empty, so no moving net runs beside it
                for side in (-COLUMN, COLUMN):
                    taken.setdefault(snap(x + side), []).append(span)
    return columns, spans


def _sides(net, xs, layout):
    """Pins of a net split by side of the axis in a mirror row, and kept whole in any other row, where
    a track that crosses the axis joins the net's two columns."""
    if layout != "mirror" or any(abs(x) < 1e-6 for x in xs):
        return [("", xs)]
    left = [x for x in xs if x <= 0]
    right = [x for x in xs if x > 0]
    return [(side, group) for side, group in (("left", left), ("right", right)) if group]


def build_tracks(pins, rows, columns, direct, rail_x):
    """One track per net and zone (per side for a rail or a net with two columns), spanning its pins and
    the columns or ring side that it reaches."""
    by_zone = {}
    for pin in pins:
        if pin.kind == "diffusion" and pin.net in RAILS and (pin.row, pin.net) in direct:
            continue
        by_zone.setdefault((_zone(pin), pin.net), []).append(pin.x)
    tracks = []
    for (zone, net), xs in sorted(by_zone.items(), key=lambda item: (item[0][0], item[0][1])):
        layout = rows[zone[0]].layout
        if net in RAILS:
            # a rail reaches the ring on its own side, so a pin on the axis joins the left side
            for side, group in (("left", [x for x in xs if x <= 0]), ("right", [x for x in xs if x > 0])):
                if not group:
                    continue
                edge = rail_x(zone[0]) * (-1 if side == "left" else 1)
                tracks.append(Track(net, zone, min(group + [edge]), max(group + [edge]), group, [], side=side))
            continue
        places = columns.get(net, [])
        if len(places) == 2:
            for side, group in _sides(net, xs, layout):
                reach = [c for c in places if side == "" or (c <= 0) == (side == "left")]
                tracks.append(Track(net, zone, min(group + reach), max(group + reach), group, reach, side=side))
        elif places or len(xs) > 1:
            tracks.append(Track(net, zone, min(xs + places), max(xs + places), xs, list(places)))
    for net, places in columns.items():
        if len(places) == 2 and not any(track.net == net and len(track.columns) == 2 for track in tracks):
            raise RouteError(f"the two Metal3 columns of {net} are joined by no track")
    return [_long_enough(track) for track in tracks]


MIN_TRACK = 0.74
MIN_PAD = 0.43


def _long_enough(track):
    """Metal2 needs 0.144 um2, so a track shorter than MIN_TRACK is widened about its middle."""
    if track.x1 - track.x0 + 2 * VIA_REACH < MIN_TRACK:
        middle = (track.x0 + track.x1) / 2
        track.x0, track.x1 = snap(middle - MIN_TRACK / 2 + VIA_REACH), snap(middle + MIN_TRACK / 2 - VIA_REACH)
    return track


def _fits(level_spans, x0, x1):
    return all(x1 + 2 * VIA_REACH + 0.22 <= a or b + 2 * VIA_REACH + 0.22 <= x0 for a, b in level_spans)


def assign_levels(tracks, rows, swap):
    """Levels of each zone from the activ outwards; a track and its mirror image share a level where they
    do not overlap, and take two neighbouring levels where they do."""
    by_zone = {}
    for track in tracks:
        by_zone.setdefault(track.zone, []).append(track)
    counts = {}
    for zone, members in by_zone.items():
        layout = rows[zone[0]].layout
        image_net = (lambda n: swap.get(n, n)) if layout == "mirror" else (lambda n: n)
        used, units = set(), []
        for track in sorted(members, key=lambda t: (t.x0, t.x1, t.net)):
            if id(track) in used:
                continue
            image = None
            if layout != "free":
                image = next((t for t in members if id(t) not in used and t is not track
                              and t.net == image_net(track.net)
                              and abs(t.x0 + track.x1) < 1e-3 and abs(t.x1 + track.x0) < 1e-3), None)
            unit = [track] + ([image] if image else [])
            used.update(id(t) for t in unit)
            units.append(unit)
        levels = []
        for unit in units:
            overlap = len(unit) == 2 and not _fits([(unit[0].x0, unit[0].x1)], unit[1].x0, unit[1].x1)
            level = 0
            while True:
                while len(levels) < level + 2:
                    levels.append([])
                if overlap:
                    if _fits(levels[level], unit[0].x0, unit[0].x1) and _fits(levels[level + 1], unit[1].x0, unit[1].x1):
                        break
                elif all(_fits(levels[level], t.x0, t.x1) for t in unit) and (
                        len(unit) == 1 or _fits([(unit[0].x0, unit[0].x1)], unit[1].x0, unit[1].x1)):
                    break
                level += 1
            for offset, track in enumerate(unit):
                track.level = level + (offset if overlap else 0)
                levels[track.level].append((track.x0, track.x1))
        counts[zone] = max(track.level for track in members) + 1
    return counts


MARGIN = 0.35
RING = 0.36
RAIL = 0.6
# separator: height, and the rail net whose Metal1 faces the row above it
SEPARATORS = {"bottom": (RAIL, "VSS"), "ring_well": (0.98 + RING, "VDD"), "well_open": (1.58, "VSS"),
              "top": (RAIL, None)}


def separators(rows):
    """Separator below each row that starts a region, from the bottom rail to the open rows' rail."""
    found = {0: "bottom"}
    for index in range(1, len(rows)):
        before, after = rows[index - 1].region, rows[index].region
        if before != after:
            if (before, after) == ("ring", "well"):
                found[index] = "ring_well"
            elif (before, after) == ("well", "open"):
                found[index] = "well_open"
            else:
                raise RouteError(f"rows {rows[index - 1].name} and {rows[index].name}: no separator from "
                                 f"{before} to {after}")
    if rows[0].region != "ring":
        raise RouteError("the first row must lie inside the guard ring")
    return found


def extents(row, placed, counts, has_ties):
    """Lowest and highest reach of a row's shapes, per layer, relative to its activ top."""
    heights = [item.variant.height for item in placed if item.row == row]
    gate_levels = counts.get((row, "g"), 0) or (1 if has_ties else 0)
    diffusion_levels = counts.get((row, "d"), 0)
    height = max(heights)
    top_gate = GATE_FIRST + LEVEL * (gate_levels - 1)
    low_level = -DIFFUSION_FIRST - LEVEL * (diffusion_levels - 1)
    return {
        "top_poly": top_gate + 0.15 if gate_levels else 0.18,
        "top_m1": top_gate + VIA_REACH if gate_levels else 0.0,
        "top_m2": top_gate + 0.1 if counts.get((row, "g"), 0) else -math.inf,
        "bottom_poly": -height - 0.18,
        "bottom_m1": min(-height, low_level - VIA_REACH, -DIFFUSION_FIRST + VIA_REACH - MIN_PAD)
        if diffusion_levels else -height,
        "bottom_m2": low_level - 0.1 if diffusion_levels else math.inf,
    }


def stack(rows, found, placed, counts, ties):
    """Activ top of every row, each as low as the spacing to the row or separator below allows."""
    tie_rows = {tie.row for tie in ties}
    tops, places, previous = [], {}, None
    for index in range(len(rows)):
        reach = extents(index, placed, counts, index in tie_rows)
        if index in found:
            height, _ = SEPARATORS[found[index]]
            base = 0.0 if previous is None else max(previous[1] + previous[0]["top_poly"],
                                                     previous[1] + previous[0]["top_m1"]) + MARGIN
            places[index] = (found[index], base, base + height)
            floor = base + height + MARGIN
            top = max(floor - min(reach["bottom_poly"], reach["bottom_m1"]),
                      0.77 + 0.22 - reach["bottom_m2"] if index == 0 else -math.inf)
        else:
            last, below = previous[0], previous[1]
            top = max(below + last["top_poly"] + 0.18 - reach["bottom_poly"],
                      below + last["top_m1"] + 0.18 - reach["bottom_m1"],
                      below + last["top_m2"] + 0.22 - reach["bottom_m2"])
        top = snap(math.ceil(top / 0.005) * 0.005)
        tops.append(top)
        previous = (reach, top)
    reach, top = previous
    base = snap(max(top + reach["top_poly"], top + reach["top_m1"]) + MARGIN)
    if rows[-1].region == "well":
        places[len(rows)] = ("top", base, snap(base + RAIL))
        base = snap(base + RAIL)
    height = max(base, snap(top + reach["top_m2"] + 0.22 + 0.77))
    return tops, places, height


def _direct(found):
    """Rail pins of the row just above a separator reach its rail in Metal1."""
    return {(index, SEPARATORS[name][1]) for index, name in found.items()}


def route(rows, variant_of, swap):
    """Where every finger, track and column goes, in um about the axis; nothing is drawn."""
    placed = arrange(rows, variant_of)
    pins, ties = collect_pins(placed)
    found = separators(rows)
    direct = _direct(found)
    columns, spans = assign_columns(pins, rows, swap, direct)
    sides = {}
    for region in ("ring", "well", "open"):
        members = [item for item in placed if rows[item.row].region == region]
        if members:
            sides[region] = snap(max(max(abs(item.x(f) + item.variant.activ[0]), abs(item.x(f) + item.variant.activ[2]))
                                     for item in members for f in item.segment.fingers) + MARGIN)

    def rail_x(row):
        region = rows[row].region
        if region == "open":
            raise RouteError(f"row {rows[row].name}: a rail pin that does not face the rail below it")
        return snap(sides[region] + RING / 2)

    tracks = build_tracks(pins, rows, columns, direct, rail_x)
    counts = assign_levels(tracks, rows, swap)
    tops, places, height = stack(rows, found, placed, counts, ties)
    for track in tracks:
        row, kind = track.zone
        offset = GATE_FIRST + LEVEL * track.level if kind == "g" else -DIFFUSION_FIRST - LEVEL * track.level
        track.y = snap(tops[row] + offset)
    half = max(sides.get("ring", 0) + RING, sides.get("well", 0) + RING + 0.31, sides.get("open", 0),
               max((abs(x) for xs in columns.values() for x in xs), default=0) + 0.7,
               max(abs(end) for track in tracks for end in (track.x0, track.x1)) + VIA_REACH + 0.1) + 0.1
    return Routing(placed, pins, ties, columns, tracks, tops, places, sides, height, snap(half), spans)


def wiring(routing):
    """Drawn length of Metal2 and Metal3 on each net, in um."""
    lengths = {}
    for track in routing.tracks:
        lengths[track.net] = lengths.get(track.net, 0.0) + track.x1 - track.x0 + 2 * VIA_REACH
    for net, ys in column_points(routing).items():
        for x, points in ys.items():
            lengths[net] = lengths.get(net, 0.0) + max(points) - min(points) + 2 * VIA_REACH
    return lengths


def column_points(routing):
    """y of every Metal2 landing of each column, including the port pads at the block's edges."""
    found = {}
    for track in routing.tracks:
        for x in track.columns:
            found.setdefault(track.net, {}).setdefault(x, []).append(track.y)
    for net, edge in PORT_EDGES.items():
        for x in routing.columns.get(net, []):
            found.setdefault(net, {}).setdefault(x, []).append(port_y(routing, edge))
    return found


def port_y(routing, edge):
    return 0.41 if edge == "bottom" else snap(routing.height - 0.41)


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


def _rect(layer, x0, y0, x1, y1, net=""):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise RouteError(f"empty {layer} rectangle at ({x0}, {y0})")
    return Shape(layer, (x0, y0, x1, y1), net)


def _square(layer, x, y, size, net=""):
    return _rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2, net)


def gate_shapes(routing, item, finger, y, net):
    """Poly from the finger up to its contact at y, the contact and its Metal1 pad."""
    top = routing.tops[item.row]
    variant = item.variant
    x = item.x(finger)
    g0, g1 = snap(x + variant.gate[0]), snap(x + variant.gate[2])
    centre = snap((g0 + g1) / 2)
    pad = max(0.3, g1 - g0)
    return [_rect("GatPoly.drawing", g0, top - 0.05, g1, y),
            _rect("GatPoly.drawing", centre - pad / 2, y - 0.15, centre + pad / 2, y + 0.15),
            _square("Cont.drawing", centre, y, 0.16),
            _rect("Metal1.drawing", centre - 0.16, y - VIA_REACH, centre + 0.16, y + VIA_REACH, net)]


def device_shapes(routing):
    """Gate contacts, dummy ties and the Metal1 from each diffusion column to its via or rail."""
    shapes = []
    levels = {(track.zone, track.net, x): track.y for track in routing.tracks for x in track.pins}
    for item in routing.placed:
        top = routing.tops[item.row]
        bottom = top - item.variant.height
        tie_level = snap(top + GATE_FIRST)
        for finger in item.segment.fingers:
            x = item.x(finger)
            gate = snap(x + (item.variant.gate[0] + item.variant.gate[2]) / 2)
            if finger.dummy:
                shapes += gate_shapes(routing, item, finger, tie_level, finger.g)
                continue
            y = levels[((item.row, "g"), finger.g, gate)]
            shapes += gate_shapes(routing, item, finger, y, finger.g)
            shapes.append(_square("Via1.drawing", gate, y, 0.19, finger.g))
        for x, net in _columns_of(item):
            shapes += _diffusion_shapes(routing, item, x, net, levels, bottom)
    for tie in routing.ties:
        y = snap(routing.tops[tie.row] + GATE_FIRST)
        shapes.append(_rect("Metal1.drawing", tie.column - 0.08, routing.tops[tie.row] - 0.05, tie.column + 0.08,
                            y + VIA_REACH, tie.net))
        shapes.append(_rect("Metal1.drawing", min(tie.column - 0.08, tie.gate - 0.16), y - VIA_REACH,
                            max(tie.column + 0.08, tie.gate + 0.16), y + VIA_REACH, tie.net))
    return shapes


def _columns_of(item):
    seen = {}
    for finger in item.segment.fingers:
        x = item.x(finger)
        for column, net in zip(item.variant.columns, (finger.left, finger.right)):
            seen.setdefault(snap(x + column), net)
    return sorted(seen.items())


def _diffusion_shapes(routing, item, x, net, levels, bottom):
    row = item.row
    y = levels.get(((row, "d"), net, x))
    shapes = []
    if y is not None:
        level_zero = abs(y - (routing.tops[row] - DIFFUSION_FIRST)) < 1e-6
        shapes.append(_rect("Metal1.drawing", x - 0.105, y + VIA_REACH - (MIN_PAD if level_zero else 2 * VIA_REACH),
                            x + 0.105, y + VIA_REACH, net))
        shapes.append(_square("Via1.drawing", x, y, 0.19, net))
        low = min(y - VIA_REACH, bottom + item.variant.metal[0])
        shapes.append(_rect("Metal1.drawing", x - 0.08, low, x + 0.08, bottom + item.variant.metal[1], net))
        return shapes
    separator = routing.separators.get(row)
    if net in RAILS and separator and SEPARATORS[separator[0]][1] == net:
        shapes.append(_rect("Metal1.drawing", x - 0.08, separator[2] - 0.05, x + 0.08,
                            bottom + item.variant.metal[1], net))
    return shapes


def wire_shapes(routing):
    """Metal2 tracks with their Via2 landings, Metal3 columns and the port pads at the edges."""
    shapes = []
    for track in routing.tracks:
        shapes.append(_rect("Metal2.drawing", track.x0 - VIA_REACH, track.y - 0.1, track.x1 + VIA_REACH,
                            track.y + 0.1, track.net))
        for x in track.columns:
            shapes.append(_square("Via2.drawing", x, track.y, 0.19, track.net))
        if track.net in RAILS and track.side:
            edge = track.x0 if track.side == "left" else track.x1
            shapes.append(_square("Via1.drawing", edge, track.y, 0.19, track.net))
    for net, places in column_points(routing).items():
        for x, points in places.items():
            if len(points) < 2:
                raise RouteError(f"the Metal3 column of {net} at x = {x} lands only once")
            shapes.append(_rect("Metal3.drawing", x - 0.1, min(points) - VIA_REACH, x + 0.1,
                                max(points) + VIA_REACH, net))
    for net, edge in PORT_EDGES.items():
        for x in routing.columns.get(net, [])[:1]:
            y = port_y(routing, edge)
            shapes.append(_rect("Metal2.drawing", x - 0.1, y - 0.36, x + 0.1, y + 0.36, net))
            shapes.append(_rect("Metal2.pin", x - 0.1, y - 0.36, x + 0.1, y + 0.36, net))
            shapes.append(_square("Via2.drawing", x, y, 0.19, net))
    return shapes


def _contacts(x0, x1, y, pitch=0.36):
    count = max(1, int((x1 - x0 - 0.16) // pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    return [snap(start + k * pitch) for k in range(count)]


def _tap(x0, y0, x1, y1, implant, net, horizontal=True, inset=0.1, rail=False):
    """A tap strip of Activ, contacts and Metal1, with pSD for a substrate tap; contacts keep inset from
    the strip's ends, so that two strips meeting at a corner do not stack contacts."""
    x0, x1 = sorted((x0, x1))
    y0, y1 = sorted((y0, y1))
    shapes = [_rect("Metal1.drawing", x0, y0, x1, y1, net)]
    if rail:
        x0, y1 = x0 + 0.3, y1 - 0.25
        x1 = x1 - 0.3
    shapes.append(_rect("Activ.drawing", x0, y0, x1, y1))
    if implant:
        shapes.append(_rect("pSD.drawing", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1))
    if horizontal:
        shapes += [_square("Cont.drawing", x, (y0 + y1) / 2, 0.16) for x in _contacts(x0 + inset, x1 - inset, 0)]
    else:
        shapes += [_square("Cont.drawing", (x0 + x1) / 2, y, 0.16) for y in _contacts(y0 + inset, y1 - inset, 0)]
    return shapes


def ring_shapes(routing):
    """Bottom rail, p+ guard ring, NWell with its n+ ring and the VDD rail at the top."""
    half = routing.half_width
    shapes = []
    bottom = routing.separators[0]
    shapes.append(_rect("Metal1.drawing", -half, bottom[1], half, bottom[2], "VSS"))
    shapes += _tap(-half + 0.2, bottom[1] + 0.1, half - 0.2, bottom[2], True, "VSS")
    well = next((entry for entry in routing.separators.values() if entry[0] == "ring_well"), None)
    ring_top = well[1] + RING if well else routing.height
    side = routing.sides["ring"]
    for sign in (-1, 1):
        shapes += _tap(sign * side, bottom[2] - 0.05, sign * (side + RING), ring_top, True, "VSS", False, 0.45)
    if not well:
        return shapes
    shapes += _tap(-side - RING, well[1], side + RING, well[1] + RING, True, "VSS", True, 0.55)
    outer = routing.sides["well"]
    n_low = well[2] - RING
    shapes += _tap(-outer - RING, n_low, outer + RING, well[2], False, "VDD", True, 0.55)
    top = next((entry for entry in routing.separators.values() if entry[0] in ("top", "well_open")), None)
    if top is None:
        raise RouteError("the well has no VDD rail above it")
    rail_top = top[1] + RAIL
    shapes += _tap(-half, top[1], half, rail_top, False, "VDD", rail=True)
    for sign in (-1, 1):
        shapes += _tap(sign * outer, well[2] - 0.05, sign * (outer + RING), top[1] + 0.05, False, "VDD", False, 0.45)
    well_top = routing.height if top[0] == "top" else snap(rail_top - 0.25 + 0.31)
    shapes.append(_rect("NWell.drawing", -half, n_low - 0.31, half, well_top))
    if top[0] == "well_open":
        shapes += [_rect("Metal1.drawing", -half, top[2] - RAIL, half, top[2], "VSS"),
                   _rect("Activ.drawing", -half + 0.3, well_top + 0.31, half - 0.3, top[2]),
                   _rect("pSD.drawing", -half + 0.2, well_top + 0.21, half - 0.2, top[2] + 0.1)]
        shapes += [_square("Cont.drawing", x, snap((well_top + 0.31 + top[2]) / 2), 0.16)
                   for x in _contacts(-half + 0.45, half - 0.45, 0)]
        shapes += _edge_straps(half, [snap((bottom[1] + bottom[2]) / 2), snap(top[2] - RAIL / 2)])
    return shapes


def _edge_straps(half, points):
    """Metal3 at both edges of the block joining the VSS rails, which the well would otherwise leave
    joined only through the substrate."""
    shapes = []
    for sign in (-1, 1):
        x = sign * (half - 0.2)
        shapes.append(_rect("Metal3.drawing", x - 0.1, min(points) - 0.2, x + 0.1, max(points) + 0.2, "VSS"))
        for y in points:
            shapes += [_square("Via1.drawing", x, y, 0.19, "VSS"), _square("Metal2.drawing", x, y, 0.4, "VSS"),
                       _square("Via2.drawing", x, y, 0.19, "VSS")]
    return shapes


def implant_shapes(routing, rows):
    """One p+ implant over each pmos row, so the gaps between its strips hold no notch."""
    shapes = []
    for index, row in enumerate(rows):
        if row.kind != "pmos":
            continue
        items = [item for item in routing.placed if item.row == index]
        x0 = min(item.x(f) + item.variant.activ[0] for item in items for f in item.segment.fingers) - 0.18
        x1 = max(item.x(f) + item.variant.activ[2] for item in items for f in item.segment.fingers) + 0.18
        top = routing.tops[index]
        shapes.append(_rect("pSD.drawing", x0, top - max(item.variant.height for item in items) - 0.18, x1, top + 0.18))
    return shapes


def label_shapes(routing, labelled):
    """Each inner net named on its longest track, and each port on its pad."""
    labels = []
    for net in labelled:
        found = [track for track in routing.tracks if track.net == net]
        if found:
            track = max(found, key=lambda t: (t.x1 - t.x0, -t.y))
            labels.append(("Metal2.text", net, snap((track.x0 + track.x1) / 2), track.y))
    for net, edge in PORT_EDGES.items():
        for x in routing.columns.get(net, [])[:1]:
            labels.append(("Metal2.text", net, x, port_y(routing, edge)))
    half = routing.half_width
    labels.append(("Metal1.text", "VSS", snap(-half + 0.6), snap(sum(routing.separators[0][1:]) / 2)))
    top = next((entry for entry in routing.separators.values() if entry[0] in ("top", "well_open")), None)
    if top:
        labels.append(("Metal1.text", "VDD", snap(-half + 0.6), snap(top[1] + RAIL / 2)))
    return labels
