"""Gate-step sensitivity of every matched pair of sa_cache_bank, from the offset bench on the schematic at tt."""
import argparse
import hashlib
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from lilcent import circuit, environment, figures, spec as specs

ROOT = Path(__file__).resolve().parents[1]
SPEC = "specs/cache_bank.yaml"
NETLIST = "build/views/sa_cache_bank.spice"
BENCH = "benches/offset.sp"
DECK = "doc/review/offset_gate_step.sp"
REVIEW = "build/review"
STEPPED = "build/review/sa_cache_bank_gate_step.spice"
RUNS = "build/pair_sensitivity"
OUTPUT = "specs/cache_bank.sensitivities.yaml"

STEP_MV = 5.0
LARGE_STEP_MV = 50.0
# a pair that moves the offset by fewer grid steps than this at 5 mV is measured again at 50 mV
RESOLVED_GRID_STEPS = 10
MAX_JOBS = 6

FINGER = re.compile(r"^X(M\d+)_(\d+)\s+(\S+)\s+(\S+)\s+(.*)$")
STEP_PARAMS = re.compile(r"^\.param\s+step_m\d+=.*$", re.M)
BENCH_GRID = re.compile(r"^let step = ([0-9.]+)/([0-9]+)\s*$", re.M)
BENCH_ERROR = re.compile(r"^error: .*$", re.M)


class SensitivityError(Exception):
    pass


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]


def grid_mv(bench_text):
    """Width of the bench's last bisection interval, in mV."""
    match = BENCH_GRID.search(bench_text)
    if not match:
        raise SensitivityError(f"{Path(BENCH).name}: no 'let step = WIDTH/COUNT' line gives the search grid")
    return 1000 * float(match[1]) / int(match[2])


def stepped_netlist(text, devices):
    """The netlist with a source valued step_mN between each finger's gate and its net, and the finger counts."""
    lines, fingers = [], {device: 0 for device in devices}
    for line in text.splitlines():
        match = FINGER.match(line)
        if not match or match[1] not in fingers:
            lines.append(line)
            continue
        device, index, drain, gate, rest = match.groups()
        node = f"gate_{device}_{index}"
        lines.append(f"X{device}_{index} {drain} {node} {rest}")
        lines.append(f"Vstep_{device}_{index} {node} {gate} {{step_{device.lower()}}}")
        fingers[device] += 1
    missing = [device for device, count in fingers.items() if not count]
    if missing:
        raise SensitivityError(f"the netlist has no finger of {', '.join(missing)}")
    return "\n".join(lines) + "\n", fingers


def run_deck(deck_text, steps):
    """The review deck with the given steps in volts and every other step at 0."""
    found = STEP_PARAMS.findall(deck_text)
    if len(found) != 1:
        raise SensitivityError(f"{Path(DECK).name}: expected one '.param step_m...' line, found {len(found)}")
    named = re.findall(r"step_(m\d+)=", found[0])
    unknown = sorted(set(steps) - set(named))
    if unknown:
        raise SensitivityError(f"{Path(DECK).name}: no parameter step_{unknown[0]}")
    values = " ".join(f"step_{name}={steps.get(name, 0):.6g}" for name in named)
    return deck_text.replace(found[0], f".param {values}")


def offsets(output):
    """(after q, after qb) in mV from one run's ngspice output."""
    error = BENCH_ERROR.search(output)
    if error:
        raise SensitivityError(f"the bench stopped: {error[0]}")
    try:
        values = figures.printed(output, figures.OFFSET)
    except figures.FigureError as failure:
        raise SensitivityError(str(failure)) from None
    return values["offset_after_q_mv"], values["offset_after_qb_mv"]


def simulate(name, deck_text, ngspice, folder, review, timeout=900):
    """(after q, after qb) in mV from one ngspice run, with its deck and log kept in folder."""
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)

    # the deck's relative includes resolve from its own folder, and .spiceinit loads from build/review
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        run = subprocess.run([ngspice, "-b", str(deck)], cwd=review, env=environment, capture_output=True,
                             text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SensitivityError(f"{name}: ngspice did not finish within {timeout} s") from None
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    try:
        return offsets(output)
    except SensitivityError as failure:
        raise SensitivityError(f"{name}: {failure} (log in {folder.name}/{name}.log)") from None


def run_name(device, step_mv):
    return f"{device.lower()}_{step_mv:+g}mv"


def shifts(results, device, step_mv):
    """Change of each search result, after q and after qb, from the unstepped run."""
    return [after - before for after, before in zip(results[run_name(device, step_mv)], results["baseline"])]


def largest_shift(results, device, step_mv):
    return max(abs(shift) for sign in (1, -1) for shift in shifts(results, device, sign * step_mv))


def measure(pairs, deck_text, ngspice, jobs, grid):
    """Every run's (after q, after qb), and the step chosen for each pair."""
    results = {}

    def batch(runs):
        with ThreadPoolExecutor(max_workers=jobs) as pool:
            futures = {name: pool.submit(simulate, name, run_deck(deck_text, {device.lower(): step_mv / 1000}),
                                         ngspice, ROOT / RUNS, ROOT / REVIEW)
                       for name, (device, step_mv) in runs.items()}
            try:
                for name, future in futures.items():
                    results[name] = future.result()
            except SensitivityError:
                # drop the queued runs; those already started still finish before the error is printed
                for future in futures.values():
                    future.cancel()
                raise

    def both_signs(device, step_mv):
        return {run_name(device, sign * step_mv): (device, sign * step_mv) for sign in (1, -1)}

    # the A device of every pair at 5 mV
    first = {"baseline": ("M1", 0.0)}
    for pair in pairs:
        first.update(both_signs(pair.a.name, STEP_MV))
    batch(first)

    # 50 mV where 5 mV is too coarse, and the B device as a mirror check
    chosen, second = {}, {}
    for pair in pairs:
        small = largest_shift(results, pair.a.name, STEP_MV) < RESOLVED_GRID_STEPS * grid
        chosen[pair.name] = LARGE_STEP_MV if small else STEP_MV
        if small:
            second.update(both_signs(pair.a.name, LARGE_STEP_MV))
        second[run_name(pair.b.name, chosen[pair.name])] = (pair.b.name, chosen[pair.name])
    batch(second)
    return results, chosen


def mirror_misses(pairs, results, chosen, grid):
    """Pairs whose B device, stepped by +step, does not give A's offsets mirrored within one grid step.

    The schematic is symmetric, so B after q must equal minus A after qb, and B after qb minus A after q.
    """
    misses = []
    for pair in pairs:
        step_mv = chosen[pair.name]
        a_q, a_qb = results[run_name(pair.a.name, step_mv)]
        b_q, b_qb = results[run_name(pair.b.name, step_mv)]
        if abs(b_q + a_qb) > grid * (1 + 1e-6) or abs(b_qb + a_q) > grid * (1 + 1e-6):
            misses.append(f"{pair.name}: {pair.b.name} at {step_mv:+g} mV gives {b_q:+.4f} / {b_qb:+.4f} mV, "
                          f"{pair.a.name} gives {a_q:+.4f} / {a_qb:+.4f} mV")
    return misses


def table(pairs, results, chosen, grid):
    rows = []
    for pair in pairs:
        step_mv = chosen[pair.name]
        largest = largest_shift(results, pair.a.name, step_mv)

        # each result lies within half a grid step of its crossing, so a change of one step is not resolved
        bound = largest <= grid * (1 + 1e-6)
        sensitivity = (largest + grid) / step_mv if bound else largest / step_mv
        rows.append({"pair": pair.name, "device": pair.a.name, "step_mv": step_mv, "sensitivity": sensitivity,
                     "resolution": grid / step_mv, "bound": bound})
    return rows


def significant(value, digits):
    return float(f"{value:.{digits}g}")


def yaml_text(rows, sources):
    named = ", ".join(f"{name} (sha256 {code})" for name, code in sources[:-1])
    lines = [
        f"# generated by scripts/pair_sensitivity.py from {named} and {sources[-1][0]} (sha256 {sources[-1][1]}), "
        "on the schematic at tt, 27 C",
        "# device: the device whose gate was stepped, on every finger",
        "# step_mv: the gate step, applied once as +step and once as -step",
        "# sensitivity: the largest offset change of either search (after q, after qb) at either sign,",
        "#   divided by the step, in mV of offset per mV of gate step",
        "# resolution: one grid step of the offset search divided by the step; the true figure lies within it",
        "# bound: true where the change was at most one grid step; sensitivity is then an upper bound",
    ]
    for row in rows:
        lines.append(f"{row['pair']}: {{device: {row['device']}, step_mv: {row['step_mv']:g}, "
                     f"sensitivity: {significant(row['sensitivity'], 3):g}, "
                     f"resolution: {significant(row['resolution'], 2):g}, bound: {str(row['bound']).lower()}}}")
    return "\n".join(lines) + "\n"


def report(pairs, results, rows):
    baseline = results["baseline"]
    print(f"no step: after q {baseline[0]:+.4f} mV, after qb {baseline[1]:+.4f} mV")
    print(f"{'pair':14} {'device':6} {'step':>5}  {'after q mV':>10} {'after qb mV':>11}  {'slope q':>8} {'slope qb':>8}")
    for pair in pairs:
        for device in (pair.a.name, pair.b.name):
            for step_mv in (STEP_MV, -STEP_MV, LARGE_STEP_MV, -LARGE_STEP_MV):
                name = run_name(device, step_mv)
                if name in results:
                    after_q, after_qb = results[name]
                    slope_q, slope_qb = (shift / step_mv for shift in shifts(results, device, step_mv))
                    print(f"{pair.name:14} {device:6} {step_mv:+5g}  {after_q:+10.4f} {after_qb:+11.4f}  "
                          f"{slope_q:+8.4f} {slope_qb:+8.4f}")
    print()
    for row in rows:
        mark = "below " if row["bound"] else ""
        print(f"{row['pair']:14} {row['device']:6} {row['step_mv']:3g} mV  sensitivity {mark}{row['sensitivity']:.3g}"
              f" (resolution {row['resolution']:.2g})")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST, help=f"schematic netlist, relative to the root ({NETLIST})")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help=f"ngspice runs at once, 1 to {MAX_JOBS}")
    parser.add_argument("--netlist-only", action="store_true", help=f"write {STEPPED} for the review deck and stop")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        if not 1 <= args.jobs <= MAX_JOBS:
            raise SensitivityError(f"--jobs {args.jobs}: must be 1 to {MAX_JOBS}")
        netlist = ROOT / args.netlist
        for shown, needed in ((args.netlist, netlist), (f"{REVIEW}/kit_tt.inc", ROOT / REVIEW / "kit_tt.inc")):
            if not needed.is_file():
                raise SensitivityError(f"{shown}: not found, so make build must run first")
        ngspice = environment.program("ngspice", "sensitivity")

        # sources on both devices of every pair
        pairs = circuit.build(specs.load(ROOT / SPEC)).pairs
        devices = [device.name for pair in pairs for device in (pair.a, pair.b)]
        text, fingers = stepped_netlist(netlist.read_text(), devices)
        for pair in pairs:
            if fingers[pair.a.name] != fingers[pair.b.name]:
                raise SensitivityError(f"pair {pair.name}: {pair.a.name} has {fingers[pair.a.name]} fingers "
                                       f"and {pair.b.name} {fingers[pair.b.name]}")
        (ROOT / STEPPED).write_text(text)
        if args.netlist_only:
            return 0

        bench_text, deck_text = (ROOT / BENCH).read_text(), (ROOT / DECK).read_text()
        grid = grid_mv(bench_text)
        (ROOT / RUNS).mkdir(parents=True, exist_ok=True)
        results, chosen = measure(pairs, deck_text, ngspice, args.jobs, grid)
        rows = table(pairs, results, chosen, grid)
        report(pairs, results, rows)

        misses = mirror_misses(pairs, results, chosen, grid)
        if misses:
            raise SensitivityError("the B devices do not mirror the A devices:\n  " + "\n  ".join(misses))

        sources = [(Path(path).name, digest(ROOT / path)) for path in (args.netlist, BENCH, DECK)]
        (ROOT / args.output).write_text(yaml_text(rows, sources))
    except (OSError, SensitivityError, specs.SpecError, environment.SetupError) as error:
        print(f"pair_sensitivity: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.output} in {time.monotonic() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
