slat_fa_mirror_x1 transitions

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* {A, B, CI} read as 4A + 2B + CI, 2 ns a vector, straight ramps of 50 ps from 20% to 80%.
* The 57 vectors make an Eulerian circuit of the complete directed graph on the 8 vectors,
* so every ordered pair of distinct vectors follows once.
* 0 1 0 2 0 3 0 4 0 5 0 6 0 7 1 2 1 3 1 4 1 5 1 6 1 7 2 3 2
* 4 2 5 2 6 2 7 3 4 3 5 3 6 3 7 4 5 4 6 4 7 5 6 5 7 6 7 0
.param ramp = '50p/0.6'
Va a_in 0 pwl(0 0
+ 14n 0 {14n+ramp} {vdd} 16n {vdd} {16n+ramp} 0
+ 18n 0 {18n+ramp} {vdd} 20n {vdd} {20n+ramp} 0
+ 22n 0 {22n+ramp} {vdd} 24n {vdd} {24n+ramp} 0
+ 26n 0 {26n+ramp} {vdd} 28n {vdd} {28n+ramp} 0
+ 38n 0 {38n+ramp} {vdd} 40n {vdd} {40n+ramp} 0
+ 42n 0 {42n+ramp} {vdd} 44n {vdd} {44n+ramp} 0
+ 46n 0 {46n+ramp} {vdd} 48n {vdd} {48n+ramp} 0
+ 50n 0 {50n+ramp} {vdd} 52n {vdd} {52n+ramp} 0
+ 58n 0 {58n+ramp} {vdd} 60n {vdd} {60n+ramp} 0
+ 62n 0 {62n+ramp} {vdd} 64n {vdd} {64n+ramp} 0
+ 66n 0 {66n+ramp} {vdd} 68n {vdd} {68n+ramp} 0
+ 70n 0 {70n+ramp} {vdd} 72n {vdd} {72n+ramp} 0
+ 74n 0 {74n+ramp} {vdd} 76n {vdd} {76n+ramp} 0
+ 78n 0 {78n+ramp} {vdd} 80n {vdd} {80n+ramp} 0
+ 82n 0 {82n+ramp} {vdd} 84n {vdd} {84n+ramp} 0
+ 86n 0 {86n+ramp} {vdd} 112n {vdd} {112n+ramp} 0)
Vb b_in 0 pwl(0 0
+ 6n 0 {6n+ramp} {vdd} 8n {vdd} {8n+ramp} 0
+ 10n 0 {10n+ramp} {vdd} 12n {vdd} {12n+ramp} 0
+ 22n 0 {22n+ramp} {vdd} 24n {vdd} {24n+ramp} 0
+ 26n 0 {26n+ramp} {vdd} 28n {vdd} {28n+ramp} 0
+ 30n 0 {30n+ramp} {vdd} 32n {vdd} {32n+ramp} 0
+ 34n 0 {34n+ramp} {vdd} 36n {vdd} {36n+ramp} 0
+ 46n 0 {46n+ramp} {vdd} 48n {vdd} {48n+ramp} 0
+ 50n 0 {50n+ramp} {vdd} 58n {vdd} {58n+ramp} 0
+ 60n 0 {60n+ramp} {vdd} 62n {vdd} {62n+ramp} 0
+ 64n 0 {64n+ramp} {vdd} 74n {vdd} {74n+ramp} 0
+ 76n 0 {76n+ramp} {vdd} 78n {vdd} {78n+ramp} 0
+ 80n 0 {80n+ramp} {vdd} 88n {vdd} {88n+ramp} 0
+ 94n 0 {94n+ramp} {vdd} 96n {vdd} {96n+ramp} 0
+ 98n 0 {98n+ramp} {vdd} 100n {vdd} {100n+ramp} 0
+ 102n 0 {102n+ramp} {vdd} 104n {vdd} {104n+ramp} 0
+ 106n 0 {106n+ramp} {vdd} 112n {vdd} {112n+ramp} 0)
Vci ci_in 0 pwl(0 0
+ 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0
+ 10n 0 {10n+ramp} {vdd} 12n {vdd} {12n+ramp} 0
+ 18n 0 {18n+ramp} {vdd} 20n {vdd} {20n+ramp} 0
+ 26n 0 {26n+ramp} {vdd} 30n {vdd} {30n+ramp} 0
+ 32n 0 {32n+ramp} {vdd} 38n {vdd} {38n+ramp} 0
+ 40n 0 {40n+ramp} {vdd} 46n {vdd} {46n+ramp} 0
+ 48n 0 {48n+ramp} {vdd} 52n {vdd} {52n+ramp} 0
+ 54n 0 {54n+ramp} {vdd} 56n {vdd} {56n+ramp} 0
+ 62n 0 {62n+ramp} {vdd} 64n {vdd} {64n+ramp} 0
+ 70n 0 {70n+ramp} {vdd} 74n {vdd} {74n+ramp} 0
+ 76n 0 {76n+ramp} {vdd} 82n {vdd} {82n+ramp} 0
+ 84n 0 {84n+ramp} {vdd} 88n {vdd} {88n+ramp} 0
+ 90n 0 {90n+ramp} {vdd} 92n {vdd} {92n+ramp} 0
+ 98n 0 {98n+ramp} {vdd} 102n {vdd} {102n+ramp} 0
+ 104n 0 {104n+ramp} {vdd} 108n {vdd} {108n+ramp} 0
+ 110n 0 {110n+ramp} {vdd} 112n {vdd} {112n+ramp} 0)

* INPUT DRIVERS
Xdrv_a1 a_in a_mid vdd vss slat_inv_x1
Xdrv_a2 a_mid a vdd vss slat_inv_x1
Xdrv_b1 b_in b_mid vdd vss slat_inv_x1
Xdrv_b2 b_mid b vdd vss slat_inv_x1
Xdrv_ci1 ci_in ci_mid vdd vss slat_inv_x1
Xdrv_ci2 ci_mid ci vdd vss slat_inv_x1

* DEVICE AND LOAD
Xdut a b ci s co vdd vss slat_fa_mirror_x1
Cs s 0 5f
Cco co 0 5f

* At most 10 ps a step. The 1 ps that .tran 1p implies would make ngspice's least step 1e-23 s,
* finer than the resolution of a time beyond 60 ns.
.tran 1p 114n 0 10p

* EXPECTED LEVELS
* ones counts the ideal inputs at 1.
Bones ones 0 v = (v(a_in) + v(b_in) + v(ci_in))/vdd
Bs_expected s_expected 0 v = u(v(ones) - 0.5) - u(v(ones) - 1.5) + u(v(ones) - 2.5)
Bco_expected co_expected 0 v = u(v(ones) - 1.5)

* SAMPLE WINDOWS
* 50 ps flat from 100 ps before each vector ends, with 1 ps edges, so each window has 51 ps of area.
Vsample sample 0 pulse(0 1 1.9n 1p 1p 50p 2n)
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

* OUTPUT AT THE END OF EACH VECTOR
.meas tran wrong_area integ v(wrong) from=0 to=114n
.meas tran errors param='wrong_area/window_area'
.meas tran s_high min v(s_high_gated)
.meas tran s_low max v(s_low_gated)
.meas tran co_high min v(co_high_gated)
.meas tran co_low max v(co_low_gated)

.end
