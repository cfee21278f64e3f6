* ebtaper_slice GATE pulse: three slices hold the enable cleared with OE and
* D high and see a GATE pulse, wide in the first, of the tabled minimum width
* in the second and of 70% of it in the third
.include point.sp
.options method=gear reltol=1e-4 num_threads=1
.param ramp={slew/0.6} tg=3n wide=2n

* a pulse whose 50% points lie width apart; below a full ramp it is the
* triangle that crosses 50% at the same two times
.param peak_min={vdd*min(1,(width+ramp)/(2*ramp))}
.param peak_short={vdd*min(1,(0.7*width+ramp)/(2*ramp))}

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vreset_b reset_b 0 pwl(0 0 50p 0 70p {vdd})
vwide gate_wide 0 pwl(0 0 {tg-wide-ramp/2} 0 {tg-wide+ramp/2} {vdd} {tg-ramp/2} {vdd} {tg+ramp/2} 0)
vmin gate_min 0 pwl(0 0 {tg-width-ramp/2} 0 {min(tg-width+ramp/2,tg-width/2)} {peak_min}
+ {max(tg-ramp/2,tg-width/2+1f)} {peak_min} {tg+ramp/2} 0)
vshort gate_short 0 pwl(0 0 {tg-0.7*width-ramp/2} 0 {min(tg-0.7*width+ramp/2,tg-0.35*width)} {peak_short}
+ {max(tg-ramp/2,tg-0.35*width+1f)} {peak_short} {tg+ramp/2} 0)
xwide high high gate_wide reset_b pgate_wide ngate_wide vdd 0 ebtaper_slice
xmin high high gate_min reset_b pgate_min ngate_min vdd 0 ebtaper_slice
xshort high high gate_short reset_b pgate_short ngate_short vdd 0 ebtaper_slice
cpwide pgate_wide 0 {load}
cnwide ngate_wide 0 {nload}
cpmin pgate_min 0 {load}
cnmin ngate_min 0 {nload}
cpshort pgate_short 0 {load}
cnshort ngate_short 0 {nload}

.tran 2p 8n 0 5p
.meas tran wide_cross when v(pgate_wide)={vdd/2} fall=1
.meas tran min_cross when v(pgate_min)={vdd/2} fall=1
.meas tran min_level find v(pgate_min) at=8n
.meas tran short_level find v(pgate_short) at=8n
.meas tran gate_level find v(gate_min) at=8n
.end
