# Device rows, channels and trunks shared by the OTA and CMFB scripts

namespace eval draw {
    variable devices [dict create]
    variable arrays [dict create]
    variable rows {}
    variable ports {}
    variable wide {}
    variable apart {}
    variable obstacles {}
    variable tracks [dict create]
    variable grid 0.005
}

# A cell is drawn in a build folder of its own, emptied first, because Magic's load would
# otherwise read the previous run's subcells
proc draw::start {root cell} {
    set work [file join $root build layout $cell]
    file delete -force $work
    file mkdir $work
    cd $work
    units microns
    drc off
    load $cell -force
}

# Routing layers: metal2 stubs leave each finger, metal3 tracks run in the channels
# between rows, and each net that spans channels has one metal4 trunk.
set draw::track_width 0.3
set draw::track_space 0.34
set draw::trunk_pitch 0.8
set draw::channel_margin 0.6
set draw::array_gap 2.0

proc draw::snap {value} {
    variable grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}

proc draw::rect {layer x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
    paint $layer
}

# A device: drain, gate, source and bulk nets. A dummy is a device with every terminal on one net.
proc draw::device {name type d g s b} {
    variable devices
    dict set devices $name [dict create type $type d $d g $g s $s b $b]
}

proc draw::net_width {net} {
    variable wide
    variable track_width
    if {[dict exists $wide $net]} {return [dict get $wide $net]}
    return $track_width
}

# An array is one generated device of nf fingers, each finger a unit of the named device.
# With overlap 1 neighbouring fingers share a diffusion strip, so the finger order must
# let each shared strip lie on one net.
proc draw::array {name w l overlap fingers {options {}}} {
    variable arrays
    variable devices
    set type [dict get $devices [lindex $fingers 0] type]
    set bulk [dict get $devices [lindex $fingers 0] b]
    foreach finger $fingers {
        if {[dict get $devices $finger type] ne $type || [dict get $devices $finger b] ne $bulk} {
            error "array $name mixes $finger with another type or bulk"
        }
    }
    set strips [strip_nets $name $overlap $fingers]
    dict set arrays $name [dict create w $w l $l overlap $overlap fingers $fingers \
        type $type bulk $bulk strips $strips options $options kind mos]
}

# A MIM capacitor of side w, top plate first
proc draw::cap {name w top bottom} {
    variable arrays
    dict set arrays $name [dict create kind cap w $w top $top bottom $bottom]
}

# Strip nets from left to right. Overlap 0: two strips per finger, drain left on even
# fingers as the generator draws them. Overlap 1: nf + 1 shared strips, each finger turned
# so that it meets its neighbour on a common net.
proc draw::strip_nets {name overlap fingers} {
    variable devices
    set strips {}
    if {!$overlap} {
        set k 0
        foreach finger $fingers {
            set d [dict get $devices $finger d]
            set s [dict get $devices $finger s]
            if {$k % 2 == 0} {lappend strips $d $s} else {lappend strips $s $d}
            incr k
        }
        return $strips
    }
    foreach first {0 1} {
        set strips {}
        set ok 1
        set k 0
        foreach finger $fingers {
            set d [dict get $devices $finger d]
            set s [dict get $devices $finger s]
            if {$k == 0} {
                if {$first} {lappend strips $s $d} else {lappend strips $d $s}
            } elseif {[lindex $strips end] eq $s} {
                lappend strips $d
            } elseif {[lindex $strips end] eq $d} {
                lappend strips $s
            } else {
                set ok 0
                break
            }
            incr k
        }
        if {$ok} {return $strips}
    }
    error "array $name: fingers [lrange $fingers [expr {$k - 1}] $k] share no strip net"
}

# Tracks of the two halves of a differential path go to opposite ends of their group, so
# that a quiet net lies between them wherever one is there
proc draw::order {nets} {
    variable apart
    set first {}
    set middle {}
    set last {}
    foreach net $nets {
        set side 0
        foreach couple $apart {
            if {$net eq [lindex $couple 0]} {set side 1}
            if {$net eq [lindex $couple 1]} {set side 2}
        }
        lappend [lindex {middle first last} $side] $net
    }
    return [concat $first $middle $last]
}

proc draw::row {args} {
    variable rows
    lappend rows $args
}

proc draw::port {args} {
    variable ports
    lappend ports {*}$args
}

proc draw::unique {items} {
    set out {}
    foreach item $items {
        if {$item ni $out} {lappend out $item}
    }
    return $out
}

# Nets that leave an array downwards (strips and bulk) and upwards (gates)
proc draw::down_nets {name} {
    variable arrays
    set a [dict get $arrays $name]
    if {[dict get $a kind] eq "cap"} {return [list [dict get $a top] [dict get $a bottom]]}
    return [unique [concat [dict get $a strips] [list [dict get $a bulk]]]]
}

proc draw::up_nets {name} {
    variable arrays
    variable devices
    set nets {}
    if {[dict get $arrays $name kind] eq "cap"} {return {}}
    foreach finger [dict get $arrays $name fingers] {
        lappend nets [dict get $devices $finger g]
    }
    return [unique $nets]
}

# Generate an array with its lower-left guard ring corner at (x, y). A capacitor sits
# 3.5 um higher, which leaves room below it for the plate connections.
proc draw::generate {name x y} {
    variable arrays
    set a [dict get $arrays $name]
    if {[dict get $a kind] eq "cap"} {
        set y [expr {$y + 3.5}]
        box values [snap $x] [snap $y] [snap $x] [snap $y]
        magic::gencell sg13g2::cap_cmim $name w [dict get $a w] l [dict get $a w]
        set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
        dict set arrays $name box [list $x $y [expr {$x + [lindex $fixed 2] - [lindex $fixed 0]}] \
            [expr {$y + [lindex $fixed 3] - [lindex $fixed 1]}]]
        return
    }
    set nf [llength [dict get $a fingers]]
    set device [expr {[dict get $a type] eq "nmos" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$device $name w [dict get $a w] l [dict get $a l] nf $nf \
        guard 1 topc 1 botc 1 viagate 0 conn_gates 0 doverlap [dict get $a overlap] viagl 100 viasrc 80 viadrn 80 \
        {*}[dict get $a options]
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    set x0 [expr {$x - [lindex $fixed 0]}]
    set y0 [expr {$y - [lindex $fixed 1]}]
    dict set arrays $name box [list $x $y [expr {$x0 + [lindex $fixed 2]}] [expr {$y0 + [lindex $fixed 3]}]]
}

proc draw::label_at {name label} {
    findlabel $name/$label
    return [lrange [box values] 0 1]
}

# Pins of a generated array: gate pads and strips as {x y net}. The generator draws the
# gate pads without vias, so that the bottom pads stay clear of the strip stubs, and
# build gives the pads their metal1 and the top ones a via1. Strip vias cover 80% of
# the finger, which leaves room for the gate via above them. Fingers too short for that
# take viasrc 0, and build puts one strip via a little below their middle.
proc draw::pins {name} {
    variable arrays
    variable devices
    set a [dict get $arrays $name]
    set fingers [dict get $a fingers]
    set nf [llength $fingers]
    set gates {}
    set k 0
    foreach finger $fingers {
        set label [expr {$nf == 1 ? "G" : "G$k"}]
        lassign [label_at $name $label] gx gy
        lappend gates [list $gx $gy [dict get $devices $finger g]]
        incr k
    }
    set strips {}
    set nets [dict get $a strips]
    set middle [lindex [label_at $name [expr {$nf == 1 ? "D" : "D0"}]] 1]
    if {[dict get $a overlap] && $nf > 1} {
        set pitch [expr {[lindex $gates 1 0] - [lindex $gates 0 0]}]
        for {set j 0} {$j <= $nf} {incr j} {
            set x [expr {[lindex $gates 0 0] + ($j - 0.5) * $pitch}]
            lappend strips [list $x $middle [lindex $nets $j]]
        }
    } else {
        set offset [expr {[dict get $a l] / 2.0 + 0.19}]
        for {set k 0} {$k < $nf} {incr k} {
            set gx [lindex $gates $k 0]
            lappend strips [list [expr {$gx - $offset}] $middle [lindex $nets [expr {2 * $k}]]]
            lappend strips [list [expr {$gx + $offset}] $middle [lindex $nets [expr {2 * $k + 1}]]]
        }
    }
    return [list $gates $strips]
}

# Each channel holds, from the bottom, the gate tracks of the row below and then the
# strip tracks of the row above, so that stubs from above and below never meet.
proc draw::build {cell} {
    variable rows
    variable arrays
    variable channel_margin
    variable array_gap
    variable track_space
    variable tracks

    set channels {}
    set count [llength $rows]
    for {set r 0} {$r <= $count} {incr r} {
        set up {}
        set down {}
        if {$r > 0} {foreach name [lindex $rows [expr {$r - 1}]] {lappend up {*}[up_nets $name]}}
        if {$r < $count} {foreach name [lindex $rows $r] {lappend down {*}[down_nets $name]}}
        lappend channels [list [order [unique $up]] [order [unique $down]]]
    }

    # Rows bottom to top, each centred on x = 0
    set y 0.0
    set tracks [dict create]
    set pins {}
    set plates {}
    for {set r 0} {$r <= $count} {incr r} {
        lassign [lindex $channels $r] up down
        set y [expr {$y + $channel_margin}]
        foreach side {up down} {
            foreach net [set $side] {
                set half [expr {[net_width $net] / 2.0}]
                set y [expr {$y + $half}]
                dict set tracks "$r:$side:$net" [dict create net $net y $y xs {}]
                set y [expr {$y + $half + $track_space}]
            }
        }
        set y [expr {$y + $channel_margin}]
        if {$r == $count} break

        set names [lindex $rows $r]
        set x 0.0
        set top $y
        foreach name $names {
            generate $name $x $y
            lassign [dict get $arrays $name box] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]
            set x [expr {$x2 + $array_gap}]
        }
        set shift [snap [expr {-($x - $array_gap) / 2.0}]]
        foreach name $names {
            select cell $name
            move e $shift
            lassign [dict get $arrays $name box] x1 y1 x2 y2
            dict set arrays $name box [list [expr {$x1 + $shift}] $y1 [expr {$x2 + $shift}] $y2]
        }
        select clear
        foreach name $names {
            lassign [dict get $arrays $name box] x1 y1 x2 y2
            if {[dict get $arrays $name kind] eq "cap"} {
                lappend plates [list $name $r]
                continue
            }
            lassign [pins $name] gates strips
            set own [expr {[dict exists [dict get $arrays $name options] viasrc] \
                && [dict get $arrays $name options viasrc] == 0}]
            foreach pin $strips {
                lassign $pin px py net
                if {$own} {
                    rect metal1 [expr {$px - 0.145}] [expr {$py - 0.165}] [expr {$px + 0.145}] [expr {$py + 0.165}]
                    rect via1 [expr {$px - 0.1}] [expr {$py - 0.16}] [expr {$px + 0.1}] [expr {$py + 0.04}]
                    set py [expr {$py + 0.085}]
                }
                lappend pins [list $px $py "$r:down:$net"]
            }

            # Bulk from the via strip on the left side of the guard ring
            lappend pins [list $x1 [expr {$y1 + 0.3}] "$r:down:[dict get $arrays $name bulk]" 0.145]

            # Gate pads as the generator draws them with vias, the via on the top one only
            set pad [expr {max(0.215, [dict get $arrays $name l] / 2.0 - 0.06)}]
            foreach pin $gates {
                lassign $pin px py net
                set bottom [expr {$y1 + $y2 - $py}]
                rect metal1 [expr {$px - $pad}] [expr {$py - 0.105}] [expr {$px + $pad}] [expr {$py + 0.105}]
                rect metal1 [expr {$px - $pad}] [expr {$bottom - 0.105}] [expr {$px + $pad}] [expr {$bottom + 0.105}]
                rect via1 [expr {$px - 0.115}] [expr {$py - 0.1}] [expr {$px + 0.115}] [expr {$py + 0.1}]
                lappend pins [list $px [expr {$py - 0.145}] "[expr {$r + 1}]:up:$net" 0.115]
            }
        }
        set y $top
    }
    select clear
    foreach pin $pins {
        stub {*}$pin
    }
    foreach plate $plates {
        plates {*}$plate
    }
    trunks
    labels
    return $cell
}

# A metal2 stub from a pin to its track, with a via2 on the track
proc draw::stub {x y key {width 0.1}} {
    variable tracks
    set t [dict get $tracks $key]
    set ty [dict get $t y]
    set half [expr {[net_width [dict get $t net]] / 2.0}]
    if {$ty > $y} {
        rect metal2 [expr {$x - $width}] $y [expr {$x + $width}] [expr {$ty + $half}]
    } else {
        rect metal2 [expr {$x - $width}] [expr {$ty - $half}] [expr {$x + $width}] $y
    }
    rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    set xs [dict get $tracks $key xs]
    lappend xs $x
    dict set tracks $key xs $xs
}

# Capacitor plates reach the channel below in metal4. The bottom plate takes a metal5 tab
# with a via4 well clear of the MIM edge. The top plate comes out in TopMetal1 past the
# bottom plate and goes down by TopVia1 to a metal5 island.
proc draw::plates {name r} {
    variable arrays
    lassign [dict get $arrays $name box] x1 y1 x2 y2
    set bx [expr {$x1 + 1.5}]
    rect metal5 [expr {$bx - 0.5}] [expr {$y1 - 1.7}] [expr {$bx + 0.5}] [expr {$y1 + 0.3}]
    rect via4 [expr {$bx - 0.3}] [expr {$y1 - 1.6}] [expr {$bx + 0.3}] [expr {$y1 - 1.0}]
    plate_strap $bx [expr {$y1 - 0.95}] "$r:down:[dict get $arrays $name bottom]"

    set tx [expr {$x2 - 2.0}]
    rect metal6 [expr {$tx - 1.0}] [expr {$y1 - 3.4}] [expr {$tx + 1.0}] [expr {$y1 + 2.0}]
    rect metal5 [expr {$tx - 0.6}] [expr {$y1 - 3.1}] [expr {$tx + 0.6}] [expr {$y1 - 1.9}]
    rect via5 [expr {$tx - 0.4}] [expr {$y1 - 2.9}] [expr {$tx + 0.4}] [expr {$y1 - 2.1}]
    rect via4 [expr {$tx - 0.3}] [expr {$y1 - 2.8}] [expr {$tx + 0.3}] [expr {$y1 - 2.2}]
    plate_strap $tx [expr {$y1 - 2.15}] "$r:down:[dict get $arrays $name top]"
}

proc draw::plate_strap {x y key} {
    variable tracks
    variable obstacles
    set t [dict get $tracks $key]
    set ty [dict get $t y]
    set half [expr {[net_width [dict get $t net]] / 2.0}]
    rect metal4 [expr {$x - 0.3}] [expr {$ty - $half}] [expr {$x + 0.3}] $y
    rect via3 [expr {$x - 0.25}] [expr {$ty - $half + 0.05}] [expr {$x + 0.25}] [expr {$ty + $half - 0.05}]
    set xs [dict get $tracks $key xs]
    lappend xs [expr {$x - 0.3}] [expr {$x + 0.3}]
    dict set tracks $key xs $xs
    lappend obstacles [list $x 0.6 [expr {$ty - $half}] $y]
}

# Each net on more than one track gets a metal4 trunk. Trunks take the free slot nearest
# to the mean of their pins, on a fixed pitch, so no two trunks overlap.
proc draw::trunks {} {
    variable tracks
    variable trunk_pitch
    variable trunk_slots
    variable obstacles
    set nets [dict create]
    dict for {key t} $tracks {
        if {[llength [dict get $t xs]] == 0} {
            dict unset tracks $key
            continue
        }
        dict lappend nets [dict get $t net] $key
    }
    set placed $obstacles
    set trunk_slots [dict create]
    foreach net [lsort [dict keys $nets]] {
        set keys [dict get $nets $net]
        if {[llength $keys] < 2} {
            set t [dict get $tracks [lindex $keys 0]]
            set xs [lsort -real [dict get $t xs]]
            set y [dict get $t y]
            set half [expr {[net_width $net] / 2.0}]
            rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half}]
            continue
        }
        set sum 0.0
        set n 0
        set ys {}
        foreach key $keys {
            foreach x [dict get $tracks $key xs] {
                set sum [expr {$sum + $x}]
                incr n
            }
            lappend ys [dict get $tracks $key y]
        }
        set ylo [expr {[tcl::mathfunc::min {*}$ys] - 0.5}]
        set yhi [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        set width [expr {max([net_width $net], 0.3)}]
        set want [expr {round($sum / $n / $trunk_pitch)}]
        for {set step 0} {$step < 400} {incr step} {
            set slot [expr {$want + (($step % 2) ? ($step + 1) / 2 : -$step / 2)}]
            set x [expr {$slot * $trunk_pitch}]
            set free 1
            foreach other $placed {
                lassign $other ox ow olo ohi
                if {abs($x - $ox) < ($width + $ow) / 2.0 + 0.4 && $ylo < $ohi + 0.4 && $yhi > $olo - 0.4} {
                    set free 0
                    break
                }
            }
            if {$free} break
        }
        if {!$free} {error "no free trunk slot for $net"}
        lappend placed [list $x $width $ylo $yhi]
        dict set trunk_slots $net [list $x $ylo $yhi $width]
        rect metal4 [expr {$x - $width / 2.0}] $ylo [expr {$x + $width / 2.0}] $yhi
        foreach key $keys {
            set t [dict get $tracks $key]
            set xs [lsort -real [concat [dict get $t xs] [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]]]
            set y [dict get $t y]
            set half [expr {[net_width $net] / 2.0}]
            rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half}]
            rect via3 [expr {$x - $width / 2.0 + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $width / 2.0 - 0.05}] [expr {$y + $half - 0.05}]
        }
    }
}

# Port labels on the trunk, or on the track of a net with one track
proc draw::labels {} {
    variable ports
    variable trunk_slots
    variable tracks
    set index 0
    foreach net $ports {
        incr index
        if {[dict exists $trunk_slots $net]} {
            lassign [dict get $trunk_slots $net] x ylo yhi width
            rect metal4 [expr {$x - $width / 2.0}] $ylo [expr {$x + $width / 2.0}] $yhi
            set layer metal4
            set y [expr {($ylo + $yhi) / 2.0}]
        } else {
            set found 0
            dict for {key t} $tracks {
                if {[dict get $t net] eq $net} {
                    set x [lindex [dict get $t xs] 0]
                    set y [dict get $t y]
                    set found 1
                    break
                }
            }
            # A port that the schematic leaves unconnected gets a pad of its own, left of the rows
            if {!$found} {
                select top cell
                lassign [box values] left bottom
                select clear
                set x [expr {$left - 2.0}]
                set y [expr {$bottom + 2.0 * $index}]
                rect metal3 [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]
            }
            set layer metal3
        }
        box values [snap [expr {$x - 0.05}]] [snap [expr {$y - 0.05}]] [snap [expr {$x + 0.05}]] [snap [expr {$y + 0.05}]]
        label $net c $layer
        port make $index
    }
}

# Magic's DRC count for the log, then the cells and the GDS
proc draw::finish {cell} {
    drc on
    select top cell
    drc check
    drc catchup
    set errors 0
    foreach {why boxes} [drc listall why] {
        puts "magic drc: [llength $boxes] x $why, first at [lindex $boxes 0]"
        incr errors [llength $boxes]
    }
    puts "magic drc: $errors errors"
    writeall force
    gds write ../$cell.gds
    quit -noprompt
}

# Blocks of each couple spread evenly along a row, by the position each block would take
# in its own couple's even spacing
proc draw::spread {blocks} {
    set keyed {}
    foreach {tag count} $blocks {
        for {set i 0} {$i < $count} {incr i} {
            lappend keyed [list [expr {($i + 0.5) / $count}] $tag]
        }
    }
    set out {}
    foreach item [lsort -real -index 0 $keyed] {
        lappend out [lindex $item 1]
    }
    return $out
}

# Mirror-symmetric order of palindromic blocks: half of each couple's blocks on the left,
# the mirror image on the right, and the odd block of a couple split around the middle
proc draw::mirrored {couples middle} {
    set blocks {}
    foreach couple $couples {
        lassign $couple block count
        lappend blocks $block [expr {$count / 2}]
    }
    set left {}
    foreach block [spread $blocks] {
        lappend left {*}$block
    }
    foreach couple $couples {
        lassign $couple block count
        if {$count % 2} {
            set half [expr {[llength $block] / 2}]
            set middle [concat [lrange $block 0 [expr {$half - 1}]] $middle [lrange $block $half end]]
        }
    }
    return [concat $left $middle [lreverse $left]]
}

# Shared-diffusion interdigitation. Couples are {A B fingers}: drain-sharing pairs of A and
# B go in AABBBBAA quads, a spare pair of each sits in the middle, and an odd finger of A
# and of B takes the left and right ends with its drain outwards. Shorted dummy pairs
# close the other ends.
proc draw::interdigitate {couples dummy} {
    set blocks {}
    set middle {}
    set left [list $dummy $dummy]
    set right [list $dummy $dummy]
    foreach couple $couples {
        lassign $couple a b fingers
        set pairs [expr {$fingers / 2}]
        lappend blocks [list [list $a $a $b $b $b $b $a $a] [expr {$pairs / 2}]]
        if {$pairs % 2} {lappend middle $a $a $b $b}
        if {$fingers % 2} {
            if {[llength $left] == 1} {error "only one couple may have an odd finger count"}
            set left [list $a]
            set right [list $b]
        }
    }
    return [concat $left [mirrored $blocks $middle] $right]
}

# Common centroid over two rows of separate unit fingers. Couples are {A B units}: each
# row holds half of each device in ABBA quads, mirror-symmetric about the middle, with a
# spare AB at the very middle. The second row is the first with A and B exchanged, so
# every A sits where a B sits in the other row. Two shorted dummies close each end:
# the generator turns every other finger, and an even start lets each drain face a
# drain of its own device.
proc draw::centroid_rows {couples dummy} {
    set blocks {}
    set middle {}
    set swap [dict create $dummy $dummy]
    foreach couple $couples {
        lassign $couple a b units
        if {$units % 2} {error "$a needs an even unit count for two rows"}
        set half [expr {$units / 2}]
        lappend blocks [list [list $a $b $b $a] [expr {$half / 2}]]
        if {$half % 2} {lappend middle $a $b}
        dict set swap $a $b
        dict set swap $b $a
    }
    set first [concat [list $dummy $dummy] [mirrored $blocks $middle] [list $dummy $dummy]]
    set second {}
    foreach unit $first {
        lappend second [dict get $swap $unit]
    }
    return [list $first $second]
}

# Centroid of each device over rows of equal pitch, in unit pitches from the array centre
proc draw::centroids {rows} {
    set sums [dict create]
    set count [llength $rows]
    set r 0
    foreach row $rows {
        set width [llength $row]
        set k 0
        foreach unit $row {
            dict lappend sums $unit [list [expr {$k - ($width - 1) / 2.0}] [expr {$r - ($count - 1) / 2.0}]]
            incr k
        }
        incr r
    }
    set out {}
    dict for {unit points} $sums {
        set x 0.0
        set y 0.0
        foreach point $points {
            set x [expr {$x + [lindex $point 0]}]
            set y [expr {$y + [lindex $point 1]}]
        }
        set n [llength $points]
        lappend out [format "%s %d units at (%.2f, %.2f)" $unit $n [expr {$x / $n}] [expr {$y / $n}]]
    }
    return $out
}
