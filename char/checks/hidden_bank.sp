* ebtaper_bank2: energy of the D and OE edges of one bit that move no output.
* point.sp places the bank with the bit under test on the nodes d, oe, gate,
* reset_b, pgate and ngate and every other bit held cleared.  RESET_B rises
* while GATE stays low, so the latch holds OE low, PGATE high and NGATE low;
* then D rises and falls, and OE rises and falls, each edge in its own window.
.include point.sp
.options method=gear num_threads=1
.param ramp={slew/0.6} t0=0.5n t1=3n window=4n
.param t2={t1+window} t3={t2+window} t4={t3+window} stop={t4+window}

vdd vdd 0 {vdd}
vreset_b reset_b 0 pwl(0 0 {t0} 0 {t0+ramp} {vdd})
vgate gate 0 0
vd d 0 pwl(0 0 {t1} 0 {t1+ramp} {vdd} {t2} {vdd} {t2+ramp} 0)
voe oe 0 pwl(0 0 {t3} 0 {t3+ramp} {vdd} {t4} {vdd} {t4+ramp} 0)
cpgate pgate 0 {load}
cngate ngate 0 {load}

.tran 2p {stop} 0 20p
.meas tran static_current find i(vdd) at={t1-0.1n}
.meas tran d_rise_charge integ i(vdd) from={t1} to={t2}
.meas tran d_fall_charge integ i(vdd) from={t2} to={t3}
.meas tran oe_rise_charge integ i(vdd) from={t3} to={t4}
.meas tran oe_fall_charge integ i(vdd) from={t4} to={stop}
.meas tran input_slew trig v(d) val={0.2*vdd} rise=1 targ v(d) val={0.8*vdd} rise=1
.meas tran pgate_low min v(pgate) from={t1} to={stop}
.meas tran ngate_high max v(ngate) from={t1} to={stop}
.end
