# Tamdac

Tamdac sizes and compiles the feedback DAC of a second-order, 33-level switched-capacitor delta-sigma modulator for audio (20 kHz band, 5.12 MHz clock, OSR 128). It targets the thick-oxide devices of IHP SG13G2 at 3.3 V. A tree encoder of second-order switching blocks turns the quantizer's code into 32 element selection lines. The finished tool will deliver that encoder in Python and Verilog, the sizing equations with their predictions beside ngspice measurements, the array compiler and a sign-off flow that runs on every change. The sign-off flow, the unit cell, the encoder, the sizing tool and the array compiler exist today.

The block that is signed off is `dac32`, the 32-element differential DAC. Every element has one `cap_cmim` unit capacitor on each side, with transmission gates on the bottom plates and a local driver. In phase 1 the bottom plates sample `inp` and `inn`, and in phase 2 they are switched to `vrefp` or `vrefn` as the element's selection line decides. The top plates of each side are joined on a bus that goes to the first integrator. The ports, the unit cell and the timing rules are described in `doc/dac32.rst`.

## State of the work

Today the project contains the unit cell `dac_unit` with its schematic and a bench that shows its function after extraction, and the array compiler. `tamdac compile` draws the unit, a capacitor-only dummy cell and the 8-, 16- and 32-element arrays from one common-centroid placement, with a ring of dummies, a closed substrate guard ring and the wiring of every port, and writes the array's netlist and a placement report from the same placement (`doc/dac32.rst`). `dac32` is 217.3 um by 134.37 um (29,199 um2 of the 30,000 um2 allowed), and signoff runs DRC, LVS and extraction of wire resistance and capacitance on all five cells. The project's layout check fails an array whose guard ring is open or missing or whose edge lacks a dummy. The sizing tool (`doc/sizing.rst`) chose the 8.86 um unit capacitors from the noise allocation and the 0.345 um transmission gates from the settling time, using its own ngspice sweeps of the PDK's devices, and the layout generators take their sizes from its output and their bounds from the kit's technology parameters. The tree encoder exists as a Python model and as Verilog that agrees with the model on every line in every cycle of its test cases in Icarus Verilog (`doc/encoder.rst`), and the Verilog also runs inside the modulator loop under the block's timing rule. Every switching block keeps the parity restriction of the reference paper, and the encoder study (`doc/encoder_study.md`) chose the product rule among the rules that keep it. On the extracted `dac32`, signoff holds the loop bench to the rows `inband` and `shaping_order` and to the project row `inband_margin`, the mean in-band advantage of the encoder over a first-order one (`doc/loop.rst`), the noise bench to `noise`, `noise_band` and `noise_prediction`, and the settle and ripple benches to `settling`, `settling_prediction` and `ripple`. signoff simulates `dac32` on its own extraction with each net's coupling lumped on one node, which `make` writes (`doc/dac32.rst`, section Extracted netlist of the benches). The transfer bench is a later step of the work. Every row, cell and fault that is not built or not met yet is listed in `signoff/pending`, and `doc/design_review.rst` shows which step will close each finding of the design review.

## Getting started

You need the programs listed under Tools and `PDK_ROOT` set to the folder that contains `ihp-sg13g2`. From the repository root, two commands build and check the whole project:

```
make
make check
```

`make` creates the Python environment in `.venv`, runs the sizing tool, draws every layout from source into `build/gds/` and writes the netlist of `dac32` that signoff simulates, `build/lumped/dac32.spice`. `make check` runs the tests, the layout check and `signoff run signoff/dac32.toml`, and it fails when any of them fails.

While you work on one part, you can build or run it alone:

| Target | What it builds or runs | When you need it |
|---|---|---|
| `make install` | The environment `.venv` with the `tamdac` command and its Python dependencies | After you change `pyproject.toml`. Most other targets run it first |
| `make sizing` | The kit sweeps and the sizes in `build/sizing/` (`tamdac characterise`, `tamdac size`) | After you change the sizing tool, its decks or the unit cell's schematic (`doc/sizing.rst`) |
| `make gds` | The layouts of `dac_unit`, `dac_dummy`, `dac8`, `dac16` and `dac32` in `build/gds/`, with each array's netlist and placement report in `build/compile/` | After you change a layout generator, a placement or the sizes (`doc/dac32.rst`) |
| `make layouts` | The same layouts from the sizes already in `build/sizing/`, without checking whether they are current | When only the layout code has changed. The planted layout faults rebuild with it |
| `make layout-check` | The check of every array's guard ring and dummies, read from `build/gds/` | After `make gds`, when you want the check without the tests |
| `make test` | The tests, after building the tables and layouts that they compare (`doc/tests.rst`) | While you work on a change |
| `make signoff` | `signoff run signoff/dac32.toml`, after `make gds` has brought the layouts up to date | When you want the sign-off without the tests |
| `make netlist` | The committed placements `cells/dac*.placement` and array schematics `cells/dac*.spice`, from `tamdac/placement.py` | After you change the placement or the netlister. A test fails until you do |
| `make sweeps` | The committed copies of the kit sweeps in `tests/cases/` | After a change to the sweep decks moves a figure. A test fails until you do (`doc/sizing.rst`) |
| `make lumped` | `build/lumped/dac32.spice` from a fresh `signoff extract` of `build/gds/dac32.gds`, whatever the timestamps say | When you want the netlist of the benches again without a rebuild. The `tenth_switch` fault runs it after `make layouts` (`doc/dac32.rst`) |
| `make wiring` | `cells/dac32.wiring`, the wiring table of `dac32`, from a fresh extraction | After the layout of `dac32` changes. A test fails until you do (`doc/sizing.rst`) |
| `make rtl-params` | `rtl/tree_encoder_params.vh`, the product rule's constants and register widths for the Verilog | After you change a limit or a weight in `tamdac/encoder.py`. A test fails until you do (`doc/encoder.rst`) |
| `make synth` | The Verilog encoder mapped onto the kit's standard cells with Yosys, in `build/synth/` | When you want the encoder's cell count and area (`doc/encoder.rst`) |
| `make floorplan` | `doc/dac32_floorplan.png` from the layout of `dac32` | After the array's layout changes (`doc/dac32.rst`) |
| `make mc500` | The loop bench on 500 mismatch samples, and `doc/loop_mc500.md` | After a change to the encoder or the array, outside CI (`doc/loop.rst`) |
| `make study` | The encoder study on the weights of the last `make mc500`, and `doc/encoder_study.md` | After `make mc500`, when you compare encoder rules |
| `make ripple-transient` | A clocked transient of one extracted unit cell with a sine on `vdrv`, and `doc/ripple_transient.md` | When you want the second simulation of the ripple figure. Its run at commit 7eb6529 took 63 min (`doc/ripple_transient.md`) |
| `make clean` | Removes `build/`, `spec/` and `tamdac.egg-info` | Before a build from scratch |

To see the selection lines of a few codes, run `.venv/bin/tamdac encode` and type the codes, or give it a file of codes (`doc/encoder.rst`).

## Tools

The project needs these programs on the `PATH`:

| Program | Used for |
|---|---|
| `python3` (3.11 or later) | The `tamdac` package and the tests |
| `make` | The build |
| `klayout` | The PDK's DRC deck, run by signoff (the layouts are drawn with the `klayout` Python module) |
| `ngspice` | The benches |
| `magic`, `netgen` | Extraction and LVS, run by signoff |
| `iverilog`, `vvp` | The Verilog encoder against the model |
| `yosys` | Synthesis of the encoder |
| `patch` | The encoder's planted faults in the tests |
| `signoff` | The sign-off of `dac32` |

The last line that `signoff run` prints is its verdict. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure is listed in `signoff/pending`, so the work is still open even though the command exits with 0.

## Repository

| Folder | Contents |
|---|---|
| `tamdac/` | Python package: the encoder, the behavioural loop, the encoder study, the sizing tool, the array compiler (the placement and netlister in `tamdac/placement.py` and, in `tamdac/layout/`, the layout generators, the layout check and the floor plan), the loop bench, the post scripts of the settle, noise and ripple benches, the ripple transient and the `tamdac` command |
| `rtl/` | Verilog encoder, its generated limits and its synthesis script |
| `cells/` | Schematics of the unit and dummy cells, array placements and schematics, and the wiring table of `dac32` |
| `benches/` | ngspice testbenches |
| `signoff/` | `dac32.toml`, the locked `dac32.limits.toml` and the open items in `pending` |
| `tests/` | pytest tests, with `cases/` for inputs the project writes, `fixtures/` for files taken from elsewhere and `faults/` for the fault patches |
| `doc/` | Block description, sizing guide, encoder guide, encoder study, loop guide, 500-sample loop report, ripple transient report, test guide and design review table |

Everything that `make` and signoff generate is written to `build/` and `spec/`, which git ignores. Never edit `signoff/dac32.limits.toml`, because it is a locked copy of the specification.

## Continuous integration

CI runs `.ci/run`. It checks that every program above is installed and prints their versions, checks `PDK_ROOT`, runs `make` and `make check`, and prints `signoff/pending`. It prints the time of `make`, of the tests and of signoff as each ends, and the time of every signoff group at the end. You can run the same script on your own machine before you submit a change. On two cores (`taskset -c 0,1`, empty HOME, fresh clone) the whole script took 34 min 31 s on 2026-12-23 at commit 5f30780, with no other simulation running on the machine. `make` took 92 s, the tests 201 s on two pytest-xdist workers, and signoff 1776 s, of which 19 s on DRC of the five cells, 230 s on LVS and 233 s on extraction (the two ran side by side), 1081 s on the specification's benches and 694 s on the seven planted faults. The clean-clone run at commit f263f62, the first with every bench of `dac32` on the lumped extraction, took 50 min 41 s, with 1477 s on the benches and 1222 s on the faults. Each settle run of the extracted array took 288 to 324 s on one core in that run and each ripple run 430 to 490 s, and the `tenth_switch` fault reruns the settle deck at three corners on its own extraction, sharing the two cores with the other faults. The loop bench runs 40 mismatch samples.
