# Frequency trim bank layout

cellname rename (UNNAMED) trimbank
load trimbank
box 0 0 0 0

# Floorplan, in um about the centre line
# Rows run bottom to top, a dummy row at each end. Coarse rows hold up to eight
# units a side, and every coarse row of eight is drawn exactly alike so that the
# bit ratios survive extraction.
set spine 6.2
set pull_x 5.0
set vdd_in [expr {$pull_x + 0.75}]
set vdd_out [expr {$pull_x + 1.0}]

# The comb's length was set on the assembled core, whose tank straps load every coarse row
# a little more, so it is shorter than the bank alone would need.
set comb_top -0.4
set pitch 5.0
set columns 8
set gap 2.8
set unit_w 3.1
set unit_half 2.48
set unit_h 1.75
set frame [expr {$spine + $pitch * $columns + 1.16 + 2 * $unit_half}]
set edge [expr {$frame + 12.8}]
set origin_x $edge
set origin_y 1.75

set rows {}
lappend rows {dummy 0 0}
foreach bit {9 8 7} count {8 4 2} {
    for {set i 0} {$i < $count} {incr i} { lappend rows [list coarse $bit 8] }
}
lappend rows {coarse 6 8} {coarse 5 4} {coarse 4 2} {coarse 3 1}
lappend rows {fine 2 1} {fine 1 1} {fine 0 1}
lappend rows {dummy 0 0}
array set shunt_w {0 4.2 1 2.75 2 1.535}

# Drawing helpers
proc fmt {v} { return [format %.3f $v] }

proc rect {layer x1 y1 x2 y2} {
    global origin_x origin_y
    set ax [fmt [expr {min($x1, $x2) + $origin_x}]]
    set ay [fmt [expr {min($y1, $y2) + $origin_y}]]
    set bx [fmt [expr {max($x1, $x2) + $origin_x}]]
    set by [fmt [expr {max($y1, $y2) + $origin_y}]]
    box ${ax}um ${ay}um ${bx}um ${by}um
    paint $layer
}

# Mirror a rectangle about the centre line and paint both
proc rect2 {layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    rect $layer [expr {-$x1}] $y1 [expr {-$x2}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Land a via1 on a generator strip or pad without widening its metal1
proc via1_bare {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Land a via1 on a metal1 pad drawn wide enough already
proc via1_pad {x y} {
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.18}] [expr {$x + 0.2}] [expr {$y + 0.18}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect metal4 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Generate each device once, then place copies of it
proc device {key generator args} {
    global defs
    box 0 0 0 0
    magic::gencell sky130::$generator proto_$key {*}$args
    select cell proto_$key
    set defs($key) [instance list celldef]
    delete
}

proc place {key x y {flip 0}} {
    global defs origin_x origin_y
    set px [fmt [expr {$x + $origin_x}]]
    set py [fmt [expr {$y + $origin_y}]]
    box 0 0 0 0
    if {$flip} {
        getcell $defs($key) h child 0 0 parent ${px}um ${py}um
    } else {
        getcell $defs($key) child 0 0 parent ${px}um ${py}um
    }
}

# MIM geometry about its own origin, for plate width w
proc mim_half {w} { return [expr {($w + 1.86) / 2.0}] }
proc mim_top {w x flip} {
    set half [mim_half $w]
    set a [expr {-$half + 0.395}]
    set b [expr {-$half + $w + 0.005}]
    if {$flip} { return [list [expr {$x - $b}] [expr {$x - $a}]] }
    return [list [expr {$x + $a}] [expr {$x + $b}]]
}
proc mim_tab {w x flip} {
    set half [mim_half $w]
    if {$flip} { return [list [expr {$x - $half + 0.02}] [expr {$x - $half + 0.5}]] }
    return [list [expr {$x + $half - 0.5}] [expr {$x + $half - 0.02}]]
}

# Short a dummy MIM's top plate to its bottom plate
proc dummy_mim {x y flip} {
    global unit_w
    place unit $x $y $flip
    set top [mim_top $unit_w $x $flip]
    set tab [mim_tab $unit_w $x $flip]
    if {$flip} {
        rect metal4 [expr {[lindex $tab 0] + 0.1}] [expr {$y - 0.5}] [expr {[lindex $top 0] + 0.1}] [expr {$y + 0.5}]
    } else {
        rect metal4 [expr {[lindex $top 1] - 0.1}] [expr {$y - 0.5}] [expr {[lindex $tab 1] - 0.1}] [expr {$y + 0.5}]
    }
}

# Make the device prototypes
device unit sky130_fd_pr__cap_mim_m3_1 w $unit_w l $unit_w
foreach bit {0 1 2} {
    device shunt$bit sky130_fd_pr__cap_mim_m3_1 w $shunt_w($bit) l $shunt_w($bit) wmin 1 lmin 1
}
device switch1 sky130_fd_pr__nfet_01v8 w 2 l 0.15 nf 1 guard 0
device pull1 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0
device pull2 sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 2 guard 0
device pull4 sky130_fd_pr__nfet_01v8 w 0.84 l 0.15 nf 2 guard 0
device pull8 sky130_fd_pr__nfet_01v8 w 1.68 l 0.15 nf 2 guard 0
device driver_n sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 1 viagl 100 viagr 100
device driver_p sky130_fd_pr__pfet_01v8 w 0.84 l 0.15 nf 1 guard 1 viagl 100 viagr 100
puts "trimbank: device prototypes made"

# Row centres
set y 0.0
set last_half 0.0
set index 0
foreach row $rows {
    lassign $row kind bit units
    set half $unit_h
    if {$kind eq "fine"} {
        set shunt_half [expr {$shunt_w($bit) / 2.0 + 0.2}]
        if {$shunt_half > $half} { set half $shunt_half }
    }
    if {$index > 0} { set y [expr {$y + $last_half + $gap + $half}] }
    set row_y($index) $y
    set row_half($index) $half
    set last_half $half
    incr index
}
set row_count $index

# Draw one row's units, shunt, plate sheets and dummies
proc bank_row {index kind bit units} {
    global row_y row_half spine pitch unit_w unit_half unit_h frame shunt_w
    set y $row_y($index)
    set half $row_half($index)
    set strip_lo [expr {$y + $half + 0.3}]
    set strip_hi [expr {$y + $half + 0.9}]

    # Place the units and the fine bit's shunt
    set inner $spine
    set unit_x {}
    if {$kind eq "fine"} {
        set w $shunt_w($bit)
        set sh [mim_half $w]
        set sx [expr {$spine + $sh}]
        place shunt$bit [expr {-$sx}] $y 1
        place shunt$bit $sx $y 0
        set top [mim_top $w $sx 0]
        rect2 metal4 [expr {[lindex $top 0] + 0.6}] [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
        set inner [expr {$spine + 2 * $sh + 0.04}]
        set tab [mim_tab $w $sx 0]
        set utab_x [expr {$inner + $unit_half}]
        set utab [mim_tab $unit_w $utab_x 1]
        set bridge [expr {$unit_h - 0.06}]
        rect2 metal4 [expr {[lindex $tab 0] + 0.1}] [expr {$y - $bridge}] [expr {[lindex $utab 1] - 0.1}] [expr {$y + $bridge}]
        rect2 metal3 [expr {$inner - 0.1}] [expr {$y - $unit_h}] [expr {$inner + 0.1}] [expr {$y + $unit_h}]
    }
    for {set c 0} {$c < $units} {incr c} {
        set x [expr {$inner + $unit_half + $pitch * $c}]
        place unit [expr {-$x}] $y 0
        place unit $x $y 1
        lappend unit_x $x
    }
    set outer [expr {$inner + $pitch * ($units - 1) + 2 * $unit_half}]

    # Join the bottom plates into the row sheets
    rect2 metal3 [expr {-$outer}] [expr {$y - $unit_h}] [expr {-$spine + 0.35}] [expr {$y + $unit_h}]

    # Tie the top plates up to the tank strip
    foreach x $unit_x {
        set top [mim_top $unit_w [expr {-$x}] 0]
        set mid [expr {([lindex $top 0] + [lindex $top 1]) / 2.0}]
        rect2 metal4 [expr {$mid - 0.5}] [expr {$y + 1.2}] [expr {$mid + 0.5}] $strip_hi
    }

    # Fill the rest of the row with dummies out to the frame
    set x [expr {$frame - $unit_half}]
    while {$x - $unit_half >= $outer + 1.2 - 0.001} {
        dummy_mim [expr {-$x}] $y 0
        dummy_mim $x $y 1
        set x [expr {$x - $pitch}]
    }
    set dummy_inner [expr {$x + $pitch - $unit_half}]
    rect2 metal3 [expr {-$frame}] [expr {$y - $unit_h}] [expr {-$dummy_inner}] [expr {$y + $unit_h}]
}

# Switch, pulls and spine wiring of one row
proc spine_row {index kind bit units} {
    global row_y row_half spine pull_x vdd_out comb_top
    set y $row_y($index)
    set half $row_half($index)
    set ftrim_lo [expr {$y + $half + 0.1}]
    set ftrim_hi [expr {$y + $half + 0.4}]
    set fb_lo [expr {$y - $half - 0.4}]
    set fb_hi [expr {$y - $half - 0.1}]
    set nf $units

    # Place one single-finger switch per unit and the pulls
    # Separate fingers keep the junction area of every unit the same whatever the
    # bit's size, because shared diffusions would favour the large bits.
    set xs {}
    for {set i 0} {$i < $nf} {incr i} { lappend xs [expr {-($nf - 1) / 2.0 + $i}] }
    foreach sx $xs { place switch1 $sx $y 0 }
    place pull$nf [expr {-$pull_x}] $y 0
    place pull$nf $pull_x $y 1

    # Strap the switch sources to A and drains to B
    foreach sx $xs {
        via1_bare [expr {$sx - 0.22}] [expr {$y + 0.5}]
        via1_bare [expr {$sx + 0.22}] [expr {$y - 0.5}]
    }
    set x0 [lindex $xs 0]
    set xn [lindex $xs end]
    set a_end [expr {$xn - 0.06}]
    set b_start [expr {$x0 + 0.06}]
    if {$kind eq "fine"} {
        set a_end 1.8
        set b_start -1.8
    }
    rect metal2 [expr {-$spine - 0.1}] [expr {$y + 0.32}] $a_end [expr {$y + 0.68}]
    rect metal2 $b_start [expr {$y - 0.68}] [expr {$spine + 0.1}] [expr {$y - 0.32}]

    # Drop the sheets onto the bars
    via2 [expr {-$spine + 0.15}] [expr {$y + 0.5}]
    via2 [expr {$spine - 0.15}] [expr {$y - 0.5}]

    # Join the switch gates and bring them up to FTRIM
    set stub_r [expr {$x0 - 0.485}]
    set stub_l [expr {$x0 - 0.715}]
    rect metal1 $stub_l [expr {$y + 1.16}] [expr {$xn + 0.145}] [expr {$y + 1.39}]
    rect metal1 [expr {$x0 - 0.3}] [expr {$y - 1.39}] [expr {$xn + 0.3}] [expr {$y - 1.16}]
    rect metal1 $stub_l [expr {$y + 1.16}] $stub_r $ftrim_hi
    via1 [expr {($stub_l + $stub_r) / 2.0}] [expr {$y + $half + 0.25}]
    rect metal2 [expr {-$spine}] $ftrim_lo $stub_r $ftrim_hi

    # Strap the pulls
    if {$nf == 1} {
        set pull_w 0.42
        set a_strips [list [expr {-$pull_x + 0.22}]]
        set fb_strips [list [expr {-$pull_x - 0.22}]]
        set pads [list [list [expr {-$pull_x}] 1] [list [expr {-$pull_x}] -1]]
    } else {
        set pull_w [expr {$nf == 2 ? 0.42 : ($nf == 4 ? 0.84 : 1.68)}]
        set a_strips [list [expr {-$pull_x}]]
        set fb_strips [list [expr {-$pull_x - 0.48}] [expr {-$pull_x + 0.48}]]
        set pads [list [list [expr {-$pull_x + 0.24}] 1] [list [expr {-$pull_x - 0.24}] -1]]
    }
    foreach sx $a_strips {
        via1_bare $sx $y
        rect metal2 [expr {$sx - 0.13}] $y [expr {$sx + 0.13}] [expr {$y + 0.5}]
        via1_bare [expr {-$sx}] $y
        rect metal2 [expr {-$sx - 0.13}] [expr {$y - 0.5}] [expr {-$sx + 0.13}] $y
    }
    foreach sx $fb_strips {
        via1_bare $sx $y
        rect metal2 [expr {$sx - 0.13}] [expr {$y - 0.5}] [expr {$sx + 0.13}] $y
        via1_bare [expr {-$sx}] $y
        rect metal2 [expr {-$sx - 0.13}] $y [expr {-$sx + 0.13}] [expr {$y + 0.5}]
    }
    set fb_inner [expr {[lindex $fb_strips end] + 0.13}]
    set fb_outer [expr {-[lindex $fb_strips 0] + 0.13}]
    rect metal2 [expr {-$spine}] [expr {$y - 0.68}] $fb_inner [expr {$y - 0.32}]
    rect metal2 3.9 [expr {$y + 0.32}] $fb_outer [expr {$y + 0.68}]

    # Tie the pull gates to the VDD lines
    set pad_lo [expr {$pull_w / 2.0 + 0.16}]
    set pad_hi [expr {$pull_w / 2.0 + 0.39}]
    foreach pad $pads {
        lassign $pad px side
        if {$side > 0} {
            rect2 metal1 -$vdd_out [expr {$y + $pad_lo}] [expr {$px + 0.145}] [expr {$y + $pad_hi}]
        } else {
            rect2 metal1 -$vdd_out [expr {$y - $pad_hi}] [expr {$px + 0.145}] [expr {$y - $pad_lo}]
        }
    }

    # Bring FB to both pulls
    rect metal2 [expr {-$spine}] $fb_lo [expr {-$spine + 0.3}] [expr {$y - 0.32}]
    rect metal2 [expr {-$spine}] $fb_lo 4.3 $fb_hi
    rect metal3 3.9 [expr {$fb_lo - 0.05}] 4.3 [expr {$y + 0.7}]
    via2 4.1 [expr {($fb_lo + $fb_hi) / 2.0}]
    via2 4.1 [expr {$y + 0.5}]

    # Run the bit's plate riser through every coarse row alike
    if {$kind eq "coarse"} {
        set rise_lo [expr {$y - $half - 0.45}]
        set rise_hi [expr {$y + $half + 0.45}]
        rect2 metal3 -5.1 $rise_lo -4.7 $rise_hi
        via2 -4.9 [expr {$y + 0.5}]
        via2 4.9 [expr {$y - 0.5}]
    }

    # Couple each coarse row's plates to the tank through a fixed comb
    # The spine wiring loads every row by the same amount whatever its unit count,
    # which leaves the short rows of bits 3 to 5 weak. The same comb in every row
    # cancels that load, and comb_top sets its strength.
    if {$kind eq "coarse"} {
        set strip_lo [expr {$y + $half + 0.3}]
        set strip_hi [expr {$y + $half + 0.9}]
        rect2 metal4 -7.4 $strip_lo -1.0 $strip_hi
        rect2 metal4 -5.15 [expr {$y - 1.75}] -1.75 [expr {$y - 1.4}]
        rect2 via3 -5.06 [expr {$y - 1.735}] -4.74 [expr {$y - 1.415}]
        rect2 metal3 -5.12 [expr {$y - 1.79}] -4.68 [expr {$y - 1.36}]
        foreach tx {-1.3 -2.5 -3.7} {
            rect2 metal4 [expr {$tx - 0.15}] [expr {$y - 1.1}] [expr {$tx + 0.15}] $strip_lo
        }
        foreach ax {-1.9 -3.1 -4.3} {
            rect2 metal4 [expr {$ax - 0.15}] [expr {$y - 1.4}] [expr {$ax + 0.15}] [expr {$y + $comb_top}]
        }
    }

    # Tap the substrate in the gap above the switch
    set tap_y [expr {$y + $half + 0.225}]
    rect psubstratepdiff -0.3 [expr {$tap_y - 0.3}] 0.3 [expr {$tap_y + 0.3}]
    rect locali -0.3 [expr {$tap_y - 0.165}] 0.3 [expr {$tap_y + 0.165}]
    rect psubstratepcontact -0.085 [expr {$tap_y - 0.085}] 0.085 [expr {$tap_y + 0.085}]
    rect metal1 -0.16 [expr {$tap_y - 0.16}] 0.16 [expr {$tap_y + 0.16}]
    rect viali -0.085 [expr {$tap_y - 0.085}] 0.085 [expr {$tap_y + 0.085}]
    via1 0 $tap_y
    via2 0 $tap_y

    # Drop the fine bit's shunt plates onto the opposite bars
    if {$kind eq "fine"} {
        foreach side {-1 1} {
            set px [expr {$side * 1.4}]
            via3 $px [expr {$y - 0.05}]
            via2 $px [expr {$y + $side * 0.5}]
            rect metal3 [expr {$side * 1.0}] [expr {$y - 0.75}] [expr {$side * 1.8}] [expr {$y + 0.75}]
        }
    }
}

# Draw the rows
for {set index 0} {$index < $row_count} {incr index} {
    lassign [lindex $rows $index] kind bit units
    set y $row_y($index)
    if {$kind eq "dummy"} {
        set places [list [expr {$frame - $unit_half}]]
        for {set c 0} {$c < $columns} {incr c} {
            lappend places [expr {$spine + $unit_half + $pitch * $c}]
        }
        foreach x $places {
            dummy_mim [expr {-$x}] $y 0
            dummy_mim $x $y 1
            lappend rail_vias [expr {-$x + 1.4}] [expr {$x - 1.4}]
        }
        rect metal3 [expr {-$frame}] [expr {$y - $unit_h}] $frame [expr {$y + $unit_h}]
        continue
    }
    bank_row $index $kind $bit $units
    spine_row $index $kind $bit $units
    lappend bit_rows($bit) $index
}
puts "trimbank: rows drawn"

# Join the plate risers of rows that share a bit
for {set index 1} {$index < $row_count - 2} {incr index} {
    set next [expr {$index + 1}]
    if {[lindex $rows $index 1] != [lindex $rows $next 1]} { continue }
    rect2 metal3 -5.1 [expr {$row_y($index) + $row_half($index) + 0.4}] -4.7 [expr {$row_y($next) - $row_half($next) - 0.4}]
}

# Join the frame column through the gaps
set first_y $row_y(0)
set last_y $row_y([expr {$row_count - 1}])
rect2 metal3 [expr {-$frame}] $first_y [expr {-$frame + 2 * $unit_half}] $last_y

# Lay a tank strip and a VSS shield in every gap, and join the strips at each side
# The shield keeps one row's plates from loading the next, which would tie the
# steps of neighbouring bits together.
for {set index 0} {$index < $row_count - 1} {incr index} {
    set lo [expr {$row_y($index) + $row_half($index) + 0.3}]
    set hi [expr {$row_y($index) + $row_half($index) + 0.9}]
    rect2 metal4 [expr {-$frame - 2.3}] $lo -7.3 $hi
    set mid [expr {$row_y($index) + $row_half($index) + $gap / 2.0}]
    rect2 metal3 [expr {-$frame}] [expr {$mid - 0.15}] [expr {-$spine}] [expr {$mid + 0.15}]
}
set bus_lo [expr {$row_y(0) + $row_half(0) + 0.3}]
set pad_lo [expr {$last_y + $unit_h + 1.0}]
set pad_hi [expr {$pad_lo + 4.5}]
rect2 metal4 [expr {-$frame - 2.3}] $bus_lo [expr {-$frame - 0.8}] $pad_hi
rect2 metal4 [expr {-$frame - 2.3}] $pad_lo -5.5 $pad_hi

# Run the supply rails under the dummy rows
set vss_x [expr {-$edge + 2.0}]
set vdd_x [expr {-$edge + 3.5}]
foreach index [list 0 [expr {$row_count - 1}]] {
    set y $row_y($index)
    set reach [expr {$index == 0 ? $edge : $edge - 1.5}]
    rect metal2 [expr {-$reach}] [expr {$y - 1.75}] $reach [expr {$y - 0.75}]
    rect metal2 [expr {-$reach}] [expr {$y + 0.75}] $reach [expr {$y + 1.75}]
    foreach x $rail_vias { via2 $x [expr {$y - 1.25}] }
    foreach sx [list [expr {-$pull_x - 0.875}] [expr {$pull_x + 0.875}]] { via1 $sx [expr {$y + 1.25}] }
    via2 [expr {$vss_x + 0.5}] [expr {$y - 1.25}]
    via2 [expr {$vdd_x + 0.5}] [expr {$y + 1.25}]
    via2 [expr {$frame + 1.8}] [expr {$y - 1.25}]
}

# Join the spine taps to VSS
rect metal3 -0.2 $first_y 0.2 $last_y

# Run VDD down both sides of the spine for the pull gates
rect2 metal1 -$vdd_out [expr {$first_y + 0.75}] -$vdd_in [expr {$last_y + 1.75}]

# Run the supply columns at the edges
rect metal3 $vss_x [expr {$first_y - 1.75}] [expr {$vss_x + 1.0}] [expr {$last_y + 1.75}]
rect metal3 $vdd_x [expr {$first_y - 1.75}] [expr {$vdd_x + 1.0}] [expr {$last_y + 1.75}]
rect metal3 [expr {$frame + 1.2}] [expr {$first_y - 1.75}] [expr {$frame + 2.4}] [expr {$last_y + 1.75}]
puts "trimbank: rails drawn"

# Mirror the left lines on the right as VSS dummies
for {set index 1} {$index < $row_count - 1} {incr index} {
    set y $row_y($index)
    set half $row_half($index)
    set ftrim_mid [expr {$y + $half + 0.25}]
    set fb_mid [expr {$y - $half - 0.25}]
    foreach mid [list $ftrim_mid $fb_mid] {
        rect metal2 $spine [expr {$mid - 0.15}] [expr {$frame + 1.8}] [expr {$mid + 0.15}]
        via2 [expr {$frame + 1.8}] $mid
    }
}

# Bit drivers on the left edge
set ftrim_x [expr {-$frame - 1.4}]
set fb_x [expr {-$frame - 2.2}]
set driver_p [expr {-$frame - 4.2}]
set driver_n [expr {-$frame - 6.8}]
foreach bit {0 1 2 3 4 5 6 7 8 9} {
    set list $bit_rows($bit)
    set first [lindex $list 0]
    set y $row_y($first)
    set half $row_half($first)
    set ftrim_mid [expr {$y + $half + 0.25}]
    set fb_mid [expr {$y - $half - 0.25}]

    # Place the inverter
    place driver_n $driver_n $y 0
    place driver_p $driver_p $y 0

    # Bring FTRIM in from the pin to the gates
    rect metal2 [expr {-$edge}] [expr {$ftrim_mid - 0.15}] [expr {-$spine}] [expr {$ftrim_mid + 0.15}]
    foreach dx [list $driver_n $driver_p] pad [list 0.485 0.74] {
        rect metal1 [expr {$dx - 0.19}] [expr {$y - $pad - 0.13}] [expr {$dx + 0.19}] [expr {$y - $pad + 0.13}]
        rect metal1 [expr {$dx - 0.19}] [expr {$y + $pad - 0.13}] [expr {$dx + 0.19}] [expr {$y + $pad + 0.13}]
        via1_pad $dx [expr {$y + $pad}]
        rect metal2 [expr {$dx - 0.15}] [expr {$y + $pad}] [expr {$dx + 0.15}] [expr {$ftrim_mid + 0.15}]
    }

    # Join the drains onto FB
    foreach dx [list $driver_n $driver_p] {
        via1_bare [expr {$dx + 0.22}] $y
        rect metal2 [expr {$dx + 0.09}] [expr {$fb_mid - 0.15}] [expr {$dx + 0.35}] $y
    }
    rect metal2 [expr {$driver_n + 0.09}] [expr {$fb_mid - 0.15}] [expr {-$spine}] [expr {$fb_mid + 0.15}]

    # Tie the sources to the rings and the rings to the supplies
    foreach dx [list $driver_n $driver_p] {
        rect metal1 [expr {$dx - 0.905}] [expr {$y - 0.1}] [expr {$dx - 0.105}] [expr {$y + 0.1}]
        via1_bare [expr {$dx - 0.79}] [expr {$y - 0.5}]
    }
    rect metal2 [expr {$vss_x + 0.3}] [expr {$y - 0.63}] [expr {$driver_n - 0.66}] [expr {$y - 0.37}]
    via2 [expr {$vss_x + 0.5}] [expr {$y - 0.5}]
    via2 [expr {$driver_p - 0.79}] [expr {$y - 0.5}]
    rect metal3 [expr {$vdd_x + 0.3}] [expr {$y - 0.7}] [expr {$driver_p - 0.59}] [expr {$y - 0.3}]

    # Join the other rows of the bit
    if {[llength $list] > 1} {
        set top_row [lindex $list end]
        set top_ftrim [expr {$row_y($top_row) + $row_half($top_row) + 0.25}]
        set top_fb [expr {$row_y($top_row) - $row_half($top_row) - 0.25}]
        rect metal3 [expr {$ftrim_x - 0.2}] [expr {$ftrim_mid - 0.2}] [expr {$ftrim_x + 0.2}] [expr {$top_ftrim + 0.2}]
        rect metal3 [expr {$fb_x - 0.2}] [expr {$fb_mid - 0.2}] [expr {$fb_x + 0.2}] [expr {$top_fb + 0.2}]
        foreach index $list {
            set ry $row_y($index)
            set rh $row_half($index)
            set fm [expr {$ry + $rh + 0.25}]
            set bm [expr {$ry - $rh - 0.25}]
            via2 $ftrim_x $fm
            via2 $fb_x $bm
            if {$index != $first} {
                rect metal2 [expr {$ftrim_x - 0.2}] [expr {$fm - 0.15}] [expr {-$spine}] [expr {$fm + 0.15}]
                rect metal2 [expr {$fb_x - 0.2}] [expr {$bm - 0.15}] [expr {-$spine}] [expr {$bm + 0.15}]
            }
        }
    }
}
puts "trimbank: drivers drawn"

# Label the ports
proc pin {name layer x1 y1 x2 y2 index} {
    rect $layer $x1 $y1 $x2 $y2
    global origin_x origin_y
    box [fmt [expr {$x1 + $origin_x}]]um [fmt [expr {$y1 + $origin_y}]]um [fmt [expr {$x2 + $origin_x}]]um [fmt [expr {$y2 + $origin_y}]]um
    label $name FreeSans 0.3 0 0 0 c $layer
    port make $index
}
pin TANKP metal4 -14.0 $pad_lo -6.0 $pad_hi 1
pin TANKN metal4 6.0 $pad_lo 14.0 $pad_hi 2
foreach bit {0 1 2 3 4 5 6 7 8 9} {
    set first [lindex $bit_rows($bit) 0]
    set mid [expr {$row_y($first) + $row_half($first) + 0.25}]
    pin FTRIM$bit metal2 [expr {-$edge}] [expr {$mid - 0.15}] [expr {-$edge + 2.0}] [expr {$mid + 0.15}] [expr {$bit + 3}]
}
set y $row_y(0)
pin VDD metal2 [expr {-$edge}] [expr {$y + 0.75}] [expr {-$edge + 2.0}] [expr {$y + 1.75}] 13
pin VDD metal2 [expr {$edge - 2.0}] [expr {$y + 0.75}] $edge [expr {$y + 1.75}] 13
pin VSS metal2 [expr {-$edge}] [expr {$y - 1.75}] [expr {-$edge + 2.0}] [expr {$y - 0.75}] 14
pin VSS metal2 [expr {$edge - 2.0}] [expr {$y - 1.75}] $edge [expr {$y - 0.75}] 14

# Report the outline and write the cell
select top cell
puts "trimbank: bbox [box values] (internal units of 5 nm)"
save trimbank
gds write trimbank.gds
puts "trimbank: written"
quit -noprompt
