* Chain of extracted ebtaper_nand3_1, input A, at typ_3p30V_25C
.lib cornerMOShv.lib mos_tt
.include ebtaper_nand3_1.spice
.temp 25
.options method=gear num_threads=1

* a side load, itself loaded with four NAND3 A inputs
.subckt side a vdd vss
xg a vdd vdd y vdd vss ebtaper_nand3_1
xl1 y vdd vdd z1 vdd vss ebtaper_nand3_1
xl2 y vdd vdd z2 vdd vss ebtaper_nand3_1
xl3 y vdd vdd z3 vdd vss ebtaper_nand3_1
xl4 y vdd vdd z4 vdd vss ebtaper_nand3_1
.ends side

* a chain stage: the gate, B and C high, and three side loads on its output,
* so that it drives four A inputs
.subckt stage a y vdd vss
xg a vdd vdd y vdd vss ebtaper_nand3_1
xs1 y vdd vss side
xs2 y vdd vss side
xs3 y vdd vss side
.ends stage

vdd vdd 0 3.3
vin n0 0 pulse(0 3.3 1n 100p 100p 4n 10n)
x1 n0 n1 vdd 0 stage
x2 n1 n2 vdd 0 stage
x3 n2 n3 vdd 0 stage
x4 n3 n4 vdd 0 stage
x5 n4 n5 vdd 0 stage
x6 n5 n6 vdd 0 stage
xe n6 vdd 0 side

.tran 1p 9n 0 5p
* stages 3 to 5, both edges
.meas tran d3_fall trig v(n2) val=1.65 rise=1 targ v(n3) val=1.65 fall=1
.meas tran d3_rise trig v(n2) val=1.65 fall=1 targ v(n3) val=1.65 rise=1
.meas tran d4_fall trig v(n3) val=1.65 rise=1 targ v(n4) val=1.65 fall=1
.meas tran d4_rise trig v(n3) val=1.65 fall=1 targ v(n4) val=1.65 rise=1
.meas tran d5_fall trig v(n4) val=1.65 rise=1 targ v(n5) val=1.65 fall=1
.meas tran d5_rise trig v(n4) val=1.65 fall=1 targ v(n5) val=1.65 rise=1
.meas tran stage_rise param='(d3_rise+d4_rise+d5_rise)/3'
.meas tran stage_fall param='(d3_fall+d4_fall+d5_fall)/3'
.meas tran stage param='(stage_rise+stage_fall)/2'
.end
