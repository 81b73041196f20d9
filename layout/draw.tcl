# Device rows, channels and trunks shared by the OTA and CMFB scripts

namespace eval draw {
    variable devices [dict create]
    variable arrays [dict create]
    variable rows {}
    variable ports {}
    variable wide {}
    variable strapped {}
    variable couples {}
    variable axis {}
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
set draw::couple_space 1.0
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
    set flip [dict exists $options flip]
    if {$flip} {
        set strips [lreverse [strip_nets $name $overlap [lreverse $fingers]]]
        dict unset options flip
    } else {
        set strips [strip_nets $name $overlap $fingers]
    }
    dict set arrays $name [dict create w $w l $l overlap $overlap fingers $fingers \
        type $type bulk $bulk strips $strips options $options kind mos flip $flip]
}

# A MIM capacitor of side w, top plate first
proc draw::cap {name w top bottom} {
    variable arrays
    dict set arrays $name [dict create kind cap w $w top $top bottom $bottom]
}

# Strip nets from left to right. Overlap 0: two strips per finger, drain left on even
# fingers as the generator labels them. Overlap 1: nf + 1 shared strips, each finger turned
# so that it meets its neighbour on a common net. An array with the option flip takes the
# mirror image of what its fingers would get in reverse order, so that an array right of
# the axis mirrors its partner on the left.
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

# Tracks of a channel group as levels from the bottom, each level one net or a couple. A
# couple whose halves keep to their own sides of the axis shares one level, as mirror images.
# The halves of the other couples sit together in the middle of the channel, nested
# (A1 A2 B2 B1), between the other nets of the two groups, so that each half has a long
# track beside it. A group alone in its channel puts half of its other nets on each side.
proc draw::order {xs side alone} {
    variable couples
    set shared {}
    set lefts {}
    set rights {}
    set paired {}
    foreach couple $couples {
        lassign $couple left right
        if {![dict exists $xs $left] || ![dict exists $xs $right]} continue
        if {[tcl::mathfunc::max {*}[dict get $xs $left]] < -0.45 && [tcl::mathfunc::min {*}[dict get $xs $right]] > 0.45} {
            lappend shared $couple
        } else {
            lappend lefts [list $left]
            set rights [linsert $rights 0 [list $right]]
        }
        lappend paired $left $right
    }
    set singles {}
    foreach net [dict keys $xs] {
        if {$net ni $paired} {lappend singles [list $net]}
    }
    set nested [concat $lefts $rights]
    if {$alone} {
        set half [expr {[llength $singles] / 2}]
        return [concat $shared [lrange $singles 0 [expr {$half - 1}]] $nested [lrange $singles $half end]]
    }
    if {$side eq "up"} {return [concat $shared $singles $nested]}
    return [concat $nested $singles $shared]
}

proc draw::partners {first second} {
    variable couples
    if {[llength $first] != 1 || [llength $second] != 1} {return 0}
    foreach couple $couples {
        if {$couple eq [list $first $second] || $couple eq [list $second $first]} {return 1}
    }
    return 0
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

# The guard ring's bulk via strip is on its left side, on the right side of a flipped array,
# and on both sides of an array that the row will centre on the axis by itself
proc draw::bulk_side {name x} {
    variable arrays
    variable rows
    set side [dict get $arrays $name flip]
    foreach row $rows {
        if {$row eq [list $name]} {set side 2}
    }
    dict set arrays $name bulk_side $side
    return $side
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
    set side [lindex {{viagl 100 viagr 0} {viagl 0 viagr 100} {viagl 100 viagr 100}} [bulk_side $name $x]]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    magic::gencell sg13g2::$device $name w [dict get $a w] l [dict get $a l] nf $nf \
        guard 1 topc 1 botc 1 viagate 0 conn_gates 0 doverlap [dict get $a overlap] {*}$side viasrc 80 viadrn 80 \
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
# strip tracks of the row above, so that stubs from above and below never meet. A row is
# generated before the channel under it is laid out, because the channel's order needs to
# know which side of the axis each net's pins are on, and is then lifted onto it.
proc draw::build {cell} {
    variable rows
    variable arrays
    variable channel_margin
    variable track_space
    variable couple_space
    variable tracks

    set tracks [dict create]
    set count [llength $rows]
    set pins {}
    set plates {}
    set below {}
    set y 0.0
    for {set r 0} {$r <= $count} {incr r} {
        set names {}
        set above {}
        if {$r < $count} {
            set names [lindex $rows $r]
            place $names $y
            foreach name $names {
                lappend above {*}[lindex [connections $name] 0]
            }
        }

        set start $y
        set y [expr {$y + $channel_margin}]
        set alone [expr {[llength $below] == 0 || [llength $above] == 0}]
        set groups [list [order [xs_by_net $below] up $alone] [order [xs_by_net $above] down $alone]]
        puts "channel $r: [join [concat {*}$groups] {, }]"
        set previous {}
        foreach side {up down} group $groups {
            foreach level $group {
                # The two halves of a couple on neighbouring tracks get a wider gap, because
                # a differential signal sees their coupling twice
                if {[partners $previous $level]} {set y [expr {$y + $couple_space}]}
                set previous $level
                set width 0.0
                foreach net $level {
                    set width [expr {max($width, [net_width $net])}]
                }
                set y [expr {$y + $width / 2.0}]
                foreach net $level {
                    dict set tracks "$r:$side:$net" [dict create net $net y $y xs {}]
                }
                set y [expr {$y + $width / 2.0 + $track_space}]
            }
        }
        set y [expr {$y + $channel_margin}]
        foreach pin $below {
            lassign $pin px py net width
            lappend pins [list $px $py "$r:up:$net" $width]
        }
        if {$r == $count} break

        lift $names [expr {$y - $start}]
        set below {}
        set top $y
        foreach name $names {
            lassign [dict get $arrays $name box] x1 y1 x2 y2
            set top [expr {max($top, $y2)}]
            if {[dict get $arrays $name kind] eq "cap"} {
                lappend plates [list $name $r]
                continue
            }
            pads $name
            lassign [connections $name] down up
            foreach pin $down {
                lassign $pin px py net width
                lappend pins [list $px $py "$r:down:$net" $width]
            }
            lappend below {*}$up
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

# Arrays of a row side by side from their lower-left corners at y, then centred on x = 0
proc draw::place {names y} {
    variable arrays
    variable array_gap
    set x 0.0
    foreach name $names {
        generate $name $x $y
        lassign [dict get $arrays $name box] x1 y1 x2 y2
        set x [expr {$x2 + $array_gap}]
    }
    move_row $names e [snap [expr {-($x - $array_gap) / 2.0}]]
}

proc draw::lift {names dy} {
    move_row $names n [snap $dy]
}

proc draw::move_row {names direction distance} {
    variable arrays
    foreach name $names {
        select cell $name
        move $direction $distance
        lassign [dict get $arrays $name box] x1 y1 x2 y2
        if {$direction eq "e"} {
            dict set arrays $name box [list [expr {$x1 + $distance}] $y1 [expr {$x2 + $distance}] $y2]
        } else {
            dict set arrays $name box [list $x1 [expr {$y1 + $distance}] $x2 [expr {$y2 + $distance}]]
        }
    }
    select clear
}

# Pins of an array as {x y net stub-half-width}: strips, bulk and capacitor plates leave
# downwards, gates upwards. Fingers with their own strip via (viasrc 0) take the stub a
# little higher.
proc draw::connections {name} {
    variable arrays
    variable track_width
    set a [dict get $arrays $name]
    lassign [dict get $a box] x1 y1 x2 y2
    if {[dict get $a kind] eq "cap"} {
        lassign [plate_xs $name] bx tx
        return [list [list [list $bx $y1 [dict get $a bottom] 0.1] [list $tx $y1 [dict get $a top] 0.1]] {}]
    }
    lassign [pins $name] gates strips
    set lift [expr {[own_vias $name] ? 0.085 : 0.0}]
    set down {}
    foreach pin $strips {
        lassign $pin px py net
        set half [expr {[net_width $net] > $track_width ? 0.15 : 0.1}]
        lappend down [list $px [expr {$py + $lift}] $net $half]
    }

    # Bulk from the via strips of the guard ring
    set side [dict get $a bulk_side]
    if {$side != 1} {lappend down [list $x1 [expr {$y1 + 0.3}] [dict get $a bulk] 0.145]}
    if {$side != 0} {lappend down [list $x2 [expr {$y1 + 0.3}] [dict get $a bulk] 0.145]}
    set up {}
    foreach pin $gates {
        lassign $pin px py net
        lappend up [list $px [expr {$py - 0.145}] $net 0.115]
    }
    return [list $down $up]
}

proc draw::own_vias {name} {
    variable arrays
    set options [dict get $arrays $name options]
    return [expr {[dict exists $options viasrc] && [dict get $options viasrc] == 0}]
}

# Gate pads as the generator draws them with vias, the via on the top one only, and the
# strip vias of fingers too short for the generator's
proc draw::pads {name} {
    variable arrays
    lassign [dict get $arrays $name box] x1 y1 x2 y2
    lassign [pins $name] gates strips
    if {[own_vias $name]} {
        foreach pin $strips {
            lassign $pin px py net
            rect metal1 [expr {$px - 0.145}] [expr {$py - 0.165}] [expr {$px + 0.145}] [expr {$py + 0.165}]
            rect via1 [expr {$px - 0.1}] [expr {$py - 0.16}] [expr {$px + 0.1}] [expr {$py + 0.04}]
        }
    }
    set pad [expr {max(0.215, [dict get $arrays $name l] / 2.0 - 0.06)}]
    foreach pin $gates {
        lassign $pin px py net
        set bottom [expr {$y1 + $y2 - $py}]
        rect metal1 [expr {$px - $pad}] [expr {$py - 0.105}] [expr {$px + $pad}] [expr {$py + 0.105}]
        rect metal1 [expr {$px - $pad}] [expr {$bottom - 0.105}] [expr {$px + $pad}] [expr {$bottom + 0.105}]
        rect via1 [expr {$px - 0.115}] [expr {$py - 0.1}] [expr {$px + 0.115}] [expr {$py + 0.1}]
    }
}

proc draw::xs_by_net {pins} {
    set xs [dict create]
    foreach pin $pins {
        lassign $pin px py net
        dict lappend xs $net $px
    }
    return $xs
}

# A metal2 stub from a pin to its track, with a via2 on the track. On a wide track the via2
# runs across it, so that a supply finger sees several cuts rather than one 9 ohm cut.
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
    set reach [expr {max(0.1, $half - 0.05)}]
    rect via2 [expr {$x - 0.1}] [expr {$ty - $reach}] [expr {$x + 0.1}] [expr {$ty + $reach}]
    set xs [dict get $tracks $key xs]
    lappend xs $x
    dict set tracks $key xs $xs
}

# Capacitor plates reach the channel below in metal4. The bottom plate takes a metal5 tab
# with a via4 well clear of the MIM edge. The top plate comes out in TopMetal1 past the
# bottom plate and goes down by TopVia1 to a metal5 island. A capacitor right of the axis
# takes the mirror image, bottom plate on its right.
proc draw::plates {name r} {
    variable arrays
    lassign [dict get $arrays $name box] x1 y1 x2 y2
    lassign [plate_xs $name] bx tx
    rect metal5 [expr {$bx - 0.5}] [expr {$y1 - 1.7}] [expr {$bx + 0.5}] [expr {$y1 + 0.3}]
    rect via4 [expr {$bx - 0.3}] [expr {$y1 - 1.6}] [expr {$bx + 0.3}] [expr {$y1 - 1.0}]
    plate_strap $bx [expr {$y1 - 0.95}] "$r:down:[dict get $arrays $name bottom]"

    rect metal6 [expr {$tx - 1.0}] [expr {$y1 - 3.4}] [expr {$tx + 1.0}] [expr {$y1 + 2.0}]
    rect metal5 [expr {$tx - 0.6}] [expr {$y1 - 3.1}] [expr {$tx + 0.6}] [expr {$y1 - 1.9}]
    rect via5 [expr {$tx - 0.4}] [expr {$y1 - 2.9}] [expr {$tx + 0.4}] [expr {$y1 - 2.1}]
    rect via4 [expr {$tx - 0.3}] [expr {$y1 - 2.8}] [expr {$tx + 0.3}] [expr {$y1 - 2.2}]
    plate_strap $tx [expr {$y1 - 2.15}] "$r:down:[dict get $arrays $name top]"
}

proc draw::plate_xs {name} {
    variable arrays
    lassign [dict get $arrays $name box] x1 y1 x2 y2
    if {$x1 + $x2 > 0} {return [list [expr {$x2 - 1.5}] [expr {$x1 + 2.0}]]}
    return [list [expr {$x1 + 1.5}] [expr {$x2 - 2.0}]]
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

# Each net on more than one track gets metal4 trunks, drawn as mirror images about the axis
# x = 0: the halves of a couple at -x and +x, a net of the axis list once at x = 0, and any
# other net twice, at -x and +x. A trunk takes the free slot nearest to the mean distance of
# its pins from the axis, on a fixed pitch, and keeps 0.4 um from every other trunk.
proc draw::trunks {} {
    variable tracks
    variable couples
    variable axis
    variable trunk_pitch
    variable trunk_slots
    variable obstacles
    variable strapped
    set nets [dict create]
    dict for {key t} $tracks {
        if {[llength [dict get $t xs]] == 0} {
            dict unset tracks $key
            continue
        }
        dict lappend nets [dict get $t net] $key
    }
    set many {}
    dict for {net keys} $nets {
        if {[llength $keys] > 1} {lappend many $net}
    }

    # Axis nets first, then the couples in their given order, then the rest by name
    set plan {}
    set done {}
    foreach net $axis {
        if {$net in $many} {
            lappend plan [list $net]
            lappend done $net
        }
    }
    foreach couple $couples {
        lassign $couple left right
        if {($left in $many || $right in $many) && $left ni $done && $right ni $done} {
            foreach net $couple {
                if {![dict exists $nets $net]} {error "couple $couple: $net has no track"}
            }
            lappend plan $couple
            lappend done {*}$couple
        }
    }
    foreach net [lsort $many] {
        if {$net ni $done} {lappend plan [list $net $net]}
    }

    set placed $obstacles
    set trunk_slots [dict create]
    foreach group $plan {
        set lows {}
        set highs {}
        set sum 0.0
        set n 0
        set width 0.3
        foreach net [unique $group] {
            set width [expr {max($width, [net_width $net])}]
            set half [expr {[net_width $net] / 2.0}]
            foreach key [dict get $nets $net] {
                lappend lows [expr {[dict get $tracks $key y] - $half}]
                lappend highs [expr {[dict get $tracks $key y] + $half}]
                foreach x [dict get $tracks $key xs] {
                    set sum [expr {$sum + abs($x)}]
                    incr n
                }
            }
        }
        set ylo [expr {[tcl::mathfunc::min {*}$lows] - 0.35}]
        set yhi [expr {[tcl::mathfunc::max {*}$highs] + 0.35}]
        if {[llength $group] == 1} {
            if {![free $placed 0.0 $width $ylo $yhi]} {error "no room on the axis for [lindex $group 0]"}
            set xs {0.0}
        } else {
            set want [expr {max(1, round($sum / $n / $trunk_pitch))}]
            set found 0
            for {set step 0} {$step < 400} {incr step} {
                set slot [expr {$want + (($step % 2) ? ($step + 1) / 2 : -$step / 2)}]
                set x [expr {$slot * $trunk_pitch}]
                if {$slot < 1 || 2 * $x < $width + 0.4} continue
                if {[free $placed -$x $width $ylo $yhi] && [free $placed $x $width $ylo $yhi]} {
                    set found 1
                    break
                }
            }
            if {!$found} {error "no free trunk slots for $group"}
            set xs [list -$x $x]
        }
        foreach x $xs net $group {
            lappend placed [list $x $width $ylo $yhi]
            dict lappend trunk_slots $net [list $x $ylo $yhi $width]
            rect metal4 [expr {$x - $width / 2.0}] $ylo [expr {$x + $width / 2.0}] $yhi
            if {$net in $strapped} {
                rect metal5 [expr {$x - $width / 2.0}] $ylo [expr {$x + $width / 2.0}] $yhi
                rect via4 [expr {$x - $width / 2.0 + 0.1}] [expr {$ylo + 0.1}] [expr {$x + $width / 2.0 - 0.1}] [expr {$yhi - 0.1}]
            }
        }
    }

    # Tracks from their first pin or trunk to their last, with a via3 on each trunk
    dict for {key t} $tracks {
        set net [dict get $t net]
        set y [dict get $t y]
        set half [expr {[net_width $net] / 2.0}]
        set xs [dict get $t xs]
        set trunks {}
        if {[dict exists $trunk_slots $net]} {set trunks [dict get $trunk_slots $net]}
        foreach trunk $trunks {
            lassign $trunk x ylo yhi width
            lappend xs [expr {$x - $width / 2.0}] [expr {$x + $width / 2.0}]
        }
        set xs [lsort -real $xs]
        rect metal3 [expr {[lindex $xs 0] - 0.25}] [expr {$y - $half}] [expr {[lindex $xs end] + 0.25}] [expr {$y + $half}]
        foreach trunk $trunks {
            lassign $trunk x ylo yhi width
            rect via3 [expr {$x - $width / 2.0 + 0.05}] [expr {$y - $half + 0.05}] [expr {$x + $width / 2.0 - 0.05}] [expr {$y + $half - 0.05}]
        }
    }
}

proc draw::free {placed x width ylo yhi} {
    foreach other $placed {
        lassign $other ox ow olo ohi
        if {abs($x - $ox) < ($width + $ow) / 2.0 + 0.4 && $ylo < $ohi + 0.4 && $yhi > $olo - 0.4} {return 0}
    }
    return 1
}

# Net labels on the first trunk, or on the track of a net with one track. Ports are labelled
# and numbered in their given order, and every other net is labelled too, so that the
# extracted netlist names it.
proc draw::labels {} {
    variable ports
    variable trunk_slots
    variable tracks
    set names [dict create]
    dict for {key t} $tracks {
        dict set names [dict get $t net] 1
    }
    set index 0
    set others {}
    foreach net [lsort [dict keys $names]] {
        if {$net ni $ports} {lappend others $net}
    }
    foreach net [concat $ports $others] {
        set port [expr {$net in $ports}]
        if {$port} {incr index}
        if {[dict exists $trunk_slots $net]} {
            lassign [lindex [dict get $trunk_slots $net] 0] x ylo yhi width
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
        if {$port} {port make $index}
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
    balance $cell
    quit -noprompt
}

# Wiring capacitance of each couple's halves from Magic's own extraction, coupling included,
# and a count of the couples more than 5% apart or missing. The cell is flattened first, as
# for LVS, so that the figures agree with the netlist that the benches simulate.
proc draw::balance {cell} {
    variable couples
    flatten ${cell}_flat
    load ${cell}_flat
    extract all
    ext2spice cthresh 0
    ext2spice -o $cell.wiring.spice
    set totals [dict create]
    set file [open $cell.wiring.spice]
    while {[gets $file line] >= 0} {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+([-+0-9.eE]+)([a-zA-Z]?)} $line -> a b value unit]} continue
        set farad [dict get {f 1.0 p 1000.0 a 0.001 n 1e6 {} 1e15} [string tolower $unit]]
        foreach net [list $a $b] {
            if {![dict exists $totals $net]} {dict set totals $net 0.0}
            dict set totals $net [expr {[dict get $totals $net] + $value * $farad}]
        }
    }
    close $file
    set apart 0
    foreach couple $couples {
        lassign $couple left right
        if {![dict exists $totals $left] || ![dict exists $totals $right]} {
            puts "magic unbalanced: $left/$right, a half missing from the extraction"
            incr apart
            continue
        }
        set a [dict get $totals $left]
        set b [dict get $totals $right]
        set spread [expr {abs($a - $b) / max(min($a, $b), 1e-3) * 100.0}]
        puts [format "magic balance: %s %.1f fF, %s %.1f fF, %.1f%% apart" $left $a $right $b $spread]
        if {$spread > 5.0} {
            puts [format "magic unbalanced: %s/%s %.1f against %.1f fF, %.1f%% apart (5%% at most)" $left $right $a $b $spread]
            incr apart
        }
    }
    puts "magic balance: $apart of [llength $couples] couples more than 5% apart"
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

# The two halves of a finger list, split at its middle strip, so that another array can sit
# on the axis between them
proc draw::halves {fingers} {
    set half [expr {[llength $fingers] / 2}]
    if {[llength $fingers] % 2} {error "an odd finger list has no middle strip"}
    return [list [lrange $fingers 0 [expr {$half - 1}]] [lrange $fingers $half end]]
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
