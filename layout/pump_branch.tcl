# every pump diode and bias stack has a well of its own; wells at different voltages stay at least
# 2 um apart (nwell.8), and every MIM bottom plate faces the phase line

set outdir build/layout
file mkdir $outdir

# devices per half-stack and channel length (um), as in xschem/pump_branch.sch
set stack {2 {2 1.0} 3 {2 4.0} 4 {3 0.75} 5 {3 1.0} 6 {3 2.0} 7 {3 4.0} 8 {4 0.75} 9 {4 1.0}}

cellname rename (UNNAMED) pump_branch
load pump_branch
drc off

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# a square stack of vias from metal1 up to metal `top` (3 or 4), centred at (x, y), side s
proc vstack {x y s top} {
    set h [expr {$s / 2.0}]
    set x1 [expr {$x - $h}]; set x2 [expr {$x + $h}]
    set y1 [expr {$y - $h}]; set y2 [expr {$y + $h}]
    rect m1 $x1 $y1 $x2 $y2
    rect via1 $x1 $y1 $x2 $y2
    rect via2 $x1 $y1 $x2 $y2
    if {$top >= 4} { rect via3 $x1 $y1 $x2 $y2 }
}

proc portlabel {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port $name make $index
}

# one generated cell per parameter set; placed by its centre with getcell
set made {}
proc device {kind params} {
    global made
    set key "$kind $params"
    if {[dict exists $made $key]} { return [dict get $made $key] }
    set before [cellname list children pump_branch]
    box 0um 0um 0um 0um
    eval magic::gencell sky130::$kind tmpdev $params
    set name ""
    foreach c [cellname list children pump_branch] {
        if {[lsearch $before $c] < 0} { set name $c }
    }
    if {$name eq ""} { error "no cell generated for $key" }
    select cell tmpdev
    delete
    dict set made $key $name
    return $name
}
proc place {cell x y} {
    box 0um 0um 0um 0um
    getcell $cell child 0 0 parent ${x}um ${y}um
}

# geometry
set mimw 28.17          ;# bottom plate of one 26.31 um unit, 14.085 each side of its centre
set pairh 27.91         ;# half height of a two-unit generated cell (metal4)
set gap_ul 2.0          ;# between an upper and a lower pair
set colgap 4.0          ;# between stage columns
set yd 42.4             ;# diode row centre (wells 30.915 to 53.885)
set ys -31.93           ;# stack row centre
set ytap_lo -36.0       ;# substrate tap row under the stacks
set ypha {-40.0 -38.0}  ;# metal2 buses
set yphb {-44.0 -42.0}
set ybot -47.5          ;# VSS ring
set ytop 57.5

set unit [device sky130_fd_pr__cap_mim_m3_1 {w 26.31 l 26.31 nx 1 ny 1}]
set pair [device sky130_fd_pr__cap_mim_m3_1 {w 26.31 l 26.31 nx 1 ny 2}]
set diode [device sky130_fd_pr__pfet_g5v0d10v5 {w 20 l 0.5 nf 1 guard 1}]

# column origins: stage 1 is one unit wide, stages 2 to 9 two pairs wide, then M10's column
set x0 4.0
set X(1) $x0
set X(2) [expr {$x0 + $mimw + $colgap}]
for {set k 3} {$k <= 10} {incr k} {
    set X($k) [expr {$X([expr {$k - 1}]) + 2 * $mimw + $gap_ul + $colgap}]
}
set xend [expr {$X(10) + 18.0}]

# pump diodes
# M_k at X(k)+8: source (west column) on N(k-1), gate and drain (east column) on N(k)
proc pump_diode {k xc} {
    global diode yd
    place $diode $xc $yd
    # gate to drain at the top end of the device
    rect m1 [expr {$xc + 0.23}] [expr {$yd + 9.9}] [expr {$xc + 0.51}] [expr {$yd + 10.435}]
    # source and drain sheets, out of the well to their via stacks
    rect m1 [expr {$xc - 3.6}] [expr {$yd - 9.5}] [expr {$xc - 0.28}] [expr {$yd + 9.5}]
    rect m1 [expr {$xc + 0.28}] [expr {$yd - 9.5}] [expr {$xc + 3.6}] [expr {$yd + 9.5}]
    foreach yy {-7.0 -3.5 0 3.5 7.0} {
        vstack [expr {$xc - 2.8}] [expr {$yd + $yy}] 1.2 4
        vstack [expr {$xc + 2.8}] [expr {$yd + $yy}] 1.2 4
    }
    # the well's n-tap ring to a metal1 pad (WELLk)
    rect li [expr {$xc - 0.6}] [expr {$yd + 10.925}] [expr {$xc + 0.6}] [expr {$yd + 11.45}]
    rect mcon [expr {$xc - 0.4}] [expr {$yd + 11.0}] [expr {$xc + 0.4}] [expr {$yd + 11.35}]
    rect m1 [expr {$xc - 0.6}] [expr {$yd + 10.93}] [expr {$xc + 0.6}] [expr {$yd + 11.45}]
}

for {set k 1} {$k <= 10} {incr k} {
    pump_diode $k [expr {$X($k) + 8.0}]
}

# metal4 in the diode row: VIN, each N(k) from its capacitor up under its diodes, VOUT
set m4lo [expr {$yd - 9.0}]
set m4hi [expr {$yd + 9.0}]
rect m4 [expr {$x0 - 2.0}] $m4lo [expr {$X(1) + 6.0}] $m4hi
for {set k 1} {$k <= 9} {incr k} {
    set top [expr {$k == 1 ? 27.4 : 26.8}]
    rect m4 [expr {$X($k) + 10.0}] $top [expr {$X($k) + 26.0}] $m4hi
    rect m4 [expr {$X($k) + 26.0}] $m4lo [expr {$X([expr {$k + 1}]) + 6.0}] $m4hi
}
rect m4 [expr {$X(10) + 10.0}] $m4lo [expr {$X(10) + 14.0}] $m4hi

# capacitors, stacks, phase lines
# stage 1: one unit, top plate N1, bottom plate on PHA
set xu [expr {$X(1) + 14.085}]
set yc1 14.555
place $unit $xu $yc1
rect m3 [expr {$xu + 9.0}] [lindex $ypha 0] [expr {$xu + 14.085}] [expr {$yc1 - 13.0}]
rect via2 [expr {$xu + 9.2}] [expr {[lindex $ypha 0] + 0.2}] [expr {$xu + 13.8}] [expr {[lindex $ypha 1] - 0.2}]

# a bias stack: nf devices of 0.42 um in series in a floating n-well; gate i to the diffusion after
# it; returns the x of its first and last diffusion columns and the ring's inner half-width
proc bias_stack {xc n L} {
    global ys
    set cell [device sky130_fd_pr__pfet_g5v0d10v5 [list w 0.42 l $L nf $n guard 1 topc 1 botc 0]]
    place $cell $xc $ys
    set pitch [expr {$L + 0.29}]
    set cols {}
    for {set i 0} {$i <= $n} {incr i} {
        lappend cols [expr {$xc + ($i - $n / 2.0) * $pitch}]
    }
    for {set i 0} {$i < $n} {incr i} {
        set c [lindex $cols [expr {$i + 1}]]
        set padr [expr {$c - 0.165}]
        rect m1 $padr [expr {$ys + 0.235}] [expr {$c + 0.025}] [expr {$ys + 0.465}]
        rect m1 [expr {$c - 0.145}] [expr {$ys + 0.03}] [expr {$c + 0.025}] [expr {$ys + 0.235}]
    }
    set inner [expr {($n * $pitch + 2.29) / 2.0 - 0.39}]
    return [list [lindex $cols 0] [lindex $cols end] $inner]
}

for {set k 2} {$k <= 9} {incr k} {
    set xu [expr {$X($k) + 14.085}]
    set xl [expr {$xu + $mimw + $gap_ul}]
    if {$k % 2} { set bus $ypha } else { set bus $yphb }
    place $pair $xu 0
    place $pair $xl 0
    # MIDk: bottom-plate strip of the upper pair to the top plate of the lower pair, and down
    rect m4 [expr {$xu + 13.565}] [expr {-$pairh}] [expr {$xl - 13.69}] $pairh
    rect m4 [expr {$xu + 13.565}] [expr {$ys - 1.2}] [expr {$xl - 13.69}] [expr {-$pairh}]
    # Nk down to the stack row
    rect m4 [expr {$xu - 13.69}] [expr {$ys - 1.2}] [expr {$xu - 9.0}] -26.8
    # phase: the lower pair's bottom plate down to its bus
    rect m3 [expr {$xl + 9.0}] [lindex $bus 0] [expr {$xl + 14.085}] -27.0
    rect via2 [expr {$xl + 9.2}] [expr {[lindex $bus 0] + 0.2}] [expr {$xl + 13.8}] [expr {[lindex $bus 1] - 0.2}]
    # the stacks
    set n [lindex [dict get $stack $k] 0]
    set L [lindex [dict get $stack $k] 1]
    set su [bias_stack $xu $n $L]
    set sl [bias_stack $xl $n $L]
    set uring($k) [expr {$xu - [lindex $su 2]}]
    set ring($k) [expr {$xl - [lindex $sl 2]}]
    set ym [expr {$ys - 0.18}]
    # upper stack: first column to Nk, last column to MIDk
    vstack [expr {$xu - 11.3}] $ym 1.2 4
    rect m1 [expr {$xu - 11.9}] [expr {$ys - 0.39}] [expr {[lindex $su 0] + 0.115}] [expr {$ys + 0.03}]
    set xmid [expr {$xu + 15.0}]
    vstack $xmid $ym 1.2 4
    rect m1 [expr {[lindex $su 1] - 0.115}] [expr {$ys - 0.39}] [expr {$xmid + 0.6}] [expr {$ys + 0.03}]
    # lower stack: first column to MIDk, last column to the phase (metal3)
    rect m1 [expr {$xmid - 0.6}] [expr {$ys - 0.39}] [expr {[lindex $sl 0] + 0.115}] [expr {$ys + 0.03}]
    vstack [expr {$xl + 11.5}] $ym 1.2 3
    rect m1 [expr {[lindex $sl 1] - 0.115}] [expr {$ys - 0.39}] [expr {$xl + 12.1}] [expr {$ys + 0.03}]
}

# phase buses
set xbus1 [expr {$x0 - 2.0}]
rect m2 $xbus1 [lindex $ypha 0] [expr {$xend - 2.0}] [lindex $ypha 1]
rect m2 $xbus1 [lindex $yphb 0] [expr {$xend - 2.0}] [lindex $yphb 1]

# VSS ring of substrate taps
set rx1 [expr {$x0 - 3.5}]
set rx2 $xend
proc tapstrip {x1 y1 x2 y2} {
    rect mvpsd $x1 $y1 $x2 $y2
    rect mvpsc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li $x1 $y1 $x2 $y2
    rect mcon [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect m1 $x1 $y1 $x2 $y2
}
tapstrip $rx1 $ybot $rx2 [expr {$ybot + 0.6}]
tapstrip $rx1 [expr {$ytop - 0.6}] $rx2 $ytop
tapstrip $rx1 $ybot [expr {$rx1 + 0.6}] $ytop
tapstrip [expr {$rx2 - 0.6}] $ybot $rx2 $ytop
tapstrip $rx1 $ytap_lo $rx2 [expr {$ytap_lo + 0.6}]

# ports, in the schematic's order
set i 1
portlabel PHA m2 $xbus1 [lindex $ypha 0] [expr {$xbus1 + 2.0}] [lindex $ypha 1] $i; incr i
portlabel PHB m2 $xbus1 [lindex $yphb 0] [expr {$xbus1 + 2.0}] [lindex $yphb 1] $i; incr i
portlabel VIN m4 [expr {$x0 - 2.0}] [expr {$yd - 3.0}] $x0 [expr {$yd + 3.0}] $i; incr i
portlabel VOUT m4 [expr {$X(10) + 10.0}] [expr {$yd - 3.0}] [expr {$X(10) + 14.0}] [expr {$yd + 3.0}] $i; incr i
portlabel VSS m1 $rx1 $ybot [expr {$rx1 + 2.0}] [expr {$ybot + 0.6}] $i; incr i
for {set k 1} {$k <= 10} {incr k} {
    set xc [expr {$X($k) + 8.0}]
    portlabel WELL$k m1 [expr {$xc - 0.6}] [expr {$yd + 10.93}] [expr {$xc + 0.6}] [expr {$yd + 11.45}] $i; incr i
}
for {set k 1} {$k <= 9} {incr k} {
    portlabel N$k m4 [expr {$X($k) + 14.0}] [expr {$yd - 8.0}] [expr {$X($k) + 22.0}] [expr {$yd - 4.0}] $i; incr i
}
for {set k 2} {$k <= 9} {incr k} {
    set xu [expr {$X($k) + 14.085}]
    portlabel MID$k m4 [expr {$xu + 13.6}] -10.0 [expr {$xu + 16.4}] 10.0 $i; incr i
}
# lower stacks' floating wells, on the ring's left side
for {set k 2} {$k <= 9} {incr k} {
    portlabel LW$k li [expr {$ring($k) + 0.02}] [expr {$ys - 0.41}] [expr {$ring($k) + 0.15}] [expr {$ys + 0.05}] $i; incr i
}
# upper stacks' floating wells, likewise
for {set k 2} {$k <= 9} {incr k} {
    portlabel UW$k li [expr {$uring($k) + 0.02}] [expr {$ys - 0.41}] [expr {$uring($k) + 0.15}] [expr {$ys + 0.05}] $i; incr i
}

select top cell
gds write $outdir/pump_branch.gds
puts "pump_branch: [box values]"
quit -noprompt
