from dataclasses import dataclass

GRID = 0.005


class GeometryError(Exception):
    pass


def snap(value, grid=GRID):
    return round(round(value / grid) * grid, 4)


@dataclass
class Shape:
    layer: str
    box: tuple
    net: str = ""


def rect(layer, x0, y0, x1, y1, net=""):
    x0, x1 = sorted((snap(x0), snap(x1)))
    y0, y1 = sorted((snap(y0), snap(y1)))
    if x1 - x0 <= 0 or y1 - y0 <= 0:
        raise GeometryError(f"empty {layer} rectangle at ({x0}, {y0})")
    return Shape(layer, (x0, y0, x1, y1), net)


def centred(layer, x, y, width, height, net=""):
    return rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2, net)


@dataclass
class Variant:
    """Geometry of one ng = 1 device cell, with the activ's lower left corner at the origin."""
    name: str
    activ: tuple
    gate: tuple
    columns: tuple
    metal: tuple

    @property
    def pitch(self):
        return snap(self.columns[1] - self.columns[0])

    @property
    def width(self):
        return snap(self.activ[2] - self.activ[0])

    @property
    def height(self):
        return snap(self.activ[3] - self.activ[1])

    @property
    def gate_centre(self):
        return snap((self.gate[0] + self.gate[2]) / 2)


def model_variant(name, w, l):
    """The kit PCell's geometry for an ng = 1 device, as drawn for a finger width of w and length l in um;
    a finger narrower than 0.3 um is drawn on a 0.3 um activ with wider contact columns."""
    narrow = w < 0.3
    side = 0.37 if narrow else 0.34
    height = 0.3 if narrow else w
    poly = 0.155 if narrow else 0.18
    width = snap(2 * side + l)
    return Variant(name, (0.0, 0.0, width, height), (side, -poly, snap(side + l), snap(height + poly)),
                   (0.15, snap(width - 0.15)), (0.02, 0.28) if narrow else (0.0, height))


RULE_NAMES = {
    "activ_space": "Act_b", "poly_space": "Gat_b", "poly_to_activ": "Gat_d", "contact": "Cnt_a",
    "contact_space": "Cnt_b", "poly_contact_enclosure": "Cnt_d", "poly_contact_to_activ": "Cnt_e",
    "m1_width": "M1_a", "m1_space": "M1_b", "m1_end": "M1_c1", "m1_area": "M1_d",
    "via": "V1_a", "via_space": "V1_b", "m1_via_side": "V1_c", "m1_via_end": "V1_c1",
    "metal_width": "Mn_a", "metal_space": "Mn_b", "metal_via_side": "Mn_c", "metal_via_end": "Mn_c1",
    "metal_area": "Mn_d", "well_over_p": "NW_c", "well_to_n": "NW_d", "well_over_tap": "NW_e",
    "well_to_tap": "NW_f",
}


@dataclass(frozen=True)
class Rules:
    """The layout rules that placement and routing use, in um and um2, read from the kit."""
    activ_space: float
    poly_space: float
    poly_to_activ: float
    contact: float
    contact_space: float
    poly_contact_enclosure: float
    poly_contact_to_activ: float
    m1_width: float
    m1_space: float
    m1_end: float
    m1_area: float
    via: float
    via_space: float
    m1_via_side: float
    m1_via_end: float
    metal_width: float
    metal_space: float
    metal_via_side: float
    metal_via_end: float
    metal_area: float
    well_over_p: float
    well_to_n: float
    well_over_tap: float
    well_to_tap: float

    @classmethod
    def from_tech(cls, tech):
        return cls(**{field: tech.rule(name) for field, name in RULE_NAMES.items()})

    @property
    def metal_pitch(self):
        return snap(self.metal_width + self.metal_space)

    @property
    def pad_long(self):
        """Length of a Metal1 or Metal2 landing along its long side, over a via."""
        return snap(self.via + 2 * max(self.m1_via_end, self.metal_via_end))

    @property
    def pad_short(self):
        return snap(self.via + 2 * max(self.m1_via_side, self.metal_via_side, 0.005))

    @property
    def poly_pad(self):
        return snap(self.contact + 2 * self.poly_contact_enclosure)
