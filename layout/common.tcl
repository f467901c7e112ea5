# Shared drawing helpers for the livmix layout scripts (Magic, sky130A). Coordinates in um.

# Paint LAYER over the rectangle (x1, y1)-(x2, y2).
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A square contact CUT of side S centred on (x, y), with pads of the layers PADS of side P.
proc via {cut x y s pads p} {
    foreach l $pads {
        rect $l [expr {$x - $p/2.0}] [expr {$y - $p/2.0}] [expr {$x + $p/2.0}] [expr {$y + $p/2.0}]
    }
    rect $cut [expr {$x - $s/2.0}] [expr {$y - $s/2.0}] [expr {$x + $s/2.0}] [expr {$y + $s/2.0}]
}
proc via1 {x y} { via via1 $x $y 0.26 {} 0 }
proc via2 {x y} { via via2 $x $y 0.32 {metal2 metal3} 0.40 }

# A ring of LAYER of width W whose inner edge is the rectangle (x1, y1)-(x2, y2).
proc ring {layer x1 y1 x2 y2 w} {
    rect $layer [expr {$x1 - $w}] [expr {$y1 - $w}] [expr {$x2 + $w}] $y1
    rect $layer [expr {$x1 - $w}] $y2 [expr {$x2 + $w}] [expr {$y2 + $w}]
    rect $layer [expr {$x1 - $w}] $y1 $x1 $y2
    rect $layer $x2 $y1 [expr {$x2 + $w}] $y2
}

# A tap ring (DIFF with contacts CONT, local interconnect, mcon, metal1), W wide, inside edge
# at the rectangle given; contacts run down the middle of each side.
proc tapring {diff cont x1 y1 x2 y2 w} {
    ring $diff $x1 $y1 $x2 $y2 $w
    ring locali $x1 $y1 $x2 $y2 $w
    ring metal1 $x1 $y1 $x2 $y2 $w
    set m [expr {($w - 0.17) / 2.0}]
    ring $cont [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}] 0.17
    ring mcon [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}] 0.17
}

# A port label NAME on LAYER at (x, y), in the top cell.
proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    port make
}
