tupintegrator booster loop bench: loop gain at the break between boost and gate, every range at its ends and zero

.include $ROOT/benches/column_line.spice

.options method=gear rshunt=1e12 klu noopiter gminfactor=2 keepopinfo
* Every operating point here is found by gmin stepping, so the direct Newton attempt is skipped
* (noopiter). Steps of 2 in place of 10 converge in fewer iterations in all, and keepopinfo keeps
* the operating point that each ac analysis solves first, so the bias check reads it rather than
* solving it once more.
* a 1 Tohm shunt on every node (1 pS, a thousandth of the electrode's own 1 Gohm) in place of the
* configuration's 1e15 ohm: with 1e15 the operating points of R16 and R32 at ss_cold needed the
* transient fallback, and with the planted narrow capacitor that fallback stopped too

.include $ROOT/benches/start_channel.spice
* the loop is broken between boost and gate, so boost needs its own start
.nodeset v(boost)=1.45

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution dc 0

* references
ibias ibias 0 1u
ioff ioff 0 dc 0
vreset_source vreset_source 0 dc 0.65
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* range and offset lines, set for each case below
vbypass bypass_source 0 dc 0
rbypass bypass_source bypass 1k
vdiv4 div4_source 0 dc 0
rdiv4 div4_source div4 1k
vdiv8 div8_source 0 dc 0
rdiv8 div8_source div8 1k
vdiv16 div16_source 0 dc 0
rdiv16 div16_source div16 1k
vdiv32 div32_source 0 dc 0
rdiv32 div32_source div32 1k
vadd add_source 0 dc 0
radd add_source add 1k
vsubtract subtract_source 0 dc 0
rsubtract subtract_source subtract 1k

* between samples: the current is dumped to vreset, the node is held in reset, the readout is idle
vhigh high 0 {vdd}
rreset high reset 1k
rintegrate integrate 0 1k
rselect select 0 1k

* the channel, with the booster loop broken between boost and gate
vprobe gate boost dc 0 ac 0
iprobe 0 gate dc 0 ac 0
xdut vdd 0 elec boost gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
* where Newton, gmin and source stepping fail, ngspice finds the operating point by a transient:
* its default of 10 us from zero left some mismatch samples mid-slew (the electrode at 6.7 V), so
* it runs 1 ms in 100 ns steps: from zero, with every source at its value at once, a sample
* took over 200 us to leave a state with the electrode near 1.6 V. Its supply ramp is left off:
* with a ramp, the operating points after it read zero
optran 1 1 1 100n 1m 0
save v(gate) v(elec) i(vprobe)

* operating points: offset off in bypass, add mode at the ends and zero of each divided range, then
* the divided ranges with the offset off at zero input and subtract mode at the range's lowest M2 current
* the case vectors are kept in the const plot, because every analysis can read it
setplot const
let supply = @vdd[dc]
compose case_range values 0 0 4 4 4 8 8 8 16 16 16 32 32 32 4 32 4 32
compose case_offset values 0 0 1 1 1 1 1 1 1 1 1 1 1 1 0 0 2 2
* negative entries are in parentheses, because compose reads '9n -0.5u' as a difference
compose case_iin values 0 9n (-0.5u) 0 0.5u (-1u) 0 1u (-2u) 0 2u (-4u) 0 4u 0 0 0.8u 6.4u
compose case_ioff values 0 0 0.1625u 0.1625u 0.1625u 0.325u 0.325u 0.325u 0.65u 0.65u 0.65u 1.3u 1.3u 1.3u 0 0 0.1625u 1.3u
let index = 0
foreach case bypass_zero bypass_full r4_neg r4_zero r4_pos r8_neg r8_zero r8_pos r16_neg r16_zero r16_pos r32_neg r32_zero r32_pos r4_off r32_off r4_subtract r32_subtract

  * range, offset and input
  let bypass_level = supply * (case_range[index] eq 0)
  let add_level = supply * (case_offset[index] eq 1)
  let subtract_level = supply * (case_offset[index] eq 2)
  let div4_level = supply * (case_range[index] eq 4)
  let div8_level = supply * (case_range[index] eq 8)
  let div16_level = supply * (case_range[index] eq 16)
  let div32_level = supply * (case_range[index] eq 32)
  let reset_level = 0.65 + 1.2 * (case_range[index] eq 0)
  let iin_level = case_iin[index]
  let ioff_level = case_ioff[index]
  alter vbypass dc=$&bypass_level
  alter vadd dc=$&add_level
  alter vsubtract dc=$&subtract_level
  alter vdiv4 dc=$&div4_level
  alter vdiv8 dc=$&div8_level
  alter vdiv16 dc=$&div16_level
  alter vdiv32 dc=$&div32_level
  alter vreset_source dc=$&reset_level
  alter iin dc=$&iin_level
  alter ioff dc=$&ioff_level

  * voltage injection, then current injection
  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 10 100 300meg
  set voltage_plot = $curplot

  * bias check on the operating point of that analysis, the plot before it; a failed operating
  * point leaves the levels at zero, so the case writes no file
  setplot previous
  set op_plot = $curplot
  setplot const
  let electrode_level = 0
  let gate_level = 0
  let op_points = length({$op_plot}.v(elec))
  if op_points eq 1
    let electrode_level = {$op_plot}.v(elec)
    let gate_level = {$op_plot}.v(gate)
  end
  echo case $case electrode $&electrode_level gate $&gate_level
  set valid = 0
  if electrode_level > 0.4 & electrode_level < 1.0 & gate_level > electrode_level
    set valid = 1
  end

  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 10 100 300meg

  * loop gain T from both injections, closed loop 1/(1+T)
  let vx1 = {$voltage_plot}.v(gate)
  let iv1 = {$voltage_plot}.i(vprobe)
  let vx2 = v(gate)
  let iv2 = i(vprobe)
  let loop_gain = -1 / (1 - 1 / (2 * (iv1 * vx2 - vx1 * iv2) + vx1 + iv2))

  * a case whose operating point is off its bias writes no file, so the post step fails
  set file = loop_{$case}.dat
  if $valid eq 1
    wrdata $file loop_gain
  else
    echo case $case has no valid operating point
  end
  setplot const
  let index = index + 1
end
.endc
.end
