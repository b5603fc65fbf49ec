tupintegrator division bench: division 32 at 1 uA, divided current read at the vreset source

.include $ROOT/benches/column_line.spice
* a 1 Tohm node shunt and a 1 ms transient fallback as in the loop bench: on the extracted channel
* two of 30 mismatch samples reached their operating point only by the short fallback
.options method=gear klu rshunt=1e12

.include $ROOT/benches/start_channel.spice

* supplies
vdd vdd 0 {vdd}

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution 1u

* references: add mode with no offset current, so that neither the offset nor the standing sink
* of the offset-off mode adds to M2's current
ibias ibias 0 1u
ioff ioff 0 0
vreset_source vreset_source 0 1.2
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* static controls through 1 kohm: division 32, add, reset and integrate high
vhigh high 0 {vdd}
rbypass bypass 0 1k
rdiv4 div4 0 1k
rdiv8 div8 0 1k
rdiv16 div16 0 1k
rdiv32 high div32 1k
radd high add 1k
rsubtract subtract 0 1k
rreset high reset 1k
rintegrate high integrate 1k
rselect select 0 1k

xdut vdd 0 elec gate gate col vreset ibias ioff bypass div4 div8 div16 div32
+ add subtract reset integrate select tia_channel

* column line with its 10 uA source
xcolumn col vdd column_line

.control
set num_threads=1
save v(elec) i(vreset_source)
optran 1 1 1 100n 1m 0
tran 10n 6u

* average over the last 4 us
let last = length(time) - 1
let finish = time[last]
meas tran electrode_average avg v(elec) from=2u to=6u
meas tran output_average avg i(vreset_source) from=2u to=6u

* avg returns 0 over a window past the end, so both checks are needed
if (finish < 5.9u)
  echo "division: transient stopped at $&finish"
else
  let input_current = 1u + electrode_average / 1G
  if (output_average < 0.5 * input_current / 32) or (output_average > 2 * input_current / 32)
    echo "division: output current out of range"
  else
    let ratio_error_pct = (32 * output_average / input_current - 1) * 100
    print ratio_error_pct
  end
end
.endc
.end
