source [file join [file dirname [info script]] common.tcl]

file delete -force buffer.mag
load buffer
set tap_level -7.7

# fingers in A B B A order, each pair of fingers sharing its drain, so that both
# devices share one centroid
proc centroid {outer gate_a drain_a gate_b drain_b} {
    set items [list $outer $gate_a $drain_a $gate_a $outer]
    foreach {gate drain} [list $gate_b $drain_b $gate_b $drain_b $gate_a $drain_a] {
        lappend items $gate $drain $gate $outer
    }
    return $items
}

# mirror load
set group [set x 1.0]
set finger {mirror 1 4.5}
set x [chain plvt $x [centroid VDD $finger mirror $finger VBUF] 1]
taps n [expr {$group - 1.0}] $x $tap_level VDD
well [expr {$group - 1.0}] $x

# input pair, then tail and enable with the enable in the tail's source
set group [set x [expr {$x + 2.0}]]
set x [chain nlvt $x [centroid common {VHOLD 0.5 7} mirror {VBUF 0.5 7} VBUF]]
set tail {VBN 1 5}
set enable {BUF_EN 0.15 5}
set x [chain n [expr {$x + 0.6}] [list common $tail source $enable VSS $enable source $tail \
    common $tail source $enable VSS $enable source $tail common]]
taps p [expr {$group - 1.0}] $x $tap_level VSS

# channel, with BUF_EN kept far from the held input
set tracks [route {VHOLD VBUF mirror VDD VBN common BUF_EN source VSS} 1.5 0.7]

# ports
foreach net {VDD VSS BUF_EN VHOLD VBN VBUF} {
    set xs [lmap term $terminals {
        if {[lindex $term 0] ne $net} continue
        lindex $term 2
    }]
    port_label $net metal3 [tcl::mathfunc::min {*}$xs] [dict get $tracks $net]
}

finish buffer
