# one corner at a time, so that no clock latency mixes the corners
set results $::env(RESULTS_DIR)
set corner $::env(TIMING_CORNER)

foreach library $::env(TIMING_LIBRARIES) {
  read_liberty $library
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach {name value} [list setup $setup hold $hold] {
  if {![string is double -strict $value] || abs($value) > 1e6} {
    puts stderr "no $name slack at the $corner corner: $value"
    exit 1
  }
  puts [format "%s_slack_%s_ns = %.4f" $name $corner $value]
}
exit 0
