tupintegrator electrode bias bench: the electrode potential at zero input in every range and offset mode

.include $ROOT/benches/column_line.spice

* gear also for the transient operating point that ngspice falls back to when gmin and source
* stepping fail, as in r32_off at ss, 3.0 V, 0 C with bcs passives
.options method=gear rshunt=1e12 klu noopiter gminfactor=2
* gmin stepping straight away, in steps of 2, as in the loop bench
* a 1 Tohm shunt on every node (1 pS, a thousandth of the electrode's own 1 Gohm) in place of the
* configuration's 1e15 ohm, as in the loop bench: with 1e15 an operating point at ss_cold needed
* the transient fallback

.include $ROOT/benches/start_channel.spice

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
vreset_source vreset_source 0 dc 1.85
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

xdut vdd 0 elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32 add subtract
+ reset integrate select tia_channel

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
* where Newton, gmin and source stepping fail, ngspice finds the operating point by a transient:
* its default of 10 us from zero left mismatch samples of the loop bench mid-slew, so it runs 1 ms
* in 100 ns steps, as there. Its supply ramp is left off: with a ramp, the operating points after
* it read zero
optran 1 1 1 100n 1m 0
save v(elec)

* modes: range (0 is bypass), offset (0 off, 1 add, 2 subtract), ioff pin current and input. The
* subtract cases take the input that leaves M2 at its range's lowest current.
setplot const
let supply = @vdd[dc]
compose case_range values 0 0 4 8 16 32 4 8 16 32 4 32
compose case_offset values 0 1 1 1 1 1 0 0 0 0 2 2
compose case_ioff values 0 1.25n 0.1625u 0.325u 0.65u 1.3u 0 0 0 0 0.1625u 1.3u
compose case_iin values 0 0 0 0 0 0 0 0 0 0 0.8u 6.4u
let index = 0
let lowest = 10
let highest = 0
let failed = 0
foreach case bypass_off bypass_add r4_add r8_add r16_add r32_add r4_off r8_off r16_off r32_off r4_subtract r32_subtract
  let bypass_level = supply * (case_range[index] eq 0)
  let div4_level = supply * (case_range[index] eq 4)
  let div8_level = supply * (case_range[index] eq 8)
  let div16_level = supply * (case_range[index] eq 16)
  let div32_level = supply * (case_range[index] eq 32)
  let add_level = supply * (case_offset[index] eq 1)
  let subtract_level = supply * (case_offset[index] eq 2)
  let reset_level = 0.65 + 1.2 * (case_range[index] eq 0)
  let ioff_level = case_ioff[index]
  let iin_level = case_iin[index]
  alter vbypass dc=$&bypass_level
  alter vdiv4 dc=$&div4_level
  alter vdiv8 dc=$&div8_level
  alter vdiv16 dc=$&div16_level
  alter vdiv32 dc=$&div32_level
  alter vadd dc=$&add_level
  alter vsubtract dc=$&subtract_level
  alter vreset_source dc=$&reset_level
  alter ioff dc=$&ioff_level
  alter iin dc=$&iin_level
  let level = 0
  op
  let level = v(elec)
  echo bias_{$case}_v = $&level
  if level < 0.4 | level > 1.0
    echo case $case is off its bias
    let const.failed = 1
  end
  if level < const.lowest
    let const.lowest = level
  end
  if level > const.highest
    let const.highest = level
  end
  setplot const
  let index = index + 1
end

* a case off its bias prints no spread, so the row fails
if failed eq 0
  let spread_mv = (highest - lowest) * 1e3
  print spread_mv
end
.endc
.end
