"""Capacitance of one node from the charge that a 10 mV ramp draws, with the other nets held as in the nodecap bench."""
import re
import subprocess
import sys
from pathlib import Path

from lilcent.wiring import node_deck, read_netlist

STEP = 0.01
START = 1e-9


def charge_deck(extracted, header, node, ramp):
    deck = node_deck(extracted, header, node)
    probe = re.search(r"(?m)^Iwiring_probe .*$", deck)
    end = START + ramp
    step = (f"Vcharge_step {node} 0 pwl(0 {{vdd}} {START:g} {{vdd}} {end:g} {{vdd - {STEP}}} "
            f"{end + 1e-9:g} {{vdd - {STEP}}})")
    control = [".control", f"tran {ramp / 100:g} {end + 2 * ramp:g}",
               f"meas tran before find i(vcharge_step) at={START * 0.9:g}",
               f"meas tran after find i(vcharge_step) at={end + ramp:g}",
               f"meas tran drawn integ i(vcharge_step) from={START:g} to={end:g}",
               ".endc", ".end"]
    head = deck[:probe.start()] + step + deck[probe.end():deck.index(".control")]
    return head + "\n".join(control) + "\n"


def main(folder, node, ramp=1e-10):
    folder = Path(folder).resolve()
    extracted = read_netlist(folder / "cells.spice")
    work = folder / "charge"
    work.mkdir(exist_ok=True)
    deck = work / f"charge_{node}.sp"
    deck.write_text(charge_deck(extracted, folder / "header.spice", node, ramp))
    run = subprocess.run(["ngspice", "-b", str(deck)], cwd=work, capture_output=True, text=True, check=True)
    values = {name: float(value) for name, value in re.findall(r"(?m)^(before|after|drawn)\s*=\s*(\S+)", run.stdout)}

    # the precharge device conducts more as the node falls, so its share is taken out as a current that rises
    # linearly to the settled value after the ramp
    resistive = values["before"] * ramp + (values["after"] - values["before"]) * ramp / 2
    capacitance = (values["drawn"] - resistive) / STEP
    print(f"{node}: drawn {values['drawn']:.6g} C, resistive {resistive:.6g} C, "
          f"capacitance {capacitance * 1e15:.4f} fF")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(float, sys.argv[3:]))
