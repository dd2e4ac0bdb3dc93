import gdstk

from . import generator, place, route, supplies
from .circuit import LABELLED
from .geometry import snap

PIN_HEIGHT = 0.5
TRUNK_SPACE = 0.41


def _stack(routing, x, y, net, low, high, along="y"):
    """Vias from metal number low to metal number high at one point, every metal between them landed
    with its full area."""
    routing.canvas.stack(x, y, net, low, high, along=along, alone=tuple(range(low + 1, high)))


def outputs(routing):
    """Q and QB climb from their inverter columns in Metal5, over the generator, which its router leaves
    free of Metal5, to Metal2 pins on the output edge."""
    canvas = routing.canvas
    pin_y = snap(routing.height - PIN_HEIGHT / 2)
    for net, (x, high) in sorted(routing.outputs.items()):
        canvas.via(4, x, high, net)
        canvas.column(net, x, high, "Metal5")
        canvas.column(net, x, pin_y, "Metal5")
        _stack(routing, x, pin_y, net, 2, 5, along="x")
        _pin(routing, net, x)


def _pin(routing, net, x):
    top = routing.height
    routing.canvas.add("Metal2", x - 0.145, top - PIN_HEIGHT, x + 0.145, top, net)
    routing.pins_at[net] = ("Metal2.text", x, snap(top - PIN_HEIGHT / 2))


def trunks(routing, leaving):
    """pt runs down the axis in Metal5 to every tail and precharge gate; ps runs down in a Metal5 pair
    either side of it to the switch gates."""
    canvas = routing.canvas
    pt_x, pt_top = leaving["pt"]
    ps_x, ps_top = leaving["ps"]
    _tail(canvas, pt_x, pt_top, "pt", 1)
    canvas.via(3, pt_x, pt_top, "pt")
    canvas.landing("Metal4", pt_x, pt_top, "pt", along="x", area=True)
    canvas.via(4, pt_x, pt_top, "pt")
    canvas.column("pt", pt_x, pt_top, "Metal5")
    _tail(canvas, ps_x, ps_top, "ps", -1)
    canvas.via(3, ps_x, ps_top, "ps")
    canvas.wire("Metal4", min(ps_x, -TRUNK_SPACE), ps_top, TRUNK_SPACE, ps_top, "ps")
    bus = routing.level("switch").pad()
    for sign in (-1, 1):
        x = sign * TRUNK_SPACE
        canvas.via(4, x, ps_top, "ps")
        _stack(routing, x, bus, "ps", 2, 5, along="x")
        canvas.column("ps", x, bus, "Metal5")
        canvas.column("ps", x, ps_top, "Metal5")
    _pt_branches(routing, pt_x)


def _tail(canvas, x, y, net, direction):
    """A Metal3 landing as narrow as a column, long enough for the area rule, that runs from the via away
    from the generator (direction 1 up, -1 down), where the router left no other wire."""
    rules = canvas.rules
    length = snap(rules.metal_area / rules.metal_width + 0.03)
    near, far = y - direction * rules.pad_long / 2, y + direction * (length - rules.pad_long / 2)
    canvas.add("Metal3", x - rules.metal_width / 2, min(near, far), x + rules.metal_width / 2, max(near, far), net)


def _pt_branches(routing, x):
    canvas = routing.canvas
    tail = routing.find("tail", "gate", "pt")[0]
    y = routing.level("tail").pad()
    canvas.via(1, tail.x, y, "pt")
    _stack(routing, tail.x, y, "pt", 1, 5)
    canvas.column("pt", x, y, "Metal5")
    # the x and y precharge gates meet the trunk by one stack on the axis; the PMOS quad's precharge gates
    # by a Metal4 branch halfway between the quad's two latch jumpers, so that pt comes no nearer to
    # either output
    pad = routing.find("precharge_xy", "gate", "pt")[0]
    low = routing.level("precharge_xy").pad()
    canvas.via(1, pad.x, low, "pt")
    canvas.stack(pad.x, low, "pt", 2, 4, along="x", alone=(2, 3, 4))
    canvas.via(4, x, low, "pt")
    canvas.column("pt", x, low, "Metal5")
    middle = route.latch_p_middle(routing)
    sides = sorted({pin.x for row in ("latch_p_1", "latch_p_2") for pin in routing.find(row, "gate", "pt")})
    first, second = routing.level("latch_p_1").pad(), routing.level("latch_p_2").pad()
    for side in sides:
        canvas.via(1, side, first, "pt")
        canvas.via(1, side, second, "pt")
        canvas.wire("Metal2", side, first, side, second, "pt")
        canvas.stack(side, middle, "pt", 2, 4, along="x", alone=(3,))
    canvas.wire("Metal4", min(sides), middle, max(sides), middle, "pt")
    canvas.via(4, x, middle, "pt")
    canvas.column("pt", x, middle, "Metal5")


def labels(routing):
    """Each port on its pin and each inner net on a Metal2 shape of its own, in the top cell."""
    found = []
    shapes = routing.canvas.shapes
    for net in LABELLED:
        own = [shape for shape in shapes if shape.net == net and shape.layer == "Metal2.drawing"]
        if own:
            box = max(own, key=lambda shape: (shape.box[2] - shape.box[0]) * (shape.box[3] - shape.box[1])).box
            found.append(("Metal2.text", net, snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)))
    for net, (layer, x, y) in routing.pins_at.items():
        found.append((layer, net, x, y))
    return found


def build(routing):
    routing.pins_at = {}
    for net in ("BL", "BLB"):
        pin = routing.find("switch", "diffusion", net)[0]
        routing.pins_at[net] = ("Metal2.text", pin.x, 0.2)
    outputs(routing)
    routing.canvas.draw_columns()
    leaving = generator.route_generator(routing, {"pt": (0.0, "top"), "ps": (-2 * generator.GRID_STEP, "bottom"),
                                                  "EN": (-2 * generator.GRID_STEP, "top")})
    en_x, en_y = leaving["EN"]
    routing.canvas.add("Metal2", en_x - 0.1, en_y - 0.145, en_x + 0.1, routing.height, "EN")
    routing.pins_at["EN"] = ("Metal2.text", en_x, snap(routing.height - PIN_HEIGHT / 2))
    trunks(routing, leaving)
    half = routing.half_width
    # on the full-width rail under the generator, not the ring, so that the pin does not hang on the ring
    routing.pins_at["VSS"] = ("Metal1.text", snap(-half + 1.0), snap(place.rail_y(routing.level("inverter_n"),
                                                                                  routing.level("generator_nmos"))))
    routing.pins_at["VDD"] = ("Metal1.text", snap(-half + 1.0), snap(routing.height - place.TOP_EDGE + 0.48
                                                                        + supplies.TAP / 2))
    supplies.screens(routing, routing.strap_centre("inverter_n"))
    routing.canvas.draw_columns()
    routing.canvas.close_gaps()
    routing.labels = labels(routing)


def lengths(routing):
    """Routed length of each net on each metal in um: the drawn area of the net's metal, overlaps counted
    once, over the metal's minimum width. The device cells' own metal is not counted."""
    rules = routing.canvas.rules
    boxes = {}
    for shape in routing.canvas.shapes:
        layer = shape.layer.split(".")[0]
        if shape.net and layer.startswith("Metal"):
            boxes.setdefault((shape.net, layer), []).append(gdstk.rectangle(shape.box[:2], shape.box[2:]))
    found = {}
    for (net, layer), rectangles in sorted(boxes.items()):
        width = rules.m1_width if layer == "Metal1" else rules.metal_width
        area = sum(polygon.area() for polygon in gdstk.boolean(rectangles, [], "or"))
        found.setdefault(net, {})[layer] = round(area / width, 3)
    return found
