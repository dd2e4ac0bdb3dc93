from . import place
from .geometry import snap
from .route import RouteError, strap_to

RING_SPACE = 0.25
TAP = 0.3
CONTACT_PITCH = 0.34
IMPLANT = 0.18
TAP_IMPLANT = 0.03
EDGE_STRAP = 0.2


def _contacts(canvas, x0, y0, x1, y1, inset=0.0):
    """A row or column of contacts inside a tap, kept 0.07 from its activ and inset from its ends."""
    horizontal = x1 - x0 >= y1 - y0
    start, stop = (x0 + inset, x1 - inset) if horizontal else (y0 + inset, y1 - inset)
    count = max(1, int((stop - start - 0.3) // CONTACT_PITCH) + 1)
    first = snap((start + stop) / 2 - (count - 1) * CONTACT_PITCH / 2)
    for k in range(count):
        c = snap(first + k * CONTACT_PITCH)
        x, y = (c, (y0 + y1) / 2) if horizontal else ((x0 + x1) / 2, c)
        canvas.add("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08, "")


def tap(canvas, x0, y0, x1, y1, net, implant, inset=0.0):
    """Activ with contacts and Metal1 over it; implant marks a substrate tap."""
    canvas.add("Activ", x0, y0, x1, y1)
    canvas.add("Metal1", x0, y0, x1, y1, net)
    _contacts(canvas, x0, y0, x1, y1, inset)
    if implant:
        canvas.add("pSD", x0 - TAP_IMPLANT, y0 - TAP_IMPLANT, x1 + TAP_IMPLANT, y1 + TAP_IMPLANT)


def _extent(routing, names):
    items = [item for item in routing.placed if routing.rows[item.row].name in names]
    return snap(max(max(abs(item.span()[0]), abs(item.span()[1])) for item in items))


RING_ROWS = ("tail", "input_1", "input_2", "latch_n_1", "latch_n_2")


def ring(routing):
    """The p+ guard ring around the tail, the input pair and the latch NMOS quad, tied to VSS; returns the
    two heights of its bars."""
    canvas = routing.canvas
    inner = snap(_extent(routing, RING_ROWS) + RING_SPACE)
    outer = snap(inner + TAP)
    bottom = snap(routing.level("hold").top + place.BAR_GAP)
    top = snap(routing.level("latch_n_2").top + place.BAR_GAP)
    for y in (bottom, top):
        tap(canvas, -outer, y, outer, y + TAP, "VSS", True)
    for sign in (-1, 1):
        x0, x1 = sorted((sign * inner, sign * outer))
        tap(canvas, x0, bottom + TAP, x1, top, "VSS", True, inset=0.25)
    return inner, outer, bottom, top


def _rail_y(routing, lower, upper):
    return place.rail_y(routing.level(lower), routing.level(upper))


def supply_straps(routing, inner, bottom, top):
    """Each source diffusion on a rail reaches its bar, or the ring's side in Metal1."""
    canvas = routing.canvas
    reach = {"hold": bottom + TAP / 2, "tail": bottom + TAP / 2, "latch_n_2": top + TAP / 2,
             "precharge_xy": _rail_y(routing, "precharge_xy", "latch_p_1"),
             "latch_p_1": _rail_y(routing, "precharge_xy", "latch_p_1"),
             "latch_p_2": _rail_y(routing, "latch_p_2", "inverter_p"),
             "inverter_p": _rail_y(routing, "latch_p_2", "inverter_p"),
             "inverter_n": _rail_y(routing, "inverter_n", "generator_nmos"),
             "generator_nmos": _rail_y(routing, "inverter_n", "generator_nmos"),
             "generator_pmos": snap(routing.height - place.TOP_EDGE + 0.48 + TAP / 2)}
    for pin in routing.pins:
        if pin.kind != "diffusion" or pin.net not in ("VDD", "VSS"):
            continue
        name = routing.rows[pin.row].name
        if name in reach:
            strap_to(routing, pin, reach[name])
        elif name in ("input_1", "input_2", "latch_n_1"):
            variant = pin.placed.variant
            base = routing.levels[pin.row].origin_y(variant)
            side = inner if pin.x > 0 else -inner
            canvas.add("Metal1", min(pin.x - 0.08, side), base + variant.metal[0],
                       max(pin.x + 0.08, side), base + variant.metal[1], pin.net)
        else:
            raise RouteError(f"row {name}: no rail for the {pin.net} diffusion at x = {pin.x}")


WELL_ROWS = {"bitline_well": ("switch",), "well": ("precharge_xy", "latch_p_1", "latch_p_2", "inverter_p"),
             "generator_well": ("generator_pmos",)}
TAP_WIDTH = 0.45
TAP_SPACE = 0.2


def _row_box(routing, name):
    items = [item for item in routing.placed if routing.rows[item.row].name == name]
    level = routing.level(name)
    return (min(item.span()[0] for item in items), level.bottom, max(item.span()[1] for item in items),
            level.top)


IMPLANT_END = 0.3


def implants(routing):
    """One p+ implant over the pmos rows of each well, so that the gaps between strips and rows hold no
    notch; it reaches as far past the activ as the PCell's own. In the latch well the first row is
    narrower than the rest, and its implant stays narrow, so that the taps beside it keep their space."""
    for names in WELL_ROWS.values():
        boxes = [_row_box(routing, name) for name in names]
        first, rest = boxes[0], boxes[1:] or boxes[:1]
        top = max(box[3] for box in boxes) + IMPLANT_END
        routing.canvas.add("pSD", first[0] - IMPLANT, first[1] - IMPLANT_END, first[2] + IMPLANT, top)
        if len(boxes) > 1:
            routing.canvas.add("pSD", min(box[0] for box in rest) - IMPLANT, rest[0][1] - IMPLANT_END,
                               max(box[2] for box in rest) + IMPLANT, top)


def _tap_x(routing, names):
    inner = snap(_extent(routing, names) + IMPLANT + TAP_SPACE)
    return inner, snap(inner + TAP_WIDTH)


def half_width(routing):
    """Half the block's width: the widest of the ring, the wells with their taps, and every row."""
    rules = routing.canvas.rules
    reach = [_extent(routing, RING_ROWS) + RING_SPACE + TAP,
             _tap_x(routing, WELL_ROWS["well"][:1])[1] + rules.well_over_tap,
             _tap_x(routing, WELL_ROWS["bitline_well"])[1] + rules.well_over_tap,
             _extent(routing, WELL_ROWS["well"]) + rules.well_over_p,
             _extent(routing, WELL_ROWS["generator_well"]) + rules.well_over_p,
             _extent(routing, [row.name for row in routing.rows])]
    return snap(max(reach) + 0.1)


def well_rails(routing):
    """Heights of the VDD bars inside the latch well, where its taps sit."""
    return [_rail_y(routing, "precharge_xy", "latch_p_1"), _rail_y(routing, "latch_p_2", "inverter_p")]


def wells(routing, half):
    """The NWell of each pmos region with the n+ taps that tie it to VDD: beside the switch row, beside the
    narrow first row of the latch well, and along the top edge for the generator's well."""
    canvas, rules = routing.canvas, routing.canvas.rules
    for region, names in WELL_ROWS.items():
        boxes = [_row_box(routing, name) for name in names]
        x_reach = max(max(abs(box[0]), abs(box[2])) for box in boxes)
        y0, y1 = min(box[1] for box in boxes) - rules.well_over_p, max(box[3] for box in boxes) + rules.well_over_p
        x = x_reach + rules.well_over_p
        if region == "generator_well":
            y1 = routing.height
        else:
            inner, outer = _tap_x(routing, names[:1])
            x = max(x, outer + rules.well_over_tap)
            box = boxes[0]
            y = snap((box[1] + box[3]) / 2)
            for sign in (-1, 1):
                xa, xb = sorted((sign * inner, sign * outer))
                tap(canvas, xa, y - TAP / 2, xb, y + TAP / 2, "VDD", False)
                rail = 0.0 if region == "bitline_well" else well_rails(routing)[0]
                canvas.add("Metal1", xa, min(rail, y), xb, max(rail, y), "VDD")
        canvas.add("NWell", -x, max(0.0, y0), x, y1)


def rails(routing, half, ring_bottom, ring_top):
    """The Metal1 rails and bars and the edge straps in Metal3 that join each supply: VDD at the left
    edge and VSS at the right."""
    canvas = routing.canvas
    bars = well_rails(routing)
    for y in bars:
        canvas.add("Metal1", -half + 0.05, y - TAP / 2, half - 0.05, y + TAP / 2, "VDD")
    top = snap(routing.height - place.TOP_EDGE + 0.48)
    reach = snap(_extent(routing, WELL_ROWS["generator_well"]) + canvas.rules.well_over_p - canvas.rules.well_over_tap)
    tap(canvas, -reach, top, reach, top + TAP, "VDD", False)
    canvas.add("Metal1", -half + 0.05, top, half - 0.05, top + TAP, "VDD")
    # the bottom rail's strap stands on the rail so that its Metal2 landing ends at the block's edge
    bottom_vdd = snap(canvas.landing_size("Metal2", area=True)[1] / 2)
    canvas.add("Metal1", -half + 0.05, 0.0, half - 0.05, 0.17, "VDD")
    vss_bar = _rail_y(routing, "inverter_n", "generator_nmos")
    canvas.add("Metal1", -half + 0.05, vss_bar - TAP / 2, half - 0.05, vss_bar + TAP / 2, "VSS")
    for sign in (-1, 1):
        x0, x1 = sorted((sign * (half - 0.05), sign * (half - 0.6)))
        canvas.add("Metal1", x0, ring_bottom, x1, ring_bottom + TAP, "VSS")
        canvas.add("Metal1", x0, ring_top, x1, ring_top + TAP, "VSS")
    left, right = -half + EDGE_STRAP, half - EDGE_STRAP
    for y in [bottom_vdd, top + TAP / 2] + bars:
        canvas.stack(left, y, "VDD", 1, 3, alone=(2,))
        canvas.column("VDD", left, y)
    for y in (ring_bottom + TAP / 2, ring_top + TAP / 2, vss_bar):
        canvas.stack(right, y, "VSS", 1, 3, alone=(2,))
        canvas.column("VSS", right, y)
    return top, vss_bar


# a screen keeps this far from the Metal4 on either side; the latch jumpers, LATCH_JUMPER_GAP apart, are
# one group and get no screen between them
SCREEN_CLEARANCE = 0.3
# groups further apart than this couple too little to need a screen, and a screen across the block
# couples to every wire under it
SCREEN_REACH = 2.0


def screens(routing, below):
    """Metal4 screens on VDD across the block in every gap between the Metal4 groups under the height
    below that leaves room for one and is no wider than SCREEN_REACH. Each pair of crossing jumpers lies with one jumper over the other, so
    without a screen the lower jumper sees the Metal4 below it and the upper one the Metal4 above, and
    the extracted coupling of ox and oy to x and pt differs by a few hundredths of a femtofarad, several
    millivolts of offset; a screen between every two groups leaves each jumper only its own pair."""
    canvas = routing.canvas
    rules = canvas.rules
    bands = []
    for shape in sorted(canvas.shapes_on("Metal4.drawing"), key=lambda shape: shape.box[1]):
        low, high = shape.box[1], shape.box[3]
        if low >= below:
            continue
        if bands and low < bands[-1][1] + 2 * SCREEN_CLEARANCE + rules.metal_width:
            bands[-1][1] = max(bands[-1][1], high)
        else:
            bands.append([low, high])
    left = snap(-routing.half_width + EDGE_STRAP)
    placed = []
    for (_, top), (bottom, _) in zip(bands, bands[1:]):
        if bottom - top > SCREEN_REACH:
            continue
        y = snap((top + bottom) / 2)
        canvas.wire("Metal4", left, y, -left, y, "VDD")
        canvas.via(3, left, y, "VDD")
        canvas.column("VDD", left, y)
        placed.append(y)
    return placed
