# arnica_cal read-phase power

set corners {typ slow fast}

# Read the three corners' cells
# The typical Liberty is the kit's, a later release than the platform's slow and
# fast ones, and a few timing arcs of cells this design does not use differ.
suppress_msg 1111
define_corners {*}$corners
foreach corner $corners {
  read_liberty -corner $corner $::env(READ_POWER_[string toupper $corner]_LIB)
}

# Load the routed netlist with the flow's constraints and parasitics
read_verilog $::env(READ_POWER_NETLIST)
link_design arnica_cal
read_sdc $::env(READ_POWER_SDC)
set_propagated_clock [all_clocks]
foreach corner $corners {
  read_spef -corner $corner $::env(READ_POWER_SPEF)
}

# Annotate the simulated read phase
read_vcd -scope arnica_cal_read/controller $::env(READ_POWER_VCD)

set report $::env(READ_POWER_REPORT)
set channel [open $report w]
puts $channel "== activity"
close $channel
report_activity_annotation -report_unannotated >> $report

foreach corner $corners {
  set channel [open $report a]
  puts $channel "== power $corner"
  close $channel
  report_power -scene $corner -digits 4 >> $report
}
