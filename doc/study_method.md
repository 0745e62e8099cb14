# Measurement method for the study and characterisation

The study follows the method of the GDI full-adder survey (Evaluation of Temperature, Disturbance and Noise Effect in Full Adders Based on GDI Method, section 3) on extracted netlists. Two rules come from a second review of the plan, and both apply before any figure of the study or any Liberty table is taken. Neither part is built yet, and both rules stand in `signoff/pending` until they are.

## Input drivers

A GDI cell takes charge through its inputs. In slat_mux2_gdi_x1, with S = 0, a rising A0 charges the internal node and the first inverter's gate from the A0 source, and with A0 = 1 and A1 = 0 an edge on S passes current from A0 to A1. An ideal source pays for this, while a bench that counts only the supply current misses it, so GDI power, PDP and energy come out too low and GDI delays too short. The kit's cells charge their internal nodes from VDD, so the comparison would favour GDI.

Every input of every cell, of both libraries, is therefore driven through identical inverters (slat_inv_x1), and the supply current of those inverters is counted with the cell's. Characterisation holds a static source or drain input of a GDI cell through slat_inv_x1 in the same way, and its energy tables include that inverter's current less the energy of the same inverter driving a plain capacitor of the input's capacitance.

## Kit full adder

The full adders are the study's main result, so the comparison includes a one-bit full adder built from extracted kit cells. Every study bench runs on it, noise immunity included, and the tables list it beside slat_fa_mirror_x1 and slat_fa_gdi_x1 with columns for area, worst delay, power, PDP, energy per addition and noise immunity.
