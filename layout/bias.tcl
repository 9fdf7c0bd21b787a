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
set tail_w 5.75
set tail_y [expr {$yb + (6.5 - $tail_w) / 2.0}]
set tail_bottom [expr {$yb + 3.25 - $tail_w}]
device nfet_01v8 XM1 [expr {$c - 14.5}] $tail_y w $tail_w l 0.5 nf 20 botc 0
device nfet_01v8 XM2 [expr {$c + 14.5}] $tail_y w $tail_w l 0.5 nf 20 botc 0
set sink_w 1.76
set sink_bottom [expr {$yc0 + 1.0 - $sink_w}]
set centre_devices {XM12 -2.6 IB_CMP XM11 2.6 IB_ED}
foreach {name dx net} $centre_devices {
    device nfet_01v8 $name [expr {$c + $dx}] [expr {$yc0 + (2.0 - $sink_w) / 2.0}] w $sink_w l 0.5 nf 1 botc 0
}

# Tie the sink sources to the tap
set tap_low [expr {$yb - 4.2}]
set tap_high [expr {$yb - 3.6}]
tap_bar [expr {$c - 23}] $tap_low [expr {$c + 23}] $tap_high
rect metal1 2.0 $tap_low [expr {$width - 2.0}] $tap_high
foreach side {-1 1} {
    set xd [expr {$c + $side * 14.5}]
    for {set k 0} {$k <= 20} {incr k} {
        set xs [expr {$xd - 7.9 + 0.79 * $k}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xs - 0.115}] $tap_high [expr {$xs + 0.115}] [expr {$tail_bottom + 0.1}]
        } else {
            strip_via $xs [expr {$tail_bottom + 0.1}] [expr {$yb + 3.15}]
            rect metal2 [expr {$xs - 0.25}] [expr {$yb + 3.15}] [expr {$xs + 0.25}] [expr {$yb + 6.1}]
        }
    }
}

# Join the drains to the switches
rect metal2 [expr {$c - 22.5}] [expr {$yb + 4.1}] [expr {$c - 6.2}] [expr {$yb + 6.1}]
rect metal2 [expr {$c + 6.2}] [expr {$yb + 4.1}] [expr {$c + 22.5}] [expr {$yb + 6.1}]

# Join the mirror gates
set bar_low [expr {$yb + 3.41}]
rect metal1 [expr {$c - 22.3}] $bar_low [expr {$c + 22.3}] [expr {$bar_low + 0.23}]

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
device nfet_01v8 XM3 [expr {$c - 7}] $yc w 8 l 0.15 nf 2
device nfet_01v8 XM4 [expr {$c + 7}] $yc w 8 l 0.15 nf 2
foreach side {-1 1} {
    set xd [expr {$c + $side * 7}]
    foreach dx {-0.48 0.48} {
        set xs [expr {$xd + $dx}]
        strip_via $xs [expr {$yc - 3.9}] [expr {$yc + 3.9}]
        rect metal2 [expr {$xs - 0.18}] [expr {$yb + 4.5}] [expr {$xs + 0.18}] [expr {$yc - 3.8}]
    }
    strip_via $xd [expr {$yc - 3.9}] [expr {$yc + 3.9}]
    rect metal2 [expr {$xd - 0.5}] [expr {$yc + 4.1}] [expr {$xd + 0.5}] $height
    rect metal2 [expr {$xd - 0.13}] [expr {$yc + 3.9}] [expr {$xd + 0.13}] [expr {$yc + 4.1}]
    rect metal3 [expr {$xd - 2}] [expr {$height - 2.2}] [expr {$xd + 2}] $height
    rect m3contact [expr {$xd - 0.45}] [expr {$height - 2.1}] [expr {$xd + 0.45}] [expr {$height - 0.1}]
}

# Tap the substrate beside the switches
foreach side {-1 1} {
    set xt [expr {$c + $side * 4.3}]
    tap_bar [expr {$xt - 0.3}] [expr {$yc - 4.0}] [expr {$xt + 0.3}] [expr {$yc + 4.0}]
    rect m2contact [expr {$xt - 0.13}] [expr {$yc - 0.5}] [expr {$xt + 0.13}] [expr {$yc + 0.5}]
    rect m2contact [expr {$xt - 0.13}] [expr {$tap_low + 0.1}] [expr {$xt + 0.13}] [expr {$tap_high - 0.1}]
    rect metal2 [expr {$xt - 0.15}] [expr {$tap_low + 0.1}] [expr {$xt + 0.15}] [expr {$yc + 0.5}]
}

# Join the switch gates
foreach ybar [list [expr {$yc - 4.39}] [expr {$yc + 4.16}]] {
    rect metal1 [expr {$c - 9.5}] $ybar [expr {$c + 9.5}] [expr {$ybar + 0.23}]
    foreach xv [list [expr {$c - 9.2}] [expr {$c + 9.2}]] {
        rect m2contact [expr {$xv - 0.16}] [expr {$ybar - 0.015}] [expr {$xv + 0.16}] [expr {$ybar + 0.245}]
    }
}
foreach xv [list [expr {$c - 9.2}] [expr {$c + 9.2}]] {
    rect metal2 [expr {$xv - 0.15}] [expr {$yc - 4.39}] [expr {$xv + 0.15}] [expr {$yc + 4.39}]
}

# Place the enable gate
set xa [expr {$c - 19}]
set xb [expr {$c - 17}]
set xi [expr {$c - 13}]
device nfet_01v8 XM5 $xa $yn w 1 l 0.15 nf 1
device nfet_01v8 XM6 $xb $yn w 1 l 0.15 nf 1 botc 0
device nfet_01v8 XM9 $xi [expr {$yn + 0.5}] w 2 l 0.15 nf 1 botc 0
device pfet_01v8 XM7 $xa $yp w 1 l 0.15 nf 1 topc 0
device pfet_01v8 XM8 $xb $yp w 1 l 0.15 nf 1 topc 0
device pfet_01v8 XM10 $xi [expr {$yp + 1.5}] w 4 l 0.15 nf 1 topc 0

# Tie the gate to the supplies
set ptap_low [expr {$yn - 1.7}]
tap_bar [expr {$c - 20}] $ptap_low [expr {$c - 12.1}] [expr {$yn - 1.1}]
rect metal1 2.0 $ptap_low [expr {$c - 20}] [expr {$yn - 1.1}]
foreach xs [list [expr {$xb + 0.22}] [expr {$xi - 0.22}]] {
    rect metal1 [expr {$xs - 0.115}] [expr {$yn - 1.1}] [expr {$xs + 0.115}] [expr {$yn - 0.5}]
}
set ntap_low [expr {$yp + 3.9}]
rect nwell [expr {$c - 20.2}] [expr {$yp - 1.4}] [expr {$c - 11.9}] [expr {$ntap_low + 1.0}]
tap_bar [expr {$c - 20}] $ntap_low [expr {$c - 12.1}] [expr {$ntap_low + 0.6}] n
foreach xs [list [expr {$xa - 0.22}] [expr {$xb + 0.22}]] {
    rect metal1 [expr {$xs - 0.115}] [expr {$yp + 0.5}] [expr {$xs + 0.115}] $ntap_low
}
rect metal1 [expr {$xi - 0.335}] [expr {$yp + 3.5}] [expr {$xi - 0.105}] $ntap_low
foreach xv [list [expr {$c - 19.9}] [expr {$c - 15.6}]] {
    rect m2contact $xv [expr {$ntap_low + 0.05}] [expr {$xv + 0.5}] [expr {$ntap_low + 0.55}]
    rect m3contact $xv [expr {$ntap_low + 0.05}] [expr {$xv + 0.5}] [expr {$ntap_low + 0.55}]
}
rect metal3 0 [expr {$ntap_low - 0.1}] $width [expr {$ntap_low + 1.9}]

# Join the gate inputs across the rows
rect metal1 [expr {$xa - 0.145}] [expr {$yn + 0.66}] [expr {$xa + 0.145}] [expr {$yp - 0.705}]
rect metal1 [expr {$xb - 0.145}] [expr {$yn + 0.66}] [expr {$xb + 0.145}] [expr {$yp - 0.705}]
rect metal1 [expr {$xi - 0.145}] [expr {$yn + 1.66}] [expr {$xi + 0.145}] [expr {$yp - 0.705}]

# Wire the internal nodes
strip_via [expr {$xa + 0.22}] [expr {$yn - 0.4}] [expr {$yn + 0.4}]
strip_via [expr {$xb - 0.22}] [expr {$yn - 0.4}] [expr {$yn + 0.4}]
rect metal2 [expr {$xa + 0.09}] [expr {$yn - 0.15}] [expr {$xb - 0.09}] [expr {$yn + 0.15}]
set ye [expr {$yn + 2.6}]
strip_via [expr {$xa - 0.22}] [expr {$yn - 0.4}] [expr {$yn + 0.4}]
rect metal2 [expr {$xa - 0.35}] [expr {$yn - 0.4}] [expr {$xa - 0.09}] [expr {$ye + 0.15}]
foreach xs [list [expr {$xa + 0.22}] [expr {$xb - 0.22}]] {
    strip_via $xs [expr {$yp - 0.4}] [expr {$yp + 0.4}]
    rect metal2 [expr {$xs - 0.13}] [expr {$ye - 0.15}] [expr {$xs + 0.13}] [expr {$yp - 0.4}]
}
rect metal2 [expr {$xa - 0.35}] [expr {$ye - 0.15}] [expr {$xi - 0.87}] [expr {$ye + 0.15}]
rect m2contact [expr {$xi - 1.16}] [expr {$ye - 0.13}] [expr {$xi - 0.84}] [expr {$ye + 0.13}]
rect metal1 [expr {$xi - 1.16}] [expr {$ye - 0.15}] [expr {$xi}] [expr {$ye + 0.15}]
set xen [expr {$xi + 0.22}]
strip_via $xen [expr {$yn - 0.4}] [expr {$yn + 1.4}]
strip_via $xen [expr {$yp - 0.3}] [expr {$yp + 3.3}]
rect metal2 [expr {$xen - 0.13}] [expr {$yn - 0.4}] [expr {$xen + 0.13}] [expr {$yp + 3.4}]

# Bring in the enable inputs
rect m2contact [expr {$xa - 0.16}] [expr {$yn - 0.905}] [expr {$xa + 0.16}] [expr {$yn - 0.645}]
rect metal2 [expr {$xa - 0.15}] 0 [expr {$xa + 0.15}] [expr {$yn - 0.645}]
rect metal2 [expr {$xa - 0.5}] 0 [expr {$xa + 0.5}] 2.0
set xsbb [expr {$c - 15.8}]
rect metal2 [expr {$xsbb - 0.15}] 0 [expr {$xsbb + 0.15}] [expr {$yn + 1.58}]
rect m2contact [expr {$xsbb - 0.16}] [expr {$yn + 1.32}] [expr {$xsbb + 0.16}] [expr {$yn + 1.58}]
rect metal1 $xb [expr {$yn + 1.3}] [expr {$xsbb + 0.16}] [expr {$yn + 1.6}]
rect metal2 [expr {$xsbb - 0.5}] 0 [expr {$xsbb + 0.5}] 2.0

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
rect metal2 [expr {$xens - 0.15}] [expr {$yr - 9.4}] [expr {$xens + 0.15}] [expr {$yc - 4.16}]
rect m2contact [expr {$xens - 0.16}] [expr {$yc - 4.405}] [expr {$xens + 0.16}] [expr {$yc - 4.145}]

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
label_port EN_BIAS metal2 [expr {$xa - 0.5}] 0 [expr {$xa + 0.5}] 2.0
label_port SBB metal2 [expr {$xsbb - 0.5}] 0 [expr {$xsbb + 0.5}] 2.0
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
