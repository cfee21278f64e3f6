* ebtaper_dlhrq_1 GATE toggling while D and Q are low: supply charge over
* each GATE edge, with no output edge
.include point.sp
.options method=gear num_threads=1

vdd vdd 0 {vdd}
vd d 0 0
vrb rb 0 {vdd}
vgate gate 0 pwl(0 0 {first} 0 {first+ramp} {vdd} {second} {vdd} {second+ramp} 0)
xdut d gate rb q vdd 0 ebtaper_dlhrq_1
cload q 0 {load}

* A static copy, transparent with D low, gives the leakage.
vstatic_supply static_supply 0 {vdd}
xstatic 0 rb rb static_q static_supply 0 ebtaper_dlhrq_1

.tran 1p {stop} 0 1p
.meas tran rise_charge integ i(vdd) from={first} to={second}
.meas tran fall_charge integ i(vdd) from={second} to={third}
.meas tran static_current find i(vstatic_supply) at={first}
.meas tran input_slew trig v(gate) val={0.2*vdd} rise=1 targ v(gate) val={0.8*vdd} rise=1
.meas tran q_level find v(q) at={third}
.meas tran q_peak max v(q) from=0 to={third}
.end
