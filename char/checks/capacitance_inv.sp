* ebtaper_inv_1 A, charge into the input over a rising and a falling swing
.include point.sp
.options method=gear num_threads=1

vdd vdd 0 {vdd}
va a 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
xdut a y vdd 0 ebtaper_inv_1

.tran 1p {stop} 0 1p
.meas tran rise_charge integ i(va) from={first} to={second}
.meas tran fall_charge integ i(va) from={second} to={third}
.meas tran low_level find v(y) at={second}
.meas tran high_level find v(y) at={third}
.end
