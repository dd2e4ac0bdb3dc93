"""Strips with a diffusion break at 0.25 um fingers and at L = 0.25 um, drawn with the kit's PCells, for
one signoff DRC run (finding P4 of the design review's second floorplan form).

    .venv/bin/python scripts/break_strips.py build/breaks
    cd build/breaks && signoff run break_strips.toml --only drc
"""
import argparse
import sys
from pathlib import Path

import gdstk

from lilcent import devices, draw, environment, tech
from lilcent.circuit import Device
from lilcent.spec import Size
from lilcent.strips import strip

CELL = "break_strips"
# finger width and length in um of each strip, two devices with no common net, so one break between them
STRIPS = ((0.25, 0.13), (0.5, 0.25), (0.25, 0.25))
ROW_PITCH = 3.0
CONFIG = f'''# written by scripts/break_strips.py: DRC of strips with a diffusion break
kind = "analog"
kit = "ihp-sg13g2"
[library]
cells = ["{CELL}"]
layout = "{CELL}.gds"
schematic = "{CELL}.spice"
'''


def main(argv=None):
    parser = argparse.ArgumentParser(prog="break_strips.py")
    parser.add_argument("folder", type=Path)
    options = parser.parse_args(argv)
    kit_root = environment.kit_root("ihp-sg13g2")
    kit = tech.load(kit_root)
    laid = []
    for index, (w, l) in enumerate(STRIPS):
        sizes = {"n": Size("n", "nmos", w, l, 2)}
        segment = strip(f"strip_{index}", [Device(f"MA{index}", "n", f"a{index}", f"ga{index}", f"s{index}"),
                                           Device(f"MB{index}", "n", f"b{index}", f"gb{index}", f"t{index}")], sizes)
        laid.append((index, w, l, segment))
    wanted = [{"name": devices.variant_name("nmos", w, l), "kind": "nmos", "w": w, "l": l} for _, w, l, _ in laid]
    options.folder.mkdir(parents=True, exist_ok=True)
    cells_path = devices.generate(wanted, options.folder / "devices.gds", kit_root,
                                  environment.program("klayout", "devices"))
    cells, variants = draw.library(cells_path, kit)
    top = gdstk.Cell(CELL)
    lines = [f"* written by scripts/break_strips.py", f".subckt {CELL}"]
    for index, w, l, segment in laid:
        name = devices.variant_name("nmos", w, l)
        variant = variants[name]
        for finger in segment.fingers:
            top.add(gdstk.Reference(cells[name], (finger.position * variant.pitch, index * ROW_PITCH)))
            lines.append(f"X{finger.device} {finger.left} {finger.g} {finger.right} VSS sg13_lv_nmos w={w}u l={l}u")
        print(f"{name}: positions {[finger.position for finger in segment.fingers]}, pitch {variant.pitch} um")
    library = gdstk.Library(CELL, unit=1e-6, precision=1e-9)
    for cell in top.dependencies(True):
        library.add(cell)
    library.add(top)
    library.write_gds(str(options.folder / f"{CELL}.gds"))
    (options.folder / f"{CELL}.spice").write_text("\n".join(lines + [".ends"]) + "\n")
    (options.folder / f"{CELL}.toml").write_text(CONFIG)
    return 0


if __name__ == "__main__":
    sys.exit(main())
