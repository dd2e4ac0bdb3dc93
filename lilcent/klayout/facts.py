# run by klayout -zz with -rd gds=FILE -rd layers=FILE -rd output=FILE
import json
import sys

import pya


def fail(message):
    print(f"facts: {message}", file=sys.stderr)
    sys.exit(1)


with open(layers) as handle:
    numbers = json.load(handle)

layout = pya.Layout()
try:
    layout.read(gds)
except RuntimeError as error:
    fail(f"cannot read {gds}: {error}")
tops = layout.top_cells()
if len(tops) != 1:
    fail(f"{gds} has {len(tops)} top cells, not one")
top = tops[0]

# the extractor drops a device now and then in a hierarchical read, so work on the flat cell
top.flatten(-1, True)
extractor = pya.LayoutToNetlist(pya.RecursiveShapeIterator(layout, top, []))


def drawn(name):
    if name not in numbers:
        fail(f"the layer map gives no {name}")
    return extractor.make_layer(layout.layer(*numbers[name]), name)


def text(name):
    return extractor.make_text_layer(layout.layer(*numbers[name]), name)


activ, poly, contact = drawn("Activ.drawing"), drawn("GatPoly.drawing"), drawn("Cont.drawing")
nwell, psd = drawn("NWell.drawing"), drawn("pSD.drawing")
metals = [drawn(f"Metal{index}.drawing") for index in range(1, 6)]
vias = [drawn(f"Via{index}.drawing") for index in range(1, 5)]
labels = [text(f"Metal{index}.text") for index in range(1, 6)]

# devices and taps
gate = activ & poly
diffusion = activ - poly
pgate, ngate = gate & nwell, gate - nwell
pdiff, ndiff = (diffusion & nwell & psd).merged(), (diffusion - nwell - psd).merged()
ptap, ntap = (diffusion & psd - nwell).merged(), (diffusion & nwell - psd).merged()
for region, name in ((pgate, "pgate"), (ngate, "ngate"), (pdiff, "pdiff"), (ndiff, "ndiff"), (ptap, "ptap"),
                     (ntap, "ntap")):
    extractor.register(region, name)
extractor.extract_devices(pya.DeviceExtractorMOS3Transistor("PMOS"), {"SD": pdiff, "G": pgate, "P": poly})
extractor.extract_devices(pya.DeviceExtractorMOS3Transistor("NMOS"), {"SD": ndiff, "G": ngate, "P": poly})

# connectivity
for region in (poly, pdiff, ndiff, ptap, ntap):
    extractor.connect(region)
    extractor.connect(region, contact)
extractor.connect(contact, metals[0])
for lower, via, upper in zip(metals, vias, metals[1:]):
    extractor.connect(lower, via)
    extractor.connect(via, upper)
for metal, label in zip(metals, labels):
    extractor.connect(metal)
    extractor.connect(metal, label)
extractor.extract_netlist()

circuit = extractor.netlist().circuit_by_name(top.name)
if circuit is None:
    fail(f"the extraction holds no circuit {top.name}")
unit = layout.dbu * 1000


def nm(value):
    return int(round(value * 1000))


def nm_of(value):
    return int(round(value * unit))


def net_at(region, point):
    net = extractor.probe_net(region, pya.DPoint(*point))
    return net.expanded_name() if net else None


# diffusion strips, each an Activ island of devices
strips = list(activ.merged().each())


def strip_of(centre):
    found = [index for index, polygon in enumerate(strips) if polygon.inside(centre)]
    if len(found) != 1:
        fail(f"the gate at {centre} lies on {len(found)} diffusion strips")
    return found[0]


fingers = []
for device in circuit.each_device():
    kind = {"NMOS": "nmos", "PMOS": "pmos"}.get(device.device_class().name)
    if kind is None:
        fail(f"unknown device class {device.device_class().name}")
    terminals = []
    for name in ("S", "G", "D"):
        net = device.net_for_terminal(device.device_class().terminal_id(name))
        if net is None:
            fail(f"a {kind} at {device.trans.disp} has no {name} terminal net")
        terminals.append(net.expanded_name())
    centre = device.trans.disp
    fingers.append({"type": kind, "source": terminals[0], "gate": terminals[1], "drain": terminals[2],
                    "w_nm": nm(device.parameter("W")), "l_nm": nm(device.parameter("L")),
                    "x_nm": nm(centre.x), "y_nm": nm(centre.y),
                    "strip": strip_of(pya.Point(int(round(centre.x / layout.dbu)), int(round(centre.y / layout.dbu))))})

gates = sum(1 for _ in gate.merged().each())
if gates != len(fingers):
    fail(f"{gates} gates are drawn over Activ but {len(fingers)} devices were extracted")

# taps drawn as rings, with the net each one is tied to
rings = []
for kind, region in (("ptap", ptap), ("ntap", ntap)):
    for polygon in region.each():
        inside = polygon.decompose_trapezoids()[0].bbox().center()
        rings.append({"type": kind, "net": net_at(region, (inside.x * layout.dbu, inside.y * layout.dbu)),
                      "hull": [[nm_of(point.x), nm_of(point.y)] for point in polygon.each_point_hull()],
                      "holes": [[[nm_of(point.x), nm_of(point.y)] for point in polygon.each_point_hole(index)]
                                for index in range(polygon.holes())]})

box = top.bbox()
result = {"cell": top.name, "bbox_nm": [nm_of(box.left), nm_of(box.bottom), nm_of(box.right), nm_of(box.top)],
          "fingers": sorted(fingers, key=lambda finger: (finger["y_nm"], finger["x_nm"])),
          "strips": [[nm_of(polygon.bbox().left), nm_of(polygon.bbox().bottom), nm_of(polygon.bbox().right),
                      nm_of(polygon.bbox().top)] for polygon in strips],
          "rings": rings}
with open(output, "w") as handle:
    json.dump(result, handle)
print(f"facts: {len(fingers)} fingers and {len(rings)} taps read from {gds}")
