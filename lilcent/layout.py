import math
from dataclasses import dataclass, field

import gdstk

from .circuit import LABELLED, PORTS
from .devices import variant_name

GRID = 0.005
CORE_X = 1.6
BOTTOM_PORTS = ("BL", "BLB", "EN")
TOP_PORTS = ("Q", "QB")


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


@dataclass
class Placed:
    """What the place step drew, for reports and tests."""
    fingers: list = field(default_factory=list)
    tracks: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    ring: tuple = ()
    well: tuple = ()
    bbox: tuple = ()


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
        self.m1_space = rule("M1_b")
        self.m1_end = rule("M1_c1")
        self.poly_space = rule("Gat_b")
        self.contact_to_activ = rule("Cnt_e")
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


def matched_nets(circuit):
    """Net pairs that a matched pair's two devices see at the same terminal, A side first."""
    found = []
    for pair in circuit.pairs:
        for terminal in ("d", "g", "s"):
            a, b = getattr(pair.a, terminal), getattr(pair.b, terminal)
            if a != b and {a, b} not in [set(f) for f in found]:
                found.append((a, b))
    return found


def place(circuit, devices_path, tech, output):
    library = gdstk.read_gds(str(devices_path))
    cells = {cell.name: cell for cell in library.cells}
    for cell in cells.values():
        cell.remove(*cell.labels)
    rules = Rules(tech)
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

    # segment widths and x positions
    gap = 0.5
    pair_x = {}
    band_segments = []
    for band in circuit.bands:
        cursor, entries = CORE_X, []
        for segment in band.segments:
            kinds = {variant_name(f.kind, f.w, f.l) for f in segment.fingers}
            if len(kinds) != 1:
                raise LayoutError(f"segment {segment.name} mixes variants {sorted(kinds)}")
            shape = variant(segment.fingers[0])
            low = min(f.position for f in segment.fingers)
            high = max(f.position for f in segment.fingers)
            width = (high - low) * shape.pitch + shape.width
            if segment.pair and segment.pair in pair_x:
                x = pair_x[segment.pair]
            else:
                x = cursor
            if segment.pair:
                pair_x[segment.pair] = x
            entries.append((segment, shape, x - low * shape.pitch, width))
            cursor = max(cursor, x + width + gap)
        band_segments.append(entries)
    core_width = max(snap(origin + min(f.position for f in segment.fingers) * shape.pitch + width)
                     for entries in band_segments for segment, shape, origin, width in entries)

    # fingers, gate contacts and pins, in band coordinates (diffusion bottom at y = 0)
    band_pins, band_tops, band_draw = [], [], []
    for band, entries in zip(circuit.bands, band_segments):
        top_of_activ = max(shape.activ[3] for _, shape, _, _ in entries)
        contact_y = snap(top_of_activ + 0.3 + rules.contact / 2)
        pins, draws = [], []
        for segment, shape, origin, _ in entries:
            seen = {}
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
                    # a dummy's gate is tied over its own outer diffusion, which is on the rail already
                    outer = x + (shape.columns[0] if finger.left == finger.g else shape.columns[1])
                    draws.append(("tie", snap(outer), gc, shape.metal[1], contact_y))
                else:
                    pins.append(Pin(finger.g, gc, snap(contact_y - rules.contact / 2 - rules.m1_end), "top"))
        band_pins.append(pins)
        band_tops.append((top_of_activ, contact_y))
        band_draw.append(draws)

    # metal3 columns for nets that leave a channel
    channel_nets = {}
    for index, pins in enumerate(band_pins):
        for pin in pins:
            channel_nets.setdefault(pin.net, set()).add((index, pin.channel))
    needs_column = sorted(net for net, where in channel_nets.items()
                          if len(where) > 1 or net in PORTS)
    slots = [snap(0.6 + k * rules.column_pitch) for k in range(int(core_width / rules.column_pitch) + 1)]
    spans = {}
    for index, pins in enumerate(band_pins):
        for pin in pins:
            low, high = spans.get((pin.net, index, pin.channel), (pin.x, pin.x))
            spans[(pin.net, index, pin.channel)] = (min(low, pin.x), max(high, pin.x))

    def cost(net, slot):
        extra = 0.0
        for (name, _, _), (low, high) in spans.items():
            if name == net:
                extra += max(0.0, low - slot, slot - high)
        return extra

    matched = [(a, b) for a, b in matched_nets(circuit) if a in needs_column and b in needs_column]
    # a matched pair takes two adjacent slots and keeps the slots beside them empty
    reserved = set()
    for a, b in matched:
        step = rules.column_pitch
        free = [slot for slot in slots
                if all(snap(slot + k * step) in slots and snap(slot + k * step) not in placed.columns.values()
                       for k in (0, 1)) and not {slot, snap(slot + step)} & reserved]
        if not free:
            raise LayoutError(f"no two adjacent column slots left for {a} and {b}")
        slot = min(free, key=lambda slot: (cost(a, slot) + cost(b, snap(slot + rules.column_pitch)), slot))
        placed.columns[a], placed.columns[b] = slot, snap(slot + step)
        reserved |= {snap(slot - step), snap(slot + 2 * step)}
    for net in sorted(needs_column, key=lambda n: (-len(channel_nets[n]), n)):
        if net in placed.columns:
            continue
        free = [slot for slot in slots if slot not in placed.columns.values() and slot not in reserved]
        if not free:
            slot = snap(max(slots) + rules.column_pitch)
            slots.append(slot)
            free = [slot]
        placed.columns[net] = min(free, key=lambda slot: (cost(net, slot), slot))

    # tracks in each channel
    matched_pairs = matched_nets(circuit)
    band_tracks = []
    for index, pins in enumerate(band_pins):
        tracks = {}
        for channel in ("bottom", "top"):
            spans = {}
            for pin in pins:
                if pin.channel == channel:
                    spans.setdefault(pin.net, []).append(pin.x)
            extent = {}
            for net, xs in spans.items():
                if net in placed.columns:
                    xs = xs + [placed.columns[net]]
                extent[net] = (min(xs), max(xs))
            # both nets of a matched pair get the same span, on adjacent tracks
            groups = []
            for a, b in matched_pairs:
                if a in extent and b in extent:
                    low = min(extent[a][0], extent[b][0])
                    high = max(extent[a][1], extent[b][1])
                    extent[a] = extent[b] = (low, high)
                    groups.append((a, b))
            intervals = []
            for net, (low, high) in extent.items():
                x0, x1 = low - rules.half_track, max(high + rules.half_track, low - rules.half_track + 0.8)
                intervals.append((snap(x0), snap(x1), net))
            rows, count = _left_edge(intervals, rules.metal_space + 0.05, groups)
            tracks[channel] = ([Track(net, channel, x0, x1) for x0, x1, net in intervals], rows, count)
        band_tracks.append(tracks)

    # vertical stack of bands
    ring_margin, ring_width = 0.35, 0.36
    rail_height = 0.8
    y = rail_height + 0.6
    band_y, channel_edges = [], []
    nwell_start = None
    for index, band in enumerate(circuit.bands):
        tracks = band_tracks[index]
        top_of_activ, contact_y = band_tops[index]
        if band.kind == "pmos" and nwell_start is None:
            nwell_start = y
            y += 0.6 + ring_width + ring_margin
        if band.ring:
            y += ring_width + ring_margin
        bottom_depth = 0.45 + max(0, tracks["bottom"][2] - 1) * rules.track_pitch + rules.pad_y / 2
        origin = snap(y + bottom_depth)
        first_top = contact_y + 0.35
        top_height = first_top + max(0, tracks["top"][2] - 1) * rules.track_pitch + rules.pad_y / 2
        band_y.append(origin)
        channel_edges.append((snap(y), snap(origin + top_height)))
        y = origin + top_height + 0.45
        if band.ring:
            y += ring_margin + ring_width
        for track in tracks["bottom"][0]:
            track.y = snap(origin - 0.45 - tracks["bottom"][1][track.net] * rules.track_pitch)
        for track in tracks["top"][0]:
            track.y = snap(origin + first_top + tracks["top"][1][track.net] * rules.track_pitch)
    if nwell_start is not None:
        y += ring_margin
    top_rail = snap(y + 0.3)
    height = snap(top_rail + rail_height)
    right = snap(max(core_width + CORE_X - 0.4, max(placed.columns.values(), default=0) + 0.6))
    left = 0.0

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
        if band.kind != "pmos":
            continue
        origin = band_y[index]
        cells = [(item[1], item[2]) for item in band_draw[index] if item[0] == "cell"]
        shapes = [read_variant(cell, tech) for cell, _ in cells]
        x0 = min(x + shape.activ[0] for (_, x), shape in zip(cells, shapes)) - 0.18
        x1 = max(x + shape.activ[2] for (_, x), shape in zip(cells, shapes)) + 0.18
        y0 = min(shape.activ[1] for shape in shapes) - 0.3
        y1 = max(shape.activ[3] for shape in shapes) + 0.3
        draw.rect("pSD.drawing", x0, origin + y0, x1, origin + y1)

    # risers, vias and tracks
    via_points = {}
    for index, pins in enumerate(band_pins):
        origin = band_y[index]
        tracks = {(t.channel, t.net): t for channel in ("bottom", "top") for t in band_tracks[index][channel][0]}
        for pin in pins:
            track = tracks[(pin.channel, pin.net)]
            pin_y = origin + pin.y
            if pin.channel == "bottom":
                draw.rect("Metal1.drawing", pin.x - rules.m1_width / 2, track.y, pin.x + rules.m1_width / 2, pin_y + 0.01)
            else:
                draw.rect("Metal1.drawing", pin.x - rules.m1_width / 2, pin_y, pin.x + rules.m1_width / 2, track.y)
            draw.rect("Metal1.drawing", pin.x - rules.pad_x / 2, track.y - rules.pad_y / 2,
                      pin.x + rules.pad_x / 2, track.y + rules.pad_y / 2)
            draw.square("Via1.drawing", pin.x, track.y, rules.via)
        for track in tracks.values():
            draw.rect("Metal2.drawing", track.x0, track.y - rules.metal_width / 2, track.x1, track.y + rules.metal_width / 2)
            placed.tracks.append(track)
            if track.net in placed.columns:
                via_points.setdefault(track.net, []).append(track.y)
                draw.square("Via2.drawing", placed.columns[track.net], track.y, rules.via)

    # rails: p+ tap under VSS at the bottom, n+ tap under VDD at the top
    pad_w, pad_h = 0.3, 0.5
    for net, y0 in (("VSS", 0.0), ("VDD", top_rail)):
        y1 = y0 + rail_height
        draw.rect("Metal1.drawing", left, y0, right, y1)
        draw.rect("Activ.drawing", left + 0.4, y0 + 0.25, right - 0.4, y1 - 0.25)
        if net == "VSS":
            draw.rect("pSD.drawing", left + 0.3, y0 + 0.15, right - 0.3, y1 - 0.15)
        _contact_row(draw, rules, left + 0.5, right - 0.5, (y0 + y1) / 2)
        draw.label("Metal1.text", net, left + 0.6, (y0 + y1) / 2)
        if net in placed.columns:
            cx = placed.columns[net]
            ry = snap((y0 + y1) / 2)
            draw.rect("Metal2.drawing", cx - pad_w / 2, ry - pad_h / 2, cx + pad_w / 2, ry + pad_h / 2)
            draw.square("Via1.drawing", cx, ry, rules.via)
            draw.square("Via2.drawing", cx, ry, rules.via)
            via_points.setdefault(net, []).append(ry)

    # port pins on metal2 at the edges
    for net in PORTS:
        if net in ("VDD", "VSS") or net not in placed.columns:
            continue
        cx = placed.columns[net]
        py = snap(pad_h / 2 + 0.05) if net in BOTTOM_PORTS else snap(height - pad_h / 2 - 0.05)
        draw.rect("Metal2.drawing", cx - pad_w / 2, py - pad_h / 2, cx + pad_w / 2, py + pad_h / 2)
        draw.rect("Metal2.pin", cx - pad_w / 2, py - pad_h / 2, cx + pad_w / 2, py + pad_h / 2)
        draw.square("Via2.drawing", cx, py, rules.via)
        draw.label("Metal2.text", net, cx, py)
        via_points.setdefault(net, []).append(py)

    # metal3 columns
    partner = {}
    for a, b in matched_pairs:
        partner[a], partner[b] = b, a
    for net, cx in placed.columns.items():
        points = via_points.get(net, [])
        if len(points) < 2:
            raise LayoutError(f"net {net} has a column but reaches it {len(points)} times")
        reach = points + (via_points.get(partner[net], []) if partner.get(net) in placed.columns else [])
        y0 = min(reach) - rules.half_track
        y1 = max(max(reach) + rules.half_track, y0 + 0.8)
        draw.rect("Metal3.drawing", cx - rules.metal_width / 2, y0, cx + rules.metal_width / 2, y1)

    # internal net labels on their tracks
    for net in LABELLED:
        candidates = [t for t in placed.tracks if t.net == net]
        if not candidates:
            continue
        track = max(candidates, key=lambda t: t.x1 - t.x0)
        draw.label("Metal2.text", net, (track.x0 + track.x1) / 2, track.y)

    # guard ring around the input band, closed by the VSS rail
    for index, band in enumerate(circuit.bands):
        if not band.ring:
            continue
        low, high = channel_edges[index]
        entries = band_segments[index]
        x0 = min(origin + min(f.position for f in segment.fingers) * shape.pitch
                 for segment, shape, origin, _ in entries)
        x1 = max(origin + min(f.position for f in segment.fingers) * shape.pitch + width
                 for segment, shape, origin, width in entries)
        outer = (snap(x0 - ring_margin - ring_width), 0.25, snap(x1 + ring_margin + ring_width),
                 snap(high + ring_margin + ring_width))
        _ring(draw, rules, outer, ring_width, "pSD.drawing", rail="bottom", rail_edge=rail_height)
        placed.ring = outer

    # nwell with an n+ ring, closed by the VDD rail
    if nwell_start is not None:
        first = next(i for i, band in enumerate(circuit.bands) if band.kind == "pmos")
        outer = (left + 0.4, snap(nwell_start + 0.6), right - 0.4, top_rail + 0.55)
        _ring(draw, rules, outer, ring_width, None, rail="top", rail_edge=top_rail)
        draw.rect("NWell.drawing", left, nwell_start + 0.3, right, height)
        placed.well = outer

    draw.rect("prBoundary.drawing", left, 0, right, height)
    placed.bbox = (left, 0.0, right, height)
    library_out = gdstk.Library(circuit.cell, unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        library_out.add(cell)
    library_out.add(top)
    output.parent.mkdir(parents=True, exist_ok=True)
    partial = output.with_suffix(".partial")
    library_out.write_gds(str(partial))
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
    """A tap ring of Activ, contacts and Metal1 whose fourth side is the rail it runs into."""
    x0, y0, x1, y1 = outer
    sides = [(x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    sides.append((x0, y1 - width, x1, y1) if rail == "bottom" else (x0, y0, x1, y0 + width))
    for sx0, sy0, sx1, sy1 in sides:
        draw.rect("Activ.drawing", sx0, sy0, sx1, sy1)
        draw.rect("Metal1.drawing", sx0, sy0, sx1, sy1)
        if implant:
            draw.rect(implant, sx0 - 0.1, sy0 - 0.1, sx1 + 0.1, sy1 + 0.1)
    inset = width / 2
    if rail == "bottom":
        low, high, row = rail_edge + 0.2, y1 - width - 0.15, y1 - inset
    else:
        low, high, row = y0 + width + 0.15, rail_edge - 0.2, y0 + inset
    _contact_row(draw, rules, x0 + width + 0.15, x1 - width - 0.15, row)
    _contact_column(draw, rules, x0 + inset, low, high)
    _contact_column(draw, rules, x1 - inset, low, high)
