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
set source_w 8.8
set source_l 0.4
set source_units 12
set source_b_units 6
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

# Mirrors interdigitated on shared diffusion
draw::array sinks $sink_w $sink_l 1 [draw::interdigitate [list [list M3 M4 $sink_units] \
    [list M3a M4a $sink_a_units] [list M3c M4c $sink_c_units]] dummy_vss]
draw::array cross $cross_w $sink_l 1 [list M3b M4b]
draw::array cm $cm_w $cm_l 1 [draw::interdigitate [list [list M3d M4d $cm_units]] dummy_vss]
draw::array sources $source_w $source_l 1 [draw::interdigitate [list [list M9 M10 $source_units] \
    [list M9b M10b $source_b_units]] dummy_vdd]
draw::array tail $tail_w $tail_l 1 [lrepeat $tail_units M11]

# Cascodes, one array per device, mirrored about the middle
foreach {name device w units} [list casc_5c M5c $casc_w $casc_c_units casc_5a M5a $casc_w $casc_a_units \
    casc_5b M5b $casc_b_w 1 casc_5 M5 $casc_w $casc_units casc_6 M6 $casc_w $casc_units \
    casc_6b M6b $casc_b_w 1 casc_6a M6a $casc_w $casc_a_units casc_6c M6c $casc_w $casc_c_units] {
    draw::array $name $w $casc_l 1 [lrepeat $units $device]
}
foreach {name device units} [list pcasc_7b M7b $pcasc_b_units pcasc_7 M7 $pcasc_units \
    pcasc_8 M8 $pcasc_units pcasc_8b M8b $pcasc_b_units] {
    draw::array $name $source_w $source_l 1 [lrepeat $units $device]
}

# Half-length strip vias leave room for the gate via on these short fingers
foreach name {M12 M13 M14} {
    draw::array switch_$name $switch_w $switch_l 1 [list $name] {viasrc 50 viadrn 50}
}

# Rows from the bottom
draw::row cm
draw::row sinks cross
draw::row pair_bottom
draw::row pair_top
draw::row tail switch_M12
draw::row casc_5c casc_5a casc_5b casc_5 casc_6 casc_6b casc_6a casc_6c
draw::row pcasc_7b pcasc_7 pcasc_8 pcasc_8b
draw::row switch_M13 sources switch_M14

set draw::wide [dict create VDD 0.8 VSS 0.8 tail 0.6]
set draw::apart {{fold_n fold_p} {diode_n diode_p} {INP INN} {mirror_n mirror_p} {OUTN OUTP} {casc_n casc_p}}
draw::port VDD VSS INP INN OUTP OUTN VCMFB VBP VBPC VBNC PD_B
draw::build hubcap_ota

draw::finish hubcap_ota
