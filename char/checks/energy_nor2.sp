* ebtaper_nor2_1 A to Y, supply charge over each output edge
.include point.sp
.options method=gear num_threads=1

vdd vdd 0 {vdd}
vb b 0 0
va a 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
xdut a b y vdd 0 ebtaper_nor2_1
cload y 0 {load}

* Static copies give the leakage of either output level, because the driven
* copy's supply current still decays long after an edge.
vhigh_supply high_supply 0 {vdd}
xhigh 0 0 high_y high_supply 0 ebtaper_nor2_1
vlow_supply low_supply 0 {vdd}
vlow_a low_a 0 {vdd}
xlow low_a 0 low_y low_supply 0 ebtaper_nor2_1

.tran 1p {stop} 0 1p
.meas tran fall_charge integ i(vdd) from={first} to={second}
.meas tran rise_charge integ i(vdd) from={second} to={third}
.meas tran high_current find i(vhigh_supply) at={first}
.meas tran low_current find i(vlow_supply) at={first}
.meas tran low_level find v(y) at={second}
.meas tran high_level find v(y) at={third}
.end
