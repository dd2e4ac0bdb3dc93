from dataclasses import dataclass, field

from . import floorplan
from .pattern import Pattern
from .spec import SpecError
from .strips import check_dummies

PORTS = ("VDD", "VSS", "EN", "BL", "BLB", "Q", "QB")
LABELLED = ("hbl", "hblb", "x", "y", "tail", "ox", "oy", "pt", "ps")
QUAD = Pattern.parse("AB/BA", 1)
# the floorplan's own forms: every pair but the input pair is a mirrored quad of two fingers a device, but
# the inverters' PMOS pair, a row of ABB and its image AAB
FORMS = {"inverter_p": Pattern(("ABBAAB",), 0)}


@dataclass(frozen=True)
class Device:
    name: str
    size: str
    d: str
    g: str
    s: str

    def nets(self):
        return (self.d, self.s)


@dataclass(frozen=True)
class Pair:
    name: str
    a: Device
    b: Device
    pattern: Pattern


@dataclass
class Circuit:
    cell: str
    devices: dict
    pairs: list
    bands: list
    sizes: dict

    @property
    def matched(self):
        """Net pairs that a matched pair's two devices see at the same terminal, A side first."""
        found = []
        for pair in self.pairs:
            for terminal in ("d", "g", "s"):
                a, b = getattr(pair.a, terminal), getattr(pair.b, terminal)
                if a != b and (a, b) not in found and (b, a) not in found:
                    found.append((a, b))
        return found

    @property
    def swap(self):
        """Each net of a matched pair mapped to its partner."""
        return {net: partner for a, b in self.matched for net, partner in ((a, b), (b, a))}

    def fingers(self):
        for band in self.bands:
            for segment in band.segments:
                yield from segment.fingers


def _core(inputs):
    hold_a, hold_b = ("hbl", "hblb") if inputs == "isolated" else ("BL", "BLB")
    pairs = {
        "input": (Device("M1", "input", "x", hold_a, "tail"), Device("M2", "input", "y", hold_b, "tail")),
        "latch_n": (Device("M3", "latch_n", "ox", "oy", "x"), Device("M4", "latch_n", "oy", "ox", "y")),
        "latch_p": (Device("M5", "latch_p", "ox", "oy", "VDD"), Device("M6", "latch_p", "oy", "ox", "VDD")),
        "precharge_out": (Device("M8", "precharge_out", "ox", "pt", "VDD"),
                          Device("M9", "precharge_out", "oy", "pt", "VDD")),
        "precharge_xy": (Device("M10", "precharge_xy", "x", "pt", "VDD"),
                         Device("M11", "precharge_xy", "y", "pt", "VDD")),
        "inverter_n": (Device("M16", "inverter_n", "Q", "ox", "VSS"), Device("M17", "inverter_n", "QB", "oy", "VSS")),
        "inverter_p": (Device("M18", "inverter_p", "Q", "ox", "VDD"), Device("M19", "inverter_p", "QB", "oy", "VDD")),
    }
    if inputs == "isolated":
        pairs["switch"] = (Device("M12", "switch", "BL", "ps", "hbl"), Device("M13", "switch", "BLB", "ps", "hblb"))
        pairs["hold"] = (Device("M14", "hold", "VSS", "hbl", "VSS"), Device("M15", "hold", "VSS", "hblb", "VSS"))
    singles = {
        "tail": [Device("M7", "tail", "tail", "pt", "VSS")],
        "delay_n": [Device("M20", "delay_n", "enb", "EN", "VSS"), Device("M22", "delay_n", "ed", "enb", "VSS")],
        "delay_p": [Device("M21", "delay_p", "enb", "EN", "VDD"), Device("M23", "delay_p", "ed", "enb", "VDD")],
        "nand_n": [Device("M24", "nand_n", "nt", "EN", "nand_m"), Device("M25", "nand_n", "nand_m", "ed", "VSS")],
        "nand_p": [Device("M26", "nand_p", "nt", "EN", "VDD"), Device("M27", "nand_p", "nt", "ed", "VDD")],
        "tail_drive_n": [Device("M28", "tail_drive_n", "pt", "nt", "VSS")],
        "tail_drive_p": [Device("M29", "tail_drive_p", "pt", "nt", "VDD")],
        "nor_n": [Device("M30", "nor_n", "ns", "EN", "VSS"), Device("M31", "nor_n", "ns", "ed", "VSS")],
        "nor_p": [Device("M32", "nor_p", "nor_m", "EN", "VDD"), Device("M33", "nor_p", "ns", "ed", "nor_m")],
        "switch_drive_n": [Device("M34", "switch_drive_n", "ps", "ns", "VSS")],
        "switch_drive_p": [Device("M35", "switch_drive_p", "ps", "ns", "VDD")],
    }
    return pairs, singles


def build(spec):
    if spec.inputs != "isolated":
        raise SpecError(f"{spec.where('inputs')}: inputs: only isolated inputs are laid out so far")
    sizes = spec.sizes
    pairs, singles = _core(spec.inputs)
    needed = set(pairs) | set(singles)
    missing = sorted(needed - set(sizes))
    if missing:
        raise SpecError(f"{spec.sizes_path}: no size for {', '.join(missing)}")
    extra = sorted(set(sizes) - needed)
    if extra:
        raise SpecError(f"{spec.where_size(extra[0])}: {extra[0]}: no device of the {spec.topology} "
                        f"takes this size")

    patterns = dict(spec.patterns)
    unknown = sorted(set(patterns) - set(pairs))
    if unknown:
        raise SpecError(f"{spec.where('patterns.' + unknown[0])}: patterns: no matched pair is named {unknown[0]}; "
                        f"the pairs are {', '.join(pairs)}")
    if "input" not in patterns:
        raise SpecError(f"{spec.where('patterns')}: patterns: the input pair needs a pattern")
    devices, pair_list = {}, []
    for name, (a, b) in pairs.items():
        chosen = patterns.get(name, FORMS.get(name, QUAD))
        size = sizes[name]
        if chosen.fingers != size.fingers:
            if name in patterns:
                raise SpecError(f"{spec.where('patterns.' + name)}: pattern '{name}' {chosen.text} places "
                                f"{chosen.fingers} fingers per device, but the sizes give {size.fingers}")
            raise SpecError(f"{spec.where_size(name)}: {name} needs {chosen.fingers} fingers per device, as "
                            f"its form {chosen.text} places")
        devices[a.name], devices[b.name] = a, b
        pair_list.append(Pair(name, a, b, chosen))
    for name, members in singles.items():
        for device in members:
            devices[device.name] = device

    swap_devices = {}
    for pair in pair_list:
        swap_devices[pair.a.name], swap_devices[pair.b.name] = pair.b.name, pair.a.name
    swap_nets = Circuit(spec.cell, devices, pair_list, [], sizes).swap
    for name in pairs:
        form = FORMS.get(name, QUAD)
        if name != "input" and patterns.get(name, form).rows != form.rows:
            raise SpecError(f"{spec.where('patterns.' + name)}: pair '{name}' is placed in the floorplan's "
                            f"own form, so its pattern must be {form.text}")


    parts = {"devices": devices, "pairs": pairs, "singles": singles, "sizes": sizes,
             "swap": dict(net=lambda n: swap_nets.get(n, n), device=lambda d: swap_devices.get(d, d))}
    bands = floorplan.rows(parts, patterns, spec)
    _name_fingers(bands, devices)
    for device in devices.values():
        placed = sum(1 for band in bands for segment in band.segments for finger in segment.fingers
                     if finger.device == device.name)
        if placed != sizes[device.size].fingers:
            raise SpecError(f"{spec.where_size(device.size)}: the floorplan places {placed} fingers of "
                            f"{device.name}, but the sizes give {sizes[device.size].fingers}")
    return Circuit(spec.cell, devices, pair_list, bands, sizes)


def _name_fingers(bands, devices):
    """Dummies are named after their strip; a device's fingers are numbered in placement order."""
    counts = {}
    for band in bands:
        for segment in band.segments:
            check_dummies(segment)
            dummy = 0
            for finger in segment.fingers:
                if finger.dummy:
                    dummy += 1
                    finger.name = finger.device = f"D{segment.name}_{dummy}"
                    finger.s = finger.body
                    finger.d = finger.right if finger.left == finger.body else finger.left
                else:
                    counts[finger.device] = counts.get(finger.device, 0) + 1
                    finger.name = f"{finger.device}_{counts[finger.device]}"
                    finger.d, finger.s = devices[finger.device].d, devices[finger.device].s
