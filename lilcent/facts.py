import hashlib
import json
import os
import subprocess
import tempfile
from fractions import Fraction
from pathlib import Path

SCRIPT = Path(__file__).parent / "klayout" / "facts.py"
LAYERS = ["Activ.drawing", "GatPoly.drawing", "Cont.drawing", "NWell.drawing", "pSD.drawing",
          *(f"Metal{index}.drawing" for index in range(1, 6)), *(f"Via{index}.drawing" for index in range(1, 5)),
          *(f"Metal{index}.text" for index in range(1, 6))]
OFF = {"nmos": "VSS", "pmos": "VDD"}
PITCH_PAIR = "input"


class FactsError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def extract(gds, tech, klayout, timeout=300):
    """The fingers, diffusion strips and taps of a GDS, read by KLayout's netlist extraction."""
    with tempfile.TemporaryDirectory() as work:
        layers = Path(work) / "layers.json"
        layers.write_text(json.dumps({name: tech.layer(name) for name in LAYERS}))
        raw = Path(work) / "raw.json"
        try:
            run = subprocess.run([klayout, "-zz", "-rd", f"gds={gds}", "-rd", f"layers={layers}",
                                  "-rd", f"output={raw}", "-r", str(SCRIPT)],
                                 env={key: value for key, value in os.environ.items() if key != "KLAYOUT_HOME"},
                                 capture_output=True, text=True, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise FactsError(f"klayout did not finish the extraction of {gds} within {timeout} s") from None
        if run.returncode != 0 or not raw.is_file():
            raise FactsError(f"klayout failed on {gds} (exit {run.returncode}): "
                             f"{(run.stderr or run.stdout).strip()[-2000:]}")
        return json.loads(raw.read_text())


def _device_of(finger, devices):
    """The schematic device whose type and nets the finger has; fingers of one device are parallel."""
    found = [device for device, kind in devices
             if kind == finger["type"] and device.g == finger["gate"]
             and sorted((device.d, device.s)) == sorted((finger["source"], finger["drain"]))]
    if len(found) > 1:
        raise FactsError(f"the {finger['type']} finger at ({finger['x_nm']}, {finger['y_nm']}) nm matches "
                         f"{', '.join(device.name for device in found)}")
    return found[0].name if found else None


def _pitch(fingers, pair):
    """The smallest step between neighbouring fingers of a pair's row."""
    rows = {}
    for finger in fingers:
        if finger["device"] in (pair.a.name, pair.b.name):
            rows.setdefault(finger["y_nm"], []).append(finger["x_nm"])
    steps = [right - left for row in rows.values() for left, right in zip(sorted(row), sorted(row)[1:])
             if right > left]
    if not steps:
        raise FactsError(f"no two fingers of the {pair.name} pair share a row, so no pitch can be read")
    return min(steps)


def assemble(raw, circuit, gds_name, gds_digest):
    devices = [(device, circuit.sizes[device.size].type) for device in circuit.devices.values()]
    fingers = []
    for finger in raw["fingers"]:
        finger = dict(finger)
        finger["device"] = _device_of(finger, devices)
        off = OFF[finger["type"]]
        finger["dummy"] = finger["device"] is None and finger["gate"] == off and off in (finger["source"],
                                                                                         finger["drain"])
        fingers.append(finger)
    pairs = {pair.name: pair for pair in circuit.pairs}
    if PITCH_PAIR not in pairs:
        raise FactsError(f"the circuit has no {PITCH_PAIR} pair to take the pitch from")
    pitch = _pitch(fingers, pairs[PITCH_PAIR])
    x0, y0, x1, y1 = raw["bbox_nm"]
    centre = (Fraction(x0 + x1, 2), Fraction(y0 + y1, 2))
    for finger in fingers:
        finger["x"] = float((finger["x_nm"] - centre[0]) / pitch)
        finger["y"] = float((finger["y_nm"] - centre[1]) / pitch)
    return {"generator": "lilcent build, facts step (lilcent/facts.py)", "gds": gds_name, "gds_sha256": gds_digest,
            "cell": raw["cell"], "bbox_nm": raw["bbox_nm"], "centre_nm": [float(centre[0]), float(centre[1])],
            "pitch_nm": pitch, "pitch_of": PITCH_PAIR,
            "pairs": [{"name": pair.name, "a": pair.a.name, "b": pair.b.name} for pair in circuit.pairs],
            "fingers": fingers, "strips": raw["strips"], "rings": raw["rings"]}


def write(gds, circuit, tech, klayout, output):
    gds = Path(gds)
    if not gds.is_file():
        raise FactsError(f"{gds}: no such layout")
    facts = assemble(extract(gds, tech, klayout), circuit, gds.name, digest(gds))
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text(json.dumps(facts, indent=1) + "\n")
    return facts


def load(path, gds):
    """facts.json, refused when it is missing, garbled or read from another GDS than gds."""
    path, gds = Path(path), Path(gds)
    if not path.is_file():
        raise FactsError(f"{path}: no such file; the facts step of lilcent build writes it")
    try:
        facts = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FactsError(f"{path}: not JSON ({error})") from None
    for key, kind in (("gds_sha256", str), ("fingers", list), ("pairs", list), ("pitch_nm", int), ("rings", list),
                      ("strips", list), ("centre_nm", list)):
        if not isinstance(facts, dict) or not isinstance(facts.get(key), kind) or isinstance(facts.get(key), bool):
            raise FactsError(f"{path}: no {kind.__name__} '{key}'")
    for index, pair in enumerate(facts["pairs"]):
        if not isinstance(pair, dict) or not all(isinstance(pair.get(key), str) for key in ("name", "a", "b")):
            raise FactsError(f"{path}: pair {index} lacks its name or a device")
    if not gds.is_file():
        raise FactsError(f"{gds}: no such layout")
    if facts["gds_sha256"] != digest(gds):
        raise FactsError(f"{path} was read from another layout than {gds} (sha256 {facts['gds_sha256'][:12]} "
                         f"against {digest(gds)[:12]}); build again")
    for index, finger in enumerate(facts["fingers"]):
        for key, kind in (("type", str), ("gate", str), ("source", str), ("drain", str), ("w_nm", int),
                          ("l_nm", int), ("x_nm", int), ("y_nm", int), ("strip", int), ("dummy", bool)):
            value = finger.get(key) if isinstance(finger, dict) else None
            if not isinstance(value, kind) or (kind is int and isinstance(value, bool)):
                raise FactsError(f"{path}: finger {index} has no {kind.__name__} '{key}'")
        if "device" not in finger:
            raise FactsError(f"{path}: finger {index} has no device")
        if not (finger["device"] is None or isinstance(finger["device"], str)):
            raise FactsError(f"{path}: finger {index} names its device as {finger['device']!r}")
    return _shaped(facts, path)


def _point(value):
    return isinstance(value, list) and len(value) == 2 and all(isinstance(number, int) for number in value)


def _shaped(facts, path):
    """Refuse pairs, strips, fingers or rings that are not in the form the benches read."""
    strips, rings = facts["strips"], facts["rings"]
    if not facts["pairs"]:
        raise FactsError(f"{path}: no matched pairs")
    if not all(isinstance(strip, list) and len(strip) == 4 and all(isinstance(number, int) for number in strip)
               for strip in strips):
        raise FactsError(f"{path}: the strips are not boxes in nm")
    for index, finger in enumerate(facts["fingers"]):
        if finger["type"] not in OFF:
            raise FactsError(f"{path}: finger {index} is of type {finger['type']}")
        if not 0 <= finger["strip"] < len(strips):
            raise FactsError(f"{path}: finger {index} lies on strip {finger['strip']}, which is not listed")
        left, bottom, right, top = strips[finger["strip"]]
        if not (left <= finger["x_nm"] <= right and bottom <= finger["y_nm"] <= top):
            raise FactsError(f"{path}: finger {index} at ({finger['x_nm']}, {finger['y_nm']}) nm lies off "
                             f"its strip {finger['strip']}")
    for index, ring in enumerate(rings):
        if (not isinstance(ring, dict) or not isinstance(ring.get("type"), str)
                or not isinstance(ring.get("net"), (str, type(None))) or not isinstance(ring.get("holes"), list)
                or not all(isinstance(hole, list) and len(hole) >= 3 and all(_point(corner) for corner in hole)
                           for hole in ring["holes"])):
            raise FactsError(f"{path}: ring {index} has no type, net and holes")
    return facts
