# Oscillator layout

cellname rename (UNNAMED) osc
load osc
snap internal

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Generators place an instance by its bounding box, so centre it afterwards
proc place {name cx cy {flip 0}} {
    select cell $name
    if {$flip} {sideways}
    set b [box values]
    set width [expr {([lindex $b 2] - [lindex $b 0]) / 200.0}]
    set height [expr {([lindex $b 3] - [lindex $b 1]) / 200.0}]
    move to [um [expr {$cx - $width / 2.0}]] [um [expr {$cy - $height / 2.0}]]
    select clear
}

proc label_port {name layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}

# Set the floorplan
set c 48.5
set width 97.0
set yr 13.4
set pitch 3.0
set order {D A B B A A B B A A B B A A B B A D}
set tankp_y {18.0 20.5}
set tankn_y {21.0 23.5}
set tailp_y {6.5 9.0}
set tailn_y {3.5 6.0}
set ring {9.6 17.2}
set ring_half 27.8
set cap_base 24.8

# Place the pair
set count(A) 0
set count(B) 0
set count(D) 0
for {set i 0} {$i < [llength $order]} {incr i} {
    set kind [lindex $order $i]
    incr count($kind)
    set name M$kind$count($kind)
    set x($i) [expr {$c + ($i - 8.5) * $pitch}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w 5 l 0.15 nf 4 guard 0
    place $name $x($i) $yr
}

# Draw the substrate ring
set y1 [lindex $ring 0]
set y2 [lindex $ring 1]
set xl [expr {$c - $ring_half}]
set xh [expr {$c + $ring_half}]
foreach {a b d e} [list $xl $y1 $xh [expr {$y1 + 0.6}] \
                        $xl [expr {$y2 - 0.6}] $xh $y2 \
                        $xl $y1 [expr {$xl + 0.6}] $y2 \
                        [expr {$xh - 0.6}] $y1 $xh $y2] {
    rect psubstratepdiff $a $b $d $e
    rect psubstratepcontact [expr {$a + 0.06}] [expr {$b + 0.06}] [expr {$d - 0.06}] [expr {$e - 0.06}]
    rect locali $a $b $d $e
    rect viali [expr {$a + 0.1}] [expr {$b + 0.1}] [expr {$d - 0.1}] [expr {$e - 0.1}]
    rect metal1 $a $b $d $e
}

# Tie the dummies to the ring
rect metal1 $xl $y1 [expr {$x(0) + 1.2}] $y2
rect metal1 [expr {$x(17) - 1.2}] $y1 $xh $y2

# Join the gates
set bar_low [expr {$yr - 2.89}]
set bar_high [expr {$yr + 2.66}]
foreach ybar [list $bar_low $bar_high] {
    rect metal1 [expr {$x(1) - 1.0}] $ybar [expr {$x(16) + 1.0}] [expr {$ybar + 0.23}]
    rect m2contact [expr {$c - 0.2}] [expr {$ybar - 0.015}] [expr {$c + 0.2}] [expr {$ybar + 0.245}]
}
rect metal2 [expr {$c - 0.15}] 2.0 [expr {$c + 0.15}] [expr {$bar_high + 0.245}]
rect metal2 [expr {$c - 0.5}] 0 [expr {$c + 0.5}] 2.0

# Take sources down and drains up
set top [expr {$yr + 2.5}]
set bottom [expr {$yr - 2.5}]
for {set i 1} {$i <= 16} {incr i} {
    set kind [lindex $order $i]
    for {set k 0} {$k <= 4} {incr k} {
        set xs [expr {$x($i) + ($k - 2) * 0.48}]
        rect m2contact [expr {$xs - 0.13}] [expr {$yr - 2.4}] [expr {$xs + 0.13}] [expr {$yr + 2.4}]
        if {$k % 2 == 0} {
            set span [expr {$kind eq "A" ? $tailp_y : $tailn_y}]
            rect metal2 [expr {$xs - 0.18}] [lindex $span 0] [expr {$xs + 0.18}] $bottom
            rect metal2 [expr {$xs - 0.13}] $bottom [expr {$xs + 0.13}] [expr {$yr + 2.4}]
        } else {
            set span [expr {$kind eq "A" ? $tankp_y : $tankn_y}]
            rect metal2 [expr {$xs - 0.13}] [expr {$yr - 2.4}] [expr {$xs + 0.13}] $top
            rect metal2 [expr {$xs - 0.18}] $top [expr {$xs + 0.18}] [lindex $span 1]
        }
        rect m3contact [expr {$xs - 0.18}] [expr {[lindex $span 0] + 0.3}] [expr {$xs + 0.18}] [expr {[lindex $span 1] - 0.3}]
    }
}

# Draw the tank straps
set left_end [expr {$x(1) - 1.5}]
set right_end [expr {$x(16) + 1.5}]
rect metal3 $left_end [lindex $tankp_y 0] $right_end [lindex $tankp_y 1]
rect metal3 $left_end [lindex $tankn_y 0] $right_end [lindex $tankn_y 1]

# Draw the tail straps
set inner 14.38
set cap_x [expr {$inner + 15.43}]
set outer [expr {$cap_x + 15.43}]
set bar 8.0
rect metal3 [expr {$c - $outer}] [lindex $tailp_y 0] $right_end [lindex $tailp_y 1]
rect metal3 $left_end [lindex $tailn_y 0] [expr {$c + $outer}] [lindex $tailn_y 1]
rect metal3 [expr {$c - $outer}] [lindex $tailp_y 0] [expr {$c - $outer + $bar}] [expr {$cap_base + 0.5}]
rect metal3 [expr {$c + $outer - $bar}] [lindex $tailn_y 0] [expr {$c + $outer}] [expr {$cap_base + 0.5}]

# Bring the tails to the bottom edge
rect metal3 [expr {$c - 9}] 0 [expr {$c - 5}] 2.0
rect metal4 [expr {$c - 9}] 0 [expr {$c - 5}] [lindex $tailp_y 1]
rect via3 [expr {$c - 8.8}] 0.2 [expr {$c - 5.2}] 1.8
rect via3 [expr {$c - 8.8}] [expr {[lindex $tailp_y 0] + 0.2}] [expr {$c - 5.2}] [expr {[lindex $tailp_y 1] - 0.2}]
rect metal3 [expr {$c + 5}] 0 [expr {$c + 9}] [lindex $tailn_y 1]

# Draw the tank pads
set pad_top [expr {$cap_base - 0.8}]
rect metal4 [expr {$c - $outer + 0.4}] [lindex $tankp_y 0] [expr {$c - 6}] $pad_top
rect metal4 [expr {$c + 6}] [lindex $tankp_y 0] [expr {$c + $outer - 0.4}] $pad_top
rect via3 [expr {$left_end + 0.3}] [expr {[lindex $tankp_y 0] + 0.2}] [expr {$c - 6.3}] [expr {[lindex $tankp_y 1] - 0.2}]
rect via3 [expr {$c + 6.3}] [expr {[lindex $tankn_y 0] + 0.2}] [expr {$right_end - 0.3}] [expr {[lindex $tankn_y 1] - 0.2}]

# Place C1 beside the centre line
set c1_size 26
set c1_half [expr {$c1_size / 2.0 + 0.93}]
set plate_half [expr {$c1_size / 2.0 - 0.2}]
set pitch_c1 30.6
for {set k 0} {$k < 3} {incr k} {
    set yc [expr {$cap_base + 14.7 + $k * $pitch_c1}]
    set plate_low($k) [expr {$yc - $plate_half}]
    set plate_high($k) [expr {$yc + $plate_half}]
    set n [expr {$k + 1}]
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1P$n w $c1_size l $c1_size
    place XC1P$n [expr {$c - $cap_x}] $yc
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC1N$n w $c1_size l $c1_size
    place XC1N$n [expr {$c + $cap_x}] $yc 1
}
set cap_top [expr {$cap_base + 2 * $pitch_c1 + 29.4}]

# Join the C1 plates
foreach side {-1 1} {
    set xo [expr {$c + $side * $outer}]
    set xi [expr {$c + $side * $inner}]
    rect metal3 [expr {min($xo, $xi)}] $cap_base [expr {max($xo, $xi)}] $cap_top
    set xs [expr {$c + $side * ($cap_x - $c1_half + 0.5)}]
    rect metal4 [expr {min($xs, $xi)}] [expr {$cap_base + 0.06}] [expr {max($xs, $xi)}] [expr {$cap_top - 0.06}]
    set xa [expr {$c + $side * ($cap_x + $c1_half - 0.4)}]
    set xb [expr {$c + $side * 18.5}]
    rect metal4 [expr {min($xa, $xb)}] $pad_top [expr {max($xa, $xb)}] [expr {$plate_low(0) + 1.6}]
    for {set k 1} {$k < 3} {incr k} {
        set ya [expr {$plate_high([expr {$k - 1}]) - 0.4}]
        rect metal4 [expr {min($xa, $xb)}] $ya [expr {max($xa, $xb)}] [expr {$plate_low($k) + 0.4}]
    }
}

# Place C2 on the centre line
set c2_size 22
set c2_base $cap_base
set c2_lower [expr {$c2_base + 12.45}]
set c2_upper [expr {$c2_lower + 26.1}]
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC2B w $c2_size l $c2_size
place XC2B $c $c2_lower 1
box 0 0 0 0
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XC2A w $c2_size l $c2_size
place XC2A $c $c2_upper

# Join C2 to the tails
set c2_half [expr {$c2_size / 2.0 + 0.93}]
set c2_rise [expr {$c2_size / 2.0 + 0.2}]
set y_lower0 [expr {$c2_lower - $c2_rise}]
set y_lower1 [expr {$c2_lower + $c2_rise}]
set y_upper0 [expr {$c2_upper - $c2_rise}]
set y_upper1 [expr {$c2_upper + $c2_rise}]
set strip [expr {$inner + 0.1}]
set via_edge [expr {$c2_half - 0.08}]
set plate_edge [expr {$c2_half - 0.48}]
rect metal3 [expr {$c - $inner}] $y_lower0 [expr {$c - $c2_half}] $y_lower1
rect metal4 [expr {$c - $strip}] [expr {$y_lower0 + 0.06}] [expr {$c - $via_edge}] [expr {$y_lower1 - 0.06}]
rect metal4 [expr {$c + $plate_edge}] [expr {$y_lower0 + 2.0}] [expr {$c + $strip}] [expr {$y_lower1 - 2.0}]
rect metal3 [expr {$c + $c2_half}] $y_upper0 [expr {$c + $inner}] $y_upper1
rect metal4 [expr {$c + $via_edge}] [expr {$y_upper0 + 0.06}] [expr {$c + $strip}] [expr {$y_upper1 - 0.06}]
rect metal4 [expr {$c - $strip}] [expr {$y_upper0 + 2.0}] [expr {$c - $plate_edge}] [expr {$y_upper1 - 2.0}]

# Draw the supply pins
set vdd_y [expr {$cap_top + 1.5}]
rect metal2 0 $vdd_y $width [expr {$vdd_y + 2.0}]
set vss_y 11.4
rect metal1 0 $vss_y $xl [expr {$vss_y + 4.0}]
rect metal1 $xh $vss_y $width [expr {$vss_y + 4.0}]
rect m2contact 0.2 [expr {$vss_y + 0.2}] 1.8 [expr {$vss_y + 3.8}]
rect m2contact [expr {$width - 1.8}] [expr {$vss_y + 0.2}] [expr {$width - 0.2}] [expr {$vss_y + 3.8}]
rect metal2 0 $vss_y 2.0 [expr {$vss_y + 4.0}]
rect metal2 [expr {$width - 2.0}] $vss_y $width [expr {$vss_y + 4.0}]

# Label the ports
label_port TANKP metal4 [expr {$c - 14}] [lindex $tankp_y 0] [expr {$c - 6}] [expr {[lindex $tankp_y 0] + 4}]
label_port TANKN metal4 [expr {$c + 6}] [lindex $tankp_y 0] [expr {$c + 14}] [expr {[lindex $tankp_y 0] + 4}]
label_port TAILP metal3 [expr {$c - 9}] 0 [expr {$c - 5}] 2.0
label_port TAILN metal3 [expr {$c + 5}] 0 [expr {$c + 9}] 2.0
label_port VG metal2 [expr {$c - 0.5}] 0 [expr {$c + 0.5}] 2.0
label_port VDD metal2 0 $vdd_y 2.0 [expr {$vdd_y + 2.0}]
label_port VDD metal2 [expr {$width - 2.0}] $vdd_y $width [expr {$vdd_y + 2.0}]
label_port VSS metal2 0 $vss_y 2.0 [expr {$vss_y + 4.0}]
label_port VSS metal2 [expr {$width - 2.0}] $vss_y $width [expr {$vss_y + 4.0}]

# Save and write
select top cell
puts "osc bounding box [box values]"
writeall force
gds write osc.gds
quit -noprompt
