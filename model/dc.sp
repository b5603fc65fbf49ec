tupintegrator model bench: mirror ratios, offset gains, integration window and readout transfer at DC

.include $ROOT/benches/column_line.spice
.options method=gear rshunt=1e12
.include $ROOT/benches/start_channel.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution dc 0

* references. The node is held at vreset through the closed reset switch, so the current into
* the integrator is read at the vreset source
ibias ibias 0 1u
ioff ioff 0 dc 0
vreset vreset 0 dc 1.85

* controls through 1 kohm, set for each case below
vreset_phase reset_source 0 dc {vdd}
rreset reset_source reset 1k
vintegrate integrate_source 0 dc {vdd}
rintegrate integrate_source integrate 1k
vselect select_source 0 dc {vdd}
rselect select_source select 1k
vbypass bypass_source 0 dc {vdd}
rbypass bypass_source bypass 1k
vdiv4 div4_source 0 dc 0
rdiv4 div4_source div4 1k
vdiv8 div8_source 0 dc 0
rdiv8 div8_source div8 1k
vdiv16 div16_source 0 dc 0
rdiv16 div16_source div16 1k
vdiv32 div32_source 0 dc 0
rdiv32 div32_source div32 1k
vadd add_source 0 dc 0
radd add_source add 1k
vsubtract subtract_source 0 dc 0
rsubtract subtract_source subtract 1k

xdut vdd 0 elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
set wr_singlescale
option numdgt=9
save v(vdd) v(elec) v(col) v(xdut.node) i(vreset)
optran 1 1 1 100n 1m 0

* bypass at 6 nA with select high: M2's current against its drain and the readout's transfer, both
* with the node forced through the reset switch
alter iin dc=6n
dc vreset 0.2 2.6 0.1
wrdata bypass_window.txt i(vreset) v(xdut.node) v(col) v(elec)
let supply = v(vdd)[0]
set supply = "$&supply"

* divided ranges with the offset off: ratio and standing sink over each range's positive span
alter vreset dc=0.65
alter vbypass dc=0
alter vintegrate dc=$supply
alter vselect dc=0
alter vdiv4 dc=$supply
dc iin 0 0.5u 0.25u
wrdata div4_input.txt i(vreset) v(elec)
alter vdiv4 dc=0
alter vdiv8 dc=$supply
dc iin 0 1u 0.5u
wrdata div8_input.txt i(vreset) v(elec)
alter vdiv8 dc=0
alter vdiv16 dc=$supply
dc iin 0 2u 1u
wrdata div16_input.txt i(vreset) v(elec)
alter vdiv16 dc=0
alter vdiv32 dc=$supply
dc iin 0 4u 2u
wrdata div32_input.txt i(vreset) v(elec)

* r32 with 5.2 uA added: the bipolar span, then the output against the node at +4 uA
alter ioff dc=1.3u
alter vadd dc=$supply
dc iin -4u 4u 2u
wrdata div32_add_input.txt i(vreset) v(elec)
alter iin dc=4u
dc vreset 0.4 $supply 0.1
wrdata div32_window.txt i(vreset) v(xdut.node)

* r32 with 5.2 uA subtracted, above the range's lowest M2 current
alter vreset dc=0.65
alter vadd dc=0
alter vsubtract dc=$supply
dc iin 7u 9u 1u
wrdata div32_subtract_input.txt i(vreset) v(elec)
.endc
.end
