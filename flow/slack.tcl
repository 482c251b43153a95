# ------------------------------------------------------------------------------
# slack.tcl     derated slack of the routed gadvin_test
# ------------------------------------------------------------------------------

set results $::env(RESULTS_DIR)
set corners {slow fast}

# ==============================================================================
# Design, views and parasitics
# ==============================================================================

define_corners {*}$corners
foreach corner $corners {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Restated after the SDC, so the figures carry the 5% derate whatever the SDC
# holds.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay

# one OpenRCX extraction with the platform's rules serves both corners
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# ==============================================================================
# Checks on the setup
# ==============================================================================

# CTS dummy loads (clkload*) drive nothing and carry no parasitics
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> count] } {
  error "parasitic annotation report not understood"
}
set unannotated {}
foreach line [split $annotation "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set pin [get_pins -quiet $name]
  if { $pin eq "" } {
    set pin [get_ports -quiet $name]
  }
  if { $pin eq "" } {
    error "unannotated driver $name not found"
  }
  set net [get_nets -quiet -of_objects $pin]
  if { $net eq "NULL" || $net eq "" } {
    continue
  }
  if { [llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0 } {
    lappend unannotated $name
  }
}
puts "$count unannotated drivers, [llength $unannotated] of them with loads"
if { [llength $unannotated] != 0 } {
  error "no parasitics from 6_final.spef on [join $unannotated { }]"
}

with_output_to_variable setup_warnings { check_setup -verbose }
puts $setup_warnings
if { [string trim $setup_warnings] ne "" } {
  error "check_setup is not clean"
}

# ==============================================================================
# Paths and figures
# ==============================================================================

foreach corner $corners {
  foreach delay {max min} {
    puts "==== $corner $delay"
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew capacitance fanout} -digits 3
  }
  set setup($corner) [sta::worst_slack -corner $corner -max]
  set hold($corner)  [sta::worst_slack -corner $corner -min]
  puts [format "%-5s setup %.4f hold %.4f" $corner $setup($corner) $hold($corner)]
}

set setup_slack [tcl::mathfunc::min $setup(slow) $setup(fast)]
set hold_slack  [tcl::mathfunc::min $hold(slow) $hold(fast)]
foreach value [list $setup_slack $hold_slack] {
  if { abs($value) > 1e3 } {
    error "no constrained path: worst slack $value"
  }
}
puts [format "figure setup_slack_ns = %.4f" $setup_slack]
puts [format "figure hold_slack_ns = %.4f" $hold_slack]
