* Power-up of ebtaper_slice: VDD ramps from 0 in 10 us with RESET_B, GATE and OE low

vdd vdd 0 pwl(0 0 10u {vdd})

* D low
xlow 0 0 0 0 pgate_low ngate_low vdd 0 ebtaper_slice
cpgate_low pgate_low 0 0.42p
cngate_low ngate_low 0 0.15p

* D high, tied to the rising supply
xhigh vdd 0 0 0 pgate_high ngate_high vdd 0 ebtaper_slice
cpgate_high pgate_high 0 0.42p
cngate_high ngate_high 0 0.15p

.options method=gear num_threads=1
.tran 5n 10u 0 5n

* drive on each driver gate at the end of the ramp
.meas tran ngate_low_v find v(ngate_low) at=10u
.meas tran pgate_low_v find v(pgate_low) at=10u
.meas tran ngate_high_v find v(ngate_high) at=10u
.meas tran pgate_high_v find v(pgate_high) at=10u
.meas tran driver_on_v param='max(max(ngate_low_v, vdd - pgate_low_v), max(ngate_high_v, vdd - pgate_high_v))'
.end
