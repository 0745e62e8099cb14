Design review findings
======================

The architecture was examined by a design review before any layout existed, and its findings R1 to R9 are described in the Design review of the architecture, sections R1 to R9. A second review added the cases C1 to C4. The table gives, for each finding, the case that fails, its severity, the fix we made and the test or run that covers it. Where that test or run is not built yet, the row says so.

.. list-table::
   :header-rows: 1
   :widths: 14 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1. The GDI full adder gives wrong sums.
     - At A = 0, B = 1, CI = 1 the unrestored X sits at 0.80 V (tt), so S comes out at 1.19 V where 0 is expected.
     - blocker
     - An inverter restores X to XB, which gates both multiplexers, so the cell has 16 devices. No GDI node may drive a gate before it is restored.
     - Not built yet: the schematic and extracted transition benches of slat_fa_gdi_x1, which come with the full adders.
   * - R2. The device bands put gate end caps on the cell edge.
     - An NMOS channel starting at y = 0.18 um puts its poly end cap on the cell edge, where it meets the gate of the flipped row.
     - major
     - Channels lie inside y = 0.27 to 1.37 um and 1.99 to 3.09 um, the widest finger is 1.10 um, and NWell and pSD reach y = 3.67 um in every cell.
     - tests/test_template.py (bands derived from the rule table) and the ``abutment`` check of ``signoff run``.
   * - R3. Placement ignores the gate band, so series stacks cannot be drawn.
     - Two padded gates at 0.31 um put their contact pads 0.01 um apart on track 4, against Gat.b of 0.18 um.
     - blocker
     - The placement model takes the band spacings from the rule table: every gate carries a pad, so gates are at least 0.48 um apart, and 0.51 um across a contacted diffusion. A Metal1 strap that crosses the band is judged by the router, whose explicit spacing constraints keep it M1.b from every pad of another net, so a strap beside a tight gate is refused and the net takes a column further out.
     - tests/test_place.py (pitch of a three-high series stack). The ``drc`` of slat_fa_mirror_x1 and slat_maj3_x1 is not built yet.
   * - R4. A routing unsat was counted as a width proof.
     - z3 finds the first placement at width W unroutable and the width moves to W + 1, although another placement at W may route.
     - major
     - An unroutable placement becomes a no-good cut at the same width. The width grows only when CP-SAT answers INFEASIBLE with every cut in place, and the record names the placement as unroutable.
     - tests/test_leaf.py, on a case under tests/cases/ whose first placement at W is unroutable while another at W routes, and which must come out at W. The committed proof records reports/leaves/\*.csv.
   * - R5. The fine-grid routing model is too large to decide.
     - A 0.005 um grid gives the mirror adder about 472,000 node-net variables and 5.7e8 clauses, more than memory holds and more than any count limit decides.
     - blocker
     - Routing runs on the coarse grid of contact and gate columns by Metal1 tracks 1 to 7, with explicit spacing constraints between neighbouring points. The cost is minimised by a descent of decided queries.
     - Generation of every leaf in CI within its fixed counts, with every query of the proof record answered. tests/test_route.py (an exhausted rlimit makes the generator fail).
   * - R6. The copied platform draws 0.44 um followpins over 0.30 um rails.
     - A wire on Metal1 track 1 lies 0.12 um from the followpin, against M1.b of 0.18 um.
     - major
     - The Makefile writes the platform's pdn.tcl with the rail width of the template.
     - Not built yet (the OpenROAD block): a platform test and ``routed``.
   * - R7. CI on 2 cores takes over 60 minutes.
     - The first carry-chain bench (352 vectors at 10 ns), characterisation and installation already pass 74 minutes on 2 cores.
     - blocker
     - The carry-chain bench is 88 vectors at 2.5 ns, energy comes from a window of 32 additions, the kit adder runs in the study only, ngspice runs one thread, and the architecture carries a CI budget of about 63 CPU minutes.
     - The wall time that .ci/run prints for each step.
   * - R8. The router fault rebuilds the whole library inside the sign-off run.
     - A patch to slat/route.py reruns every leaf, all characterisation, the macro and the block within ``signoff run``.
     - major
     - A fault's build regenerates only the cell it touches, and Liberty rules depend on the content of the extracted netlists.
     - Not built yet (the faults come with the full adders).
   * - R9. A dropped spacing constraint may leave every layout unchanged.
     - Dropping V1.b or M2.b where no cell uses Via1 leaves every GDS as it was, so DRC stays clean and the fault is missed.
     - minor
     - The patch drops a Metal1 spacing between neighbouring columns that binds in slat_fa_mirror_x1 at its cheapest routing, and the fault builds that cell alone.
     - Not built yet (the router fault comes with slat_fa_mirror_x1).
   * - C1. GDI inputs are driven by ideal sources.
     - GDI cells draw their output charge through inputs driven by ideal sources, so GDI power and delay come out too good in the study and in characterisation.
     - major
     - Every input of the cells of both libraries is driven through identical inverters, and their supply current is counted.
     - Not built yet, listed in signoff/pending.
   * - C2. No kit full adder is compared.
     - The SLAT full adders are never compared with a one-bit full adder made of kit cells.
     - major
     - That adder is built from extracted kit cells, every study bench runs on it (noise immunity included), and it is tabulated beside both SLAT adders.
     - Not built yet, listed in signoff/pending.
   * - C3. Pins cannot always be reached.
     - A pin meets the template rule yet lies under in-cell Metal2, or two pins block each other's Via1 landings.
     - major
     - The router gives every signal pin a Via1 landing on a Metal2 track of its own, clear of other nets and of the other pins. The generator draws no in-cell Metal2 yet.
     - tests/test_route.py (pin landings).
   * - C4. The LEF has no antenna data.
     - The LEF gives no gate or diffusion area, so OpenROAD cannot check antenna ratios on the block's long wires.
     - minor
     - The LEF writer gives ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs, measured from the drawn layout.
     - tests/test_lef.py. The long-wire block case, where OpenROAD must report a violation, is not built yet and is listed in signoff/pending.
