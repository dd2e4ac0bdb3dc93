import heapq
from dataclasses import dataclass, field

from .geometry import snap

VIA_COST = 3
SHARE_COST = 6
HISTORY_COST = 2
PASSES = 60
STEPS_FOR_AREA = 2


class GridError(Exception):
    pass


@dataclass
class Grid:
    """Metal2 runs along levels, Metal3 between them; points lie on a grid of x step apart."""
    x0: float
    step: float
    count: int
    levels: list

    def x(self, index):
        return snap(self.x0 + index * self.step)

    def index(self, x):
        found = round((x - self.x0) / self.step)
        if not 0 <= found < self.count or abs(self.x(found) - x) > 1e-6:
            raise GridError(f"x = {x} is not on the grid")
        return found

    def level(self, y):
        for number, level in enumerate(self.levels):
            if abs(level - y) < 1e-6:
                return number
        raise GridError(f"y = {y} is not a routing level")


@dataclass
class Routes:
    """What each net holds on the grid: Metal2 points by level, Metal3 segments from a level to the one
    above, and the vias between them. held marks points that no other net may come near, such as pins."""
    grid: Grid
    used: dict = field(default_factory=dict)
    blocked3: set = field(default_factory=set)
    held: dict = field(default_factory=dict)


# what each use of the grid comes near: two nets may not share any of these; v2 joins Metal2 and Metal3,
# v3 joins Metal3 and Metal4, and both land on Metal3

def near2(i, level, layer="m2"):
    return [(layer, j, level) for j in (i - 1, i, i + 1)]


CLOSE = 0.5


def _close(grid, low, high):
    """True when the ends of two Metal3 pieces in one column at these levels would be too near."""
    levels = grid.levels
    return 0 <= low and high < len(levels) and levels[high] - levels[low] < CLOSE


def near3(grid, i, level):
    found = [("m3", j, level) for j in (i - 1, i, i + 1)] + [("m3", i, level - 1), ("m3", i, level + 1)] + [
        (via, j, lv) for via in ("v2", "v3") for j in (i - 1, i, i + 1) for lv in (level, level + 1)]
    # where the next level is close, the end of this segment comes near pieces there, in this column and,
    # across the corner, in the neighbouring ones
    if _close(grid, level - 1, level):
        found += [("m3", j, level - 2) for j in (i - 1, i, i + 1)]
        found += [(via, j, level - 1) for via in ("v2", "v3") for j in (i - 1, i, i + 1)]
    if _close(grid, level + 1, level + 2):
        found += [("m3", j, level + 2) for j in (i - 1, i, i + 1)]
        found += [(via, j, level + 2) for via in ("v2", "v3") for j in (i - 1, i, i + 1)]
    return found


def near_via(grid, i, level):
    found = [("m3", j, lv) for j in (i - 1, i + 1) for lv in (level - 1, level)] + [
        (via, j, level) for via in ("v2", "v3") for j in (i - 1, i + 1)] + [("m3", i, level - 1), ("m3", i, level)]
    for other in (level - 1, level + 1):
        if _close(grid, min(level, other), max(level, other)):
            found += [(via, j, other) for via in ("v2", "v3") for j in (i - 1, i, i + 1)]
            found += [("m3", j, other - 1 if other < level else other) for j in (i - 1, i, i + 1)]
    return found


def _near(grid, use):
    kind, i, level = use
    if kind in ("m2", "m4"):
        return near2(i, level, kind)
    return near3(grid, i, level) if kind == "m3" else near_via(grid, i, level) + [(kind, i, level)]


class Negotiation:
    """The nets' claims on the grid during one pass, with the history of points that were shared."""

    def __init__(self, routes):
        self.routes = routes
        self.claims = {}
        self.history = {}
        self.vias = {}

    def via_allowed(self, net, i, level):
        """A via may not stand one point from another via of the same net."""
        own = self.vias.get(net, set())
        return (i - 1, level) not in own and (i + 1, level) not in own

    def claim(self, net, key):
        self.claims.setdefault(key, set()).add(net)

    def others(self, net, keys):
        count = 0
        for key in keys:
            count += len(self.claims.get(key, set()) - {net})
        return count

    def held(self, net, keys):
        for key in keys:
            owner = self.routes.held.get(key)
            if owner is not None and owner != net:
                return True
        return False

    def price(self, net, keys):
        """Cost of touching keys, or None where a held point of another net lies among them."""
        if self.held(net, keys):
            return None
        return SHARE_COST * self.others(net, keys) + HISTORY_COST * sum(self.history.get(key, 0) for key in keys)


def _moves(negotiation, net, state):
    """Moves from a state; steps counts the moves made along the present layer since a via reached it,
    and entry is the point where that via stands on a Metal2 or Metal4 run, -1 where none does. A via may leave Metal3 after
    one segment and Metal2 or Metal4 after two steps, so that every run meets its metal's area rule, and
    no two vias of the net stand one point apart, in this path or in those before it."""
    routes = negotiation.routes
    grid = routes.grid
    layer, i, level, steps, entry = state
    if layer in (2, 4):
        for j in (i - 1, i + 1):
            if 0 <= j < grid.count:
                price = negotiation.price(net, near2(j, level, f"m{layer}"))
                if price is not None:
                    yield (layer, j, level, min(steps + 1, 2), entry), 1 + price
        via = "v2" if layer == 2 else "v3"
        beside_entry = entry >= 0 and abs(i - entry) == 1
        if (steps >= 2 and not beside_entry and (i, level) not in routes.blocked3
                and negotiation.via_allowed(net, i, level)):
            price = negotiation.price(net, near_via(grid, i, level) + [(via, i, level)])
            if price is not None:
                yield (3, i, level, 0, -1), VIA_COST + price
        return
    for step in (-1, 1):
        lower = level if step == 1 else level - 1
        if 0 <= level + step < len(grid.levels) and (i, lower) not in routes.blocked3:
            price = negotiation.price(net, near3(grid, i, lower))
            if price is not None:
                gap = abs(grid.levels[level + step] - grid.levels[level]) / grid.step
                yield (3, i, level + step, 1, -1), gap + price
    if steps < 1 or not negotiation.via_allowed(net, i, level):
        return
    for other in (2, 4):
        price = negotiation.price(net, near2(i, level, f"m{other}"))
        if price is not None:
            yield (other, i, level, 0, i), VIA_COST + price


def _search(negotiation, net, sources, target):
    """Cheapest path on the grid from any of sources to the Metal2 point target."""
    grid = negotiation.routes.grid

    def estimate(state):
        return abs(state[1] - target[0]) + abs(grid.levels[state[2]] - grid.levels[target[1]]) / grid.step
    queue = [(estimate(s), 0.0, s) for s in sources]
    heapq.heapify(queue)
    came, cost = {s: None for s in sources}, {s: 0.0 for s in sources}
    while queue:
        _, spent, state = heapq.heappop(queue)
        if state[:3] == (2, *target):
            path = [state]
            while came[path[-1]] is not None:
                path.append(came[path[-1]])
            return path[::-1]
        if spent > cost.get(state, float("inf")):
            continue
        for following, step in _moves(negotiation, net, state):
            total = spent + step
            if total < cost.get(following, float("inf")):
                cost[following], came[following] = total, state
                heapq.heappush(queue, (total + estimate(following), total, following))
    return None


def _uses(path):
    """The grid points one path holds: Metal2 and Metal4 points, Metal3 segments and vias."""
    used = set()
    for (layer, i, level, *_), (other, j, next_level, *_) in zip(path, path[1:]):
        if layer in (2, 4):
            used.add((f"m{layer}", i, level))
        if layer != other:
            used.add(("v2" if 2 in (layer, other) else "v3", i, level))
        elif layer == 3:
            used.add(("m3", i, min(level, next_level)))
    if path[-1][0] in (2, 4):
        used.add((f"m{path[-1][0]}", path[-1][1], path[-1][2]))
    return used


def _route_net(negotiation, net, points):
    used = {("m2", i, level) for i, level in points}
    used |= {key for key, owner in negotiation.routes.held.items() if owner == net}
    tree = {(2, *points[0], 2, -1)}
    for point in points[1:]:
        if (2, *point, 2, -1) in tree:
            continue
        path = _search(negotiation, net, sorted(tree), point)
        if path is None:
            raise GridError(f"{net}: no path to x = {negotiation.routes.grid.x(point[0])}, "
                            f"y = {negotiation.routes.grid.levels[point[1]]}")
        used |= _uses(path)
        negotiation.vias.setdefault(net, set()).update((i, level) for kind, i, level in used if kind in ("v2", "v3"))
        tree.update((layer, i, level, 2, -1) for layer, i, level, *_ in path)
    return used


def route_all(routes, points, wide=()):
    """Route every net, pass after pass, each pass pricing the points that nets shared in the passes
    before, until no two nets come near each other and every Metal2 and Metal4 run can be lengthened to
    meet the area rule; runs that hold a point of wide are drawn wide instead."""
    for net, found in points.items():
        for i, level in found:
            owner = routes.held.get(("m2", i, level))
            if owner is not None and owner != net:
                raise GridError(f"{net} and {owner} have a pin at the same point")
            routes.held[("m2", i, level)] = net
    negotiation = Negotiation(routes)
    order = sorted(points, key=lambda net: (-len(points[net]), net))
    for _ in range(PASSES):
        negotiation.claims = {}
        negotiation.vias = {}
        uses = {}
        for net in order:
            uses[net] = _route_net(negotiation, net, points[net])
            for use in uses[net]:
                for key in _near(routes.grid, use):
                    negotiation.claim(net, key)
        shared = _shared(routes.grid, uses) | _cramped(routes, uses, wide)
        if not shared:
            _keep(routes, uses)
            return
        for key in shared:
            negotiation.history[key] = negotiation.history.get(key, 0) + 1
    raise GridError(f"{len(shared)} grid points are still shared by two nets after {PASSES} passes")


def _shared(grid, uses):
    """Points where one net's wire comes near another's."""
    near = {}
    for net, found in uses.items():
        for use in found:
            for key in _near(grid, use):
                near.setdefault(key, set()).add(net)
    shared = set()
    for net, found in uses.items():
        for use in found:
            if len(near.get(use, set()) - {net}) > 0:
                shared.add(use)
    return shared


def _cramped(routes, uses, wide):
    """Metal2 and Metal4 points of runs too short for the area rule that cannot grow into free points."""
    taken = {}
    for net, found in uses.items():
        for use in found:
            taken.setdefault(use, set()).add(net)
    cramped = set()
    for net, found in uses.items():
        for layer in ("m2", "m4"):
            for level, run in _level_runs((i, level) for kind, i, level in found if kind == layer):
                if layer == "m2" and any((i, level) in wide for i in run):
                    continue
                room = [j for j in range(run[0] - 2, run[-1] + 3)
                        if j not in run and _room(routes, taken, layer, net, j, level)]
                grow = [j for j in room if run[0] - 2 <= j < run[0] or run[-1] < j <= run[-1] + 2]
                if run[-1] - run[0] + len(_reach(run, grow)) < STEPS_FOR_AREA:
                    cramped.update((layer, i, level) for i in run)
    return cramped


def _level_runs(points):
    """(level, run) for every run of neighbouring points on each level, levels in the order first met."""
    by_level = {}
    for i, level in points:
        by_level.setdefault(level, []).append(i)
    return [(level, run) for level, found in by_level.items() for run in runs_of(sorted(found))]


def _reach(run, free):
    """Free points that touch the run, one after another outwards on each side."""
    found = []
    for step, start in ((1, run[-1]), (-1, run[0])):
        j = start + step
        while j in free:
            found.append(j)
            j += step
    return found


def _room(routes, taken, layer, net, i, level):
    if not 0 <= i < routes.grid.count:
        return False
    for j in (i - 1, i, i + 1):
        if taken.get((layer, j, level), {net}) - {net} or routes.held.get((layer, j, level), net) != net:
            return False
    return True


def _keep(routes, uses):
    """Record the winning pass's points, in a fixed order, so that the same routes draw the same bytes."""
    for net, found in uses.items():
        for kind, i, level in sorted(found):
            routes.used.setdefault(kind, {})[(i, level)] = net


def widen(routes, net, wide=()):
    """Lengthen every Metal2 and Metal4 run of the net that is too short for the area rule into free
    points; a run that holds one of the points in wide is drawn wide instead."""
    for layer in ("m2", "m4"):
        found = routes.used.setdefault(layer, {})
        for level, run in _level_runs(point for point, owner in sorted(found.items()) if owner == net):
            if layer == "m2" and any((i, level) in wide for i in run):
                continue
            while run[-1] - run[0] < STEPS_FOR_AREA:
                for candidate in (run[-1] + 1, run[0] - 1):
                    if _free(routes, layer, net, candidate, level):
                        found[(candidate, level)] = net
                        run = sorted(run + [candidate])
                        break
                else:
                    raise GridError(f"{net}: a {layer} run at y = {routes.grid.levels[level]} is too short "
                                    "and has no room to grow")


def _free(routes, layer, net, i, level):
    if not 0 <= i < routes.grid.count:
        return False
    owners = [routes.used[layer].get((j, level), net) for j in (i - 1, i, i + 1)]
    held = [routes.held.get((layer, j, level), net) for j in (i - 1, i, i + 1)]
    return all(owner == net for owner in owners + held)


def runs_of(points):
    runs, current = [], [points[0]]
    for point in points[1:]:
        if point == current[-1] + 1:
            current.append(point)
        else:
            runs.append(current)
            current = [point]
    runs.append(current)
    return runs
