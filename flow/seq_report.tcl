# Final timing and CLK fan-out of the routed sequencer

set results $::env(HUBCAP_SEQ_RESULTS)
foreach name {6_final.odb 6_final.spef} {
  if {![file exists $results/$name]} {
    error "missing $results/$name"
  }
}

define_corners slow fast
read_liberty -corner slow $::env(HUBCAP_SEQ_SLOW_LIB)
read_liberty -corner fast $::env(HUBCAP_SEQ_FAST_LIB)
read_db $results/6_final.odb

set ::clock_tree_built 1
read_sdc $::env(HUBCAP_SEQ_SDC)
read_spef $results/6_final.spef

# CLK port
# The routed net from CLK must reach the clock gate alone, with no buffer or
# tree cell of the flow between the port and the gate.
set block [ord::get_db_block]
set port [$block findBTerm CLK]
if {$port eq "NULL"} {
  error "no port CLK in the final block"
}
set net [$port getNet]
set loads [$net getITerms]
if {[llength $loads] != 1 || [llength [$net getBTerms]] != 1} {
  error "net [$net getName] on CLK has [llength $loads] cell pins and [llength [$net getBTerms]] ports"
}
set load [lindex $loads 0]
set gate [$load getInst]
set master [[$gate getMaster] getName]
set pin [[$load getMTerm] getName]
if {![regexp {^sg13g2_and2_[0-9]+$} $master] || $pin ni {A B}} {
  error "CLK drives [$gate getName]/$pin, a $master, not an AND2 input"
}
if {[$net getWire] eq "NULL"} {
  error "net [$net getName] on CLK is not routed"
}
puts "CLK drives [$gate getName]/$pin ($master) alone, routed"

# Supply pins
foreach inst [$block getInsts] {
  foreach term [$inst getITerms] {
    if {[$term getSigType] in {POWER GROUND} && [$term getNet] eq "NULL"} {
      error "[$inst getName]/[[$term getMTerm] getName] is not connected"
    }
  }
}

# Worst slack over both corners
set setup {}
set hold {}
foreach corner {slow fast} {
  set corner_setup [worst_slack -max -corner $corner]
  set corner_hold [worst_slack -min -corner $corner]
  foreach value [list $corner_setup $corner_hold] {
    if {![string is double -strict $value] || abs($value) > 1e6} {
      error "no constrained path at the $corner corner (worst slack $value)"
    }
  }
  puts [format "%s corner: setup slack %.4f ns, hold slack %.4f ns" $corner $corner_setup $corner_hold]
  lappend setup $corner_setup
  lappend hold $corner_hold
}

report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3

puts [format "setup_slack_ns = %.4f" [tcl::mathfunc::min {*}$setup]]
puts [format "hold_slack_ns = %.4f" [tcl::mathfunc::min {*}$hold]]
