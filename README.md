# SLAT

SLAT is a small standard-cell library for IHP SG13G2 at 1.2 V. Its rows are 8 Metal1 tracks tall (3.36 um) on a site of our own, `SlatSite`, so they are shorter than the kit's 9-track rows and never abut sg13g2_stdcell. Every leaf layout is found by solvers from the cell's transistor netlist. CP-SAT chooses the placement and z3 the routing. The proof record of each cell shows two things: the least width of any placement in the generator's placement model, and that no single net of the routed placement can be rerouted more cheaply with the other nets fixed. For a cell built from a placement file, its width record in `reports/widths/` adds that every placement of every width between the placement bound and the cell's width is unroutable. It makes no claim that no narrower layout exists outside that model, nor that the routing as a whole is the cheapest. The project's own code writes the GDS, the LEF and the other views from that layout.

The library is built up to three larger pieces:

- an 8-bit ripple-carry adder macro, `slat_adder8`, tiled from full-adder slices
- an OpenROAD block that uses every row cell
- a measurement study of the static mirror and modified GDI full adders, compared with the kit's cells on extracted netlists

This release builds `slat_inv_x1`, `slat_tap`, `slat_tie`, the fillers `slat_fill1` and `slat_fill2`, the modified GDI multiplexer `slat_mux2_gdi_x1` and the static mirror full adder `slat_fa_mirror_x1`. The fillers, one and two sites wide, have no devices: they carry the rails and the template's NWell and pSD over their whole width, so that the wells stay continuous across a gap in a row and a row cell beside them keeps NW.c at its side (doc/generator.md). The two full adders are built from placement files: `make widths` runs each adder's width loop outside CI, on every core, and writes `cells/NAME.place.yaml` with the record `reports/widths/NAME.csv` once every width under the routed one is refuted (doc/generator.md). The mirror adder routes at its 17-site placement bound. The GDI adder is not in the library yet, because its widths 14 and 15 are still open. Its width run resumes from its committed record. It does route in one forced order at 17 sites, which `python -m slat.leaf --case tests/cases/leaf/gdi_order17.yaml --out DIR` builds for tests and for the pin-access run. Each built cell is characterised at the typical and slow corners on its extracted netlist, and its Liberty, Verilog and datasheet are committed in `lib/`, `verilog/` and `doc/datasheets/` (doc/characterisation.md). The block's OpenROAD platform is built under `build/platform/`, and `make pin-access` routes every built row cell in all four orientations with OpenROAD (doc/pin_access.md). `make block` places and routes the OpenROAD block, an 8-bit add and subtract unit of our cells, with OpenROAD-flow-scripts on that platform, and checks that it uses every row cell and passes OpenROAD's antenna check (doc/block.md). Every other cell, view and bench is already named in the sign-off configuration, and what is not built yet is listed in `signoff/pending` with its reason.

## Building and testing

From a fresh clone:

```
make             # GDS, LEF and proof record of every leaf, the site LEF, the block platform, the Liberty,
                 # Verilog and datasheets of the built cells, and the routed block, under build/
make block       # the OpenROAD block alone, in build/block/ (doc/block.md)
make routed-built  # signoff's routed check of the block, on a configuration that lists the built cells alone
make pin-access  # OpenROAD routes every row cell in four orientations to IO pins (doc/pin_access.md)
make test        # pytest, then signoff run signoff/slat.toml, then signoff/pending
make widths      # the width runs of the adders, never in CI; each resumes from its record in reports/widths/
```

`make` creates the Python environment `.venv` from `requirements.txt` on its first run, and again whenever that file changes, so these two commands are all the set-up there is. The environment needs a `python3` of 3.11 or newer on PATH (set `SYSTEM_PYTHON` to use another). The build needs git and the clone's whole history, because each datasheet names the last commit that changed the characterisation's inputs. A shallow clone stops it. `make -j` is safe, and a change to one cell's netlist rebuilds only that cell. After a change to the generator or the characteriser, `make views` copies the rebuilt LEF files, proof records, Liberty files, Verilog models and datasheets over the committed copies in `lef/`, `reports/leaves/`, `lib/`, `verilog/` and `doc/datasheets/`, which the tests and `signoff run` compare with a rebuild. `make clean` removes `build/`.

CI runs `bash .ci/run`, which installs any missing tool that Debian packages, removes `.venv` and `build/`, and then runs `make -j leaves`, `make -j platform models`, `make block`, `make pin-access` and `make test` with an empty HOME, so the environment is made by `make` as in a fresh clone. It prints the wall time of each step, the leaf step's included, and ends with `signoff/pending`.

A cell of the Makefile's `PLACED` list is built from its placement file. The build fails when the file is missing, when a cell outside the list has one, when the file differs from the result row of its width record, when the digest of the build's inputs (netlist, template, rule table, placement and routing modules, solver versions, seed and counts) differs from the file's, or when a width between the placement bound and the file's width is not refuted by the record. A change to any of those inputs therefore needs `make widths` again before it lands.

After a change to a cell's netlist or to `slat/bench.py` and its template (`templates/bench/`), `make benches` writes the transition benches again. The figures of both full adders are in doc/adders.md.

The last line of `signoff run` is the verdict. SIGNOFF PASS is the only sign-off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Requirements

| Tool | Use |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | layer map, device models, DRC and LVS decks |
| KLayout | the kit's DRC deck in `signoff` |
| Magic and Netgen | extraction and LVS in `signoff` |
| ngspice | schematic and extracted benches, characterisation |
| OpenROAD and Yosys | the pin-access run, the platform test, the block's flow and antenna check, and later the macro |
| OpenROAD-flow-scripts in `$FLOW_HOME` | its ihp-sg13g2 platform, which `slat.platform` copies for the block, and its flow, which `make block` runs |
| Python 3.11 | the generator and the tests, with the packages pinned in `requirements.txt` |
| `signoff` | the machine's sign-off command |

Every package in `requirements.txt` installs from PyPI under the name and version given there. None has been replaced by another package. The project installs only what its code imports: liberty-parser reads the Liberty files for the Verilog models and the datasheets, and matplotlib draws the datasheets' delay plots.

## Repository

| Path | Contents |
|---|---|
| `Makefile` | every build step, one rule per cell and view |
| `.ci/run` | the CI script |
| `tech/` | `template.yaml` (the 8-track template) and `rules.yaml` (the rule values read from the kit's deck) |
| `cells/` | transistor netlists, `NAME.cdl` |
| `slat/` | the Python package (netlist, placement, routing, drawing, LEF, characterisation, Liberty, Verilog, datasheets and later steps) |
| `templates/` | jinja2 templates for LEF, decks, Liberty and Verilog |
| `benches/` | SPICE testbenches that `signoff` runs; the transition benches are written by `python -m slat.bench`, and `make test` fails where a committed one differs |
| `lef/`, `lib/`, `verilog/` | committed views, written by the build |
| `signoff/` | `slat.toml`, `slat.limits.toml` and `pending` |
| `tests/` | pytest, with `cases/`, `fixtures/` and `faults/` (planted faults) |
| `reports/` | solver proof records (`leaves/` from the build, `widths/` from the width runs) and study tables |
| `doc/` | design notes, `design_review.rst` and datasheets |
| `macro/`, `block/` | the adder macro and the OpenROAD block (RTL, SDC, ORFS configuration), with the pin-access run, the platform probe and the antenna check |

`build/` holds everything generated and is never committed.
