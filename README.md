# angtrim

angtrim is a Python library of analog layout primitives and, built from it, a micropower threshold-voltage reference with a bias block (four 100 nA cascoded sinks) for an always-on domain of 2.7 V to 3.6 V from -40 °C to 125 °C. The targets are sky130A and ihp-sg13g2. The top cell is `vthref`. Its pins, with the load that vref may drive and the input levels of the trim code, are in the pin table of the vthref results, section 1.

Each primitive is a Python function that draws its cell from the rules in the kit file (kits/KIT.yaml). A back-end writes that one description for a kit: a Magic Tcl script for sky130A, and later a klayout.db script for ihp-sg13g2. A block is described by a YAML file (blocks/KIT/CELL.yaml), which drives both the layout generator and the Jinja2 template of its schematic netlist (templates/CELL.spice.j2).

## 1. Status

The library core, the Magic back-end and all six primitives (long-L device, mirror, ABBA pair, binary trim array, interdigitated resistor array, guard ring) are built on sky130A, with the forms that the blocks of vthref need: stacked units, rows folded about one centre, a matched array whose members keep their own nets, long stacks folded across rows, and a multi-well form that puts each body of a PMOS set in n-well islands of its own. Eleven test cells, each under its own guard ring, pass DRC, LVS and extraction in sign-off. The matching check reads the built GDS and judges centroid, dummies and guard rings of every matched set of transistors or resistor segments, island by island for a multi-well set. The primitives, the test cells and the matching check are described in doc/primitives.rst.

The whole reference exists on sky130A as a schematic: Vth extractor with its start-up circuit, PTAT generator with V25a, V25b and a 6-bit trim, two-stage op-amp, bias distribution with four cascoded 100 nA sinks, and the top cell `vthref`. Every MOS device of the schematic carries the junction areas of the finger that its primitive will draw, every set has at most one member with an odd unit count, and the schematic is held to 3σ/mean of 1.5 % with 300 mismatch samples, so that the layout steps start from margins that extraction will not eat. Sign-off runs every bench of the specification on it at the five locked corners, and the hand model of the thesis relations is compared with its operating point. The TC study that sized the trim and the margins step is doc/tc_study.rst, the contribution of every device to the spread of vref is doc/mismatch_budget.rst, and the figures of every bench per corner, on the schematic and after extraction, are in doc/results.rst. Every block of vthref (Vth extractor, start-up circuit, PTAT generator, op-amp and bias distribution) is laid out whole from its block file and template, each a cell of its own that passes DRC, LVS and extraction in sign-off, and each extracted cell agrees with the schematic at one point (doc/layout.rst). The top cell `vthref` is laid out from its own block file with every block as a macro and passes DRC, LVS and extraction, and sign-off meets every binding and project row of the specification on its extracted netlist at the five locked corners (results, section 10). The ihp-sg13g2 back-end is not built yet, and the top cell is drawn at 171,443 µm², more than four times the area budget (block layout datasheet, section 7, Area). Every open item stands in signoff/pending, which CI prints, and no release is cut while that list holds a row.

## 2. Tools

The tools below must be on PATH. They are used where they are installed, and none is copied into the repository.

| Tool | Use |
|---|---|
| signoff | the project's sign-off command (DRC, LVS, extraction, specification rows, faults) |
| magic | writes the sky130A layouts from the generated Tcl scripts |
| ngspice | benches, hand model and TC study; also called by signoff |
| netgen, klayout | called by signoff |
| python3 (3.11 or later, with venv and pip), make, patch | build and tests |

`signoff run signoff/vthref_sky130.toml` judges what has been built. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, which is the expected state while items are open.

The Python packages are Jinja2, PyYAML and klayout, with pytest for the tests. The first make target that needs them makes a virtual environment in .venv and installs them there from PyPI (`pip install -e '.[test]'`), so a fresh clone needs no separate install step. Every package named by the requirements is served, so none is replaced. The kits are read from $PDK_ROOT.

## 3. Commands

The two commands below are all that a fresh clone needs on a machine with the tools above.

| Command | Result |
|---|---|
| `make` | makes .venv, then builds every view of every cell for each kit that has a back-end, into build/KIT/ |
| `make check` | runs the unit tests, builds every view, runs the matching check and sign-off, and prints signoff/pending |

The test command is `make check`. Other targets are `make test` (pytest alone), `make match` (the matching check and the HVNTM enclosure check on every built cell), `make signoff`, `make views` (refreshes the committed netlists in views/ from the build, and the nodeset files of the swept benches from them), `make clean` and `make distclean` (also removes .venv).

The TC study and the hand model run outside CI, as `python3 -m angtrim.study` and `python3 -m angtrim.handmodel` from the environment (.venv/bin/python). doc/tc_study.rst names the command behind each of its figures. More targets serve the design work: `make regions` writes the region report of every transistor at ss, -40 °C and 2.7 V with both resistor corners (doc/region_report.rst), `make mc` runs the vref bench with 300 mismatch samples and prints the spread, `make biasmc` runs the bias bench with 300 samples and splits the spread of the four outputs into the part common to all four and the part between them, `make budget` writes the contribution of every set to the spread of vref and of the bias outputs (doc/mismatch_budget.rst) and compares its totals with the last `make mc` and `make biasmc` runs, and `make handmodel` runs the hand-model tests, which is how sign-off catches the M1B fault. `make area` draws every set of vthref and writes the table of drawn areas and the area of the top cell (doc/area_table.rst), and `make pictures` writes the picture of the top cell in the layout document from its GDS. `python3 benches/extracted_blocks.py --runs SCHEMATIC LAYOUT` compares the values.csv of a schematic run of every bench with that of a sign-off run, place by place (doc/extracted_results.rst). `python3 benches/tc_cost.py` measures the time per temperature point of the tc sweep with the extracted blocks in place (doc/tc_cost.rst). `python3 benches/extracted_blocks.py -j 3` runs the stability and loadstep benches with the extracted op-amp and bias block in place of their schematics, against the schematic (doc/extracted_blocks.rst). `python3 benches/extracted_benches.py -j 4` runs the tc bench at tt, sf and ff and the startup bench at its three codes with the extracted PTAT generator in place of its schematic, against the schematic (doc/extracted_generator.rst). `python3 benches/startup_current.py` prints the steady current of the start-up block per corner, which tests/test_startup_current.py holds to 20 nA. `python3 -m angtrim.margins junctions` gives the cost of the junction areas at 125 °C per corner and per set, and `python3 -m angtrim.margins ranges` runs the trim search at every MOS corner with each resistor corner on both model sets. A single bench runs with `signoff sim signoff/vthref_sky130.toml BENCH --schematic`.

CI runs .ci/run, which installs any missing system package, runs `make check` and prints the wall time of every step.

## 4. Repository

The folders are listed below.

| Path | Contents |
|---|---|
| angtrim/ | the package: kit files, cell model, devices, primitives, test cells, back-ends, netlists, checks |
| kits/ | kit files with layer maps, rules and device recipes |
| blocks/KIT/ | block YAML files: primitive test cells and the circuit blocks of vthref |
| templates/ | Jinja2 templates of the schematic netlists |
| benches/ | ngspice decks of the benches and their scripts |
| views/KIT/ | committed schematic netlists, generated by angtrim.netlist (`make views`) |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | primitives and block layout datasheets, design review table, TC study, bench results, region report |
| tests/ | pytest tests, tests/cases/ (inputs written here), tests/faults/ (planted faults) |
| .ci/run | the CI script |

Built files (GDS, Magic files, logs, extraction output) stay in build/ and are never committed.
