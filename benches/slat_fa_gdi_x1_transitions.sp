slat_fa_gdi_x1 transitions
* Written by python -m slat.bench from its cell table and templates/bench/transitions.sp.j2; do not edit.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* {A, B, CI} read as 4A + 2B + CI, 5 ns a vector, straight ramps of 50 ps from 20% to 80%.
* The 57 vectors make an Eulerian circuit of the complete directed graph on the input vectors,
* so every ordered pair of distinct vectors follows once.
* 0 7 6 7 5 6 5 7 4 6 4 5 4 7 3 6 3 5 3 4 3 7 2 6 2 5 2 4 2
* 3 2 7 1 6 1 5 1 4 1 3 1 2 1 7 0 6 0 5 0 4 0 3 0 2 0 1 0
* At 2 ns a vector the slow corner got six vectors wrong. There s_n and co_n, which take a low level
* through a PMOS or a high level through an NMOS, stood between 0.49 and 0.59 V 1.9 ns into the
* vector. At 5 ns the slowest output comes within 10% of its rail 2.6 ns into its vector.
.param ramp = '50p/0.6'
Va a_in 0 pwl(0 0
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
Vb b_in 0 pwl(0 0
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
Vci ci_in 0 pwl(0 0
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
Xdrv_a1 a_in a_mid vdd vss slat_inv_x1
Xdrv_a2 a_mid a vdd vss slat_inv_x1
Xdrv_b1 b_in b_mid vdd vss slat_inv_x1
Xdrv_b2 b_mid b vdd vss slat_inv_x1
Xdrv_ci1 ci_in ci_mid vdd vss slat_inv_x1
Xdrv_ci2 ci_mid ci vdd vss slat_inv_x1

* DEVICE AND LOAD
Xdut a b ci s co vdd vss slat_fa_gdi_x1
Cs s 0 5f
Cco co 0 5f

* At most 10 ps a step. The 1 ps that .tran 1p implies would make ngspice's least step 1e-23 s,
* finer than the resolution of a time beyond 60 ns.
.tran 1p 285n 0 10p

* EXPECTED LEVELS
* Each bit is an ideal input past VDD/2.
Bbit_a bit_a 0 v = u(v(a_in) - 0.5*vdd)
Bbit_b bit_b 0 v = u(v(b_in) - 0.5*vdd)
Bbit_ci bit_ci 0 v = u(v(ci_in) - 0.5*vdd)
Bs_expected s_expected 0 v = (1 - v(bit_a))*(1 - v(bit_b))*v(bit_ci) +
+ (1 - v(bit_a))*v(bit_b)*(1 - v(bit_ci)) +
+ v(bit_a)*(1 - v(bit_b))*(1 - v(bit_ci)) +
+ v(bit_a)*v(bit_b)*v(bit_ci)
Bco_expected co_expected 0 v = (1 - v(bit_a))*v(bit_b)*v(bit_ci) +
+ v(bit_a)*(1 - v(bit_b))*v(bit_ci) +
+ v(bit_a)*v(bit_b)*(1 - v(bit_ci)) +
+ v(bit_a)*v(bit_b)*v(bit_ci)
Bx_expected x_expected 0 v = (1 - v(bit_a))*v(bit_b)*(1 - v(bit_ci)) +
+ (1 - v(bit_a))*v(bit_b)*v(bit_ci) +
+ v(bit_a)*(1 - v(bit_b))*(1 - v(bit_ci)) +
+ v(bit_a)*(1 - v(bit_b))*v(bit_ci)
Bs_n_expected s_n_expected 0 v = (1 - v(bit_a))*(1 - v(bit_b))*(1 - v(bit_ci)) +
+ (1 - v(bit_a))*v(bit_b)*v(bit_ci) +
+ v(bit_a)*(1 - v(bit_b))*v(bit_ci) +
+ v(bit_a)*v(bit_b)*(1 - v(bit_ci))
Bco_n_expected co_n_expected 0 v = (1 - v(bit_a))*(1 - v(bit_b))*(1 - v(bit_ci)) +
+ (1 - v(bit_a))*(1 - v(bit_b))*v(bit_ci) +
+ (1 - v(bit_a))*v(bit_b)*(1 - v(bit_ci)) +
+ v(bit_a)*(1 - v(bit_b))*(1 - v(bit_ci))

* SAMPLE WINDOWS
* 50 ps flat from 100 ps before each vector ends, with 1 ps edges, so each window has 51 ps of area.
Vsample sample 0 pulse(0 1 4900p 1p 1p 50p 5n)
.param window_area = 51p

* LEVELS IN THE WINDOWS
* wrong rises by 1 in a window for each output more than 10% of VDD from its expected rail.
* A level is pushed 2 VDD away outside the windows where its node should be high (or low),
* so that min and max over the whole run find the level at the end of a vector.
Bwrong wrong 0 v = v(sample)*(
+ u(abs(v(s) - vdd*v(s_expected)) - 0.1*vdd) +
+ u(abs(v(co) - vdd*v(co_expected)) - 0.1*vdd))
Bs_high s_high_gated 0 v = v(s) + 2*vdd*(1 - v(sample)*v(s_expected))
Bs_low s_low_gated 0 v = v(s) - 2*vdd*(1 - v(sample)*(1 - v(s_expected)))
Bco_high co_high_gated 0 v = v(co) + 2*vdd*(1 - v(sample)*v(co_expected))
Bco_low co_low_gated 0 v = v(co) - 2*vdd*(1 - v(sample)*(1 - v(co_expected)))
Bx_high x_high_gated 0 v = v(xdut.x) + 2*vdd*(1 - v(sample)*v(x_expected))
Bx_low x_low_gated 0 v = v(xdut.x) - 2*vdd*(1 - v(sample)*(1 - v(x_expected)))
Bs_n_high s_n_high_gated 0 v = v(xdut.s_n) + 2*vdd*(1 - v(sample)*v(s_n_expected))
Bs_n_low s_n_low_gated 0 v = v(xdut.s_n) - 2*vdd*(1 - v(sample)*(1 - v(s_n_expected)))
Bco_n_high co_n_high_gated 0 v = v(xdut.co_n) + 2*vdd*(1 - v(sample)*v(co_n_expected))
Bco_n_low co_n_low_gated 0 v = v(xdut.co_n) - 2*vdd*(1 - v(sample)*(1 - v(co_n_expected)))

* OUTPUT AT THE END OF EACH VECTOR
.meas tran wrong_area integ v(wrong) from=0 to=285n
.meas tran errors param='wrong_area/window_area'
.meas tran s_high min v(s_high_gated)
.meas tran s_low max v(s_low_gated)
.meas tran co_high min v(co_high_gated)
.meas tran co_low max v(co_low_gated)
.meas tran x_high min v(x_high_gated)
.meas tran x_low max v(x_low_gated)
.meas tran s_n_high min v(s_n_high_gated)
.meas tran s_n_low max v(s_n_low_gated)
.meas tran co_n_high min v(co_n_high_gated)
.meas tran co_n_low max v(co_n_low_gated)

* SWING
.meas tran swing_out param='(min(s_high - s_low, co_high - co_low))/vdd'
.meas tran swing_gdi param='(min(x_high - x_low, min(s_n_high - s_n_low, co_n_high - co_n_low)))/vdd'

* DELAYS
* From each changing input's VDD/2 crossing at the cell, after its two drivers, to the first crossing of
* each changing output in its new direction. The largest over the inputs of a transition is the delay
* from the earliest input, and the largest over every transition is the cell's worst delay.
.param half = 'vdd/2'
.meas tran d1_a_s trig v(a) val=half td=5n rise=1
+ targ v(s) val=half td=5n rise=1
.meas tran d1_b_s trig v(b) val=half td=5n rise=1
+ targ v(s) val=half td=5n rise=1
.meas tran d1_ci_s trig v(ci) val=half td=5n rise=1
+ targ v(s) val=half td=5n rise=1
.meas tran d1_a_co trig v(a) val=half td=5n rise=1
+ targ v(co) val=half td=5n rise=1
.meas tran d1_b_co trig v(b) val=half td=5n rise=1
+ targ v(co) val=half td=5n rise=1
.meas tran d1_ci_co trig v(ci) val=half td=5n rise=1
+ targ v(co) val=half td=5n rise=1
.meas tran d2_ci_s trig v(ci) val=half td=10n fall=1
+ targ v(s) val=half td=10n fall=1
.meas tran d3_ci_s trig v(ci) val=half td=15n rise=1
+ targ v(s) val=half td=15n rise=1
.meas tran d4_b_s trig v(b) val=half td=20n fall=1
+ targ v(s) val=half td=20n fall=1
.meas tran d7_b_s trig v(b) val=half td=35n rise=1
+ targ v(s) val=half td=35n rise=1
.meas tran d8_b_co trig v(b) val=half td=40n fall=1
+ targ v(co) val=half td=40n fall=1
.meas tran d8_ci_co trig v(ci) val=half td=40n fall=1
+ targ v(co) val=half td=40n fall=1
.meas tran d9_b_s trig v(b) val=half td=45n rise=1
+ targ v(s) val=half td=45n fall=1
.meas tran d9_b_co trig v(b) val=half td=45n rise=1
+ targ v(co) val=half td=45n rise=1
.meas tran d10_b_s trig v(b) val=half td=50n fall=1
+ targ v(s) val=half td=50n rise=1
.meas tran d10_b_co trig v(b) val=half td=50n fall=1
+ targ v(co) val=half td=50n fall=1
.meas tran d11_ci_s trig v(ci) val=half td=55n rise=1
+ targ v(s) val=half td=55n fall=1
.meas tran d11_ci_co trig v(ci) val=half td=55n rise=1
+ targ v(co) val=half td=55n rise=1
.meas tran d12_ci_s trig v(ci) val=half td=60n fall=1
+ targ v(s) val=half td=60n rise=1
.meas tran d12_ci_co trig v(ci) val=half td=60n fall=1
+ targ v(co) val=half td=60n fall=1
.meas tran d13_b_co trig v(b) val=half td=65n rise=1
+ targ v(co) val=half td=65n rise=1
.meas tran d13_ci_co trig v(ci) val=half td=65n rise=1
+ targ v(co) val=half td=65n rise=1
.meas tran d14_a_s trig v(a) val=half td=70n fall=1
+ targ v(s) val=half td=70n fall=1
.meas tran d19_a_s trig v(a) val=half td=95n rise=1
+ targ v(s) val=half td=95n rise=1
.meas tran d19_b_s trig v(b) val=half td=95n fall=1
+ targ v(s) val=half td=95n rise=1
.meas tran d19_ci_s trig v(ci) val=half td=95n fall=1
+ targ v(s) val=half td=95n rise=1
.meas tran d19_a_co trig v(a) val=half td=95n rise=1
+ targ v(co) val=half td=95n fall=1
.meas tran d19_b_co trig v(b) val=half td=95n fall=1
+ targ v(co) val=half td=95n fall=1
.meas tran d19_ci_co trig v(ci) val=half td=95n fall=1
+ targ v(co) val=half td=95n fall=1
.meas tran d20_a_s trig v(a) val=half td=100n fall=1
+ targ v(s) val=half td=100n fall=1
.meas tran d20_b_s trig v(b) val=half td=100n rise=1
+ targ v(s) val=half td=100n fall=1
.meas tran d20_ci_s trig v(ci) val=half td=100n rise=1
+ targ v(s) val=half td=100n fall=1
.meas tran d20_a_co trig v(a) val=half td=100n fall=1
+ targ v(co) val=half td=100n rise=1
.meas tran d20_b_co trig v(b) val=half td=100n rise=1
+ targ v(co) val=half td=100n rise=1
.meas tran d20_ci_co trig v(ci) val=half td=100n rise=1
+ targ v(co) val=half td=100n rise=1
.meas tran d21_a_s trig v(a) val=half td=105n rise=1
+ targ v(s) val=half td=105n rise=1
.meas tran d22_a_co trig v(a) val=half td=110n fall=1
+ targ v(co) val=half td=110n fall=1
.meas tran d22_ci_co trig v(ci) val=half td=110n fall=1
+ targ v(co) val=half td=110n fall=1
.meas tran d23_a_s trig v(a) val=half td=115n rise=1
+ targ v(s) val=half td=115n fall=1
.meas tran d23_a_co trig v(a) val=half td=115n rise=1
+ targ v(co) val=half td=115n rise=1
.meas tran d24_a_s trig v(a) val=half td=120n fall=1
+ targ v(s) val=half td=120n rise=1
.meas tran d24_a_co trig v(a) val=half td=120n fall=1
+ targ v(co) val=half td=120n fall=1
.meas tran d25_a_s trig v(a) val=half td=125n rise=1
+ targ v(s) val=half td=125n fall=1
.meas tran d25_b_s trig v(b) val=half td=125n fall=1
+ targ v(s) val=half td=125n fall=1
.meas tran d25_ci_s trig v(ci) val=half td=125n rise=1
+ targ v(s) val=half td=125n fall=1
.meas tran d25_a_co trig v(a) val=half td=125n rise=1
+ targ v(co) val=half td=125n rise=1
.meas tran d25_b_co trig v(b) val=half td=125n fall=1
+ targ v(co) val=half td=125n rise=1
.meas tran d25_ci_co trig v(ci) val=half td=125n rise=1
+ targ v(co) val=half td=125n rise=1
.meas tran d26_a_s trig v(a) val=half td=130n fall=1
+ targ v(s) val=half td=130n rise=1
.meas tran d26_b_s trig v(b) val=half td=130n rise=1
+ targ v(s) val=half td=130n rise=1
.meas tran d26_ci_s trig v(ci) val=half td=130n fall=1
+ targ v(s) val=half td=130n rise=1
.meas tran d26_a_co trig v(a) val=half td=130n fall=1
+ targ v(co) val=half td=130n fall=1
.meas tran d26_b_co trig v(b) val=half td=130n rise=1
+ targ v(co) val=half td=130n fall=1
.meas tran d26_ci_co trig v(ci) val=half td=130n fall=1
+ targ v(co) val=half td=130n fall=1
.meas tran d29_ci_s trig v(ci) val=half td=145n rise=1
+ targ v(s) val=half td=145n fall=1
.meas tran d29_ci_co trig v(ci) val=half td=145n rise=1
+ targ v(co) val=half td=145n rise=1
.meas tran d30_ci_s trig v(ci) val=half td=150n fall=1
+ targ v(s) val=half td=150n rise=1
.meas tran d30_ci_co trig v(ci) val=half td=150n fall=1
+ targ v(co) val=half td=150n fall=1
.meas tran d31_a_co trig v(a) val=half td=155n rise=1
+ targ v(co) val=half td=155n rise=1
.meas tran d31_ci_co trig v(ci) val=half td=155n rise=1
+ targ v(co) val=half td=155n rise=1
.meas tran d32_a_co trig v(a) val=half td=160n fall=1
+ targ v(co) val=half td=160n fall=1
.meas tran d32_b_co trig v(b) val=half td=160n fall=1
+ targ v(co) val=half td=160n fall=1
.meas tran d33_a_s trig v(a) val=half td=165n rise=1
+ targ v(s) val=half td=165n fall=1
.meas tran d33_b_s trig v(b) val=half td=165n rise=1
+ targ v(s) val=half td=165n fall=1
.meas tran d33_ci_s trig v(ci) val=half td=165n fall=1
+ targ v(s) val=half td=165n fall=1
.meas tran d33_a_co trig v(a) val=half td=165n rise=1
+ targ v(co) val=half td=165n rise=1
.meas tran d33_b_co trig v(b) val=half td=165n rise=1
+ targ v(co) val=half td=165n rise=1
.meas tran d33_ci_co trig v(ci) val=half td=165n fall=1
+ targ v(co) val=half td=165n rise=1
.meas tran d34_a_s trig v(a) val=half td=170n fall=1
+ targ v(s) val=half td=170n rise=1
.meas tran d34_b_s trig v(b) val=half td=170n fall=1
+ targ v(s) val=half td=170n rise=1
.meas tran d34_ci_s trig v(ci) val=half td=170n rise=1
+ targ v(s) val=half td=170n rise=1
.meas tran d34_a_co trig v(a) val=half td=170n fall=1
+ targ v(co) val=half td=170n fall=1
.meas tran d34_b_co trig v(b) val=half td=170n fall=1
+ targ v(co) val=half td=170n fall=1
.meas tran d34_ci_co trig v(ci) val=half td=170n rise=1
+ targ v(co) val=half td=170n fall=1
.meas tran d35_a_s trig v(a) val=half td=175n rise=1
+ targ v(s) val=half td=175n fall=1
.meas tran d35_a_co trig v(a) val=half td=175n rise=1
+ targ v(co) val=half td=175n rise=1
.meas tran d36_a_s trig v(a) val=half td=180n fall=1
+ targ v(s) val=half td=180n rise=1
.meas tran d36_a_co trig v(a) val=half td=180n fall=1
+ targ v(co) val=half td=180n fall=1
.meas tran d39_b_s trig v(b) val=half td=195n rise=1
+ targ v(s) val=half td=195n fall=1
.meas tran d39_b_co trig v(b) val=half td=195n rise=1
+ targ v(co) val=half td=195n rise=1
.meas tran d40_b_s trig v(b) val=half td=200n fall=1
+ targ v(s) val=half td=200n rise=1
.meas tran d40_b_co trig v(b) val=half td=200n fall=1
+ targ v(co) val=half td=200n fall=1
.meas tran d43_a_co trig v(a) val=half td=215n rise=1
+ targ v(co) val=half td=215n rise=1
.meas tran d43_b_co trig v(b) val=half td=215n rise=1
+ targ v(co) val=half td=215n rise=1
.meas tran d44_a_s trig v(a) val=half td=220n fall=1
+ targ v(s) val=half td=220n fall=1
.meas tran d44_b_s trig v(b) val=half td=220n fall=1
+ targ v(s) val=half td=220n fall=1
.meas tran d44_ci_s trig v(ci) val=half td=220n fall=1
+ targ v(s) val=half td=220n fall=1
.meas tran d44_a_co trig v(a) val=half td=220n fall=1
+ targ v(co) val=half td=220n fall=1
.meas tran d44_b_co trig v(b) val=half td=220n fall=1
+ targ v(co) val=half td=220n fall=1
.meas tran d44_ci_co trig v(ci) val=half td=220n fall=1
+ targ v(co) val=half td=220n fall=1
.meas tran d45_a_co trig v(a) val=half td=225n rise=1
+ targ v(co) val=half td=225n rise=1
.meas tran d45_b_co trig v(b) val=half td=225n rise=1
+ targ v(co) val=half td=225n rise=1
.meas tran d46_a_co trig v(a) val=half td=230n fall=1
+ targ v(co) val=half td=230n fall=1
.meas tran d46_b_co trig v(b) val=half td=230n fall=1
+ targ v(co) val=half td=230n fall=1
.meas tran d47_a_co trig v(a) val=half td=235n rise=1
+ targ v(co) val=half td=235n rise=1
.meas tran d47_ci_co trig v(ci) val=half td=235n rise=1
+ targ v(co) val=half td=235n rise=1
.meas tran d48_a_co trig v(a) val=half td=240n fall=1
+ targ v(co) val=half td=240n fall=1
.meas tran d48_ci_co trig v(ci) val=half td=240n fall=1
+ targ v(co) val=half td=240n fall=1
.meas tran d49_a_s trig v(a) val=half td=245n rise=1
+ targ v(s) val=half td=245n rise=1
.meas tran d50_a_s trig v(a) val=half td=250n fall=1
+ targ v(s) val=half td=250n fall=1
.meas tran d51_b_co trig v(b) val=half td=255n rise=1
+ targ v(co) val=half td=255n rise=1
.meas tran d51_ci_co trig v(ci) val=half td=255n rise=1
+ targ v(co) val=half td=255n rise=1
.meas tran d52_b_co trig v(b) val=half td=260n fall=1
+ targ v(co) val=half td=260n fall=1
.meas tran d52_ci_co trig v(ci) val=half td=260n fall=1
+ targ v(co) val=half td=260n fall=1
.meas tran d53_b_s trig v(b) val=half td=265n rise=1
+ targ v(s) val=half td=265n rise=1
.meas tran d54_b_s trig v(b) val=half td=270n fall=1
+ targ v(s) val=half td=270n fall=1
.meas tran d55_ci_s trig v(ci) val=half td=275n rise=1
+ targ v(s) val=half td=275n rise=1
.meas tran d56_ci_s trig v(ci) val=half td=280n fall=1
+ targ v(s) val=half td=280n fall=1
.meas tran delay_group1 param='max(d1_a_s, max(d1_b_s, max(d1_ci_s, max(d1_a_co, max(d1_b_co, max(d1_ci_co, max(d2_ci_s, d3_ci_s)))))))'
.meas tran delay_group2 param='max(d4_b_s, max(d7_b_s, max(d8_b_co, max(d8_ci_co, max(d9_b_s, max(d9_b_co, max(d10_b_s, d10_b_co)))))))'
.meas tran delay_group3 param='max(d11_ci_s, max(d11_ci_co, max(d12_ci_s, max(d12_ci_co, max(d13_b_co, max(d13_ci_co, max(d14_a_s, d19_a_s)))))))'
.meas tran delay_group4 param='max(d19_b_s, max(d19_ci_s, max(d19_a_co, max(d19_b_co, max(d19_ci_co, max(d20_a_s, max(d20_b_s, d20_ci_s)))))))'
.meas tran delay_group5 param='max(d20_a_co, max(d20_b_co, max(d20_ci_co, max(d21_a_s, max(d22_a_co, max(d22_ci_co, max(d23_a_s, d23_a_co)))))))'
.meas tran delay_group6 param='max(d24_a_s, max(d24_a_co, max(d25_a_s, max(d25_b_s, max(d25_ci_s, max(d25_a_co, max(d25_b_co, d25_ci_co)))))))'
.meas tran delay_group7 param='max(d26_a_s, max(d26_b_s, max(d26_ci_s, max(d26_a_co, max(d26_b_co, max(d26_ci_co, max(d29_ci_s, d29_ci_co)))))))'
.meas tran delay_group8 param='max(d30_ci_s, max(d30_ci_co, max(d31_a_co, max(d31_ci_co, max(d32_a_co, max(d32_b_co, max(d33_a_s, d33_b_s)))))))'
.meas tran delay_group9 param='max(d33_ci_s, max(d33_a_co, max(d33_b_co, max(d33_ci_co, max(d34_a_s, max(d34_b_s, max(d34_ci_s, d34_a_co)))))))'
.meas tran delay_group10 param='max(d34_b_co, max(d34_ci_co, max(d35_a_s, max(d35_a_co, max(d36_a_s, max(d36_a_co, max(d39_b_s, d39_b_co)))))))'
.meas tran delay_group11 param='max(d40_b_s, max(d40_b_co, max(d43_a_co, max(d43_b_co, max(d44_a_s, max(d44_b_s, max(d44_ci_s, d44_a_co)))))))'
.meas tran delay_group12 param='max(d44_b_co, max(d44_ci_co, max(d45_a_co, max(d45_b_co, max(d46_a_co, max(d46_b_co, max(d47_a_co, d47_ci_co)))))))'
.meas tran delay_group13 param='max(d48_a_co, max(d48_ci_co, max(d49_a_s, max(d50_a_s, max(d51_b_co, max(d51_ci_co, max(d52_b_co, d52_ci_co)))))))'
.meas tran delay_group14 param='max(d53_b_s, max(d54_b_s, max(d55_ci_s, d56_ci_s)))'
.meas tran delay_worst param='max(delay_group1, max(delay_group2, max(delay_group3, max(delay_group4, max(delay_group5, max(delay_group6, max(delay_group7, max(delay_group8, max(delay_group9, max(delay_group10, max(delay_group11, max(delay_group12, max(delay_group13, delay_group14)))))))))))))'

.end
