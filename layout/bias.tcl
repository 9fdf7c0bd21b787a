# Bias layout

cellname rename (UNNAMED) bias
load bias
snap internal

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Generators place an instance by its bounding box, so centre it afterwards
proc place {name cx cy} {
    select cell $name
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [um [expr {$cx - $width / 2.0}]] [um [expr {$cy - $height / 2.0}]]
    select clear
}

# A device with one row of gate contacts has its box off centre
proc device {type name cx cy args} {
    set shift 0.0
    if {[string match "*botc 0*" $args]} {set shift 0.155}
    if {[string match "*topc 0*" $args]} {set shift -0.095}
    box 0 0 0 0
    eval magic::gencell sky130::sky130_fd_pr__$type $name $args guard 0
    place $name $cx [expr {$cy + $shift}]
}

proc label_port {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Contact a strip of a device to metal2
proc strip_via {x y1 y2} {
    rect m2contact [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

proc tap_bar {x1 y1 x2 y2 {kind p}} {
    if {$kind eq "p"} {
        rect psubstratepdiff $x1 $y1 $x2 $y2
        rect psubstratepcontact [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    } else {
        rect nsubstratendiff $x1 $y1 $x2 $y2
        rect nsubstratencontact [expr {$x1 + 0.06}] [expr {$y1 + 0.06}] [expr {$x2 - 0.06}] [expr {$y2 - 0.06}]
    }
    rect locali $x1 $y1 $x2 $y2
    rect viali [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
    rect metal1 $x1 $y1 $x2 $y2
}

# Stack vias from metal1 to metal4
proc stack {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    foreach layer {m2contact m3contact via3} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# Set the floorplan
set c 48.5
set width 97.0
set height 93.0
set yr 60.0
set yn [expr {$yr - 9.0}]
set yp [expr {$yn + 4.5}]
set yg [expr {$yr - 5.5}]
set yb [expr {$yr + 15.2}]
set yc [expr {$yb + 10.8}]
set yc0 [expr {$yb + 2.25}]

# Place the tail sinks and the always-on sinks
# Each device is raised by half its width's shortfall so that its gate contacts stay on the shared bar
# Each row holds the 18 sustain and 4 start fingers of one side. The start fingers are taken in
# pairs from drains 2 and 8 of the 11, so both legs share one centroid and the rows mirror about the axis.
set tail_w 5.75
set tail_fingers 22
set tail_x 15.29
set start_drains {2 8}
set tail_y [expr {$yb + (6.5 - $tail_w) / 2.0}]
set tail_bottom [expr {$yb + 3.25 - $tail_w}]
device nfet_01v8 XM1 [expr {$c - $tail_x}] $tail_y w $tail_w l 0.5 nf $tail_fingers botc 0
device nfet_01v8 XM2 [expr {$c + $tail_x}] $tail_y w $tail_w l 0.5 nf $tail_fingers botc 0
set sink_w 1.76
set sink_bottom [expr {$yc0 + 1.0 - $sink_w}]
set centre_devices {XM12 -2.6 IB_CMP XM11 2.6 IB_ED}
foreach {name dx net} $centre_devices {
    device nfet_01v8 $name [expr {$c + $dx}] [expr {$yc0 + (2.0 - $sink_w) / 2.0}] w $sink_w l 0.5 nf 1 botc 0
}

# Tie the sink sources to the tap and take the drains to their buses
# The sustain drains rise on metal2 into the bus under the switches, the start drains stop short
# of it and change to the metal3 bus below.
set tap_low [expr {$yb - 4.2}]
set tap_high [expr {$yb - 3.6}]
set start_low [expr {$yb + 3.35}]
set start_high [expr {$yb + 3.9}]
set half_span [expr {0.395 * $tail_fingers}]
tap_bar [expr {$c - 24.5}] $tap_low [expr {$c + 24.5}] $tap_high
rect metal1 2.0 $tap_low [expr {$width - 2.0}] $tap_high
foreach side {-1 1} {
    set xd [expr {$c + $side * $tail_x}]
    for {set k 0} {$k <= $tail_fingers} {incr k} {
        set xs [expr {$xd - $half_span + 0.79 * $k}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xs - 0.115}] $tap_high [expr {$xs + 0.115}] [expr {$tail_bottom + 0.1}]
            continue
        }
        strip_via $xs [expr {$tail_bottom + 0.1}] [expr {$yb + 3.15}]
        if {[lsearch $start_drains [expr {($k - 1) / 2}]] >= 0} {
            rect metal2 [expr {$xs - 0.25}] [expr {$yb + 3.15}] [expr {$xs + 0.25}] $start_high
            rect m3contact [expr {$xs - 0.25}] [expr {$start_low + 0.05}] [expr {$xs + 0.25}] $start_high
        } else {
            rect metal2 [expr {$xs - 0.25}] [expr {$yb + 3.15}] [expr {$xs + 0.25}] [expr {$yb + 6.1}]
        }
    }
    set first [expr {$xd - $half_span + 0.79 * (2 * [lindex $start_drains 0] + 1)}]
    set last [expr {$xd - $half_span + 0.79 * (2 * [lindex $start_drains end] + 1)}]
    rect metal3 [expr {$first - 0.25}] $start_low [expr {$last + 0.25}] $start_high
}

# Join the sustain drains to the switches
rect metal2 [expr {$c - 24.3}] [expr {$yb + 4.1}] [expr {$c - 6.2}] [expr {$yb + 6.1}]
rect metal2 [expr {$c + 6.2}] [expr {$yb + 4.1}] [expr {$c + 24.3}] [expr {$yb + 6.1}]

# Join the mirror gates
set bar_low [expr {$yb + 3.41}]
rect metal1 [expr {$c - 24.2}] $bar_low [expr {$c + 24.2}] [expr {$bar_low + 0.23}]

# Wire the always-on sinks
foreach {name dx net} $centre_devices {
    set xl [expr {$c + $dx - 0.395}]
    set xr [expr {$c + $dx + 0.395}]
    rect metal1 [expr {$xr - 0.115}] $tap_high [expr {$xr + 0.115}] [expr {$sink_bottom + 0.1}]
    strip_via $xl [expr {$sink_bottom + 0.3}] [expr {$yc0 + 0.9}]
    rect metal2 [expr {$xl - 0.13}] 0 [expr {$xl + 0.13}] [expr {$sink_bottom + 0.3}]
    rect metal2 [expr {$xl - 0.5}] 0 [expr {$xl + 0.5}] 2.0
}
set xnref [expr {$c - 0.395}]
rect m2contact [expr {$xnref - 0.16}] [expr {$bar_low - 0.015}] [expr {$xnref + 0.16}] [expr {$bar_low + 0.245}]
rect metal2 [expr {$xnref - 0.13}] [expr {$yr + 10.2}] [expr {$xnref + 0.13}] [expr {$bar_low + 0.245}]

# Place the reference strings and the timer sink strings
# Each string is one three-finger device whose inner diffusions are left unconnected, so its
# fingers are in series. The order A B B A A B keeps the two centroids within a third of a pitch.
set ya 67.0
set array_left 62.0
set array_pitch 4.0
set strings {XM0A NREF XM13A IB_TMR XM13B IB_TMR XM0B NREF XM0C NREF XM13C IB_TMR}
set k 0
foreach {name net} $strings {
    set xd [expr {$array_left + $k * $array_pitch}]
    device nfet_01v8 $name $xd $ya w 2 l 0.5 nf 3 topc 0
    incr k
}

# Tie the string sources to the ground bar
tap_bar [expr {$c + 23}] $tap_low [expr {$array_left + 5 * $array_pitch + 2.0}] $tap_high
set k 0
foreach {name net} $strings {
    set xs [expr {$array_left + $k * $array_pitch + 1.185}]
    rect metal1 [expr {$xs - 0.115}] [expr {$ya + 0.9}] [expr {$xs + 0.115}] [expr {$tap_low + 0.1}]
    incr k
}

# Join the string gates and the reference drains to NREF
set xlink [expr {$array_left - 2.7}]
set gate_low [expr {$ya - 1.33}]
set gate_high [expr {$ya - 1.10}]
rect metal1 $xlink $gate_low [expr {$array_left + 5 * $array_pitch + 1.02}] $gate_high
rect metal1 $xlink $gate_low [expr {$xlink + 0.3}] [expr {$yr + 10.5}]
rect metal1 [expr {$c + 7.8}] [expr {$yr + 10.2}] [expr {$xlink + 0.3}] [expr {$yr + 10.5}]

# Bring the timer sink out on metal3 to the IB_TMR column
set tmr_low 62.9
set tmr_high 63.7
set xtmr [expr {$c - 5.595}]
set k 0
set xlast 0
foreach {name net} $strings {
    set xd [expr {$array_left + $k * $array_pitch - 1.185}]
    if {$net eq "NREF"} {
        rect metal1 [expr {$xd - 0.115}] $gate_low [expr {$xd + 0.115}] [expr {$ya - 0.85}]
    } else {
        strip_via $xd [expr {$ya - 0.85}] [expr {$ya + 0.95}]
        rect metal2 [expr {$xd - 0.15}] $tmr_low [expr {$xd + 0.15}] [expr {$ya - 0.85}]
        rect m3contact [expr {$xd - 0.25}] [expr {$tmr_low + 0.15}] [expr {$xd + 0.25}] [expr {$tmr_high - 0.15}]
        set xlast $xd
    }
    incr k
}
rect metal3 [expr {$xtmr - 0.4}] $tmr_low [expr {$xlast + 0.4}] $tmr_high
rect metal2 [expr {$xtmr - 0.3}] 0 [expr {$xtmr + 0.3}] $tmr_high
rect m3contact [expr {$xtmr - 0.25}] [expr {$tmr_low + 0.15}] [expr {$xtmr + 0.25}] [expr {$tmr_high - 0.15}]
rect metal2 [expr {$xtmr - 0.5}] 0 [expr {$xtmr + 0.5}] 2.0

# Place the switches
# Every switch finger of a side is raised or lowered so that its ENS or STS contact meets the top bar.
set sw_w 7.2
set start_w 6.4
set start_y [expr {$yc + ($sw_w - $start_w) / 2.0}]
set bar_top [expr {$yc + $sw_w / 2.0 + 0.16}]
set bar_bottom [expr {$yc - $sw_w / 2.0 - 0.39}]
set strip_half [expr {$sw_w / 2.0 - 0.2}]
device nfet_01v8 XM3 [expr {$c - 7}] $yc w $sw_w l 0.15 nf 2
device nfet_01v8 XM4 [expr {$c + 7}] $yc w $sw_w l 0.15 nf 2
device nfet_01v8 XM3B [expr {$c - 10.4}] $start_y w $start_w l 0.15 nf 1 botc 0
device nfet_01v8 XM4B [expr {$c + 10.4}] $start_y w $start_w l 0.15 nf 1 botc 0
device nfet_01v8 XM3C [expr {$c - 12.4}] $start_y w $start_w l 0.15 nf 1 botc 0
device nfet_01v8 XM4C [expr {$c + 12.4}] $start_y w $start_w l 0.15 nf 1 botc 0
set start_bottom [expr {$yc + $sw_w / 2.0 - $start_w}]
foreach side {-1 1} {
    set xd [expr {$c + $side * 7}]
    foreach dx {-0.48 0.48} {
        set xs [expr {$xd + $dx}]
        strip_via $xs [expr {$yc - $strip_half}] [expr {$yc + $strip_half}]
        rect metal2 [expr {$xs - 0.18}] [expr {$yb + 4.5}] [expr {$xs + 0.18}] [expr {$yc - $strip_half + 0.1}]
    }
    strip_via $xd [expr {$yc - $strip_half}] [expr {$yc + $strip_half}]
    rect metal2 [expr {$xd - 0.5}] [expr {$yc + 4.1}] [expr {$xd + 0.5}] $height
    rect metal2 [expr {$xd - 0.13}] [expr {$yc + $strip_half}] [expr {$xd + 0.13}] [expr {$yc + 4.1}]
    rect metal3 [expr {min($c + $side * 10.7, $xd - $side * 2)}] [expr {$height - 2.2}] [expr {max($c + $side * 10.7, $xd - $side * 2)}] $height
    rect m3contact [expr {$xd - 0.45}] [expr {$height - 2.1}] [expr {$xd + 0.45}] [expr {$height - 0.1}]

    # Start leg: the outer switch meets the tail, the inner one's drain meets the start bus
    set xtail [expr {$c + $side * 10.18}]
    set xinner [expr {$c + $side * 10.62}]
    set xouter [expr {$c + $side * 12.18}]
    set xbus [expr {$c + $side * 12.62}]
    strip_via $xtail [expr {$start_bottom + 0.1}] [expr {$yc + $strip_half}]
    rect metal2 [expr {$xtail - 0.13}] [expr {$yc + $strip_half}] [expr {$xtail + 0.13}] [expr {$height - 2.3}]
    rect metal2 [expr {min($xtail, $xd) - 0.13}] [expr {$height - 2.7}] [expr {max($xtail, $xd) + 0.13}] [expr {$height - 2.3}]
    rect metal1 [expr {min($xinner, $xouter)}] [expr {$yc - 0.15}] [expr {max($xinner, $xouter)}] [expr {$yc + 0.15}]
    set xdrop [expr {$xbus + $side * 0.55}]
    strip_via $xbus [expr {$start_bottom + 0.1}] [expr {$start_bottom + 1.12}]
    rect metal2 [expr {min($xbus, $xdrop) - 0.25}] [expr {$start_bottom + 0.1}] [expr {max($xbus, $xdrop) + 0.25}] [expr {$start_bottom + 1.12}]
    rect m3contact [expr {$xdrop - 0.25}] [expr {$start_bottom + 0.36}] [expr {$xdrop + 0.25}] [expr {$start_bottom + 0.86}]
    rect metal3 [expr {$xdrop - 0.25}] $start_low [expr {$xdrop + 0.25}] [expr {$start_bottom + 0.86}]
}

# Tap the substrate beside the switches
foreach side {-1 1} {
    set xt [expr {$c + $side * 4.3}]
    tap_bar [expr {$xt - 0.3}] [expr {$yc - 3.4}] [expr {$xt + 0.3}] [expr {$yc + 3.4}]
    rect m2contact [expr {$xt - 0.13}] [expr {$yc - 0.5}] [expr {$xt + 0.13}] [expr {$yc + 0.5}]
    rect m2contact [expr {$xt - 0.13}] [expr {$tap_low + 0.1}] [expr {$xt + 0.13}] [expr {$tap_high - 0.1}]
    rect metal2 [expr {$xt - 0.15}] [expr {$tap_low + 0.1}] [expr {$xt + 0.15}] [expr {$yc + 0.5}]
}

# Join the switch gates
# The two fingers of each sustain switch have their contacts at opposite ends, so the bars are linked.
foreach ybar [list $bar_bottom $bar_top] reach {9.5 10.6} {
    rect metal1 [expr {$c - $reach}] $ybar [expr {$c + $reach}] [expr {$ybar + 0.23}]
    foreach xv [list [expr {$c - 9.2}] [expr {$c + 9.2}]] {
        rect m2contact [expr {$xv - 0.16}] [expr {$ybar - 0.015}] [expr {$xv + 0.16}] [expr {$ybar + 0.245}]
    }
}
foreach xv [list [expr {$c - 9.2}] [expr {$c + 9.2}]] {
    rect metal2 [expr {$xv - 0.15}] $bar_bottom [expr {$xv + 0.15}] [expr {$bar_top + 0.23}]
}

# Join the start gates over metal4
set sts_low [expr {$yc + 4.1}]
set sts_high [expr {$yc + 4.6}]
foreach side {-1 1} {
    set xg [expr {$c + $side * 12.4}]
    rect metal1 [expr {$xg - 0.2}] $bar_top [expr {$xg + 0.2}] $sts_high
    stack $xg [expr {($sts_low + $sts_high) / 2.0}]
}

# Place the enable gate and the input inverters
# The NAND's stack runs from VSS at XM6B on the left to ENB at XM5, next to the inverter that it drives.
set xs_inv [expr {$c - 27}]
set xt_inv [expr {$c - 21.5}]
set x6b [expr {$c - 19}]
set x6 [expr {$c - 17}]
set x5 [expr {$c - 15}]
set xi [expr {$c - 13}]
device nfet_01v8 XM17 $xs_inv [expr {$yn - 0.28}] w 0.42 l 0.15 nf 1 botc 0
device nfet_01v8 XM15 $xt_inv [expr {$yn - 0.28}] w 0.42 l 0.15 nf 1 botc 0
device nfet_01v8 XM6B $x6b $yn w 1 l 0.15 nf 1 botc 0
device nfet_01v8 XM6 $x6 $yn w 1 l 0.15 nf 1
device nfet_01v8 XM5 $x5 $yn w 1 l 0.15 nf 1
device nfet_01v8 XM9 $xi [expr {$yn + 0.5}] w 2 l 0.15 nf 1 botc 0
device pfet_01v8 XM18 $xs_inv [expr {$yp - 0.08}] w 0.84 l 0.15 nf 1 topc 0
device pfet_01v8 XM16 $xt_inv [expr {$yp - 0.08}] w 0.84 l 0.15 nf 1 topc 0
device pfet_01v8 XM8B $x6b $yp w 1 l 0.15 nf 1 topc 0
device pfet_01v8 XM8 $x6 $yp w 1 l 0.15 nf 1 topc 0
device pfet_01v8 XM7 $x5 $yp w 1 l 0.15 nf 1 topc 0
device pfet_01v8 XM10 $xi [expr {$yp + 1.5}] w 4 l 0.15 nf 1 topc 0

# Tie the gate to the supplies
set gate_left [expr {$xs_inv - 0.7}]
set ptap_low [expr {$yn - 1.7}]
tap_bar $gate_left $ptap_low [expr {$c - 12.1}] [expr {$yn - 1.1}]
rect metal1 2.0 $ptap_low $gate_left [expr {$yn - 1.1}]
foreach xs [list [expr {$xs_inv - 0.22}] [expr {$xt_inv - 0.22}] [expr {$x6b - 0.22}] [expr {$xi - 0.22}]] {
    rect metal1 [expr {$xs - 0.115}] [expr {$yn - 1.1}] [expr {$xs + 0.115}] [expr {$yn - 0.4}]
}
set ntap_low [expr {$yp + 3.9}]
rect nwell [expr {$gate_left - 0.2}] [expr {$yp - 1.4}] [expr {$c - 11.9}] [expr {$ntap_low + 1.0}]
tap_bar $gate_left $ntap_low [expr {$c - 12.1}] [expr {$ntap_low + 0.6}] n
foreach xs [list [expr {$xs_inv - 0.22}] [expr {$xt_inv - 0.22}] [expr {$x6b - 0.22}] [expr {$x6 + 0.22}] [expr {$x5 - 0.22}]] {
    rect metal1 [expr {$xs - 0.115}] [expr {$yp + 0.2}] [expr {$xs + 0.115}] $ntap_low
}
rect metal1 [expr {$xi - 0.335}] [expr {$yp + 3.5}] [expr {$xi - 0.105}] $ntap_low
foreach xv [list [expr {$c - 19.9}] [expr {$c - 15.6}]] {
    rect m2contact $xv [expr {$ntap_low + 0.05}] [expr {$xv + 0.5}] [expr {$ntap_low + 0.55}]
    rect m3contact $xv [expr {$ntap_low + 0.05}] [expr {$xv + 0.5}] [expr {$ntap_low + 0.55}]
}
rect metal3 0 [expr {$ntap_low - 0.1}] $width [expr {$ntap_low + 1.9}]

# Join the gate inputs across the rows
foreach xg [list $xs_inv $xt_inv] {
    rect metal1 [expr {$xg - 0.145}] [expr {$yn + 0.1}] [expr {$xg + 0.145}] [expr {$yp - 0.705}]
}
foreach xg [list $x6b $x6 $x5] {
    rect metal1 [expr {$xg - 0.145}] [expr {$yn + 0.66}] [expr {$xg + 0.145}] [expr {$yp - 0.705}]
}
rect metal1 [expr {$xi - 0.145}] [expr {$yn + 1.66}] [expr {$xi + 0.145}] [expr {$yp - 0.705}]

# Wire the internal nodes
foreach {from to} [list $x6b $x6 $x6 $x5] {
    strip_via [expr {$from + 0.22}] [expr {$yn - 0.4}] [expr {$yn + 0.4}]
    strip_via [expr {$to - 0.22}] [expr {$yn - 0.4}] [expr {$yn + 0.4}]
    rect metal2 [expr {$from + 0.09}] [expr {$yn - 0.15}] [expr {$to - 0.09}] [expr {$yn + 0.15}]
}
set ye [expr {$yn + 2.6}]
set xenb [expr {$x5 + 0.22}]
strip_via $xenb [expr {$yn - 0.4}] [expr {$yn + 0.4}]
strip_via $xenb [expr {$yp - 0.4}] [expr {$yp + 0.4}]
rect metal2 [expr {$xenb - 0.13}] [expr {$yn - 0.4}] [expr {$xenb + 0.13}] [expr {$yp + 0.4}]
foreach xs [list [expr {$x6b + 0.22}] [expr {$x6 - 0.22}]] {
    strip_via $xs [expr {$yp - 0.4}] [expr {$yp + 0.4}]
    rect metal2 [expr {$xs - 0.13}] [expr {$ye - 0.15}] [expr {$xs + 0.13}] [expr {$yp - 0.4}]
}
rect metal2 [expr {$x6b + 0.09}] [expr {$ye - 0.15}] [expr {$xi - 0.87}] [expr {$ye + 0.15}]
rect m2contact [expr {$xi - 1.16}] [expr {$ye - 0.13}] [expr {$xi - 0.84}] [expr {$ye + 0.13}]
rect metal1 [expr {$xi - 1.16}] [expr {$ye - 0.15}] [expr {$xi}] [expr {$ye + 0.15}]
set xen [expr {$xi + 0.22}]
strip_via $xen [expr {$yn - 0.4}] [expr {$yn + 1.4}]
strip_via $xen [expr {$yp - 0.3}] [expr {$yp + 3.3}]
rect metal2 [expr {$xen - 0.13}] [expr {$yn - 0.4}] [expr {$xen + 0.13}] [expr {$yp + 3.4}]

# Take the inverter outputs out on metal2
set yjoin [expr {$yn + 1.05}]
foreach xg [list $xs_inv $xt_inv] {
    set xo [expr {$xg + 0.22}]
    strip_via $xo [expr {$yn - 0.47}] [expr {$yn - 0.11}]
    strip_via $xo [expr {$yp - 0.45}] [expr {$yp + 0.3}]
    rect metal2 [expr {$xo - 0.13}] [expr {$yn - 0.47}] [expr {$xo + 0.13}] [expr {$yp + 0.3}]
}
set xtqb [expr {$xt_inv + 0.22}]
rect metal2 [expr {$xtqb - 0.13}] $yjoin [expr {$x6b + 0.16}] [expr {$yjoin + 0.3}]
rect m2contact [expr {$x6b - 0.16}] [expr {$yjoin + 0.02}] [expr {$x6b + 0.16}] [expr {$yjoin + 0.28}]

# Bring in the enable inputs
foreach xg [list $x5 $x6] {
    rect m2contact [expr {$xg - 0.16}] [expr {$yn - 0.905}] [expr {$xg + 0.16}] [expr {$yn - 0.645}]
    rect metal2 [expr {$xg - 0.15}] 0 [expr {$xg + 0.15}] [expr {$yn - 0.645}]
    rect metal2 [expr {$xg - 0.5}] 0 [expr {$xg + 0.5}] 2.0
}
foreach xg [list $xs_inv $xt_inv] {
    set xpin [expr {$xg - 1.0}]
    rect metal1 [expr {$xpin - 0.16}] $yjoin $xg [expr {$yjoin + 0.3}]
    rect m2contact [expr {$xpin - 0.16}] [expr {$yjoin + 0.02}] [expr {$xpin + 0.16}] [expr {$yjoin + 0.28}]
    rect metal2 [expr {$xpin - 0.15}] 0 [expr {$xpin + 0.15}] [expr {$yjoin + 0.28}]
    rect metal2 [expr {$xpin - 0.5}] 0 [expr {$xpin + 0.5}] 2.0
}
set xsustain [expr {$xs_inv - 1.0}]
set xtq [expr {$xt_inv - 1.0}]

# Place the switch gate resistor
set count 0
foreach dx {-10.5 -9.1 -7.7 -6.3 -4.9 -3.5} {
    incr count
    device res_high_po_0p35 XRS$count [expr {$c + $dx}] $yr l 15
}
rect metal1 $xen [expr {$yn + 0.35}] [expr {$c - 10.5}] [expr {$yn + 0.65}]
foreach {from to} {-10.5 -9.1 -7.7 -6.3 -4.9 -3.5} {
    rect metal1 [expr {$c + $from}] [expr {$yr + 8.35}] [expr {$c + $to}] [expr {$yr + 8.65}]
}
foreach {from to} {-9.1 -7.7 -6.3 -4.9} {
    rect metal1 [expr {$c + $from}] [expr {$yr - 8.65}] [expr {$c + $to}] [expr {$yr - 8.35}]
}
set xens [expr {$c - 3.5}]
strip_via $xens [expr {$yr - 9.4}] [expr {$yr - 7.6}]
rect metal2 [expr {$xens - 0.15}] [expr {$yr - 9.4}] [expr {$xens + 0.15}] [expr {$bar_bottom + 0.23}]
rect m2contact [expr {$xens - 0.16}] [expr {$bar_bottom - 0.015}] [expr {$xens + 0.16}] [expr {$bar_bottom + 0.245}]

# Place the start gate resistor beside the gate
set count 0
set rt_x {13.0 11.6 10.2 8.8 7.4 6.0}
foreach x $rt_x {
    incr count
    device res_high_po_0p35 XRT$count $x $yr l 15
}
foreach {from to} [lrange $rt_x 1 end-1] {
    rect metal1 $to [expr {$yr + 8.35}] $from [expr {$yr + 8.65}]
}
foreach {from to} $rt_x {
    rect metal1 $to [expr {$yr - 8.65}] $from [expr {$yr - 8.35}]
}
set xst [lindex $rt_x 0]
set xsts [lindex $rt_x end]
set xso [expr {$xs_inv + 0.22}]
strip_via $xst [expr {$yr + 7.6}] [expr {$yr + 9.4}]
rect metal2 [expr {$xso - 0.13}] [expr {$yp + 0.3}] [expr {$xso + 0.13}] [expr {$yr + 9.4}]
rect metal2 [expr {$xst - 0.13}] [expr {$yr + 8.9}] [expr {$xso + 0.13}] [expr {$yr + 9.4}]
strip_via $xsts [expr {$yr + 7.6}] [expr {$yr + 9.4}]
rect metal2 [expr {$xsts - 0.15}] [expr {$yr + 7.6}] [expr {$xsts + 0.15}] $sts_high
stack $xsts [expr {($sts_low + $sts_high) / 2.0}]
rect metal4 [expr {$xsts - 0.3}] $sts_low [expr {$c + 12.7}] $sts_high

# Place the start gate capacitor under the STS bar
set xct 12.0
set yct [expr {$yc - 0.5}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCT w 6 l 6
place XCT $xct $yct
rect metal4 [expr {$xct - 3.0}] [expr {$yct + 2.5}] [expr {$xct + 1.0}] $sts_high
rect metal3 [expr {$xct - 2.0}] $tap_low [expr {$xct + 2.0}] [expr {$yct - 2.9}]
rect m2contact [expr {$xct - 1.8}] [expr {$tap_low + 0.05}] [expr {$xct + 1.8}] [expr {$tap_high - 0.05}]
rect m3contact [expr {$xct - 1.8}] [expr {$tap_low + 0.05}] [expr {$xct + 1.8}] [expr {$tap_high - 0.05}]

# Place the reference resistors
device res_high_po_0p35 XRG [expr {$c + 1.15}] $yg l 4
set count 0
foreach dx {5.0 6.4 7.8} {
    incr count
    device res_high_po_0p35 XRH$count [expr {$c + $dx}] $yr l 15
}
rect metal1 [expr {$c + 1.15}] [expr {$yr - 8.65}] [expr {$c + 5.0}] [expr {$yr - 8.35}]
rect metal1 [expr {$c + 5.0}] [expr {$yr + 8.35}] [expr {$c + 6.4}] [expr {$yr + 8.65}]
rect metal1 [expr {$c + 6.4}] [expr {$yr - 8.65}] [expr {$c + 7.8}] [expr {$yr - 8.35}]
rect metal1 [expr {$c + 7.8 - 0.125}] [expr {$yr + 9.0}] [expr {$c + 7.8 + 0.125}] [expr {$yr + 10.5}]
rect metal1 [expr {$xnref - 0.13}] [expr {$yr + 10.2}] [expr {$c + 7.8 + 0.125}] [expr {$yr + 10.5}]
rect m2contact [expr {$xnref - 0.13}] [expr {$yr + 10.185}] [expr {$xnref + 0.13}] [expr {$yr + 10.515}]
set xiref [expr {$c + 5.0}]
strip_via $xiref [expr {$yr - 9.4}] [expr {$yr - 7.6}]
rect metal2 [expr {$xiref - 0.2}] 0 [expr {$xiref + 0.2}] [expr {$yr - 7.6}]
rect metal2 [expr {$xiref - 0.5}] 0 [expr {$xiref + 0.5}] 2.0

# Take VG to the top edge
set xvg [expr {$c + 1.15}]
strip_via $xvg [expr {$yg + 2.1}] [expr {$yg + 3.9}]
rect metal2 [expr {$xvg - 0.15}] [expr {$yg + 2.1}] [expr {$xvg + 0.15}] [expr {$height - 1.5}]
rect metal2 [expr {$c - 0.5}] [expr {$height - 2.0}] [expr {$xvg + 0.15}] [expr {$height - 1.5}]
rect metal2 [expr {$c - 0.5}] [expr {$height - 2.0}] [expr {$c + 0.5}] $height

# Place the reference capacitors
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCR w 25.6 l 20 nx 2 ny 2
select cell XCR
set b [box values]
set cap_width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
set cap_height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
select clear
place XCR $c [expr {5.5 + $cap_height / 2.0}]
set cap_top [expr {5.5 + $cap_height - 0.6}]
set cap_bottom [expr {5.5 + 0.6}]
set cap_left [expr {$c - $cap_width / 2.0}]
set cap_right [expr {$c + $cap_width / 2.0}]

# Join the capacitor plates
rect metal4 [expr {$xiref - 0.6}] [expr {$cap_top - 3.0}] [expr {$xiref + 0.6}] [expr {$cap_top + 2.6}]
rect metal3 [expr {$xiref - 0.6}] [expr {$cap_top + 1.5}] [expr {$xiref + 0.6}] [expr {$cap_top + 2.6}]
rect via3 [expr {$xiref - 0.45}] [expr {$cap_top + 1.65}] [expr {$xiref + 0.45}] [expr {$cap_top + 2.45}]
rect m3contact [expr {$xiref - 0.2}] [expr {$cap_top + 1.6}] [expr {$xiref + 0.2}] [expr {$cap_top + 2.5}]
rect metal4 [expr {$c - 8.0}] [expr {$cap_top - 3.0}] [expr {$c - 4.0}] [expr {$cap_top + 2.6}]
rect metal4 [expr {$c - 8.0}] [expr {$cap_top + 1.6}] [expr {$xiref + 0.6}] [expr {$cap_top + 2.6}]
rect metal1 0 3.0 $width 5.0
foreach {x1 x2} [list [expr {$cap_left + 0.5}] [expr {$cap_left + 4.5}] [expr {$cap_right - 4.5}] [expr {$cap_right - 0.5}]] {
    rect metal3 $x1 3.0 $x2 [expr {$cap_bottom + 0.5}]
    rect m2contact [expr {$x1 + 0.2}] 3.3 [expr {$x2 - 0.2}] 4.7
    rect m3contact [expr {$x1 + 0.2}] 3.3 [expr {$x2 - 0.2}] 4.7
}

# Join the grounds along the sides
rect metal1 2.0 3.0 4.0 $tap_high
rect metal1 [expr {$width - 4.0}] 3.0 [expr {$width - 2.0}] $tap_high
rect metal2 0 3.0 2.0 5.0
rect metal2 [expr {$width - 2.0}] 3.0 $width 5.0
rect m2contact 0.2 3.2 1.8 4.8
rect m2contact [expr {$width - 1.8}] 3.2 [expr {$width - 0.2}] 4.8

# Label the ports
label_port TAILP metal3 [expr {$c - 9}] [expr {$height - 2.0}] [expr {$c - 5}] $height
label_port TAILN metal3 [expr {$c + 5}] [expr {$height - 2.0}] [expr {$c + 9}] $height
label_port VG metal2 [expr {$c - 0.5}] [expr {$height - 2.0}] [expr {$c + 0.5}] $height
label_port IREF metal2 [expr {$xiref - 0.5}] 0 [expr {$xiref + 0.5}] 2.0
label_port EN_BIAS metal2 [expr {$x5 - 0.5}] 0 [expr {$x5 + 0.5}] 2.0
label_port SBB metal2 [expr {$x6 - 0.5}] 0 [expr {$x6 + 0.5}] 2.0
label_port SUSTAIN metal2 [expr {$xsustain - 0.5}] 0 [expr {$xsustain + 0.5}] 2.0
label_port TQ metal2 [expr {$xtq - 0.5}] 0 [expr {$xtq + 0.5}] 2.0
label_port IB_TMR metal2 [expr {$xtmr - 0.5}] 0 [expr {$xtmr + 0.5}] 2.0
label_port IB_CMP metal2 [expr {$c - 2.995 - 0.5}] 0 [expr {$c - 2.995 + 0.5}] 2.0
label_port IB_ED metal2 [expr {$c + 2.205 - 0.5}] 0 [expr {$c + 2.205 + 0.5}] 2.0
label_port VDD metal3 0 [expr {$ntap_low - 0.1}] 2.0 [expr {$ntap_low + 1.9}]
label_port VDD metal3 [expr {$width - 2.0}] [expr {$ntap_low - 0.1}] $width [expr {$ntap_low + 1.9}]
label_port VSS metal2 0 3.0 2.0 5.0
label_port VSS metal2 [expr {$width - 2.0}] 3.0 $width 5.0

# Save and write
select top cell
puts "bias bounding box [box values]"
writeall force
gds write bias.gds
quit -noprompt
