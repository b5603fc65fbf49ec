tupintegrator electrode step bench: division 32, offset add, 0 to +4 uA and 0 to -4 uA with 1 us edges

.include $ROOT/benches/column_line.spice
.options method=gear klu rshunt=1e12
* a 1 Tohm shunt on every node (1 pS, a thousandth of the electrode's own 1 Gohm) in place of the
* configuration's 1e15 ohm: with 1e15 the operating point at ss_cold needed the transient fallback

.include $ROOT/benches/start_channel.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G

* +4 uA at 20 us, back to 0 at 35 us, -4 uA at 50 us
iin elec solution pwl(0 0 20u 0 21u 4u 35u 4u 36u 0 50u 0 51u -4u)

* references: offset in add mode at 5.2 uA, a quarter of it on the pin
ibias ibias 0 1u
ioff ioff 0 1.3u
vreset_source vreset_source 0 0.65
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* sequencer phases at 24 MHz: 40 clocks a sample, 2 of reset, a guard clock, 24 of integration, 13 of read
vreset_phase reset_source 0 pulse({vdd} 0 {2/24e6} 1n 1n {38/24e6 - 1n} {40/24e6})
rreset reset_source reset 1k
vintegrate integrate_source 0 pulse(0 {vdd} {3/24e6} 1n 1n {24/24e6 - 1n} {40/24e6})
rintegrate integrate_source integrate 1k
vselect select_source 0 pulse(0 {vdd} {27/24e6} 1n 1n {13/24e6 - 1n} {40/24e6})
rselect select_source select 1k

* division 32, offset add
vhigh high 0 {vdd}
rbypass bypass 0 1k
rdiv4 div4 0 1k
rdiv8 div8 0 1k
rdiv16 div16 0 1k
rdiv32 high div32 1k
radd high add 1k
rsubtract subtract 0 1k

xdut vdd 0 elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
save v(elec)
tran 20n 66u 0 20n
wrdata electrode_step.dat v(elec)
.endc
.end
