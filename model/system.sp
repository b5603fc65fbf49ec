tupintegrator model bench: highest gain through the sequencer on transistors, 0, 3 and 6 nA

.include $ROOT/spice/tia_system.spice
.include $ROOT/benches/column_line.spice
* KLU in place of ngspice's Sparse 1.3, which the extracted channel's wiring capacitance slowed
* down at ss_cold, and a 1 Tohm node shunt as in the loop bench, without which KLU stopped at the
* electrode with 'timestep too small'
.options method=gear klu rshunt=1e12

.include $ROOT/benches/start_system.spice

* supplies
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd_logic}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G

* electrode current, 1 us edges inside the samples that are not read
iin elec solution pwl(0 0 38u 0 39u 3n 89u 3n 90u 6n)

* references
ibias ibias 0 1u
ioff ioff 0 0
vreset_source vreset_source 0 1.85
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* reset from the core logic
vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
xrst rst_n rst_source vdd_logic 0 sg13g2_buf_2

* highest gain: bypass, offset off, 25 us
rrange0 range0 0 10k
rrange1 range1 0 10k
rrange2 range2 0 10k
roffset0 offset0 0 10k
roffset1 offset1 0 10k
rtint0 tint0 vdd_logic 10k
rtint1 tint1 vdd_logic 10k
rsaturated saturated 0 10k

xsystem vdd 0 vdd_logic elec col vreset ibias ioff rst_n
+ range0 range1 range2 offset0 offset1 tint0 tint1 saturated sample_valid sample_done tia_system

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
save v(col) v(sample_done) v(xsystem.integrate) v(vdd)
tran 50n 130u

* the integration windows that the channel saw, so a lost control edge cannot pass unseen
let half_supply = v(vdd)[0] / 2
meas tran window_1 trig v(xsystem.integrate) val=$&half_supply rise=1 targ v(xsystem.integrate) val=$&half_supply fall=1
meas tran window_3 trig v(xsystem.integrate) val=$&half_supply rise=3 targ v(xsystem.integrate) val=$&half_supply fall=3
meas tran window_5 trig v(xsystem.integrate) val=$&half_supply rise=5 targ v(xsystem.integrate) val=$&half_supply fall=5
let window_error_ns = max(abs(vector(1) * 0 + window_1 - 25e-6), max(abs(window_3 - 25e-6), abs(window_5 - 25e-6))) * 1e9
print window_error_ns

* read at the end of samples 1, 3 and 5
meas tran col_0 find v(col) when v(sample_done)=0.6 rise=1
meas tran col_3 find v(col) when v(sample_done)=0.6 rise=3
meas tran col_6 find v(col) when v(sample_done)=0.6 rise=5

* volts per nA is mV per pA, and the output falls as the current rises
let transimpedance_mv_per_pa = (col_0 - col_6) / 6
let transimpedance_low_mv_per_pa = (col_0 - col_3) / 3
print transimpedance_mv_per_pa
print transimpedance_low_mv_per_pa
.endc
.end
