source [file join [file dirname [info script]] common.tcl]

file delete -force hold.mag
load hold
set gap 0.6
set tap_level -5.0

# pfet group: cascode and bias switches, logic
set group [set x 1.0]
set x [chain plvt $x {VCASC {sample 0.35 0.42} VCASC {sample_bar 0.35 0.84} cascode_middle {sample_bar 0.35 0.84} VCASC_IN}]
set x [chain plvt [expr {$x + $gap}] {VBN {sample 0.35 0.42} VBN {sample_bar 0.35 0.84} bias_middle_p {sample_bar 0.35 0.84} VBN_IN}]
foreach {name device w l gate left right} {
    bias_lift pfet_01v8 0.42 0.15 loop bias_middle_n VDD
    str_bar_p pfet_01v8 0.84 0.15 STR str_bar VDD
    strobe_p pfet_01v8 0.84 0.15 str_bar strobe VDD
    delay1_p pfet_01v8 0.84 4 strobe delay1 VDD
    delay2_p pfet_01v8 0.84 4 delay1 delay2 VDD
    delay3_p pfet_01v8 0.84 4 delay2 delay3 VDD
    delay4_p pfet_01v8 0.84 4 delay3 delayed VDD
    sample_bar_pa pfet_01v8 0.84 0.15 strobe sample_bar VDD
    sample_bar_pb pfet_01v8 0.84 0.15 delayed sample_bar VDD
    sample_p pfet_01v8 0.84 0.15 sample_bar sample VDD
    loop_bar_pa pfet_01v8 1.68 0.15 strobe loop_stack VDD
    loop_bar_pb pfet_01v8 1.68 0.15 delayed loop_bar loop_stack
    loop_p pfet_01v8 0.84 0.15 loop_bar loop VDD
    preset_bar_pa pfet_01v8 0.84 0.15 strobe preset_bar VDD
    preset_bar_pb pfet_01v8 0.84 0.15 sample_bar preset_bar VDD
} {
    set x [mos $name $device $w $l [expr {$x + $gap}] $gate $left $right]
}
taps n [expr {$group - 1.0}] $x $tap_level VDD
well [expr {$group - 1.0}] $x

# nfet group: bias switches, logic, replica gate drive, replica
set group [set x [expr {$x + 2.0}]]
set x [chain n $x {VBN_IN {sample 0.5 0.42} bias_middle_n {sample 0.5 0.42} VBN {sample_bar 0.25 0.42} VBN}]
foreach {name device w l gate left right} {
    cascode_clamp nfet_01v8 0.42 0.15 loop_bar cascode_middle VSS
    bias_drop nfet_01v8 0.42 0.15 loop_bar bias_middle_p VSS
    str_bar_n nfet_01v8 0.42 0.15 STR str_bar VSS
    strobe_n nfet_01v8 0.42 0.15 str_bar strobe VSS
    delay1_n nfet_01v8 0.42 4 strobe delay1 VSS
    delay2_n nfet_01v8 0.42 4 delay1 delay2 VSS
    delay3_n nfet_01v8 0.42 4 delay2 delay3 VSS
    delay4_n nfet_01v8 0.42 4 delay3 delayed VSS
    sample_bar_na nfet_01v8 0.84 0.15 strobe sample_bar sample_stack
    sample_bar_nb nfet_01v8 0.84 0.15 delayed sample_stack VSS
    sample_n nfet_01v8 0.42 0.15 sample_bar sample VSS
    loop_bar_na nfet_01v8 0.42 0.15 strobe loop_bar VSS
    loop_bar_nb nfet_01v8 0.42 0.15 delayed loop_bar VSS
    loop_n nfet_01v8 0.42 0.15 loop_bar loop VSS
    preset_bar_na nfet_01v8 0.84 0.15 strobe preset_bar preset_stack
    preset_bar_nb nfet_01v8 0.84 0.15 sample_bar preset_stack VSS
    gate_off nfet_01v8 1 0.15 loop_bar replica_gate VSS
    gate_n nfet_01v8 2 0.15 loop replica_gate VBUF
    clamp nfet_01v8 1 0.15 loop_bar VREP VSS
    cascode nfet_01v8_lvt 4.2 1 VCASC_IN VREP tail_drain
} {
    set x [mos $name $device $w $l [expr {$x + $gap}] $gate $left $right]
}
set segment {replica_gate 1.25 4.2}
set x [chain n [expr {$x + $gap}] [list tail_drain {*}[lrepeat 7 $segment -] $segment VSS] 1]
taps p [expr {$group - 1.0}] $x $tap_level VSS

# pfet group: replica drain preset, replica gate drive, tail switch and its dummy
set group [set x [expr {$x + 2.0}]]
set x [mos preset pfet_01v8_lvt 2 0.35 $x preset_bar VREP VBUF]
set x [mos gate_p pfet_01v8_lvt 4 0.35 [expr {$x + $gap}] loop_bar replica_gate VBUF]
set x [chain plvt [expr {$x + $gap}] {VREP {sample_bar 0.35 0.84} VHOLD {sample 0.35 0.42} VHOLD}]
taps n [expr {$group - 1.0}] $x $tap_level VDD
well [expr {$group - 1.0}] $x
set row_end $x

# channel
# the inner delay nets drive only L 4 gates, whose contacts sit far from any diffusion
# column, so their tracks go low, between quiet nets, to keep the stage delay short
set order {
    STR str_bar strobe delayed sample_stack loop_stack
    sample_bar preset_bar preset_stack loop_bar sample loop VCASC_IN replica_gate VBUF tail_drain VREP
    cascode_middle delay1 bias_middle_p delay2 bias_middle_n delay3 VBN_IN VCASC VBN VDD VSS
}
set tracks [route $order 1.5 0.7 [list VSS [list -7.5 [expr {$row_end + 5.0}]] VBN -2.5 VCASC -1.2]]

# held tail node, kept out of the channel
set held {}
foreach term $terminals {
    lassign $term net kind x y
    if {$net eq "VHOLD"} {lappend held $x}
}
set held_level [expr {-0.42 / 2.0}]
set stack [expr {[tcl::mathfunc::max {*}$held] + 1.2}]
foreach x $held {via1 $x $held_level}
paint_rect metal2 [expr {[tcl::mathfunc::min {*}$held] - 0.13}] [expr {$held_level - 0.16}] \
    $stack [expr {$held_level + 0.16}]
via2 $stack $held_level
via3 $stack $held_level

# storage
paint_rect metal3 [expr {$stack - 0.25}] [expr {$held_level - 0.25}] [expr {$stack + 0.25}] [expr {$held_level + 0.25}]
lassign [mim tail_cap 22.2 22.2 2 2 [expr {$stack + 2.0}] -12.0] tx0 ty0

# paint in the array's own internal units, whose origin is its centre
proc tail {layer x0 y0 x1 y1} {
    paint_rect $layer [expr {$::tx0 + ($x0 + 4932) / 200.0}] [expr {$::ty0 + ($y0 + 4760) / 200.0}] \
        [expr {$::tx0 + ($x1 + 4932) / 200.0}] [expr {$::ty0 + ($y1 + 4760) / 200.0}]
}
paint_rect metal4 [expr {$stack - 0.19}] [expr {$held_level - 0.25}] [expr {$tx0 + 3.0}] [expr {$held_level + 0.25}]

# the generator leaves the four plates of the array apart
tail metal4 -220 -160 -124 160
tail metal4 4832 -160 4928 160
tail metal4 -220 -4960 -124 -4612
tail metal4 4832 -4960 4928 -4612
tail metal4 -220 -4960 4928 -4880
tail metal4 -2724 4760 -2620 4960
tail metal4 2328 4760 2432 4960
tail metal4 -2724 4880 2432 4960

# cascode and bias storage, flipped so that their bottom-plate contacts face away
# m3 may meet a bottom plate only head-on, because capm keeps 1.34 um from other m3
set vss_level [dict get $tracks VSS]
set vbn_level [dict get $tracks VBN]
set vcasc_level [dict get $tracks VCASC]
lassign [mim bias_cap 15.7 15.7 1 1 -23.56 [expr {$vss_level - 8.05}] 1] bx0 by0 bx1 by1
lassign [mim cascode_cap 22.2 22.2 1 1 -30.06 [expr {$by0 - 1.5 - 22.6}] 1] cx0 cy0 cx1 cy1
set cascode_centre [expr {($cy0 + $cy1) / 2.0}]
paint_rect metal3 -4.5 $cascode_centre -3.9 $vss_level
paint_rect metal3 [expr {$cx1 - 1.5}] [expr {$cascode_centre - 0.3}] -3.9 [expr {$cascode_centre + 0.3}]
via3 -2.5 $vbn_level
paint_rect metal4 [expr {$bx1 - 3.0}] [expr {$vbn_level - 0.25}] -2.31 [expr {$vbn_level + 0.25}]
via3 -1.2 $vcasc_level
paint_rect metal4 -1.45 [expr {$cascode_centre + 1.0}] -0.95 [expr {$vcasc_level + 0.19}]
paint_rect metal4 [expr {$cx1 - 3.0}] [expr {$cascode_centre + 0.75}] -0.95 [expr {$cascode_centre + 1.25}]

# ports
foreach net {STR VREP VBUF VCASC_IN VCASC VBN_IN VBN VDD VSS} {
    set y [dict get $tracks $net]
    if {$net in {VDD VSS VCASC VBN}} {
        port_label $net metal3 [dict get {VSS -3.5 VDD 0.3 VCASC -0.5 VBN -0.5} $net] $y
    } else {
        set xs [lmap term $terminals {
            if {[lindex $term 0] ne $net} continue
            lindex $term 2
        }]
        port_label $net metal3 [tcl::mathfunc::min {*}$xs] $y
    }
}
port_label VHOLD metal4 [expr {$stack + 1.0}] $held_level

finish hold
