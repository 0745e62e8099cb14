slat_inv_x1 transitions
* Written by python -m slat.bench from its cell table and templates/bench/transitions.sp.j2; do not edit.

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* {A} read as A, 2 ns a vector, straight ramps of 50 ps from 20% to 80%.
* The 3 vectors make an Eulerian circuit of the complete directed graph on the input vectors,
* so every ordered pair of distinct vectors follows once.
* 0 1 0
.param ramp = '50p/0.6'
Va a_in 0 pwl(0 0
+ 2n 0 {2n+ramp} {vdd}
+ 4n {vdd} {4n+ramp} 0
+ 6n 0)

* INPUT DRIVERS
Xdrv_a1 a_in a_mid vdd vss slat_inv_x1
Xdrv_a2 a_mid a vdd vss slat_inv_x1

* DEVICE AND LOAD
Xdut a y vdd vss slat_inv_x1
Cy y 0 5f

* At most 10 ps a step. The 1 ps that .tran 1p implies would make ngspice's least step 1e-23 s,
* finer than the resolution of a time beyond 60 ns.
.tran 1p 6n 0 10p

* EXPECTED LEVELS
* Each bit is an ideal input past VDD/2.
Bbit_a bit_a 0 v = u(v(a_in) - 0.5*vdd)
By_expected y_expected 0 v = (1 - v(bit_a))

* SAMPLE WINDOWS
* 50 ps flat from 100 ps before each vector ends, with 1 ps edges, so each window has 51 ps of area.
Vsample sample 0 pulse(0 1 1900p 1p 1p 50p 2n)
.param window_area = 51p

* LEVELS IN THE WINDOWS
* wrong rises by 1 in a window for each output more than 10% of VDD from its expected rail.
* A level is pushed 2 VDD away outside the windows where its node should be high (or low),
* so that min and max over the whole run find the level at the end of a vector.
Bwrong wrong 0 v = v(sample)*(
+ u(abs(v(y) - vdd*v(y_expected)) - 0.1*vdd))
By_high y_high_gated 0 v = v(y) + 2*vdd*(1 - v(sample)*v(y_expected))
By_low y_low_gated 0 v = v(y) - 2*vdd*(1 - v(sample)*(1 - v(y_expected)))

* OUTPUT AT THE END OF EACH VECTOR
.meas tran wrong_area integ v(wrong) from=0 to=6n
.meas tran errors param='wrong_area/window_area'
.meas tran y_high min v(y_high_gated)
.meas tran y_low max v(y_low_gated)

* SWING
.meas tran swing_out param='(y_high - y_low)/vdd'

* DELAYS
* From each changing input's VDD/2 crossing at the cell, after its two drivers, to the first crossing of
* each changing output in its new direction. The largest over the inputs of a transition is the delay
* from the earliest input, and the largest over every transition is the cell's worst delay.
.param half = 'vdd/2'
.meas tran d1_a_y trig v(a) val=half td=2n rise=1
+ targ v(y) val=half td=2n fall=1
.meas tran d2_a_y trig v(a) val=half td=4n fall=1
+ targ v(y) val=half td=4n rise=1
.meas tran delay_group1 param='max(d1_a_y, d2_a_y)'
.meas tran delay_worst param='delay_group1'

.end
