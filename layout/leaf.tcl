# Drawing helpers for the small leaf cells

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Centre an instance on a point
proc put {name x y} {
    select clear
    select cell $name
    set b [select bbox]
    move e [expr {$x - ([lindex $b 0] + [lindex $b 2]) / 2.0}]um
    move n [expr {$y - ([lindex $b 1] + [lindex $b 3]) / 2.0}]um
    select clear
}

# Paint a cut with its two metal pads
proc via {cut x y} {
    lassign [dict get {mcon {0.17 0.145 li metal1} via1 {0.26 0.19 metal1 metal2}
        via2 {0.28 0.25 metal2 metal3} via3 {0.32 0.25 metal3 metal4}} $cut] size p lower upper
    set h [expr {$size / 2.0}]
    rect $lower [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $upper [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    rect $cut [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# Draw a vertical wire
proc vwire {x y1 y2 {layer metal1} {half 0.115}} {
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.3 0 0 0 c $layer
    port make
}
