* Level-up pull-down against pull-up at ss: does a lower VDDL with a higher VDD hurt
* The hv nmos pull-down sees VDDL on its gate, the cross-coupled hv pmos sees
* VDD; both drains at mid-rail.  Widths are unit values, only the ratio counts.
.lib cornerMOShv.lib mos_ss
.param vddl=1.2 vdd=3.0
vgn gn 0 {vddl}
vdn dn 0 {vdd/2}
vsp sp 0 {vdd}
vdp dp 0 {vdd/2}
xn dn gn 0 0 sg13_hv_nmos w=1u l=0.45u ng=1 m=1
xp dp 0 sp sp sg13_hv_pmos w=1u l=0.4u ng=1 m=1
.temp 25
.options num_threads=1
.control
foreach case 1 2
if $case = 1
  alterparam vddl=1.2
  alterparam vdd=3.0
else
  alterparam vddl=1.08
  alterparam vdd=3.6
end
reset
op
let ratio = -i(vdn) / i(vdp)
print -i(vdn) i(vdp)
echo "ratio_$case = $&ratio"
end
.endc
.end
