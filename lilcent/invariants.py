import argparse
import os
import sys
from collections import Counter
from fractions import Fraction

from lilcent.facts import OFF, FactsError, load
from lilcent.wiring import CELL, WiringError, mos_instances, net_name, read_netlist, terminals

RING_TYPE = "ptap"
RING_NET = "vss"
LISTS = ("centroid", "dummies", "ring")


class InvariantError(Exception):
    pass


def pair_named(facts, name):
    for pair in facts["pairs"]:
        if pair["name"] == name:
            return pair
    raise InvariantError(f"no pair {name} in facts.json; it lists {', '.join(pair['name'] for pair in facts['pairs'])}")


def fingers_of(facts, device, pair):
    fingers = [finger for finger in facts["fingers"] if finger["device"] == device]
    if not fingers:
        raise InvariantError(f"device {device} of the {pair['name']} pair has no finger in facts.json")
    return fingers


def devices_of(facts, pair):
    return fingers_of(facts, pair["a"], pair), fingers_of(facts, pair["b"], pair)


# netlist

def counted(extracted):
    """The number of sg13_lv devices in the netlist on each set of terminals."""
    counts = Counter()
    for _, key, multiple in mos_instances(extracted.body):
        counts[key] += multiple
    if not counts:
        raise InvariantError("the netlist holds no sg13_lv_nmos or sg13_lv_pmos device")
    return counts


def agree(facts, counts):
    """Refuse facts whose matched devices have other finger counts than the netlist's devices on their nets.
    A device with no finger at all is left to unequal_pairs, which counts its pair."""
    for pair in facts["pairs"]:
        for name in (pair["a"], pair["b"]):
            fingers = [finger for finger in facts["fingers"] if finger["device"] == name]
            if not fingers:
                continue
            device = fingers[0]["device"]
            found = {terminals(finger["type"], finger["gate"], finger["source"], finger["drain"])
                     for finger in fingers}
            if len(found) != 1:
                raise InvariantError(f"the fingers of {device} in facts.json are not all on the same nets")
            key = found.pop()
            kind, gate, (first, second) = key
            if counts[key] != len(fingers):
                raise InvariantError(f"{device} has {len(fingers)} fingers in facts.json but the netlist holds "
                                     f"{counts[key]} {kind} devices with gate {gate} between {first} and {second}")


# figures

def shown(value):
    value = Fraction(value)
    return str(value.numerator) if value.denominator == 1 else f"{float(value):.6g}"


def sizes(fingers):
    return sorted((finger["w_nm"], finger["l_nm"]) for finger in fingers)


def described(fingers):
    found = Counter(sizes(fingers))
    return " and ".join(f"{count} at {width}/{length} nm" for (width, length), count in sorted(found.items()))


def unequal_pairs(facts):
    """The number of matched pairs whose devices differ in finger count, W or L, and which they are."""
    unequal = []
    for pair in facts["pairs"]:
        first, second = ([finger for finger in facts["fingers"] if finger["device"] == name]
                         for name in (pair["a"], pair["b"]))
        lost = [name for name, fingers in ((pair["a"], first), (pair["b"], second)) if not fingers]
        if lost:
            unequal.append(f"{pair['name']} (no finger of {' or '.join(lost)} is on its nets in the layout)")
        elif sizes(first) != sizes(second):
            unequal.append(f"{pair['name']} ({pair['a']} {described(first)}, {pair['b']} {described(second)})")
    line = f"# unequal pairs: {'; '.join(unequal)}" if unequal else None
    return len(unequal), line


def centroid(fingers):
    return (Fraction(sum(finger["x_nm"] for finger in fingers), len(fingers)),
            Fraction(sum(finger["y_nm"] for finger in fingers), len(fingers)))


def centroid_offset(facts, names):
    """The largest distance in x or in y between the centroids of a pair's two devices."""
    worst = None
    for name in sorted(set(names)):
        pair = pair_named(facts, name)
        first, second = (centroid(fingers) for fingers in devices_of(facts, pair))
        for index, axis in enumerate("xy"):
            distance = abs(first[index] - second[index])
            if worst is None or distance > worst[0]:
                worst = (distance, pair, axis, first[index], second[index])
    distance, pair, axis, first, second = worst
    return distance, (f"# centroids: largest offset {shown(distance)} nm, in {axis} of {pair['name']} "
                      f"({pair['a']} at {shown(first)} nm, {pair['b']} at {shown(second)} nm)")


def dummy(finger):
    off = net_name(OFF[finger["type"]])
    return (finger["dummy"] and finger["device"] is None and net_name(finger["gate"]) == off
            and off in (net_name(finger["source"]), net_name(finger["drain"])))


def rows(facts, pair):
    """Each y of the pair's fingers to every finger on the strips that hold them there, in x order."""
    strips = {}
    for fingers in devices_of(facts, pair):
        for finger in fingers:
            strips.setdefault(finger["y_nm"], set()).add(finger["strip"])
    return {y: sorted((finger for finger in facts["fingers"] if finger["strip"] in held),
                      key=lambda finger: (finger["x_nm"], finger["y_nm"]))
            for y, held in sorted(strips.items())}


def run(fingers):
    count = 0
    for finger in fingers:
        if not dummy(finger):
            break
        count += 1
    return count


def dummies_least(facts, names):
    """The fewest dummies at an end of a row of the pairs."""
    least = None
    for name in sorted(set(names)):
        for y, row in rows(facts, pair_named(facts, name)).items():
            for end, ordered in (("left", row), ("right", row[::-1])):
                count = run(ordered)
                if least is None or count < least[0]:
                    least = (count, name, y, end, ordered[0])
    count, name, y, end, outer = least
    return count, (f"# dummies: fewest, {count}, at the {end} end of the {name} row at y {y} nm "
                   f"(outer finger at x {outer['x_nm']} nm, {outer['device'] or 'unnamed'})")


def side(start, end, corner):
    value = (end[0] - start[0]) * (corner[1] - start[1]) - (end[1] - start[1]) * (corner[0] - start[0])
    return (value > 0) - (value < 0)


def meets(start, end, box):
    """Whether the segment from start to end touches the closed box."""
    left, bottom, right, top = box
    if (max(start[0], end[0]) < left or min(start[0], end[0]) > right
            or max(start[1], end[1]) < bottom or min(start[1], end[1]) > top):
        return False
    found = {side(start, end, corner) for corner in ((left, bottom), (right, bottom), (right, top), (left, top))}
    return found != {1} and found != {-1}


def contains(polygon, target):
    """Whether target, a point off every edge, lies inside polygon."""
    inside = False
    for (x0, y0), (x1, y1) in zip(polygon, polygon[1:] + polygon[:1]):
        if (y0 > target[1]) != (y1 > target[1]):
            if target[0] < x0 + Fraction((target[1] - y0) * (x1 - x0), y1 - y0):
                inside = not inside
    return inside


def encloses(hole, box):
    """Whether box lies inside hole without touching its edges."""
    if any(meets(start, end, box) for start, end in zip(hole, hole[1:] + hole[:1])):
        return False
    left, bottom, right, top = box
    return contains(hole, (Fraction(left + right, 2), Fraction(bottom + top, 2)))


def ring_missing(facts, names):
    """The number of pairs whose strips do not all lie in the hole of one closed ptap ring on VSS."""
    # the whole strip under each finger is tested, because a gate inside the ring says nothing about its diffusion
    closed = [ring for ring in facts["rings"]
              if ring["type"] == RING_TYPE and net_name(ring["net"] or "") == RING_NET and ring["holes"]]
    holes = [hole for ring in closed for hole in ring["holes"]]
    missing = []
    for name in sorted(set(names)):
        boxes = [facts["strips"][finger["strip"]] for fingers in devices_of(facts, pair_named(facts, name))
                 for finger in fingers]
        if not any(all(encloses(hole, box) for box in boxes) for hole in holes):
            missing.append(name)
    line = None
    if missing:
        line = (f"# ring: {', '.join(missing)} not inside the hole of a closed {RING_TYPE} ring on VSS, "
                f"of which the layout has {len(closed)}")
    return len(missing), line


# command line

def listed(facts, option, text):
    if text is None:
        return None
    names = [name.strip() for name in text.split(",")]
    if not all(names):
        raise InvariantError(f"--{option} {text!r} is not a comma-separated list of pairs")
    for name in names:
        pair_named(facts, name)
    return names


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m lilcent.invariants")
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--facts", help="facts.json of the build (build/CELL/facts.json)")
    parser.add_argument("--gds", help="the layout that signoff checked (build/gds/CELL.gds)")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--centroid", help="pairs whose centroids must coincide, such as input,latch_n")
    parser.add_argument("--dummies", help="pairs that need dummies at both ends of every row")
    parser.add_argument("--ring", help="pairs that must lie inside the VSS guard ring")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        if not options.netlist:
            raise InvariantError("no netlist: SIGNOFF_NETLIST is not set and --netlist is not given")
        facts = load(options.facts or f"build/{options.cell}/facts.json",
                           options.gds or f"build/gds/{options.cell}.gds")
        chosen = {option: listed(facts, option, getattr(options, option)) for option in LISTS}
        agree(facts, counted(read_netlist(options.netlist, options.cell)))
        results = {"unequal_pairs": unequal_pairs(facts)}
        if chosen["centroid"] is not None:
            results["centroid_offset_nm"] = centroid_offset(facts, chosen["centroid"])
        if chosen["dummies"] is not None:
            results["dummies_least"] = dummies_least(facts, chosen["dummies"])
        if chosen["ring"] is not None:
            results["ring_missing"] = ring_missing(facts, chosen["ring"])
    except (OSError, FactsError, WiringError, InvariantError) as error:
        print(f"invariants: {error}", file=sys.stderr)
        return 1
    for value, line in results.values():
        if line:
            print(line)
    for name, (value, line) in results.items():
        print(f"{name} = {shown(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
