# Routed timing at one corner

read_liberty $::env(STA_LIB)
read_db $::env(STA_DB)
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)
set_propagated_clock [all_clocks]

# Refuse a run with nothing timed
set setup [worst_slack -max]
set hold [worst_slack -min]
if {abs($setup) > 1e6 || abs($hold) > 1e6} {
  puts "sta: no constrained path at corner $::env(STA_CORNER)"
  exit 1
}

# Keep the worst paths for reading
report_checks -path_delay max -format full_clock_expanded -digits 3 > $::env(STA_REPORT)
report_checks -path_delay min -format full_clock_expanded -digits 3 >> $::env(STA_REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(STA_REPORT)

puts [format "%s_setup_slack_ns = %.3f" $::env(STA_CORNER) $setup]
puts [format "%s_hold_slack_ns = %.3f" $::env(STA_CORNER) $hold]
