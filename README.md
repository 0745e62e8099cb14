# SLAT

SLAT is a small standard-cell library for IHP SG13G2 at 1.2 V. Its rows are 8 Metal1 tracks tall (3.36 um) on a site of our own, `SlatSite`, so they are shorter than the kit's 9-track rows and never abut sg13g2_stdcell. Every leaf layout is found by solvers from the cell's transistor netlist. CP-SAT chooses the placement and z3 the routing. The proof record of each cell shows two things: the least width of any placement in the generator's placement model, and that no single net of the routed placement can be rerouted more cheaply with the other nets fixed. For a cell built from a placement file, its width record in `reports/widths/` adds that every placement of every width between the placement bound and the cell's width is unroutable. It makes no claim that no narrower layout exists outside that model, nor that the routing as a whole is the cheapest. The project's own code writes the GDS, the LEF and the other views from that layout.

The library is built up to three larger pieces:

- an 8-bit ripple-carry adder macro, `slat_adder8`, tiled from full-adder slices
- an OpenROAD block that uses every row cell
- a measurement study of the static mirror and modified GDI full adders, compared with the kit's cells on extracted netlists

This release builds `slat_inv_x1`, `slat_tap`, `slat_tie`, the fillers `slat_fill1` and `slat_fill2`, the modified GDI multiplexer `slat_mux2_gdi_x1` and the static mirror full adder `slat_fa_mirror_x1`. The fillers, one and two sites wide, have no devices: they carry the rails and the template's NWell and pSD over their whole width, so that the wells stay continuous across a gap in a row and a row cell beside them keeps NW.c at its side (doc/generator.md). The two full adders are built from placement files: `make widths` runs each adder's width loop outside CI, on every core, and writes `cells/NAME.place.yaml` with the record `reports/widths/NAME.csv` once every width under the routed one is refuted (doc/generator.md). The mirror adder routes at its 17-site placement bound. The GDI adder is not in the library yet, because its widths 14 and 15 are still open. Its width run begins afresh, since the record of its earlier runs was made under an older digest. It does route in one forced order at 17 sites, which `python -m slat.leaf --case tests/cases/leaf/gdi_order17.yaml --out DIR` builds for tests and for the pin-access run. Each built cell is characterised at the typical and slow corners on its extracted netlist, and its Liberty, Verilog and datasheet are committed in `lib/`, `verilog/` and `doc/datasheets/` (doc/characterisation.md). The block's OpenROAD platform is built under `build/platform/`, and `make pin-access` routes every built row cell in all four orientations with OpenROAD (doc/pin_access.md). `make block` places and routes the OpenROAD block, an 8-bit add and subtract unit of our cells, with OpenROAD-flow-scripts on that platform, and checks that it uses every row cell and passes OpenROAD's antenna check (doc/block.md). Every other cell, view and bench is already named in the sign-off configuration, and what is not built yet is listed in `signoff/pending` with its reason.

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

## Using the views

A design that uses the library loads these views:

| Tool | Views |
|---|---|
| OpenSTA | a Liberty file of `lib/` and a netlist of our cells |
| Yosys | the Liberty file, read with `read_liberty -lib`, so that a structural netlist finds its cells; `abc -liberty` can't map RTL onto the library yet (slat-miss:views:yosys_abc) |
| OpenROAD | `lef/slat_site.lef`, then `lef/NAME.lef` of every cell, and the Liberty files; `make platform` puts them into an ORFS platform under `build/platform/` |
| Icarus Verilog | `verilog/NAME.v` of every cell, compiled with `-gspecify`, and an SDF file that OpenSTA writes |
| Verilator | `verilog/NAME.v` of every cell; it skips the specify blocks |

Each Liberty file holds at its own corner only, and no other temperature has been characterised. The slow file is no bound below 125 C. At the slow process and 1.08 V the arcs of slat_mux2_gdi_x1 that pass a weak level grow slower as the temperature falls, and at 25 C and -40 C they are slower than its slow file.

The Liberty files carry the limits and attributes that these tools read from a kit's library. Each has `default_max_capacitance`, `default_max_transition`, `default_fanout_load` and `default_max_fanout` (8, as in the kit). Every output has a `max_capacitance` at the last load index of its tables, the tie's outputs included. Every cell has a `cell_footprint` of its function (both full adders share `fa`), and the tap and the fillers are `dont_use`. The characteriser checks these conventions on each file as it writes it, and fails the build on a fault. Since OpenROAD's repair may swap cells of one footprint, the block marks its instances dont_touch (doc/block.md).

`tests/test_views.py` runs the views in each simulator and in OpenSTA, on a ripple chain of four `slat_fa_mirror_x1` in `tests/cases/views/`. OpenSTA writes the SDF at the datasheet's input slew and load (50 ps and 5 fF) and reports the chain's delay:

```
read_liberty lib/slat_typ_1p20V_25C.lib
read_verilog tests/cases/views/chain.v
link_design chain
set_input_transition 0.05 [all_inputs]
set_load 0.005 [all_outputs]
write_sdf -digits 4 -no_timestamp -no_version chain.sdf
report_checks -unconstrained -from [get_ports {a[0]}] -rise_to [get_ports co] -digits 4
```

The test runs that script with `sta -no_init -no_splash -threads 1 -exit`, and then Icarus on the annotated chain:

```
iverilog -gspecify -ginterconnect -Tmax -o chain.vvp tests/cases/views/chain_tb.v tests/cases/views/chain.v verilog/slat_fa_mirror_x1.v
vvp -n chain.vvp +sdf=chain.sdf -sdf-warn
```

The delay from a[0] to co that Icarus prints must lie within 2% of OpenSTA's, for a rising and a falling edge. OpenSTA writes each delay as min::max with no typical value, so Icarus needs `-Tmax` (or `-Tmin`). Under its default of typical values it leaves every path at the model's own delay and gives no warning.

Each conditional path of a Verilog model has the `sdf_cond` expression of its Liberty arc as its condition, and OpenSTA's `write_sdf` copies that expression into COND, so each COND names the condition of its path in the same text. Icarus 13 matches no COND at all. Its SDF reader drops every COND entry, whatever its expression, and says "COND not supported" for each one under `-sdf-warn`. It puts each unconditional IOPATH on every path between the same two pins, the conditional paths included. OpenSTA writes that IOPATH from the arc over all side states, which is the slowest, so an annotated Icarus run gives each arc its worst delay. The test requires those COND warnings and nothing else in the log of vvp.

The same test lints every model with `verilator --lint-only verilog/NAME.v` and its default flags. The models wrap their specify blocks in `/* verilator lint_off SPECIFYIGN */`, because Verilator ignores specify blocks and would otherwise warn. A third case, `tests/cases/views/fanout.v`, has one adder's carry driving the A inputs of three others. `report_check_types -max_capacitance -violators` in OpenSTA must name that carry alone, with the Liberty's own limit.

## Requirements

| Tool | Use |
|---|---|
| IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2` | layer map, device models, DRC and LVS decks |
| KLayout | the kit's DRC deck in `signoff` |
| Magic and Netgen | extraction and LVS in `signoff` |
| ngspice | schematic and extracted benches, characterisation |
| OpenROAD and Yosys | the pin-access run, the platform test, the block's flow and antenna check, and later the macro |
| OpenSTA (`sta`), Icarus Verilog 13 and Verilator 5.046 | the tests of the Liberty and Verilog views |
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
