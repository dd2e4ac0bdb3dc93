from dataclasses import dataclass, field

from .geometry import Shape, centred, rect, snap

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
VIAS = ("Via1", "Via2", "Via3", "Via4")


class CanvasError(Exception):
    pass


@dataclass
class Column:
    """A vertical run of one net on one metal, grown by every landing made on it."""
    net: str
    x: float
    layer: str
    low: float
    high: float


@dataclass
class Canvas:
    rules: object
    shapes: list = field(default_factory=list)
    columns: dict = field(default_factory=dict)
    drawn: dict = field(default_factory=dict)

    def add(self, layer, x0, y0, x1, y1, net=""):
        self.shapes.append(rect(f"{layer}.drawing", x0, y0, x1, y1, net))
        return self.shapes[-1]

    def landing(self, metal, x, y, net, along="y", area=False):
        """A pad of metal around a via at (x, y), long in the direction along; area makes it large enough to
        stand alone."""
        width, height = self.landing_size(metal, along, area)
        self.shapes.append(centred(f"{metal}.drawing", x, y, width, height, net))

    def landing_size(self, metal, along="y", area=False):
        """Width and height of the landing that landing draws."""
        rules = self.rules
        short = rules.pad_short if metal == "Metal1" else rules.metal_width
        long = rules.pad_long
        if area:
            needed = rules.m1_area if metal == "Metal1" else rules.metal_area
            short = rules.pad_short if metal == "Metal1" else rules.pad_long
            long = max(long, snap(needed / short + 0.01))
        return (short, long) if along == "y" else (long, short)

    def via(self, level, x, y, net):
        """Via number level (1 joins Metal1 and Metal2) with its two landings."""
        self.shapes.append(centred(f"{VIAS[level - 1]}.drawing", x, y, self.rules.via, self.rules.via, net))

    def stack(self, x, y, net, low, high, along="y", alone=()):
        """Vias from metal number low up to metal number high at one point, each metal landed; the metals
        in alone stand by themselves and get their full area."""
        for metal in range(low, high + 1):
            self.landing(METALS[metal - 1], x, y, net, along, area=metal in alone)
        for level in range(low, high):
            self.via(level, x, y, net)

    def wire(self, metal, x0, y0, x1, y1, net, width=None, ends=True):
        """A straight wire of metal between two points, one of them the same in x or in y; ends carries it
        past both points far enough to enclose a via there."""
        width = width or (self.rules.m1_width if metal == "Metal1" else self.rules.metal_width)
        half = width / 2
        end = self.rules.pad_long / 2 if ends else 0.0
        if abs(y0 - y1) < 1e-9:
            self.add(metal, min(x0, x1) - end, y0 - half, max(x0, x1) + end, y0 + half, net)
        elif abs(x0 - x1) < 1e-9:
            self.add(metal, x0 - half, min(y0, y1) - end, x0 + half, max(y0, y1) + end, net)
        else:
            raise CanvasError(f"{net}: wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")

    def column(self, net, x, y, layer="Metal3"):
        """Grow the column of net at x to reach y; drawn by draw_columns."""
        key = (net, snap(x), layer)
        if key in self.drawn and not self.drawn[key][0] <= y <= self.drawn[key][1]:
            raise CanvasError(f"the {layer} column of {net} at x = {x} was drawn before it reached y = {y}")
        column = self.columns.get(key)
        if column is None:
            self.columns[key] = Column(net, snap(x), layer, y, y)
        else:
            column.low, column.high = min(column.low, y), max(column.high, y)

    def draw_columns(self):
        """Draw every column not drawn yet; a drawn column may not grow afterwards."""
        end = self.rules.pad_long / 2
        half = self.rules.metal_width / 2
        for key, column in self.columns.items():
            if key in self.drawn:
                continue
            self.drawn[key] = (column.low, column.high)
            if column.high - column.low < 1e-9:
                raise CanvasError(f"the {column.layer} column of {column.net} at x = {column.x} lands only once")
            self.add(column.layer, column.x - half, column.low - end, column.x + half, column.high + end,
                     column.net)

    def shapes_on(self, layer):
        return [shape for shape in self.shapes if shape.layer == layer]

    def close_gaps(self, rounds=4):
        """Bridge two shapes of one net on one metal that face each other closer than the metal's spacing,
        as the notch between them would break the spacing rule. A bridge is as wide as the shared side, or
        as one of the two shapes, or as both, the first that clears every other net; bridges can leave
        notches of their own, so this repeats until no bridge is added."""
        for metal in METALS:
            space = self.rules.m1_space if metal == "Metal1" else self.rules.metal_space
            width = self.rules.m1_width if metal == "Metal1" else self.rules.metal_width
            for _ in range(rounds):
                if not self._bridge_round(metal, space, width):
                    break
            else:
                raise CanvasError(f"{metal}: gaps between shapes of one net remain after {rounds} rounds")

    def _bridge_round(self, metal, space, width):
        own = self.shapes_on(f"{metal}.drawing")
        by_net = {}
        for shape in own:
            if shape.net:
                by_net.setdefault(shape.net, []).append(shape.box)
        added = 0
        for net, boxes in by_net.items():
            others = [other.box for other in own if other.net != net]
            for index, first in enumerate(boxes):
                for second in boxes[index + 1:]:
                    choices = _bridges(first, second, space, width)
                    if not choices or any(_inside(choice, box) for choice in choices for box in boxes):
                        continue
                    clear = [box for box in choices
                             if all(_apart(box, other) >= space - 1e-9 for other in others)]
                    if not clear:
                        raise CanvasError(f"{net}: every {metal} bridge at {choices[0]} comes within "
                                          f"{space} um of another net")
                    self.add(metal, *clear[0], net)
                    boxes.append(clear[0])
                    added += 1
        return added


def _inside(inner, outer):
    return (outer[0] <= inner[0] + 1e-9 and outer[1] <= inner[1] + 1e-9 and inner[2] <= outer[2] + 1e-9
            and inner[3] <= outer[3] + 1e-9)


def _apart(a, b):
    """Distance between two boxes, 0 where they touch or overlap."""
    dx = max(a[0] - b[2], b[0] - a[2], 0.0)
    dy = max(a[1] - b[3], b[1] - a[3], 0.0)
    return (dx * dx + dy * dy) ** 0.5


def _bridges(a, b, space, width):
    """The boxes that could fill the gap between two boxes that face each other across less than space, in
    order of preference: as wide as their shared side, as the narrower box, as the wider, as both; only
    those at least width wide. Empty where the boxes touch or do not face each other."""
    for low, high in ((0, 2), (1, 3)):
        across = 1 - low
        first, second = (a, b) if a[low] <= b[low] else (b, a)
        gap = second[low] - first[high]
        shared = (max(a[across], b[across]), min(a[across + 2], b[across + 2]))
        if not (1e-9 < gap < space - 1e-9 and shared[1] - shared[0] > 1e-9):
            continue
        sides = sorted([(a[across], a[across + 2]), (b[across], b[across + 2])], key=lambda side: side[1] - side[0])
        hull = (min(a[across], b[across]), max(a[across + 2], b[across + 2]))
        found = []
        for side in [shared] + sides + [hull]:
            if side[1] - side[0] >= width - 1e-9:
                box = [0.0] * 4
                box[low], box[high] = first[high], second[low]
                box[across], box[across + 2] = side
                found.append(tuple(box))
        return found
    return []
