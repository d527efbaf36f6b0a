read_db $::env(SEQ_ODB)
read_liberty $::env(SEQ_LIB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RC_RULES)
write_spef $::env(SEQ_SPEF)
read_spef $::env(SEQ_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {abs($slack) > 1e6} {
    error "no constrained path"
  }
}
puts [format "timing setup = %.4f" $setup]
puts [format "timing hold = %.4f" $hold]
