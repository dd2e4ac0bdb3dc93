# Lilcent

Lilcent sizes an SRAM sense amplifier from the specification of one use and lays it out in the same run. The first use is the cache-bank amplifier `sa_cache_bank`: a StrongARM latch on the IHP SG13G2 low-voltage devices (sg13_lv_nmos, sg13_lv_pmos) with isolated inputs, for a 64 fF bitline pair at 1.2 V and 10 fF on each output.

## Commands

On a fresh machine, each of these does its own set-up (Debian's python3-psutil and a virtual environment in .venv):

| Command | What it does |
|---|---|
| `make build` | the main job: `lilcent build specs/cache_bank.yaml` writes the netlist, the device cells and the layout under build/ |
| `make test` | builds, runs the pytest suite and then `signoff run signoff/sa_cache_bank.toml` |

`make cells` copies the netlist just built into cells/, and `make png` draws doc/layout/sa_cache_bank.png with KLayout.

## Tools

The flow needs these on PATH: `klayout` (with the kit's SG13_dev PCell library under `$PDK_ROOT/ihp-sg13g2`), `ngspice`, `magic`, `netgen` and `signoff`. `signoff` is the project's sign-off: it runs the kit's KLayout DRC, LVS with Magic and Netgen, extraction and the benches. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands on signoff/pending, which `.ci/run` prints.

## Layout of the repository

| Path | Contents |
|---|---|
| lilcent/ | the Python package: spec, pattern, circuit, netlist, devices, layout, command line |
| specs/ | one YAML spec per use and its sizes |
| cells/ | committed netlists, each naming its generator on its first line |
| signoff/ | the sign-off configuration, the locked limits copy and the list of open items |
| tests/ | pytest tests, with inputs in tests/cases |
| doc/ | the amplifier's description and review runs (doc/amplifier.md, doc/review), the layout note (doc/layout), the design review table |
