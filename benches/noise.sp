tupintegrator noise bench: integration-node current at the highest gain, offset off

.include $ROOT/spice/tia_channel.spice
.include $ROOT/benches/column_line.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution dc 0 ac 1

* references
ibias ibias 0 1u
ioff ioff 0 0

* the node is held mid-window by the reset switch, whose source current is the node current
vreset_source vreset_source 0 1.35
vsense vreset_source vreset_sense 0
rreset_source vreset_sense vreset 1k
hsense sense 0 vsense 1

* bypass, integrating, reset closed, selected, offset off
vhigh high 0 {vdd}
rbypass high bypass 1k
rintegrate high integrate 1k
rreset high reset 1k
rselect high select 1k
rdiv4 div4 0 1k
rdiv8 div8 0 1k
rdiv16 div16 0 1k
rdiv32 div32 0 1k
radd add 0 1k
rsubtract subtract 0 1k

xdut vdd 0 elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1

* no input
alter iin dc = 0
noise v(sense) iin dec 20 1 1g 1
setplot previous
wrdata noise_0.dat onoise_spectrum

* full scale of the range
alter iin dc = 9n
noise v(sense) iin dec 20 1 1g 1
setplot previous
wrdata noise_9n.dat onoise_spectrum
.endc
.end
