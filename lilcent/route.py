from dataclasses import dataclass, field

from . import place
from .canvas import Canvas, CanvasError
from .geometry import snap

GAP = 0.21
STUB_AREA_LENGTH = 0.72


class RouteError(Exception):
    pass


@dataclass
class Routing:
    """Where everything goes, in um about the block's axis, before it is drawn."""
    rows: list
    placed: list
    levels: list
    pins: list
    canvas: Canvas
    height: float
    half_width: float = 0.0
    index: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)

    def row(self, name):
        return self.index[name]

    def level(self, name):
        return self.levels[self.index[name]]

    def find(self, row, kind, net):
        found = sorted((pin for pin in self.pins if pin.row == self.index[row] and pin.kind == kind
                        and pin.net == net), key=lambda pin: pin.x)
        if not found:
            raise RouteError(f"row {row} has no {kind} pin on {net}")
        return found

    def strap_centre(self, row):
        """The height at which a via lands on every diffusion strap of a row."""
        level = self.level(row)
        items = [item for item in self.placed if item.row == self.index[row]]
        shortest = min(items, key=lambda item: item.variant.height).variant
        low, high = shortest.metal
        base = level.origin_y(shortest)
        return snap(base + (low + high) / 2)


# drawing helpers

def _gate_poly(routing, pin):
    """Poly from the gate of every finger of the group to the row's pad level; returns that level and each
    finger's poly edges."""
    level = routing.levels[pin.row]
    y = level.pad()
    variant = pin.placed.variant
    end = level.origin_y(variant) + (variant.gate[3] if level.gates == "up" else variant.gate[1])
    edges = []
    for finger in pin.fingers:
        x0, x1 = pin.placed.x(finger) + variant.gate[0], pin.placed.x(finger) + variant.gate[2]
        routing.canvas.add("GatPoly", x0, end, x1, y, "")
        edges.append((x0, x1))
    return y, edges


def gate_contact(routing, pin):
    """Poly from every finger of the group to a bridge at the pad level, the contact and its Metal1 pad."""
    canvas, rules = routing.canvas, routing.canvas.rules
    y, edges = _gate_poly(routing, pin)
    xs = [x for edge in edges for x in edge]
    pad = rules.poly_pad
    if len(pin.fingers) > 1:
        canvas.add("GatPoly", min(xs), y - pad / 2, max(xs), y + pad / 2, "")
    canvas.add("GatPoly", pin.x - pad / 2, y - pad / 2, pin.x + pad / 2, y + pad / 2, "")
    canvas.add("Cont", pin.x - rules.contact / 2, y - rules.contact / 2, pin.x + rules.contact / 2,
               y + rules.contact / 2, pin.net)
    canvas.add("Metal1", pin.x - 0.16, y - rules.pad_long / 2, pin.x + 0.16, y + rules.pad_long / 2, pin.net)
    return pin.x, y


def _strap(pin, levels):
    """Bottom and top of the pin's diffusion strap."""
    variant = pin.placed.variant
    base = levels[pin.row].origin_y(variant)
    return base + variant.metal[0], base + variant.metal[1]


def strap_to(routing, pin, y):
    """Metal1 from the pin's diffusion strap to height y."""
    low, high = _strap(pin, routing.levels)
    if low <= y <= high:
        return False
    half = routing.canvas.rules.m1_width / 2
    routing.canvas.add("Metal1", pin.x - half, min(y, low), pin.x + half, max(y, high), pin.net)
    return True


FLAT_LANDING = (0.34, 0.27)
UPRIGHT_LANDING = (0.21, 0.44)


def _strap_landing(routing, pin, y):
    """Metal1 of full area around a via on a diffusion strap that nothing else joins in Metal1: upright
    and kept inside a tall strap, flat on a short one."""
    low, high = _strap(pin, routing.levels)
    if high - low >= UPRIGHT_LANDING[1]:
        width, height = UPRIGHT_LANDING
        bottom = min(max(low, y - height / 2), high - height)
    else:
        width, height = FLAT_LANDING
        bottom = y - height / 2
    routing.canvas.add("Metal1", pin.x - width / 2, bottom, pin.x + width / 2, bottom + height, pin.net)


def land(routing, pin, y, high=2, alone=(), along="y"):
    """A via stack from the pin's strap or pad up to metal number high at height y; along sets the
    direction of the landings that stand alone."""
    if pin.kind == "diffusion" and not strap_to(routing, pin, y):
        _strap_landing(routing, pin, y)
    routing.canvas.stack(pin.x, y, pin.net, 1, high, along=along, alone=alone)


def stub(routing, net, y, x0, x1, metal="Metal2"):
    """A horizontal wire at y between x0 and x1, lengthened at the end away from the axis when it is too
    short to meet the metal's area rule."""
    low, high = sorted((x0, x1))
    end = routing.canvas.rules.pad_long / 2
    short = STUB_AREA_LENGTH - (high - low) - 2 * end
    if short > 0:
        if abs(low) > abs(high) or (abs(low) == abs(high) and low < 0):
            low -= short
        else:
            high += short
    routing.canvas.wire(metal, low, y, high, y, net)


def join(routing, net, y, pins, column, upright=True, layer="Metal3"):
    """Land each pin at y, run a Metal2 stub over them and the column's x, and drop the column there; a
    lone diffusion pin under its column gets an upright landing of full area instead of a stub, unless
    upright is false. A Metal2 column grows straight from the stub."""
    if upright and len(pins) == 1 and pins[0].kind == "diffusion" and abs(pins[0].x - column) < 1e-6:
        land(routing, pins[0], y, 2, alone=(2,))
    else:
        for pin in pins:
            land(routing, pin, y)
        xs = [pin.x for pin in pins] + [column]
        stub(routing, net, y, min(xs), max(xs))
    if layer != "Metal2":
        routing.canvas.via(2, column, y, net)
    routing.canvas.column(net, column, y, layer)


# columns of the core

def core_columns(routing):
    """Metal3 x of every core net, taken from the pins they land on; each left column has its image."""
    x_out = routing.find("input_1", "diffusion", "x")[-1].x
    columns = {
        "x_in": routing.find("latch_n_1", "diffusion", "x")[0].x,
        "x_out": x_out,
        "ox_out": routing.find("latch_n_1", "diffusion", "ox")[0].x,
        "ox_in": routing.find("latch_n_2", "diffusion", "ox")[0].x,
        "tail": routing.find("input_1", "diffusion", "tail")[-1].x,
    }
    pitch = routing.canvas.rules.metal_pitch
    columns["hold_in"] = snap(x_out + pitch + 0.1)
    columns["hold_out"] = snap(columns["hold_in"] + pitch + 0.1)
    return columns


def _tie(routing, row, rail, aside=False):
    """Every dummy of the row gets a gate contact tied in Metal1 to its rail diffusion at the row's end;
    aside puts the contact over the rail diffusion itself, as narrow as the strap, so that a Metal1 line
    on the dummy's other side passes only the strap."""
    canvas = routing.canvas
    index = routing.row(row)
    for item in [item for item in routing.placed if item.row == index]:
        for finger in item.segment.fingers:
            if not finger.dummy:
                continue
            sides = [item.x(finger) + offset for offset, net in zip(item.variant.columns, (finger.left, finger.right))
                     if net == rail]
            outer = max(sides, key=abs)
            column = next(p for p in routing.pins if p.kind == "diffusion" and p.row == index
                          and abs(p.x - outer) < 1e-6)
            pin = place.Pin(rail, item.gate(finger), "gate", index, [finger], item)
            if aside:
                strap_to(routing, column, _narrow_contact(routing, pin, outer, outer))
                continue
            x, y = gate_contact(routing, pin)
            strap_to(routing, column, y)
            canvas.add("Metal1", min(x, outer) - 0.08, y - canvas.rules.pad_long / 2, max(x, outer) + 0.08,
                       y + canvas.rules.pad_long / 2, rail)


def route_switch(routing, columns):
    canvas = routing.canvas
    hold_y = routing.level("hold").pad()
    for net, side in (("hbl", -1), ("hblb", 1)):
        straps = [pin for pin in routing.find("switch", "diffusion", net)]
        for pin in straps:
            strap_to(routing, pin, hold_y)
        inner = side * columns["hold_in"]
        xs = [pin.x for pin in straps] + [inner]
        canvas.add("Metal1", min(xs) - 0.08, hold_y - canvas.rules.pad_long / 2, max(xs) + 0.08,
                   hold_y + canvas.rules.pad_long / 2, net)
        canvas.stack(inner, hold_y, net, 1, 2, alone=(2,))
        canvas.via(2, inner, hold_y, net)
        canvas.column(net, inner, hold_y)
    for pin in routing.find("hold", "gate", "hbl") + routing.find("hold", "gate", "hblb"):
        gate_contact(routing, pin)
    for net in ("BL", "BLB"):
        pin = routing.find("switch", "diffusion", net)[0]
        y = routing.strap_centre("switch")
        land(routing, pin, y)
        top = snap(y + canvas.rules.pad_long / 2)
        width = snap(canvas.rules.metal_area / top + 0.01)
        canvas.add("Metal2", pin.x - width / 2, 0.0, pin.x + width / 2, top, net)
    pads = [gate_contact(routing, pin) for pin in routing.find("switch", "gate", "ps")]
    for x, y in pads:
        canvas.via(1, x, y, "ps")
    stub(routing, "ps", pads[0][1], min(x for x, _ in pads), max(x for x, _ in pads))


def route_tail(routing, columns):
    canvas, rules = routing.canvas, routing.canvas.rules
    tail, first, second = routing.level("tail"), routing.level("input_1"), routing.level("input_2")
    bus = snap((tail.top + first.bottom) / 2)
    inputs = routing.find("input_1", "diffusion", "tail")
    own = routing.find("tail", "diffusion", "tail")
    for pin in inputs + own:
        strap_to(routing, pin, bus)
    xs = [pin.x for pin in inputs + own]
    end = rules.pad_long / 2
    canvas.add("Metal1", min(xs) - end, bus - rules.pad_short / 2, max(xs) + end, bus + rules.pad_short / 2,
               "tail")
    y = routing.strap_centre("input_2")
    for pin in inputs:
        canvas.via(1, pin.x, bus, "tail")
        canvas.landing("Metal2", pin.x, bus, "tail", along="x", area=True)
        canvas.via(2, pin.x, bus, "tail")
        canvas.column("tail", pin.x, bus)
    for pin in routing.find("input_2", "diffusion", "tail"):
        land(routing, pin, y, 2, alone=(2,))
        canvas.via(2, pin.x, y, "tail")
        canvas.column("tail", pin.x, y)
    for pin in routing.find("tail", "gate", "pt"):
        gate_contact(routing, pin)


def route_input(routing, columns):
    first, second = "input_1", "input_2"
    y_first = routing.strap_centre(first)
    y_second = snap(routing.level(second).top + place.above(routing.canvas.rules))
    for net, sign in (("x", 1), ("y", -1)):
        join(routing, net, y_first, routing.find(first, "diffusion", net), sign * columns["x_out"])
        join(routing, net, y_second, routing.find(second, "diffusion", net), sign * columns["x_in"])
    for row, inner_net in ((first, "hblb"), (second, "hbl")):
        for net in ("hbl", "hblb"):
            pin = routing.find(row, "gate", net)[0]
            x, y = gate_contact(routing, pin)
            side = -1 if pin.x < 0 else 1
            column = side * (columns["hold_out"] if row == first else columns["hold_in"])
            routing.canvas.via(1, x, y, net)
            stub(routing, net, y, x, column)
            routing.canvas.via(2, column, y, net)
            routing.canvas.column(net, column, y)
    _jumpers(routing, columns, y_second)
    for row in (first, second):
        _tie(routing, row, "VSS")


def _jumpers(routing, columns, high):
    """Metal4 joins each of x and y between its two columns, once, below high, where the input's columns
    all pass both jumpers and the latch outputs' columns have not begun, so that each jumper crosses the
    image of what the other crosses."""
    canvas = routing.canvas
    pitch = canvas.rules.metal_pitch
    low = snap(high - 2 * pitch)
    for net, y, sign in (("x", snap(high - pitch), 1), ("y", low, -1)):
        inner, outer = sign * columns["x_in"], sign * columns["x_out"]
        for x in (inner, outer):
            # both nets' columns reach the lower jumper, so that each jumper has the same columns beside it
            canvas.column(net, x, low)
            canvas.column(net, x, y)
            canvas.via(3, x, y, net)
            canvas.landing("Metal4", x, y, net, along="x")
        canvas.wire("Metal4", inner, y, outer, y, net)


def route_hold_columns(routing, columns):
    """The hold nodes run from the switches to the input's lower row on the outer columns, crossing once in
    Metal4 over the hold capacitors."""
    canvas = routing.canvas
    hold = routing.level("hold")
    pitch = canvas.rules.metal_pitch
    for net, y, sign in (("hbl", snap((hold.bottom + hold.top - pitch) / 2), -1),
                         ("hblb", snap((hold.bottom + hold.top + pitch) / 2), 1)):
        inner, outer = sign * columns["hold_in"], -sign * columns["hold_out"]
        for x in (inner, outer):
            canvas.column(net, x, y)
            canvas.via(3, x, y, net)
            canvas.landing("Metal4", x, y, net, along="x")
        canvas.wire("Metal4", inner, y, outer, y, net)


def _outer(columns, net):
    """The trunk of a latch output, left for ox and its image for oy."""
    return columns["ox_out"] if net == "ox" else -columns["ox_out"]


def _inner(columns, net):
    """The inner column of a latch output, a Metal2 run from the PMOS quad's upper-row drain to the
    inverters."""
    return columns["ox_in"] if net == "ox" else -columns["ox_in"]


# a quad's gate contact sits this far from its gate toward the Metal1 line it joins, so that the line of
# the other output passes beside it
CONTACT_SHIFT = 0.11


def _narrow_contact(routing, pin, x, line):
    """The gate group's poly carried to a contact at x on the pad level, with Metal1 no wider than the
    contact, run over to the Metal1 line at line."""
    canvas, rules = routing.canvas, routing.canvas.rules
    y, edges = _gate_poly(routing, pin)
    pad, contact = rules.poly_pad, rules.contact
    canvas.add("GatPoly", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, "")
    for x0, x1 in edges:
        if x1 < x - pad / 2 or x0 > x + pad / 2:
            canvas.add("GatPoly", min(x0, x - pad / 2), y - pad / 2, max(x1, x + pad / 2), y + pad / 2, "")
    canvas.add("Cont", x - contact / 2, y - contact / 2, x + contact / 2, y + contact / 2, pin.net)
    half = snap(contact / 2 + rules.m1_end)
    width = rules.m1_width / 2
    canvas.add("Metal1", min(x - contact / 2, line - width), y - half, max(x + contact / 2, line + width), y + half,
               pin.net)
    return y


def _strap_end(routing, pin, toward):
    """The end of the pin's diffusion strap that faces height toward."""
    low, high = _strap(pin, routing.levels)
    return high if toward > high else low


def _latch_pin(routing, row, kind, net):
    """The one pin of net in the latch segments of a quad row, leaving out the precharge beside them."""
    found = [pin for pin in routing.find(row, kind, net) if pin.placed.segment.name.startswith(row)]
    if len(found) != 1:
        raise RouteError(f"row {row} has {len(found)} latch {kind} pins on {net}, not one")
    return found[0]


def check_planar(net, outer, gates, inner):
    """A quad half routes in Metal1 only when the lower row's drain of net lies outermost, the upper row's
    drain of the other output innermost and both gates between them, all on one side of the axis."""
    if not all(outer * x > 0 for x in gates + [inner]) or not all(abs(outer) > abs(x) > abs(inner) for x in gates):
        raise RouteError(f"the quad half of {net} has its drain at {outer}, the gates at {gates} and the other "
                         f"output's drain at {inner}, so its Metal1 lines would cross")


def _quad_lines(routing, first, second, net):
    """The half of a quad where net has the outer drain of the lower row, in Metal1: net climbs from that
    drain to its gate contact in the upper row, and the other output climbs from its gate contact in the
    lower row to its inner drain in the upper row, so the two lines never cross."""
    other = {"ox": "oy", "oy": "ox"}[net]
    outer = _latch_pin(routing, first, "diffusion", net)
    inner = _latch_pin(routing, second, "diffusion", other)
    gate_high = _latch_pin(routing, second, "gate", net)
    gate_low = _latch_pin(routing, first, "gate", other)
    check_planar(net, outer.x, [gate_high.x, gate_low.x], inner.x)
    sign = 1 if outer.x > 0 else -1
    high = _narrow_contact(routing, gate_high, snap(gate_high.x + sign * CONTACT_SHIFT), outer.x)
    low = _narrow_contact(routing, gate_low, snap(gate_low.x - sign * CONTACT_SHIFT), inner.x)
    half = snap(routing.canvas.rules.contact / 2 + routing.canvas.rules.m1_end)
    routing.canvas.wire("Metal1", outer.x, _strap_end(routing, outer, high), outer.x, high + half, net, ends=False)
    routing.canvas.wire("Metal1", inner.x, low - half, inner.x, _strap_end(routing, inner, low), other, ends=False)
    return outer.x, inner.x, low, high


def _quad(routing, first, second, lower):
    """Both halves of a quad in Metal1 and the one crossing: each output's two lines are joined by a
    Metal2 bar across the axis at one of the two gate levels, lower naming the output whose bar lies
    below."""
    canvas = routing.canvas
    lines = {}
    for net in ("ox", "oy"):
        lines[net] = _quad_lines(routing, first, second, net)
    for net, other in (("ox", "oy"), ("oy", "ox")):
        outer, _, low, high = lines[net]
        inner = lines[other][1]
        y = low if net == lower else high
        for x in (outer, inner):
            canvas.landing("Metal1", x, y, net)
            canvas.via(1, x, y, net)
        canvas.wire("Metal2", outer, y, inner, y, net)


def route_latch_n(routing, columns):
    first, second = "latch_n_1", "latch_n_2"
    y_first, y_second = routing.strap_centre(first), routing.strap_centre(second)
    for net in ("ox", "oy"):
        pin = routing.find(first, "diffusion", net)[0]
        join(routing, net, y_first, [pin], pin.x)
    # x and y drop in Metal1 straight onto the inner drain of the input row below
    half = routing.canvas.rules.m1_width / 2
    for net, sign in (("x", -1), ("y", 1)):
        pin = routing.find(first, "diffusion", net)[0]
        below = min(routing.find("input_2", "diffusion", net), key=lambda other: abs(other.x - pin.x))
        routing.canvas.add("Metal1", min(pin.x, below.x) - half, _strap_end(routing, below, y_first),
                           max(pin.x, below.x) + half, _strap_end(routing, pin, routing.level("input_2").top),
                           net)
        join(routing, net, y_second, routing.find(second, "diffusion", net), -sign * columns["x_out"])
    _quad(routing, first, second, "oy")
    for row in (first, second):
        _tie(routing, row, "VSS", aside=True)


def latch_p_middle(routing):
    """Halfway between the PMOS quad's two gate levels."""
    return snap((routing.level("latch_p_1").pad() + routing.level("latch_p_2").pad()) / 2)


def route_latch_p(routing, columns):
    xy = "precharge_xy"
    y = routing.strap_centre(xy)
    for net, sign in (("x", 1), ("y", -1)):
        join(routing, net, y, routing.find(xy, "diffusion", net), sign * columns["x_out"])
    first, second = "latch_p_1", "latch_p_2"
    for net in ("ox", "oy"):
        join(routing, net, routing.strap_centre(first), routing.find(first, "diffusion", net), _outer(columns, net))
        join(routing, net, routing.strap_centre(second), routing.find(second, "diffusion", net),
             _inner(columns, net), layer="Metal2")
    # oy's bar lies below in both quads, so that the pt stack between the quads has ox's bar below it
    # and oy's above it; the pt branch runs halfway between this quad's two bars
    _quad(routing, first, second, "oy")
    for row in (first, second):
        _tie(routing, row, "VDD", aside=True)
    for row in (xy, first, second):
        for pin in routing.find(row, "gate", "pt"):
            gate_contact(routing, pin)


def _poly(canvas, x0, y0, x1, y1, width=0.13):
    """A poly path up from (x0, y0) to (x1, y1) with its one jog at y0's end."""
    half = width / 2
    canvas.add("GatPoly", x0 - half, y0, x0 + half, y1 if x0 == x1 else y0 + width, "")
    if x0 != x1:
        canvas.add("GatPoly", min(x0, x1) - half, y0, max(x0, x1) + half, y0 + width, "")
        canvas.add("GatPoly", x1 - half, y0, x1 + half, y1, "")


def _contact(canvas, x, y, net, via=True):
    """A poly contact with its Metal1 pad, and the via up to Metal2 unless via is false."""
    rules = canvas.rules
    pad = rules.poly_pad
    canvas.add("GatPoly", x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2, "")
    canvas.add("Cont", x - rules.contact / 2, y - rules.contact / 2, x + rules.contact / 2, y + rules.contact / 2,
               net)
    canvas.add("Metal1", x - 0.16, y - rules.pad_long / 2, x + 0.16, y + rules.pad_long / 2, net)
    if via:
        canvas.via(1, x, y, net)


def _inverter_gates(routing):
    """Gate x and net of every PMOS finger of the inverters, and the x of the NMOS gates, each of which
    must lie on a PMOS gate of its net."""
    found = {}
    for row in ("inverter_p", "inverter_n"):
        found[row] = {item.gate(f): f.g for item in routing.placed if item.row == routing.row(row)
                      for f in item.segment.fingers if not f.dummy}
    for x, net in found["inverter_n"].items():
        if found["inverter_p"].get(x) != net:
            raise RouteError(f"the inverter NMOS gate on {net} at x = {x} has no PMOS gate of its net above it")
    return found["inverter_p"], set(found["inverter_n"])


def route_inverters(routing, columns):
    """The inverter rows face each other and every PMOS gate runs straight up in poly to the NMOS gate on
    its line; all lines are contacted at one level between the rows. On each side one output has one line,
    which a Metal2 stub joins to its outer column; the other output has two neighbouring lines, which a
    Metal1 bar joins to its inner column, coming up from the PMOS quad. The two sides are images."""
    canvas = routing.canvas
    lower, upper = routing.level("inverter_p"), routing.level("inverter_n")
    y = snap(lower.top + place.PAD)
    gates, shared = _inverter_gates(routing)
    for x, net in gates.items():
        _poly(canvas, x, lower.top + 0.1, x, upper.bottom - 0.1 if x in shared else y)
    half = canvas.rules.pad_long / 2
    for sign in (-1, 1):
        for net in ("ox", "oy"):
            xs = sorted(x for x, other in gates.items() if other == net and x * sign > 0)
            outer = _outer(columns, net)
            if outer * sign > 0:
                for x in xs:
                    _contact(canvas, x, y, net)
                stub(routing, net, y, min(xs + [outer]), max(xs + [outer]))
                canvas.via(2, outer, y, net)
                canvas.column(net, outer, y)
                continue
            inner = _inner(columns, net)
            for x in xs:
                _contact(canvas, x, y, net, via=False)
            low, high = min(xs + [inner]), max(xs + [inner])
            canvas.add("Metal1", low - 0.16, y - half, high + 0.16, y + half, net)
            canvas.stack(inner, y, net, 1, 2)
            canvas.column(net, inner, y, "Metal2")
    _inverter_outputs(routing, columns)


def _inverter_outputs(routing, columns):
    """On each side of each row one output has the outer diffusion and the other the inner one. Each side
    has a column for its outer output over the PMOS row's outer diffusion and one for its inner output
    outside the latch outputs' columns; Q joins its two columns in Metal4 at the PMOS row's strap and QB
    its two at the NMOS row's strap, the one crossing between the outputs, and each leaves on its inner
    column."""
    canvas = routing.canvas
    inner = snap(abs(columns["ox_out"]) + 0.435)
    straps = {row: routing.strap_centre(row) for row in ("inverter_p", "inverter_n")}
    outer = max(pin.x for pin in routing.find("inverter_p", "diffusion", "QB"))
    placed = {}
    for row, y in straps.items():
        for net in ("Q", "QB"):
            for pin in routing.find(row, "diffusion", net):
                sign = 1 if pin.x > 0 else -1
                p_pin = [p for p in routing.find("inverter_p", "diffusion", net) if p.x * sign > 0][0]
                column = sign * (outer if abs(p_pin.x) > inner else inner)
                join(routing, net, y, [pin], column, upright=False)
                placed.setdefault(net, set()).add(column)
    routing.outputs = {}
    for net, row in (("Q", "inverter_p"), ("QB", "inverter_n")):
        xs = sorted(placed[net])
        y = straps[row]
        for x in xs:
            canvas.via(3, x, y, net)
        canvas.wire("Metal4", xs[0], y, xs[-1], y, net)
        leaving = min(xs, key=abs)
        routing.outputs[net] = (leaving, y)


def build(rows, variant_of, rules):
    """Place, stack and route every row; returns the routing with all its shapes."""
    from . import supplies
    placed = place.arrange(rows, variant_of, GAP)
    levels, height = place.stack(rows, placed, rules)
    routing = Routing(rows, placed, levels, place.pins(placed), Canvas(rules), height,
                      index={row.name: index for index, row in enumerate(rows)})
    columns = core_columns(routing)
    for step in (route_switch, route_tail, route_input, route_hold_columns, route_latch_n, route_latch_p,
                 route_inverters):
        step(routing, columns)
    routing.half_width = supplies.half_width(routing)
    inner, _, bottom, top = supplies.ring(routing)
    supplies.supply_straps(routing, inner, bottom, top)
    supplies.implants(routing)
    supplies.wells(routing, routing.half_width)
    supplies.rails(routing, routing.half_width, bottom, top)
    return routing
