# enamel-kit

enamel-kit is a library of matched SKY130 analog layout primitives on one pin and grid convention. It is proved on a 1.2 V second-order, 1-bit, fully differential switched-capacitor sigma-delta modulator with a 20 kHz band at fs = 5.12 MHz. Every device is an nfet_01v8_lvt or pfet_01v8_lvt with L of at least 0.35 um, or a cap_mim_m3_1. Each primitive is a Magic Tcl generator with an xschem schematic and symbol for every named size, and each sits in its own closed guard ring.

## 1. Commands

The project has two commands, both run from the repository root. `make signoff` builds and signs off, and `make test` tests.

| Command | What it does |
|---|---|
| `make signoff` | draws every layout with Magic and checks its outline, netlists every schematic with xschem (variants, blocks and benches), checks the extracted symmetry of the matched pairs and the guard rings of every variant, then runs `signoff run signoff/enamel.toml` |
| `make test` | runs the project's own tests (tcltest) and ends with a line `N passed, N failed` |

Five more targets print reports or views.

| Command | What it prints |
|---|---|
| `make symmetry` | the extracted capacitance of side A against side B of every matched pair (datasheet section 1.4), also run by `make signoff` |
| `make rings` | the guard rings of every variant: closed in tap, local interconnect and metal1, round every device of their kind, tied to VSS or VDD, the n ring in its n-well (datasheet section 1.8), also run by `make signoff` |
| `make sizing` | the noise budget against OSR and the capacitor picks (doc/sizing.rst) |
| `make model` | the published code tables, the DC-input codes, the loop model's state ranges and SNDR (doc/model.rst) and its code-yield prediction from offset sigmas |
| `make pictures` | the block schematics as doc/NAME.svg for the datasheet |

`make simnetlists` writes each variant's netlist with its junction areas to build/netlist/sim, for the characterisation decks in benches/char, which run from build/char (for example `ngspice -b ../../benches/char/logic.sp`).

`make netlists` also writes each block's netlist (build/netlist/ota.spice) and each bench's deck (build/bench/ota_loop.sp) from its xschem schematic. Runs outside CI, at the corner crossings and for second simulations, use `signoff sim signoff/crossings.toml BENCH --corner NAME`, which adds corners and benches to the sign-off configuration (datasheet section 2.5).

`bash .ci/run` is what CI runs: it installs what a fresh machine lacks, runs both commands and prints signoff/pending.

Run times were measured with farm-bench on a clean clone of main at e65e344, with ../shared beside it, an empty HOME and the runs pinned to two cores of the 8-core build machine, on 2026-12-24. Each figure is the median of three runs, and `bash .ci/run` and `make signoff` each started from `make clean`.

| Run | Wall time |
|---|---|
| `bash .ci/run` | 466.8 s |
| `make test` | 356.9 s |
| `make signoff` after `make clean` | 98.1 s |

`make test` doubled against the 177.5 s at 804fb7e, mostly in tests/char.test, whose mirror deck now runs two more variants with their Monte Carlo. The ota_loop bench costs 11.5 s of one core a corner for its three networks (`signoff sim signoff/enamel.toml ota_loop --corner ss_hot -j 1`, median of three at 1be3195), and `signoff run` runs it at three corners.

The benches of the OTA's settling, reset and offset came later and were timed once each with `time` on the working tree that added them, with other runs sharing the machine: `signoff sim signoff/enamel.toml ota_settle --corner tt` took 99.5 s, most of it the settling run at a relative tolerance of 1e-5, and the 40 mismatch samples of ota_offset took 28 s of one core in all. `make signoff` on that tree, with layouts and netlists already built, took 197.8 s of wall time and 659.6 s of CPU.

## 2. Sign-off

The project needs the `signoff` command of this machine (`signoff help`), which judges DRC (the kit's KLayout deck and Magic's full rules), LVS with Magic and netgen, extraction, and the specification rows on the extracted netlists. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item stands in signoff/pending with its reason, which is the normal state while the modulator is being built.

signoff/enamel.limits.toml is the locked specification, copied unchanged, and signoff/enamel.toml includes it. signoff/pending holds every binding row not yet met and every cell, bench, view, check, fault and stretch row of the plan not yet built.

## 3. Tools

The flow needs the tools below on PATH, and the sky130A kit under `$PDK_ROOT` (default /opt/pdk).

| Tool | Used for |
|---|---|
| signoff | sign-off |
| magic | layout generators, DRC and extraction |
| netgen | LVS (called by signoff) |
| xschem | schematics, symbols, netlists, bench decks and pictures |
| ngspice | benches and characterisation decks |
| klayout | DRC (called by signoff) and the outline check of every built cell |
| tclsh with tcltest | generators' checks, sizing, loop model and the test suite |
| python3 with numpy | benches/fft.py |

## 4. Primitives

Every generator sources cells/conventions.tcl, which fixes the grid, the pins, the rings and the variant names. cells/variants.tcl lists each size that a block uses, and `tclsh cells/views.tcl` writes its schematic and symbol from that table.

| Primitive | Folder | Ports |
|---|---|---|
| transmission-gate switch | cells/tgate | A B EN ENB VDD VSS |
| common-centroid pair with dummies | cells/ccpair | DA DB GA GB S VDD (pfet) or VSS (nfet) |
| wide-swing cascode mirror | cells/mirror | IN BIAS OUT1 ... VDD (pfet) or VSS (nfet) |
| inverter, NAND2 and NOR2 | cells/logic | A Y VDD VSS (inv), A B Y VDD VSS (nand2, nor2) |
| unit MIM array, common-centroid and shielded | cells/mimarray | GROUP_T GROUP_B for each group, VSS |
| substrate and n-well guard rings | cells/ring | drawn inside each primitive |

The conventions are the following.

| Item | Rule |
|---|---|
| outline | the abutment box from the origin (layer 235/4 in GDS), a whole number of 0.46 um steps in each direction, holding every layer, implants and wells included |
| matched sides | side B of a matched primitive, with all its wiring, is side A turned by 180 degrees about the cell centre |
| signal pins | metal2, 0.3 um wide and 0.46 um long, reaching the outline |
| supply pins | metal1 on the ring, VSS on a substrate ring, VDD on an n-well ring |
| pin names | upper case, as in the port lists above |
| rings | closed loops of tap, local interconnect and metal1, 0.34 um wide, crossed by signals on metal2 only |
| variant names | family, then each parameter with its value, with p for the decimal point (tgate_wn112_wp112_l0p35_f14) |

## 5. Blocks

Each block is an xschem schematic and symbol in blocks/NAME/, built from the variants above only. They are not laid out yet.

| Block | Ports |
|---|---|
| ota, two-stage Miller OTA with its bias and VCMI | INP INN OUTP OUTN CMC VCMI IBIAS RST VDD VSS |
| cmfb, switched-capacitor common-mode feedback | OUTP OUTN CMC CMREF VCM PH1 PH1B PH2 PH2B VDD VSS |

## 6. Repository

| Folder | Contents |
|---|---|
| cells/ | conventions, drawing helpers, one folder per primitive, the variants table |
| blocks/ | one folder per block: schematic and symbol |
| benches/ | xschem benches, plain ngspice decks for runs outside CI, characterisation decks, fft.py and the expected DC-input codes |
| signoff/ | enamel.toml, the locked limits copy, pending, crossings.toml for runs outside CI |
| tests/ | the project's own tests, tests/cases/ for inputs written here, tests/fixtures/ for files copied from elsewhere |
| sizing/ | noise budget and capacitor sizing script |
| model/ | behavioural loop model, code tables, DC-input codes and code-yield prediction |
| doc/ | design review, datasheet, sizing report and loop model report |

Built files (GDS, netlists, logs) go under build/ and are never committed.
