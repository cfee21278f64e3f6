* ebtaper_nand2_1 supply current with A high and B low
.include point.sp
.options num_threads=1

vdd vdd 0 {vdd}
va a 0 {vdd}
vb b 0 0
xdut a b y vdd 0 ebtaper_nand2_1

.control
op
let supply_current = -i(vdd)
let output_level = v(y)
print supply_current output_level
.endc
.end
