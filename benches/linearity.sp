tupintegrator linearity bench: division 32, tint 1 us, nine levels from -4 to +4 uA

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

* nine levels of 5 us each, once the sequencer has left its power-up range
iin elec solution pwl(0 0 2.5u 0 3.5u -4u 10u -4u 11u -3u 15u -3u 16u -2u 20u -2u 21u -1u 25u -1u
+ 26u 0 30u 0 31u 1u 35u 1u 36u 2u 40u 2u 41u 3u 45u 3u 46u 4u)

* references: offset in add mode at 5.2 uA, a quarter of it on the pin
ibias ibias 0 1u
ioff ioff 0 1.3u
vreset_source vreset_source 0 0.65
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* reset from the core logic
vrst rst_source 0 pwl(0 0 0.2u 0 0.201u {vdd_logic})
xrst rst_n rst_source vdd_logic 0 sg13g2_buf_2

* division 32, offset add, 1 us
rrange0 range0 0 10k
rrange1 range1 0 10k
rrange2 range2 vdd_logic 10k
roffset0 offset0 vdd_logic 10k
roffset1 offset1 0 10k
rtint0 tint0 0 10k
rtint1 tint1 0 10k
rsaturated saturated 0 10k

xsystem vdd 0 vdd_logic elec col vreset ibias ioff rst_n
+ range0 range1 range2 offset0 offset1 tint0 tint1 saturated sample_valid sample_done tia_system

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
save v(col) v(sample_done)
tran 20n 55u

* the last sample read before each level ends
let sample_period = 40 / 24e6
let levels = vector(9)
let reads = vector(9)
let level = 0
while level < 9
  let level_end = 9.8e-6 + 5e-6 * level
  let rise = floor((level_end - 0.4e-6) / sample_period)
  meas tran read$&level find v(col) when v(sample_done)=0.6 rise=$&rise
  let levels[level] = (level - 4) * 1e-6
  let reads[level] = read$&level
  let level = level + 1
end

setplot new
let current = tran1.levels
let col = tran1.reads
wrdata linearity.dat current col
.endc
.end
