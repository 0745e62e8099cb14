Design review findings
======================

The architecture was examined by a design review before any layout existed, and its findings R1 to R9 are described in the Design review of the architecture, sections R1 to R9. A second review added the cases C1 to C4. The review of the generator change added G1 to G5 (Review of the generator change, sections G1 to G5), and the rows P1 to P3 are the three causes for which the first generator could not lay out either full adder. The review of the routing and width-loop change added V1 to V5 (Review of the routing and width-loop change, sections V1 to V5), of which the router change has taken V2 and V3 and the width-loop change V1, V4 and the leaf part of V5. The review of the placement-file change added F1 to F5 (Review of the placement-file change, sections F1 to F5). W1 and W2 were found while the windows were built. D1 is a fault that the kit's DRC found in a routing of that change. D2 is a fault that the kit's DRC found at the row ends of the first pin-access run. A1 is a fault that OpenROAD's pin access found when the mirror adder joined the pin-access run. B1 is a fault that the LVS of the first routed block found. A2, F6, L1 and U1 were found when the library was tried as a new user would, with its views in OpenSTA, Icarus and Verilator, the kit's technology LEF, the width run's digest and a random fault in the router. The table gives, for each finding, the case that fails, its severity, the fix we made and the test or run that covers it. Where that test or run is not built yet, the row says so.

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
     - benches/slat_fa_gdi_x1_transitions.sp from the schematic, 0 errors over the 56 transitions at both corners (reports/schematic_benches.md), and its swing and worst delay recomputed with numpy from the raw waveforms (tests/test_bench.py). The extracted run in ``signoff run`` waits for the cell's layout, which waits for the width run (slat-miss:generator:slat_fa_gdi_x1).
   * - R2. The device bands put gate end caps on the cell edge.
     - An NMOS channel starting at y = 0.18 um puts its poly end cap on the cell edge, where it meets the gate of the flipped row.
     - major
     - Channels lie inside y = 0.27 to 1.37 um and 1.99 to 3.09 um, the widest finger is 1.10 um, and NWell and pSD reach y = 3.67 um in every cell.
     - tests/test_template.py (bands derived from the rule table) and the ``abutment`` check of ``signoff run``.
   * - R3. Placement ignores the gate band, so series stacks cannot be drawn.
     - Two padded gates at 0.31 um put their contact pads 0.01 um apart on track 4, against Gat.b of 0.18 um.
     - blocker
     - Every gate carries a pad, so gates are at least 0.48 um apart, and 0.51 um across a contacted diffusion. A pad's Metal1 takes its end caps along y and is 0.16 um wide, so a Metal1 strap needs 0.34 um from another net's pad centre and 0.68 um between two pads, and the router has a strap column midway between gates that far apart. A strap beside a pad is judged by the router's explicit spacing constraints, and a net that can't cross the band on Metal1 takes a Via1 and Metal2 hop. The placement model does not yet widen a pitch to 0.68 um for a strap, so the placer never offers one on its own.
     - tests/test_place.py (pitch of a three-high series stack); tests/test_route.py (the pad's Metal1 from M1.c and M1.c1, and a strap column at 0.68 um between gates that keeps exactly M1.b from both pads, none at 0.675 um). The ``drc`` of slat_fa_mirror_x1 and slat_maj3_x1 can't run yet, since neither cell has a layout.
   * - R4. A routing unsat was counted as a width proof.
     - z3 finds the first placement at width W unroutable and the width moves to W + 1, although another placement at W may route.
     - major
     - An unroutable placement is cut with the placements that route exactly alike. The width grows only when CP-SAT answers INFEASIBLE with every cut in place, and the record names the placement as unroutable.
     - tests/test_leaf.py (the fanout case: its first placement at 4 sites is unroutable and the second routes, so the width never moves; the width loop with a stand-in router, which also grows the width only after INFEASIBLE). The test written for nand3, whose first placement routes, stays an expected failure and a listed miss. The committed proof records reports/leaves/\*.csv.
   * - R5. The fine-grid routing model is too large to decide.
     - A 0.005 um grid gives the mirror adder about 472,000 node-net variables and 5.7e8 clauses, more than memory holds and more than any count limit decides.
     - blocker
     - Routing runs on the coarse grid of contact and gate columns by Metal1 tracks 1 to 7, with explicit spacing constraints between neighbouring points. The routing is improved net by net by small decided queries (V2).
     - Generation of every leaf in CI within its fixed counts, with every query of the proof record answered. tests/test_route.py (an exhausted rlimit makes the generator fail).
   * - R6. The copied platform draws 0.44 um followpins over 0.30 um rails.
     - A wire on Metal1 track 1 lies 0.12 um from the followpin, against M1.b of 0.18 um.
     - major
     - The Makefile writes the platform's pdn.tcl with the rail width of the template.
     - tests/test_platform.py (the followpins that OpenROAD draws from the platform's pdn.tcl are 0.30 um wide, and the kit's pdn.tcl is found at 0.44 um); ``make pin-access`` at commit b083ddb ran on that platform (doc/pin_access.md). The ``routed`` check of ``signoff run`` on the block of ``make block``, whose KLayout DRC finds no violation (doc/block.md).
   * - R7. CI on 2 cores takes over 60 minutes.
     - The first carry-chain bench (352 vectors at 10 ns), characterisation and installation already pass 74 minutes on 2 cores.
     - blocker
     - The carry-chain bench is 88 vectors at 2.5 ns, energy comes from a window of 32 additions, the kit adder runs in the study only, ngspice runs one thread, and the architecture carries a CI budget of about 63 CPU minutes.
     - The wall time that .ci/run prints for each step. Characterisation prints its CPU time in the build step, 337 CPU seconds for both corners with the inputs of commit 8b81c04 (doc/characterisation.md).
   * - R8. The router fault rebuilds the whole library inside the sign-off run.
     - A patch to slat/route.py reruns every leaf, all characterisation, the macro and the block within ``signoff run``.
     - major
     - A fault's build regenerates only the cell it touches, and Liberty rules depend on the content of the extracted netlists.
     - The ``faults`` check of ``signoff run``, whose build of router_spacing_dropped is one call of ``python -m slat.leaf slat_mux2_gdi_x1`` (8 s wall in the run of `make test` at commit 3b6317f). Each extracted netlist has a digest file that the Makefile changes only with its content, and the characteriser keeps each cell's results under that digest, so a change to one cell characterises that cell alone (tests/test_characterise.py::test_results_are_kept_until_the_netlist_changes).
   * - R9. A dropped spacing constraint may leave every layout unchanged.
     - Dropping V1.b or M2.b where no cell uses Via1 leaves every GDS as it was, so DRC stays clean and the fault is missed.
     - minor
     - The patch drops the Metal1 spacing M1.b between pieces that share no grid point, and the fault rebuilds slat_mux2_gdi_x1 alone, whose routed width drops from 7 to 6 sites without it (V5).
     - tests/test_faults.py on a patched copy. The ``faults`` check's own run fails slat_mux2_gdi_x1/M1.b, which signoff does not yet count as a catch (pending row slat:faults:router_spacing_dropped, a tool row).
   * - C1. GDI inputs are driven by ideal sources.
     - GDI cells draw their output charge through inputs driven by ideal sources, so GDI power and delay come out too good in the study and in characterisation.
     - major
     - Every input of the cells of both libraries is driven through identical inverters, and their supply current is counted.
     - The transition benches written by ``python -m slat.bench`` drive each input through two slat_inv_x1 in series, also in ``signoff run`` on the extracted netlists. The Liberty tables keep ideal sources, the convention that the ``arcs`` check simulates again, and every arc whose side input reaches a source or drain is simulated beside them with that input held through slat_inv_x1 and its supply counted. The pairs are in the datasheets and the Liberty files (doc/characterisation.md), and tests/test_characterise_point.py simulates one of them again from a deck written apart from the characteriser. The GDI adder's pairs and the study are not built yet and stay in signoff/pending.
   * - C2. No kit full adder is compared.
     - The SLAT full adders are never compared with a one-bit full adder made of kit cells.
     - major
     - That adder is built from extracted kit cells, every study bench runs on it (noise immunity included), and it is tabulated beside both SLAT adders.
     - Not built yet, listed in signoff/pending.
   * - C3. Pins cannot always be reached.
     - A pin meets the template rule yet lies under in-cell Metal2, or two pins block each other's Via1 landings.
     - major
     - The router gives every signal pin a Via1 landing on a Metal2 track of its own, clear of other nets and of the other pins, and a reserved stretch of that track clear of other nets' Via1 and Metal2 (V3).
     - tests/test_route.py (pin landings and stretches); ``make pin-access`` (doc/pin_access.md).
   * - C4. The LEF has no antenna data.
     - The LEF gives no gate or diffusion area, so OpenROAD cannot check antenna ratios on the block's long wires.
     - minor
     - The LEF writer gives ANTENNAGATEAREA on inputs and ANTENNADIFFAREA on outputs, measured from the drawn layout.
     - tests/test_lef.py. The long-wire block case, where OpenROAD must report a violation, is not built yet and is listed in signoff/pending.
   * - G1. In-cell Metal2 blocked pin access.
     - An in-cell Metal2 hop 0.015 um from a pin's Metal2 track leaves the block router no Via1 landing on that track.
     - blocker
     - Each signal pin picks one access crossing on a Metal2 track of its own. The first fix kept every in-cell Via1 and Metal2 clear of that whole track, which left the adders unroutable; the reserved stretch of V3 replaced it.
     - tests/test_route.py (a hop forced onto the inverter's output column keeps M2.b and V1.b from both pins' stretches and landings, the fanout case hops beside its three pins clear of their stretches); ``make pin-access`` (doc/pin_access.md).
   * - G2. The width proof depended on where the slack went.
     - A placement routes only when the slack sits on one side, so a left-packed mirror is unroutable and its cut removes the routable original.
     - major
     - The offset of the placement within the cell is a bit-vector of the router's model, so a placement and its mirror route alike.
     - tests/test_route.py (the inverter at 3 sites routes at neither end of its slack, and its mirror routes at exactly the mirrored offsets). A placement that routes at a single offset has not been found among the cells and cases, so that case is not in the tests.
   * - G3. The LP bound of the column model could not close.
     - With fractional flips every diffusion is half shared, which put the GDI adder's root bound at 9 to 10 sites.
     - major
     - Each row carries a counted cut from its diffusion graph (networkx): its shared junctions are at most its devices less its least number of diffusion runs.
     - tests/test_place.py (the root bound equals the least width on slat_inv_x1, slat_tie and both adders, 3, 4, 14 and 17 sites, and one site narrower is INFEASIBLE with 0 conflicts).
   * - G4. Via1 and Metal2 on tracks 1 and 7 broke the rails' spacing.
     - A Via1 landing on track 1 is 0.165 um from the VSS rail, against M1.b of 0.18 um.
     - major
     - Via1 and Metal2 use tracks 2 to 6 only (``via_first`` and ``via_last`` in tech/template.yaml), and the router refuses a template whose pin or via tracks come within M1.b of a rail.
     - tests/test_route.py (a template with pin or via tracks from track 1 is refused).
   * - G5. "The routing changes" did not show that DRC catches the router fault.
     - With a constraint dropped, z3 may return a different routing of equal cost that breaks nothing.
     - minor
     - The fault's test must show that the routed width strictly drops and that the patched GDS breaks the dropped rule. Every placement of the mux at 6 sites is unroutable with the rule in the build's width loop, so any routing at 6 sites breaks it.
     - tests/test_faults.py: the committed record refutes 6 sites and routes at 7, the patched generator routes at 6, and a KLayout space check at M1.b finds no pair in the built GDS and some in the patched one (the check itself is tested at 0.180 and 0.175 um). The kit's deck found 20 violations of M1.b in the patched mux in the ``faults`` check of that run.
   * - P1. The slot placement model proved no width on the adders.
     - Each device had a slot of its own and no symmetry was broken, so the mirror adder stayed FEASIBLE at 17 sites against a bound of 11 after 2,000,000 conflicts.
     - blocker
     - Gate columns in an AddCircuit, the mirror image and interchangeable devices broken by constraints, and the counted cut of G3.
     - tests/test_place.py (both adders OPTIMAL at 14 and 17 sites within 735 conflicts, and a sound symmetry breaking on an enumerated case).
   * - P2. The strap rule of R3 was never put into placement or routing.
     - Nets with diffusion in both rows and no gate of their own (a_n, ci_n, S and CO in the GDI adder) found no column to cross the band on Metal1.
     - blocker
     - The router draws in-cell Via1 and Metal2 on tracks 2 to 6 and hops such a net over the band, and it has a Metal1 strap column wherever two gates are 0.68 um apart. The placer still never widens a pitch for a strap (listed as slat-miss:generator:r3_strap_pitch). The full adders are still unroutable, listed as slat-miss rows.
     - tests/test_route.py (a forced hop on the inverter is drawn and kept clear of the pin tracks; the strap column). The adders' miss is tests/test_leaf.py::test_adder_first_placement_routes.
   * - P3. A no-good cut removed one assignment only.
     - A cut of one exact device, slot and flip assignment let the 64 placements tried at one width be copies of each other, so no width was ever used up.
     - major
     - The cut removes the placement's whole orbit (its mirror and the swaps of interchangeable devices) and nothing else, on a model whose symmetry breaking keeps one member of each orbit.
     - tests/test_place.py (after a cut, exactly the orbit's feasible members are gone).
   * - V1. A passing-net cap left the mirror adder with no placement.
     - With at most 4 signal nets passing any gap the mirror adder has no placement at any width, since its least worst gap is 6; a cap of 5 was INFEASIBLE at 17 sites.
     - blocker
     - No measure is a constraint. An ordering search under its own conflict count hands the router the placement with the fewest nets passing one gap, then the least total span, then the fewest nets passing ties, and the record says that these were not proved least unless CP-SAT answered OPTIMAL. The loop has a top width (the least width and 6 sites) and counts of whole routings and window queries, and reaching any of them is undecided.
     - tests/test_place.py (the three measures of two nand3 placements, worked out in the test's docstring, and of every nand3 placement at 6 sites counted apart from the model, equal the model's optimum; two placements of unequal measure offered first in both orders give the lower one; with every placement cut the search answers INFEASIBLE); tests/test_leaf.py (the top width and the count of whole routings, each at and one past its limit). The mirror adder's loop run is in doc/generator.md.
   * - V4. The window model was not a relaxation at the run's ends.
     - A window ending at MN1/MP1 of the mirror adder drew n1's outer contact, which forbade co_n's legal turn beside it, so an unsat window could cut a routable placement.
     - major
     - The region runs from the run's first gate to its last, its outer junction contacts and everything outside are not drawn, every open net (a contact or gate outside, or a net window reaching past an outer gate) may reach a virtual node from the outer gate columns, and no area rule, Via1 area run or Metal2 end rule holds it there. Pins take every Metal2 track phase.
     - tests/test_window.py (every window of two to four columns of each committed routing, the GDI adder's forced order included, accepts that routing cut down to its region; a window refuses the GDI routing less one Metal1 wire; a run draws the same window in two placements and its mirror the reflected one); tests/test_place.py (a run cut removes exactly the nand3 placements at 6 sites that hold the run or its mirror image). The first version of that test found a Metal2 end on an outer gate column held to need a Via1, which was dropped before any loop run.
   * - V5. The CI budget did not hold (leaf part).
     - One width loop is one process, the mirror loop a chain of about 20 minutes, and a search of all n(n-1)/2 windows at 22 s each would take 33 minutes per mirror placement.
     - major
     - Windows of two to four columns only, each distinct run checked once per cell, a count of 1,000 window queries and 64 whole routings, the full adders kept out of ``make`` until their loops decide, and the router fault planted on slat_mux2_gdi_x1, a 7-site leaf whose width drops to 6 without M1.b.
     - The wall time that .ci/run prints for each step; the loop runs of both adders, with each width's windows, whole routings, queries and wall time, in doc/generator.md. CI runs no adder loop. The mirror adder is built from its placement file, one routing query of 314,323,580 units and its improvement, in 131 s wall at commit e48d371, which is the longest leaf; .ci/run prints the leaf step's wall time. The GDI adder's forced order for the pin-access run takes about 2 minutes beside it.
   * - W1. The window rule freed too few nets.
     - Found by reasoning while the windows were built, not by a run: the architecture gives a virtual node only to a net with a contact outside the region or a pin, but a net whose contacts all lie inside may still run outside within its 0.96 um net window and come back, and cut down to the region that routing falls apart, so a window could refuse a routable placement.
     - major
     - A net is open when its net window reaches past an outer gate as well; each of its contacts must reach its first contact or the virtual node, and no area rule holds it. Pins are not simply freed: a pin whose net stays inside must cross inside, at any Metal2 track phase.
     - No committed routing shows the case: tests/test_window.py passes under both rules, in a copy of commit 213e3a8 with the architecture's rule put back.
   * - W2. A placement with a skipped lone column is not its mirror reflected.
     - Found by reasoning while the windows were built: a diffusion that skips a lone column puts the extra pitch on the column's right, so MN1/MP1, MN6~, MP6, MN2/MP2 of the GDI adder has pitches of 1.02, 0.48 and 0.54 um and its mirror, reflected, 1.02, 0.51 and 0.51 um. The mirror symmetry breaking and the orbit cut treat the two as one layout, so an unroutable placement of this kind could cut a routable mirror.
     - major
     - For the width runs of ``make widths``, whose refutations rest on the cuts: their placer has no mirror symmetry breaking, and a cut takes the mirror image with the placement only where ``Placer.reflected`` finds it the placement reflected. The build's own width loop still takes the two as one layout, listed as slat-miss:generator:mirror_skip_pitch. The window cuts check that the mirrored run draws the reflected window before they cut the mirror.
     - tests/test_widths.py (that placement's orbit is the placement alone, and the orbit of MN1/MP1, MN6/MP6, MN2/MP2 holds its mirror image); tests/test_place.py::test_mirror_is_the_reflected_placement, an expected failure; tests/test_window.py (a run's mirror draws the reflected window on the GDI adder's forced order).
   * - V2. The cost descent asked queries that stay undecided.
     - On the GDI adder's routable order at 17 sites, Via1 bounds of 21 and 19 were undecided at 200,000,000, so a descent from the 22 Via1 found would stop the generator.
     - blocker
     - The answer of the routability query is improved net by net: each net in turn is rerouted with every other net, every other pin's crossing and the offset fixed, by small bounded queries, until a pass changes no net or the pass count is reached. The record claims exactly that, and no least cost of the whole cell.
     - tests/test_route.py (on the fanout case at 5 sites the improved cost is no worse than the first in each term and one more pass changes nothing, gains of 3 and 1 offered in both orders end at the same cost, the pass count ends the loop with the claim not made); tests/test_leaf.py (the last pass of the inverter's and the tie's records reroutes every net unsat; the GDI adder's forced order routes and keeps no more Via1 than its first routing).
   * - V3. The reserved pin landing could not hold the block router's exit.
     - A crossing with other nets' Metal2 0.255 um either side leaves only the 0.29 by 0.21 um landing, 0.061 um2 against M2.d of 0.144 um2.
     - major
     - Each crossing reserves its Via1 and a 0.20 by 0.72 um stretch of its Metal2 track that holds the landing (centred, or with the landing at either end, inside the band clear of the rail lines), and other nets' Metal2 and Via1 keep M2.b and V1.b from them. Since A1 both are drawn as the pin's Metal2 pad. The pin's own Metal2 touching its stretch is a pin shape in the LEF. V2.a, V2.c and V2.c1 join the rule table for the stacked Via2.
     - tests/test_route.py (another net's Metal2 5 nm inside M2.b of a stretch is a fault and exactly at M2.b is not, the same for Via1 and V1.b, a stretch 5 nm short of M2.d is refused, the stretch is 0.72 um by hand, the pin's own Metal2 in its stretch is accepted and written as a Metal2 pin shape, its own Metal2 0.10 um beside the stretch is a fault); tests/test_rules.py (the new rows against the kit); ``make pin-access`` at commit b083ddb (doc/pin_access.md), in which OpenROAD reached all 36 signal pins of slat_inv_x1, slat_tie and the GDI adder's forced order in N, FN, FS and S with 0 detailed-routing violations; tests/test_pin_access.py (a pin whose only crossing has other Metal2 0.255 um either side gets no access point, and the run fails).
   * - D1. A bridged Metal1 gap left a notch beside a landing.
     - A Metal1 wire on track 6 joined a landing with its end caps along y (0.29 um tall) to a vertical wire 0.07 um beside it, and the landing's 0.04 um above the wire left a notch under M1.b, found by the kit's DRC at (0.79, 2.728) um in a routing of the GDI adder's forced order.
     - major
     - Two pieces closer than the layer's space count as bridged only when the wires and grid points of the chain between them cover the whole box between the two pieces, on Metal1 and on Metal2.
     - tests/test_route.py (that gap is not covered by the wire, and is covered by a wire as tall as the landing); the ``drc`` of the GDI adder's forced order in a scratch run (doc/generator.md).
   * - D2. A row cell at a row end broke NW.c.
     - P+ Activ lies 0.23 to 0.27 um inside a cell's side and the cell's NWell ends there, against NW.c of 0.31 um, found by the kit's DRC at all four row ends of a probe of the first pin-access run (doc/pin_access.md). Inside a row the neighbour's NWell continues.
     - major
     - The platform's tapcell.tcl makes ``slat_tap``, which has no P+ Activ in its NWell, the end cap of every row, and the pin-access run caps its rows the same way.
     - tests/test_platform.py (every row of the floorplan that OpenROAD builds from the platform starts and ends with a tap, and a row with taps put at sites 10 and 80 in place of tapcell's is refused); the probe of the run of commit b083ddb found no DRC error. Inside a row, gaps are filled with ``slat_fill1`` and ``slat_fill2``, whose NWell covers their whole width: tests/test_fill.py places each beside slat_inv_x1 with klayout.db and finds the NWell reaching NW.c past the inverter's P+ Activ on the filler's side and an NW.c error only on the open side. The block of ``make block`` has a tap at both ends of every row and fillers in every gap, and the kit's DRC of its GDS in ``routed`` finds no violation (doc/block.md).
   * - F1. An open width passed CI.
     - The GDI adder's loop stops undecided at 14 sites, yet a draft let the width run write its 16-site placement as the file and CI build it with 14 and 15 open.
     - blocker
     - The width run stops at the first width it can neither route nor refute and writes no file past it. The build fails for a cell whose widths from the placement bound to the file's width less one are not all refuted by the committed width record, and for a file under the bound.
     - tests/test_widths.py (a record with the refuted row of width 4 removed, and a file and result row at 3 sites under the 4-site bound of the unequal case, each fail and name the cell). The GDI adder stays out of the library while its width run has not refuted 14 and 15 (doc/generator.md).
   * - F2. A least-width claim outlived the inputs it was proved on.
     - A width record refutes 14 and 15 under one pin rule, a later change relaxes the rule, and the rebuilt cell still claims 16 sites as the least routable width.
     - major
     - The file and the width record carry a SHA-256 digest of the netlist, the template, the rule table, the placement and routing modules, the solver versions, the seed and the counts. The build recomputes it and fails on a difference, and the width run begins a record of another digest afresh.
     - tests/test_widths.py (a netlist with one device width changed, and a record whose digest differs, each fail the build; a record of another digest is begun afresh and comes out as before).
   * - F3. Nothing tied a file to a width run.
     - ``make widths`` ran only cells that already had a file, and a file copied from a probe's order would be accepted.
     - major
     - The Makefile's ``PLACED`` list names the file-built cells and ``make widths`` runs that list. The build fails for a listed cell without a file, for a cell outside the list with one, and for a file that differs from the result row of its width record.
     - tests/test_widths.py (each of the three cases fails and names the cell; every committed file belongs to a listed cell).
   * - F4. A file could be routed at the very edge of the build's count.
     - The same placement took 34,906,470 to 690,034,939 units as the constraint order changed, so a file routed at 95% of the build's count is one reordering from an undecided build.
     - major
     - The width run writes a file only from a placement that routed within half of the build's count (500,000,000 units) and goes on past one that routes above it.
     - tests/test_widths.py (the unequal case's placement 3 at 5 sites, 6,243,881 units, is the file's placement with a build count of twice that and is passed over with one unit less). The mirror adder's file routed at 314,323,580 units (reports/widths/slat_fa_mirror_x1.csv).
   * - F5. The width loops left in the build had no bound of their own.
     - A router change that makes a small cell hard would run its loop under the adders' limits for hours before CI failed.
     - major
     - Each width loop in the build runs under one total count over the whole loop, 1,000,000,000 z3 units and 1,000,000 CP-SAT conflicts, and reaching either is undecided.
     - tests/test_widths.py (the inverter's loop with its own z3 total builds and with one unit less is undecided; the same for nand3's CP-SAT conflicts).
   * - A1. A Metal1 pin with its 0.72 um stretch was not enough for OpenROAD's pin access.
     - With the mirror adder in the pin-access run, OpenROAD stopped with DRT-0087 and DRT-0085 (no valid access pattern) in all four orientations. Its access check places a Via1 on the Metal1 pin and runs a Metal2 wire 3 widths from the cut, which must keep M2.b from every other shape in one direction. Pin B's crossing at (3.60, 1.68) um had its stretch clear, but in-cell Metal2 crossed the track 0.74 um above and below the cut, so the check refused it, and the only access points left for B lay beside CO's.
     - major
     - The drawing puts each pin's reserved Via1 and its whole 0.20 by 0.72 um stretch into the cell as Metal2 of the pin, and the LEF writes it as a Metal2 pin shape, so OpenROAD takes the pin through a Via2 onto Metal3, where the cell has nothing. The routing model is unchanged. A longer stretch reserved for the check wire along or across the track left the mirror adder's first 104 (and, with stretches across, first 4) placements at 17 sites unroutable in two stopped width runs.
     - ``make pin-access``, which reached all 56 signal pins of the inverter, the tie, the mirror adder and the GDI adder's forced order in N, FN, FS and S with 0 detailed-routing violations (doc/pin_access.md); the drawn checks of ``signoff run`` on every built cell; probes of OpenROAD on the mirror adder's LEF with the Metal2 above, below and to the right of B's crossing moved in 5 to 10 nm steps (doc/generator.md, Pin access).
   * - B1. The block's cells had their supplies open.
     - With every instance set dont_touch before pdngen, OpenROAD's ``global_connect`` left the VDD and VSS pins of every logic cell unconnected, while the taps and fillers placed later were connected. The LVS of ``routed`` then found each cell's VDD and VSS as nets of their own (difference_bit0/vss and 67 more) against the layout's shared rails.
     - major
     - block/dont_touch.tcl runs after pdngen (``POST_PDN_TCL``), so the supply pins are connected before the instances are frozen.
     - The LVS of ``routed`` on the block of ``make block`` (doc/block.md).
   * - A2. The block router's Via2 on a pin pad reached past the pad.
     - OpenROAD's first Via2 on a pad, Via2_YX of the kit's technology LEF, has Metal2 0.21 um wide on the 0.20 um pad, so in-cell Metal2 that keeps exactly M2.b from the pad lies 0.205 um from the via's Metal2. No library cell had such a neighbour, so ``make pin-access`` found no violation, but the committed routing of the GDI adder's forced order, from the router of commit 5528505, is one that the via's Metal2 refuses and the pad alone accepts.
     - major
     - The generator reads the via's Metal2 from the platform's technology LEF and keeps other nets' in-cell Metal2 M2.b from it, 5 nm wider than the pad on either side across the track; ``slat.pins`` checks the drawn cell the same way. The via enters the width run's digest, and the mirror adder's run under the new digest routed its first placement at the 17-site bound in 204,694,849 units (doc/generator.md).
     - tests/test_route.py (the via's Metal2 is 0.21 by 0.29 um by hand, another net's Metal2 exactly M2.b from it on either side is accepted and 5 nm closer is refused, and the GDI adder's routing of commit 5528505 is refused with the via and accepted without it); tests/test_route_limits.py (the model's case on both sides and past the corner); ``make pin-access`` on the rebuilt cells (doc/pin_access.md). The committed routing of the forced order in tests/cases/route/ now comes from the router of commit 80f80d8.
   * - F6. The width digest left out the rules of what a refutation may cut.
     - slat/widths.py decides that an unroutable placement is carried down to narrower widths and that a mirror image is cut only where it is the placement reflected, yet a change to it left the committed records' digest as it was. slat/leaf.py and slat/widths.py also imported each other for the seed, the counts and the record's columns.
     - major
     - slat/widths.py joins the digest's inputs. The seed, the counts and the columns move to slat/runs.py, which both import and which is in the digest too. The new digest voided the GDI adder's record of 12,423 placements at 15 sites, which was removed; doc/generator.md keeps what it showed.
     - tests/test_widths.py (a change to the copied slat/widths.py, or to the pad via's Metal2, moves the digest, and a garbled technology LEF fails it); the mirror adder's width run under the new digest (reports/widths/slat_fa_mirror_x1.csv).
   * - L1. A router constraint was tied to its rule by no test.
     - A random fault drawn with seed 20261221 on a copy deleted the stacked-pieces M1.b constraint from the router's model. The rebuilt inverter's Metal1, Via1 and Metal2 changed, and drc and abutment still passed. Only the rebuild test's record comparison failed, and ``make views`` would have silenced it.
     - major
     - Every spacing, width, enclosure and area constraint that the router builds from the rule table has a case at its limit: with the rule at the pieces' distance or area the model routes, and with the rule 5 nm past it the model refuses. The cases share one model per rule table on the inverter at 4 sites. Five latent faults of the frame's geometry that the kit's values do not reach are listed as misses under slat-miss:generator.
     - tests/test_route_limits.py (42 cases and 8 expected failures, which name the five misses). 13 single-constraint deletions on copies, among them the stacked-pieces one, each failed its case.
   * - U1. The views did not read as a kit's do.
     - OpenSTA extrapolated the delay of a full adder driving three A inputs with no limit from the library's defaults, the tie had no max_capacitance and the tap no dont_use. The Verilog conditions read ``B & !CI`` where the SDF that OpenSTA writes reads ``B == 1'b1 && CI == 1'b0``, Verilator's lint stopped on every specify block, and the datasheets gave no energy, limits, corners, run or plots.
     - minor
     - The Liberty files carry default_max_capacitance, default_max_transition, default_fanout_load and default_max_fanout, a max_capacitance on every output, cell_footprint and dont_use, and the characteriser fails on a file without them. Each specify condition is its arc's sdf_cond, and the specify blocks are wrapped in Verilator's lint_off comments. The datasheets give the energy at the specify point, the limits, the corners, the commit of the characterisation's inputs and two delay plots per arc. Icarus 13 drops every COND, so an annotated run gives each arc its slowest delay (slat-miss:views:icarus_cond), and Yosys's ABC can't map onto a library with no buffer or two-input gate (slat-miss:views:yosys_abc).
     - tests/test_liberty.py (each default removed, a tie output without a limit, a limit 1e-7 pF past the last index, a tap without dont_use, each fail); tests/test_views.py (Icarus with OpenSTA's SDF within 2% of OpenSTA on a 4-bit chain, Verilator lint of every model, OpenSTA's max_capacitance violation on a carry driving three A inputs); tests/test_datasheet.py (a missing table, a missing plot, a plotted point and an energy against its Liberty entry).
   * - S1. Falling-input entries were taken 3 or 6 ns after a rise.
     - From a settled state the multiplexer's S fall was up to 46% slower, the adder's CI fall 5%.
     - major
     - Each edge starts at the operating point.
     - tests/test_settled_arcs.py
