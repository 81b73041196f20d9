# The multi-path OTA, drawn from unit fingers of the kit's MOS generator

# Unit fingers of the schematic's devices: width and length in um, finger count per
# device. Each width is the schematic's w over its ng, so the units add up to w.
set pair_w 5
set pair_l 0.45
set pair_units 32
set pair_a_units 16
set tail_w 5
set tail_l 0.5
set tail_units 36
set sink_w 4.375
set sink_l 1
set sink_units 8
set sink_a_units 4
set sink_c_units 4
set cross_w 5.25
set cm_w 7
set cm_l 2
set cm_units 16
set casc_w 6.6
set casc_l 1.6
set casc_units 10
set casc_a_units 5
set casc_c_units 5
set casc_b_w 6
set source_w 6.6
set source_l 0.4
set source_units 16
set source_b_units 8
set pcasc_w 8.8
set pcasc_units 12
set pcasc_b_units 6
set switch_w 1
set switch_l 0.13

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

draw::start $root hubcap_ota

# Devices: drain, gate, source, bulk
draw::device M11 pmos tail VBP VDD VDD
draw::device M1 pmos fold_n INP tail tail
draw::device M1a pmos diode_p INP tail tail
draw::device M2 pmos fold_p INN tail tail
draw::device M2a pmos diode_n INN tail tail
draw::device M3a nmos src_3a diode_n VSS VSS
draw::device M3b nmos src_3b diode_p VSS VSS
draw::device M3 nmos fold_n diode_n VSS VSS
draw::device M3c nmos src_3c diode_n VSS VSS
draw::device M3d nmos fold_n VCMFB VSS VSS
draw::device M4a nmos src_4a diode_p VSS VSS
draw::device M4b nmos src_4b diode_n VSS VSS
draw::device M4 nmos fold_p diode_p VSS VSS
draw::device M4c nmos src_4c diode_p VSS VSS
draw::device M4d nmos fold_p VCMFB VSS VSS
draw::device M5 nmos OUTN VBNC fold_n VSS
draw::device M5a nmos diode_n VBNC src_3a VSS
draw::device M5b nmos diode_n VBNC src_3b VSS
draw::device M5c nmos mirror_p VBNC src_3c VSS
draw::device M6 nmos OUTP VBNC fold_p VSS
draw::device M6a nmos diode_p VBNC src_4a VSS
draw::device M6b nmos diode_p VBNC src_4b VSS
draw::device M6c nmos mirror_n VBNC src_4c VSS
draw::device M9 pmos casc_n mirror_n VDD VDD
draw::device M7 pmos OUTN VBPC casc_n VDD
draw::device M9b pmos casc_9b mirror_n VDD VDD
draw::device M7b pmos mirror_n VBPC casc_9b VDD
draw::device M10 pmos casc_p mirror_p VDD VDD
draw::device M8 pmos OUTP VBPC casc_p VDD
draw::device M10b pmos casc_10b mirror_p VDD VDD
draw::device M8b pmos mirror_p VBPC casc_10b VDD
draw::device M12 pmos VBP PD_B VDD VDD
draw::device M13 pmos mirror_n PD_B VDD VDD
draw::device M14 pmos mirror_p PD_B VDD VDD
draw::device dummy_tail pmos tail tail tail tail
draw::device dummy_vss nmos VSS VSS VSS VSS
draw::device dummy_vdd pmos VDD VDD VDD VDD

# Input pairs: common centroid over two rows, two shorted dummies at each end
lassign [draw::centroid_rows [list [list M1 M2 $pair_units] [list M1a M2a $pair_a_units]] dummy_tail] pair_top pair_bottom
draw::array pair_top $pair_w $pair_l 0 $pair_top
draw::array pair_bottom $pair_w $pair_l 0 $pair_bottom
foreach line [draw::centroids [list $pair_bottom $pair_top]] {puts "pair: $line"}

# Mirrors interdigitated on shared diffusion. The sinks are split at their middle strip, so
# that the cross-coupled pair, each with a dummy on its outer side, sits on the axis between
# the halves. Arrays right of the axis are flipped into mirror images of their partners.
lassign [draw::halves [draw::interdigitate [list [list M3 M4 $sink_units] \
    [list M3a M4a $sink_a_units] [list M3c M4c $sink_c_units]] dummy_vss]] sinks_left sinks_right
draw::array sinks_left $sink_w $sink_l 1 $sinks_left
draw::array sinks_right $sink_w $sink_l 1 $sinks_right {flip 1}
draw::array cross_left $cross_w $sink_l 0 [list dummy_vss M3b]
draw::array cross_right $cross_w $sink_l 0 [list M4b dummy_vss] {flip 1}
draw::array cm $cm_w $cm_l 1 [draw::interdigitate [list [list M3d M4d $cm_units]] dummy_vss]
set sources [draw::interdigitate [list [list M9 M10 $source_units] [list M9b M10b $source_b_units]] dummy_vdd]
draw::array sources $source_w $source_l 1 $sources
foreach line [draw::centroids [list $sources]] {puts "sources: $line"}
draw::array tail_left $tail_w $tail_l 1 [lrepeat [expr {$tail_units / 2}] M11]
draw::array tail_right $tail_w $tail_l 1 [lrepeat [expr {$tail_units / 2}] M11] {flip 1}

# Cascodes, one array per device, the right half the mirror image of the left
foreach {left right device partner w units} [list casc_6c casc_5c M6c M5c $casc_w $casc_c_units \
    casc_5a casc_6a M5a M6a $casc_w $casc_a_units casc_5b casc_6b M5b M6b $casc_b_w 1 \
    casc_5 casc_6 M5 M6 $casc_w $casc_units] {
    draw::array $left $w $casc_l 1 [lrepeat $units $device]
    draw::array $right $w $casc_l 1 [lrepeat $units $partner] {flip 1}
}
foreach {left right device partner units} [list pcasc_7b pcasc_8b M7b M8b $pcasc_b_units \
    pcasc_7 pcasc_8 M7 M8 $pcasc_units] {
    draw::array $left $pcasc_w $source_l 1 [lrepeat $units $device]
    draw::array $right $pcasc_w $source_l 1 [lrepeat $units $partner] {flip 1}
}

# Half-length strip vias leave room for the gate via on these short fingers
foreach name {M12 M13 M14} {
    draw::array switch_$name $switch_w $switch_l 1 [list $name] {viasrc 50 viadrn 50}
}

# Rows from the bottom
draw::row cm
draw::row sinks_left cross_left cross_right sinks_right
draw::row pair_bottom
draw::row pair_top
draw::row tail_left switch_M12 tail_right
draw::row casc_6c casc_5a casc_5b casc_5 casc_6 casc_6b casc_6a casc_5c
draw::row pcasc_7b pcasc_7 pcasc_8 pcasc_8b
draw::row switch_M13 sources switch_M14

# Differential couples, the half drawn left of the axis first
set draw::wide [dict create VDD 3.0 VSS 3.0 tail 1.2 fold_n 0.8 fold_p 0.8]
set draw::strapped {VDD VSS}
set draw::couples {{fold_n fold_p} {OUTN OUTP} {INP INN} {diode_n diode_p} {mirror_n mirror_p}
    {casc_n casc_p} {casc_9b casc_10b} {src_3a src_4a} {src_3b src_4b} {src_4c src_3c}}
set draw::axis {tail}
draw::port VDD VSS INP INN OUTP OUTN VCMFB VBP VBPC VBNC PD_B
draw::build hubcap_ota

draw::finish hubcap_ota
