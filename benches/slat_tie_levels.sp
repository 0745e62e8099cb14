slat_tie levels

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0

* DEVICE AND LOAD
* Each output carries 1 uA away from its own rail.
Xdut hi lo vdd vss slat_tie
Ihi hi 0 1u
Ilo vdd lo 1u

.tran 1p 2n

* LEVELS
.meas tran hi_v find v(hi) at=1.9n
.meas tran lo_v find v(lo) at=1.9n
.meas tran errors param='(hi_v < 0.9*vdd) + (lo_v > 0.1*vdd)'

.end
