# Leaf generator

`python -m slat.leaf NAME` turns `cells/NAME.cdl` into a GDS, a LEF and a proof record. Every length it draws comes from `tech/template.yaml` or `tech/rules.yaml`, and the generator holds no rule value of its own.

## Placement

CP-SAT puts every device in a slot and chooses its flip. An NMOS and a PMOS may share a slot only when they have the same gate net, and then they share one vertical poly. Every gate carries a contact pad on track 4, so neighbouring gates are at least 0.48 um apart (pad plus Gat.b). The pitch grows with the diffusion between two gates:

| Diffusion between the gates | Pitch | From |
|---|---|---|
| shared, no contact | 0.48 um | pad 0.30 um + Gat.b |
| shared, contacted | 0.51 um | Cnt.f + Cnt.a + Cnt.f + gate length |
| broken | 1.02 um | two contacted ends (0.405 um each) + Act.b |

A shared diffusion needs a contact when its net is a port or reaches more than the two devices that meet there. An end device keeps 0.51 um from its gate to the cell edge, which leaves half of Act.b to the neighbour. The objective is the cell width in whole sites. Gates are packed from the left edge at these pitches, and any width left over stays at the right, where the router can use it.

Where two devices of unequal width share a diffusion, its contacts are placed on the tracks that the narrower one covers, and the wider one keeps Act.c of diffusion past its gate.

## Routing

z3 routes on Metal1 over a coarse grid. The columns are the gates, the diffusion contacts and the Metal2 tracks of the template that fall clear of both, and the rows are Metal1 tracks 1 to 7. Each grid point, each wire between neighbouring points and each drop to a rail is a rectangle computed from the rule table. Two rectangles that come closer than M1.b may both be used only when they are one net and the wire along the track between them is drawn, so the gap is filled. Two vertical wires side by side can never be filled, so they never run together. Rectangles that touch must be on one net.

Every signal pin gets exactly one Via1 landing (0.29 by 0.21 um, from V1.a, V1.c and V1.c1) centred on a Metal2 track crossing of tracks 2 to 6, and no two pins share a Metal2 track. Since the cell draws no Metal2, each pin's Metal2 track is free over the whole cell height. A net whose contacts alone are smaller than M1.d must reach that area, counted exactly on the union of its rectangles. Tracks 1 and 7 carry 0.18 um wires, so that they keep M1.b from the 0.30 um rails.

The cost is the total length of Metal1 wire. It is minimised by a bisection of bounded queries, each answered sat or unsat, so the last unsat proves that no cheaper routing of that placement exists. In-cell Via1 and Metal2 are not in the model yet, and this is listed in `signoff/pending`.

## Width loop

The least width of any placement is found first, and the width one site narrower is shown INFEASIBLE. At each width, a placement that z3 cannot route is cut from the CP-SAT model and the next placement is tried. The width grows only when CP-SAT answers INFEASIBLE with every cut in place. Any other answer, or a query that runs out of its count, stops the generator with an error.

| Limit | Value |
|---|---|
| CP-SAT conflicts per query | 200,000, one worker, seed 1 |
| z3 resource count per query | 20,000,000, seed 1, a z3 context per placement |
| placements tried at one width | 64 |
| widths tried past the least | 4 |

## Proof record

`reports/leaves/NAME.csv` has one row per solver call, with the step, the width in sites, the placement number, the bound asked for, the answer, the conflict or resource count, the seed, the solver version and a sentence that says what the row proves. A rebuild must reproduce it exactly, and `tests/test_leaf.py` checks that.

| Cell | Sites | Area | Placements tried | Metal1 cost |
|---|---|---|---|---|
| slat_inv_x1 | 3 | 4.8384 um2 | 1 | 1065 |
| slat_tie | 4 | 6.4512 um2 | 1 | 942 |
| slat_tap | 3 | 4.8384 um2 | drawn from the rule table | none |

These figures are the last rows of the committed proof records, which `python -m slat.leaf NAME` wrote and `tests/test_leaf.py` reproduces on every CI run.

## Tap

`slat_tap` is drawn from the rule table without solvers. Its ptap lies above the VSS rail, with its pSD kept half of pSD.b from the cell edge so that a mirrored tap below merges or stays clear, and pSD.j from NMOS gates of the row below. Its ntap lies in a hole of the pSD, pSD.d1 from it and from the pSD that the flipped row above brings 0.31 um past the VDD edge, and NW.e inside the NWell. The pSD strips beside the hole keep pSD.a, which makes the tap three sites wide.
