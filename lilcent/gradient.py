import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import facts as facts_module
from . import spice
from .wiring import CELL, WiringError, mos_instances, read_netlist, terminals

# a threshold raised in magnitude takes the gate of an nmos down and that of a pmos up
SENSE = {"nmos": -1, "pmos": 1}
SCALE_PARAM = "gradient_scale"
FIGURES = ("offset_after_q_mv", "offset_after_qb_mv")
PRINTED = re.compile(r"^\s*(offset_after_qb?_mv)\s*=\s*(\S+)\s*$", re.MULTILINE)
BENCH_ERROR = re.compile(r"^error: .*$", re.MULTILINE)
TIMEOUT = 900
# the offset bench stops at a 24 uV grid, a quarter of the shift's limit, so the search runs three bits longer
# here and the two searches differ by at most 3 uV of grid
BITS = re.compile(r"^let bits = 13\s*$", re.MULTILINE)
GRID = re.compile(r"^let step = 0\.2/8192\s*$", re.MULTILINE)
FINE = ("let bits = 16", "let step = 0.2/65536")


class GradientError(Exception):
    pass


def positions(facts, axis):
    """The positions of every finger of every matched device, in pitches along axis."""
    matched = {}
    for pair in facts["pairs"]:
        for name in (pair["a"], pair["b"]):
            own = [finger for finger in facts["fingers"] if finger["device"] == name]
            if not own:
                raise GradientError(f"facts.json holds no finger of {name} of the {pair['name']} pair")
            nets = {terminals(finger["type"], finger["gate"], finger["source"], finger["drain"]) for finger in own}
            if len(nets) != 1:
                raise GradientError(f"the fingers of {name} in facts.json lie on different nets: {sorted(nets)}")
            matched[name] = (nets.pop(), [finger[axis] for finger in own])
    return matched


def insert_sources(body, facts, axis):
    """The subcircuit body with one gate source per finger of every matched device, worth
    {gradient_scale} times the finger's position."""
    instances = mos_instances(body)
    lines = list(body)
    added = []
    for name, (key, places) in positions(facts, axis).items():
        found = [index for index, found_key, _ in instances if found_key == key]
        kind, gate, diffusions = key
        if len(found) != len(places):
            raise GradientError(f"{name} has {len(places)} fingers in facts.json and {len(found)} devices on its "
                                f"nets ({kind}, gate {gate}, diffusions {' '.join(diffusions)}) in the netlist")
        for index, place in zip(found, places):
            words = lines[index].split()
            node = f"gradient_{name.lower()}_{len(added)}"
            words[2] = node
            lines[index] = " ".join(words)
            added.append(f"Vgradient_{len(added)} {node} {gate} {{{SENSE[kind]}*{SCALE_PARAM}*({place:.6g})}}")
    return lines + added, len(added)


def finer(bench_text):
    for pattern, line in zip((BITS, GRID), FINE):
        bench_text, count = pattern.subn(line, bench_text)
        if count != 1:
            raise GradientError(f"the offset bench has {count} lines '{pattern.pattern.strip('^$')}', not one, "
                                "so its grid cannot be made finer")
    return bench_text


def deck(header, body, bench_text, scale, cell=CELL, ports="VDD VSS EN BL BLB Q QB"):
    bench = finer(bench_text).splitlines()
    if not bench or not bench[0].startswith("*"):
        raise GradientError("the offset bench has no title line")
    return "\n".join([f"{bench[0]}, gradient {scale:g} V a pitch", f'.include "{header}"',
                      f".param {SCALE_PARAM}={scale:g}", f".subckt {cell} {ports}", *body, ".ends",
                      *bench[1:]]) + "\n"


def offsets(output, label):
    """The two offsets of one run, in mV; an error of the search or of ngspice fails."""
    problem = BENCH_ERROR.search(output) or spice.ERROR.search(output)
    if problem:
        start = output.rfind("\n", 0, problem.start()) + 1
        end = output.find("\n", problem.end())
        raise GradientError(f"{label}: {output[start:end if end >= 0 else None].strip()}")
    return spice.printed(output, PRINTED, FIGURES, label, GradientError)


def shift(plain, tilted):
    """The shift after each previous decision, and the one of larger magnitude (the first on a tie)."""
    shifts = {name: tilted[name] - plain[name] for name in FIGURES}
    worst = max(FIGURES, key=lambda name: abs(shifts[name]))
    return shifts, shifts[worst]


def run(path, folder):
    return offsets(spice.run(path, folder, GradientError, TIMEOUT), path.name)


def measure(netlist, facts, header, bench, folder, gradient, axis, cell=CELL):
    extracted = read_netlist(netlist, cell)
    body, count = insert_sources(extracted.body, facts, axis)
    bench_text = Path(bench).read_text()
    folder = Path(folder).resolve()
    decks = {}
    for label, scale in (("plain", 0.0), ("tilted", gradient)):
        path = folder / f"gradient_{axis}_{label}.sp"
        path.write_text(deck(Path(header).resolve(), body, bench_text, scale, cell, " ".join(extracted.ports)))
        decks[label] = path
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(decks, pool.map(lambda path: run(path, folder), decks.values())))
    shifts, worst = shift(results["plain"], results["tilted"])
    return count, results, shifts, worst


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m lilcent.gradient")
    parser.add_argument("--axis", choices=("x", "y"), default="x")
    parser.add_argument("--gradient", type=float, default=os.environ.get("SIGNOFF_GRADIENT"),
                        help="threshold step per finger pitch in V (signoff's row parameter gradient)")
    parser.add_argument("--facts", default=f"build/{CELL}/facts.json")
    parser.add_argument("--gds", default=f"build/gds/{CELL}.gds")
    parser.add_argument("--bench", default="benches/offset.sp")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default=CELL)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        for name in ("netlist", "header", "folder", "gradient"):
            if getattr(options, name) in (None, ""):
                raise GradientError(f"no {name}: give --{name} or run under signoff")
        facts = facts_module.load(options.facts, options.gds)
        count, results, shifts, worst = measure(options.netlist, facts, options.header, options.bench,
                                                options.folder, float(options.gradient), options.axis, options.cell)
    except (OSError, ValueError, WiringError, facts_module.FactsError, GradientError) as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print(f"{count} gate sources along {options.axis}, {float(options.gradient) * 1000:g} mV a pitch of "
          f"{facts['pitch_nm']} nm")
    for label, values in results.items():
        for name, value in values.items():
            print(f"{label}_{name} = {value:.6g}")
    for name, value in shifts.items():
        print(f"shift_{name.removeprefix('offset_')} = {value:.6g}")
    print(f"shift_mv = {worst:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
