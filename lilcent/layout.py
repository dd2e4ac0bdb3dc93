from dataclasses import dataclass, field

from . import draw, ports, route
from . import place as placement
from .canvas import CanvasError
from .devices import variant_name
from .geometry import GeometryError, Rules, model_variant, snap


class LayoutError(Exception):
    pass


@dataclass
class Placed:
    """What the place step drew, for reports and tests; x is measured from the block's left edge."""
    fingers: list = field(default_factory=list)
    bbox: tuple = ()
    axis: float = 0.0
    wiring: dict = field(default_factory=dict)


def _model(segment):
    finger = segment.fingers[0]
    return model_variant(variant_name(finger.kind, finger.w, finger.l), finger.w, finger.l)


def plan(circuit, rules, variant_of=_model):
    """Route the block without drawing it; with the default, the device geometry is the PCell's as
    modelled, so a sizing that has no device cells yet can be planned."""
    try:
        routing = route.build(circuit.bands, variant_of, rules)
        placement.check_balanced(routing.pins, circuit.pairs, circuit.swap)
        ports.build(routing)
    except (route.RouteError, placement.PlaceError, CanvasError, GeometryError) as error:
        raise LayoutError(str(error)) from None
    return routing


def estimate(circuit, rules):
    """Area in um2 and drawn length in um per net and metal, for a candidate sizing."""
    routing = plan(circuit, rules)
    return 2 * routing.half_width * routing.height, ports.lengths(routing)


def lengths_text(lengths):
    """The routed lengths as YAML, one net a line."""
    lines = ["# routed length of every net on every metal in um, written by lilcent build (the place step):",
             "# the net's drawn metal over the metal's minimum width; the device cells' own metal is not counted"]
    for net in sorted(lengths):
        layers = ", ".join(f"{layer}: {length:g}" for layer, length in sorted(lengths[net].items()))
        lines.append(f"{net}: {{{layers}}}")
    return "\n".join(lines) + "\n"


def place(circuit, devices_path, tech, output):
    """Place, route and draw the block into output; the block is built about its axis."""
    try:
        cells, variants = draw.library(devices_path, tech)
        routing = plan(circuit, Rules.from_tech(tech), draw.variant_finder(variants, devices_path))
        shift = draw.write(circuit.cell, routing, routing.labels, cells, tech, output)
    except draw.DrawError as error:
        raise LayoutError(str(error)) from None
    placed = Placed(axis=shift, bbox=(0.0, 0.0, snap(2 * shift), routing.height), wiring=ports.lengths(routing))
    for item in routing.placed:
        for finger in item.segment.fingers:
            placed.fingers.append((circuit.bands[item.row].name, item.segment.name, finger,
                                   snap(item.x(finger) + shift)))
    return placed


NON_CRITICAL = ("switch", "precharge_out", "precharge_xy", "hold", "inverter_n", "inverter_p")
SHIFT_LIMIT_MV = 0.05


def centroids(circuit, routing):
    """Centroid of every device's fingers in um, x about the axis and y at the activ's middle."""
    found = {}
    for item in routing.placed:
        base = routing.levels[item.row].origin_y(item.variant)
        y = base + item.variant.height / 2
        for finger in item.segment.fingers:
            if not finger.dummy:
                found.setdefault(finger.device, []).append((item.x(finger), y))
    return {device: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for device, points in found.items()}


def gradient_bounds(circuit, routing, sensitivities, pitch_um, gradient_mv=1.0):
    """Offset that a gradient of gradient_mv per pitch along x and along y can add through each
    non-critical pair, as its sensitivity times its centroid distance, in mV."""
    where = centroids(circuit, routing)
    bounds = {}
    for pair in circuit.pairs:
        if pair.name not in NON_CRITICAL:
            continue
        if pair.name not in sensitivities:
            raise LayoutError(f"no sensitivity for the {pair.name} pair")
        (ax, ay), (bx, by) = where[pair.a.name], where[pair.b.name]
        scale = abs(sensitivities[pair.name]) * gradient_mv / pitch_um
        bounds[pair.name] = (scale * abs(bx - ax), scale * abs(by - ay))
    return bounds


def check_gradient_bounds(bounds, limit=SHIFT_LIMIT_MV):
    """The summed bound along each direction must stay under the limit."""
    for axis, index in (("x", 0), ("y", 1)):
        total = sum(bound[index] for bound in bounds.values())
        if not total < limit:
            worst = max(bounds, key=lambda name: bounds[name][index])
            raise LayoutError(f"non-critical pairs can add {total:.4f} mV along {axis} against {limit} mV; "
                              f"the {worst} pair adds {bounds[worst][index]:.4f} mV")
    return bounds
