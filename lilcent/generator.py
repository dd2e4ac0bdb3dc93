from . import gridroute, place
from .geometry import snap
from .route import RouteError, gate_contact, land

ROWS = ("generator_nmos", "generator_pmos")
LOCAL = ("nand_m", "nor_m", "VDD", "VSS")
GRID_STEP = 0.255


def _levels(routing):
    """Metal2 levels over the generator: one over the supply bar below it, the strap and pad levels of both
    rows, one more between a row's straps and pads where they are far enough apart, and one above it."""
    rules = routing.canvas.rules
    pitch = rules.metal_pitch
    n_strap, p_strap = routing.strap_centre(ROWS[0]), routing.strap_centre(ROWS[1])
    n_pad, p_pad = routing.level(ROWS[0]).pad(), routing.level(ROWS[1]).pad()
    # the level below runs over the VSS bar, clear of the inverter row's extra level
    below = place.rail_y(routing.level("inverter_n"), routing.level(ROWS[0]))
    above = snap(p_strap + pitch + 0.065)
    fixed = [below, n_strap, n_pad, p_pad, p_strap, above]
    # a row's middle level only where its straps and pads lie two pitches apart
    extra = [snap((strap + pad) / 2) for strap, pad in ((n_strap, n_pad), (p_strap, p_pad))
             if abs(pad - strap) >= 2 * pitch - 1e-6]
    between = int((p_pad - n_pad - 0.48) / pitch + 1e-6)
    fixed += [snap(n_pad + k * pitch) for k in range(1, between + 1)]
    levels = sorted(fixed + extra)
    for low, high in zip(levels, levels[1:]):
        if high - low < pitch - 1e-6:
            raise RouteError(f"generator levels {low} and {high} are closer than {pitch}")
    return levels, extra


def _grid(routing, levels):
    half = routing.half_width
    first = snap(-int((half - 0.3) / GRID_STEP) * GRID_STEP)
    count = int(round(-2 * first / GRID_STEP)) + 1
    return gridroute.Grid(first, GRID_STEP, count, levels)


def _pins(routing):
    """Every generator pin by net, each landed on Metal2 at its own level."""
    found = {}
    for name in ROWS:
        strap = routing.strap_centre(name)
        for pin in routing.pins:
            if pin.row != routing.row(name) or pin.net in LOCAL:
                continue
            if pin.kind == "gate":
                x, y = gate_contact(routing, pin)
                routing.canvas.via(1, x, y, pin.net)
            else:
                land(routing, pin, strap, high=2, along="x")
                x, y = pin.x, strap
            found.setdefault(pin.net, []).append((x, y))
    return found


def _overlaps(box, other, space):
    return not (box[2] + space <= other[0] or other[2] + space <= box[0] or box[3] + space <= other[1]
                or other[3] + space <= box[1])


def _blocks(routes, grid, routing, nets):
    """Every grid point whose wire would come too near a shape already drawn for another net: the supply
    straps and their landings at the edges and the outputs below the generator."""
    rules = routing.canvas.rules
    space, end, half = rules.metal_space, rules.pad_long / 2, rules.metal_width / 2
    low, high = grid.levels[0] - 1.0, grid.levels[-1] + 1.0
    shapes = {layer: [shape.box for shape in routing.canvas.shapes if shape.layer == f"{layer}.drawing"
                      and shape.net not in nets and shape.box[3] > low and shape.box[1] < high]
              for layer in ("Metal2", "Metal3", "Metal4")}
    for i in range(grid.count):
        x = grid.x(i)
        for level, y in enumerate(grid.levels):
            for layer, key in (("Metal2", "m2"), ("Metal4", "m4")):
                box = (x - end, y - half, x + end, y + half)
                if any(_overlaps(box, other, space) for other in shapes[layer]):
                    routes.held[(key, i, level)] = "obstacle"
            box = (x - half, y - end, x + half, y + end)
            if any(_overlaps(box, other, space) for other in shapes["Metal3"]):
                routes.blocked3.add((i, level))
                if level:
                    routes.blocked3.add((i, level - 1))
            if level + 1 < len(grid.levels):
                box = (x - half, y - end, x + half, grid.levels[level + 1] + end)
                if any(_overlaps(box, other, space) for other in shapes["Metal3"]):
                    routes.blocked3.add((i, level))


def route_generator(routing, trunks):
    """Route the generator's nets on the grid; trunks gives, for each net that leaves the generator, the
    x of its point and whether it leaves from the bottom or the top level."""
    levels, extra = _levels(routing)
    grid = _grid(routing, levels)
    routes = gridroute.Routes(grid)
    pins = _pins(routing)
    _blocks(routes, grid, routing, set(pins) | set(trunks))
    leaving = {}
    for net, (x, which) in trunks.items():
        y = {"bottom": levels[0], "top": levels[-1]}[which]
        pins.setdefault(net, []).append((x, y))
        leaving[net] = (x, y)
        if net != "EN":
            # the point leaves upwards through Metal3 and Metal4 to its trunk, so its vias and its Metal4
            # landing are held from the start
            i, level = grid.index(x), grid.level(y)
            for key in [("v2", i, level), ("v3", i, level)] + [("m4", j, level) for j in (i - 1, i, i + 1)]:
                routes.held[key] = net
            routes.blocked3.update({(i, level - 1), (i, level)})
    points = {net: [(grid.index(x), grid.level(y)) for x, y in pins[net]] for net in pins}
    routes = _route(routes, points)
    _draw(routing, routes)
    return leaving


WIDE_STUB = 0.27


def _place_stubs(pins, count, start=0, after=-10):
    """Runs for the pins of one level from pins[start] on, each at least one free point past the one
    before; three-point runs are tried first, centred first."""
    if start == len(pins):
        return []
    i = pins[start][0]
    for low, length in [(i - 1, 3), (i - 2, 3), (i, 3), (i - 1, 2), (i, 2)]:
        high = low + length - 1
        if low < 0 or high >= count or low < after + 2:
            continue
        rest = _place_stubs(pins, count, start + 1, high)
        if rest is not None:
            return [(low, length)] + rest
    return None


def _stubs(points, count):
    """Give every pin a Metal2 run of three points, or where pins crowd a run of two points drawn wide
    enough for the area rule."""
    by_level = {}
    for net, found in points.items():
        for i, level in found:
            by_level.setdefault(level, []).append((i, net))
    stubs, wide = {net: [] for net in points}, []
    for level, pins in by_level.items():
        pins.sort()
        placed = _place_stubs(pins, count)
        if placed is None:
            raise RouteError(f"generator: the pins at y = {level} leave no room for their Metal2 runs")
        for (i, net), (low, length) in zip(pins, placed):
            stubs[net] += [(j, level) for j in range(low, low + length)]
            if length == 2:
                wide.append((net, low, level))
    return stubs, wide


def _route(routes, points):
    try:
        stubs, routes.wide = _stubs(points, routes.grid.count)
        for net, found in stubs.items():
            for i, level in found:
                routes.held[("m2", i, level)] = net
        held_wide = {(low, level) for _, low, level in routes.wide}
        gridroute.route_all(routes, points, held_wide)
        for net in sorted(points):
            gridroute.widen(routes, net, held_wide)
    except gridroute.GridError as error:
        raise RouteError(f"generator: {error}") from None
    return routes


def _draw_metal3(canvas, grid, segments):
    """Metal3 of each net, column by column; where one net holds two neighbouring columns, or two runs
    of one column close together, the gap between them is filled, so that no notch is left."""
    end, half = canvas.rules.pad_long / 2, canvas.rules.metal_width / 2
    spans = {}
    for (i, level), net in segments.items():
        spans.setdefault(net, {}).setdefault(i, []).append((grid.levels[level] - end, grid.levels[level + 1] + end))
    for net, columns in spans.items():
        merged = {}
        for i, found in columns.items():
            found.sort()
            runs = [list(found[0])]
            for low, high in found[1:]:
                if low - runs[-1][1] < canvas.rules.metal_space:
                    runs[-1][1] = max(runs[-1][1], high)
                else:
                    runs.append([low, high])
            merged[i] = runs
            for low, high in runs:
                canvas.add("Metal3", grid.x(i) - half, low, grid.x(i) + half, high, net)
        for i, runs in merged.items():
            for low, high in runs:
                for other_low, other_high in merged.get(i + 1, []):
                    top, bottom = min(high, other_high), max(low, other_low)
                    if top > bottom:
                        canvas.add("Metal3", grid.x(i), bottom, grid.x(i + 1), top, net)


def _draw(routing, routes):
    canvas, grid = routing.canvas, routes.grid
    used = routes.used
    for layer in ("m2", "m4"):
        runs = {}
        for (i, level), net in used.get(layer, {}).items():
            runs.setdefault((net, level), []).append(i)
        for (net, level), points in runs.items():
            for run in gridroute.runs_of(sorted(points)):
                y = grid.levels[level]
                canvas.wire(f"Metal{layer[1]}", grid.x(run[0]), y, grid.x(run[-1]), y, net)
    _draw_metal3(canvas, grid, used.get("m3", {}))
    for net, low, level in routes.wide:
        y = grid.levels[level]
        canvas.add("Metal2", grid.x(low) - canvas.rules.pad_long / 2, y - WIDE_STUB / 2,
                   grid.x(low + 1) + canvas.rules.pad_long / 2, y + WIDE_STUB / 2, net)
    for via, level_number in (("v2", 2), ("v3", 3)):
        for (i, level), net in used.get(via, {}).items():
            canvas.via(level_number, grid.x(i), grid.levels[level], net)
