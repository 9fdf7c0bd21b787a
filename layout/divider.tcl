# Divider layout

cellname rename (UNNAMED) divider
load divider
units microns
box 0 0 0 0

source [file join [file dirname [info script]] leaf.tcl]

set width 33.0
set left 3.0
set yk 1.9
set yn 8.2
set yp 18.7
set top [expr {$yp + 4.5}]

# Assign the channel tracks
set track [dict create]
set t [expr {$yp - 2.7}]
foreach net {EN_DIV ENB Q X Y QB} {
    dict set track $net $t
    set t [expr {$t - 0.75}]
}
dict set track RFOUT [expr {$t - 0.1}]
# Put CKB lowest, at the height of the NAND buffer's CKB pin.
dict set track CKB 10.7

# List the transistors: name, type, finger width, centre, left net, gate, right net
# The output stages are drawn as two single-finger devices each, which
# extract exactly as the schematic's two fingers do.
set devices {
    XMP2   p 1     1.2   X      CKB     X1
    XMP1   p 1     3.6   X1     Q       VDD
    XMP3   p 1     6.0   VDD    CKB     Y
    XMRY   p 0.42  8.4   Y      EN_DIV  VDD
    XMP4   p 2     10.8  VDD    Y       Q
    XMAP   p 1     14.4  QB     Q       VDD
    XMBPA  p 2     16.8  VDD    QB      RFOUT
    XMBPB  p 2     19.2  RFOUT  QB      VDD
    XMEP   p 0.84  21.6  VDD    EN_DIV  ENB
    XMN4   n 1     1.8   Q      CKB     Q1
    XMN5   n 1     4.2   Q1     Y       VSS
    XMN3   n 1.5   6.6   VSS    CKB     Y1
    XMN2   n 1.5   9.0   Y1     X       Y
    XMK1   n 0.42  11.4  Y      Q       YK
    XMEI   n 0.42  15.0  ENB    EN_DIV  VSS
    XMN1   n 0.5   17.4  VSS    Q       X
    XMRX   n 0.42  19.8  X      ENB     VSS
    XMBNA  n 0.9   22.2  VSS    QB      RFOUT
    XMBNB  n 0.9   24.6  RFOUT  QB      VSS
    XMAN   n 0.75  27.0  VSS    Q       QB
}

# Draw the rails
rect metal2 0 [expr {$yp + 2.5}] $width $top
rect metal2 0 [expr {$yn - 3.9}] $width [expr {$yn - 1.9}]

# Place and wire every transistor
foreach {name type w x left_net gate right_net} $devices {
    set cx [expr {$left + $x}]
    set half [expr {$w / 2.0}]
    if {$type eq "p"} {
        set cy $yp
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1
        set gate_y [expr {$cy - $half - 0.32}]
        set spare [list [expr {$cy + $half + 0.205}] [expr {$cy + $half + 0.505}]]
        set ring_y [expr {$cy + $half + 0.83}]
        set rail_y [expr {$yp + 3.5}]
        set supply VDD
    } else {
        set cy $yn
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1
        set gate_y [expr {$cy + $half + 0.275}]
        set spare [list [expr {$cy - $half - 0.46}] [expr {$cy - $half - 0.16}]]
        set ring_y [expr {$cy - $half - 0.785}]
        set rail_y [expr {$yn - 2.9}]
        set supply VSS
    }
    put $name $cx $cy

    # Grow the unused gate pad to the minimum metal1 area
    rect metal1 [expr {$cx - 0.145}] [lindex $spare 0] [expr {$cx + 0.145}] [lindex $spare 1]

    # Tie the guard ring to its rail
    via mcon $cx $ring_y
    vwire $cx $ring_y $rail_y
    via via1 $cx $rail_y

    # Take the gate to its track
    set ty [dict get $track $gate]
    vwire $cx $gate_y $ty
    via via1 $cx $ty

    # Jog each diffusion out to its column
    foreach net [list $left_net $right_net] side {-1 1} {
        set col [expr {$cx + 1.2 * $side}]
        rect metal1 [expr {min($cx + 0.22 * $side, $col)}] [expr {$cy - 0.115}] \
            [expr {max($cx + 0.22 * $side, $col)}] [expr {$cy + 0.115}]
        if {$net eq $supply} {
            vwire $col $cy $rail_y
            via via1 $col $rail_y
        } elseif {[dict exists $track $net]} {
            set ty [dict get $track $net]
            vwire $col $cy $ty
            via via1 $col $ty
        }
    }
}

# Merge the pfet wells
rect nwell [expr {$left - 0.2}] [expr {$yp - 2.35}] [expr {$left + 23.0}] [expr {$yp + 2.35}]

# Run the tracks
foreach {net x1 x2} {EN_DIV 8.4 21.6 ENB 13.8 22.8 Q 0.6 27.0 X 0.0 18.6
        Y 4.2 10.8 QB 13.2 28.2} {
    set ty [dict get $track $net]
    rect metal2 [expr {$left + $x1 - 0.2}] [expr {$ty - 0.15}] [expr {$left + $x2 + 0.2}] [expr {$ty + 0.15}]
}
set ty [dict get $track CKB]
rect metal2 0 [expr {$ty - 0.15}] [expr {$left + 6.8}] [expr {$ty + 0.15}]
set ty [dict get $track RFOUT]
rect metal2 [expr {$left + 17.8}] [expr {$ty - 0.3}] [expr {$left + 23.6}] [expr {$ty + 0.3}]

# Place the keeper's long device below the VSS rail
set kx [expr {$left + 10.5}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMK2 w 0.42 l 16 nf 1
put XMK2 $kx $yk
via mcon $kx [expr {$yk + 0.995}]
vwire $kx [expr {$yk + 0.995}] [expr {$yn - 2.9}]
via via1 $kx [expr {$yn - 2.9}]

# Link the keeper to YK and Y1
set link [expr {$yn - 4.5}]
foreach side {-1 1} col [list [expr {$left + 7.8}] [expr {$left + 12.6}]] {
    set end [expr {$kx + 9.2 * $side}]
    rect metal1 [expr {min($kx + 8.145 * $side, $end)}] [expr {$yk - 0.115}] \
        [expr {max($kx + 8.145 * $side, $end)}] [expr {$yk + 0.115}]
    vwire $end $yk $link
    via via1 $end $link
    vwire $col $yn $link
    via via1 $col $link
    rect metal2 [expr {min($col, $end)}] [expr {$link - 0.15}] [expr {max($col, $end)}] [expr {$link + 0.15}]
}

# Hold the keeper gate at VDD through a strap from the top rail
set strap [expr {$kx + 1.0}]
vwire $kx 0.25 [expr {$yk - 0.485}]
via via1 $kx 0.25
rect metal2 [expr {$kx - 0.3}] 0 [expr {$strap + 0.3}] 0.5
via via2 $strap 0.25
via via2 $strap [expr {$yp + 3.5}]
rect metal3 [expr {$strap - 0.2}] 0.25 [expr {$strap + 0.2}] [expr {$yp + 3.5}]

# Take EN_DIV and RFOUT up to the top edge
set en_x [expr {$left + 15.3}]
via via2 $en_x [dict get $track EN_DIV]
rect metal3 [expr {$en_x - 0.2}] [dict get $track EN_DIV] [expr {$en_x + 0.2}] $top
set out_x [expr {$left + 20.7}]
via via2 $out_x [dict get $track RFOUT]
rect metal3 [expr {$out_x - 0.3}] [dict get $track RFOUT] [expr {$out_x + 0.3}] $top

# Label the ports
pin CKB metal2 0 [expr {[dict get $track CKB] - 0.5}] 1.0 [expr {[dict get $track CKB] + 0.5}]
pin EN_DIV metal3 [expr {$en_x - 0.5}] [expr {$top - 1.0}] [expr {$en_x + 0.5}] $top
pin RFOUT metal3 [expr {$out_x - 0.5}] [expr {$top - 1.0}] [expr {$out_x + 0.5}] $top
pin VDD metal2 0 [expr {$yp + 2.5}] 2 $top
pin VDD metal2 [expr {$width - 2}] [expr {$yp + 2.5}] $width $top
pin VSS metal2 0 [expr {$yn - 3.9}] 2 [expr {$yn - 1.9}]
pin VSS metal2 [expr {$width - 2}] [expr {$yn - 3.9}] $width [expr {$yn - 1.9}]

save divider
# Save the device cells too, so that the .mag reads back on its own
writeall force
gds write divider.gds
quit -noprompt
