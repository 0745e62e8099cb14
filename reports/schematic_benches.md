# Schematic benches of the first cells

Each cell with devices was simulated from its schematic at both corners before its layout was drawn. The figures below are from a repeat of those runs on the committed netlists, with `signoff sim signoff/slat.toml BENCH --schematic --corner CORNER` at commit 4ccc69d.

| Bench | Corner | Figures | Errors |
|---|---|---|---|
| slat_inv_x1_transitions | typ_1p20V_25C | Y at the end of A = 0, 1, 0: 1.2 V, 5.4e-8 V, 1.2 V | 0 |
| slat_inv_x1_transitions | slow_1p08V_125C | Y at the end of A = 0, 1, 0: 1.08 V, 6.4e-7 V, 1.08 V | 0 |
| slat_tie_levels | typ_1p20V_25C | HI 1.1973 V, LO 1.53 mV with 1 uA drawn from each | 0 |
| slat_tie_levels | slow_1p08V_125C | HI 1.0762 V, LO 2.31 mV with 1 uA drawn from each | 0 |

The inverter bench drives every transition of its one input (0 to 1 and 1 to 0) with 50 ps ramps into 5 fF. An output counts as an error when it ends a vector more than 10% of VDD from its rail. The tap has no devices and no bench. The same benches run on the extracted netlists in `signoff run`, where the spec rows hold them to 0 errors.
