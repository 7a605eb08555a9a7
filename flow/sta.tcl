# Routed pa_sequencer at one corner, with its own view alone loaded

read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators

set result [open $::env(STA_RESULT) w]
puts $result "setup [format %.4f [worst_slack -max]]"
puts $result "hold [format %.4f [worst_slack -min]]"
close $result
