# ----------------------------------------------------------------------------
# results.tcl   route violations and derated slack of the routed decimator
# ----------------------------------------------------------------------------

proc stop { message } {
  puts stderr "results.tcl: $message"
  exit 1
}

proc required { name } {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    stop "$name is not set"
  }
  return $::env($name)
}

proc existing { path } {
  if { ![file isfile $path] } {
    stop "missing $path"
  }
  return $path
}

set results [required DECIMATOR_RESULTS]
set reports [required DECIMATOR_REPORTS]
set derate  [required DECIMATOR_DERATE]
if { ![string is double -strict $derate] || $derate < 0 || $derate >= 0.5 } {
  stop "bad derate $derate"
}

# ----------------------------------------------------------------------------
# Route violations: the markers that detailed routing left in the design,
# and its own report, which must agree
# ----------------------------------------------------------------------------

if { [catch { read_db [existing $results/6_final.odb] } message] } {
  stop "6_final.odb: $message"
}
set block [ord::get_db_block]
if { $block eq "NULL" || $block eq "" } {
  stop "6_final.odb has no design"
}
set category [$block findMarkerCategory DRC]
if { $category eq "NULL" || $category eq "" } {
  stop "6_final.odb has no DRC markers from detailed routing"
}
set markers [$category getMarkerCount]

set handle [open [existing $reports/5_route_drc.rpt]]
set reported 0
while { [gets $handle line] >= 0 } {
  if { [regexp {^\s*violation type:} $line] } {
    incr reported
  }
}
close $handle
if { $markers != $reported } {
  stop "detailed routing left $markers DRC markers but its report lists $reported violations"
}

# ----------------------------------------------------------------------------
# Slack at the slow and the fast corner, with the derate
# ----------------------------------------------------------------------------

define_corners slow fast
foreach corner {slow fast} {
  set libs [required DECIMATOR_[string toupper $corner]_LIBS]
  foreach lib $libs {
    if { [catch { read_liberty -corner $corner [existing $lib] } message] } {
      stop "$lib: $message"
    }
  }
}
if { [catch {
  read_sdc [existing $results/6_final.sdc]
  read_spef [existing $results/6_final.spef]
} message] } {
  stop $message
}
if { [llength [all_clocks]] != 1 } {
  stop "expected one clock, found [llength [all_clocks]]"
}
set_propagated_clock [all_clocks]
set_timing_derate -early [expr { 1.0 - $derate }]
set_timing_derate -late  [expr { 1.0 + $derate }]

set setup ""
set hold  ""
foreach corner {slow fast} {
  set corner_setup [sta::worst_slack -max -corner $corner]
  set corner_hold  [sta::worst_slack -min -corner $corner]
  foreach value [list $corner_setup $corner_hold] {
    # an unconstrained design reports an infinite slack
    if { ![string is double -strict $value] || abs($value) > 1e6 } {
      stop "no finite slack at the $corner corner: $value"
    }
  }
  puts [format "%s corner: setup %.4f ns, hold %.4f ns" $corner $corner_setup $corner_hold]
  if { $setup eq "" || $corner_setup < $setup } { set setup $corner_setup }
  if { $hold  eq "" || $corner_hold  < $hold  } { set hold  $corner_hold }
}

puts "route_violations = $markers"
puts [format "setup_slack_ns = %.4f" $setup]
puts [format "hold_slack_ns = %.4f" $hold]
