tupintegrator node capacitance bench: bypass, one 10 us integration at 0 and one at 5 nA, the node's total capacitance from the difference of their slopes

.include $ROOT/benches/column_line.spice
.options method=gear rshunt=1e12
.include $ROOT/benches/start_channel.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm, its current set for each run from the operating point on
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

* reset to 2 us, integration from 3 to 13 us
vreset_phase reset_source 0 pwl(0 {vdd} 2u {vdd} 2.001u 0)
rreset reset_source reset 1k
vintegrate integrate_source 0 pwl(0 0 3u 0 3.001u {vdd} 13u {vdd} 13.001u 0)
rintegrate integrate_source integrate 1k
rselect select 0 1k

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

.control
set num_threads=1
save v(xdut.node)
tran 5n 14u 0 20n
meas tran idle_start find v(xdut.node) at=4u
meas tran idle_end find v(xdut.node) at=12u
let idle = idle_end - idle_start
set idle_slope = $&idle
alter iin dc=5n
tran 5n 14u 0 20n
meas tran signal_start find v(xdut.node) at=4u
meas tran signal_end find v(xdut.node) at=12u
let signal = signal_end - signal_start
let total_ff = 5e-9 * 8e-6 / ($idle_slope - signal) * 1e15
print signal total_ff
.endc
.end
