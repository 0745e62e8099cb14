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

z3 routes on a coarse grid. The columns are the gates, the diffusion contacts, a middle column in any gap of 0.68 um or more, a strap column midway between two gates that are at least 0.68 um apart, and columns at the Metal1 pitch (0.34 um) in the slack beyond either end of the placement. The rows are Metal1 tracks 1 to 7, and Via1 and Metal2 use tracks 2 to 6 only, since a Via1 landing on track 1 or 7 would come 0.165 um from the rail.

- Every grid point, every wire between neighbouring points, every drop to a rail, each Via1 and each landing is a rectangle computed from the rule table.
- A gate pad's Metal1 takes its end caps (M1.c1) along y and is 0.16 um wide (M1.c is 0), so a strap crossing the gate band needs 0.34 um from the centre of another net's pad (pad half, M1.b, wire half), 0.68 um between two such pads.
- Landings take their end caps along x or along y, on Metal1 (0.29 by 0.21 um) and on Metal2 (0.29 by 0.20 um), and z3 picks the one that fits.
- Two rectangles on one layer that come closer than its space (M1.b, M2.b) may both be used only when they are one net and the wire between their grid points is drawn, so the gap is filled. Two wires side by side in the same direction can never be filled. Two Via1 closer than V1.b are never both used.
- Connectivity is added lazily. Each answer is split into islands, and an island that holds some but not all of its net's contacts, or on a rail's net no drop to the rail, is cut: one of the wires that leave it must be used. An island with no contact is cut only while all of its points keep that net. Every connected routing meets these cuts, so they stay for the later queries of the placement. A contact of a net with other contacts, or of a rail's net, needs a used link of its own.
- A net whose contacts alone are smaller than M1.d must reach that area, counted as a lower bound that never counts an overlap twice. Each Via1 needs a straight run of wire on both metals that by itself gives its island M1.d and M2.d.
- A net stays within 0.96 um of its outermost contact or gate, and the rails' nets within their own contact columns. This restricts the model, and the proof record claims nothing outside it.

The offset of the placement within the cell, from 0 to the slack in 0.005 um steps, is a bit-vector of the model, and every other variable is Boolean, so z3 can bit-blast the model. The pins' Metal2 tracks are fixed in the cell, so a placement and its mirror route alike.

Each signal pin picks one access crossing on a Metal2 track of its own and a pin track (2 to 6). One or two Metal1 wires of the pin's net along that track must hold the whole Via1 landing at the chosen offset. Every in-cell Via1 and Metal2, the pin's own included, keeps V1.b and M2.b from that whole Metal2 track, so the block router can land and escape anywhere on it. `slat.pins` checks the drawn cell for the same things.

The cost is minimised in the order Via1 count, Metal2 length, Metal1 length, with the earlier costs held at their least. Each cost descends from the best routing found: a query asks for one less, every sat answer lowers it, and the one unsat proves that no cheaper routing of that placement exists at any offset. A query is one or more z3 calls, until the answer has no island left or is unsat, and its resource count is the sum over those calls.

Two z3 solvers in one context hold the same model and the same island cuts. The first query, whether the placement routes at all, goes to the finite-domain solver (`SolverFor("QF_FD")`), which bit-blasts onto z3's SAT core; the cost bounds go to the SMT solver, whose pseudo-Boolean theory handles the weighted lengths. In runs tried during this change with one model on both, the three-inverter case of the next section at 7 sites had its first two placements shown unroutable by the finite-domain solver at about 5,000,000 resource units each, where the SMT solver gave no answer within 50,000,000; the first two placements of the mirror adder took 6 and 10 s against 28 and 29 s; but the inverter's cost bounds took 217 s against 8 s. Both solvers take seed 1 (`random_seed`, and `sat.random_seed` for the finite-domain one).

Every junction keeps one contact, the one next to its row's rail: track 1 in the NMOS row and track 7 in the PMOS row. Tracks 2, 3, 5 and 6 are then free for wires along the cell at every junction, where with a contact on every track that fits only tracks 3 and 5 were. A 0.74 um NMOS or a 1.10 um PMOS then has one contact at each end of its channel.

## Width loop

The least width of any placement is found first and the width one site narrower is shown INFEASIBLE. At a width W the loop takes placements from CP-SAT in turn. A placement that z3 shows unroutable is cut from the model, together with the placements that route exactly alike: its mirror image and the swaps of interchangeable devices. The width grows to W + 1 only when CP-SAT answers INFEASIBLE with every cut in place, and the cuts start afresh there. The loop stops with an error, and the build fails, when it has routed its count of placements without a routing.

| Limit | Value |
|---|---|
| CP-SAT conflicts per query | 200,000, one worker, seed 1 |
| z3 resource count per query | 200,000,000, seed 1, a z3 context per placement |
| placements routed in all | 64 |

The generator prints the wall time of every call. The proof record leaves it out, so that a rebuild reproduces the record exactly.

## Proof record

`reports/leaves/NAME.csv` has one row per solver call, with the step, the width in sites, the placement number, the bound asked for, the answer, the conflict or resource count, the seed, the solver version and a sentence that says what the row proves. A routing unsat reads "placement k unroutable" and is never a width proof.

| Cell | Sites | Area | Placements routed | Via1, Metal2, Metal1 cost |
|---|---|---|---|---|
| slat_inv_x1 | 3 | 4.8384 um2 | 1 | 0, 0, 910 |
| slat_tie | 4 | 6.4512 um2 | 1 | 0, 0, 1095 |
| slat_tap | 3 | 4.8384 um2 | drawn from the rule table | none |

These are the last rows of the committed proof records, which `python -m slat.leaf NAME` wrote and `tests/test_leaf.py` reproduces on every CI run.

## Cells the generator can't lay out yet

Neither full adder has a layout. `make adders` runs the generator on both, and it stops undecided on each. These are runs of `python -m slat.leaf` with the generator of commit 1aeca8f:

- slat_fa_gdi_x1: 64 placements at 14 sites, each shown unroutable by z3 in 0.6 to 2.2 s, so the loop reached its count.
- slat_fa_mirror_x1: 64 placements at 17 sites, each shown unroutable by z3 in 1.5 to 55 s, so the loop reached its count. With the generator of commit e5ccba6 the 64th routing query had no answer within 200,000,000.

Smaller cells route. The inverter and the tie route their first placement at the least width, buf2 and fingers under tests/cases/leaf route at 4 sites, and the fanout case routes at 5 sites once both of its placements at 4 are shown unroutable (tests/test_leaf.py). Two netlists tried outside the repository show what the single contacts and the finite-domain solver bought: the first placement of two separate inverters (4 pins) routes at 6 sites as before, and that of three separate inverters (6 pins) at 8 sites, where the generator of commit e5ccba6 left the first three placements at 8 sites undecided at 50,000,000 and routed the first at 9. A strap column beside each outer gate, tried in an earlier version of this change, brought these to 5 and 7 sites, but with it the tie's last Metal1 bound took 371,396,116 resource units (200 s), so it is not in the router.

On the first placement of the GDI adder at 14 sites, what stops the routing is the in-cell wiring itself, not the pins. These runs were tried outside the repository on that placement, with the finite-domain solver:

- With the pins' access crossings and G1 left out, z3 still answered unsat, after 36 rounds of island cuts (204 s).
- Routing only some nets, added one at a time (VDD, VSS, x, xb, a_n, ci_n), stayed routable, but a_n alone took 2,897 rounds of island cuts (316 s): z3 offers one disconnected fragment after another, and each round cuts only that one.
- Eager connectivity, where every used grid point but one per net steps down a bit-vector level to a used neighbour, needed no island cuts and routed the three-inverter case in 1.3 s against 4.7 s, but took 19 to 74 s to show the first three GDI placements at 14 sites unroutable and gave no answer within 200,000,000 for the same placement with every gate pitch widened to 0.68 or 1.02 um (16 and 20 sites).

So the next step for the adders is a connectivity model that decides a placement with long nets in one query, and a placement model that offers straps (R3) and short nets; both misses are listed in `signoff/pending`, and `tests/test_leaf.py` keeps the adders' case as an expected failure.

The fanout case (two inverters on one input) is the one case that needs a hop: at 5 sites its input crosses on Metal2 beside its three pins. The two-inverter buffer, which hopped with the generator of commit e5ccba6, now routes on Metal1 alone.

## Tap

`slat_tap` is drawn from the rule table without solvers. Its ptap lies above the VSS rail, with its pSD kept half of pSD.b from the cell edge so that a mirrored tap below merges or stays clear, and pSD.j from NMOS gates of the row below. Its ntap lies in a hole of the pSD, pSD.d1 from it and from the pSD that the flipped row above brings 0.31 um past the VDD edge, and NW.e inside the NWell. The pSD strips beside the hole keep pSD.a, which makes the tap three sites wide.
