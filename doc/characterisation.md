# Characterisation

`python -m slat.characterise typ_1p20V_25C slow_1p08V_125C --cells ...` characterises each cell on the netlist that `signoff extract` writes to build/extracted/NAME.spice, with the kit's MOS models (`mos_tt` at 1.20 V and 25 C, `mos_ss` at 1.08 V and 125 C). It writes build/lib/slat_CORNER.lib, from which `python -m slat.verilog` writes the Verilog models and `python -m slat.datasheet` the datasheets. `make views` copies all three into lib/, verilog/ and doc/datasheets/, and the `rebuilt` check of `signoff run` compares the copies with a fresh build.

## Method

The tables follow the convention that the `arcs` check of `signoff run` simulates again, so that it can judge them.

- The switching input is a straight ramp from 0 to VDD that lasts slew/0.6, and the other inputs are ideal sources. Delays are taken at 50% of VDD and slews from 20% to 80%.
- Tables are 5 x 5. Input slews are 10, 50, 120, 250 and 500 ps, from a fast internal net to a long block wire. Loads are 0.5, 2, 5, 12 and 30 fF, from one x1 input to about ten with their wiring. max_capacitance is the last load. The block and the macro are not built yet, so these ranges are not yet checked against the nets they drive (pending row slat-miss:characterise:ranges).
- Every output carries the same load, as in the `arcs` check.
- Every input and state of the other inputs (the side state) is one deck. Where the input moves an output, the deck gives a timing group with that side state as its `when`, and the cell also gets one timing group per input without `when`, whose entries are the greatest of its side states. The datasheets mark that group as side state "any".
- Each deck is one ngspice process with `set num_threads=1`, in a run folder of its own under build/characterise/. It sweeps its 25 points in a `foreach` loop of the control section, with `alterparam` and `reset`. At each point it runs one transient for the rising input and one for the falling input, each from the DC operating point with the input at its first level, so that every edge starts from a settled state. Each edge's figures are taken over a window of 3 ns, or 6 ns for the GDI cells, from 0.5 ns before the ramp's centre. The decks run in a thread pool as wide as the machine.
- Internal energy is the charge that the VDD source delivers over the edge's window, less the current still flowing at the window's end, times the window, times VDD, less C_load x VDD^2 for each output that rises. In slat_mux2_gdi_x1 that current is not leakage after an edge into a weak state (A0 fall, A1 rise, and S either way with !A0 & A1). The first restoring inverter conducts while m creeps towards its rail for microseconds, and neither the internal energy nor the leakage of the settled state holds that charge, so a power analysis from the Liberty files reads the multiplexer's power low. Where two outputs switch together (the full adder's S and CO), each gets half. Input energy is written where the input moves no output (the multiplexer's unselected inputs).
- Pin capacitance is the charge that the input's source delivers, over VDD, at 50 ps and the lightest load. The cell's value is the greatest over its side states. Leakage is the DC power from VDD in each input state, and cell_leakage_power is their mean.
- A measure that fails, a missing point or value, a value that is not finite, or an output that ends its window more than 2% of VDD from its rail stops the run with the cell, deck and point. No entry is ever interpolated or filled in.
- Each Liberty file is checked as soon as it is written (`slat.liberty.conventions`). A missing default (`default_max_capacitance`, `default_max_transition`, `default_fanout_load`, `default_max_fanout`), an output without `max_capacitance` or with one past the last load index of its tables, a cell that drives nothing without `dont_use`, a cell without `cell_footprint` and a `when` on an arc or power group of a one-input cell each fail the run. An output without tables, such as the tie's, is judged by the last load index of the library's delay template.

Each cell's results are kept in build/characterise/CORNER/NAME.json with a digest of its extracted netlist (and of slat_inv_x1's, where it is used), the characteriser and its templates. The Makefile gives each extracted netlist a digest file that changes only with the netlist's content, so a rebuilt leaf that extracts the same characterises nothing, and a changed cell characterises that cell alone (design review R8).

## Held side inputs

An input of a GDI cell that reaches a source or drain charges the cell's inner node itself, and an ideal source does that for free (design review C1). The Liberty tables keep the convention above, so that sign-off can judge them. Beside them, every arc with such a side input is simulated once more with those side inputs driven through slat_inv_x1, and that inverter's supply current is counted. The pairs are taken at 50 ps and 5 fF, and go into the datasheet and a comment at the head of each Liberty file.

For slat_mux2_gdi_x1 the pairs of the run with the inputs of commit 8b81c04 differ most for S with A0 = 1 and A1 = 0. When S falls, Y rises 102.1 ps after it with ideal side inputs and 130.5 ps after it with held ones at the typical corner (151.8 and 199.5 ps at the slow corner), and the energy goes from 3.81 to 14.08 fJ. The inverter that holds A0 then charges m through the PMOS of the pair, and that charge was free in the table. For S with A0 = 0 and A1 = 1 the held delay is at most 2.0 ps longer and the energy up to 2.64 fJ higher. For the data inputs the pairs agree within 0.6 ps and 0.65 fJ. The GDI adder's pairs come with its layout.

The tap has no signal pin, so benches/slat_tap_rails.sp stands in for its logic and arcs, with the reason in signoff/slat.toml. Its extracted netlist holds only the capacitance between the rails (0.159 fF), so the bench can find a resistive path between them and nothing about the well ties, which drc and lvs judge. The fillers have no devices and no signal pin, so benches/slat_fill1_rails.sp and benches/slat_fill2_rails.sp stand in for theirs in the same way, and their Liberty cells hold the area, the two pg_pins and the measured leakage. The tie cell has no input, so it gets leakage and no arcs.

## Results

A run with the inputs of commit 8b81c04 made 76 ngspice runs in 337 CPU seconds (45 s wall on 8 workers) at both corners, against the architecture's budget of 25 CPU minutes for the whole library. CI prints this line on every run, in its build step.

| Cell | Delay, typ (ps) | Delay, slow (ps) | Input capacitance, typ (fF) | Leakage, typ (pW) |
|---|---|---|---|---|
| slat_inv_x1 | 42.2 to 45.9 | 55.9 to 61.1 | 3.35 | 37 to 53 |
| slat_fa_mirror_x1 | 108.8 to 239.7 | 165.6 to 373.1 | 9.48 to 12.85 | 248 to 427 |
| slat_mux2_gdi_x1 | 91.5 to 423.4 | 134.9 to 789.8 | 3.78 to 6.67 | 90 to 2926 |

Delays are the timing groups' cell_rise and cell_fall at 50 ps and 5 fF, from the datasheets. The multiplexer's slow arcs pass a weak level through its GDI pair (A0 low through the PMOS, A1 high through the NMOS), and its greatest leakage is in states where m stands a threshold from its rail and the first restoring inverter conducts.

## Datasheets

`python -m slat.datasheet` writes a page for each cell into build/datasheets/, and beside it two delay plots of each arc over every side state, NAME_INPUT_OUTPUT_load.svg and NAME_INPUT_OUTPUT_slew.svg. The plots are drawn by matplotlib from the Liberty tables, against load at input slews of 10, 50 and 500 ps and against input slew at loads of 0.5, 5 and 30 fF, for both edges at both corners.

- Each page gives the energy per output transition at 50 ps and 5 fF from the internal_power tables, the energy of each input transition that moves no output at 50 ps (the multiplexer's unselected inputs), each output's max_capacitance, the files' default_max_transition and default_max_fanout, and each file's operating conditions with the model section it was simulated with.
- It names the last commit that changed the characterisation's inputs, which the Makefile passes as `--inputs`: the cell netlists, placement files and width records, the technology files, the leaf generator and the characteriser. Where these have uncommitted changes, the page says so and names them. The name needs the clone's history, so a shallow clone, a tree outside git or a missing git stops the run.
- The plots use matplotlib's own DejaVu Sans, keep their text as text and have fixed ids and no date, so that a rebuild writes the same bytes and the `rebuilt` check compares them as it does the pages.
- A page that links a file which is not beside it stops the run, and an output without max_capacitance or an arc without its tables stops it too.

## Tests

- tests/test_characterise_point.py simulates one point again from decks written apart from the characteriser and its templates (tests/cases/characterise/), read from a raw file with numpy: the inverter's delay, slew, input capacitance and energy of both edges at 50 ps and 5 fF, and the multiplexer's held delay and energy for S with A0 = 1 and A1 = 0. They agree within 1% for delays, 2% for slews and 5% for charge and energy, and one Liberty entry is read back in its units.
- tests/test_settled_arcs.py simulates every arc of the inverter, the mirror adder and the multiplexer at both corners from decks of its own, each edge from the operating point with the input at its first level, and compares each cell_rise, cell_fall and transition entry at 50 ps and 5 fF within 5% or 2 ps, each group without `when` against the slowest side state.
- tests/test_characterise.py covers a deck whose delay measure fails (an inverter whose gates sit on VSS), a garbled and a missing netlist, a cell with no function, each way the parser refuses a log, the 2% settling bound on both sides, the greatest of two unequal side states in both orders, and the reuse of results until a netlist changes.
- tests/test_datasheet.py reads one plotted point, one output energy and one input energy back and compares each with its Liberty entry. It covers a page whose plot is not written, a copy of the pages with one plot removed, a Liberty file that is missing, garbled or lacks a table, an output without max_capacitance, operating conditions of another corner, a plot font from the system, and the commit of the inputs in a small repository, clean, with a changed input, shallow and outside git.
- `signoff run` judges the tables in its `liberty`, `logic` and `arcs` checks, and the committed views in `rebuilt`. The planted fault mux2_inputs_swapped, a patch to the multiplexer's netlist that swaps its data inputs, must fail `logic`.
