* ebtaper_dlhrq_1 setup of a rising D to the falling GATE: one latch sees D
* rise just before its setup time, the other just after
.include point.sp
.options method=gear num_threads=1
.param ramp_d={slew_d/0.6} ramp_g={slew_g/0.6} closing=3n

vdd vdd 0 {vdd}
vrb rb 0 {vdd}
vgate gate 0 pwl(0 {vdd} {closing-ramp_g/2} {vdd} {closing+ramp_g/2} 0)
vearly d_early 0 pwl(0 0 {closing-early-ramp_d/2} 0 {closing-early+ramp_d/2} {vdd})
vlate d_late 0 pwl(0 0 {closing-late-ramp_d/2} 0 {closing-late+ramp_d/2} {vdd})
xearly d_early gate rb q_early vdd 0 ebtaper_dlhrq_1
xlate d_late gate rb q_late vdd 0 ebtaper_dlhrq_1
cearly q_early 0 4f
clate q_late 0 4f

.tran 2p 6n 0 2p
.meas tran early_level find v(q_early) at=6n
.meas tran late_level find v(q_late) at=6n
.meas tran gate_level find v(gate) at=6n
.end
