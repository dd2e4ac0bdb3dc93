import argparse
import os
import sys
import tempfile
from pathlib import Path

from . import circuit as circuit_module
from . import devices, layout, netlist, spec, tech

STEPS = ("netlist", "devices", "place")


def _write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", dir=path.parent, delete=False, suffix=".partial") as handle:
        handle.write(text)
    os.replace(handle.name, path)


def build(spec_path, build_dir, steps=STEPS):
    use = spec.load(spec_path)
    circuit = circuit_module.build(use)
    kit = tech.load(use.pdk_root)
    build_dir = Path(build_dir)
    cell = use.cell
    sources = [str(spec_path), str(use.sizes_path)]
    results = {}
    if "netlist" in steps:
        path = build_dir / "views" / f"{cell}.spice"
        _write(path, netlist.text(circuit, sources))
        results["netlist"] = path
    devices_path = build_dir / cell / "devices.gds"
    if "devices" in steps:
        results["devices"] = devices.generate(devices.variants(circuit), devices_path, use.pdk_root)
    if "place" in steps:
        path = build_dir / "gds" / f"{cell}.gds"
        placed = layout.place(circuit, devices_path, kit, path)
        x0, y0, x1, y1 = placed.bbox
        results["place"] = path
        print(f"place: {cell} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lilcent", description="size and lay out an SRAM sense amplifier")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("build", help="run the flow for one use's spec")
    run.add_argument("spec", type=Path)
    run.add_argument("--build-dir", type=Path, default=Path("build"))
    run.add_argument("--only", default=",".join(STEPS), help=f"comma-separated steps of {', '.join(STEPS)}")
    check = commands.add_parser("check", help="read a spec and its sizes, and draw nothing")
    check.add_argument("spec", type=Path)
    args = parser.parse_args(argv)

    try:
        if args.command == "check":
            use = spec.load(args.spec)
            circuit = circuit_module.build(use)
            print(f"{use.cell}: {sum(1 for _ in circuit.fingers())} fingers, {len(circuit.pairs)} matched pairs")
            return 0
        steps = [step.strip() for step in args.only.split(",") if step.strip()]
        unknown = [step for step in steps if step not in STEPS]
        if unknown:
            parser.error(f"unknown steps {', '.join(unknown)}")
        for step, path in build(args.spec, args.build_dir, steps).items():
            print(f"{step}: {path}")
    except (spec.SpecError, tech.TechError, devices.DevicesError, layout.LayoutError) as error:
        print(f"lilcent: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
