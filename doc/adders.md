# Full adders after extraction

Both adders are measured by their transition benches, which `python -m slat.bench` writes from the cell's netlist and a small table of its functions. A bench drives every input from an ideal 50 ps ramp through two slat_inv_x1 in series (design review C1), loads each output with 5 fF and runs all 56 ordered transitions between the 8 input vectors as one Eulerian circuit of 57 vectors. Each output is read in a 50 ps window that ends 50 ps before the next vector, and an output more than 10% of VDD from its rail there is an error.

The worst delay is taken over every transition, changing input and changing output. A delay runs from the changing input's VDD/2 crossing at the cell's pin, after its drivers, to the output's first VDD/2 crossing in its new direction. Where several inputs change together, the delay is taken from the earliest of them. The swing is the least high level less the greatest low level over the windows, as a fraction of VDD, on S and CO (swing_out) and on the GDI nodes x, s_n and co_n (swing_gdi).

## Results

A transition is written as the vectors {A, B, CI} before and after it, with the input and output of its worst delay.

| Cell | Devices | Sites | Area (um2) | Netlist | Corner | Errors | Worst delay (ps) | At | swing_out | swing_gdi |
|---|---|---|---|---|---|---|---|---|---|---|
| slat_fa_mirror_x1 | 28 | 17 | 27.4176 | extracted | typ_1p20V_25C | 0 | 240.6 | 110 to 100, B to S | 1.000 | |
| slat_fa_mirror_x1 | 28 | 17 | 27.4176 | extracted | slow_1p08V_125C | 0 | 386.1 | 110 to 100, B to S | 1.000 | |
| slat_fa_gdi_x1 | 16 | | | schematic | typ_1p20V_25C | 0 | 1016.2 | 101 to 001, A to CO | 0.994 | 0.322 |
| slat_fa_gdi_x1 | 16 | | | schematic | slow_1p08V_125C | 0 | 1945.9 | 101 to 001, A to CO | 0.989 | 0.274 |

The mirror adder's rows come from `signoff run signoff/slat.toml --only spec` at commit 5c93aee, on the netlist that signoff extracts from the layout, and its area from the result row of reports/leaves/slat_fa_mirror_x1.csv. The GDI adder is not in the library, because its width run has not refuted 14 and 15 sites (doc/generator.md), so it has no layout to extract. Its rows come from `signoff sim signoff/slat.toml slat_fa_gdi_x1_transitions --schematic --corner CORNER` at commit 5c93aee. The mirror adder's schematic gives 238.5 ps and 378.7 ps at the same transition, so extraction adds 1% and 2%.

The GDI adder's worst delay is four to five times the mirror adder's. In its worst transition A falls alone, and by the netlist CO' can only follow once x has fallen through the PMOS of the XOR pair and xb has risen, after which the NMOS of the carry multiplexer lifts CO' from A'. Both pass devices pass their weak level. The GDI nodes stay 0.37 to 0.41 V short of a rail, so swing_gdi misses its stretch goal of 0.8, which gates nothing, while the restoring inverters bring S and CO within 7 mV of the rails.

## Second calculation

tests/test_bench.py runs the GDI adder's bench from its schematic at the typical corner twice, once for the measures and once for a raw file, since ngspice in batch mode measures nothing when it writes a raw file. From the raw waveforms, numpy finds the input vector of every window from the ideal sources and the adder's truth table gives each node's level. The test takes swing_out, swing_gdi and the worst delay from those alone (slat/waveform.py) and requires the bench's measures to agree within 0.001 of VDD and 1 ps. It also requires that the bench measures as many delays as numpy finds (108) and that the named worst one matches. A swapped node (s_n for S) or a factor of two fails the swing test, and a delay triggered on the wrong edge of an input meets a crossing at least a vector away.

The same run checks the delay's definition. In every transition each changing output of the GDI adder crosses VDD/2 exactly once within its vector, so its first crossing is its last. S glitches across VDD/2 and back in 8 of the transitions where it keeps its level, each one with two inputs changing, which the study's power figures will include. The mirror adder's glitches are not measured.
