# Leaf generator

`python -m slat.leaf NAME` turns `cells/NAME.cdl` into a GDS, a LEF and a proof record. Every length it draws comes from `tech/template.yaml` or `tech/rules.yaml`, and the generator holds no rule value of its own. CP-SAT places gate columns, z3 routes the placement on Metal1, Via1 and Metal2, and klayout.db draws the result.

## Placement

A gate column holds an NMOS and a PMOS of the same gate net, which share one vertical poly, or one device alone. The candidate columns are every same-gate NMOS and PMOS pair and every device by itself, and an exact cover picks the pairing. The left-to-right order is one AddCircuit over the candidate columns and a dummy node, in which an absent column takes its self-loop. Each device has a flip literal, and the devices that meet at an arc decide its pitch:

| Diffusion between the gates | Pitch | From |
|---|---|---|
| shared, no contact | 0.48 um | pad 0.30 um + Gat.b |
| shared, contacted | 0.51 um | Cnt.f + Cnt.a + Cnt.f + gate length |
| broken | 1.02 um | two contacted ends (0.405 um each) + Act.b |

Every gate carries its contact pad on track 4, so no two gates come closer than 0.48 um. A shared diffusion needs a contact when its net is a port or reaches more than the two devices that meet there. A row whose diffusion skips a lone column of the other row needs 1.02 um across the two pitches. An end device keeps 0.51 um from its gate to the cell edge. Gates are packed from the left at these pitches. The router, not the placer, decides where the slack goes.

The width is written as 2 x 0.51 um + 0.48 um per arc + 0.54 um per broken arc + 0.03 um per contacted arc, with the broken and contacted literals bound to the junctions by linear rows. With fractional flips every diffusion would be half shared, so each row also carries a counted cut: its shared junctions are at most its devices less the least number of diffusion runs. That least number is the sum over the row's diffusion graph (networkx, nets as nodes, devices as edges) of max(odd nets / 2, 1) per component. With these cuts the root bound is the least width on every cell we build:

| Cell | Root bound | Least width | Conflicts | One site narrower |
|---|---|---|---|---|
| slat_inv_x1 | 3 | 3 | 0 | INFEASIBLE, 0 conflicts |
| slat_tie | 4 | 4 | 0 | INFEASIBLE, 0 conflicts |
| slat_fa_gdi_x1 | 14 | 14 | 735 | INFEASIBLE, 0 conflicts |
| slat_fa_mirror_x1 | 17 | 17 | 129 | INFEASIBLE, 0 conflicts |

These are the figures of `tests/test_place.py` on the committed netlists, one worker, seed 1.

The mirror image is removed by ordering a swap-invariant key of the first and last columns, and interchangeable devices (same kind, model, w, l, gate and channel nets) are ordered by position. Where the two keys are equal the mirror stays in the model, which is sound. `tests/test_place.py` enumerates a small case with and without these constraints and checks that every placement keeps a member of its orbit.

## Routing

The router is three modules. `slat/frame.py` lays out the coarse grid of one placement and every candidate rectangle on it, `slat/model.py` builds the z3 model of that grid once, and `slat/route.py` asks its queries.

### Grid

z3 routes on a coarse grid. The columns are the gates, the diffusion contacts, a middle column in any gap of 0.68 um or more, a strap column midway between two gates that are at least 0.68 um apart, and columns at the Metal1 pitch (0.34 um) in the slack beyond either end of the placement. The rows are Metal1 tracks 1 to 7, and Via1 and Metal2 use tracks 2 to 6 only, since a Via1 landing on track 1 or 7 would come 0.165 um from the rail.

- Every grid point, every wire between neighbouring points, every drop to a rail, each Via1 and each landing is a rectangle computed from the rule table.
- A gate pad's Metal1 takes its end caps (M1.c1) along y and is 0.16 um wide (M1.c is 0), so a strap crossing the gate band needs 0.34 um from the centre of another net's pad (pad half, M1.b, wire half), 0.68 um between two such pads.
- Landings take their end caps along x or along y, on Metal1 (0.29 by 0.21 um) and on Metal2 (0.29 by 0.20 um), and z3 picks the one that fits.
- Every junction keeps one contact, the one next to its row's rail: track 1 in the NMOS row and track 7 in the PMOS row, so tracks 2, 3, 5 and 6 are free for wires along the cell.

### Rules

- Two rectangles on one layer that come closer than its space (M1.b, M2.b) may both be used only when they are one net and the wires between their grid points are drawn and, with those grid points, cover the whole box between the two rectangles, so the gap is filled and no notch is left beside a taller landing (design review D1). Two wires side by side in the same direction can never be filled. Two Via1 closer than V1.b are never both used.
- A net whose contacts alone are smaller than M1.d must reach that area, counted as a lower bound that never counts an overlap twice. Each Via1 needs a straight run of wire on both metals that by itself gives its island M1.d and M2.d.
- A net stays within 0.96 um of its outermost contact or gate, and the rails' nets within their own contact columns. This restricts the model, and the proof record claims nothing outside it.
- The offset of the placement within the cell, from 0 to the slack in 0.005 um steps, is a bit-vector of the model, and every other variable is Boolean, so z3 can bit-blast the model. The pins' Metal2 tracks are fixed in the cell, so a placement and its mirror route alike.

### Connectivity

Each net has a source: its first contact in grid order, or the rail for VDD and VSS. Every other contact of the net is the sink of a commodity, and so is the access crossing of a pin. A commodity has one Boolean per direction of every link that its net may use (Metal1 and Metal2 wires, Via1, and the drops from the rail). A flow on a link puts the link in use for that net. At each grid point at most one flow of a commodity comes in and at most one goes out, one leaves the source, one arrives at the sink, and elsewhere a flow that arrives also leaves. The sink of a pin's commodity is whichever crossing the pin picks, and a crossing on the source itself needs no flow.

A link may also be used without a flow, as a landing stub or for area. Such a piece can form an island that reaches no contact, and that case alone is cut lazily: an answer with such an island gets a clause that one of the island's links to the outside must be used while its points keep that net. Every connected routing contains a tree whose paths carry every commodity, so this connectivity admits exactly the routings that the island cuts of commit 8dfca93 admitted. `tests/test_route.py` checks this on the routings that that router returned for the inverter, the tie and the cases buf2, fanout and fingers, and on the answers of its routing query for nand3, stack3 and unequal, whose cost descent stopped undecided (`tests/cases/route/`, written by its script `make_routings.py`). Each is accepted with every piece and the offset fixed, and the inverter's routing less one wire is refused.

### Pin access

Each signal pin picks one access crossing on a Metal2 track of its own and a pin track (2 to 6), where one or two Metal1 wires of its net hold the whole Via1 landing at the chosen offset. The block router reaches the pin there, and needs Metal2 of M2.d around the Via1 whether it leaves along the track or stacks a Via2. So the crossing reserves its Via1 and a stretch of its Metal2 track, 0.20 um wide (M2.a, which also holds Via1 and Via2 with M2.c and V2.c) and 0.72 um long (M2.d of 0.144 um2 at that width). The stretch is centred on the landing or has the landing at either end (M2.c1 past the cut), as z3 chooses. A stretch keeps M2.b from Metal2 as wide as the rails on the rail lines (0.36 to 3.00 um), because the block's power-via stacks land there, so on pin track 2 the stretch with the landing at its top end and on track 6 the one with the landing at its bottom end are not offered.

The drawing puts the reserved Via1 and the whole stretch into the cell as Metal2 of the pin, so each signal pin is Metal1 with a 0.20 by 0.72 um Metal2 pad at its crossing, and the LEF writes the pad as a Metal2 shape of the pin. OpenROAD then takes the pin on the pad through a Via2, whose Metal3 wire meets nothing of the cell. A pin of Metal1 alone was not enough once the mirror adder joined the pin-access run (design review A1). OpenROAD accepts a Via1 on a Metal1 pin only when the via (Via1_XY) and a Metal2 check wire from the cut, 3 widths (0.60 um) long with its end, keep M2.b from every other shape of the cell in at least one direction. The mirror adder's pin B had in-cell Metal2 crossing its track 0.74 um above and below its crossing, so OpenROAD took B only beside CO and found no access pattern for the two (DRT-0087 and DRT-0085 in all four orientations). In probes of OpenROAD 26Q2 on that LEF, with B left one crossing, moving the Metal2 above so that its lower edge lay 0.885 um above the cut let OpenROAD accept the crossing and 0.880 um did not, moving the Metal2 below to 0.89 um did and 0.84 um did not, and with the track clear to the right up to Metal2 0.91 um from the cut it did and at 0.90 um it did not. A router rule that reserved the check wire instead was tried in two width runs of an uncommitted change, both stopped: with a 0.845 um stretch along the track (landing at either end) the mirror adder's first 104 placements at 17 sites were unroutable, and with stretches across the track as well its first 4, among them the placement that routes under the 0.72 um stretch, which itself routed again (307,958,338 units) in a probe of the second rule's model with the 0.72 um stretches put back. So the pads are drawn instead, which leaves the routing model and its width records as they were.

Every other net's Metal2 keeps M2.b from the Metal2 of the Via2 that OpenROAD lands on the pad, and every other net's Via1 keeps V1.b from the reserved Via1. That Via2 is Via2_YX, the first that the pin-access run used, and its Metal2 in the platform's technology LEF is 0.21 by 0.29 um, so it reaches 5 nm past the 0.20 um pad on either side across the track. The generator reads the via from that LEF and widens the keep-clear across the track by the difference. Along the track the pad is 0.72 um long and the via's Metal2 0.29 um, so no margin is needed there. The pin's own Metal2 may touch or overlap its stretch, or keep M2.b from it, since a gap under M2.b would leave a notch beside the block router's Metal2. Its own Via1 may only coincide with the reserved one. These constraints are built only for pieces that come within M2.b or V1.b of a stretch at some offset. The LEF writes the pin's own Metal2 that touches its stretch as a Metal2 shape of the pin, and every other Metal2 as an obstruction. `slat.pins` checks the drawn cell for the same rules with the stretch the router reserved, widened by the same margin.

The rule that replaced this one kept every in-cell Via1 and Metal2, the pin's own included, clear of the pin's whole Metal2 track (design review G1). With it the fanout case needed 5 sites, and with the stretch it routes at 4.

### Queries and improvement

A query is one or more z3 calls, until the answer has no island left or is unsat. Its resource count is the sum over its calls, and its island rounds have a count of their own, because z3 reads a model out between rounds outside its resource count.

The first query, whether the placement routes at all, goes to the finite-domain solver (`SolverFor("QF_FD")`), which bit-blasts onto z3's SAT core. Its answer is then improved net by net. Each net in turn is ripped up and rerouted with every other net's pieces, every other pin's crossing and the offset fixed, and its own Via1 count, then Metal2 length, then Metal1 length are lowered by bounded queries on the SMT solver until one is unsat. The passes stop when a whole pass changes no net, which the record states as the claim that no single net can be rerouted more cheaply with the others fixed, or at the pass count, which the record states as that claim not made. No least cost of the whole cell is claimed. On the inverter and the tie the improvement leaves Metal1 costs of 910 and 1112 in the records of commit 8d2f932, where the cost descent of commit 8dfca93 proved 910 and 1095 least for the whole cell under its stricter pin rule. The inverter came to 910 when the ordering search of that commit turned its column over (it had 1114 before).

Both solvers share one context, the model and the island cuts, and take seed 1 (`random_seed`, and `sat.random_seed` for the finite-domain one). The model is built once per placement through z3's C interface, since the Python layer's argument checks took most of a first build of 35 s on the GDI adder. The generator prints the build time and the solver time of every placement.

## Width loop

The least width of any placement is found first and the width one site narrower is shown INFEASIBLE. At a width W the loop takes placements from CP-SAT in turn, each from an ordering search (below) with every cut in place. Before a placement is routed whole, its windows are checked (below), and a placement with an unsat window is cut with its run and not routed. A placement that z3 shows unroutable whole is cut from the model, together with the placements that route exactly alike: its mirror image and the swaps of interchangeable devices. The width grows to W + 1 only when CP-SAT answers INFEASIBLE with every cut in place. The orbit cuts start afresh there, and the run cuts are kept. The loop stops with an error, and the build fails, when it has routed its count of placements whole without a routing, when it has spent its count of window queries, when it would pass its top width, or when the whole loop has spent its total count of z3 units or CP-SAT conflicts (design review F5).

The build runs this loop for every cell that is not built from a placement file (below): the inverter and the tie today.

| Limit | Value |
|---|---|
| CP-SAT conflicts per query that backs a claim | 200,000, one worker, seed 1 |
| CP-SAT conflicts per ordering search | 20,000, one worker, seed 1 |
| z3 resource count per routing or window query | 1,000,000,000, seed 1, a z3 context per placement or window |
| island rounds per query | 200 |
| passes of net-by-net improvement | 4 |
| placements routed whole, over every width | 64 |
| window queries, over every width | 1,000 |
| top width | the least width and 6 sites, or a forced case's width |
| total over the whole loop | 1,000,000,000 z3 units and 1,000,000 CP-SAT conflicts |

At the end of the loop, whether it routed or stopped, the generator prints one line per width: placements handed over, placements routed whole, windows checked and cut, z3 queries and wall time.

A leaf case can force the placement: `python -m slat.leaf --case FILE --out DIR` reads a YAML file with the netlist's name, a width in sites, the gate columns from left to right and the flipped devices, and routes that placement alone, whole, with no window checks. Its record says that no width is proved.

### Ordering search

The next placement at a width comes from a CP-SAT search that minimises, in the order of `MEASURE` in slat/place.py, three measures over the columns' positions:

- passing: the largest number of signal nets that pass one gap between columns, a net passing a gap when it has a device on either side of it;
- span: the number of gaps that the signal nets pass, summed over the nets;
- ties: the number of signal nets that pass a tie, summed over the ties. A tie is a side of a column whose NMOS and PMOS have the same net there, such as an inverter's output, so that its Metal1 runs from track 1 to track 7 and every net that passes it must change metal.

`MEASURE` is passing, span, ties. Ties came third from the mirror adder's runs: with passing and span alone the search stopped at a placement with the CO inverter between the two stages (ties 16), whose whole routing gave no answer, and with ties third it reached orders with both output inverters at the cell's ends, the kind that routed in the issue's probes. Among orders of equal measure it does not yet find the routable one first (below).

Each device's position is an integer variable, and an order encoding of it gives, per gap, whether the device lies left of the gap. A net passes a gap when one of its devices lies left and one right. A net's span is at least its devices in the fuller row less one, which the model states as a bound. The measures that `MEASURE` leaves out are minimised after it, so that the optimum of a forced placement counts all three.

The search runs with its own conflict count (20,000, which the mirror adder needed to reach span 56 with ties 10, below), one worker and seed 1, and keeps the best placement that it finds. It is a witness only, that width W has a placement with every cut in place. The record names the measures of the placement and says that they were not proved least, unless CP-SAT answered OPTIMAL. An INFEASIBLE answer is decided, since the measure's variables restrict nothing. An answer without a placement falls back to the decided feasibility query of 200,000 conflicts. No measure is a constraint of the model: the mirror adder's least passing count is 6 at any width (design review V1).

`tests/test_place.py` compares the three measures of two nand3 placements, worked out in the test's docstring, and of every nand3 placement at 6 sites counted apart from the model, with the model's optimum for that placement forced, and offers two placements of unequal measure as the search's first solution in both orders, the others cut: the lower one comes back both times.

### Window checks

A window is a run of two to four consecutive columns of a placement, with their devices, flips and pitches. `slat/window.py` draws its frame over the region from the run's first gate to its last, and `slat/model.py` routes it as a relaxation of every placement that holds the run:

- The contacts of the run's two outer junctions and every column outside the region are not drawn, and nothing outside the region is constrained.
- A net is open when it has a contact or gate outside the run, or when its net window reaches past an outer gate. An open net has a virtual node that reaches every grid point of that net on the two outer gate columns, on Metal1 and Metal2. Each contact of a net with a contact outside must reach the virtual node; each contact of any other open net must reach its first contact or the virtual node. No area rule applies to an open net, a Via1's area run may end at an outer gate column, and a Metal2 end there needs no Via1.
- A net with a contact outside has no net window in the region.
- There are no cell edges. The offset runs over one Metal2 track pitch (0 to 0.475 um), so that the pins' Metal2 tracks take every phase that the run can meet in any placement. A pin whose net is open may cross outside the region or at one crossing inside it; a pin whose net is not open has exactly one crossing inside, with its stretch reserved as in a whole cell. No two pins share a Metal2 track.

Any routing of a whole placement, cut down to the region, is a routing of this model, because a wire that leaves the region passes a grid point of an outer gate column. An unsat window therefore proves that every placement holding the run is unroutable, at any width and offset. A run whose first column holds one device alone, followed by a column with the other row, takes its first pitch from the column before it (a diffusion may skip the lone column), so it is not checked. The mirror image is cut with the run only when the mirrored run draws the window reflected about its region; otherwise the mirror is checked as a run of its own when it appears.

Each distinct run is checked once, the smaller windows first, and the first unsat one is cut at once: CP-SAT gets a clause over the arc literals between the run's columns and the flip literals of its devices, and the same for its mirror image, which holds at every width.

`tests/test_window.py` fixes each committed routing (`tests/cases/route/`, the GDI adder's forced order included) in every window of two to four columns and checks that the window model accepts it (design review V4), and checks that a window refuses the GDI adder's routing less one Metal1 wire. The same test first found a Metal2 end on an outer gate column held to need a Via1, which is why that rule is dropped there. `tests/test_place.py` lists every nand3 placement at 6 sites with and without a run cut and checks that exactly the placements holding the run, or its mirror image, are gone. The window count, just at and just past its limit, is tested with a stand-in router.

## Placement files and the width run

The full adders' loops do not fit the build (the loop runs below), so they are built from placement files. The Makefile's `PLACED` list names these cells. `make widths` runs the width run of every listed cell, never in CI, and writes `cells/NAME.place.yaml` (width, columns and flips) with its record `reports/widths/NAME.csv`. `python -m slat.leaf NAME --placed` then routes that one placement in the build, with decided queries only.

### The width run

`python -m slat.widths NAME` decides the cell's widths one at a time. At a width, CP-SAT hands out the next placement with every placement handed out before it cut, and a pool of processes (all cores, or `--jobs N`) routes the placements whole, each in its own z3 context, two per process in flight. The answers are taken in placement order, and the placements handed out do not depend on the answers, so the record is the same on any number of processes. The first 16 placements of a width come from the ordering search, which finds the routable ones sooner, and the rest from the feasibility query. That query keeps its CP-SAT model from one placement to the next and adds each new cut at its end, which gives exactly the answer of a model built anew with the same cuts in the same order, without rebuilding a model of thousands of cuts each time.

A width is refuted when every placement handed out is unroutable and CP-SAT then answers INFEASIBLE. It is routed when a placement routes within half of the build's count of 1,000,000,000 units (design review F4). A placement that routes above that is recorded as such and cut, and the run goes on. An undecided query, the count of placements at one width, or the top width stops the run, and no file is written.

The run starts at the placement bound, or at `--start NAME=SITES`, and goes up one width at a time until one routes. It then goes down from the start to the bound, where every width must be refuted. The run relies on routability growing with the width. The same placement one site wider keeps every grid column, Metal1 track, Metal2 track, pin crossing and offset it had, since the frame is drawn from the placement's left end and the slack only adds columns, tracks and offsets, so a placement unroutable at W + 1 is unroutable at W. `tests/test_route.py` fixes each committed routing, at its own offset, in the frame of its placement one and two sites wider and checks that z3 accepts it there, and that those frames hold every column and Metal2 track of the narrower one. So every placement unroutable at a wider width is cut at a narrower one before it is handed out. The GDI adder starts at 15 sites for this reason: every placement at 14 sites is also a placement at 15, so refuting 15 refutes 14 with no routing at 14.

The width run does not take a placement and its mirror image as one layout. A lone column that a diffusion skips takes its extra pitch on its right, so such a placement's mirror image is not its reflection (design review W2). The run's placer has no mirror symmetry breaking, and a cut removes the mirror image with the placement only where `Placer.reflected` finds it is the placement reflected, gate for gate. Swaps of interchangeable devices are cut as before, since they draw the same layout. The window checks are left out of the run: no window of two to four columns has been unsat on either adder (slat-miss:generator:window_never_unsat).

| Limit of the width run | Value |
|---|---|
| z3 resource count per whole routing | 3,000,000,000, seed 1 |
| placements routed whole at one width | 20,000 |
| placements from the ordering search at each width | 16, each under 20,000 conflicts |
| CP-SAT conflicts per feasibility query | 200,000, one worker, seed 1 |
| top width | the placement bound and 6 sites |

The record begins with the SHA-256 digest of the run's inputs: the netlist, `tech/template.yaml`, `tech/rules.yaml`, the modules `slat/netlist.py`, `slat/tech.py`, `slat/place.py`, `slat/pins.py`, `slat/frame.py`, `slat/model.py` and `slat/route.py`, the width run's own modules `slat/runs.py` (the seed, the counts and the record's columns, which the build's loop shares) and `slat/widths.py` (the rules of what a refutation may cut), the Metal2 of the pad Via2 read from the platform's technology LEF, the versions of OR-Tools and z3, the seed and the counts of both the run and the build. Every later row is appended as its answer is taken, so a run that is stopped leaves whole rows, and the next run with the same digest resumes from them. The cuts are rebuilt from the record in the same order, so the resumed run hands out the placements that the first one would have. A record of another digest is begun afresh. One row gives the CP-SAT answer for each placement and the next its routing, with the placement's columns. A `width` row states each width refuted or routed, and the `result` row gives the file's placement.

### The build of a file-built cell

`python -m slat.leaf NAME --placed` proves the placement bound (least width OPTIMAL, one site less INFEASIBLE) and then fails, naming the cell and the cause, when:

- the cell is listed and has no placement file, or is not listed and has one;
- the file's digest differs from the digest of the build's own inputs, or the width record's does;
- the file differs from the result row of the committed width record;
- the file's width is under the placement bound;
- a width from the bound to the file's width less one is not refuted by the width record.

It then forces the file's columns and flips into the placement model, which names a device that is missing, unknown or placed twice, and asks CP-SAT whether that placement fits the file's width. The placement is routed whole under the build's count and improved net by net, and the cell is drawn. Its proof record in `reports/leaves/` holds the build's own queries, and `tests/test_widths.py` compares the record that `make` built with the committed one. The tests build the unequal case from its own width run and break each of the conditions above in turn.

## Proof record

`reports/leaves/NAME.csv` has one row per solver call, with the step, the width in sites, the placement number, the run of columns of a window, the bound asked for, the answer, the conflict or resource count, the seed, the solver version and a sentence that says what the row proves. A placement row names the placement's measures and whether they were proved least. A window row names its run, each column written NMOS/PMOS with a flipped device marked by a tilde, and an unsat one reads as that run (and its mirror image, where it was cut too) unroutable in every placement at every width. A routing unsat reads "placement k unroutable" and is never a width proof. A routing sat gives the cost of the first routing, each reroute row names the net, the cost term and its bound, and the improvement row says whether the last pass changed nothing.

| Cell | Sites | Area | Placements routed | Via1, Metal2, Metal1 cost |
|---|---|---|---|---|
| slat_inv_x1 | 3 | 4.8384 um2 | 1 | 0, 0, 1114 |
| slat_tie | 4 | 6.4512 um2 | 1 | 0, 0, 1282 |
| slat_mux2_gdi_x1 | 7 | 11.2896 um2 | 9, the first 8 unroutable at 6 sites | 8, 960, 2718 |
| slat_tap | 3 | 4.8384 um2 | drawn from the rule table | none |
| slat_fill1 | 1 | 1.6128 um2 | drawn from the rule table | none |
| slat_fill2 | 2 | 3.2256 um2 | drawn from the rule table | none |
| slat_fa_mirror_x1 | 17 | 27.4176 um2 | 1, from its placement file | 14, 4410, 7131 |

The Via2 margin of commit 80f80d8 changed the router's model, so z3 gave each routed cell another first answer on the same placement. The improvement net by net then settled the inverter and the tie at higher Metal1 costs than the 910 and 1112 of commit 28726cf, and the mirror adder at fewer Via1 and less Metal2 than its 16 and 4890. The claim stays the same, that no single net can be rerouted more cheaply with the others fixed, and no cell changed its width.

These are the last rows of the committed proof records, which `python -m slat.leaf NAME` wrote and `tests/test_leaf.py` reproduces on every CI run (the mirror adder's in `tests/test_widths.py`, from the record that `make` built). The generator prints the wall time of every call, and the record leaves it out, so that a rebuild reproduces the record exactly.

## The GDI adder in a forced order

`tests/cases/leaf/gdi_order17.yaml` forces the GDI adder into the order MN1/MP1, MN3/MP3, MN4/MP4, MN6/MP6, MN8/MP8, MN5/MP5, MN7/MP7, MN2/MP2 at 17 sites, in which at most three signal nets pass any gap between columns, with the flips of least total net span in that order (placement width 7.65 um). `python -m slat.leaf --case tests/cases/leaf/gdi_order17.yaml` routes it, and `tests/test_leaf.py` runs the same case. No GDS is committed.

Runs of that command with the generator of this change, on 8 cores with other jobs beside it:

| Figure | Value |
|---|---|
| model build | 4.8 s |
| routing query | sat, 34,906,470 resource units, 4 island rounds |
| first routing | Via1 19, Metal2 4443, Metal1 8004 |
| improvement | 105 reroute queries, 19,532,000 resource units in all, settled in pass 3 |
| improved routing | Via1 18, Metal2 3276, Metal1 6969 |
| solver time, all queries | 123.6 s |

The layout passed `drc`, `lvs`, `pex`, `lef` and `abutment` in a `signoff run --only` on a scratch copy of the project that held it in place of the adder. The first routing of an earlier build of this change, before the fix of design review D1, had one M1.b notch, which the same run found.

The routing query's count depends strongly on the search. Builds of this change before the D1 fix took 94,505,564 and 690,034,939 units on the same placement with the constraints in two different orders, and 459,202,726 and 308,282,928 units with seeds 2 and 3. The SMT solver gave no answer within 15 minutes with seeds 1 and 2, so the routing query stays on the finite-domain solver.

The router of commit 8dfca93 (island cuts, every pin's whole Metal2 track kept clear) found the same placement unroutable, unsat after 59,593,045 units (70.8 s, 9.8 s of it building the model), in a run of that commit's code outside the repository.

## Width runs of the adders

Runs of `make widths` (`python -m slat.widths`) at commit e48d371 and later commits with the same digest, seed 1, unless a paragraph names another run.

The mirror adder under the digest of commit 80f80d8, which added `slat/widths.py`, `slat/runs.py` and the pad Via2 to the inputs and keeps in-cell Metal2 M2.b from that Via2's Metal2 (Pin access, below). `python -m slat.widths slat_fa_mirror_x1 --jobs 3` began a new record, proved the 17-site bound again (OPTIMAL after 129 conflicts, 16 sites INFEASIBLE), and routed the same first placement of the ordering search at 17 sites: sat after 204,694,849 units, 98.7 s of solver time and 5.2 s of model build, 286 s wall. That is within half of the build's count, so it is the file's placement, as before.

The mirror adder under the digest of commit e48d371. Its run proved the 17-site bound (OPTIMAL after 129 conflicts, 16 sites INFEASIBLE) and routed the ordering search's first placement at 17 sites (passing 6, span 56, ties 10, FEASIBLE after 38,878 conflicts): sat after 314,323,580 units, 70.4 s of solver time, in 203 s wall on 7 processes. Without mirror symmetry breaking the search hands out the order that was placement 3 of the loop run below, whose placements 1 and 2 took over 1,000,000,000 units each to refute. The placement lies at its bound, so no width needs refuting. The build routes it under its own count of 1,000,000,000 units in 124 s (3.9 s model build, 120.6 s of solver time for the routing query and 82 reroutes) and 131 s wall, to Via1 16, Metal2 4890 and Metal1 6819. With the pin pads drawn, `signoff run` found no error in its drc, lvs (28 devices and 7 ports), pex (13.2 fF of wiring, 12.66 fF before the pads), lef, original and abutment checks, its transition bench gave 0 errors on the extracted netlist at both corners, and `make pin-access` reached its five pins in all four orientations (doc/pin_access.md).

The GDI adder. Its run starts at 15 sites (`--start slat_fa_gdi_x1=15` in the Makefile), because refuting 15 refutes 14 as well. A probe first counted the placements at 15 sites, handing them out from the feasibility query with cuts and routing none: after 37 minutes and 5,000 placements in 720 column orders CP-SAT still had more, so width 15 holds more than 5,000 placements under the mirror symmetry breaking of the build's placer, and at least as many for the width run's, which has none. Six placements at 15 sites routed whole in a probe took 11.8 to 45.4 million units, 4.0 to 15.6 s of solver time and 2.9 to 3.9 s of model build. At about 8 s of one core each, more than 5,000 placements need more than 11 CPU hours, more than 2 hours on 6 processes, and how many more is not known.

The run was begun at commit e48d371 and resumed once with the same digest, on 6 processes with other jobs beside it, and stopped at commit e9fae0b to be committed as it stood. By then CP-SAT had handed out 2,845 placements at 15 sites in 283 column orders, the first 16 from the ordering search, and every one was unroutable whole, after 8,069,005 to 189,097,177 units (21,153,457 on average), at about 40 placements a minute. CP-SAT had not answered INFEASIBLE, so widths 15 and 14 were open.

The run was resumed at commit ed1c76d with the same digest, on 5 and then 7 processes, and from commit cd01b80 with eight placements in flight per process, where two had left cores idle while one slow placement held back the answers after it (15 to 22 placements a minute on 7 processes before the change, 30 to 50 after). It was stopped after placement 10,239 at 15 sites. Every one of the 10,239 was unroutable whole, after 8,069,005 to 447,262,516 units (25,844,531 on average, 27,649,523 over the 7,394 of this resumption). They fall in 720 column orders, and no new order has appeared since placement 6,348. CP-SAT hands out the flip variants of each order in groups of 8. When the run stopped, 557 orders had 16 variants, 161 had 8, one had 15 and one had 24. If every order ends at 16, width 15 holds about 11,520 placements, but that count is not known, and CP-SAT had not answered INFEASIBLE. The run was resumed twice more at commit b71fb4c with the same digest, on 5, 7 and 4 processes beside other jobs, and stopped after placement 12,423 to be committed. Every one of the 12,423 was unroutable whole (26,651,844 units on average, 30,436,674 over the 2,184 of these resumptions). They still fall in the same 720 column orders, but CP-SAT has begun handing out more flip variants of orders that had 16: 55 orders now have 32, 663 have 16, and one each has 25 and 30. So the estimate of about 11,520 placements was wrong, and if every order reaches 32, width 15 holds about 23,000. CP-SAT had not answered INFEASIBLE, so widths 15 and 14 are open, no placement file is written, and the adder stays out of the library. The digest of commit 80f80d8 voids that record, so it was removed from the repository, and the next run of `make widths` begins the GDI adder's record afresh. Its figures stay in this section.

The run does not check end runs kept at their position at one width, the other cut that would be sound here. In probes of commit 220a147 at 14 sites, ends of 2 and 3 columns routed on all 40 placements sampled, and ends of 4 columns were unroutable on 3 of them, each such end held by 24 placements, so they were not built.

## The router fault's leaf

The router fault drops one spacing constraint from the router and must fail `drc`, so it needs a leaf whose routed width drops without that constraint (design review V5). A leaf at its placement bound can't drop, and the inverter (3 sites), tie (4) and mirror adder (17) all lie at theirs. Probes of commit ed1c76d ran the build's width loop on first netlists of the next small cells, each outside the library. slat_xor2_gdi_x1 routed at its 6-site bound and slat_buf_x2 at its 5-site bound. slat_mux2_gdi_x1 has a 6-site bound, its 8 placements at 6 sites were unroutable (4,072,163 to 5,293,271 units each) and CP-SAT then answered INFEASIBLE, and its placement 9 routed at 7 sites (5,663,244 units), in 36 s wall.

Copies of the router of that commit, each with one spacing rule left out, then ran the mux's loop:

| Left out (slat/model.py) | Routed width |
|---|---|
| M1.b between Metal1 pieces that share no grid point and are not stacked | 6 sites, placement 1 at 6,971,468 units |
| M1.b between two stacked vertical Metal1 pieces | 7 sites |
| M2.b between Metal2 pieces | 7 sites |
| V1.b between Via1 cuts | 7 sites |

So the mux joined the library in this change and carries the fault, tests/faults/router_spacing_dropped.patch, which removes the first of these. The architecture's fault table names slat/route.py, and the spacing constraints now live in slat/model.py, which builds the router's model. The fault's build is one call of `python -m slat.leaf slat_mux2_gdi_x1`. tests/test_faults.py applies the patch to a copy, builds the mux there at 6 sites, and finds Metal1 pairs closer than M1.b in its GDS with KLayout's space check, where the committed build has none. In its own run the `faults` check of `signoff run` reported 20 violations of M1.b in the patched mux, but counts no catch while the clean `drc` run has error items for cells not built yet (pending row slat:faults:router_spacing_dropped).

## Adder area against the layout study

The layout study of static CMOS and GDI full adders (Analysis and performance evaluation of 1-bit Full Adder circuit based on static-CMOS and GDI technology, tables 3 and 4) draws a 28-transistor static adder and a GDI adder of 10 transistors (6 and two input inverters), and 14 with output inverters. Its GDI adder takes 0.28 of the static adder's area at every node, and 0.33 with the output inverters.

| Cell | Devices | Gate columns | Sites | Area | Over the mirror adder |
|---|---|---|---|---|---|
| slat_fa_mirror_x1 | 28 | 14 | 17 | 27.4176 um2 | 1 |
| slat_fa_gdi_x1, placement bound | 16 | 8 | 14 | 22.5792 um2 | 0.82 |
| slat_fa_gdi_x1, ordering search's first placement at 16 sites | 16 | 8 | 16 | 25.8048 um2 | 0.94 |

Only the mirror adder is in the library. The GDI rows are its placement bound, proved by the placer, and the placement that a probe of commit 220a147 routed at 16 sites (issue 26's runs), which is not a product layout while 14 and 15 are open.

Three things take the GDI adder well above the study's ratio. It has 16 devices, not 10 or 14, because X is restored by an inverter before it gates the multiplexers (design review R1), and the study's GDI cell leaves X unrestored. On a row template a device pair is one gate column, so the width follows the columns and the diffusion breaks, not the transistor count. The mirror adder's 28 devices pair into 14 columns, and each of its rows can run in 2 diffusions. The GDI adder's 16 devices pair into 8 columns, but its sources and drains mostly carry signals, so its NMOS row needs at least 4 diffusions and its PMOS row 5 (the counted cut of design review G3), and every break costs 0.54 um more than a shared junction. By devices and by columns the GDI adder is 0.57 of the mirror adder, and by its placement bound 0.82.

## Loop runs of the adders before the width run

The runs below are of the build's width loop, before the adders were built from placement files.

### Loop runs with ordering and windows

Runs of `python -m slat.leaf NAME` at commit 213e3a8 (ordering by passing, span and ties under 20,000 conflicts, window checks, 64 whole routings, rlimit 1,000,000,000), one process per cell on 8 cores with other jobs beside them. The figures are the generator's own summary per width.

| Cell | Width | Placements | Routed whole | Windows checked | Windows cut | z3 queries | Wall time | How the loop ended |
|---|---|---|---|---|---|---|---|---|
| slat_fa_gdi_x1 | 14 | 64 | 64, each unroutable | 128 | 0 | 192 | 1865 s | undecided: 64 placements unroutable, width 14 not exhausted (31:07 wall in all) |
| slat_fa_mirror_x1 | 17 | 1 | 1 undecided | 36 | 0 | 37 | 540 s | undecided: the whole routing of placement 1 gave no answer within its rlimit (9:05 wall in all) |

On the GDI adder the 64 ordering searches took 12.4 to 20.0 s each (1,022 s in all), the window checks 338 s, and the whole routings 2.7 to 21.9 s of solver time each (314 s in all) and 168 s of model build. The 64 placements held only 128 distinct runs, since each differs from the one before in a flip or two. On the mirror adder the ordering search took 137.6 s, the 36 windows 40.2 s, and the whole routing ran out of its count after about 360 s.

The loop of commit 8d2f932, whose ordering model had one position literal per tie and net where commit 213e3a8 shares one per device and position, ended the same way: the GDI adder after 64 placements, 128 windows and 192 queries at 14 sites (2128 s, 35:30 wall), the mirror adder at its placement 1 (544 s). The first version, at commit 7c47324 (passing, then span, under 5,000 conflicts), also ended on the GDI adder after 64 placements at 14 sites (19:35 wall), with no window unsat, and on the mirror adder at its placement 1 (passing 6, span 57, ties 16), undecided after 10:59 wall.

### Where the loops stick

The GDI adder. Width 14 has far more placements than the 64 whole routings: the ordering search hands over placements that differ from the last one in a flip or two, each is unroutable whole in seconds, and the orbit cut removes only that placement and its images. No window of two to four columns was unsat on any of them. A probe of commit 7c47324 outside the repository checked the windows of 5 to 9 columns of that loop's placement 1 at 14 sites (9 columns in all). All windows of 5 to 7 columns routed (5.0 to 32.0 s each), one of 8 columns routed (185.8 s) and the other gave no answer within 1,000,000,000 (614.2 s), and so did the window of all 9 columns (543.9 s), while the whole placement is unsat in under 9 s. The whole cell differs from its widest window in its cell edges, its outer junction contacts, its pins, which a window leaves free to cross outside, and its offset: the placement's slack is 0.09 um, so its Metal2 tracks take only that range of phases, where a window takes every phase. So the reason the placement is unroutable spans the whole cell, and the relaxation makes z3's question harder, not easier. The ordering search's first placement at 16 sites (passing 3, span 15, ties 2) routes, sat at 21,294,497 (10.8 s of solver time), and its first at 17 sites (passing 3, span 15, ties 0) at 147,623,889 (71.1 s), in probes of commit 8d2f932. So the loop would route at 16 sites once it can refute 14 and 15.

The mirror adder. Its loop is one count short. In a copy of commit 213e3a8 with rlimit 3,000,000,000 and nothing else changed, the loop proved 16 sites INFEASIBLE and at 17 sites:

| Placement | Columns (carry chain, sum chain) | Windows | Whole routing |
|---|---|---|---|
| 1 | MN2~/MP2~, MN1~/MP1~, MN3/MP3, MN4/MP4, MN5/MP5; MN9~/MP9~, MN7/MP7, MN8~/MP8~, MN6~/MP6~, MN10/MP10, MN11/MP11, MN12/MP12 | 36, all route | unsat at 1,021,585,605 (372.4 s) |
| 2 | the same with MN5/MP5 before MN4/MP4 | 12 more, all route | unsat at 1,104,224,457 (358.8 s) |
| 3 | as 1 with the sum chain starting MN8~/MP8~, MN7/MP7, MN9~/MP9~ | 15 more, all route | sat at 314,323,580 (169.9 s) |

Each has MN13/MP13 first and MN14~/MP14~ last, and passing 6, span 56 and ties 10, so the three measures do not tell them apart. Placement 3 was improved net by net until pass 2 changed nothing: 17 sites, 27.4176 um2, Via1 16, Metal2 4890, Metal1 6819, in 23:09 wall for the whole run. In a scratch copy of the project that held this layout and LEF, `signoff run --only drc,lvs,pex,lef,abutment,original` reported no error for slat_fa_mirror_x1 (area 27.418 um2). The same probe on commit 8d2f932 met placements 1 and 2 in the other order, with the same counts, and the same result. With the loop's count of 1,000,000,000 the first unroutable placement stops it. So the mirror adder's layout is found at its 17-site bound once the routing queries may run to about 1,200,000,000, which the width run above allows outside CI.

Outside the loop, probes of commit 8d2f932 routed the same column orders with other seeds and flips: placement 2 above was unsat at 859,514,617 with seed 2 and undecided within 1,000,000,000 with seed 3, and the order MN13/MP13, MN2~/MP2~, MN1~/MP1~, MN3/MP3, MN4~/MP4~, MN5/MP5, MN7~/MP7~, MN8/MP8, MN9~/MP9~, MN6~/MP6~, MN10/MP10, MN11/MP11, MN12/MP12, MN14~/MP14~, with the same three measures, routed at 496,689,501 (175.6 s).

### Ordering search against the earlier probes

The issue's probes took 580 s (GDI adder at 14 sites) and 744 s (mirror adder at 17 sites) to prove the least span OPTIMAL. The ordering search needs no proof: a probe of the ordering model of commit dd0ca2c (passing, then span) reached passing 4, span 17 on the GDI adder after 8,223 conflicts (5.1 s) and passing 6, span 56 on the mirror adder after 13,966 conflicts (47.5 s). With ties third, probes of commit 8d2f932 left the mirror adder at passing 6, span 57, ties 16 after 5,000 and 10,000 conflicts, the placement that the loop of commit 7c47324 could not decide, and 20,000 conflicts reached passing 6, span 56, ties 10. In the runs of commit 213e3a8 above, the search took 12.4 to 20.0 s on the GDI adder and 119 to 138 s on the mirror adder.

### Earlier runs

These are runs of `python -m slat.leaf` with the router of commit 4a0616a, before ordering and windows:

- slat_fa_gdi_x1: 64 placements at 14 sites, each shown unroutable by z3 in 3.4 to 10.5 s of solver time and 3.7 to 4.6 s of model build, so the loop reached its count.
- slat_fa_mirror_x1: placements 1 to 4 at 17 sites shown unroutable in 12.7, 11.5, 159.9 and 190.2 s of solver time, and the run was stopped during placement 5, after about 20 minutes on it without an answer, far short of the count.

With the generator of commit 1aeca8f both loops had already reached their count of 64 placements, each unroutable. The smaller cells route with the router of commit 4a0616a: the inverter and the tie their first placement at the least width, buf2 and fingers at 4 sites, nand3, stack3 and unequal at 5 sites (where the cost descent of commit 8dfca93 stopped undecided), and the fanout case at 4 sites, where its first placement was unroutable and its second routed with a Metal2 hop beside its three pins; under the ordering search its first placement routes. Under the whole-track rule of commit 8dfca93 the fanout case needed 5 sites. Net-by-net improvement leaves some of them with Via1 hops that a whole-cell descent would have removed: buf2 ends at 2 Via1 where commit 8dfca93 routed it on Metal1 alone.

## Tap

`slat_tap` is drawn from the rule table without solvers. Its ptap lies above the VSS rail, with its pSD kept half of pSD.b from the cell edge so that a mirrored tap below merges or stays clear, and pSD.j from NMOS gates of the row below. Its ntap lies in a hole of the pSD, pSD.d1 from it and from the pSD that the flipped row above brings 0.31 um past the VDD edge, and NW.e inside the NWell. The pSD strips beside the hole keep pSD.a, which makes the tap three sites wide.

## Fillers

`slat_fill1` and `slat_fill2` are drawn without solvers as well, one and two sites wide. Each carries the rails and the template's NWell and pSD over its whole width, and nothing else, so a filler between two cells or beside the tap keeps the row's wells continuous. A row cell's P+ Activ lies 0.23 to 0.27 um inside its side, short of NW.c (0.31 um), so the NWell of a filler beside it supplies the rest (design review D2). The LEF class is CORE SPACER.

The generator tells the device-free cells apart by name. A netlist without devices is the tap when it is named as `taps.cell` of the template, and a filler of N sites when it is named `slat_fill<N>`, with N a whole number from 1 and no leading zero. Any other name, a filler name without N, and a `.SUBCKT` name that differs from the file's are errors that name the file. `tests/test_fill.py` checks the shapes, the LEF, these errors, and NW.c beside the inverter in a row built with klayout.db.
