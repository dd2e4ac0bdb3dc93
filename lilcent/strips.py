import math
from dataclasses import dataclass, replace

from .geometry import model_variant

ACTIV_SPACE = 0.21


class StripError(Exception):
    pass


@dataclass
class Finger:
    """One ng = 1 transistor of the layout and the schematic."""
    name: str
    device: str
    kind: str
    w: float
    l: float
    g: str
    left: str
    right: str
    position: int = 0
    dummy: bool = False
    d: str = ""
    s: str = ""

    @property
    def body(self):
        return "VSS" if self.kind == "nmos" else "VDD"


@dataclass
class Segment:
    """Fingers on one diffusion row; a break between two fingers is a gap of one position."""
    name: str
    fingers: list
    pair: str = ""
    side: str = "centre"

    @property
    def span(self):
        positions = [finger.position for finger in self.fingers]
        return min(positions), max(positions)


def _orient(device, left):
    """(left, right) diffusion nets of a finger of device whose left side is net left, or None."""
    if device.d == left:
        return device.d, device.s
    if device.s == left:
        return device.s, device.d
    return None


def break_positions(size, activ_space=ACTIV_SPACE):
    """Positions from a finger to the next one across a diffusion break: the activ gap must reach the
    spacing rule, and the count is rounded up so that every finger stays on a whole pitch."""
    variant = model_variant("", size.w, size.l)
    return max(2, math.ceil(round((variant.width + activ_space) / variant.pitch, 6)))


def _lay(devices, sizes, start):
    """Fingers in order, sharing a diffusion wherever the nets and sizes allow; the first finger's drain
    faces left when start is 0."""
    fingers, breaks, position, previous = [], 0, 0, None
    for device in devices:
        size = sizes[device.size]
        if previous is None:
            left, right = (device.d, device.s) if start == 0 else (device.s, device.d)
        else:
            shared = _orient(device, previous.right)
            if shared and size.w == previous.w and size.l == previous.l:
                left, right = shared
                position += 1
            else:
                # a break mirrors the finger before it, so drains face the same way on both sides
                previous_drain = next(d.d for d in devices if d.name == previous.device)
                left, right = (device.s, device.d) if previous.left == previous_drain else (device.d, device.s)
                position += break_positions(size)
                breaks += 1
        count = sum(1 for finger in fingers if finger.device == device.name) + 1
        finger = Finger(f"{device.name}_{count}", device.name, size.type, size.w, size.l, device.g, left, right,
                        position)
        fingers.append(finger)
        previous = finger
    return breaks, fingers


def strip(name, devices, sizes, dummies=0, pair=""):
    """Lay devices' fingers in order on one row, with dummies held off at each end."""
    fingers = min((_lay(devices, sizes, start) for start in (0, 1)), key=lambda laid: laid[0])[1]
    if dummies:
        first, last = fingers[0], fingers[-1]
        rail = first.body
        left = [Finger("", "", first.kind, first.w, first.l, rail, rail, rail if k else first.left,
                       -(dummies - k), True) for k in range(dummies)]
        right = [Finger("", "", last.kind, last.w, last.l, rail, last.right if k == 0 else rail, rail,
                        last.position + 1 + k, True) for k in range(dummies)]
        fingers = left + fingers + right
    segment = Segment(name, fingers, pair=pair)
    check_shared(segment)
    return segment


def check_shared(segment):
    """Neighbouring fingers share their diffusion, so they must name the same net on it."""
    by_position = {finger.position: finger for finger in segment.fingers}
    for position, finger in sorted(by_position.items()):
        neighbour = by_position.get(position + 1)
        if neighbour is None:
            continue
        if finger.right != neighbour.left:
            raise StripError(f"{segment.name}: the diffusion between positions {position} and {position + 1} "
                             f"would join {finger.right} and {neighbour.left}")
        if (finger.kind, finger.w, finger.l) != (neighbour.kind, neighbour.w, neighbour.l):
            raise StripError(f"{segment.name}: positions {position} and {position + 1} differ in size, "
                             "so they cannot share a diffusion")


def check_dummies(segment):
    """Every dummy is off: gate and free diffusion on VSS for nmos, on VDD for pmos."""
    for finger in segment.fingers:
        if not finger.dummy:
            continue
        rail = finger.body
        if finger.g != rail or rail not in (finger.left, finger.right):
            raise StripError(f"{segment.name}: dummy {finger.name or finger.position} ({finger.kind}) has its "
                             f"gate on {finger.g} and sides {finger.left}, {finger.right}; it must be off on {rail}")


def mirrored(segment, name, net=lambda n: n, device=lambda d: d):
    """The segment's mirror image, its nets and devices mapped by net and device."""
    low, high = segment.span
    fingers = [replace(finger, name="", device=finger.device if finger.dummy else device(finger.device),
                       g=net(finger.g), left=net(finger.right), right=net(finger.left),
                       position=low + high - finger.position)
               for finger in reversed(segment.fingers)]
    return Segment(name, fingers, segment.pair, "right")
