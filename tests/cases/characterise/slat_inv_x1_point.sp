slat_inv_x1 at typ_1p20V_25C, input slew 50 ps, load 5 fF

.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.temp 25
.include "$REPOSITORY/build/extracted/slat_inv_x1.spice"

* SUPPLIES
Vvdd vdd 0 1.2
Vvss vss 0 0

* INPUT
* 50 ps from 20% to 80% is a ramp of 83.333 ps from 0 to 1.2 V. A rises centred at 0.4 ns and falls
* centred at 1.6 ns; each edge is read from 0.2 ns before its centre to 1 ns after.
Va a 0 pwl(0 0 358.333p 0 441.667p 1.2 1558.333p 1.2 1641.667p 0)

* CELL AND LOAD
* The load returns through its own source, so the charge it takes is measured rather than assumed.
Xinverter a y vdd vss slat_inv_x1
Cload y load 5f
Vload load 0 0

.option method=gear reltol=1e-4
.tran 0.5p 2.8n 0 1p
.end
