read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

set check $::env(SEQ_CHECK)
set report $::env(SEQ_REPORT)
set stream [open $report w]
puts $stream "corner $::env(SEQ_CORNER) [file tail $::env(SEQ_LIB)]"
close $stream

sta::redirect_file_append_begin $report
report_units
sta::redirect_file_end
report_checks -path_delay $check -format full -digits 4 >> $report
report_worst_slack -$check -digits 4 >> $report

# Anything that check_setup prints (an unconstrained endpoint, an unclocked register) fails the reader.
check_setup >> $report
