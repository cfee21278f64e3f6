* Slice function test case: clear, transparent, held and disabled phases of ebtaper_slice at tt, 3.3 V
* The test prepends the models and the slice netlist.

vdd vdd 0 3.3
* clear until 20 ns, then transparent; GATE falls at 60 ns and OE at 65 ns,
* so EN is held high; GATE rises again at 100 ns and EN follows OE low
vreset_b reset_b 0 pwl(0 0 20n 0 20.1n 3.3)
vgate gate 0 pwl(0 3.3 60n 3.3 60.1n 0 100n 0 100.1n 3.3)
voe oe 0 pwl(0 3.3 65n 3.3 65.1n 0)
vd d 0 pwl(0 3.3 40n 3.3 40.1n 0 80n 0 80.1n 3.3 120n 3.3 120.1n 0)

xdut d oe gate reset_b pgate ngate vdd 0 ebtaper_slice
cpgate pgate 0 0.42p
cngate ngate 0 0.15p

.options method=gear num_threads=1
.tran 10p 140n 0 50p

* levels at the end of each phase
.meas tran pgate_clear find v(pgate) at=19n
.meas tran ngate_clear find v(ngate) at=19n
.meas tran pgate_high find v(pgate) at=39n
.meas tran ngate_high find v(ngate) at=39n
.meas tran pgate_low find v(pgate) at=59n
.meas tran ngate_low find v(ngate) at=59n
.meas tran pgate_held_low find v(pgate) at=79n
.meas tran ngate_held_low find v(ngate) at=79n
.meas tran pgate_held_high find v(pgate) at=99n
.meas tran ngate_held_high find v(ngate) at=99n
.meas tran pgate_off_high find v(pgate) at=119n
.meas tran ngate_off_high find v(ngate) at=119n
.meas tran pgate_off_low find v(pgate) at=139n
.meas tran ngate_off_low find v(ngate) at=139n
.end
