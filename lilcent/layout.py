import datetime
import math
from dataclasses import dataclass, field

import gdstk

from .circuit import LABELLED, PORTS
from .devices import variant_name

GRID = 0.005
BOTTOM_PORTS = ("BL", "BLB", "EN")


class LayoutError(Exception):
    pass


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass
class Variant:
    """Geometry of one ng = 1 PCell variant, read from devices.gds."""
    cell: object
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


def _boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def read_variant(cell, tech):
    activ = _boxes(cell, tech.layer("Activ.drawing"))
    gates = _boxes(cell, tech.layer("GatPoly.drawing"))
    contacts = _boxes(cell, tech.layer("Cont.drawing"))
    metal = _boxes(cell, tech.layer("Metal1.drawing"))
    if not activ or not gates or not contacts or not metal:
        raise LayoutError(f"{cell.name}: variant lacks Activ, GatPoly, Cont or Metal1")
    columns = sorted({snap((box[0][0] + box[1][0]) / 2) for box in contacts})
    if len(columns) != 2:
        raise LayoutError(f"{cell.name}: expected two contact columns, found {len(columns)}")
    x0 = min(box[0][0] for box in activ)
    y0 = min(box[0][1] for box in activ)
    x1 = max(box[1][0] for box in activ)
    y1 = max(box[1][1] for box in activ)
    gate = gates[0]
    return Variant(cell, (snap(x0), snap(y0), snap(x1), snap(y1)),
                   (snap(gate[0][0]), snap(gate[0][1]), snap(gate[1][0]), snap(gate[1][1])),
                   tuple(columns), (snap(min(b[0][1] for b in metal)), snap(max(b[1][1] for b in metal))))


@dataclass
class Pin:
    net: str
    x: float
    y: float
    channel: str


@dataclass
class Track:
    net: str
    channel: str
    x0: float
    x1: float
    y: float = 0.0
    row: int = 0
    key: str = ""


@dataclass
class Placed:
    """What the place step drew, for reports and tests."""
    fingers: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    ring: tuple = ()
    well: tuple = ()
    bbox: tuple = ()
    axis: float = 0.0


class Drawing:
    def __init__(self, cell, tech):
        self.cell = cell
        self.tech = tech

    def rect(self, layer, x0, y0, x1, y1):
        number, datatype = self.tech.layer(layer)
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 - x0 <= 0 or y1 - y0 <= 0:
            raise LayoutError(f"empty {layer} rectangle at ({x0}, {y0})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=number, datatype=datatype))

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        number, datatype = self.tech.layer(layer)
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=number, texttype=datatype))


class Rules:
    """Dimensions derived from the kit's rule values."""

    def __init__(self, tech):
        rule = tech.rule
        self.contact = rule("Cnt_a")
        self.poly_enclosure = rule("Cnt_d")
        self.via = rule("V1_a")
        self.via_m1_side = rule("V1_c")
        self.via_m1_end = rule("V1_c1")
        self.metal_width = rule("Mn_a")
        self.metal_space = rule("Mn_b")
        self.metal_end = rule("Mn_c1")
        self.m1_width = rule("M1_a")
        self.m1_end = rule("M1_c1")
        self.track_pitch = snap(math.ceil((self.metal_width + self.metal_space) / 0.02) * 0.02)
        self.column_pitch = 0.6
        self.half_track = snap(self.via / 2 + self.metal_end)
        self.pad_x = snap(self.via + 2 * self.via_m1_side)
        self.pad_y = snap(self.via + 2 * self.via_m1_end)


def _left_edge(intervals, separation, groups=()):
    """Pack (x0, x1, key) intervals into the fewest rows; keys grouped together take adjacent rows."""
    group_of = {key: group for group in groups for key in group}
    items, seen = [], set()
    for x0, x1, key in sorted(intervals):
        group = group_of.get(key)
        if group is None:
            items.append((x0, x1, (key,)))
        elif group not in seen:
            seen.add(group)
            members = [i for i in intervals if i[2] in group]
            items.append((min(i[0] for i in members), max(i[1] for i in members), tuple(group)))
    rows, result = [], {}
    for x0, x1, keys in sorted(items):
        row = 0
        while any(row + k < len(rows) and x0 < rows[row + k] + separation for k in range(len(keys))):
            row += 1
        for k, key in enumerate(keys):
            while len(rows) <= row + k:
                rows.append(-math.inf)
            rows[row + k] = x1
            result[key] = row + k
    return result, len(rows)


def place(circuit, devices_path, tech, output):
    """Place every finger, route the block and write its GDS; the block is built about its axis at x = 0."""
    library = gdstk.read_gds(str(devices_path))
    cells = {cell.name: cell for cell in library.cells}
    for cell in cells.values():
        cell.remove(*cell.labels)
    rules = Rules(tech)
    swap = circuit.swap
    top = gdstk.Cell(circuit.cell)
    draw = Drawing(top, tech)
    placed = Placed()
    variants = {}

    def variant(finger):
        name = variant_name(finger.kind, finger.w, finger.l)
        if name not in variants:
            if name not in cells:
                raise LayoutError(f"{devices_path} has no variant {name}")
            variants[name] = read_variant(cells[name], tech)
        return variants[name]

    def extent(segment):
        kinds = {variant_name(f.kind, f.w, f.l) for f in segment.fingers}
        if len(kinds) != 1:
            raise LayoutError(f"segment {segment.name} mixes variants {sorted(kinds)}")
        shape = variant(segment.fingers[0])
        low = min(f.position for f in segment.fingers)
        high = max(f.position for f in segment.fingers)
        return shape, low, high, (high - low) * shape.pitch + shape.width

    # x of every segment
    gap = 0.5
    band_segments = []
    for band in circuit.bands:
        entries = []
        if band.layout != "straps":
            centre = [segment for segment in band.segments if segment.side == "centre"]
            left = [segment for segment in band.segments if segment.side == "left"]
            right = [segment for segment in band.segments if segment.side == "right"]
            if len(centre) > 1 or len(left) != len(right):
                raise LayoutError(f"band {band.name} is not symmetric")
            edge = -0.3
            if centre:
                shape, low, high, width = extent(centre[0])
                entries.append((centre[0], shape, snap(-width / 2 - low * shape.pitch)))
                edge = -width / 2 - gap
            for segment, mirror in zip(left, right):
                shape, low, high, width = extent(segment)
                origin = snap(edge - width - low * shape.pitch)
                entries.append((segment, shape, origin))
                entries.append((mirror, shape, snap(-(origin + (low + high) * shape.pitch) - shape.width)))
                edge -= width + gap
        band_segments.append(entries)

    # fingers, gate contacts and pins, in band coordinates (diffusion bottom at y = 0)
    band_pins, band_tops, band_draw = [], [], []
    for band, entries in zip(circuit.bands, band_segments):
        if not entries:
            band_pins.append([])
            band_tops.append((0.0, 0.0))
            band_draw.append([])
            continue
        top_of_activ = max(shape.activ[3] for _, shape, _ in entries)
        contact_y = snap(top_of_activ + 0.3 + rules.contact / 2)
        pins, draws = [], []
        for segment, shape, origin in entries:
            seen = {}
            active = [f.position for f in segment.fingers if not f.dummy]
            first = min(f.position for f in segment.fingers)
            last = max(f.position for f in segment.fingers)
            for finger in segment.fingers:
                x = snap(origin + finger.position * shape.pitch)
                draws.append(("cell", shape.cell, x))
                placed.fingers.append((band.name, segment.name, finger, x))
                for column, net in zip(shape.columns, (finger.left, finger.right)):
                    cx = snap(x + column)
                    if cx in seen and seen[cx] != net:
                        raise LayoutError(f"{segment.name}: shared diffusion at {cx} joins {seen[cx]} and {net}")
                    if cx not in seen:
                        seen[cx] = net
                        pins.append(Pin(net, cx, shape.metal[0], "bottom"))
                gx0, gy0, gx1, gy1 = shape.gate
                gc = snap(x + (gx0 + gx1) / 2)
                draws.append(("gate", x + gx0, x + gx1, gy1, contact_y, gc))
                if finger.dummy:
                    # a dummy's gate is tied over the segment's outer diffusion, which is on the rail already
                    if active and finger.position < min(active):
                        outer = origin + first * shape.pitch + shape.columns[0]
                    elif active:
                        outer = origin + last * shape.pitch + shape.columns[1]
                    else:
                        outer = x + (shape.columns[0] if finger.left == finger.g else shape.columns[1])
                    draws.append(("tie", snap(outer), gc, shape.metal[1], contact_y))
                else:
                    pins.append(Pin(finger.g, gc, snap(contact_y - rules.contact / 2 - rules.m1_end), "top"))
        band_pins.append(pins)
        band_tops.append((top_of_activ, contact_y))
        band_draw.append(draws)

    # the right half of a mirror band must be the left half's image with the pairs exchanged
    def image(net):
        return swap.get(net, net)

    for band, pins in zip(circuit.bands, band_pins):
        if band.layout != "mirror":
            continue
        left = {(pin.channel, pin.net, pin.x) for pin in pins if pin.x < -1e-6}
        right = {(pin.channel, image(pin.net), snap(-pin.x)) for pin in pins if pin.x > 1e-6}
        if left != right:
            raise LayoutError(f"band {band.name}: its halves are not mirror images")
        for pin in pins:
            if abs(pin.x) <= 1e-6 and image(pin.net) != pin.net:
                raise LayoutError(f"band {band.name}: {pin.net} has a pin on the axis")

    # metal3 columns: the left column of a mirror net serves its left half, and its image
    # beyond the axis serves the partner's right half
    channels = {}
    for index, (band, pins) in enumerate(zip(circuit.bands, band_pins)):
        for pin in pins:
            channels.setdefault(pin.net, set()).add((index, pin.channel))
    mirror_nets = {pin.net for band, pins in zip(circuit.bands, band_pins) if band.layout == "mirror" for pin in pins}
    full_nets = {pin.net for band, pins in zip(circuit.bands, band_pins) if band.layout != "mirror" for pin in pins}
    pairs = [(a, b) for a, b in circuit.matched if a in channels or b in channels]
    step = rules.column_pitch
    half_width = max(abs(origin + position * shape.pitch + offset)
                     for entries in band_segments for segment, shape, origin in entries
                     for position in (min(f.position for f in segment.fingers),
                                      max(f.position for f in segment.fingers))
                     for offset in (0.0, shape.width))
    slots = [snap(-step * k) for k in range(1, int(half_width / step) + 2)]
    reach = {}
    for band, pins in zip(circuit.bands, band_pins):
        for pin in pins:
            x = pin.x if band.layout == "mirror" else -abs(pin.x)
            if band.layout == "mirror" and pin.x > 1e-6:
                continue
            low, high = reach.get(pin.net, (x, x))
            reach[pin.net] = (min(low, x), max(high, x))

    # every column has its image beyond the axis, so a column next to any other is matched by
    # the partner's image next to that column's image. A pair's two columns keep one slot
    # between them for another net, because two nets of a pair side by side slow the latch by
    # twice their coupling.
    left_of, taken = {}, set()

    def cost(net, slot):
        low, high = reach.get(net, (slot, slot))
        return max(0.0, low - slot, slot - high)

    def open_slots(offsets):
        while True:
            found = [s for s in slots if all(snap(s - k * step) in slots and snap(s - k * step) not in taken
                                             for k in offsets)]
            if found:
                return found
            slots.append(snap(slots[-1] - step))

    singles = [net for net in sorted(channels) if image(net) == net and net != "EN" and
               (len(channels[net]) > 1 or net in PORTS or (net in full_nets and net in mirror_nets))]
    groups = [((a, 0), (b, 2)) for a, b in pairs] + [((net, 0),) for net in singles]
    groups.sort(key=lambda group: (-max(len(channels[net]) for net, _ in group), group))
    for group in groups:
        offsets = [offset for _, offset in group]
        slot = min(open_slots(offsets),
                   key=lambda s: (sum(cost(net, snap(s - offset * step)) for net, offset in group), -s))
        for net, offset in group:
            left_of[net] = snap(slot - offset * step)
            taken.add(left_of[net])
    columns = {}
    for net, slot in left_of.items():
        columns.setdefault(net, []).append(slot)
        columns.setdefault(image(net), []).append(snap(-slot))
    columns["EN"] = [0.0]
    placed.columns = columns

    # a net that maps onto itself needs its two halves joined once: by a whole-band track, by
    # a rail, or across the axis in the mirror channel where its left track ends nearest to it
    join_at = {}
    for net in mirror_nets:
        if image(net) != net or net in full_nets or net in ("VSS", "VDD"):
            continue
        best = None
        for index, (band, pins) in enumerate(zip(circuit.bands, band_pins)):
            if band.layout != "mirror":
                continue
            for channel in ("bottom", "top"):
                xs = [pin.x for pin in pins if pin.channel == channel and pin.net == net and pin.x <= 1e-6]
                if xs and (best is None or -max(xs) < best[0]):
                    best = (-max(xs), (index, channel))
        join_at[net] = best[1]

    # tracks
    half_track = rules.half_track
    band_tracks = []
    for index, (band, pins) in enumerate(zip(circuit.bands, band_pins)):
        tracks = {}
        for channel in ("bottom", "top"):
            spans, joined = {}, set()
            for pin in pins:
                if pin.channel != channel:
                    continue
                if band.layout == "mirror":
                    if pin.x > 1e-6:
                        continue
                    if abs(pin.x) <= 1e-6 or join_at.get(pin.net) == (index, channel):
                        joined.add(pin.net)
                spans.setdefault(pin.net, []).append(pin.x)
            extent_of, groups = {}, []
            for net, xs in spans.items():
                if band.layout == "mirror":
                    targets = [x for x in columns.get(net, []) if x <= 0]
                    if 0.0 in targets:
                        joined.add(net)
                else:
                    targets = columns.get(net, [])
                xs = xs + targets
                if len(xs) < 2 and net not in joined:
                    if len(channels[net]) > 1:
                        raise LayoutError(f"net {net} has no column to leave band {band.name}")
                    continue
                extent_of[net] = (min(xs), max(xs))
            if band.layout != "mirror":
                # whole-band tracks are symmetric about the axis, so they cross each column and its image
                for net, (low, high) in list(extent_of.items()):
                    reach_x = max(-low, high)
                    extent_of[net] = (-reach_x, reach_x)
                # a pair runs on adjacent rows between two rail shields, so both see the same neighbours
                rail = "VSS" if band.kind == "nmos" else "VDD"
                rail_reach = min((abs(x) for x in columns.get(rail, [])), default=None)
                for a, b in circuit.matched:
                    # a net whose partner has no pin here still gets a twin track for the partner
                    if (a in extent_of) != (b in extent_of) and a in columns and b in columns:
                        present = a if a in extent_of else b
                        extent_of[b if present == a else a] = extent_of[present]
                    if a in extent_of and b in extent_of:
                        if rail_reach is None:
                            raise LayoutError(f"band {band.name} has no {rail} column for its shields")
                        reach_x = max(extent_of[a][1], extent_of[b][1], rail_reach)
                        shields = (f"shield:{rail}:{a}:low", f"shield:{rail}:{a}:high")
                        for key in (a, b) + shields:
                            extent_of[key] = (-reach_x, reach_x)
                        groups.append((shields[0], a, b, shields[1]))
            intervals = []
            for net, (low, high) in extent_of.items():
                x0 = snap(low - half_track)
                if net in joined:
                    x1 = 0.0
                elif band.layout == "mirror":
                    # a short track grows away from the axis, to keep its image clear
                    x1 = snap(high + half_track)
                    x0 = min(x0, snap(x1 - 0.8))
                    if x1 > -(rules.metal_space / 2 + 0.004):
                        raise LayoutError(f"net {net} reaches the axis in band {band.name}")
                else:
                    x1 = snap(max(high + half_track, x0 + 0.8))
                intervals.append((x0, x1, net))
            rows, count = _left_edge(intervals, rules.metal_space + 0.05, groups)
            tracks[channel] = ([Track(net.split(":")[1] if net.startswith("shield:") else net, channel, x0, x1,
                                      key=net) for x0, x1, net in intervals], rows, count)
        band_tracks.append(tracks)

    # straps across the axis for pairs that no whole-band track joins
    joined_across = {pin.net for band, pins in zip(circuit.bands, band_pins) if band.layout != "mirror"
                     for pin in pins}
    straps, strapped = [], [(a, b) for a, b in pairs if not (a in joined_across and b in joined_across)]
    if strapped:
        # each pair between two VSS shields; a shield spans its neighbours and reaches a VSS column
        shield_reach = min(abs(x) for x in columns["VSS"])
        reaches = [max(abs(x) for x in columns[a] + columns[b]) for a, b in strapped]
        for index, (a, b) in enumerate(strapped):
            below = max([reaches[index], shield_reach] + reaches[index - 1:index])
            straps.append(Track("VSS", "strap", snap(-below - half_track), snap(below + half_track),
                                row=3 * index, key=f"shield:{index}"))
            for offset, net in ((1, a), (2, b)):
                straps.append(Track(net, "strap", snap(-reaches[index] - half_track),
                                    snap(reaches[index] + half_track), row=3 * index + offset, key=net))
        last = max(reaches[-1], shield_reach)
        straps.append(Track("VSS", "strap", snap(-last - half_track), snap(last + half_track),
                            row=3 * len(strapped), key="shield:last"))

    # vertical stack
    ring_margin, ring_width = 0.35, 0.36
    rail_height = 0.8
    y = rail_height + 0.6
    band_y = []
    nwell_start, nwell_end, ring_low, ring_high = None, None, None, None
    for index, band in enumerate(circuit.bands):
        top_of_activ, contact_y = band_tops[index]
        if band.kind == "pmos" and nwell_start is None:
            nwell_start = y
            y += 0.6 + ring_width + ring_margin
        if band.kind == "nmos" and nwell_start is not None and nwell_end is None:
            # the well's ring closes below the next nmos band, and its top side is the VDD rail
            y += ring_margin + ring_width
            nwell_end = snap(y)
            y += 0.6
        if band.ring and ring_low is None:
            y += ring_width + ring_margin
            ring_low = y
        if band.layout == "straps":
            rows = max((track.row for track in straps), default=0) + 2
            for track in straps:
                track.y = snap(y + 0.3 + track.row * rules.track_pitch)
            band_y.append(y)
            y += rows * rules.track_pitch + 0.3
            continue
        tracks = band_tracks[index]
        bottom_depth = 0.45 + max(0, tracks["bottom"][2] - 1) * rules.track_pitch + rules.pad_y / 2
        origin = snap(y + bottom_depth)
        first_top = contact_y + 0.35
        top_height = first_top + max(0, tracks["top"][2] - 1) * rules.track_pitch + rules.pad_y / 2
        band_y.append(origin)
        y = origin + top_height + 0.45
        for track in tracks["bottom"][0]:
            track.y = snap(origin - 0.45 - tracks["bottom"][1][track.key] * rules.track_pitch)
        for track in tracks["top"][0]:
            track.y = snap(origin + first_top + tracks["top"][1][track.key] * rules.track_pitch)
        if band.ring and (index + 1 == len(circuit.bands) or not circuit.bands[index + 1].ring):
            ring_high = snap(y - 0.45)
            y += ring_margin + ring_width
    if nwell_start is not None and nwell_end is None:
        y += ring_margin
    top_rail = snap(y + 0.3)
    height = snap(top_rail + rail_height)
    top_net = "VDD" if circuit.bands[-1].kind == "pmos" else "VSS"
    column_reach = max((abs(x) for xs in columns.values() for x in xs), default=0.0)
    right = snap(max(half_width + 1.2, column_reach + 0.8))
    left = -right

    # devices and gate contacts
    for index, draws in enumerate(band_draw):
        origin = band_y[index]
        for item in draws:
            if item[0] == "cell":
                top.add(gdstk.Reference(item[1], (item[2], origin)))
            elif item[0] == "gate":
                _, x0, x1, gate_top, contact_y, gc = item
                pad = max(rules.contact + 2 * rules.poly_enclosure, x1 - x0)
                draw.rect("GatPoly.drawing", x0, origin + gate_top - 0.05, x1, origin + contact_y)
                draw.rect("GatPoly.drawing", gc - pad / 2, origin + contact_y - pad / 2,
                          gc + pad / 2, origin + contact_y + pad / 2)
                draw.square("Cont.drawing", gc, origin + contact_y, rules.contact)
            elif item[0] == "tie":
                _, cx, gc, metal_top, contact_y = item
                half = rules.contact / 2 + rules.m1_end
                draw.rect("Metal1.drawing", cx - rules.m1_width / 2, origin + metal_top - 0.01,
                          cx + rules.m1_width / 2, origin + contact_y + half)
                draw.rect("Metal1.drawing", min(cx, gc) - rules.m1_width / 2, origin + contact_y - half,
                          max(cx, gc) + rules.m1_width / 2, origin + contact_y + half)

    # one p+ implant over each pmos band, so the gaps between its segments hold no pSD notch
    for index, band in enumerate(circuit.bands):
        if band.kind != "pmos" or not band_draw[index]:
            continue
        origin = band_y[index]
        cells_here = [(variants[item[1].name], item[2]) for item in band_draw[index] if item[0] == "cell"]
        x0 = min(x + shape.activ[0] for shape, x in cells_here) - 0.18
        x1 = max(x + shape.activ[2] for shape, x in cells_here) + 0.18
        y0 = min(shape.activ[1] for shape, _ in cells_here) - 0.3
        y1 = max(shape.activ[3] for shape, _ in cells_here) + 0.3
        draw.rect("pSD.drawing", x0, origin + y0, x1, origin + y1)

    # risers, vias and tracks; a mirror band draws its left half and that half's image
    via_points = {}

    def shapes(layer, x0, y0, x1, y1, mirror):
        draw.rect(layer, x0, y0, x1, y1)
        if mirror:
            draw.rect(layer, -x1, y0, -x0, y1)

    def via2(x, y, mirror):
        shapes("Via2.drawing", x - rules.via / 2, y - rules.via / 2, x + rules.via / 2, y + rules.via / 2, mirror)
        via_points.setdefault(snap(x), []).append(y)
        if mirror:
            via_points.setdefault(snap(-x), []).append(y)

    for index, (band, pins) in enumerate(zip(circuit.bands, band_pins)):
        if band.layout == "straps":
            continue
        mirror = band.layout == "mirror"
        origin = band_y[index]
        tracks = {(t.channel, t.key): t for channel in ("bottom", "top") for t in band_tracks[index][channel][0]}
        for pin in pins:
            if mirror and pin.x > 1e-6 or (pin.channel, pin.net) not in tracks:
                continue
            track = tracks[(pin.channel, pin.net)]
            pin_y = origin + pin.y
            reflect = mirror and pin.x < -1e-6
            low, high = (track.y, pin_y + 0.01) if pin.channel == "bottom" else (pin_y, track.y)
            shapes("Metal1.drawing", pin.x - rules.m1_width / 2, low, pin.x + rules.m1_width / 2, high, reflect)
            shapes("Metal1.drawing", pin.x - rules.pad_x / 2, track.y - rules.pad_y / 2,
                   pin.x + rules.pad_x / 2, track.y + rules.pad_y / 2, reflect)
            shapes("Via1.drawing", pin.x - rules.via / 2, track.y - rules.via / 2,
                   pin.x + rules.via / 2, track.y + rules.via / 2, reflect)
        for track in tracks.values():
            shapes("Metal2.drawing", track.x0, track.y - rules.metal_width / 2, track.x1,
                   track.y + rules.metal_width / 2, mirror)
            placed.tracks.append(track)
            for x in columns.get(track.net, []):
                if mirror and x == 0.0 and track.x1 == 0.0:
                    via2(x, track.y, False)
                elif track.x0 < x < track.x1 and (not mirror or x < 0):
                    via2(x, track.y, mirror)
    for track in straps:
        draw.rect("Metal2.drawing", track.x0, track.y - rules.metal_width / 2, track.x1, track.y + rules.metal_width / 2)
        placed.tracks.append(track)
        for x in columns[track.net]:
            if track.x0 < x < track.x1:
                via2(x, track.y, False)

    # rails: p+ tap under VSS at the bottom, n+ tap under VDD at the top
    pad_w, pad_h = 0.3, 0.5
    def rail_taps(net, ry):
        for cx in columns.get(net, []):
            draw.rect("Metal2.drawing", cx - pad_w / 2, ry - pad_h / 2, cx + pad_w / 2, ry + pad_h / 2)
            draw.square("Via1.drawing", cx, ry, rules.via)
            via2(cx, ry, False)

    for net, y0, label in (("VSS", 0.0, True), (top_net, top_rail, top_net != "VSS")):
        y1 = y0 + rail_height
        draw.rect("Metal1.drawing", left, y0, right, y1)
        draw.rect("Activ.drawing", left + 0.4, y0 + 0.25, right - 0.4, y1 - 0.25)
        if net == "VSS":
            draw.rect("pSD.drawing", left + 0.3, y0 + 0.15, right - 0.3, y1 - 0.15)
        _contact_row(draw, rules, left + 0.5, right - 0.5, (y0 + y1) / 2)
        if label:
            draw.label("Metal1.text", net, left + 0.6, (y0 + y1) / 2)
        rail_taps(net, snap((y0 + y1) / 2))
    if nwell_end is not None:
        rail_taps("VDD", snap(nwell_end - ring_width / 2))
        draw.label("Metal1.text", "VDD", left + 0.6, snap(nwell_end - ring_width / 2))

    # port pins on metal2 at the edges; a pair's two pins are mirror images
    for net in PORTS:
        if net in ("VDD", "VSS"):
            continue
        if net not in columns:
            raise LayoutError(f"port {net} has no column")
        second = {b: a for a, b in pairs}
        cx = snap(-left_of[second[net]]) if net in second else left_of.get(net, columns[net][0])
        py = snap(pad_h / 2 + 0.05) if net in BOTTOM_PORTS else snap(height - pad_h / 2 - 0.05)
        draw.rect("Metal2.drawing", cx - pad_w / 2, py - pad_h / 2, cx + pad_w / 2, py + pad_h / 2)
        draw.rect("Metal2.pin", cx - pad_w / 2, py - pad_h / 2, cx + pad_w / 2, py + pad_h / 2)
        draw.label("Metal2.text", net, cx, py)
        via2(cx, py, False)

    # metal3 columns, equal in length for both nets of a pair and for both images of a net
    groups = []
    for a, b in pairs:
        groups.append({left_of[a], left_of[b], snap(-left_of[a]), snap(-left_of[b])})
    for net, slot in left_of.items():
        if image(net) == net:
            groups.append({slot, snap(-slot)})
    grouped = set().union(*groups) if groups else set()
    groups += [{x} for xs in columns.values() for x in xs if x not in grouped]
    for group in groups:
        points = [y for x in group for y in via_points.get(x, [])]
        for x in group:
            if len(via_points.get(x, [])) < 1 or len(points) < 2:
                raise LayoutError(f"column at x = {x} is reached {len(via_points.get(x, []))} times")
        y0 = min(points) - half_track
        y1 = max(max(points) + half_track, y0 + 0.8)
        for x in group:
            draw.rect("Metal3.drawing", x - rules.metal_width / 2, y0, x + rules.metal_width / 2, y1)

    # internal net labels on their tracks
    for net in LABELLED:
        candidates = [t for t in placed.tracks if t.net == net]
        if not candidates:
            continue
        track = max(candidates, key=lambda t: t.x1 - t.x0)
        draw.label("Metal2.text", net, (track.x0 + track.x1) / 2, track.y)

    # guard ring around the input bands, closed by the VSS rail
    if ring_low is not None:
        ring_entries = [entry for band, entries in zip(circuit.bands, band_segments) if band.ring for entry in entries]
        reach_x = max(abs(origin + position * shape.pitch + offset)
                      for segment, shape, origin in ring_entries
                      for position in (min(f.position for f in segment.fingers),
                                       max(f.position for f in segment.fingers))
                      for offset in (0.0, shape.width))
        outer = (snap(-reach_x - ring_margin - ring_width), 0.25, snap(reach_x + ring_margin + ring_width),
                 snap(ring_high + ring_margin + ring_width))
        _ring(draw, rules, outer, ring_width, "pSD.drawing", rail="bottom", rail_edge=rail_height)
        placed.ring = outer

    # nwell with an n+ ring, closed by the VDD rail
    if nwell_start is not None and nwell_end is None:
        outer = (left + 0.4, snap(nwell_start + 0.6), right - 0.4, top_rail + 0.55)
        _ring(draw, rules, outer, ring_width, None, rail="top", rail_edge=top_rail)
        draw.rect("NWell.drawing", left, nwell_start + 0.3, right, height)
        placed.well = outer
    elif nwell_start is not None:
        outer = (left + 0.4, snap(nwell_start + 0.6), right - 0.4, nwell_end)
        _ring(draw, rules, outer, ring_width, None, rail=None, rail_edge=None)
        draw.rect("NWell.drawing", left, nwell_start + 0.3, right, nwell_end + 0.3)
        placed.well = outer

    draw.rect("prBoundary.drawing", left, 0, right, height)

    # move the axis from x = 0 to the middle of a block whose corner is the origin
    shift = -left
    for polygon in top.polygons:
        polygon.translate(shift, 0)
    for label in top.labels:
        label.origin = (snap(label.origin[0] + shift), label.origin[1])
    for reference in top.references:
        reference.origin = (snap(reference.origin[0] + shift), reference.origin[1])
    placed.fingers = [(band, segment, finger, snap(x + shift)) for band, segment, finger, x in placed.fingers]
    for track in placed.tracks:
        track.x0, track.x1 = snap(track.x0 + shift), snap(track.x1 + shift)
    placed.columns = {net: [snap(x + shift) for x in xs] for net, xs in columns.items()}
    placed.axis = shift
    if placed.ring:
        placed.ring = (snap(placed.ring[0] + shift), placed.ring[1], snap(placed.ring[2] + shift), placed.ring[3])
    if placed.well:
        placed.well = (snap(placed.well[0] + shift), placed.well[1], snap(placed.well[2] + shift), placed.well[3])
    placed.bbox = (0.0, 0.0, snap(right - left), height)

    library_out = gdstk.Library(circuit.cell, unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        library_out.add(cell)
    library_out.add(top)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    # a fixed timestamp, so that the same sources give the same bytes
    library_out.write_gds(str(partial), timestamp=datetime.datetime(1970, 1, 1))
    partial.replace(output)
    return placed


def _contact_row(draw, rules, x0, x1, y):
    pitch = 0.36
    count = max(1, int((x1 - x0 - rules.contact) // pitch) + 1)
    start = (x0 + x1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        draw.square("Cont.drawing", start + k * pitch, y, rules.contact)


def _contact_column(draw, rules, x, y0, y1):
    pitch = 0.36
    count = max(1, int((y1 - y0 - rules.contact) // pitch) + 1)
    start = (y0 + y1) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        draw.square("Cont.drawing", x, start + k * pitch, rules.contact)


def _ring(draw, rules, outer, width, implant, rail, rail_edge):
    """A tap ring of Activ, contacts and Metal1; with rail set, that side is the rail it runs into."""
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    if rail != "top":
        sides.append((x0, y1 - width, x1, y1))
    if rail != "bottom":
        sides.append((x0, y0, x1, y0 + width))
    for sx0, sy0, sx1, sy1 in sides:
        draw.rect("Activ.drawing", sx0, sy0, sx1, sy1)
        draw.rect("Metal1.drawing", sx0, sy0, sx1, sy1)
        if implant:
            draw.rect(implant, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
    inset = width / 2
    if rail == "bottom":
        low, high, rows = rail_edge + 0.2, y1 - width - 0.15, [y1 - inset]
    elif rail == "top":
        low, high, rows = y0 + width + 0.15, rail_edge - 0.2, [y0 + inset]
    else:
        low, high, rows = y0 + width + 0.15, y1 - width - 0.15, [y0 + inset, y1 - inset]
    for row in rows:
        _contact_row(draw, rules, x0 + width + 0.15, x1 - width - 0.15, row)
    _contact_column(draw, rules, x0 + inset, low, high)
    _contact_column(draw, rules, x1 - inset, low, high)
