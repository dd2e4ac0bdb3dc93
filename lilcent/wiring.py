import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import yaml

from . import spice

CELL = "sa_cache_bank"
WIRED = ("x", "y", "hbl", "hblb", "q", "qb", "en", "ox", "oy")
HOLD_NODES = ("hbl", "hblb")
MOVING = ("tail", "x", "y", "pt", "ps", "en")
MIRROR = {"x": "y", "y": "x"}
PAIRS = (("x", "y"), ("ox", "oy"))
DRIVEN = ("vdd", "vss", "en", "bl", "blb")
GROUND = ("0", "gnd")

# every bitline's coupling to the phase nets and to EN is printed, so that the kickback's cause stays visible
BITLINES = ("bl", "blb")
PHASES = ("pt", "ps", "en")
# routed-length budgets of the latch nodes in um, from their capacitance rows at about 0.13 fF/um, with
# the same share of the 2.5 fF row for ox and oy as of the 2 fF row for x and y
LENGTH_BUDGET_UM = {"x": 12.0, "y": 12.0, "ox": 15.0, "oy": 15.0}
NEIGHBOURS = 5

FREQUENCY = 1e9
BITLINE_DROP = 0.025
PRECHARGE_TOLERANCE = 0.05
HOLDING_FARADS = 1.0
TIMEOUT = 300

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?", re.IGNORECASE)
PRINTED = re.compile(r"^\s*(level|capacitance)\s*=\s*(\S+)\s*$", re.MULTILINE)


class WiringError(Exception):
    pass


@dataclass
class Extracted:
    ports: list
    body: list
    nodes: set
    nets: set
    capacitors: list


# netlist

def farads(word):
    match = NUMBER.fullmatch(word)
    if not match:
        raise ValueError(word)
    return float(match[1]) * SCALE.get((match[2] or "").lower(), 1.0)


def net_name(node):
    # with rc parasitics signoff splits a net into NET__piece nodes, which all belong to NET
    return node.lower().split("__")[0]


def statements(lines):
    """The lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in lines:
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not joined:
                raise WiringError(f"continuation with nothing to continue: '{text[:60]}'")
            joined[-1] += " " + text[1:].strip()
        else:
            joined.append(text)
    return joined


def element_nodes(words):
    letter = words[0][0].lower()
    if letter == "x":
        positional = [word for word in words[1:] if "=" not in word]
        return positional[:-1]
    if letter == "m":
        return words[1:5]
    if letter in "rcld":
        return words[1:3]
    return []


MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def terminals(kind, gate, source, drain):
    """A MOS device's type, gate and diffusions, the diffusions in either order."""
    return kind, net_name(gate), tuple(sorted((net_name(source), net_name(drain))))


def mos_instances(body):
    """Each sg13_lv instance of a subcircuit body as (line index, terminals, multiplier)."""
    found = []
    for index, text in enumerate(body):
        words = text.split()
        if words[0][0].lower() != "x":
            continue
        positional = [word for word in words[1:] if "=" not in word]
        kind = MOS_MODELS.get(positional[-1].lower()) if positional else None
        if kind is None:
            continue
        if len(positional) != 5:
            raise WiringError(f"cannot read the device line '{text[:80]}'")
        drain, gate, source = positional[:3]
        parameters = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        multiple = parameters.get("m", parameters.get("M", "1"))
        if not multiple.isdigit() or int(multiple) < 1:
            raise WiringError(f"cannot read the multiplier in '{text[:80]}'")
        found.append((index, terminals(kind, gate, source, drain), int(multiple)))
    return found


def capacitor(words, text):
    if len(words) != 4:
        raise WiringError(f"cannot read the capacitor line '{text[:80]}'")
    try:
        value = farads(words[3])
    except ValueError:
        raise WiringError(f"cannot read the value in '{text[:80]}'") from None
    first, second = net_name(words[1]), net_name(words[2])
    if not math.isfinite(value) or value <= 0 or first == second:
        raise WiringError(f"the capacitor line '{text[:80]}' is not a wiring capacitance")
    return first, second, value


def read_netlist(path, cell=CELL):
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no such netlist")
    ports, body, inside = None, [], False
    for text in statements(path.read_text(errors="replace").splitlines()):
        words = text.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            ports, inside = [word for word in words[2:] if "=" not in word], True
        elif inside and keyword == ".ends":
            inside = False
        elif inside:
            body.append(text)
    if ports is None:
        raise WiringError(f"{path}: no subcircuit {cell}")
    if inside:
        raise WiringError(f"{path}: subcircuit {cell} has no .ends")

    nodes, capacitors = set(), []
    for text in body:
        words = text.split()
        if words[0][0].lower() == "c":
            capacitors.append(capacitor(words, text))
        nodes.update(element_nodes(words))
    nets = {net_name(node) for node in [*ports, *nodes]}
    return Extracted(ports, body, nodes, nets, capacitors)


# wiring figures

def present(extracted, net):
    if net not in extracted.nets:
        raise WiringError(f"net {net} is not in the netlist")


def wiring(extracted, net):
    """Every capacitor that has net on either side, in F."""
    present(extracted, net)
    return sum(value for first, second, value in extracted.capacitors if net in (first, second))


def coupling(extracted, net, other):
    present(extracted, net)
    present(extracted, other)
    return sum(value for first, second, value in extracted.capacitors if {first, second} == {net, other})


def wiring_figures(extracted):
    if not extracted.capacitors:
        raise WiringError("the netlist holds no wiring capacitors, so it is not an extracted netlist")
    figures = {f"wiring_{net}_ff": wiring(extracted, net) * 1e15 for net in WIRED}
    hold, other = HOLD_NODES
    differences = {}
    for net in MOVING:
        # hbl is the gate of the x side, so its coupling to x is compared with hblb's to y, not to x
        mirror = MIRROR.get(net, net)
        differences[net] = abs(coupling(extracted, hold, net) - coupling(extracted, other, mirror)) * 1e15
        figures[f"hold_coupling_diff_{net}_ff"] = differences[net]
    figures["hold_coupling_diff_ff"] = max(differences.values())
    for bitline in BITLINES:
        for phase in PHASES:
            figures[f"coupling_{bitline}_{phase}_ff"] = coupling(extracted, bitline, phase) * 1e15
    return figures


def neighbours(extracted, net, count=NEIGHBOURS):
    """The nets that couple most to net, largest first, in F."""
    present(extracted, net)
    found = {}
    for first, second, value in extracted.capacitors:
        if net in (first, second) and first != second:
            other = second if first == net else first
            found[other] = found.get(other, 0.0) + value
    return sorted(found.items(), key=lambda item: (-item[1], item[0]))[:count]


def read_lengths(path):
    """The routed lengths that the place step wrote, net to metal to um."""
    path = Path(path)
    if not path.is_file():
        raise WiringError(f"{path}: no routed lengths; the place step writes them")
    try:
        lengths = yaml.safe_load(path.read_text())
    except yaml.YAMLError as error:
        raise WiringError(f"{path}: cannot read the routed lengths: {str(error).splitlines()[0]}") from None
    if not isinstance(lengths, dict):
        raise WiringError(f"{path}: the routed lengths are not a mapping of nets")
    for net in LENGTH_BUDGET_UM:
        layers = lengths.get(net)
        if not isinstance(layers, dict) or not layers:
            raise WiringError(f"{path}: no routed length for {net}")
        for layer, value in layers.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
                raise WiringError(f"{path}: {net} on {layer}: {value!r} is not a length in um")
    return lengths


def length_figures(lengths):
    """Each latch node's routed length per metal and in all, and how far it lies over its budget."""
    figures = {}
    for net, budget in LENGTH_BUDGET_UM.items():
        layers = lengths[net]
        total = sum(layers.values())
        for layer, value in sorted(layers.items()):
            figures[f"length_{net}_{layer.lower()}_um"] = value
        figures[f"length_{net}_um"] = total
        figures[f"length_{net}_over_um"] = max(0.0, total - budget)
    return figures


def report(extracted, lengths):
    """Lines for the log: each latch node's length per metal against its budget and its largest
    neighbours, and each bitline's coupling to the phase nets and EN."""
    lines = []
    for net, budget in LENGTH_BUDGET_UM.items():
        layers = lengths[net]
        total = sum(layers.values())
        per_layer = ", ".join(f"{layer} {value:.2f}" for layer, value in sorted(layers.items()))
        verdict = "over" if total > budget else "within"
        near = ", ".join(f"{other} {value * 1e15:.3f}" for other, value in neighbours(extracted, net))
        lines.append(f"# {net}: {total:.2f} um routed ({per_layer}), {verdict} its budget of {budget:g} um; "
                     f"largest neighbours in fF: {near}")
    for bitline in BITLINES:
        near = ", ".join(f"{phase} {coupling(extracted, bitline, phase) * 1e15:.3f}" for phase in PHASES)
        lines.append(f"# {bitline}: coupling in fF to {near}")
    return lines


# node capacitance

def difference_pct(first, second):
    return 100 * abs(first - second) / ((first + second) / 2)


def node_deck(extracted, header, node, cell=CELL):
    """A deck that holds the block in reset and drives node with 1 A of ac current."""
    present(extracted, node)
    ports = {net_name(port): port for port in extracted.ports}
    missing = [port for port in DRIVEN if port not in ports]
    if missing:
        raise WiringError(f"subcircuit {cell} has no port {', '.join(missing)}")

    # hold every other net on 1 F, so that the figure is the node's own capacitance and the floating tail
    # and the precharge devices cannot answer the probe
    held = sorted(other for other in extracted.nodes if net_name(other) not in (node, *GROUND))
    bitline = f"{{vdd - {BITLINE_DROP}}}"
    sources = [f"Vwiring_vdd {ports['vdd']} 0 {{vdd}}", f"Vwiring_vss {ports['vss']} 0 0",
               f"Vwiring_en {ports['en']} 0 0", f"Vwiring_bl {ports['bl']} 0 {bitline}",
               f"Vwiring_blb {ports['blb']} 0 {bitline}", f"Iwiring_probe 0 {node} dc 0 ac 1"]
    lines = [f"* capacitance of {node} in {cell}, held in reset", f'.include "{header}"', *extracted.body, *sources]
    lines += [f"Cwiring_hold{index} {net} 0 {HOLDING_FARADS}" for index, net in enumerate(held)]
    lines += [".control", "op", f"let level = v({node}) - v({ports['vdd']})", "print level",
              f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"let capacitance = imag(1 / v({node})) / (2 * pi * {FREQUENCY:g})", "print capacitance",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulated(output, node):
    problem = spice.ERROR.search(output)
    if problem:
        raise WiringError(f"ngspice failed on {node}: {problem[0].strip()}")
    values = spice.printed(output, PRINTED, ("level", "capacitance"), node, WiringError)
    if abs(values["level"]) > PRECHARGE_TOLERANCE:
        raise WiringError(f"{node} sits {values['level']:+.3f} V from VDD, so the block is not in reset")
    if not values["capacitance"] > 0:
        raise WiringError(f"{node} gave a capacitance of {values['capacitance']:g} F")
    return values["capacitance"]


def node_capacitance(extracted, header, folder, node, cell=CELL):
    deck = Path(folder).resolve() / f"nodecap_{node}.sp"
    deck.write_text(node_deck(extracted, Path(header).resolve(), node, cell))
    output = spice.run(deck, folder, WiringError, TIMEOUT)
    return simulated(output, node)


def node_figures(extracted, header, folder, cell=CELL):
    if not Path(header).is_file():
        raise WiringError(f"{header}: no such header")
    Path(folder).mkdir(parents=True, exist_ok=True)
    totals = {node: node_capacitance(extracted, header, folder, node, cell) * 1e15 for pair in PAIRS for node in pair}
    figures = {f"node_{node}_ff": value for node, value in totals.items()}
    for first, second in PAIRS:
        figures[f"node_{first}_{second}_diff_pct"] = difference_pct(totals[first], totals[second])
    return figures


# command line

def arguments(argv):
    parser = argparse.ArgumentParser(prog="python -m lilcent.wiring")
    parser.add_argument("part", nargs="?", choices=("wiring", "nodes"), default="wiring")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--cell", default=CELL)
    parser.add_argument("--lengths", help="routed lengths from the place step (build/gds/CELL.lengths.yaml)")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        if not options.netlist:
            raise WiringError("no netlist: SIGNOFF_NETLIST is not set and --netlist is not given")
        extracted = read_netlist(options.netlist, options.cell)
        lines = []
        if options.part == "wiring":
            figures = wiring_figures(extracted)
            lengths = read_lengths(options.lengths or f"build/gds/{options.cell}.lengths.yaml")
            figures.update(length_figures(lengths))
            lines = report(extracted, lengths)
        else:
            if not options.header or not options.folder:
                raise WiringError("the nodes part needs SIGNOFF_HEADER and SIGNOFF_DIR, or --header and --folder")
            figures = node_figures(extracted, options.header, options.folder, options.cell)
    except (OSError, WiringError) as error:
        print(f"wiring {options.part}: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
