slat_fa_gdi_x1 transitions

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* {A, B, CI} read as 4A + 2B + CI, 5 ns a vector, straight ramps of 50 ps from 20% to 80%.
* The 57 vectors make an Eulerian circuit of the complete directed graph on the 8 vectors,
* so every ordered pair of distinct vectors follows once.
* 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2
* 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0
* At 2 ns a vector the slow corner got six vectors wrong. There s_n and co_n, which take a low level
* through a PMOS or a high level through an NMOS, stood between 0.49 and 0.59 V 1.9 ns into the
* vector. At 5 ns the slowest output comes within 10% of its rail 2.6 ns into its vector.
.param ramp = '50p/0.6'
Va a_in 0 pwl(0 0
+ 35n 0 {35n+ramp} {vdd} 40n {vdd} {40n+ramp} 0
+ 45n 0 {45n+ramp} {vdd} 50n {vdd} {50n+ramp} 0
+ 55n 0 {55n+ramp} {vdd} 60n {vdd} {60n+ramp} 0
+ 65n 0 {65n+ramp} {vdd} 70n {vdd} {70n+ramp} 0
+ 95n 0 {95n+ramp} {vdd} 100n {vdd} {100n+ramp} 0
+ 105n 0 {105n+ramp} {vdd} 110n {vdd} {110n+ramp} 0
+ 115n 0 {115n+ramp} {vdd} 120n {vdd} {120n+ramp} 0
+ 125n 0 {125n+ramp} {vdd} 130n {vdd} {130n+ramp} 0
+ 145n 0 {145n+ramp} {vdd} 150n {vdd} {150n+ramp} 0
+ 155n 0 {155n+ramp} {vdd} 160n {vdd} {160n+ramp} 0
+ 165n 0 {165n+ramp} {vdd} 170n {vdd} {170n+ramp} 0
+ 175n 0 {175n+ramp} {vdd} 180n {vdd} {180n+ramp} 0
+ 185n 0 {185n+ramp} {vdd} 190n {vdd} {190n+ramp} 0
+ 195n 0 {195n+ramp} {vdd} 200n {vdd} {200n+ramp} 0
+ 205n 0 {205n+ramp} {vdd} 210n {vdd} {210n+ramp} 0
+ 215n 0 {215n+ramp} {vdd} 280n {vdd} {280n+ramp} 0)
Vb b_in 0 pwl(0 0
+ 15n 0 {15n+ramp} {vdd} 20n {vdd} {20n+ramp} 0
+ 25n 0 {25n+ramp} {vdd} 30n {vdd} {30n+ramp} 0
+ 55n 0 {55n+ramp} {vdd} 60n {vdd} {60n+ramp} 0
+ 65n 0 {65n+ramp} {vdd} 70n {vdd} {70n+ramp} 0
+ 75n 0 {75n+ramp} {vdd} 80n {vdd} {80n+ramp} 0
+ 85n 0 {85n+ramp} {vdd} 90n {vdd} {90n+ramp} 0
+ 115n 0 {115n+ramp} {vdd} 120n {vdd} {120n+ramp} 0
+ 125n 0 {125n+ramp} {vdd} 145n {vdd} {145n+ramp} 0
+ 150n 0 {150n+ramp} {vdd} 155n {vdd} {155n+ramp} 0
+ 160n 0 {160n+ramp} {vdd} 185n {vdd} {185n+ramp} 0
+ 190n 0 {190n+ramp} {vdd} 195n {vdd} {195n+ramp} 0
+ 200n 0 {200n+ramp} {vdd} 220n {vdd} {220n+ramp} 0
+ 235n 0 {235n+ramp} {vdd} 240n {vdd} {240n+ramp} 0
+ 245n 0 {245n+ramp} {vdd} 250n {vdd} {250n+ramp} 0
+ 255n 0 {255n+ramp} {vdd} 260n {vdd} {260n+ramp} 0
+ 265n 0 {265n+ramp} {vdd} 280n {vdd} {280n+ramp} 0)
Vci ci_in 0 pwl(0 0
+ 5n 0 {5n+ramp} {vdd} 10n {vdd} {10n+ramp} 0
+ 25n 0 {25n+ramp} {vdd} 30n {vdd} {30n+ramp} 0
+ 45n 0 {45n+ramp} {vdd} 50n {vdd} {50n+ramp} 0
+ 65n 0 {65n+ramp} {vdd} 75n {vdd} {75n+ramp} 0
+ 80n 0 {80n+ramp} {vdd} 95n {vdd} {95n+ramp} 0
+ 100n 0 {100n+ramp} {vdd} 115n {vdd} {115n+ramp} 0
+ 120n 0 {120n+ramp} {vdd} 130n {vdd} {130n+ramp} 0
+ 135n 0 {135n+ramp} {vdd} 140n {vdd} {140n+ramp} 0
+ 155n 0 {155n+ramp} {vdd} 160n {vdd} {160n+ramp} 0
+ 175n 0 {175n+ramp} {vdd} 185n {vdd} {185n+ramp} 0
+ 190n 0 {190n+ramp} {vdd} 205n {vdd} {205n+ramp} 0
+ 210n 0 {210n+ramp} {vdd} 220n {vdd} {220n+ramp} 0
+ 225n 0 {225n+ramp} {vdd} 230n {vdd} {230n+ramp} 0
+ 245n 0 {245n+ramp} {vdd} 255n {vdd} {255n+ramp} 0
+ 260n 0 {260n+ramp} {vdd} 270n {vdd} {270n+ramp} 0
+ 275n 0 {275n+ramp} {vdd} 280n {vdd} {280n+ramp} 0)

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
* With 1 ps this bench stopped at 280 ns, its timestep too small.
.tran 1p 285n 0 10p

* EXPECTED LEVELS
* ones counts the ideal inputs at 1.
Bones ones 0 v = (v(a_in) + v(b_in) + v(ci_in))/vdd
Bs_expected s_expected 0 v = u(v(ones) - 0.5) - u(v(ones) - 1.5) + u(v(ones) - 2.5)
Bco_expected co_expected 0 v = u(v(ones) - 1.5)
Bx_expected x_expected 0 v = abs(v(a_in) - v(b_in))/vdd

* SAMPLE WINDOWS
* 50 ps flat from 100 ps before each vector ends, with 1 ps edges, so each window has 51 ps of area.
Vsample sample 0 pulse(0 1 4.9n 1p 1p 50p 5n)
.param window_area = 51p

* LEVELS IN THE WINDOWS
* wrong rises by 1 in a window for each output more than 10% of VDD from its expected rail.
* A level is pushed 2 VDD away outside the windows where its node should be high (or low),
* so that min and max over the whole run find the level at the end of a vector.
Bwrong wrong 0 v = v(sample)*(u(abs(v(s) - vdd*v(s_expected)) - 0.1*vdd) +
+ u(abs(v(co) - vdd*v(co_expected)) - 0.1*vdd))
Bs_high s_high_gated 0 v = v(s) + 2*vdd*(1 - v(sample)*v(s_expected))
Bs_low s_low_gated 0 v = v(s) - 2*vdd*(1 - v(sample)*(1 - v(s_expected)))
Bco_high co_high_gated 0 v = v(co) + 2*vdd*(1 - v(sample)*v(co_expected))
Bco_low co_low_gated 0 v = v(co) - 2*vdd*(1 - v(sample)*(1 - v(co_expected)))

* GDI NODES IN THE WINDOWS
* s_n and co_n should be the complements of S and CO.
Bx_high x_high_gated 0 v = v(xdut.x) + 2*vdd*(1 - v(sample)*v(x_expected))
Bx_low x_low_gated 0 v = v(xdut.x) - 2*vdd*(1 - v(sample)*(1 - v(x_expected)))
Bs_n_high s_n_high_gated 0 v = v(xdut.s_n) + 2*vdd*(1 - v(sample)*(1 - v(s_expected)))
Bs_n_low s_n_low_gated 0 v = v(xdut.s_n) - 2*vdd*(1 - v(sample)*v(s_expected))
Bco_n_high co_n_high_gated 0 v = v(xdut.co_n) + 2*vdd*(1 - v(sample)*(1 - v(co_expected)))
Bco_n_low co_n_low_gated 0 v = v(xdut.co_n) - 2*vdd*(1 - v(sample)*v(co_expected))

* OUTPUT AT THE END OF EACH VECTOR
.meas tran wrong_area integ v(wrong) from=0 to=285n
.meas tran errors param='wrong_area/window_area'
.meas tran s_high min v(s_high_gated)
.meas tran s_low max v(s_low_gated)
.meas tran co_high min v(co_high_gated)
.meas tran co_low max v(co_low_gated)

* SWING
.meas tran x_high min v(x_high_gated)
.meas tran x_low max v(x_low_gated)
.meas tran s_n_high min v(s_n_high_gated)
.meas tran s_n_low max v(s_n_low_gated)
.meas tran co_n_high min v(co_n_high_gated)
.meas tran co_n_low max v(co_n_low_gated)
.meas tran swing_out param='min(s_high - s_low, co_high - co_low)/vdd'
.meas tran swing_gdi param='min(min(x_high - x_low, s_n_high - s_n_low), co_n_high - co_n_low)/vdd'

.end
