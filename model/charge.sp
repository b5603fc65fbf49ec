tupintegrator model bench: the integration node's ramp in bypass and its read at col, three input currents

.include $ROOT/benches/column_line.spice
.options method=gear rshunt=1e12
.include $ROOT/benches/start_channel.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm, its current steady from the operating point on
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution dc 0

* references, offset off, the node reset high as for bypass
ibias ibias 0 1u
ioff ioff 0 0
vreset_source vreset_source 0 1.85
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* reset to 0.5 us, integration from 0.7 to 5.7 us, read from 5.9 to 6.5 us
vreset_phase reset_source 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0)
rreset reset_source reset 1k
vintegrate integrate_source 0 pwl(0 0 0.7u 0 0.701u {vdd} 5.7u {vdd} 5.701u 0)
rintegrate integrate_source integrate 1k
vselect select_source 0 pwl(0 0 5.9u 0 5.901u {vdd})
rselect select_source select 1k

* bypass
vhigh high 0 {vdd}
rbypass high bypass 1k
rdiv4 div4 0 1k
rdiv8 div8 0 1k
rdiv16 div16 0 1k
rdiv32 div32 0 1k
radd add 0 1k
rsubtract subtract 0 1k

xdut vdd 0 elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

xcolumn col vdd column_line

* the same charge as 0, 3 and 6 nA over 25 us
.control
set num_threads=1
save v(xdut.node) v(col) v(elec) v(vreset)
let ramp_time = 3u
let integration_time = 5u
print ramp_time integration_time

alter iin dc=0
tran 5n 6.5u 0 20n
meas tran node_start_0 find v(xdut.node) at=1.7u
meas tran node_end_0 find v(xdut.node) at=4.7u
meas tran node_read_0 find v(xdut.node) at=6.45u
meas tran electrode_0 find v(elec) at=3.2u
meas tran reset_level_0 find v(vreset) at=0.4u
let input_current_0 = 0
print input_current_0 node_start_0 node_end_0 node_read_0 electrode_0 reset_level_0

alter iin dc=15n
tran 5n 6.5u 0 20n
meas tran node_start_1 find v(xdut.node) at=1.7u
meas tran node_end_1 find v(xdut.node) at=4.7u
meas tran node_read_1 find v(xdut.node) at=6.45u
meas tran electrode_1 find v(elec) at=3.2u
meas tran reset_level_1 find v(vreset) at=0.4u
let input_current_1 = 15e-9
print input_current_1 node_start_1 node_end_1 node_read_1 electrode_1 reset_level_1

alter iin dc=30n
tran 5n 6.5u 0 20n
meas tran node_start_2 find v(xdut.node) at=1.7u
meas tran node_end_2 find v(xdut.node) at=4.7u
meas tran node_read_2 find v(xdut.node) at=6.45u
meas tran electrode_2 find v(elec) at=3.2u
meas tran reset_level_2 find v(vreset) at=0.4u
let input_current_2 = 30e-9
print input_current_2 node_start_2 node_end_2 node_read_2 electrode_2 reset_level_2
.endc
.end
