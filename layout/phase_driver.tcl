# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/phase_driver.tcl
# run from the project's root; writes build/layout/phase_driver.gds

# device sizes, as in xschem/phase_driver.sch (total width and fingers, um)
set gate_l 0.5
set pre_p_w 3
set pre_p_nf 1
set pre_n_w 8
set pre_n_nf 1
set out_p_w 120
set out_p_nf 6
set out_n_w 96
set out_n_nf 4

# placement and wiring (um)
set column_gap 2.5
set channel 2.0
set rail 2.0
set spine 2.0
set bar 1.5
set bar_gap 1.0
set margin 0.5

# geometry of the kit's MOS generator (sky130A.tcl, mos_draw and mos_device): finger pitch
# beyond L, source and drain stripe width on metal1, gate contact pad, and gate contact offset
set pitch_extra 0.29
set stripe_half 0.115
set pad_half 0.23
set pad_offset(p) 0.32
set pad_offset(n) 0.275

proc internal {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc bounds {name} {
    select cell $name
    set values [box values]
    select clear
    return [lmap value $values {expr {$value / 200.0}}]
}

# a device in its guard ring, gate contacted on the side that faces the channel; the ring is
# contacted on metal1 on the rail's side
proc device {name type w nf} {
    global gate_l
    box values 0 0 0 0
    if {$type eq "p"} {
        magic::gencell sky130::sky130_fd_pr__pfet_g5v0d10v5 $name w [expr {double($w) / $nf}] l $gate_l nf $nf \
            guard 1 full_metal 1 topc 0 botc 1 viagt 100 viagb 0 viagl 0 viagr 0
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_g5v0d10v5 $name w [expr {double($w) / $nf}] l $gate_l nf $nf \
            guard 1 full_metal 1 topc 1 botc 0 viagt 0 viagb 100 viagl 0 viagr 0
    }
    lassign [bounds $name] x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

proc place {name x1 y1} {
    select cell $name
    move to [internal $x1] [internal $y1]
    select clear
    return [bounds $name]
}

# the core of a placed device: gate centre line, first stripe, the stripes' ends and the pad row
# With the gate contacted on one side only, the generator centres the core in the ring, so the
# gates sit off the ring's centre by half the difference of the two poly ends.
proc core {type bbox w nf} {
    global gate_l pitch_extra pad_offset
    lassign $bbox x1 y1 x2 y2
    set finger [expr {double($w) / $nf}]
    set pitch [expr {$gate_l + $pitch_extra}]
    set shift [expr {($pad_offset($type) + 0.085 + 0.08 - 0.13) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0 + ($type eq "p" ? $shift : -$shift)}]
    set xc [expr {($x1 + $x2) / 2.0}]
    set first [expr {$xc - $nf * $pitch / 2.0}]
    dict create xc $xc yc $yc pitch $pitch first $first nf $nf \
        bottom [expr {$yc - $finger / 2.0}] top [expr {$yc + $finger / 2.0}] \
        pad [expr {$type eq "p" ? $yc - $finger / 2.0 - $pad_offset(p) : $yc + $finger / 2.0 + $pad_offset(n)}]
}

proc stripe_x {core index} {
    return [expr {[dict get $core first] + $index * [dict get $core pitch]}]
}

# stripes of one parity out to a level beyond the device (the rail)
proc stripes_to {core parity level} {
    global stripe_half
    for {set index $parity} {$index <= [dict get $core nf]} {incr index 2} {
        set x [stripe_x $core $index]
        if {$level > [dict get $core yc]} {
            rect metal1 [expr {$x - $stripe_half}] [expr {[dict get $core top] - 0.5}] [expr {$x + $stripe_half}] $level
        } else {
            rect metal1 [expr {$x - $stripe_half}] $level [expr {$x + $stripe_half}] [expr {[dict get $core bottom] + 0.5}]
        }
    }
}

# via1 on every stripe of one parity between y1 and y2
proc stripe_vias {core parity y1 y2} {
    for {set index $parity} {$index <= [dict get $core nf]} {incr index 2} {
        set x [stripe_x $core $index]
        rect via1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
    }
}

# metal1 bar over the row of gate pads, reaching out to y
proc gate_bar {core type y} {
    global pad_half
    set left [expr {[stripe_x $core 0] + [dict get $core pitch] / 2.0 - $pad_half}]
    set right [expr {[stripe_x $core [dict get $core nf]] - [dict get $core pitch] / 2.0 + $pad_half}]
    set pad [dict get $core pad]
    if {$type eq "p"} {
        rect metal1 $left [expr {min($y, $pad - 0.115)}] $right [expr {$pad + 0.115}]
    } else {
        rect metal1 $left [expr {$pad - 0.115}] $right [expr {max($y, $pad + 0.115)}]
    }
    return [list $left $right]
}

load phase_driver_build -silent
snap internal

# devices
lassign [device mp1 p $pre_p_w $pre_p_nf] mp1_w mp1_h
lassign [device mn2 n $pre_n_w $pre_n_nf] mn2_w mn2_h
lassign [device mp3 p $out_p_w $out_p_nf] mp3_w mp3_h
lassign [device mn4 n $out_n_w $out_n_nf] mn4_w mn4_h

# pre-driver column on the left, final stage on the right; PMOS above the channel, NMOS below
set pre_width [expr {max($mp1_w, $mn2_w)}]
set out_width [expr {max($mp3_w, $mn4_w)}]
set pre_x [expr {$margin + $pre_width / 2.0}]
set out_x [expr {$pre_x + $pre_width / 2.0 + $column_gap + $out_width / 2.0}]
set channel_low 0.0
set channel_high $channel
set mp1 [place mp1 [expr {$pre_x - $mp1_w / 2.0}] $channel_high]
set mn2 [place mn2 [expr {$pre_x - $mn2_w / 2.0}] [expr {$channel_low - $mn2_h}]]
set mp3 [place mp3 [expr {$out_x - $mp3_w / 2.0}] $channel_high]
set mn4 [place mn4 [expr {$out_x - $mn4_w / 2.0}] [expr {$channel_low - $mn4_h}]]
set mp1_core [core p $mp1 $pre_p_w $pre_p_nf]
set mn2_core [core n $mn2 $pre_n_w $pre_n_nf]
set mp3_core [core p $mp3 $out_p_w $out_p_nf]
set mn4_core [core n $mn4 $out_n_w $out_n_nf]

set top [expr {max([lindex $mp1 3], [lindex $mp3 3])}]
set bottom [expr {min([lindex $mn2 1], [lindex $mn4 1])}]
set spine_x1 [expr {$out_x + $out_width / 2.0 + $margin}]
set right [expr {$spine_x1 + $spine + $margin}]
set left 0.0

# rails over the guard rings' contacted sides, with straps down to the shorter devices
set vddio_low [expr {$top - 0.55}]
set vss_high [expr {$bottom + 0.55}]
rect metal1 $left $vddio_low $right [expr {$top + $rail}]
rect metal1 $left [expr {$bottom - $rail}] $right $vss_high
foreach bbox [list $mp1 $mp3] {
    rect metal1 [expr {[lindex $bbox 0] + 0.4}] [expr {[lindex $bbox 3] - 0.55}] [expr {[lindex $bbox 2] - 0.4}] $vddio_low
}
foreach bbox [list $mn2 $mn4] {
    rect metal1 [expr {[lindex $bbox 0] + 0.4}] $vss_high [expr {[lindex $bbox 2] - 0.4}] [expr {[lindex $bbox 1] + 0.55}]
}

# sources: even stripes to the rails
stripes_to $mp1_core 0 [expr {[lindex $mp1 3] - 0.3}]
stripes_to $mp3_core 0 [expr {[lindex $mp3 3] - 0.3}]
stripes_to $mn2_core 0 [expr {[lindex $mn2 1] + 0.3}]
stripes_to $mn4_core 0 [expr {[lindex $mn4 1] + 0.3}]

# IN: the pre-driver gates joined across the channel, out to the left edge
set channel_mid [expr {($channel_low + $channel_high) / 2.0}]
gate_bar $mp1_core p $channel_mid
gate_bar $mn2_core n $channel_mid
rect metal1 $left [expr {$channel_mid - 0.3}] [expr {$pre_x + 0.23}] [expr {$channel_mid + 0.3}]

# pre: pre-driver drains on metal2 to a spine between the columns, then on metal1 across the
# channel to the final gates
set pre_spine_x [expr {($pre_x + $pre_width / 2.0 + $out_x - $out_width / 2.0) / 2.0}]
foreach core [list $mp1_core $mn2_core] w [list $pre_p_w $pre_n_w] {
    set half [expr {min(1.0, $w / 4.0)}]
    set yc [dict get $core yc]
    stripe_vias $core 1 [expr {$yc - $half}] [expr {$yc + $half}]
    rect metal2 [expr {[stripe_x $core 1] - 0.2}] [expr {$yc - $half - 0.05}] [expr {$pre_spine_x + 0.5}] [expr {$yc + $half + 0.05}]
}
rect metal2 [expr {$pre_spine_x - 0.5}] [dict get $mn2_core yc] [expr {$pre_spine_x + 0.5}] [dict get $mp1_core yc]
rect via1 [expr {$pre_spine_x - 0.3}] [expr {$channel_mid - 0.3}] [expr {$pre_spine_x + 0.3}] [expr {$channel_mid + 0.3}]
lassign [gate_bar $mp3_core p $channel_mid] p_left p_right
lassign [gate_bar $mn4_core n $channel_mid] n_left n_right
rect metal1 [expr {max($p_left, $n_left)}] [expr {[dict get $mp3_core pad] - 0.115}] \
    [expr {min($p_right, $n_right)}] [expr {[dict get $mn4_core pad] + 0.115}]
rect metal1 [expr {$pre_spine_x - 0.4}] [expr {$channel_mid - 0.4}] [expr {max($p_left, $n_left) + 0.5}] [expr {$channel_mid + 0.4}]

# OUT: final drains on metal2 bars to a spine on the right
foreach core [list $mp3_core $mn4_core] {
    set y [expr {[dict get $core bottom] + 0.5}]
    while {$y + $bar <= [dict get $core top] - 0.5} {
        stripe_vias $core 1 [expr {$y + 0.1}] [expr {$y + $bar - 0.1}]
        rect metal2 [expr {[stripe_x $core 1] - 0.2}] $y [expr {$spine_x1 + $spine}] [expr {$y + $bar}]
        set y [expr {$y + $bar + $bar_gap}]
    }
}
rect metal2 $spine_x1 [expr {[dict get $mn4_core bottom] + 0.5}] [expr {$spine_x1 + $spine}] [expr {[dict get $mp3_core top] - 0.5}]

# one flat cell, ports labelled on metal
flatten phase_driver
load phase_driver
cellname delete phase_driver_build
select clear
set port 1
foreach {name layer x1 y1 x2 y2} [list \
    IN metal1 $left [expr {$channel_mid - 0.3}] [expr {$left + 0.6}] [expr {$channel_mid + 0.3}] \
    OUT metal2 $spine_x1 [expr {$channel_mid - 0.5}] [expr {$spine_x1 + $spine}] [expr {$channel_mid + 0.5}] \
    VDDIO metal1 $left [expr {$top + 0.2}] [expr {$left + 1.0}] [expr {$top + $rail - 0.2}] \
    VSS metal1 $left [expr {$bottom - $rail + 0.2}] [expr {$left + 1.0}] [expr {$bottom - 0.2}]] {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $name c $layer
    port make $port
    incr port
}
port VDDIO use power
port VSS use ground

file mkdir build/layout
gds write build/layout/phase_driver.gds
quit -noprompt
