# NAND clock buffer layout

cellname rename (UNNAMED) nandbuf
load nandbuf
units microns
box 0 0 0 0

source [file join [file dirname [info script]] leaf.tcl]

# The enable logic sits left of the mirrored part, so the centre line is not the middle of the cell
set width 57.5
set c 36.5
set yp 4.8
set yn 13.2
set vdd_y 1.0
set vss_y 16.3
set ymim 23.2

# Assign the channel tracks, shared by nets left and right of the centre
set track [dict create RUN 7.7 INP 8.45 VBIAS 8.45 INN 8.45 NOUT 9.2 DOUT 9.2 \
    A 9.95 DLOAD 9.95 CKB 10.7 TQB 8.45 EN_DIV 9.2 ECB 9.95 TQ 10.7 RUNB 9.2 ENC 10.7]

# List the transistors: name, type, width, offset from the centre line, left net, gate, right net
# The TANKN side repeats the TANKP side in mirror image, with the dummy load
# in place of the first inverter.
set devices {
    XMTP   p 0.84 -33.2  TQB    TQ      VDD
    XMGP2  p 0.84 -30.8  VDD    TQB     ECB
    XMGP1  p 0.84 -28.4  ECB    EN_DIV  VDD
    XMCP   p 0.84 -20.6  VDD    ECB     ENC
    XMBP   p 2    -17.2  VDD    A       CKB
    XMAP   p 1    -13.6  A      NOUT    VDD
    XMP2   p 2    -11.2  VDD    RUN     NOUT
    XMP1   p 2    -8.8   NOUT   INP     VDD
    XMRP1  p 2    -1.2   VBIAS  VBIAS   VDD
    XMRP2  p 2    1.2    VDD    RUN     VBIAS
    XMDP1  p 2    8.8    VDD    INN     DOUT
    XMDP2  p 2    11.2   DOUT   RUN     VDD
    XMDLP  p 1    13.6   VDD    DOUT    DLOAD
    XMTN   n 0.42 -33.8  TQB    TQ      VSS
    XMGN2  n 0.84 -31.4  VSS    TQB     GX
    XMGN1  n 0.84 -29.0  GX     EN_DIV  ECB
    XMEN   n 2    -26.0  VSS    RUNB    RUN
    XMCN   n 0.42 -21.2  VSS    ECB     ENC
    XMBN   n 1    -17.8  VSS    A       CKB
    XMAN   n 1    -14.2  A      NOUT    VSS
    XMN2   n 2    -11.8  VSS    RUN     NX
    XMN1   n 2    -9.4   NX     INP     NOUT
    XMRN1  n 2    -0.6   VBIAS  VBIAS   RX
    XMRN2  n 2    1.8    RX     RUN     VSS
    XMDN1  n 2    9.4    DOUT   INN     DX
    XMDN2  n 2    11.8   DX     RUN     VSS
    XMDLN  n 1    14.2   VSS    DOUT    DLOAD
}

# Draw the rails
rect metal2 0 [expr {$vdd_y - 1.0}] $width [expr {$vdd_y + 1.0}]
rect metal2 0 [expr {$vss_y - 1.0}] $width [expr {$vss_y + 1.0}]

# Place and wire every transistor
foreach {name type w x left_net gate right_net} $devices {
    set cx [expr {$c + $x}]
    set half [expr {$w / 2.0}]
    if {$type eq "p"} {
        set cy $yp
        magic::gencell sky130::sky130_fd_pr__pfet_01v8 $name w $w l 0.15 nf 1
        set gate_y [expr {$cy + $half + 0.32}]
        set spare [list [expr {$cy - $half - 0.505}] [expr {$cy - $half - 0.205}]]
        set ring_y [expr {$cy - $half - 0.83}]
        set rail_y $vdd_y
        set supply VDD
    } else {
        set cy $yn
        magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 0.15 nf 1
        set gate_y [expr {$cy - $half - 0.275}]
        set spare [list [expr {$cy + $half + 0.16}] [expr {$cy + $half + 0.46}]]
        set ring_y [expr {$cy + $half + 0.785}]
        set rail_y $vss_y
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

# Place the enable driver's PMOS, two fingers with RUN between them
# Its gate contacts alternate ends, so the lower one is brought up to RUNB on metal2.
set driver_x [expr {$c - 24.2}]
magic::gencell sky130::sky130_fd_pr__pfet_01v8 XMEP w 2 l 0.15 nf 2
put XMEP $driver_x $yp
via mcon $driver_x [expr {$yp - 1.83}]
vwire $driver_x [expr {$yp - 1.83}] $vdd_y
via via1 $driver_x $vdd_y
foreach dx {-0.48 0.48} col {-1.8 1.2} {
    set x [expr {$driver_x + $col}]
    rect metal1 [expr {min($driver_x + $dx, $x)}] [expr {$yp - 0.115}] [expr {max($driver_x + $dx, $x)}] [expr {$yp + 0.115}]
    vwire $x $yp $vdd_y
    via via1 $x $vdd_y
}
via via1 $driver_x $yp
vwire $driver_x $yp [dict get $track RUN] metal2 0.13
set x_top [expr {$driver_x + 0.24}]
vwire $x_top [expr {$yp + 1.32}] [dict get $track RUNB]
via via1 $x_top [dict get $track RUNB]
set x_link [expr {$driver_x - 1.2}]
rect metal1 [expr {$x_link - 0.19}] [expr {$yp - 1.435}] [expr {$driver_x - 0.095}] [expr {$yp - 1.205}]
via via1 $x_link [expr {$yp - 1.6}]
vwire $x_link [expr {$yp - 1.6}] [dict get $track RUNB] metal2 0.13

# Merge the pfet wells of each group
foreach {x1 x2} {-34.5 -7.7 -2.3 2.3 7.7 14.7} {
    rect nwell [expr {$c + $x1}] [expr {$yp - 2.2}] [expr {$c + $x2}] [expr {$yp + 2.2}]
}

# Run the tracks
foreach {net x1 x2} {TQ -36.25 -33.2 TQB -35.0 -30.8 EN_DIV -29.6 -28.4 ECB -29.6 -20.6
        RUNB -26.0 -23.96 ENC -20.0 -19.4 RUN -24.8 11.8 INP -9.4 -8.8 VBIAS -5.7 5.7 INN 8.8 9.4
        NOUT -14.2 -8.2 DOUT 8.2 14.2 A -17.8 -14.8 DLOAD 14.8 15.4} {
    set ty [dict get $track $net]
    rect metal2 [expr {$c + $x1 - 0.25}] [expr {$ty - 0.15}] [expr {$c + $x2 + 0.25}] [expr {$ty + 0.15}]
}
set ty [dict get $track CKB]
rect metal2 [expr {$c - 16.8}] [expr {$ty - 0.15}] $width [expr {$ty + 0.15}]

# Place the bias resistors beside the replica
foreach name {XRBP XRBN} side {-1 1} {
    set rx [expr {$c + 5.7 * $side}]
    magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 $name l 21
    put $name $rx 13.555

    # Tie the guard ring to VSS
    set tie_x [expr {$rx + 0.74 * $side}]
    via mcon $tie_x $vss_y
    via via1 $tie_x $vss_y

    # Take the lower end to the VBIAS track
    via via1 $rx 2.7
    via via2 $rx 2.7
    vwire $rx 2.7 [dict get $track VBIAS] metal3 0.2
    via via2 $rx [dict get $track VBIAS]

    # Lift the upper end into the coupling MIM's bottom plate
    via via1 $rx 25.0
    via via2 $rx 25.0
}

# Place the coupling MIMs in mirror image under the tank pads
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCCP w 4 l 4
put XCCP [expr {$c - 9.0 + 1.23}] $ymim
# Start each copy away from XCCP, because Magic refuses to place a cell
# exactly on top of its twin.
box [expr {$c + 9.0}]um ${ymim}um [expr {$c + 9.0}]um ${ymim}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCCN w 4 l 4
select cell XCCN
sideways
put XCCN [expr {$c + 9.0 - 1.23}] $ymim

# Drop each bottom plate to its input track
foreach net {INP INN} side {-1 1} {
    set x [expr {$c + 9.1 * $side}]
    vwire $x [dict get $track $net] [expr {$ymim - 1.7}] metal3 0.2
    via via2 $x [dict get $track $net]
}

# Rotate the bias MIM so that its plate contacts face up, clear of both
# coupling plates.
box ${c}um ${ymim}um ${c}um ${ymim}um
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCB w 5 l 5
select cell XCB
rotate 270
put XCB $c 23.43

# Tie the bias MIM's bottom plate to VSS
via via2 [expr {$c + 1.3}] $vss_y
vwire [expr {$c + 1.3}] $vss_y 20.5 metal3 0.3

# Bring VBIAS from the top plate down to its track
rect metal4 [expr {$c - 1.75}] 18.05 [expr {$c - 1.25}] 20.6
via via3 [expr {$c - 1.5}] 18.3
vwire [expr {$c - 1.5}] [dict get $track VBIAS] 18.3 metal3 0.2
via via2 [expr {$c - 1.5}] [dict get $track VBIAS]

# Take ENC, RUNB and EN_DIV up to the top edge
set top 26.91
set en_x [expr {$c - 19.7}]
via via2 $en_x [dict get $track ENC]
vwire $en_x [dict get $track ENC] $top metal3 0.2
set runb_x [expr {$c - 24.6}]
via via2 $runb_x [dict get $track RUNB]
vwire $runb_x [dict get $track RUNB] $top metal3 0.2
set div_x [expr {$c - 29.6}]
via via2 $div_x [dict get $track EN_DIV]
vwire $div_x [dict get $track EN_DIV] $top metal3 0.2

# Draw the tank pads over the coupling MIMs
pin TANKP metal4 [expr {$c - 14.0}] 21.0 [expr {$c - 6.0}] 25.4
pin TANKN metal4 [expr {$c + 6.0}] 21.0 [expr {$c + 14.0}] 25.4

# Label the other ports
pin ENC metal3 [expr {$en_x - 0.5}] [expr {$top - 1.0}] [expr {$en_x + 0.5}] $top
pin RUNB metal3 [expr {$runb_x - 0.5}] [expr {$top - 1.0}] [expr {$runb_x + 0.5}] $top
pin EN_DIV metal3 [expr {$div_x - 0.5}] [expr {$top - 1.0}] [expr {$div_x + 0.5}] $top
pin TQ metal2 0 [expr {[dict get $track TQ] - 0.5}] 1.0 [expr {[dict get $track TQ] + 0.5}]
pin CKB metal2 [expr {$width - 1.0}] [expr {[dict get $track CKB] - 0.5}] $width [expr {[dict get $track CKB] + 0.5}]
pin VDD metal2 0 [expr {$vdd_y - 1.0}] 2 [expr {$vdd_y + 1.0}]
pin VDD metal2 [expr {$width - 2}] [expr {$vdd_y - 1.0}] $width [expr {$vdd_y + 1.0}]
pin VSS metal2 0 [expr {$vss_y - 1.0}] 2 [expr {$vss_y + 1.0}]
pin VSS metal2 [expr {$width - 2}] [expr {$vss_y - 1.0}] $width [expr {$vss_y + 1.0}]

save nandbuf
# Save the device cells too, so that the .mag reads back on its own
writeall force
gds write nandbuf.gds
quit -noprompt
