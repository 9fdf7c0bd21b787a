# Divider layout

cellname rename (UNNAMED) divider
load divider
units microns
box 0 0 0 0

source [file join [file dirname [info script]] leaf.tcl]

set width 40.5
set left 3.0
set yk 1.9
set yn 8.2
set yp 18.7
set rail_top [expr {$yp + 4.5}]

# Assign the channel tracks
set track [dict create]
set t [expr {$yp - 2.7}]
foreach net {RUNI L Q X Y QB} {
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
    XMRY   p 0.42  8.4   Y      RUNI    VDD
    XMP4   p 2     10.8  VDD    Y       Q
    XMAP   p 1     14.4  QB     Q       VDD
    XMBPA  p 2     16.8  VDD    QB      RFOUT
    XMBPB  p 2     19.2  RFOUT  QB      VDD
    XMN4   n 1     1.8   Q      CKB     Q1
    XMN5   n 1     4.2   Q1     Y       VSS
    XMN3   n 1.5   6.6   VSS    CKB     Y1
    XMN2   n 1.5   9.0   Y1     X       Y
    XMK1   n 0.42  11.4  Y      Q       YK
    XMN1   n 0.5   17.4  VSS    Q       X
    XMRX   n 0.42  19.8  X      L       VSS
    XMBNA  n 0.9   22.2  VSS    QB      RFOUT
    XMBNB  n 0.9   24.6  RFOUT  QB      VSS
    XMAN   n 0.75  27.0  VSS    Q       QB
}

# Draw the rails
rect metal2 0 [expr {$yp + 2.5}] $width $rail_top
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
foreach {net x1 x2} {RUNI 8.4 29.0 L 15.3 19.8 Q 0.6 27.0 X 0.0 18.6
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

# Stop logic, a second tier above the VDD rail
# It mirrors the tier below: PMOS on the shared rail, then the tracks, then the NMOS and a VSS
# rail of its own. The NMOS sit 0.6 um right of the PMOS, as below, so that no two verticals meet.
set yp2 26.0
set yn2 34.85
set vss2 37.95
set ut {28.9 29.65 30.4 31.15 31.9 32.65}
set utrack [dict create STOP 0 RUNB 0 ENC 1 STOPD 1 RUNI 1 DLYB 2 RFOUT 2 RNX 2 \
    L 3 LB 4 LX 5 DONE 5]
proc uy {net} {
    global ut utrack
    return [lindex $ut [dict get $utrack $net]]
}

# name, type, width, centre, left net, gate, right net
set stop_devices {
    XMEP   p 0.84  1.2   STOP   ENC    VDD
    XMTP   p 0.84  3.6   VDD    STOP   DLYB
    XMSP   p 0.84  7.2   STOPD  DLYB   VDD
    XMLP1  p 0.84  9.6   VDD    STOP   LB
    XMLP4  p 0.42  12.0  LB     STOPD  LP2
    XMLP3  p 0.42  14.4  LP2    L      LP1
    XMLP2  p 0.42  16.8  LP1    RFOUT  VDD
    XMIP   p 0.84  19.2  VDD    LB     L
    XMDP2  p 0.84  22.8  DONE   RFOUT  DP
    XMDP1  p 0.84  25.2  DP     LB     VDD
    XMRP2  p 0.84  27.6  VDD    DONE   RPX
    XMRP3  p 0.84  30.0  RPX    STOPD  RUNI
    XMRP1  p 0.84  32.4  RUNI   STOP   VDD
    XMBRP  p 1.68  34.8  VDD    RUNI   RUNB
    XMEI   n 0.42  1.8   STOP   ENC    VSS
    XMSN   n 0.42  4.2   VSS    DLYB   STOPD
    XMIN   n 0.42  7.8   L      LB     VSS
    XMLN2  n 0.84  10.2  VSS    RFOUT  LX
    XMLN1  n 0.84  12.6  LX     STOP   LB
    XMLN3  n 0.42  16.2  LX     L      VSS
    XMLN4  n 0.42  18.6  VSS    STOPD  LX
    XMDN1  n 0.42  22.2  DONE   LB     VSS
    XMDN2  n 0.42  24.6  VSS    RFOUT  DONE
    XMRN3  n 0.42  28.2  RNX    STOPD  VSS
    XMRN2  n 0.84  30.6  VSS    DONE   RNX
    XMRN1  n 0.84  33.0  RNX    STOP   RUNI
    XMBRN  n 0.84  36.6  VSS    RUNI   RUNB
}

rect metal2 0 [expr {$vss2 - 1.0}] $width [expr {$vss2 + 1.0}]

foreach {name type w x left_net gate right_net} $stop_devices {
    set cx $x
    set half [expr {$w / 2.0}]
    if {$type eq "p"} {
        set cy $yp2
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1
        set gate_y [expr {$cy + $half + 0.32}]
        set spare [list [expr {$cy - $half - 0.505}] [expr {$cy - $half - 0.205}]]
        set ring_y [expr {$cy - $half - 0.83}]
        set rail_y [expr {$yp + 3.5}]
        set supply VDD
    } else {
        set cy $yn2
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1
        set gate_y [expr {$cy - $half - 0.275}]
        set spare [list [expr {$cy + $half + 0.16}] [expr {$cy + $half + 0.46}]]
        set ring_y [expr {$cy + $half + 0.785}]
        set rail_y $vss2
        set supply VSS
    }
    put $name $cx $cy
    rect metal1 [expr {$cx - 0.145}] [lindex $spare 0] [expr {$cx + 0.145}] [lindex $spare 1]
    via mcon $cx $ring_y
    vwire $cx $ring_y $rail_y
    via via1 $cx $rail_y
    set ty [uy $gate]
    vwire $cx $gate_y $ty
    via via1 $cx $ty
    foreach net [list $left_net $right_net] side {-1 1} {
        set col [expr {$cx + 1.2 * $side}]
        rect metal1 [expr {min($cx + 0.22 * $side, $col)}] [expr {$cy - 0.115}] \
            [expr {max($cx + 0.22 * $side, $col)}] [expr {$cy + 0.115}]
        if {$net eq $supply} {
            vwire $col $cy $rail_y
            via via1 $col $rail_y
        } elseif {[dict exists $utrack $net]} {
            set ty [uy $net]
            vwire $col $cy $ty
            via via1 $col $ty
        }
    }
}
rect nwell -0.2 [expr {$yp2 - 2.2}] 37.2 [expr {$yp2 + 2.2}]

# Run the upper tracks
foreach {net x1 x2} {STOP 0.0 33.0 RUNB 36.0 37.8 ENC 1.2 1.8 STOPD 5.4 30.0 RUNI 31.2 36.6
        DLYB 4.2 7.2 RFOUT 10.2 24.6 RNX 27.0 31.8 L 6.6 20.4 LB 7.8 25.2 LX 11.4 19.8 DONE 21.0 30.6} {
    set ty [uy $net]
    rect metal2 [expr {$x1 - 0.25}] [expr {$ty - 0.15}] [expr {$x2 + 0.25}] [expr {$ty + 0.15}]
}

# Timeout sink above the upper VSS rail, L = 8 um, with its drain on DLYB's riser
set tx 10.125
set ty_dev [expr {$vss2 + 1.0 + 2.4}]
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMTN w 0.42 l 8 nf 1
put XMTN $tx $ty_dev
set ring_x [expr {$tx + 1.8}]
via mcon $ring_x [expr {$ty_dev - 0.995}]
vwire $ring_x [expr {$ty_dev - 0.995}] $vss2
via via1 $ring_x $vss2
set dlyb_x [expr {$tx - 5.125}]
set sink_x [expr {$tx + 5.125}]
rect metal1 $dlyb_x [expr {$ty_dev - 0.115}] [expr {$tx - 4.145}] [expr {$ty_dev + 0.115}]
rect metal1 [expr {$tx + 4.145}] [expr {$ty_dev - 0.115}] $sink_x [expr {$ty_dev + 0.115}]
vwire $sink_x $ty_dev $vss2
via via1 $sink_x $vss2
# DLYB rises on metal3 from its track to the sink's drain
via via2 $dlyb_x [uy DLYB]
via via1 $dlyb_x $ty_dev
via via2 $dlyb_x $ty_dev
vwire $dlyb_x [uy DLYB] $ty_dev metal3 0.2
# STOP rises on metal3 from its track to the sink's gate
set gate_x [expr {$tx + 1.0}]
via via2 $gate_x [uy STOP]
via via1 $gate_x [expr {$ty_dev - 0.485}]
via via2 $gate_x [expr {$ty_dev - 0.485}]
vwire $gate_x [uy STOP] [expr {$ty_dev - 0.485}] metal3 0.2
set top [expr {$ty_dev + 1.4}]

# Timeout MIM over the NMOS, between the RFOUT and RUNB risers and above RUNI's, with its
# bottom plate taken up to the upper VSS rail
set mx 30.0
set my 34.4
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCT w 6 l 6
put XCT $mx $my
rect metal3 [expr {$mx - 3.5}] [expr {$my + 2.8}] [expr {$mx + 3.5}] [expr {$vss2 + 0.25}]
foreach dx {-2.5 0.0 2.5} {via via2 [expr {$mx + $dx}] $vss2}
# Its top plate reaches DLYB's riser on metal4
set plate_y [expr {$my + 0.8}]
rect metal4 [expr {$dlyb_x - 0.3}] [expr {$plate_y - 0.3}] [expr {$mx - 2.5}] [expr {$plate_y + 0.3}]
via via3 $dlyb_x $plate_y

# Tie the upper VSS rail to the lower one at the right edge
set strap_x [expr {$width - 0.6}]
via via2 $strap_x $vss2
via via2 $strap_x [expr {$yn - 2.9}]
rect metal3 [expr {$strap_x - 0.3}] [expr {$yn - 2.9}] [expr {$strap_x + 0.3}] $vss2

# Join the two tiers: RUNI to XMRY's gate, L to XMRX's gate, RFOUT into the stop logic
set runi_x [expr {$left + 29.0}]
via via2 $runi_x [dict get $track RUNI]
via via2 $runi_x [uy RUNI]
rect metal3 [expr {$runi_x - 0.2}] [dict get $track RUNI] [expr {$runi_x + 0.2}] [uy RUNI]
set l_x [expr {$left + 15.3}]
via via2 $l_x [dict get $track L]
via via2 $l_x [uy L]
rect metal3 [expr {$l_x - 0.2}] [dict get $track L] [expr {$l_x + 0.2}] [uy L]
set out_x [expr {$left + 20.7}]
via via2 $out_x [dict get $track RFOUT]
via via2 $out_x [uy RFOUT]
rect metal3 [expr {$out_x - 0.3}] [dict get $track RFOUT] [expr {$out_x + 0.3}] $top

# Take ENC and RUNB up to the top edge
set enc_x 1.5
via via2 $enc_x [uy ENC]
rect metal3 [expr {$enc_x - 0.2}] [uy ENC] [expr {$enc_x + 0.2}] $top
set runb_x 36.9
via via2 $runb_x [uy RUNB]
rect metal3 [expr {$runb_x - 0.2}] [uy RUNB] [expr {$runb_x + 0.2}] $top

# Label the ports
pin CKB metal2 0 [expr {[dict get $track CKB] - 0.5}] 1.0 [expr {[dict get $track CKB] + 0.5}]
pin ENC metal3 [expr {$enc_x - 0.5}] [expr {$top - 1.0}] [expr {$enc_x + 0.5}] $top
pin RUNB metal3 [expr {$runb_x - 0.5}] [expr {$top - 1.0}] [expr {$runb_x + 0.5}] $top
pin RFOUT metal3 [expr {$out_x - 0.5}] [expr {$top - 1.0}] [expr {$out_x + 0.5}] $top
pin VDD metal2 0 [expr {$yp + 2.5}] 2 $rail_top
pin VDD metal2 [expr {$width - 2}] [expr {$yp + 2.5}] $width $rail_top
pin VSS metal2 0 [expr {$yn - 3.9}] 2 [expr {$yn - 1.9}]
pin VSS metal2 [expr {$width - 2}] [expr {$yn - 3.9}] $width [expr {$yn - 1.9}]

save divider
# Save the device cells too, so that the .mag reads back on its own
writeall force
gds write divider.gds
quit -noprompt
