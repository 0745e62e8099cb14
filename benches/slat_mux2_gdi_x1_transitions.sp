slat_mux2_gdi_x1 transitions
* Written by python -m slat.bench from its cell table and templates/bench/transitions.sp.j2; do not edit.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* {A0, A1, S} read as 4A0 + 2A1 + S, 5 ns a vector, straight ramps of 50 ps from 20% to 80%.
* The 57 vectors make an Eulerian circuit of the complete directed graph on the input vectors,
* so every ordered pair of distinct vectors follows once.
* 0 7 6 7 5 6 5 7 4 6 4 5 4 7 3 6 3 5 3 4 3 7 2 6 2 5 2 4 2
* 3 2 7 1 6 1 5 1 4 1 3 1 2 1 7 0 6 0 5 0 4 0 3 0 2 0 1 0
* m takes a low level through the PMOS or a high level through the NMOS, so it is given the
* GDI adder's 5 ns a vector.
.param ramp = '50p/0.6'
Va0 a0_in 0 pwl(0 0
+ 5n 0 {5n+ramp} {vdd}
+ 70n {vdd} {70n+ramp} 0
+ 75n 0 {75n+ramp} {vdd}
+ 80n {vdd} {80n+ramp} 0
+ 85n 0 {85n+ramp} {vdd}
+ 90n {vdd} {90n+ramp} 0
+ 95n 0 {95n+ramp} {vdd}
+ 100n {vdd} {100n+ramp} 0
+ 105n 0 {105n+ramp} {vdd}
+ 110n {vdd} {110n+ramp} 0
+ 115n 0 {115n+ramp} {vdd}
+ 120n {vdd} {120n+ramp} 0
+ 125n 0 {125n+ramp} {vdd}
+ 130n {vdd} {130n+ramp} 0
+ 135n 0 {135n+ramp} {vdd}
+ 140n {vdd} {140n+ramp} 0
+ 155n 0 {155n+ramp} {vdd}
+ 160n {vdd} {160n+ramp} 0
+ 165n 0 {165n+ramp} {vdd}
+ 170n {vdd} {170n+ramp} 0
+ 175n 0 {175n+ramp} {vdd}
+ 180n {vdd} {180n+ramp} 0
+ 185n 0 {185n+ramp} {vdd}
+ 190n {vdd} {190n+ramp} 0
+ 215n 0 {215n+ramp} {vdd}
+ 220n {vdd} {220n+ramp} 0
+ 225n 0 {225n+ramp} {vdd}
+ 230n {vdd} {230n+ramp} 0
+ 235n 0 {235n+ramp} {vdd}
+ 240n {vdd} {240n+ramp} 0
+ 245n 0 {245n+ramp} {vdd}
+ 250n {vdd} {250n+ramp} 0
+ 285n 0)
Va1 a1_in 0 pwl(0 0
+ 5n 0 {5n+ramp} {vdd}
+ 20n {vdd} {20n+ramp} 0
+ 25n 0 {25n+ramp} {vdd}
+ 30n {vdd} {30n+ramp} 0
+ 35n 0 {35n+ramp} {vdd}
+ 40n {vdd} {40n+ramp} 0
+ 45n 0 {45n+ramp} {vdd}
+ 50n {vdd} {50n+ramp} 0
+ 65n 0 {65n+ramp} {vdd}
+ 85n {vdd} {85n+ramp} 0
+ 90n 0 {90n+ramp} {vdd}
+ 95n {vdd} {95n+ramp} 0
+ 100n 0 {100n+ramp} {vdd}
+ 125n {vdd} {125n+ramp} 0
+ 130n 0 {130n+ramp} {vdd}
+ 135n {vdd} {135n+ramp} 0
+ 140n 0 {140n+ramp} {vdd}
+ 160n {vdd} {160n+ramp} 0
+ 165n 0 {165n+ramp} {vdd}
+ 170n {vdd} {170n+ramp} 0
+ 195n 0 {195n+ramp} {vdd}
+ 200n {vdd} {200n+ramp} 0
+ 205n 0 {205n+ramp} {vdd}
+ 210n {vdd} {210n+ramp} 0
+ 215n 0 {215n+ramp} {vdd}
+ 220n {vdd} {220n+ramp} 0
+ 225n 0 {225n+ramp} {vdd}
+ 230n {vdd} {230n+ramp} 0
+ 255n 0 {255n+ramp} {vdd}
+ 260n {vdd} {260n+ramp} 0
+ 265n 0 {265n+ramp} {vdd}
+ 270n {vdd} {270n+ramp} 0
+ 285n 0)
Vs s_in 0 pwl(0 0
+ 5n 0 {5n+ramp} {vdd}
+ 10n {vdd} {10n+ramp} 0
+ 15n 0 {15n+ramp} {vdd}
+ 25n {vdd} {25n+ramp} 0
+ 30n 0 {30n+ramp} {vdd}
+ 40n {vdd} {40n+ramp} 0
+ 55n 0 {55n+ramp} {vdd}
+ 60n {vdd} {60n+ramp} 0
+ 65n 0 {65n+ramp} {vdd}
+ 75n {vdd} {75n+ramp} 0
+ 80n 0 {80n+ramp} {vdd}
+ 95n {vdd} {95n+ramp} 0
+ 100n 0 {100n+ramp} {vdd}
+ 110n {vdd} {110n+ramp} 0
+ 125n 0 {125n+ramp} {vdd}
+ 130n {vdd} {130n+ramp} 0
+ 145n 0 {145n+ramp} {vdd}
+ 150n {vdd} {150n+ramp} 0
+ 155n 0 {155n+ramp} {vdd}
+ 165n {vdd} {165n+ramp} 0
+ 170n 0 {170n+ramp} {vdd}
+ 185n {vdd} {185n+ramp} 0
+ 190n 0 {190n+ramp} {vdd}
+ 205n {vdd} {205n+ramp} 0
+ 210n 0 {210n+ramp} {vdd}
+ 220n {vdd} {220n+ramp} 0
+ 235n 0 {235n+ramp} {vdd}
+ 240n {vdd} {240n+ramp} 0
+ 255n 0 {255n+ramp} {vdd}
+ 260n {vdd} {260n+ramp} 0
+ 275n 0 {275n+ramp} {vdd}
+ 280n {vdd} {280n+ramp} 0
+ 285n 0)

* INPUT DRIVERS
Xdrv_a01 a0_in a0_mid vdd vss slat_inv_x1
Xdrv_a02 a0_mid a0 vdd vss slat_inv_x1
Xdrv_a11 a1_in a1_mid vdd vss slat_inv_x1
Xdrv_a12 a1_mid a1 vdd vss slat_inv_x1
Xdrv_s1 s_in s_mid vdd vss slat_inv_x1
Xdrv_s2 s_mid s vdd vss slat_inv_x1

* DEVICE AND LOAD
Xdut a0 a1 s y vdd vss slat_mux2_gdi_x1
Cy y 0 5f

* At most 10 ps a step. The 1 ps that .tran 1p implies would make ngspice's least step 1e-23 s,
* finer than the resolution of a time beyond 60 ns.
.tran 1p 285n 0 10p

* EXPECTED LEVELS
* Each bit is an ideal input past VDD/2.
Bbit_a0 bit_a0 0 v = u(v(a0_in) - 0.5*vdd)
Bbit_a1 bit_a1 0 v = u(v(a1_in) - 0.5*vdd)
Bbit_s bit_s 0 v = u(v(s_in) - 0.5*vdd)
By_expected y_expected 0 v = (1 - v(bit_a0))*v(bit_a1)*v(bit_s) +
+ v(bit_a0)*(1 - v(bit_a1))*(1 - v(bit_s)) +
+ v(bit_a0)*v(bit_a1)*(1 - v(bit_s)) +
+ v(bit_a0)*v(bit_a1)*v(bit_s)
Bm_expected m_expected 0 v = (1 - v(bit_a0))*v(bit_a1)*v(bit_s) +
+ v(bit_a0)*(1 - v(bit_a1))*(1 - v(bit_s)) +
+ v(bit_a0)*v(bit_a1)*(1 - v(bit_s)) +
+ v(bit_a0)*v(bit_a1)*v(bit_s)

* SAMPLE WINDOWS
* 50 ps flat from 100 ps before each vector ends, with 1 ps edges, so each window has 51 ps of area.
Vsample sample 0 pulse(0 1 4900p 1p 1p 50p 5n)
.param window_area = 51p

* LEVELS IN THE WINDOWS
* wrong rises by 1 in a window for each output more than 10% of VDD from its expected rail.
* A level is pushed 2 VDD away outside the windows where its node should be high (or low),
* so that min and max over the whole run find the level at the end of a vector.
Bwrong wrong 0 v = v(sample)*(
+ u(abs(v(y) - vdd*v(y_expected)) - 0.1*vdd))
By_high y_high_gated 0 v = v(y) + 2*vdd*(1 - v(sample)*v(y_expected))
By_low y_low_gated 0 v = v(y) - 2*vdd*(1 - v(sample)*(1 - v(y_expected)))
Bm_high m_high_gated 0 v = v(xdut.m) + 2*vdd*(1 - v(sample)*v(m_expected))
Bm_low m_low_gated 0 v = v(xdut.m) - 2*vdd*(1 - v(sample)*(1 - v(m_expected)))

* OUTPUT AT THE END OF EACH VECTOR
.meas tran wrong_area integ v(wrong) from=0 to=285n
.meas tran errors param='wrong_area/window_area'
.meas tran y_high min v(y_high_gated)
.meas tran y_low max v(y_low_gated)
.meas tran m_high min v(m_high_gated)
.meas tran m_low max v(m_low_gated)

* SWING
.meas tran swing_out param='(y_high - y_low)/vdd'
.meas tran swing_gdi param='(m_high - m_low)/vdd'

* DELAYS
* From each changing input's VDD/2 crossing at the cell, after its two drivers, to the first crossing of
* each changing output in its new direction. The largest over the inputs of a transition is the delay
* from the earliest input, and the largest over every transition is the cell's worst delay.
.param half = 'vdd/2'
.meas tran d1_a0_y trig v(a0) val=half td=5n rise=1
+ targ v(y) val=half td=5n rise=1
.meas tran d1_a1_y trig v(a1) val=half td=5n rise=1
+ targ v(y) val=half td=5n rise=1
.meas tran d1_s_y trig v(s) val=half td=5n rise=1
+ targ v(y) val=half td=5n rise=1
.meas tran d4_a1_y trig v(a1) val=half td=20n fall=1
+ targ v(y) val=half td=20n fall=1
.meas tran d5_a1_y trig v(a1) val=half td=25n rise=1
+ targ v(y) val=half td=25n rise=1
.meas tran d5_s_y trig v(s) val=half td=25n fall=1
+ targ v(y) val=half td=25n rise=1
.meas tran d6_a1_y trig v(a1) val=half td=30n fall=1
+ targ v(y) val=half td=30n fall=1
.meas tran d6_s_y trig v(s) val=half td=30n rise=1
+ targ v(y) val=half td=30n fall=1
.meas tran d7_a1_y trig v(a1) val=half td=35n rise=1
+ targ v(y) val=half td=35n rise=1
.meas tran d11_s_y trig v(s) val=half td=55n rise=1
+ targ v(y) val=half td=55n fall=1
.meas tran d12_s_y trig v(s) val=half td=60n fall=1
+ targ v(y) val=half td=60n rise=1
.meas tran d17_a0_y trig v(a0) val=half td=85n rise=1
+ targ v(y) val=half td=85n fall=1
.meas tran d17_a1_y trig v(a1) val=half td=85n fall=1
+ targ v(y) val=half td=85n fall=1
.meas tran d18_a0_y trig v(a0) val=half td=90n fall=1
+ targ v(y) val=half td=90n rise=1
.meas tran d18_a1_y trig v(a1) val=half td=90n rise=1
+ targ v(y) val=half td=90n rise=1
.meas tran d22_a0_y trig v(a0) val=half td=110n fall=1
+ targ v(y) val=half td=110n fall=1
.meas tran d22_s_y trig v(s) val=half td=110n fall=1
+ targ v(y) val=half td=110n fall=1
.meas tran d23_a0_y trig v(a0) val=half td=115n rise=1
+ targ v(y) val=half td=115n rise=1
.meas tran d24_a0_y trig v(a0) val=half td=120n fall=1
+ targ v(y) val=half td=120n fall=1
.meas tran d27_a0_y trig v(a0) val=half td=135n rise=1
+ targ v(y) val=half td=135n rise=1
.meas tran d27_a1_y trig v(a1) val=half td=135n fall=1
+ targ v(y) val=half td=135n rise=1
.meas tran d28_a0_y trig v(a0) val=half td=140n fall=1
+ targ v(y) val=half td=140n fall=1
.meas tran d28_a1_y trig v(a1) val=half td=140n rise=1
+ targ v(y) val=half td=140n fall=1
.meas tran d29_s_y trig v(s) val=half td=145n rise=1
+ targ v(y) val=half td=145n rise=1
.meas tran d30_s_y trig v(s) val=half td=150n fall=1
+ targ v(y) val=half td=150n fall=1
.meas tran d31_a0_y trig v(a0) val=half td=155n rise=1
+ targ v(y) val=half td=155n rise=1
.meas tran d31_s_y trig v(s) val=half td=155n rise=1
+ targ v(y) val=half td=155n rise=1
.meas tran d32_a0_y trig v(a0) val=half td=160n fall=1
+ targ v(y) val=half td=160n fall=1
.meas tran d32_a1_y trig v(a1) val=half td=160n fall=1
+ targ v(y) val=half td=160n fall=1
.meas tran d33_a0_y trig v(a0) val=half td=165n rise=1
+ targ v(y) val=half td=165n rise=1
.meas tran d33_a1_y trig v(a1) val=half td=165n rise=1
+ targ v(y) val=half td=165n rise=1
.meas tran d33_s_y trig v(s) val=half td=165n fall=1
+ targ v(y) val=half td=165n rise=1
.meas tran d34_a0_y trig v(a0) val=half td=170n fall=1
+ targ v(y) val=half td=170n fall=1
.meas tran d34_a1_y trig v(a1) val=half td=170n fall=1
+ targ v(y) val=half td=170n fall=1
.meas tran d34_s_y trig v(s) val=half td=170n rise=1
+ targ v(y) val=half td=170n fall=1
.meas tran d37_a0_y trig v(a0) val=half td=185n rise=1
+ targ v(y) val=half td=185n rise=1
.meas tran d37_s_y trig v(s) val=half td=185n fall=1
+ targ v(y) val=half td=185n rise=1
.meas tran d38_a0_y trig v(a0) val=half td=190n fall=1
+ targ v(y) val=half td=190n fall=1
.meas tran d38_s_y trig v(s) val=half td=190n rise=1
+ targ v(y) val=half td=190n fall=1
.meas tran d39_a1_y trig v(a1) val=half td=195n rise=1
+ targ v(y) val=half td=195n rise=1
.meas tran d40_a1_y trig v(a1) val=half td=200n fall=1
+ targ v(y) val=half td=200n fall=1
.meas tran d43_a0_y trig v(a0) val=half td=215n rise=1
+ targ v(y) val=half td=215n rise=1
.meas tran d43_a1_y trig v(a1) val=half td=215n rise=1
+ targ v(y) val=half td=215n rise=1
.meas tran d44_a0_y trig v(a0) val=half td=220n fall=1
+ targ v(y) val=half td=220n fall=1
.meas tran d44_a1_y trig v(a1) val=half td=220n fall=1
+ targ v(y) val=half td=220n fall=1
.meas tran d44_s_y trig v(s) val=half td=220n fall=1
+ targ v(y) val=half td=220n fall=1
.meas tran d45_a0_y trig v(a0) val=half td=225n rise=1
+ targ v(y) val=half td=225n rise=1
.meas tran d45_a1_y trig v(a1) val=half td=225n rise=1
+ targ v(y) val=half td=225n rise=1
.meas tran d46_a0_y trig v(a0) val=half td=230n fall=1
+ targ v(y) val=half td=230n fall=1
.meas tran d46_a1_y trig v(a1) val=half td=230n fall=1
+ targ v(y) val=half td=230n fall=1
.meas tran d49_a0_y trig v(a0) val=half td=245n rise=1
+ targ v(y) val=half td=245n rise=1
.meas tran d50_a0_y trig v(a0) val=half td=250n fall=1
+ targ v(y) val=half td=250n fall=1
.meas tran d51_a1_y trig v(a1) val=half td=255n rise=1
+ targ v(y) val=half td=255n rise=1
.meas tran d51_s_y trig v(s) val=half td=255n rise=1
+ targ v(y) val=half td=255n rise=1
.meas tran d52_a1_y trig v(a1) val=half td=260n fall=1
+ targ v(y) val=half td=260n fall=1
.meas tran d52_s_y trig v(s) val=half td=260n fall=1
+ targ v(y) val=half td=260n fall=1
.meas tran delay_group1 param='max(d1_a0_y, max(d1_a1_y, max(d1_s_y, max(d4_a1_y, max(d5_a1_y, max(d5_s_y, max(d6_a1_y, d6_s_y)))))))'
.meas tran delay_group2 param='max(d7_a1_y, max(d11_s_y, max(d12_s_y, max(d17_a0_y, max(d17_a1_y, max(d18_a0_y, max(d18_a1_y, d22_a0_y)))))))'
.meas tran delay_group3 param='max(d22_s_y, max(d23_a0_y, max(d24_a0_y, max(d27_a0_y, max(d27_a1_y, max(d28_a0_y, max(d28_a1_y, d29_s_y)))))))'
.meas tran delay_group4 param='max(d30_s_y, max(d31_a0_y, max(d31_s_y, max(d32_a0_y, max(d32_a1_y, max(d33_a0_y, max(d33_a1_y, d33_s_y)))))))'
.meas tran delay_group5 param='max(d34_a0_y, max(d34_a1_y, max(d34_s_y, max(d37_a0_y, max(d37_s_y, max(d38_a0_y, max(d38_s_y, d39_a1_y)))))))'
.meas tran delay_group6 param='max(d40_a1_y, max(d43_a0_y, max(d43_a1_y, max(d44_a0_y, max(d44_a1_y, max(d44_s_y, max(d45_a0_y, d45_a1_y)))))))'
.meas tran delay_group7 param='max(d46_a0_y, max(d46_a1_y, max(d49_a0_y, max(d50_a0_y, max(d51_a1_y, max(d51_s_y, max(d52_a1_y, d52_s_y)))))))'
.meas tran delay_worst param='max(delay_group1, max(delay_group2, max(delay_group3, max(delay_group4, max(delay_group5, max(delay_group6, delay_group7))))))'

.end
