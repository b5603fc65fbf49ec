tupintegrator overload bench: a 20 nA spike for one bypass sample, then the electrode's recovery

.include $ROOT/benches/column_line.spice
* KLU with a 100 Tohm node shunt runs 26 to 63 % faster than Sparse 1.3 with the configuration's
* 1e15 ohm. The loop bench's 1 Tohm shunt would move the recovery by 0.2 us.
.options method=gear klu rshunt=1e14

.include $ROOT/benches/start_channel.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G

* a 20 nA spike over the whole second sample, with 1 us edges
iin elec solution pwl(0 0 26u 0 27u 20n 50u 20n 51u 0)

* references
ibias ibias 0 1u
ioff ioff 0 0
vreset_source vreset_source 0 1.85
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* sequencer phases at 24 MHz: 2 clocks of reset, a guard clock, 600 of integration, 13 of read
vbypass bypass_source 0 {vdd}
rbypass bypass_source bypass 1k
vreset_phase reset_source 0 pulse({vdd} 0 {2/24e6} 1n 1n {614/24e6 - 1n} {616/24e6})
rreset reset_source reset 1k
vintegrate integrate_source 0 pulse(0 {vdd} {3/24e6} 1n 1n {600/24e6 - 1n} {616/24e6})
rintegrate integrate_source integrate 1k
vselect select_source 0 pulse(0 {vdd} {603/24e6} 1n 1n {13/24e6 - 1n} {616/24e6})
rselect select_source select 1k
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
save v(elec)
tran 20n 1.2m 0 200n
wrdata overload.dat v(elec)
.endc
.end
