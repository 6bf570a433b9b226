source [file join [file dirname [info script]] common.tcl]

file delete -force buffer.mag
load buffer
set gap 0.6

# fingers in A A B B B B A A order, each pair of fingers sharing its drain, so that
# both devices share one centroid
proc centroid {outer gate_a drain_a gate_b drain_b} {
    set items [list $outer $gate_a $drain_a $gate_a $outer]
    foreach {gate drain} [list $gate_b $drain_b $gate_b $drain_b $gate_a $drain_a] {
        lappend items $gate $drain $gate $outer
    }
    return $items
}

# the schematic's w is the total over nf fingers, as the models and netgen read it,
# while Magic's generator takes w per finger, so every finger is drawn here at w / nf

# mirror load, four fingers of 2.25 a side
set tap_level -3.0
set group [set x 1.0]
set finger {mirror 1 2.25}
set x [chain plvt $x [centroid VDD $finger mirror $finger VBUF] 1]
taps n [expr {$group - 1.0}] $x $tap_level VDD
well [expr {$group - 1.0}] $x

# input pair, four fingers of 10 a side
set tap_level -14.3
set group [set x [expr {$x + 2.0}]]
set x [chain n $x [centroid common {VHOLD 0.35 10} inner {VFEEDBACK 0.35 10} VBUF]]

# diode-side cascode, six fingers of 10
set finger {VHOLD 0.5 10}
set x [chain nlvt [expr {$x + $gap}] [list inner $finger mirror $finger inner $finger mirror \
    $finger inner $finger mirror $finger inner] 1]

# tail and enable, two fingers of 13.5 each, with the enable in the tail's source
set tail {VBN 1 13.5}
set enable {BUF_EN 0.15 13.5}
set x [chain n [expr {$x + $gap}] [list common $tail source $enable VSS $enable source $tail common]]

# idle device
set x [chain n [expr {$x + $gap}] {common {VBN 4 0.42} VSS}]
taps p [expr {$group - 1.0}] $x $tap_level VSS

# channel, with BUF_EN kept far from the held input
set tracks [route {VHOLD VFEEDBACK mirror VBUF inner VBN BUF_EN common source VDD VSS} 1.5 0.7]

# ports
foreach net {VDD VSS BUF_EN VHOLD VFEEDBACK VBN VBUF} {
    set xs [lmap term $terminals {
        if {[lindex $term 0] ne $net} continue
        lindex $term 2
    }]
    port_label $net metal3 [tcl::mathfunc::min {*}$xs] [dict get $tracks $net]
}

finish buffer
