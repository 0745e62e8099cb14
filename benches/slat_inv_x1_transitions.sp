slat_inv_x1 transitions

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* STIMULUS
* A = 0 1 0, 2 ns a vector, straight ramps of 50 ps from 20% to 80%
.param ramp = '50p/0.6'
Va a 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 4n {vdd} {4n+ramp} 0)

* DEVICE AND LOAD
Xdut a y vdd vss slat_inv_x1
Cy y 0 5f

.tran 1p 6n

* OUTPUT AT THE END OF EACH VECTOR
.meas tran y_v0 find v(y) at=1.9n
.meas tran y_v1 find v(y) at=3.9n
.meas tran y_v2 find v(y) at=5.9n
.meas tran errors param='(y_v0 < 0.9*vdd) + (y_v1 > 0.1*vdd) + (y_v2 < 0.9*vdd)'

.end
