tupintegrator division bench: division 32 at 1 uA, divided current read at the vreset source

.include $ROOT/spice/tia_channel.spice
.options method=gear

* supplies, ramped so that the run starts from an all-zero operating point
vdd vdd 0 pwl(0 0 5u {vdd})

* electrode: 10 pF in parallel with 1 Gohm to the solution
vsolution solution 0 0
celectrode elec solution 10p
relectrode elec solution 1G
iin elec solution pwl(0 0 6u 0 7u 1u)

* references
ibias ibias 0 1u
ioff ioff 0 1.3u
vreset_source vreset_source 0 1.2
rreset_source vreset_source vreset 1k
creset vreset 0 2p

* static controls through hv inverters: division 32, reset and integrate high
rtie_low tie_low 0 10k
rtie_high tie_high vdd 10k
xdrive_bypass vdd 0 tie_high bypass tia_inverter
xdrive_div4 vdd 0 tie_high div4 tia_inverter
xdrive_div8 vdd 0 tie_high div8 tia_inverter
xdrive_div16 vdd 0 tie_high div16 tia_inverter
xdrive_div32 vdd 0 tie_low div32 tia_inverter
xdrive_add vdd 0 tie_high add tia_inverter
xdrive_subtract vdd 0 tie_high subtract tia_inverter
xdrive_reset vdd 0 tie_low reset tia_inverter
xdrive_integrate vdd 0 tie_low integrate tia_inverter
xdrive_select vdd 0 tie_high select tia_inverter

xdut vdd 0 elec col vreset ibias ioff bypass div4 div8 div16 div32
+ add subtract reset integrate select tia_channel

* column line with its 10 uA source
rcol1 col col1 500
ccol1 col1 0 0.5p
rcol2 col1 col2 500
ccol2 col2 0 0.5p
rcol3 col2 col_end 500
ccol3 col_end 0 0.5p
xcolumn_source col_end column_bias vdd vdd sg13_hv_pmos w=40u l=2u ng=4 m=1
xcolumn_mirror column_bias column_bias vdd vdd sg13_hv_pmos w=40u l=2u ng=4 m=1
icolumn column_bias 0 10u

.control
set num_threads=1
save v(elec) i(vreset_source)
tran 10n 30u 0 50n

* average over the last 10 us, after the loop and the mirror gate have settled
let last = length(time) - 1
let finish = time[last]
meas tran electrode_average avg v(elec) from=20u to=30u
meas tran output_average avg i(vreset_source) from=20u to=30u

* avg returns 0 over a window past the end, so both checks are needed
if (finish < 29.9u)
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
