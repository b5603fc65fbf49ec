tupintegrator highest-gain linearity bench: bypass, tint 25 us, five levels from 0 to 9 nA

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

* Each edge starts 0.2 us into the integration of a sample that is not read, and the level is read
* at the end of the next sample. The bypass loop settles with a time constant of 7 to 12 us after
* the first step, so an edge later in the unread sample leaves part of its tail in the read one.
iin elec solution pwl(0 0 26.2u 0 27.2u 2.25n 77.53u 2.25n 78.53u 4.5n 128.87u 4.5n 129.87u 6.75n
+ 180.2u 6.75n 181.2u 9n)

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
tran 50n 232u

* integration windows of the read samples
let half_supply = v(vdd)[0] / 2
let window_errors = vector(5)
let level = 0
while level < 5
  let rise = 2 * level + 1
  meas tran window$&level trig v(xsystem.integrate) val=$&half_supply rise=$&rise targ v(xsystem.integrate) val=$&half_supply fall=$&rise
  let window_errors[level] = abs(window$&level - 25e-6) * 1e9
  let level = level + 1
end
let window_error_ns = vecmax(window_errors)
print window_error_ns

* read at the end of samples 0, 2, 4, 6 and 8
let levels = vector(5)
let reads = vector(5)
let read_times = vector(5)
let level = 0
while level < 5
  let rise = 2 * level + 1
  meas tran read$&level find v(col) when v(sample_done)=0.6 rise=$&rise
  meas tran read_at$&level when v(sample_done)=0.6 rise=$&rise
  let levels[level] = 2.25e-9 * level
  let reads[level] = read$&level
  let read_times[level] = read_at$&level
  let level = level + 1
end
let stop_times = vector(5) * 0 + time[length(time) - 1]

setplot new
let current = tran1.levels
let col = tran1.reads
let read_time = tran1.read_times
let stop_time = tran1.stop_times
wrdata highgain.dat current col read_time stop_time
.endc
.end
