# Block platform and pin access

## Platform

`python -m slat.platform` copies the kit's ihp-sg13g2 platform from OpenROAD-flow-scripts into `build/platform/`, and the Makefile runs it as part of `make`. The technology LEF, RC tables, FastRoute settings and KLayout files are the kit's. The kit's cells are left out, and the site LEF and our cell LEFs and GDS take their place. Four files are written from `tech/template.yaml`:

| File | Content |
|---|---|
| `config.mk` | `PLACE_SITE = SlatSite`, our LEF and GDS, `slat_tie` for constants, the kit's core margin |
| `make_tracks.tcl` | Metal1, Metal2 and Metal3 at x = 0.24 + 0.48 k and y = 0.42 k; Metal4 and up as the kit has them |
| `pdn.tcl` | the kit's grid, with Metal1 followpins 0.30 um wide, as the rails are (design review R6) |
| `tapcell.tcl` | `slat_tap` with a distance of 15.36 um, half of the 64-site tap pitch, and `slat_tap` as the end cap of every row |

Metal3 runs on the Metal1 tracks, so a stacked Via2 on a pin's Metal2 crossing lands on a Metal3 track in every row. `initialize_floorplan` puts the core on whole sites and rows from the die corner, where the tracks start, so every row keeps the template's tracks.

tests/test_platform.py builds the platform, lets OpenROAD read it and build a floorplan of about 100 um square with tracks, taps and the power grid, and compares what OpenROAD made with the template: the site's name, size and symmetry, every row's site and its origin on the track lattice, the Metal1 to Metal3 track grids, the width of every followpin, the longest run of sites without a tap in every row (at most 64), and a tap at both ends of every row. Its other cases show that the kit's own `pdn.tcl` (followpins 0.44 um) and `make_tracks.tcl` fail that comparison, and with taps put at sites 10 and 80 of every row in place of tapcell's the counted runs without a tap equal a hand calculation (67 sites, or the row's sites less 83 where that is more).

## Pin-access run

`make pin-access` runs block/pin_access.tcl in OpenROAD on the platform. Every row cell of the platform, and the cells given on the command line, is placed in two abutting rows: row 0 holds each cell in N and then in FN, and the flipped row 1 holds each cell in FS and then in S. A tap caps both ends of each row, as in the block. Each signal pin is wired to an IO pin of its own, which `place_pins` puts on the die edge on Metal2 and Metal3. Global routing and the detailed router then route on Metal2 to Metal5 with one thread. The run passes only when the detailed router's DRC report lists no violation, its pin-access report counts every signal pin and finds an access point for each, and `design_is_routed -verbose` names no unrouted net.

The GDI adder is not in the library yet, so the run takes its forced order at 17 sites (tests/cases/leaf/gdi_order17.yaml), built by the Makefile into `build/cases/gdi_order17/`. Every new row cell joins the run when its LEF is built, since the platform lists every built cell.

Each signal pin carries a Metal2 pad, 0.20 by 0.72 um, on a Via1 at its crossing: the stretch that the router reserves, drawn (doc/generator.md, Pin access). With Metal1 pins alone the run failed when the mirror adder joined it. OpenROAD found no access pattern for the mirror adder in any orientation (DRT-0087, then DRT-0085), because its pin B's only crossing that OpenROAD would take lay beside CO's (design review A1).

Result of `make pin-access` at commit 5c93aee, when slat_mux2_gdi_x1 joined the run:

| Cell | Sites | Signal pins | Orientations |
|---|---|---|---|
| slat_inv_x1 | 3 | 2 | N, FN, FS, S |
| slat_tie | 4 | 2 | N, FN, FS, S |
| slat_tap | 3 | 0 | N, FN, FS, S, and the row ends |
| slat_mux2_gdi_x1 | 7 | 4 | N, FN, FS, S |
| slat_fa_mirror_x1 | 17 | 5 | N, FN, FS, S |
| slat_fa_gdi_x1 (forced order) | 17 | 5 | N, FN, FS, S |

| Figure | Value |
|---|---|
| signal pins, and pins counted by the detailed router | 72 and 72 |
| pins without an access point | 0 |
| unrouted nets | 0 |
| detailed-routing violations | 0 |
| wall time | 27 s |
| wire | 837 um (Metal2 306, Metal3 444, Metal4 54, Metal5 32), 71 Via2, 20 Via3 and 6 Via4, no Via1 |

The run of the commit that added the pads, before the multiplexer, had 56 signal pins, 0 violations and 25 s of wall time, with 604 access points generated, 196 valid via access points and 144 valid planar ones.

The detailed router laid no Via1 of its own, so it reached every pin on its Metal2 pad. In the run that added the pads it did so through a Via2 each.

The first Via2 that OpenROAD lands on a pad is Via2_YX, whose Metal2 is 0.21 um wide, 5 nm wider than the pad on either side. Since commit 80f80d8 the generator keeps other nets' in-cell Metal2 M2.b from that via's Metal2, not from the pad (design review A2). `make pin-access` on the cells rebuilt with that rule, at commit b1f2c65, passed with the same 72 signal pins and counts as the table above, 0 pins without an access point, 0 unrouted nets, 0 detailed-routing violations and 39 s of wall time.

The run of commit b083ddb, before the mirror adder and the pads, reached the 36 signal pins of the inverter, the tie and the GDI adder's forced order on Metal1, with 208 valid access points, all via access points, 0 violations and 62 s of wall time.

The run does not cover every rule. The detailed router skips the kit's LEF58_ENCLOSURE rules for Cont, Via1 to Via4 and the top vias (warning DRT-0349), and the run writes no GDS. The kit's DRC and LVS of a routed design are the `routed` check of `signoff`, which comes with the block.

Two probes outside the project went further. Each wrote the routed database as DEF, merged it in KLayout with the cells' GDS (the LEF/DEF reader with the platform's `sg13g2.map`), and ran the kit's `run_drc.py` without density rules on the result:

- on the run of commit 6505f9c, whose rows had no end caps, the kit's deck found 4 NW.c errors, one at each row end. P+ Activ lies 0.27 um inside the inverter's side and 0.23 um inside the GDI adder's, and the NWell ends at the cell side, against an enclosure of 0.31 um. Inside a row the neighbour's NWell continues, and `signoff` checks each cell between taps, so only a row end shows it (design review D2);
- on the run of commit b083ddb, with a tap at both ends of each row, the deck found no error.

tests/test_pin_access.py checks the reading of the run's reports, and runs a case that must fail: tests/cases/pin_access/blocked_crossing.lef has another net's Metal2 0.255 um either side of its pin's only Metal2 crossing. OpenROAD finds no access point for that pin in any of the four orientations, and the run stops naming the four pins.
