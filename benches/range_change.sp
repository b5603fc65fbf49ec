tupintegrator range-change bench: range and offset changes through the sequencer, the electrode after each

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

* electrode: 10 pF in parallel with 1 Gohm to the solution, no input current
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution 0

* references that follow the range the sequencer has set, as the array's reference DACs would:
* a quarter of the offset on the ioff pin (5 nA in bypass, 0.65 uA in R4, 5.2 uA in R32) and the
* reset level (1.85 V in bypass, 0.65 V elsewhere)
ibias ibias 0 1u
bioff ioff 0 i = (1.25n * v(xsystem.bypass) + 0.1625u * v(xsystem.div4) + 1.3u * v(xsystem.div32)) / {vdd}
breset_source vreset_source 0 v = 0.65 + 1.2 * v(xsystem.bypass) / {vdd}
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* reset from the core logic
vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
xrst rst_n rst_source vdd_logic 0 sg13g2_buf_2

* settings at core-logic levels, taken by the sequencer at the next sample boundary:
* 0 R32 add 1 us, 15 us bypass off 25 us, 100 us bypass add, 200 us bypass off,
* 305 us R32 add 1 us, 335 us R4 add, 345 us R32 add, 355 us R32 off, 365 us R32 add
vrange0 range0_source 0 pwl(0 0 335u 0 335.005u {vdd_logic} 345u {vdd_logic} 345.005u 0)
rrange0 range0_source range0 10k
rrange1 range1 0 10k
vrange2 range2_source 0 pwl(0 {vdd_logic} 15u {vdd_logic} 15.005u 0 305u 0 305.005u {vdd_logic}
+ 335u {vdd_logic} 335.005u 0 345u 0 345.005u {vdd_logic})
rrange2 range2_source range2 10k
voffset0 offset0_source 0 pwl(0 {vdd_logic} 15u {vdd_logic} 15.005u 0 100u 0 100.005u {vdd_logic}
+ 200u {vdd_logic} 200.005u 0 305u 0 305.005u {vdd_logic} 355u {vdd_logic} 355.005u 0 365u 0
+ 365.005u {vdd_logic})
roffset0 offset0_source offset0 10k
roffset1 offset1 0 10k
vtint tint_source 0 pwl(0 0 15u 0 15.005u {vdd_logic} 305u {vdd_logic} 305.005u 0)
rtint0 tint_source tint0 10k
rtint1 tint_source tint1 10k
rsaturated saturated 0 10k

xsystem vdd 0 vdd_logic elec col vreset ibias ioff rst_n
+ range0 range1 range2 offset0 offset1 tint0 tint1 saturated sample_valid sample_done tia_system

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
* a 20 ns step limit: with 50 ns ngspice stopped with 'timestep too small' where select and
* integrate switch together at the end of an R32 integration
save v(elec) v(xsystem.bypass) v(xsystem.div4) v(xsystem.div32) v(xsystem.add)
tran 20n 375u
wrdata range_change.dat v(elec) v(xsystem.bypass) v(xsystem.div4) v(xsystem.div32) v(xsystem.add)
.endc
.end
