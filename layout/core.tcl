# Core assembly layout

cellname rename (UNNAMED) oneqt_core
load oneqt_core
snap internal
box 0 0 0 0

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Paint a via2 array with both metals over a rectangle
proc via2 {x1 y1 x2 y2} {
    rect metal2 $x1 $y1 $x2 $y2
    rect metal3 $x1 $y1 $x2 $y2
    rect m3contact [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

# Paint a via3 array with both metals over a rectangle
proc via3 {x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    rect metal4 $x1 $y1 $x2 $y2
    rect via3 [expr {min($x1, $x2) + 0.1}] [expr {min($y1, $y2) + 0.1}] \
        [expr {max($x1, $x2) - 0.1}] [expr {max($y1, $y2) - 0.1}]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name FreeSans 0.5 0 0 0 c $layer
    port make $index
}

# Read a leaf from its GDS when its device cells have no .mag files
# Loading such a .mag would place empty device cells without any error.
proc read_leaf {cell} {
    set file [open $cell.mag]
    set missing {}
    while {[gets $file line] >= 0} {
        if {[regexp {^use (\S+)} $line -> child] && ![file exists $child.mag]} {
            lappend missing $child
        }
    }
    close $file
    if {[llength $missing] > 0} {
        puts "core: $cell.mag lacks [llength [lsort -unique $missing]] device cells, reading $cell.gds"
        gds read $cell.gds
    }
}

# Read the port labels of a leaf from its .mag file
# Coordinates in a .mag file are in lambda (10 nm) times the ratio of its magscale line.
proc read_pins {cell} {
    global pins
    set file [open $cell.mag]
    set scale 0.01
    set pins($cell) {}
    while {[gets $file line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [expr {0.01 * [lindex $words 1] / double([lindex $words 2])}]
            }
            flabel - rlabel {
                set layer [lindex $words 1]
                set words [lrange $words 2 end]
                if {[lindex $words 0] eq "s"} {set words [lrange $words 1 end]}
                lassign $words x1 y1 x2 y2
                lappend pins($cell) [list [lindex $words end] $layer \
                    [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                    [expr {$x2 * $scale}] [expr {$y2 * $scale}]]
            }
        }
    }
    close $file
}

# Measure a leaf by loading it and coming back to the core
proc leaf_box {cell} {
    global leaf
    read_pins $cell
    load $cell
    select top cell
    set leaf($cell) {}
    foreach value [box values] {lappend leaf($cell) [expr {$value / 200.0}]}
    load oneqt_core
    return $leaf($cell)
}

proc leaf_width {cell} {
    global leaf
    lassign $leaf($cell) x1 y1 x2 y2
    return [expr {$x2 - $x1}]
}

# Find a port of a leaf in its own coordinates, optionally the one nearest an edge
# A pin that stops short of its edge by less than 0.5 um is still taken,
# with a warning, because the lead drawn to it covers the difference.
proc leaf_pin {cell name {edge ""}} {
    global leaf pins
    lassign $leaf($cell) bx1 by1 bx2 by2
    set best {}
    set best_gap 0.5
    foreach item $pins($cell) {
        lassign $item text layer x1 y1 x2 y2
        if {$text ne $name} continue
        if {$edge eq ""} {return [list $layer $x1 $y1 $x2 $y2]}
        set gap [dict get [dict create left [expr {$x1 - $bx1}] right [expr {$bx2 - $x2}] \
            bottom [expr {$y1 - $by1}] top [expr {$by2 - $y2}]] $edge]
        if {$gap < $best_gap} {
            set best [list $layer $x1 $y1 $x2 $y2]
            set best_gap $gap
        }
    }
    if {$best eq ""} {error "core: $cell has no $name pin on its $edge edge"}
    if {$best_gap > 0.003} {
        puts "core: warning: $name of $cell stops [format %.3f $best_gap] um short of its $edge edge"
    }
    return $best
}

# Place a leaf with its bounding box at x, y
proc place {inst cell x y} {
    global leaf cell_of bbox origin
    lassign $leaf($cell) lx1 ly1 lx2 ly2
    set dx [expr {$x - $lx1}]
    set dy [expr {$y - $ly1}]
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $dx] [um $dy]
    identify $inst
    select clear
    set cell_of($inst) $cell
    set origin($inst) [list $dx $dy]
    set bbox($inst) [list $x $y [expr {$x + $lx2 - $lx1}] [expr {$y + $ly2 - $ly1}]]
    puts "core: $inst ($cell) at [format {%.3f %.3f} $x $y], [format {%.3f x %.3f} [expr {$lx2 - $lx1}] [expr {$ly2 - $ly1}]] um"
}

proc top_of {inst} {
    global bbox
    return [lindex $bbox($inst) 3]
}

# Find a port of a placed leaf in core coordinates
proc pin {inst name {edge ""}} {
    global cell_of origin
    lassign $origin($inst) dx dy
    lassign [leaf_pin $cell_of($inst) $name $edge] layer x1 y1 x2 y2
    return [list $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Run a side pin out horizontally to x
# A lead that crosses a rail runs in metal2, so a metal3 pin changes layer
# just outside the leaf.
proc lead {inst name edge x crossing} {
    lassign [pin $inst $name $edge] layer x1 y1 x2 y2
    set from [expr {$edge eq "left" ? $x1 : $x2}]
    if {$layer eq "metal2" || !$crossing} {
        rect $layer $from $y1 $x $y2
        return $layer
    }
    set out [expr {$edge eq "left" ? $from - 1.2 : $from + 1.2}]
    set middle [expr {($y1 + $y2) / 2.0}]
    set reach [expr {max(($y2 - $y1) / 2.0, 0.3)}]
    rect metal3 $from $y1 $out $y2
    via2 $from [expr {$middle - $reach}] $out [expr {$middle + $reach}]
    rect metal2 $out $y1 $x $y2
    return metal2
}

# Tie a supply pin to a rail of metal3
proc tie {inst name edge rail crossing} {
    lassign $rail rx1 rx2
    set far [expr {$edge eq "left" ? $rx1 : $rx2}]
    set layer [lead $inst $name $edge $far $crossing]
    if {$layer eq "metal2"} {
        lassign [pin $inst $name $edge] pin_layer x1 y1 x2 y2
        via2 $rx1 $y1 $rx2 $y2
    }
}

# Left edge of a leaf centred on the axis
proc centred {cell} {
    global axis
    return [expr {$axis - [leaf_width $cell] / 2.0}]
}

# Bring a top pin straight up to y
proc riser {inst name y} {
    lassign [pin $inst $name top] layer x1 y1 x2 y2
    rect $layer $x1 $y2 $x2 $y
    return [list $layer $x1 $x2]
}

# Find room for via4 on a pad clear of MIM contacts
# Magic does not stack via4 on a MIM contact, so where a leaf's pad covers
# one, the array takes the largest clear strip beside it.
proc via4_area {inst name area} {
    lassign $area x1 y1 x2 y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area mimcc
    set found [what -list]
    set b [select bbox]
    select clear
    if {[llength [lindex $found 0]] == 0} {return $area}
    lassign [lmap value $b {expr {$value / 200.0}}] mx1 my1 mx2 my2
    set best {}
    set best_size 0.0
    foreach piece [list [list $x1 $y1 [expr {$mx1 - 0.3}] $y2] [list [expr {$mx2 + 0.3}] $y1 $x2 $y2] \
            [list $x1 $y1 $x2 [expr {$my1 - 0.3}]] [list $x1 [expr {$my2 + 0.3}] $x2 $y2]] {
        lassign $piece a b c d
        if {$c - $a < 1.2 || $d - $b < 1.2} continue
        if {($c - $a) * ($d - $b) > $best_size} {
            set best $piece
            set best_size [expr {($c - $a) * ($d - $b)}]
        }
    }
    if {$best eq ""} {error "core: the $name pad of $inst has no room for via4 beside its MIM contacts"}
    puts "core: $name via4 on $inst kept clear of MIM contacts, [format %.2f $best_size] um2"
    return $best
}

# Read the leaves
foreach cell {bias osc envdet trimbank nandbuf divider} {
    if {![file exists $cell.mag]} {error "core: $cell.mag is missing"}
    read_leaf $cell
    leaf_box $cell
}

# Set the floorplan
set rail_w 3.0
set rail_gap 2.0
set clear 3.0
set tail_gap 2.0
set ib_gap 4.0
set cell_gap 3.0
set divider_gap 3.0
set bottom 4.5
set half 0.0
foreach cell {bias osc envdet trimbank} {
    set half [expr {max($half, [leaf_width $cell] / 2.0)}]
}

# Find the buffer's centre line from its tank pads, because its enable logic widens it on the left
lassign [leaf_pin nandbuf TANKP] layer x1 y1 x2 y2
lassign [leaf_pin nandbuf TANKN] layer x3 y3 x4 y4
set nand_centre [expr {($x1 + $x4) / 2.0 - [lindex $leaf(nandbuf) 0]}]
set nand_right [expr {[leaf_width nandbuf] - $nand_centre}]
set half [expr {max($half, $nand_centre, $nand_right + $divider_gap + [leaf_width divider])}]
set axis [expr {2 * $rail_w + $rail_gap + $clear + $half}]
set left_vss [list 0.0 $rail_w]
set left_vdd [list [expr {$rail_w + $rail_gap}] [expr {2 * $rail_w + $rail_gap}]]
set right_vdd [list [expr {$axis + $half + $clear}] [expr {$axis + $half + $clear + $rail_w}]]
set right_vss [list [expr {[lindex $right_vdd 1] + $rail_gap}] [expr {[lindex $right_vdd 1] + $rail_gap + $rail_w}]]
set ib_track [list [expr {[lindex $right_vss 1] + $rail_gap}] [expr {[lindex $right_vss 1] + $rail_gap + 1.0}]]
set core_right [lindex $ib_track 1]
set tq_track [list [expr {[lindex $left_vdd 1] + 1.2}] [expr {[lindex $left_vdd 1] + 1.8}]]
puts "core: axis at [format %.3f $axis] um"

# Stack the cells on the axis
place Xbias bias [centred bias] $bottom
place Xosc osc [centred osc] [expr {[top_of Xbias] + $tail_gap}]
place Xenvelope envdet [centred envdet] [expr {[top_of Xosc] + $ib_gap}]
place Xbank trimbank [centred trimbank] [expr {[top_of Xenvelope] + $cell_gap}]

# Line the divider's CKB up with the buffer's
set row [expr {[top_of Xbank] + $cell_gap}]
lassign [leaf_pin nandbuf CKB right] layer x1 y1 x2 y2
set nand_ckb [expr {($y1 + $y2) / 2.0 - [lindex $leaf(nandbuf) 1]}]
lassign [leaf_pin divider CKB left] layer x1 y1 x2 y2
set divider_ckb [expr {($y1 + $y2) / 2.0 - [lindex $leaf(divider) 1]}]
set nand_y [expr {$row + max(0.0, $divider_ckb - $nand_ckb)}]
place Xnand nandbuf [expr {$axis - $nand_centre}] $nand_y
place Xdivider divider [expr {[lindex $bbox(Xnand) 2] + $divider_gap}] [expr {$nand_y + $nand_ckb - $divider_ckb}]
set row_top [expr {max([top_of Xnand], [top_of Xdivider])}]
set bus_low [expr {$row_top + 1.5}]
set bus_high [expr {$bus_low + 1.0}]
set runb_low [expr {$bus_high + 1.0}]
set runb_high [expr {$runb_low + 1.0}]
set top [expr {$runb_high + 2.0}]

# Join the tails and VG straight across the gap
foreach name {TAILP TAILN VG} {
    lassign [pin Xbias $name top] layer bx1 by1 bx2 by2
    lassign [pin Xosc $name bottom] osc_layer ox1 oy1 ox2 oy2
    if {$layer ne $osc_layer} {error "core: $name is on $layer in bias and $osc_layer in osc"}
    set x1 [expr {max($bx1, $ox1)}]
    set x2 [expr {min($bx2, $ox2)}]
    if {$x2 - $x1 < 0.5} {error "core: the $name pins of bias and osc do not line up"}
    rect $layer $x1 $by1 $x2 $oy2
}

# Draw the supply rails
set rail_low [lindex $bbox(Xbias) 1]
foreach rail [list $left_vss $left_vdd $right_vdd $right_vss] {
    rect metal3 [lindex $rail 0] $rail_low [lindex $rail 1] $top
}

# Tie every cell to the rails
foreach inst {Xbias Xosc Xenvelope Xbank Xnand} {
    tie $inst VDD left $left_vdd 0
    tie $inst VSS left $left_vss 1
}
foreach inst {Xbias Xosc Xenvelope Xbank Xdivider} {
    tie $inst VDD right $right_vdd 0
    tie $inst VSS right $right_vss 1
}

# Bring the bias ports to the bottom edge
foreach name {IREF EN_BIAS SBB SUSTAIN TQ IB_CMP IB_TMR} index {1 2 3 4 6 21 22} {
    lassign [pin Xbias $name bottom] layer x1 y1 x2 y2
    rect $layer $x1 0 $x2 $y1
    port_label $name $layer $x1 0 $x2 1.0 $index
}

# Run IB_ED under bias, up the right side and in under envdet
set ib_low 1.5
set ib_high 2.5
lassign [pin Xbias IB_ED bottom] layer x1 y1 x2 y2
rect $layer $x1 $ib_low $x2 $y1
via2 $x1 $ib_low $x2 $ib_high
rect metal3 $x1 $ib_low $core_right $ib_high
set gap_low [expr {[top_of Xosc] + $ib_gap / 2.0 - 0.5}]
set gap_high [expr {$gap_low + 1.0}]
rect metal3 [lindex $ib_track 0] $ib_low [lindex $ib_track 1] $gap_high
lassign [pin Xenvelope IB_ED bottom] layer x1 y1 x2 y2
rect $layer $x1 $gap_low $x2 $y1
if {$layer eq "metal3"} {via2 $x1 $gap_low $x2 $gap_high}
rect metal2 $x1 $gap_low $core_right $gap_high
via2 [lindex $ib_track 0] $gap_low [lindex $ib_track 1] $gap_high

# Run TQ from under bias up the left side on metal4 and in to nandbuf
# It crosses every lead on the left, so it keeps to metal4 between the VDD rail and the bank.
lassign [pin Xbias TQ bottom] layer x1 y1 x2 y2
via2 $x1 $ib_low $x2 $ib_high
rect metal3 [lindex $tq_track 0] $ib_low $x2 $ib_high
lassign [pin Xnand TQ left] layer nx1 ny1 nx2 ny2
set tq_low [expr {($ny1 + $ny2) / 2.0 - 0.5}]
set tq_high [expr {$tq_low + 1.0}]
via3 [lindex $tq_track 0] $ib_low [lindex $tq_track 1] $ib_high
rect metal4 [lindex $tq_track 0] $ib_low [lindex $tq_track 1] $tq_high
via3 [lindex $tq_track 0] $tq_low [lindex $tq_track 1] $tq_high
via2 [lindex $tq_track 0] $tq_low [lindex $tq_track 1] $tq_high
rect metal2 [lindex $tq_track 0] $ny1 $nx1 $ny2

# Take the trim inputs out to the left edge
for {set bit 0} {$bit <= 9} {incr bit} {
    set layer [lead Xbank FTRIM$bit left 0.0 1]
    lassign [pin Xbank FTRIM$bit left] pin_layer x1 y1 x2 y2
    port_label FTRIM$bit $layer 0.0 $y1 1.0 $y2 [expr {$bit + 7}]
}

# Take VENV out to the right edge
set layer [lead Xenvelope VENV right $core_right 1]
lassign [pin Xenvelope VENV right] pin_layer x1 y1 x2 y2
port_label VENV $layer [expr {$core_right - 1.0}] $y1 $core_right $y2 20

# Join CKB across the gap
lassign [pin Xnand CKB right] layer nx1 ny1 nx2 ny2
lassign [pin Xdivider CKB left] divider_layer dx1 dy1 dx2 dy2
if {$layer ne $divider_layer} {error "core: CKB is on $layer in nandbuf and $divider_layer in divider"}
rect $layer $nx2 [expr {max($ny1, $dy1)}] $dx1 [expr {min($ny2, $dy2)}]

# Join ENC and RUNB over the row between the buffer and the divider, and take EN_DIV and RFOUT
# to the top edge
foreach net {ENC RUNB} low [list $bus_low $runb_low] high [list $bus_high $runb_high] {
    lassign [riser Xnand $net $high] nand_layer nx1 nx2
    lassign [riser Xdivider $net $high] divider_layer dx1 dx2
    rect metal2 $nx1 $low $dx2 $high
    foreach layer [list $nand_layer $divider_layer] x1 [list $nx1 $dx1] x2 [list $nx2 $dx2] {
        if {$layer eq "metal3"} {via2 $x1 $low $x2 $high}
    }
}
lassign [riser Xnand EN_DIV $top] layer x1 x2
port_label EN_DIV $layer $x1 [expr {$top - 1.0}] $x2 $top 5
lassign [riser Xdivider RFOUT $top] layer x1 x2
port_label RFOUT $layer $x1 [expr {$top - 1.0}] $x2 $top 19

# Run the tank straps from osc up to nandbuf
select top cell
expand
foreach name {TANKP TANKN} side {-1 1} index {17 18} {
    set x1 [expr {$axis + $side * 14.0}]
    set x2 [expr {$axis + $side * 6.0}]
    set strap [list [expr {min($x1, $x2)}] [expr {max($x1, $x2)}]]
    set low {}
    set high {}
    foreach inst {Xosc Xenvelope Xbank Xnand} {
        lassign [pin $inst $name] layer px1 py1 px2 py2
        if {$layer ne "metal4"} {error "core: $name of $inst is on $layer, not metal4"}
        set area [list [expr {max($px1, [lindex $strap 0]) + 0.35}] [expr {$py1 + 0.35}] \
            [expr {min($px2, [lindex $strap 1]) - 0.35}] [expr {$py2 - 0.35}]]
        rect via4 {*}[via4_area $inst $name $area]
        lappend low $py1
        lappend high $py2
    }
    set low [tcl::mathfunc::min {*}$low]
    set high [tcl::mathfunc::max {*}$high]
    rect metal5 [lindex $strap 0] $low [lindex $strap 1] $high
    port_label $name metal5 [lindex $strap 0] $low [lindex $strap 1] [expr {$low + 4.0}] $index
}

# Label the supplies on the rails
port_label VDD metal3 [lindex $left_vdd 0] [expr {$top - 2.0}] [lindex $left_vdd 1] $top 23
port_label VSS metal3 0.0 $rail_low $rail_w [expr {$rail_low + 2.0}] 24

# Save and write
select top cell
puts "core: oneqt_core [format {%.3f x %.3f} [expr {[lindex [box values] 2] / 200.0}] [expr {[lindex [box values] 3] / 200.0}]] um"
save oneqt_core
gds write oneqt_core.gds
quit -noprompt
