# Lilcent

Lilcent sizes an SRAM sense amplifier from the specification of one use and lays it out in the same run. The first use is the cache-bank amplifier `sa_cache_bank`: a StrongARM latch on the IHP SG13G2 low-voltage devices (sg13_lv_nmos, sg13_lv_pmos) with isolated inputs, for a 64 fF bitline pair at 1.2 V and 10 fF on each output.

## Commands

Two commands do all of the set-up on a fresh Debian machine and then run the work. Run them from the repository's root, as root or with rights to `apt-get install`.

| Command | What it does |
|---|---|
| `make build` | the main job: installs Debian's python3-psutil if it is missing, makes a virtual environment in .venv with the Python packages, and runs `lilcent build specs/cache_bank.yaml`, which writes the netlist, the device cells, the layout, the layout's facts (build/sa_cache_bank/facts.json, every finger's position and nets as KLayout extracts them from the GDS) and the kit includes under build/ |
| `make test` | the same set-up and build, then the pytest suite, then `signoff run signoff/sa_cache_bank.toml` |

The last line that `make test` prints is the verdict of `signoff run`. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed stands as a row on the open-items list, signoff/pending, with its reason and its best figure so far, so the block is not signed off yet. `SIGNOFF FAIL` means that a check failed that the list does not hold. signoff writes every row with its figure, its limit and the corner that set it to build/signoff/sa_cache_bank/spec/table.md, and the full report to build/signoff/sa_cache_bank/report.json. signoff/met lists every row that a run of main has met. A met row fails the run when it is missed and never returns to signoff/pending, and tests/test_rows.py fails when a pending row, wildcards included, covers one. `.ci/run` prints both lists after the verdict.

To look at the layout in KLayout with the kit's technology and layer colours:

    klayout -nn $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyt -l $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp build/gds/sa_cache_bank.gds

`.venv/bin/python -m lilcent.stress` writes doc/offset/stress.md, which says from the kit's model cards whether length-of-diffusion effects are modelled (on this kit they are not). `.venv/bin/python scripts/gradient_study.py` runs the three placements of the lesson "What layout does about it" on the input pair of the schematic and writes doc/offset/gradient_study.md (31 ngspice runs, three at a time, in about 3.5 minutes).

Other targets: `make cells` copies the netlist just built into cells/, which signoff compares with a fresh build. `make review DECK=NAME` runs the ngspice deck doc/review/NAME.sp. `make png` draws doc/layout/sa_cache_bank.png with KLayout. `make mc` runs the offset bench on 500 mismatch samples at tt (`signoff sim signoff/sa_cache_bank.toml offset --corner tt --samples 500`, 28 minutes on 8 cores for the second floorplan form, 2026-12-25), installs matplotlib into .venv, and writes the histogram and the sigma with its 95 % interval to doc/offset/.

## Benches

The sign-off benches are ngspice decks in benches/: offset.sp (the offset search, for the offset sigma, systematic offset and history rows) and decide.sp (resolution, energy per decision and kickback, at every corner and both polarities). signoff runs them on the extracted netlist, and `python -m lilcent.figures` derives the figures that pick between printed values. doc/benches/benches.md describes them and gives the first layout's figures. The command benches are Python modules: `lilcent.gradient` (the offset shift under a gradient of 1 mV a pitch along x and along y, with a gate source on every finger of every matched device), `lilcent.invariants` (equal fingers, W and L in every matched pair, coinciding centroids, dummies at the row ends and the guard ring, read from facts.json), and `lilcent.wiring` (wiring and node capacitance, benches wiring and nodecap). doc/offset/gradient.md describes the first two and the planted faults that signoff's faults check applies from tests/cases. While designing, `signoff sim signoff/sa_cache_bank.toml decide --corner tt` runs one bench at one corner (`--schematic` for the schematic, `--samples 0` for no mismatch).

## Tools and the kit

PDK_ROOT must name the folder that holds the IHP kit, so that `$PDK_ROOT/ihp-sg13g2/libs.tech/klayout` (the SG13_dev PCell library, the layer properties and the technology parameters) and `$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice` (the model cards and the OSDI models) exist. The build also needs `klayout` and `ngspice` on PATH, and the sign-off needs `magic`, `netgen` and `signoff`. `signoff` is the project's sign-off tool, and the project needs it: it runs the kit's KLayout DRC, LVS with Magic and Netgen, extraction with parasitics and the benches, and its last line decides whether the block is signed off.

`lilcent build` refuses to start, and writes nothing, when PDK_ROOT is unset or does not hold the kit, when `klayout` or `ngspice` is missing, when the build folder cannot be written, or when the spec or its sizes are wrong. Each refusal is one line on standard error that names the file and line, the key or the program, and the exit status is 1. A build writes into a scratch folder inside build/ and moves its files into place only when every step has succeeded, so a build that fails halfway leaves build/ as it was.

## The spec

A use is described by one YAML file in specs/. Quantities are written with their unit, and a bare number is refused.

| Key | Unit | Default | Meaning |
|---|---|---|---|
| cell | | required | name of the top cell, a plain identifier |
| kit | | ihp-sg13g2 | process kit under PDK_ROOT |
| topology | | strongarm | latch topology |
| inputs | | isolated | `isolated` (PMOS switches and hold capacitors between the bitlines and the input gates) or `plain` (bitlines on the gates, not laid out yet) |
| supply | V | 1.2 V | supply voltage |
| bitline | F | required | capacitance of each bitline, for example 64 fF |
| load | F | required | capacitance on each output, for example 10 fF |
| sizes | | required | the sizes file, relative to the spec |
| patterns | | required | finger pattern of each matched pair, at least `input` |

A quantity takes an SI prefix (f, p, n, u, m) before its unit. Each entry of `patterns` has a `pattern` of the letters A and B, with an equal count of each and rows parted by a slash (BBAA/AABB), and `dummies`, the whole number of dummy fingers at the outer end of each half row (default 1, at least 1). The input pair is drawn as two rows, each a half and its mirror image with A and B exchanged, so each row must read the same reversed with A and B exchanged. Every other pair is placed in the floorplan's own form, a mirrored quad (AB/BA) for all but the inverters' PMOS pair (ABBAAB), and a pattern given for one of them must be that form.

The sizes file gives each device group its type (nmos or pmos), the width of one finger `w` and the length `l`, both in µm, and the finger count `fingers`. Widths must be multiples of 10 nm and at least 0.15 µm, and lengths multiples of 5 nm and at least 0.13 µm. specs/cache_bank.sizes.yaml holds the first sizing. `.venv/bin/lilcent check SPEC` reads a spec and its sizes and draws nothing, and `.venv/bin/lilcent build SPEC --build-dir DIR` builds another spec into another folder.

## Provenance

Generated files name their generator and their sources by file name and SHA-256 digest, never by path, so a build from a relative spec path and one from an absolute path give the same bytes. The GDS files carry a fixed time stamp. The only generated files that hold a path of the machine are build/review/.spiceinit and the corner includes build/review/kit_tt.inc, kit_ss.inc and kit_ff.inc, which give the review decks the kit's location. They are never committed.

## Layout of the repository

| Path | Contents |
|---|---|
| lilcent/ | the Python package: spec, pattern, circuit, netlist, devices, layout, kit includes, command line |
| specs/ | one YAML spec per use, its sizes and the gate-step sensitivities of its matched pairs |
| cells/ | committed netlists, each naming its generator on its first line |
| benches/ | the sign-off testbenches and the decide bench's circuit, which the review checks include |
| signoff/ | the sign-off configuration, the copy of the locked limits, the open-items list (pending) and the met rows (met) |
| tests/ | the pytest suite, with the inputs it writes in tests/cases |
| scripts/ | the layout picture, the Monte Carlo histogram, the pair sensitivities, the gradient study and the break strips of doc/layout/floorplan.md |
| doc/ | the amplifier's description, the benches and their checks (doc/benches), the Monte Carlo record, the gradient benches, the layout invariants, the stress report and the gradient study (doc/offset), the review decks (doc/review), the layout notes and the pair sensitivities (doc/layout) and the design review table |
