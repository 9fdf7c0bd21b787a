# Envelope detector layout

cellname rename (UNNAMED) envdet
load envdet
units microns
box 0 0 0 0

source [file join [file dirname [info script]] leaf.tcl]

set width 32.0
set centre 16.0
set yd 5.2

# Place the followers, the link and the filter
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMP w 2 l 0.5 nf 2
put XMP 8 $yd
magic::gencell sky130::sky130_fd_pr__nfet_01v8 XMN w 2 l 0.5 nf 2
put XMN 24 $yd
magic::gencell sky130::sky130_fd_pr__res_high_po_0p35 XRT l 2
put XRT $centre $yd
# Turn the filter MIM so that its bottom plate contact faces up, which
# keeps it out from under the TANKN strap.
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 XCF w 15 l 15
select cell XCF
rotate 270
put XCF $centre 19.43

# Draw the supply rails
rect metal2 0 1.0 $width 1.6
rect metal2 0 [expr {$yd - 0.63}] $width [expr {$yd - 0.37}]

# Wire each follower
foreach x {8 24} {
    # Join the gates and lift them to the tank pad
    rect metal1 [expr {$x - 0.625}] [expr {$yd + 1.16}] [expr {$x + 0.625}] [expr {$yd + 1.39}]
    foreach cut {via1 via2 via3} { via $cut $x [expr {$yd + 1.5}] }

    # Tie the guard ring to the VSS rail
    via mcon $x [expr {$yd - 1.785}]
    rect metal1 [expr {$x - 0.2}] 1.1 [expr {$x + 0.2}] [expr {$yd - 1.785}]
    via via1 $x 1.3

    # Take the drain to VDD and the sources to VENV
    via via1 $x [expr {$yd - 0.5}]
    foreach dx {-0.79 0.79} { via via1 [expr {$x + $dx}] [expr {$yd + 0.5}] }
}

# Draw the tank pads over the followers
pin TANKP metal4 2 [expr {$yd - 2.2}] 10 [expr {$yd + 2.2}]
pin TANKN metal4 22 [expr {$yd - 2.2}] 30 [expr {$yd + 2.2}]

# Join the sources and the link
rect metal2 7.0 [expr {$yd + 0.34}] 25.0 [expr {$yd + 0.66}]
via via1 $centre [expr {$yd + 1.1}]
rect metal2 [expr {$centre - 0.2}] [expr {$yd + 0.5}] [expr {$centre + 0.2}] 9.5

# Lift VENV to the filter top plate, and take it out under the plate to the right edge
via via2 $centre 9.25
via via3 $centre 9.25
rect metal4 [expr {$centre - 0.25}] 9.0 [expr {$centre + 0.25}] 12.0
rect metal2 [expr {$centre - 0.25}] 9.0 [expr {$centre + 0.25}] 16.0
rect metal2 $centre 15.5 $width 16.0

# Tie the link's guard ring to VSS
via mcon $centre [expr {$yd - 3.645}]
rect metal1 [expr {$centre - 0.2}] 1.1 [expr {$centre + 0.2}] [expr {$yd - 3.5}]
via via1 $centre 1.3

# Bring IB_ED down to the bottom edge
via via1 $centre [expr {$yd - 1.6}]
via via2 $centre [expr {$yd - 1.6}]
rect metal3 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] [expr {$yd - 1.6}]

# Tie the filter bottom plate to VDD on both sides
foreach x {11 21} {
    via via2 $x [expr {$yd - 0.5}]
    rect metal3 [expr {$x - 0.2}] [expr {$yd - 0.5}] [expr {$x + 0.2}] 11.5
}

# Label the other ports
pin IB_ED metal3 [expr {$centre - 0.5}] 0 [expr {$centre + 0.5}] 1.0
pin VENV metal2 [expr {$width - 1.0}] 15.25 $width 16.25
pin VDD metal2 0 [expr {$yd - 1.5}] 2 [expr {$yd + 0.5}]
pin VDD metal2 [expr {$width - 2}] [expr {$yd - 1.5}] $width [expr {$yd + 0.5}]
pin VSS metal2 0 0 2 2
pin VSS metal2 [expr {$width - 2}] 0 $width 2

save envdet
# Save the device cells too, so that the .mag reads back on its own
writeall force
gds write envdet.gds
quit -noprompt
