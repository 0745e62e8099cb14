slat_fa_mirror_x1 transitions
* Written by python -m slat.bench from its cell table and templates/bench/transitions.sp.j2; do not edit.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* {A, B, CI} read as 4A + 2B + CI, 2 ns a vector, straight ramps of 50 ps from 20% to 80%.
* The 57 vectors make an Eulerian circuit of the complete directed graph on the input vectors,
* so every ordered pair of distinct vectors follows once.
* 0 7 6 7 5 6 5 7 4 6 4 5 4 7 3 6 3 5 3 4 3 7 2 6 2 5 2 4 2
* 3 2 7 1 6 1 5 1 4 1 3 1 2 1 7 0 6 0 5 0 4 0 3 0 2 0 1 0
.param ramp = '50p/0.6'
Va a_in 0 pwl(0 0
+ 2n 0 {2n+ramp} {vdd}
+ 28n {vdd} {28n+ramp} 0
+ 30n 0 {30n+ramp} {vdd}
+ 32n {vdd} {32n+ramp} 0
+ 34n 0 {34n+ramp} {vdd}
+ 36n {vdd} {36n+ramp} 0
+ 38n 0 {38n+ramp} {vdd}
+ 40n {vdd} {40n+ramp} 0
+ 42n 0 {42n+ramp} {vdd}
+ 44n {vdd} {44n+ramp} 0
+ 46n 0 {46n+ramp} {vdd}
+ 48n {vdd} {48n+ramp} 0
+ 50n 0 {50n+ramp} {vdd}
+ 52n {vdd} {52n+ramp} 0
+ 54n 0 {54n+ramp} {vdd}
+ 56n {vdd} {56n+ramp} 0
+ 62n 0 {62n+ramp} {vdd}
+ 64n {vdd} {64n+ramp} 0
+ 66n 0 {66n+ramp} {vdd}
+ 68n {vdd} {68n+ramp} 0
+ 70n 0 {70n+ramp} {vdd}
+ 72n {vdd} {72n+ramp} 0
+ 74n 0 {74n+ramp} {vdd}
+ 76n {vdd} {76n+ramp} 0
+ 86n 0 {86n+ramp} {vdd}
+ 88n {vdd} {88n+ramp} 0
+ 90n 0 {90n+ramp} {vdd}
+ 92n {vdd} {92n+ramp} 0
+ 94n 0 {94n+ramp} {vdd}
+ 96n {vdd} {96n+ramp} 0
+ 98n 0 {98n+ramp} {vdd}
+ 100n {vdd} {100n+ramp} 0
+ 114n 0)
Vb b_in 0 pwl(0 0
+ 2n 0 {2n+ramp} {vdd}
+ 8n {vdd} {8n+ramp} 0
+ 10n 0 {10n+ramp} {vdd}
+ 12n {vdd} {12n+ramp} 0
+ 14n 0 {14n+ramp} {vdd}
+ 16n {vdd} {16n+ramp} 0
+ 18n 0 {18n+ramp} {vdd}
+ 20n {vdd} {20n+ramp} 0
+ 26n 0 {26n+ramp} {vdd}
+ 34n {vdd} {34n+ramp} 0
+ 36n 0 {36n+ramp} {vdd}
+ 38n {vdd} {38n+ramp} 0
+ 40n 0 {40n+ramp} {vdd}
+ 50n {vdd} {50n+ramp} 0
+ 52n 0 {52n+ramp} {vdd}
+ 54n {vdd} {54n+ramp} 0
+ 56n 0 {56n+ramp} {vdd}
+ 64n {vdd} {64n+ramp} 0
+ 66n 0 {66n+ramp} {vdd}
+ 68n {vdd} {68n+ramp} 0
+ 78n 0 {78n+ramp} {vdd}
+ 80n {vdd} {80n+ramp} 0
+ 82n 0 {82n+ramp} {vdd}
+ 84n {vdd} {84n+ramp} 0
+ 86n 0 {86n+ramp} {vdd}
+ 88n {vdd} {88n+ramp} 0
+ 90n 0 {90n+ramp} {vdd}
+ 92n {vdd} {92n+ramp} 0
+ 102n 0 {102n+ramp} {vdd}
+ 104n {vdd} {104n+ramp} 0
+ 106n 0 {106n+ramp} {vdd}
+ 108n {vdd} {108n+ramp} 0
+ 114n 0)
Vci ci_in 0 pwl(0 0
+ 2n 0 {2n+ramp} {vdd}
+ 4n {vdd} {4n+ramp} 0
+ 6n 0 {6n+ramp} {vdd}
+ 10n {vdd} {10n+ramp} 0
+ 12n 0 {12n+ramp} {vdd}
+ 16n {vdd} {16n+ramp} 0
+ 22n 0 {22n+ramp} {vdd}
+ 24n {vdd} {24n+ramp} 0
+ 26n 0 {26n+ramp} {vdd}
+ 30n {vdd} {30n+ramp} 0
+ 32n 0 {32n+ramp} {vdd}
+ 38n {vdd} {38n+ramp} 0
+ 40n 0 {40n+ramp} {vdd}
+ 44n {vdd} {44n+ramp} 0
+ 50n 0 {50n+ramp} {vdd}
+ 52n {vdd} {52n+ramp} 0
+ 58n 0 {58n+ramp} {vdd}
+ 60n {vdd} {60n+ramp} 0
+ 62n 0 {62n+ramp} {vdd}
+ 66n {vdd} {66n+ramp} 0
+ 68n 0 {68n+ramp} {vdd}
+ 74n {vdd} {74n+ramp} 0
+ 76n 0 {76n+ramp} {vdd}
+ 82n {vdd} {82n+ramp} 0
+ 84n 0 {84n+ramp} {vdd}
+ 88n {vdd} {88n+ramp} 0
+ 94n 0 {94n+ramp} {vdd}
+ 96n {vdd} {96n+ramp} 0
+ 102n 0 {102n+ramp} {vdd}
+ 104n {vdd} {104n+ramp} 0
+ 110n 0 {110n+ramp} {vdd}
+ 112n {vdd} {112n+ramp} 0
+ 114n 0)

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

* SAMPLE WINDOWS
* 50 ps flat from 100 ps before each vector ends, with 1 ps edges, so each window has 51 ps of area.
Vsample sample 0 pulse(0 1 1900p 1p 1p 50p 2n)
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

* OUTPUT AT THE END OF EACH VECTOR
.meas tran wrong_area integ v(wrong) from=0 to=114n
.meas tran errors param='wrong_area/window_area'
.meas tran s_high min v(s_high_gated)
.meas tran s_low max v(s_low_gated)
.meas tran co_high min v(co_high_gated)
.meas tran co_low max v(co_low_gated)

* SWING
.meas tran swing_out param='(min(s_high - s_low, co_high - co_low))/vdd'

* DELAYS
* From each changing input's VDD/2 crossing at the cell, after its two drivers, to the first crossing of
* each changing output in its new direction. The largest over the inputs of a transition is the delay
* from the earliest input, and the largest over every transition is the cell's worst delay.
.param half = 'vdd/2'
.meas tran d1_a_s trig v(a) val=half td=2n rise=1
+ targ v(s) val=half td=2n rise=1
.meas tran d1_b_s trig v(b) val=half td=2n rise=1
+ targ v(s) val=half td=2n rise=1
.meas tran d1_ci_s trig v(ci) val=half td=2n rise=1
+ targ v(s) val=half td=2n rise=1
.meas tran d1_a_co trig v(a) val=half td=2n rise=1
+ targ v(co) val=half td=2n rise=1
.meas tran d1_b_co trig v(b) val=half td=2n rise=1
+ targ v(co) val=half td=2n rise=1
.meas tran d1_ci_co trig v(ci) val=half td=2n rise=1
+ targ v(co) val=half td=2n rise=1
.meas tran d2_ci_s trig v(ci) val=half td=4n fall=1
+ targ v(s) val=half td=4n fall=1
.meas tran d3_ci_s trig v(ci) val=half td=6n rise=1
+ targ v(s) val=half td=6n rise=1
.meas tran d4_b_s trig v(b) val=half td=8n fall=1
+ targ v(s) val=half td=8n fall=1
.meas tran d7_b_s trig v(b) val=half td=14n rise=1
+ targ v(s) val=half td=14n rise=1
.meas tran d8_b_co trig v(b) val=half td=16n fall=1
+ targ v(co) val=half td=16n fall=1
.meas tran d8_ci_co trig v(ci) val=half td=16n fall=1
+ targ v(co) val=half td=16n fall=1
.meas tran d9_b_s trig v(b) val=half td=18n rise=1
+ targ v(s) val=half td=18n fall=1
.meas tran d9_b_co trig v(b) val=half td=18n rise=1
+ targ v(co) val=half td=18n rise=1
.meas tran d10_b_s trig v(b) val=half td=20n fall=1
+ targ v(s) val=half td=20n rise=1
.meas tran d10_b_co trig v(b) val=half td=20n fall=1
+ targ v(co) val=half td=20n fall=1
.meas tran d11_ci_s trig v(ci) val=half td=22n rise=1
+ targ v(s) val=half td=22n fall=1
.meas tran d11_ci_co trig v(ci) val=half td=22n rise=1
+ targ v(co) val=half td=22n rise=1
.meas tran d12_ci_s trig v(ci) val=half td=24n fall=1
+ targ v(s) val=half td=24n rise=1
.meas tran d12_ci_co trig v(ci) val=half td=24n fall=1
+ targ v(co) val=half td=24n fall=1
.meas tran d13_b_co trig v(b) val=half td=26n rise=1
+ targ v(co) val=half td=26n rise=1
.meas tran d13_ci_co trig v(ci) val=half td=26n rise=1
+ targ v(co) val=half td=26n rise=1
.meas tran d14_a_s trig v(a) val=half td=28n fall=1
+ targ v(s) val=half td=28n fall=1
.meas tran d19_a_s trig v(a) val=half td=38n rise=1
+ targ v(s) val=half td=38n rise=1
.meas tran d19_b_s trig v(b) val=half td=38n fall=1
+ targ v(s) val=half td=38n rise=1
.meas tran d19_ci_s trig v(ci) val=half td=38n fall=1
+ targ v(s) val=half td=38n rise=1
.meas tran d19_a_co trig v(a) val=half td=38n rise=1
+ targ v(co) val=half td=38n fall=1
.meas tran d19_b_co trig v(b) val=half td=38n fall=1
+ targ v(co) val=half td=38n fall=1
.meas tran d19_ci_co trig v(ci) val=half td=38n fall=1
+ targ v(co) val=half td=38n fall=1
.meas tran d20_a_s trig v(a) val=half td=40n fall=1
+ targ v(s) val=half td=40n fall=1
.meas tran d20_b_s trig v(b) val=half td=40n rise=1
+ targ v(s) val=half td=40n fall=1
.meas tran d20_ci_s trig v(ci) val=half td=40n rise=1
+ targ v(s) val=half td=40n fall=1
.meas tran d20_a_co trig v(a) val=half td=40n fall=1
+ targ v(co) val=half td=40n rise=1
.meas tran d20_b_co trig v(b) val=half td=40n rise=1
+ targ v(co) val=half td=40n rise=1
.meas tran d20_ci_co trig v(ci) val=half td=40n rise=1
+ targ v(co) val=half td=40n rise=1
.meas tran d21_a_s trig v(a) val=half td=42n rise=1
+ targ v(s) val=half td=42n rise=1
.meas tran d22_a_co trig v(a) val=half td=44n fall=1
+ targ v(co) val=half td=44n fall=1
.meas tran d22_ci_co trig v(ci) val=half td=44n fall=1
+ targ v(co) val=half td=44n fall=1
.meas tran d23_a_s trig v(a) val=half td=46n rise=1
+ targ v(s) val=half td=46n fall=1
.meas tran d23_a_co trig v(a) val=half td=46n rise=1
+ targ v(co) val=half td=46n rise=1
.meas tran d24_a_s trig v(a) val=half td=48n fall=1
+ targ v(s) val=half td=48n rise=1
.meas tran d24_a_co trig v(a) val=half td=48n fall=1
+ targ v(co) val=half td=48n fall=1
.meas tran d25_a_s trig v(a) val=half td=50n rise=1
+ targ v(s) val=half td=50n fall=1
.meas tran d25_b_s trig v(b) val=half td=50n fall=1
+ targ v(s) val=half td=50n fall=1
.meas tran d25_ci_s trig v(ci) val=half td=50n rise=1
+ targ v(s) val=half td=50n fall=1
.meas tran d25_a_co trig v(a) val=half td=50n rise=1
+ targ v(co) val=half td=50n rise=1
.meas tran d25_b_co trig v(b) val=half td=50n fall=1
+ targ v(co) val=half td=50n rise=1
.meas tran d25_ci_co trig v(ci) val=half td=50n rise=1
+ targ v(co) val=half td=50n rise=1
.meas tran d26_a_s trig v(a) val=half td=52n fall=1
+ targ v(s) val=half td=52n rise=1
.meas tran d26_b_s trig v(b) val=half td=52n rise=1
+ targ v(s) val=half td=52n rise=1
.meas tran d26_ci_s trig v(ci) val=half td=52n fall=1
+ targ v(s) val=half td=52n rise=1
.meas tran d26_a_co trig v(a) val=half td=52n fall=1
+ targ v(co) val=half td=52n fall=1
.meas tran d26_b_co trig v(b) val=half td=52n rise=1
+ targ v(co) val=half td=52n fall=1
.meas tran d26_ci_co trig v(ci) val=half td=52n fall=1
+ targ v(co) val=half td=52n fall=1
.meas tran d29_ci_s trig v(ci) val=half td=58n rise=1
+ targ v(s) val=half td=58n fall=1
.meas tran d29_ci_co trig v(ci) val=half td=58n rise=1
+ targ v(co) val=half td=58n rise=1
.meas tran d30_ci_s trig v(ci) val=half td=60n fall=1
+ targ v(s) val=half td=60n rise=1
.meas tran d30_ci_co trig v(ci) val=half td=60n fall=1
+ targ v(co) val=half td=60n fall=1
.meas tran d31_a_co trig v(a) val=half td=62n rise=1
+ targ v(co) val=half td=62n rise=1
.meas tran d31_ci_co trig v(ci) val=half td=62n rise=1
+ targ v(co) val=half td=62n rise=1
.meas tran d32_a_co trig v(a) val=half td=64n fall=1
+ targ v(co) val=half td=64n fall=1
.meas tran d32_b_co trig v(b) val=half td=64n fall=1
+ targ v(co) val=half td=64n fall=1
.meas tran d33_a_s trig v(a) val=half td=66n rise=1
+ targ v(s) val=half td=66n fall=1
.meas tran d33_b_s trig v(b) val=half td=66n rise=1
+ targ v(s) val=half td=66n fall=1
.meas tran d33_ci_s trig v(ci) val=half td=66n fall=1
+ targ v(s) val=half td=66n fall=1
.meas tran d33_a_co trig v(a) val=half td=66n rise=1
+ targ v(co) val=half td=66n rise=1
.meas tran d33_b_co trig v(b) val=half td=66n rise=1
+ targ v(co) val=half td=66n rise=1
.meas tran d33_ci_co trig v(ci) val=half td=66n fall=1
+ targ v(co) val=half td=66n rise=1
.meas tran d34_a_s trig v(a) val=half td=68n fall=1
+ targ v(s) val=half td=68n rise=1
.meas tran d34_b_s trig v(b) val=half td=68n fall=1
+ targ v(s) val=half td=68n rise=1
.meas tran d34_ci_s trig v(ci) val=half td=68n rise=1
+ targ v(s) val=half td=68n rise=1
.meas tran d34_a_co trig v(a) val=half td=68n fall=1
+ targ v(co) val=half td=68n fall=1
.meas tran d34_b_co trig v(b) val=half td=68n fall=1
+ targ v(co) val=half td=68n fall=1
.meas tran d34_ci_co trig v(ci) val=half td=68n rise=1
+ targ v(co) val=half td=68n fall=1
.meas tran d35_a_s trig v(a) val=half td=70n rise=1
+ targ v(s) val=half td=70n fall=1
.meas tran d35_a_co trig v(a) val=half td=70n rise=1
+ targ v(co) val=half td=70n rise=1
.meas tran d36_a_s trig v(a) val=half td=72n fall=1
+ targ v(s) val=half td=72n rise=1
.meas tran d36_a_co trig v(a) val=half td=72n fall=1
+ targ v(co) val=half td=72n fall=1
.meas tran d39_b_s trig v(b) val=half td=78n rise=1
+ targ v(s) val=half td=78n fall=1
.meas tran d39_b_co trig v(b) val=half td=78n rise=1
+ targ v(co) val=half td=78n rise=1
.meas tran d40_b_s trig v(b) val=half td=80n fall=1
+ targ v(s) val=half td=80n rise=1
.meas tran d40_b_co trig v(b) val=half td=80n fall=1
+ targ v(co) val=half td=80n fall=1
.meas tran d43_a_co trig v(a) val=half td=86n rise=1
+ targ v(co) val=half td=86n rise=1
.meas tran d43_b_co trig v(b) val=half td=86n rise=1
+ targ v(co) val=half td=86n rise=1
.meas tran d44_a_s trig v(a) val=half td=88n fall=1
+ targ v(s) val=half td=88n fall=1
.meas tran d44_b_s trig v(b) val=half td=88n fall=1
+ targ v(s) val=half td=88n fall=1
.meas tran d44_ci_s trig v(ci) val=half td=88n fall=1
+ targ v(s) val=half td=88n fall=1
.meas tran d44_a_co trig v(a) val=half td=88n fall=1
+ targ v(co) val=half td=88n fall=1
.meas tran d44_b_co trig v(b) val=half td=88n fall=1
+ targ v(co) val=half td=88n fall=1
.meas tran d44_ci_co trig v(ci) val=half td=88n fall=1
+ targ v(co) val=half td=88n fall=1
.meas tran d45_a_co trig v(a) val=half td=90n rise=1
+ targ v(co) val=half td=90n rise=1
.meas tran d45_b_co trig v(b) val=half td=90n rise=1
+ targ v(co) val=half td=90n rise=1
.meas tran d46_a_co trig v(a) val=half td=92n fall=1
+ targ v(co) val=half td=92n fall=1
.meas tran d46_b_co trig v(b) val=half td=92n fall=1
+ targ v(co) val=half td=92n fall=1
.meas tran d47_a_co trig v(a) val=half td=94n rise=1
+ targ v(co) val=half td=94n rise=1
.meas tran d47_ci_co trig v(ci) val=half td=94n rise=1
+ targ v(co) val=half td=94n rise=1
.meas tran d48_a_co trig v(a) val=half td=96n fall=1
+ targ v(co) val=half td=96n fall=1
.meas tran d48_ci_co trig v(ci) val=half td=96n fall=1
+ targ v(co) val=half td=96n fall=1
.meas tran d49_a_s trig v(a) val=half td=98n rise=1
+ targ v(s) val=half td=98n rise=1
.meas tran d50_a_s trig v(a) val=half td=100n fall=1
+ targ v(s) val=half td=100n fall=1
.meas tran d51_b_co trig v(b) val=half td=102n rise=1
+ targ v(co) val=half td=102n rise=1
.meas tran d51_ci_co trig v(ci) val=half td=102n rise=1
+ targ v(co) val=half td=102n rise=1
.meas tran d52_b_co trig v(b) val=half td=104n fall=1
+ targ v(co) val=half td=104n fall=1
.meas tran d52_ci_co trig v(ci) val=half td=104n fall=1
+ targ v(co) val=half td=104n fall=1
.meas tran d53_b_s trig v(b) val=half td=106n rise=1
+ targ v(s) val=half td=106n rise=1
.meas tran d54_b_s trig v(b) val=half td=108n fall=1
+ targ v(s) val=half td=108n fall=1
.meas tran d55_ci_s trig v(ci) val=half td=110n rise=1
+ targ v(s) val=half td=110n rise=1
.meas tran d56_ci_s trig v(ci) val=half td=112n fall=1
+ targ v(s) val=half td=112n fall=1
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
