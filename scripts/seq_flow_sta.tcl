# Sequencer timing on the routed layout at one corner (scripts/seq_flow.py)

foreach name {SEQ_LIB SEQ_ODB SEQ_SPEF SEQ_SDC SEQ_CORNER} {
  if { ![info exists ::env($name)] || ($name ne "SEQ_CORNER" && ![file readable $::env($name)]) } {
    puts stderr "seq_flow_sta: $name is missing or unreadable"
    exit 1
  }
}

read_liberty $::env(SEQ_LIB)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
read_spef $::env(SEQ_SPEF)
set_propagated_clock [all_clocks]

set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Every net must carry extracted parasitics
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated] || $unannotated > 0 } {
  puts stderr "seq_flow_sta: drivers without parasitics, or an unread annotation report"
  exit 1
}

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if { ![string is double -strict $slack] || abs($slack) > 1e6 } {
    puts stderr "seq_flow_sta: no constrained path ($slack)"
    exit 1
  }
}
puts [format "corner %s setup_slack_ns %.4f hold_slack_ns %.4f" $::env(SEQ_CORNER) $setup $hold]
