tupintegrator offset bench: add and subtract current in r32 against four times the ioff pin

* supplies
vdd vdd 0 {vdd}

* electrode held at its bias
velec elec 0 0.64

* references: the 1 uA bias on its pmos diode as in tia_input, ioff at 1.3 uA for 5.2 uA of offset
xbias ibias ibias vdd vdd sg13_hv_pmos w=1u l=8u ng=1 m=1
ibias ibias 0 1u
ioff ioff 0 1.3u

* division 32, offset lines set for each case below
vhigh high 0 {vdd}
rbypass bypass 0 1k
rbypass_b high bypass_b 1k
rdiv4 div4 0 1k
rdiv4_b high div4_b 1k
rdiv8 div8 0 1k
rdiv8_b high div8_b 1k
rdiv16 div16 0 1k
rdiv16_b high div16_b 1k
rdiv32 high div32 1k
rdiv32_b div32_b 0 1k
vadd add_source 0 dc {vdd}
radd add_source add 1k
vadd_b add_b_source 0 dc 0
radd_b add_b_source add_b 1k
vsubtract subtract_source 0 dc 0
rsubtract subtract_source subtract 1k
vsubtract_b subtract_b_source 0 dc {vdd}
rsubtract_b subtract_b_source subtract_b 1k

xdut vdd 0 elec ioff ibias add add_b subtract subtract_b bypass bypass_b div4 div4_b div8 div8_b
+ div16 div16_b div32 div32_b tia_offset

.control
set num_threads=1
save i(velec) v(vdd)
op
let supply = v(vdd)
let sink = -i(velec)
let r32_add_error_pct = (sink / (4 * 1.3e-6) - 1) * 100
print r32_add_error_pct

* subtract, sourced into the electrode
alter vadd dc=0
alter vadd_b dc=$&supply
alter vsubtract dc=$&supply
alter vsubtract_b dc=0
op
let source = i(velec)
let r32_subtract_error_pct = (source / (4 * 1.3e-6) - 1) * 100
print r32_subtract_error_pct
.endc
.end
