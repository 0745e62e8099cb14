# Schematic benches of the first cells

Each cell with devices was simulated from its schematic at both corners before its layout was drawn. The inverter and tie figures below are from a repeat of those runs on the committed netlists, with `signoff sim signoff/slat.toml BENCH --schematic --corner CORNER` at commit 4ccc69d. The two full adders were run with the same command on the working tree after commit c1c1f63, before their netlists and benches were committed.

| Bench | Corner | Figures | Errors |
|---|---|---|---|
| slat_inv_x1_transitions | typ_1p20V_25C | Y at the end of A = 0, 1, 0: 1.2 V, 5.4e-8 V, 1.2 V | 0 |
| slat_inv_x1_transitions | slow_1p08V_125C | Y at the end of A = 0, 1, 0: 1.08 V, 6.4e-7 V, 1.08 V | 0 |
| slat_tie_levels | typ_1p20V_25C | HI 1.1973 V, LO 1.53 mV with 1 uA drawn from each | 0 |
| slat_tie_levels | slow_1p08V_125C | HI 1.0762 V, LO 2.31 mV with 1 uA drawn from each | 0 |
| slat_fa_mirror_x1_transitions | typ_1p20V_25C | Least high level 1.2 V on S and CO, greatest low level 0.42 uV on S and 0.22 uV on CO | 0 |
| slat_fa_mirror_x1_transitions | slow_1p08V_125C | Least high level 1.08 V on S and CO, greatest low level 1.73 uV on S and 1.13 uV on CO | 0 |
| slat_fa_gdi_x1_transitions | typ_1p20V_25C | Least high level 1.1962 V on S and 1.1963 V on CO, greatest low level 3.30 mV on S and 3.36 mV on CO, swing_out 0.9941, swing_gdi 0.3222 | 0 |
| slat_fa_gdi_x1_transitions | slow_1p08V_125C | Least high level 1.0743 V on S and CO, greatest low level 5.64 mV on S and 5.91 mV on CO, swing_out 0.9893, swing_gdi 0.2758 | 0 |

The multiplexer slat_mux2_gdi_x1 joined later. Its bench and those of the inverter and both adders are now written by `python -m slat.bench`, which also measures the worst delay, and these figures are from `signoff sim signoff/slat.toml BENCH --schematic --corner CORNER` at commit 5c93aee.

| Bench | Corner | Worst delay | swing_out | swing_gdi | Errors |
|---|---|---|---|---|---|
| slat_inv_x1_transitions | typ_1p20V_25C | 33.9 ps | 1.000 | | 0 |
| slat_inv_x1_transitions | slow_1p08V_125C | 53.9 ps | 1.000 | | 0 |
| slat_fa_mirror_x1_transitions | typ_1p20V_25C | 238.5 ps | 1.000 | | 0 |
| slat_fa_mirror_x1_transitions | slow_1p08V_125C | 378.7 ps | 1.000 | | 0 |
| slat_fa_gdi_x1_transitions | typ_1p20V_25C | 1016.2 ps | 0.994 | 0.322 | 0 |
| slat_fa_gdi_x1_transitions | slow_1p08V_125C | 1945.9 ps | 0.989 | 0.274 | 0 |
| slat_mux2_gdi_x1_transitions | typ_1p20V_25C | 397.3 ps | 1.000 | 0.338 | 0 |
| slat_mux2_gdi_x1_transitions | slow_1p08V_125C | 753.9 ps | 1.000 | 0.314 | 0 |

The multiplexer's bench takes 5 ns a vector, as the GDI adder's does, and its GDI node m stays 0.37 to 0.40 V short of a rail at the two corners.

The inverter bench drives every transition of its one input (0 to 1 and 1 to 0) with 50 ps ramps into 5 fF. An output counts as an error when it ends a vector more than 10% of VDD from its rail. The tap has no devices and no bench.

The adder benches drive all 56 ordered transitions between the 8 input vectors, as one Eulerian circuit of 57 vectors, with 50 ps ramps and 5 fF on S and CO. In the adder benches each input is driven from its ideal source through two slat_inv_x1 in series, so the adder sees a real driver. The levels are read in a 50 ps window that ends about 50 ps before the next input edge.

The mirror adder settles within 2 ns a vector at both corners. The GDI adder needs longer, and its bench takes 5 ns a vector. At 2 ns the slow corner got six vectors wrong, because s_n and co_n, which take a low level through a PMOS or a high level through an NMOS, had only reached 0.49 to 0.59 V. At 5 ns its slowest output at the slow corner comes within 10% of its rail 2.6 ns into a vector.

We state the swing of the GDI adder as a fraction of VDD, the least over all vectors. swing_out is taken on S and CO and meets its floor of 0.95 at both corners. swing_gdi is taken on the GDI nodes x, s_n and co_n. The worst of them still sit 0.37 to 0.41 V short of a rail at the end of a vector, so swing_gdi misses its stretch goal of 0.8, which gates nothing.

The inverter and tie benches also run on the extracted netlists in `signoff run`, where the spec rows hold them to 0 errors. The adder benches will run there once the adders have layouts.
