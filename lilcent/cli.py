import argparse
import hashlib
import sys
from pathlib import Path

from . import circuit as circuit_module
from . import devices, environment, facts, layout, netlist, review, spec, stage, strips, tech

STEPS = ("netlist", "devices", "place", "facts", "review")
PROGRAMS = {"devices": "klayout", "facts": "klayout", "review": "ngspice"}
ERRORS = (spec.SpecError, environment.SetupError, stage.FolderError, tech.TechError, devices.DevicesError,
          layout.LayoutError, review.ReviewError, strips.StripError, facts.FactsError)


def outputs(cell, step):
    """Files a step writes, relative to the build folder."""
    if step == "netlist":
        return [Path("views") / f"{cell}.spice"]
    if step == "devices":
        return [Path(cell) / "devices.gds"]
    if step == "place":
        return [Path("gds") / f"{cell}.gds", Path("gds") / f"{cell}.lengths.yaml"]
    if step == "facts":
        return [Path(cell) / "facts.json"]
    return [Path("review") / name for name in (".spiceinit", *(f"kit_{c}.inc" for c in review.CORNERS))]


def provenance(path):
    """A source named by its file name and digest, so the output does not depend on where the source lies."""
    return f"{path.name} (sha256 {hashlib.sha256(path.read_bytes()).hexdigest()[:12]})"


def prepare(spec_path, steps):
    """Everything that can refuse the build before it writes: the spec, the circuit, the kit and the programs."""
    use = spec.load(spec_path)
    built = circuit_module.build(use)
    kit_root = environment.kit_root(use.kit)
    programs = {step: environment.program(PROGRAMS[step], step) for step in steps if step in PROGRAMS}
    kit = tech.load(kit_root) if "place" in steps or "facts" in steps else None
    return use, built, kit_root, kit, programs


def build(spec_path, build_dir, steps=STEPS):
    use, built, kit_root, kit, programs = prepare(spec_path, steps)
    build_dir = Path(build_dir)
    cell = use.cell
    targets = {step: outputs(cell, step) for step in steps}
    stage.check(build_dir, [path for paths in targets.values() for path in paths])
    devices_path = build_dir / outputs(cell, "devices")[0]
    if "place" in steps and "devices" not in steps and not devices_path.is_file():
        raise devices.DevicesError(f"{devices_path} is missing; run the devices step first")

    with stage.staged(build_dir) as scratch:
        if "netlist" in steps:
            path = scratch / targets["netlist"][0]
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(netlist.text(built, [provenance(use.path), provenance(use.sizes_path)]))
        if "devices" in steps:
            devices_path = devices.generate(devices.variants(built), scratch / targets["devices"][0], kit_root,
                                            programs["devices"])
        if "place" in steps:
            placed = layout.place(built, devices_path, kit, scratch / targets["place"][0])
            (scratch / targets["place"][1]).write_text(layout.lengths_text(placed.wiring))
            x0, y0, x1, y1 = placed.bbox
            print(f"place: {cell} {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.1f} um2")
        if "facts" in steps:
            gds = scratch / targets["place"][0] if "place" in steps else build_dir / outputs(cell, "place")[0]
            found = facts.write(gds, built, kit, programs["facts"], scratch / targets["facts"][0])
            print(f"facts: {len(found['fingers'])} fingers, pitch {found['pitch_nm']} nm")
        if "review" in steps:
            review.write(scratch / "review", kit_root, programs["review"])
    return {step: [build_dir / path for path in paths] for step, paths in targets.items()}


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
            built = circuit_module.build(use)
            print(f"{use.cell}: {sum(1 for _ in built.fingers())} fingers, {len(built.pairs)} matched pairs")
            return 0
        steps = [step.strip() for step in args.only.split(",") if step.strip()]
        unknown = [step for step in steps if step not in STEPS]
        if unknown or not steps:
            parser.error(f"unknown steps {', '.join(unknown)}" if unknown else "--only names no step")
        for step, paths in build(args.spec, args.build_dir, [step for step in STEPS if step in steps]).items():
            for path in paths:
                print(f"{step}: {path}")
    except ERRORS as error:
        print(f"lilcent: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
