tupintegrator start-up bench: both supplies from zero with the sequencer acting, highest gain at 4.5 nA

.include $ROOT/spice/tia_system.spice
.include $ROOT/benches/column_line.spice
* ngspice's default chgtol of 1e-14 C is more than most nodes here hold (10 fF at 1 V), so the
* step control ignored their edges while the supplies rose and the transient stopped with
* 'timestep too small' (ff, 3.6 V, 0 C with bcs passives, extracted); 1e-18 C brings them under it
* KLU in place of ngspice's Sparse 1.3, which the extracted channel's wiring capacitance slowed
* down at ss_cold, and a 1 Tohm node shunt as in the loop bench, without which KLU stopped at the
* electrode with 'timestep too small'
.options method=gear klu rshunt=1e12 chgtol=1e-18

* supplies ramp from zero in 10 us, from 1 us on
vdd vdd 0 pwl(0 0 1u 0 11u {vdd})
vdd_logic vdd_logic 0 pwl(0 0 1u 0 11u {vdd_logic})

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G

* the electrode current starts once the supplies are up, with a 1 us edge
iin elec solution pwl(0 0 15u 0 16u 4.5n)

* references ramp with the supply that feeds them
ibias ibias 0 pwl(0 0 1u 0 11u 1u)
ioff ioff 0 0
vreset_source vreset_source 0 pwl(0 0 1u 0 11u 1.85)
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* reset from the core logic, released 1 us after the ramp
vrst rst_source 0 pwl(0 0 12u 0 12.001u {vdd_logic})
xrst rst_n rst_source vdd_logic 0 sg13g2_buf_2

* the power-up state: highest gain, offset off, 25 us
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
save v(col) v(sample_done) v(sample_valid) v(elec)
* a 20 ns step limit: with 50 ns the supply ramp stopped with 'timestep too small' at the
* electrode at 4.6 us at ff, 3.6 V, 0 C with bcs passives
tran 20n 325u
wrdata startup_elec.dat v(elec)

* the read of every sample, with its valid flag
* a failed measure keeps its old value, so a missing read is marked with a flag of -1
let reads = vector(12)
let flags = vector(12)
let sample = 1
while sample <= 12
  let done_time = -1
  meas tran done_time when v(sample_done)=0.6 rise=$&sample
  if done_time > 0
    meas tran done_col find v(col) at=$&done_time
    meas tran done_flag find v(sample_valid) at=$&done_time
    let reads[sample - 1] = done_col
    let flags[sample - 1] = done_flag
  else
    let flags[sample - 1] = -1
  end
  let sample = sample + 1
end

setplot new
let col = tran1.reads
let valid = tran1.flags
wrdata startup_reads.dat col valid
.endc
.end
