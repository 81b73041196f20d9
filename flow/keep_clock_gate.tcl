# Clock gate kept at CLK

set gate [get_cells u_clock_gate]
if {[llength $gate] != 1} {
  error "no instance u_clock_gate in the synthesised sequencer"
}

# Only the net from the port is marked dont_touch, which keeps buffers off it.
# A dont_touch gate would be skipped by global_connect and lose its VDD and VSS.
set_dont_touch [get_nets CLK]
