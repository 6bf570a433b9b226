# Magic works in internal units of 5 nm here (magscale 1 2)
snap internal
set grid 200.0

set terminals {}

proc units {um} {
    return [expr {int(round($um * $::grid))}]
}

proc paint_rect {layer x0 y0 x1 y1} {
    box values [units $x0] [units $y0] [units $x1] [units $y1]
    paint $layer
}

proc centred {layer x y w h} {
    paint_rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] \
        [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# contacts and their metal pads
proc mcon {x y} {
    centred locali $x $y 0.17 0.33
    centred viali $x $y 0.17 0.17
    centred metal1 $x $y 0.26 0.32
}

proc via1 {x y} {
    centred metal1 $x $y 0.26 0.32
    centred via1 $x $y 0.26 0.26
    centred metal2 $x $y 0.26 0.32
}

proc via2 {x y} {
    centred metal2 $x $y 0.28 0.38
    centred via2 $x $y 0.28 0.28
    centred metal3 $x $y 0.38 0.38
}

proc via3 {x y} {
    centred metal3 $x $y 0.38 0.38
    centred via3 $x $y 0.32 0.32
    centred metal4 $x $y 0.38 0.38
}

proc terminal {net kind x y} {
    lappend ::terminals [list $net $kind $x $y]
}

# kit generator placement
proc read_mag {path} {
    set rects {}
    set layer ""
    set file [open $path]
    while {[gets $file line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            lappend rects [list $layer $a $b $c $d]
        }
    }
    close $file
    return $rects
}

proc bounds {rects layers} {
    set found {}
    foreach rect $rects {
        lassign $rect layer a b c d
        if {[lsearch -exact $layers $layer] < 0} continue
        if {$found eq ""} {
            set found [list $a $b $c $d]
        } else {
            lassign $found x0 y0 x1 y1
            set found [list [expr {min($x0, $a)}] [expr {min($y0, $b)}] \
                [expr {max($x1, $c)}] [expr {max($y1, $d)}]]
        }
    }
    return $found
}

# one transistor from the kit's generator, its diffusion's top left corner at (x, 0)
# with the gate contact above; returns the diffusion's right edge
proc mos {name device w l x gate_net left right} {
    set params [sky130::sky130_fd_pr__${device}_defaults]
    dict set params w $w
    dict set params l $l
    dict set params guard 0
    dict set params topc 1
    dict set params botc 0
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device $name {*}$params
    set def [instance list celldef $name]
    writeall force $def
    set rects [read_mag $def.mag]

    set all {}
    foreach rect $rects {
        if {[lindex $rect 0] ne "checkpaint"} {lappend all $rect}
    }
    lassign [bounds $all [lsort -unique [lmap r $all {lindex $r 0}]]] bx0 by0 bx1 by1
    lassign [bounds $rects {ndiff pdiff ndiffc pdiffc nmos pmos nmoslvt pmoslvt}] dx0 dy0 dx1 dy1
    select cell $name
    move to [expr {[units $x] - ($dx0 - $bx0)}] [expr {-($dy1 - $by0)}]
    select clear
    set dx [expr {[units $x] - $dx0}]
    set dy [expr {-$dy1}]

    set columns [lsort -integer -index 1 [lmap r $rects {
        if {[lindex $r 0] ni {ndiffc pdiffc}} continue
        set r
    }]]
    set gate [lindex [lmap r $rects {if {[lindex $r 0] ne "polycont"} continue; set r}] 0]
    set nets [list $left $right]
    foreach column $columns net $nets {
        lassign $column - a b c d
        terminal $net sd [expr {($a + $c) / 2.0 / $::grid + $dx / $::grid}] \
            [expr {($b + $d) / 2.0 / $::grid + $dy / $::grid}]
    }
    lassign $gate - a b c d
    terminal $gate_net gate [expr {($a + $c) / 2.0 / $::grid + $dx / $::grid}] \
        [expr {($b + $d) / 2.0 / $::grid + $dy / $::grid}]
    return [expr {($dx1 + $dx) / $::grid}]
}

# gates in one diffusion, drawn here because no generator shares a diffusion
# between unequal devices or joins series gates without a contact
#   items alternate: column net (or "-" for bare diffusion), then {gate_net l w}
#   joined: one poly bar over every gate, with one contact at its middle
proc chain {kind x items {joined 0}} {
    set gate_layers [dict create n nmos p pmos nlvt nmoslvt plvt pmoslvt]
    set channel [dict get $gate_layers $kind]
    if {[string index $kind 0] eq "n"} {
        set diffusion ndiff
        set contact ndiffc
    } else {
        set diffusion pdiff
        set contact pdiffc
    }

    set gates {}
    set columns {}
    set position $x
    set count [llength $items]
    for {set index 0} {$index < $count} {incr index 2} {
        set net [lindex $items $index]
        set before [expr {$index > 0 ? [lindex $items $index-1] : ""}]
        set after [expr {$index + 1 < $count ? [lindex $items $index+1] : ""}]
        set end [expr {$before eq "" || $after eq ""}]
        if {$net eq "-"} {
            set width 0.21
        } elseif {$end} {
            set width 0.29
        } else {
            set width 0.36
        }
        lappend columns [list $net $position [expr {$position + $width}] $before $after]
        set position [expr {$position + $width}]
        if {$after ne ""} {
            lassign $after gate_net l w
            lappend gates [list $gate_net $position [expr {$position + $l}] $w]
            set position [expr {$position + $l}]
        }
    }

    foreach column $columns {
        lassign $column net x0 x1 before after
        set heights {}
        if {$before ne ""} {lappend heights [lindex $before 2]}
        if {$after ne ""} {lappend heights [lindex $after 2]}
        set low [tcl::mathfunc::min {*}$heights]
        paint_rect $diffusion $x0 -$low $x1 0
        if {$before ne "" && [lindex $before 2] > $low} {
            paint_rect $diffusion $x0 -[lindex $before 2] [expr {$x1 - 0.075}] 0
        }
        if {$after ne "" && [lindex $after 2] > $low} {
            paint_rect $diffusion [expr {$x0 + 0.075}] -[lindex $after 2] $x1 0
        }
        if {$net eq "-"} continue
        set middle [expr {($x0 + $x1) / 2.0}]
        paint_rect $contact [expr {$middle - 0.085}] [expr {0.06 - $low}] \
            [expr {$middle + 0.085}] -0.1
        paint_rect locali [expr {$middle - 0.085}] [expr {-0.02 - $low}] \
            [expr {$middle + 0.085}] -0.02
        mcon $middle [expr {-$low / 2.0}]
        terminal $net sd $middle [expr {-$low / 2.0}]
    }

    foreach gate $gates {
        lassign $gate net x0 x1 w
        paint_rect $channel $x0 -$w $x1 0
        paint_rect poly $x0 [expr {-$w - 0.13}] $x1 -$w
        paint_rect poly $x0 0 $x1 0.155
    }
    if {$joined} {
        set first [lindex $gates 0 1]
        set last [lindex $gates end 2]
        paint_rect poly $first 0.155 $last 0.485
        gate_contact [lindex $gates 0 0] [expr {($first + $last) / 2.0}]
    } else {
        foreach gate $gates {
            lassign $gate net x0 x1 w
            set pad [expr {max($x1 - $x0, 0.27) / 2.0}]
            set middle [expr {($x0 + $x1) / 2.0}]
            paint_rect poly [expr {$middle - $pad}] 0.155 [expr {$middle + $pad}] 0.485
            gate_contact $net $middle
        }
    }
    return $position
}

proc gate_contact {net x} {
    centred polycont $x 0.32 0.17 0.17
    centred locali $x 0.32 0.17 0.33
    centred viali $x 0.32 0.17 0.17
    centred metal1 $x 0.32 0.29 0.29
    terminal $net gate $x 0.32
}

# substrate and well taps along the bottom of a device group, tied at its left end
proc taps {kind x0 x1 y net} {
    if {$kind eq "n"} {
        set diffusion nsubdiff
        set contact nsubdiffcont
    } else {
        set diffusion psubdiff
        set contact psubdiffcont
    }
    paint_rect $diffusion $x0 [expr {$y - 0.205}] $x1 [expr {$y + 0.205}]
    paint_rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    paint_rect locali [expr {$x0 + 0.04}] [expr {$y - 0.085}] [expr {$x1 - 0.04}] [expr {$y + 0.085}]
    set tie [expr {$x0 + 0.3}]
    centred viali $tie $y 0.17 0.17
    centred metal1 $tie $y 0.26 0.32
    terminal $net sd $tie $y
}

proc well {x0 x1} {
    paint_rect nwell [expr {$x0 - 0.2}] [expr {$::tap_level - 0.4}] [expr {$x1 + 0.4}] 0.9
}

# one m3 track a net, first in the list at the top; a gate's track must lie above
# the tracks of its own source and drain, because its via pads would touch their m2
proc route {order bottom pitch {extend {}}} {
    set count [llength $order]
    set tracks [dict create]
    foreach net $order {
        dict set tracks $net [expr {$bottom + $pitch * ([incr count -1])}]
    }
    set spans [dict create]
    foreach term $::terminals {
        lassign $term net kind x y
        if {![dict exists $tracks $net]} continue
        set level [dict get $tracks $net]
        if {$kind eq "gate"} {
            paint_rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $level
            via1 $x $level
        } else {
            via1 $x $y
            paint_rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $level
        }
        via2 $x $level
        dict lappend spans $net $x
    }
    foreach {net reach} $extend {
        dict lappend spans $net {*}$reach
    }
    foreach net $order {
        if {![dict exists $spans $net]} {
            error "net $net has no terminal"
        }
        set xs [dict get $spans $net]
        set level [dict get $tracks $net]
        paint_rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$level - 0.19}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.19}] [expr {$level + 0.19}]
    }
    return $tracks
}

proc port_label {net layer x y} {
    box values [units [expr {$x - 0.1}]] [units [expr {$y - 0.1}]] \
        [units [expr {$x + 0.1}]] [units [expr {$y + 0.1}]]
    label $net c $layer
    port make
}

proc mim {name w l nx ny x y {flip 0}} {
    set params [sky130::sky130_fd_pr__cap_mim_m3_1_defaults]
    dict set params w $w
    dict set params l $l
    dict set params nx $nx
    dict set params ny $ny
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name {*}$params
    select cell $name
    if {$flip} {sideways}
    move to [units $x] [units $y]
    set edges [box values]
    select clear
    return [lmap v $edges {expr {$v / $::grid}}]
}

proc finish {cell} {
    gds write $cell.gds
    quit -noprompt
}
