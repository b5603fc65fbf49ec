tupintegrator offset bench: add and subtract current in r32 against four times the ioff pin

* operating points as in the loop bench: a 1 Tohm node shunt, a start near the bias for the open
* booster output and its drain, gmin stepping straight away in steps of 2, and a 1 ms transient
* fallback
.options method=gear rshunt=1e12 klu noopiter gminfactor=2
.nodeset v(boost)=1.45 v(xdut.xinput_booster_drain)=0.8

* supplies
vdd vdd 0 {vdd}

* electrode held at its bias, and M2 held off through the gate pin so that the electrode's
* source carries the offset current alone (the booster drives boost, which is left open)
velec elec 0 0.64
vgate gate 0 0

* references: the 1 uA bias into the channel's pmos diode, ioff at 1.3 uA for 5.2 uA of offset
ibias ibias 0 1u
ioff ioff 0 1.3u

* division 32, the sequencer's other lines low, offset lines set for each case below
vhigh high 0 {vdd}
rbypass bypass 0 1k
rdiv4 div4 0 1k
rdiv8 div8 0 1k
rdiv16 div16 0 1k
rdiv32 high div32 1k
rreset reset 0 1k
rintegrate integrate 0 1k
rselect select 0 1k
vreset vreset 0 0.65
ccolumn col 0 1p
vadd add_source 0 dc {vdd}
radd add_source add 1k
vsubtract subtract_source 0 dc 0
rsubtract subtract_source subtract 1k

xdut vdd 0 elec boost gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

.control
set num_threads=1
save i(velec) v(vdd)
optran 1 1 1 100n 1m 0
op
let supply = v(vdd)
let sink = -i(velec)
let r32_add_error_pct = (sink / (4 * 1.3e-6) - 1) * 100
print r32_add_error_pct

* subtract, sourced into the electrode
alter vadd dc=0
alter vsubtract dc=$&supply
op
let source = i(velec)
let r32_subtract_error_pct = (source / (4 * 1.3e-6) - 1) * 100
print r32_subtract_error_pct
.endc
.end
