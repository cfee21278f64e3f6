* Level-up with VDDL absent while VDD ramps: where does the output settle
* Plan's structure: lv inverter on VDDL, hv pull-downs, cross-coupled hv pmos.
* Sizes are placeholders; only the undefined state is of interest.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.param cout=10f cbar=2f
vdd vdd 0 pwl(0 0 10u 3.3 12u 3.3)
vddl vddl 0 0
va a 0 0
* thin-oxide inverter without its supply
xpl an a vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xnl an a 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* hv pull-downs and cross-coupled pmos; out is RESET_B
xn1 outb a 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xn2 out an 0 0 sg13_hv_nmos w=2u l=0.45u ng=1 m=1
xp1 outb out vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
xp2 out outb vdd vdd sg13_hv_pmos w=0.6u l=0.4u ng=1 m=1
cl1 out 0 {cout}
cl2 outb 0 {cbar}
.temp 25
.options num_threads=1 method=gear
.tran 10n 12u
.control
foreach c 10f 2f
alterparam cout=$c
reset
run
meas tran out_end find v(out) at=12u
meas tran outb_end find v(outb) at=12u
end
.endc
.end
