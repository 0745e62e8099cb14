slat_mux2_gdi_x1 S to Y, A0 and A1 held at 1 and 0 through slat_inv_x1, at typ_1p20V_25C, input slew 50 ps, load 5 fF

.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.temp 25
.include "$REPOSITORY/build/extracted/slat_mux2_gdi_x1.spice"
.include "$REPOSITORY/build/extracted/slat_inv_x1.spice"

* SUPPLIES
Vvdd vdd 0 1.2
Vvss vss 0 0
Vdriver vdd_driver 0 1.2

* HELD INPUTS
Va0_n a0_n 0 0
Xdriver_a0 a0_n a0 vdd_driver vss slat_inv_x1
Va1_n a1_n 0 1.2
Xdriver_a1 a1_n a1 vdd_driver vss slat_inv_x1

* SWITCHING INPUT
* 50 ps from 20% to 80% is a ramp of 83.333 ps from 0 to 1.2 V. S rises centred at 0.5 ns and falls
* centred at 2.5 ns; each edge is read from 0.3 ns before its centre to 1.7 ns after.
Vs s 0 pwl(0 0 458.333p 0 541.667p 1.2 2458.333p 1.2 2541.667p 0)

* CELL AND LOAD
* The load returns through its own source, so the charge it takes is measured rather than assumed.
Xmux a0 a1 s y vdd vss slat_mux2_gdi_x1
Cload y load 5f
Vload load 0 0

.option method=gear reltol=1e-4
.tran 0.5p 4.2n 0 1p
.end
