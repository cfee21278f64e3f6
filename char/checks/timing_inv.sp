* ebtaper_inv_1 A to Y, delay and slew of both output edges
.include point.sp
.options method=gear num_threads=1

vdd vdd 0 {vdd}
va a 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
xdut a y vdd 0 ebtaper_inv_1
cload y 0 {load}

.tran 1p {stop} 0 1p
.meas tran fall_delay trig v(a) val={vdd/2} rise=1 targ v(y) val={vdd/2} fall=1
.meas tran fall_slew trig v(y) val={0.8*vdd} fall=1 targ v(y) val={0.2*vdd} fall=1
.meas tran rise_delay trig v(a) val={vdd/2} fall=1 targ v(y) val={vdd/2} rise=1
.meas tran rise_slew trig v(y) val={0.2*vdd} rise=1 targ v(y) val={0.8*vdd} rise=1
.meas tran input_slew trig v(a) val={0.2*vdd} rise=1 targ v(a) val={0.8*vdd} rise=1
.meas tran low_level find v(y) at={second}
.meas tran high_level find v(y) at={third}
.end
