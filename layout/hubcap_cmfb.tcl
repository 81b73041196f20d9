# The switched-capacitor CMFB, drawn from the kit's MOS and MIM generators

# Unit fingers of the schematic's devices: width and length in um, by group
set logic_l 0.13
set logic_wp 2
set logic_wp_first 1
set logic_wn 1
set logic_wn_half 0.5
set switch_l 0.25
set switch_w 1
set sense_wn 4
set sense_wp 6
set sense_wp_units 2
set cc_side 12.9
set cs_side 18.26

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout draw.tcl]

draw::start $root hubcap_cmfb

# Devices: drain, gate, source, bulk
foreach {name type d g s b} {
    M1 pmos share_b0 RST VDD VDD        M2 nmos share_b0 RST VSS VSS
    M3 pmos share share_b0 VDD VDD      M4 nmos share share_b0 VSS VSS
    M5 pmos share_b share VDD VDD       M6 nmos share_b share VSS VSS
    M7 pmos refresh_b0 XFER VDD VDD     M8 nmos refresh_b0 XFER VSS VSS
    M9 pmos refresh refresh_b0 VDD VDD  M10 nmos refresh refresh_b0 VSS VSS
    M11 pmos refresh_b refresh VDD VDD  M12 nmos refresh_b refresh VSS VSS
    M13 pmos preset_b0 INIT VDD VDD     M14 nmos preset_b0 INIT VSS VSS
    M15 pmos preset preset_b0 VDD VDD   M16 nmos preset preset_b0 VSS VSS
    M17 pmos preset_b preset VDD VDD    M18 nmos preset_b preset VSS VSS
    M19 pmos preset_late preset_b VDD VDD      M20 nmos preset_late preset_b VSS VSS
    M21 pmos preset_late_b preset_late VDD VDD M22 nmos preset_late_b preset_late VSS VSS
    M23 nmos OUTP preset_late_b plate_p VSS    M24 pmos plate_p preset_late OUTP VDD
    M25 nmos plate_p preset VOCM VSS    M26 pmos VOCM preset_b plate_p VDD
    M27 nmos sense_p share plate_p VSS  M28 pmos plate_p share_b sense_p VDD
    M29 nmos hold_p share VCMFB VSS     M30 nmos VCMFB share_b VCMFB VSS
    M31 nmos sense_p refresh VOCM VSS   M32 pmos VOCM refresh_b sense_p VDD
    M33 nmos hold_p refresh VCMB VSS
    M34 nmos OUTN preset_late_b plate_n VSS    M35 pmos plate_n preset_late OUTN VDD
    M36 nmos plate_n preset VOCM VSS    M37 pmos VOCM preset_b plate_n VDD
    M38 nmos sense_n share plate_n VSS  M39 pmos plate_n share_b sense_n VDD
    M40 nmos hold_n share VCMFB VSS     M41 nmos VCMFB share_b VCMFB VSS
    M42 nmos sense_n refresh VOCM VSS   M43 pmos VOCM refresh_b sense_n VDD
    M44 nmos hold_n refresh VCMB VSS
    M45 nmos VCMFB preset VCMB VSS      M46 nmos VCMFB preset_b VCMFB VSS
} {
    draw::device $name $type $d $g $s $b
}

# Arrays of separate unit fingers, one per device size. The devices of the two halves are
# mirror images about the axis, each right-hand array flipped. Half-length strip vias leave room
# for the gate via on short fingers.
set short {viasrc 50 viadrn 50}
draw::array logic_n $logic_wn $logic_l 0 {M4 M6 M10 M12 M45 M16 M18 M20 M22} $short
draw::array logic_n_half_left $logic_wn_half $logic_l 0 {M2 M8 M14} {viasrc 0 viadrn 0}
draw::array logic_n_half_right $logic_wn_half $logic_l 0 {M30 M46 M41} {viasrc 0 viadrn 0 flip 1}
draw::array hold_p $logic_wn $logic_l 0 {M29 M33} $short
draw::array hold_n $logic_wn $logic_l 0 {M44 M40} [concat $short flip 1]
draw::array logic_p_left $logic_wp $logic_l 0 {M3 M5 M9 M11}
draw::array logic_p_first $logic_wp_first $logic_l 0 {M1 M7 M13} $short
draw::array logic_p_right $logic_wp $logic_l 0 {M15 M17 M19 M21} {flip 1}
draw::array switch_n_p $switch_w $switch_l 0 {M25 M27 M31} $short
draw::array switch_n_n $switch_w $switch_l 0 {M42 M38 M36} [concat $short flip 1]
draw::array switch_p_p $switch_w $switch_l 0 {M26 M28 M32} $short
draw::array switch_p_n $switch_w $switch_l 0 {M43 M39 M37} [concat $short flip 1]
draw::array sense_n_p $sense_wn $switch_l 0 {M23}
draw::array sense_n_n $sense_wn $switch_l 0 {M34} {flip 1}
draw::array sense_p_p $sense_wp $switch_l 0 [lrepeat $sense_wp_units M24]
draw::array sense_p_n $sense_wp $switch_l 0 [lrepeat $sense_wp_units M35] {flip 1}

# Cc and Cs of each output, top plate first
draw::cap cc_p $cc_side VCMFB plate_p
draw::cap cs_p $cs_side sense_p hold_p
draw::cap cs_n $cs_side sense_n hold_n
draw::cap cc_n $cc_side VCMFB plate_n

# Rows from the bottom
draw::row logic_n_half_left logic_n logic_n_half_right
draw::row hold_p hold_n
draw::row switch_n_p sense_n_p sense_n_n switch_n_n
draw::row switch_p_p sense_p_p sense_p_n switch_p_n
draw::row logic_p_left logic_p_first logic_p_right
draw::row cs_p cs_n
draw::row cc_p cc_n

# Differential couples, the half drawn left of the axis first
set draw::wide [dict create VDD 0.6 VSS 0.6]
set draw::couples {{plate_p plate_n} {sense_p sense_n} {hold_p hold_n} {OUTP OUTN}}
draw::port VDD VSS OUTP OUTN VCMFB VOCM VCMB RST SMP XFER INIT
draw::build hubcap_cmfb

draw::finish hubcap_cmfb
