# tia: layout of the livmix transimpedance amplifier (xschem/tia.sch), drawn by Magic in batch
# from the kit's device generators, with explicit placement and explicit wires. Units: um.
# The cell is mirror-symmetric about x = 0: the p side (inp, n1p, outp, fbp) on the left, the
# n side on the right; a device on the centre line serves both sides.
#
# Floorplan, bottom to top (doc/layout.md): CIa/CIb, the CMFB, the resistor bank and RLB;
# the first-stage loads (M3/M4 checkerboard) with the output stages and CC, CS, RS beside them;
# the input pair (M1/M2 common centroid) in a vdd well over the clamps' tail well, with the mode
# switches and RF beside it; the bias mirror (MT1, MPref, MPB, ...) under the feedback and input
# capacitors, whose two halves leave a channel at the centre for the metal-3 trunks.
# LAYOUT_DRC=1 runs Magic's DRC after the GDS is written (while drawing).
source [file join [file dirname [info script]] common.tcl]

set out build/layout/tia.gds
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }

load tia
snap internal

# ---- Helpers -------------------------------------------------------------------------------

# Round to the 5 nm grid.
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }

# A kit MOS cell NAME (MODEL without its sky130_fd_pr__ prefix; W and L of one finger, NF
# fingers) centred at (X, Y). The generator draws every finger with its own source/drain
# strip (metal 1, 0.23 um wide, the diffusion's height) and gate contacts above and below.
proc mos {name model w l nf x y} {
    global D
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$model $name w $w l $l nf $nf guard 0
    select cell $name
    set b [box values]
    set bw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set bh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [g [expr {$x - $bw / 2.0}]]um [g [expr {$y - $bh / 2.0}]]um
    select clear
    if {$l < 0.2} { set p 0.48 } else { set p [expr {$l + 0.29}] }
    if {$nf == 1} { set p [expr {$l + 0.29}] }
    if {[string match p* $model]} { set gy 0.32 } else { set gy 0.275 }
    set D($name) [list $x $y $w $l $nf $p $gy]
}
proc par {name i} { global D; return [lindex $D($name) $i] }
# x of strip K (0 .. nf, left to right) and of gate K (0 .. nf-1)
proc sx {name k} {
    return [g [expr {[par $name 0] + ($k - [par $name 4] / 2.0) * [par $name 5]}]]
}
proc gx {name k} {
    return [g [expr {[par $name 0] + ($k + 0.5 - [par $name 4] / 2.0) * [par $name 5]}]]
}
# y of the top and bottom gate-contact rows
proc gtop {name} { return [g [expr {[par $name 1] + [par $name 2] / 2.0 + [par $name 6]}]] }
proc gbot {name} { return [g [expr {[par $name 1] - [par $name 2] / 2.0 - [par $name 6]}]] }
# strips of one parity: even (0, 2, ...) or odd (1, 3, ...)
proc strips {name parity} {
    set r {}
    for {set k $parity} {$k <= [par $name 4]} {incr k 2} { lappend r $k }
    return $r
}

# Horizontal and vertical wires: LAYER, centre line, half width HW.
proc hw {layer x1 x2 y hw} { rect $layer [expr {min($x1,$x2)}] [expr {$y - $hw}] [expr {max($x1,$x2)}] [expr {$y + $hw}] }
proc vw {layer x y1 y2 hw} { rect $layer [expr {$x - $hw}] [expr {min($y1,$y2)}] [expr {$x + $hw}] [expr {max($y1,$y2)}] }

# Via1 with a metal-1 pad long enough for the via's end enclosure: along a vertical (v) or a
# horizontal (h) metal-1 wire.
proc v1v {x y} { rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]; via1 $x $y }
proc v1h {x y} { rect metal1 [expr {$x - 0.19}] [expr {$y - 0.13}] [expr {$x + 0.19}] [expr {$y + 0.13}]; via1 $x $y }
# Via2 where a horizontal metal-2 track (0.3 um) meets a vertical metal-3 strap (0.3 um): the
# contact fits the track's width, the track and the strap carry the end enclosures.
proc v2 {x y} {
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.25}] [expr {$x + 0.17}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Via1 on strips KS of device NAME at height Y.
proc sv {name ks y} { foreach k $ks { v1v [sx $name $k] $y } }

# Metal-1 bar joining the gate contacts of NAME along its top (t) or bottom (b) row.
proc gbar {name {side t}} {
    set l [par $name 3]
    if {$l < 0.33} { set h 0.145 } else { set h [expr {$l / 2.0 - 0.02}] }
    set y [expr {$side eq "t" ? [gtop $name] : [gbot $name]}]
    set x1 [expr {[gx $name 0] - $h}]
    set x2 [expr {[gx $name [expr {[par $name 4] - 1}]] + $h}]
    if {$x2 - $x1 < 0.4} { set xm [expr {($x1 + $x2) / 2.0}]; set x1 [expr {$xm - 0.2}]; set x2 [expr {$xm + 0.2}] }
    rect metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Dummy: every strip and the gates of NAME joined by metal 1 along its top edge.
proc dummy {name} {
    set y [par $name 1]
    set t [expr {$y + [par $name 2] / 2.0}]
    rect metal1 [expr {[sx $name 0] - 0.115}] [expr {$t - 0.1}] [expr {[sx $name [par $name 4]] + 0.115}] [expr {[gtop $name] + 0.115}]
}

# A straight tap strip (DIFF with contacts CONT, li, mcon, metal 1) over (x1, y1)-(x2, y2).
proc tap {diff cont x1 y1 x2 y2} {
    rect $diff $x1 $y1 $x2 $y2
    rect locali $x1 $y1 $x2 $y2
    rect metal1 $x1 $y1 $x2 $y2
    set m 0.165
    if {$x2 - $x1 > $y2 - $y1} {
        rect $cont [expr {$x1 + $m}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - $m}] [expr {($y1 + $y2) / 2.0 + 0.085}]
        rect mcon [expr {$x1 + $m}] [expr {($y1 + $y2) / 2.0 - 0.085}] [expr {$x2 - $m}] [expr {($y1 + $y2) / 2.0 + 0.085}]
    } else {
        rect $cont [expr {($x1 + $x2) / 2.0 - 0.085}] [expr {$y1 + $m}] [expr {($x1 + $x2) / 2.0 + 0.085}] [expr {$y2 - $m}]
        rect mcon [expr {($x1 + $x2) / 2.0 - 0.085}] [expr {$y1 + $m}] [expr {($x1 + $x2) / 2.0 + 0.085}] [expr {$y2 - $m}]
    }
}

# ---- Input pair: M1/M2 (body vdd) and the clamps MK1/MK2 (body tail) ------------------------
# A = M1 (gate inp, drain n1n), B = M2 (gate inn, drain n1p). Units of 8 fingers (W 32 um);
# each device has 12 units in four rows, ABBAAB over BAABBA twice: the two devices have the same
# centroid (the array's centre), and the mirror about x = 0 maps every A unit on a B unit.
# Row 0: MK1 (A) / MK2 (B), units of 4 fingers, ABBAAB. Dummies (2 fingers, tied to tail) end
# every row. In each row: tail tracks at yr -/+ 1.55, drain tracks at yr -/+ 0.5, gate tracks
# at yr + 2.32 (the contact row) and yr + 2.95; alternate rows swap the two drains and the two
# gates, so each net sits as often on either track.
set YP 70.0                ;# centre of row 0
set RP 6.4                 ;# row pitch
set UP 7.12                ;# unit pitch
set pat {{A B B A A B} {B A A B B A}}
array set pgate {A inp B inn}
array set pdrain {A n1n B n1p}
array set kgate {A vk B vk}
set unitx {}
for {set i 0} {$i < 6} {incr i} { lappend unitx [g [expr {($i - 2.5) * $UP + ($i < 3 ? -0.6 : 0.6)}]] }

# strap x (metal 3) of each net on the left and on the right of the array
array set pstrapL {n1p -26.0 n1n -26.8 inp -27.6 inn -28.4 vk -29.2}
array set pstrapR {n1n 26.0 n1p 26.8 inn 27.6 inp 28.4 vk 29.2}

# track heights of row R (relative to the row centre) by net
proc ptracks {r} {
    if {$r % 2 == 1} {
        return {tail_lo -1.55 n1p -0.5 n1n 0.5 tail_hi 1.55 inp 2.32 inn 2.95}
    } else {
        return {tail_lo -1.55 n1n -0.5 n1p 0.5 tail_hi 1.55 inn 2.32 inp 2.95}
    }
}

for {set r 0} {$r < 5} {incr r} {
    set yr [g [expr {$YP + $r * $RP}]]
    array set tr [ptracks $r]
    if {$r == 0} { set nf 4; set row [lindex $pat 0]; set pre k } else { set nf 8; set row [lindex $pat [expr {($r - 1) % 2}]]; set pre p }
    for {set i 0} {$i < 6} {incr i} {
        set u [lindex $row $i]
        set n x${pre}${r}_$i
        mos $n pfet_01v8_lvt 4 0.5 $nf [lindex $unitx $i] $yr
        if {$r == 0} { set gnet vk } else { set gnet $pgate($u) }
        set dnet $pdrain($u)
        sv $n [strips $n 0] [expr {$yr + $tr(tail_lo)}]
        sv $n [strips $n 0] [expr {$yr + $tr(tail_hi)}]
        sv $n [strips $n 1] [expr {$yr + $tr($dnet)}]
        gbar $n t
        if {$r == 0} {
            v1h [lindex $unitx $i] [expr {$yr + 2.32}]
        } else {
            set gy [expr {$yr + $tr($gnet)}]
            if {$gy > $yr + 2.5} {
                vw metal1 [lindex $unitx $i] [expr {$yr + 2.32}] $gy 0.13
                v1v [lindex $unitx $i] $gy
            } else {
                v1h [lindex $unitx $i] $gy
            }
        }
    }
    # dummies
    set half [expr {[lindex $unitx 5] + ($nf * 0.79 + 0.29) / 2.0 + 0.5 + 0.935}]
    foreach s {-1 1} {
        set n xpd${r}_$s
        mos $n pfet_01v8_lvt 4 0.5 2 [g [expr {$s * $half}]] $yr
        sv $n {0 1 2} [expr {$yr + $tr(tail_lo)}]
        sv $n {0 1 2} [expr {$yr + $tr(tail_hi)}]
        dummy $n
    }
    # tracks: tail to the tail straps (metal 3) over the ring's sides; in row 0 also onto the
    # clamp well's tap (tail)
    foreach t {tail_lo tail_hi} {
        hw metal2 -25.2 25.2 [expr {$yr + $tr($t)}] 0.15
        v2 -24.95 [expr {$yr + $tr($t)}]
        v2 24.95 [expr {$yr + $tr($t)}]
        if {$r == 0} {
            via1 -24.95 [expr {$yr + $tr($t)}]
            via1 24.95 [expr {$yr + $tr($t)}]
        }
    }
    if {$r == 0} { set nets {n1n n1p vk} ; set tr(vk) 2.32 } else { set nets {n1n n1p inp inn} }
    foreach net $nets {
        set y [expr {$yr + $tr($net)}]
        hw metal2 [expr {$pstrapL($net) - 0.25}] [expr {$pstrapR($net) + 0.25}] $y 0.15
        v2 $pstrapL($net) $y
        v2 $pstrapR($net) $y
    }
}
# Two wells. Row 0 (the clamps MK1/MK2, body tail) in its own well, tapped by a U of n-tap
# (bottom and sides, tail) and a centre column; rows 1-4 (M1/M2, body vdd) in a vdd well with a
# tap ring (sides and top) and a centre column, fed from MT1's lowest vdd rail (104.2) by a
# metal-3 drop at x = 0. The pair's body on vdd keeps the well's capacitance off the tail node.
tap nsd nsc -25.2 66.5 25.2 67.0
foreach x {-24.95 24.95} { tap nsd nsc [expr {$x - 0.25}] 66.5 [expr {$x + 0.25}] 72.0 }
tap nsd nsc -0.25 67.0 0.25 72.0
rect nwell -25.38 66.32 25.38 72.5
tap nsd nsc -25.2 99.2 25.2 99.7
foreach x {-24.95 24.95} { tap nsd nsc [expr {$x - 0.25}] 74.1 [expr {$x + 0.25}] 99.7 }
tap nsd nsc -0.25 74.1 0.25 99.2
rect nwell -25.38 73.85 25.38 99.88
v1v 0 93.1
v2 0 93.1
vw metal3 0 92.85 104.45 0.15
v2 0 104.2
# tail straps (metal 3) over the ring's sides: every row's tail tracks, and the tail bus (metal 2,
# 99.2) on which MT1's drain drops land
foreach x {-24.95 24.95} { vw metal3 $x 68.2 99.45 0.15; v2 $x 99.2 }
hw metal2 -25.2 25.2 99.2 0.15
# straps (metal 3) joining each net's tracks at both ends of the rows
foreach net {n1p n1n inp inn vk} {
    vw metal3 $pstrapL($net) 67.0 99.2 0.15
    vw metal3 $pstrapR($net) 67.0 99.2 0.15
}


# ---- First-stage loads: M3/M4 with M3c/M4c, M3d/M4d and the replica MB3 --------------------
# Rows of nfet_01v8 (and lvt) fingers 2 um wide, top to bottom: six rows of M3 (A) / M4 (B),
# units of 5 fingers, AB over BA (a checkerboard: one centroid, and the mirror maps A on B);
# two rows M3c/M4c (units of 2 lvt fingers, AB / BA); the CM-only load, a row of the diodes
# M3d/M4d (A: drain and gate n1n, B: n1p) over a row of the cross-coupled M3x/M4x (A: drain n1n,
# gate n1p; B: drain n1p, gate n1n), units of 2 lvt fingers 2/2 as M3c, their drains sharing the
# middle strip, each unit's gate taken to its own side's strap of its gate net; one row MB3 (two
# units of 5 fingers, the loads' finger and length). Dummies (tied to vss)
# end each row; a p-tap column at x = 0 and a ring around (vss). In each row the four tracks at
# yr -0.69, -0.23, 0.23, 0.69 carry the two sources and the two drains; the gate track at
# yr + 1.275 lies over the gate bars.
set YL 61.4                ;# centre of the top row
set LP 3.4                 ;# row pitch
array set lstrapL {n1p -29.6 n1n -30.4 s4 -31.2 s3 -32.0 vb3 -32.8 cmi -33.6}
array set lstrapR {n1n 29.6 n1p 30.4 s3 31.2 s4 32.0 vb3 32.8 cmi 33.6}
# rows: kind, left unit, right unit
set lrows {{L A B} {L B A} {L A B} {L B A} {L A B} {L B A} {C A B} {C B A} {D A B} {X A B} {M M M}}
array set lsrc {L,A s3 L,B s4 C,A vss C,B vss D,A vss D,B vss X,A vss X,B vss M,M sb3}
array set ldrn {L,A n1n L,B n1p C,A n1n C,B n1p D,A n1n D,B n1p X,A n1n X,B n1p M,M vb3}
array set lgate {L vb3 C cmi M vb3}
# D and X rows: each unit's own gate net (left unit, right unit)
array set lugate {D,A n1n D,B n1p X,A n1p X,B n1n}
for {set r 0} {$r < [llength $lrows]} {incr r} {
    set yr [g [expr {$YL - $r * $LP}]]
    lassign [lindex $lrows $r] kind ul ur
    switch $kind {
        L - M { set model nfet_01v8; set l 4; set nf 5; set dl 1; set dnf 1 }
        C - D - X { set model nfet_01v8_lvt; set l 2; set nf 2; set dl 2; set dnf 1 }
    }
    set hd [expr {($nf * ($l + 0.29) + 0.29) / 2.0}]      ;# half the unit's diffusion
    set xc [g [expr {0.85 + $hd}]]
    set dp [expr {$dl + 0.29}]
    set xd [g [expr {0.85 + 2 * $hd + 0.6 + ($dp + 0.29) / 2.0}]]
    # source/drain tracks: alternate rows swap them
    if {$r % 2 == 0} { set tk {-0.69 -0.23 0.23 0.69} } else { set tk {0.69 0.23 -0.23 -0.69} }
    set tracks {}
    foreach {side u x} [list L $ul [expr {-$xc}] R $ur $xc] {
        set n xl${r}$side
        mos $n $model 2 $l $nf $x $yr
        gbar $n t
        v1h $x [gtop $n]
        lappend tracks $lsrc($kind,$u) $ldrn($kind,$u)
        set S($n) $lsrc($kind,$u)
        set Dn($n) $ldrn($kind,$u)
    }
    # track heights: left source, left drain, right drain, right source
    set ty [dict create]
    set nets [list [lindex $tracks 0] [lindex $tracks 1] [lindex $tracks 3] [lindex $tracks 2]]
    set i 0
    foreach net $nets {
        if {![dict exists $ty $net]} { dict set ty $net [expr {$yr + [lindex $tk $i]}] }
        incr i
    }
    foreach side {L R} {
        set n xl${r}$side
        sv $n [strips $n 0] [dict get $ty $S($n)]
        sv $n [strips $n 1] [dict get $ty $Dn($n)]
    }
    # dummies, tied to vss through the ring
    foreach s {-1 1} {
        set n xld${r}_$s
        mos $n $model 2 $dl 1 [g [expr {$s * $xd}]] $yr
        dummy $n
        set xo [expr {$s * ($xd + $dp / 2.0 + 0.3)}]
        rect metal1 [expr {min($xo, [sx $n [expr {$s > 0 ? 1 : 0}]])}] [expr {[gtop $n] - 0.115}] [expr {max($xo, [sx $n [expr {$s > 0 ? 1 : 0}]])}] [expr {[gtop $n] + 0.115}]
    }
    # tracks to the straps (vss to the ring; a row's own nets end at the row)
    dict for {net y} $ty {
        if {$net eq "vss"} {
            hw metal2 -28.9 28.9 $y 0.15
            via1 -28.65 $y
            via1 28.65 $y
        } elseif {[info exists lstrapL($net)]} {
            hw metal2 [expr {$lstrapL($net) - 0.25}] [expr {$lstrapR($net) + 0.25}] $y 0.15
            v2 $lstrapL($net) $y
            v2 $lstrapR($net) $y
        } else {
            hw metal2 [expr {-$xc - $hd - 0.2}] [expr {$xc + $hd + 0.2}] $y 0.15
        }
    }
    set gy [gtop xl${r}L]
    if {$kind eq "D" || $kind eq "X"} {
        # each unit's gate to its own side's strap of its gate net
        set ga $lugate($kind,$ul)
        set gb $lugate($kind,$ur)
        hw metal2 [expr {$lstrapL($ga) - 0.25}] [expr {-$xc + 0.2}] $gy 0.15
        v2 $lstrapL($ga) $gy
        hw metal2 [expr {$xc - 0.2}] [expr {$lstrapR($gb) + 0.25}] $gy 0.15
        v2 $lstrapR($gb) $gy
    } else {
        set gnet $lgate($kind)
        hw metal2 [expr {$lstrapL($gnet) - 0.25}] [expr {$lstrapR($gnet) + 0.25}] $gy 0.15
        v2 $lstrapL($gnet) $gy
        v2 $lstrapR($gnet) $gy
    }
}
set ylb [expr {$YL - ([llength $lrows] - 1) * $LP - 2.0}]
tapring psd psc -28.4 $ylb 28.4 [expr {$YL + 2.1}] 0.5
tap psd psc -0.25 $ylb 0.25 [expr {$YL + 2.1}]
foreach net {n1p n1n s4 s3 vb3 cmi} {
    vw metal3 $lstrapL($net) $ylb [expr {$YL + 2.1}] 0.15
    vw metal3 $lstrapR($net) $ylb [expr {$YL + 2.1}] 0.15
}


# ---- Feedback and input capacitors (cap_mim_m3_1), over the bias mirror ----------------------
# Each side two columns of units (the n side the mirror image, its units flipped): rows 1-2
# CF1 (4 units, 30 x 19), row 3 CF2 (outer) and CIN (inner), rows 4-6 CF2 (6 units, 30 x 29.5).
# Bottom plates (metal 3) of one net are bridged across the 1.2 um gaps. CF1: top fbp, bottom
# inp; CF2: top csp, bottom fbp (on the output, so that the plate's own capacitance to the
# substrate loads the output, not the switch node csp). CF1's bottom plate (inp)
# sits on the input pair's inp strap; CIN's top plate (inp) reaches CF1's bottom-plate contact
# (metal 4) across the gap between them; CIN's bottom plate (vss) goes to the centre channel.
proc cap {name w l x y flip} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
    select cell $name
    set b [box values]
    set bw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set bh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [g [expr {$x - $bw / 2.0}]]um [g [expr {$y - $bh / 2.0}]]um
    if {$flip} { sideways }
    select clear
}
# Via3 (metal 3 to metal 4), 0.32 um
proc v3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}]
    rect metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
set XI 28.43
set XO 61.49
set CY {111.2 131.8 157.65 188.75 219.85 250.95}
foreach {s side} {-1 p 1 n} {
    set fl [expr {$s > 0}]
    set xi [expr {$s * $XI}]
    set xo [expr {$s * $XO}]
    lassign $CY y1 y2 y3 y4 y5 y6
    cap xcf1${side}_1 30 19 $xo $y1 $fl
    cap xcf1${side}_2 30 19 $xi $y1 $fl
    cap xcf1${side}_3 30 19 $xo $y2 $fl
    cap xcf1${side}_4 30 19 $xi $y2 $fl
    cap xcf2${side}_1 30 29.5 $xo $y3 $fl
    cap xcin${side} 27 27 $xi 156.4 $fl
    set k 2
    foreach y [list $y4 $y5 $y6] {
        cap xcf2${side}_$k 30 29.5 $xo $y $fl
        incr k
        cap xcf2${side}_$k 30 29.5 $xi $y $fl
        incr k
    }
    # bottom-plate bridges: CF1 (rows 1, 2), CF2 (row 3 outer, rows 4 to 6)
    set gx1 [expr {$s * ($XO + 15.93)}]
    set gx2 [expr {$s * ($XI - 15.93)}]
    foreach {y h} [list $y1 9.7 $y2 9.7 $y4 14.95 $y5 14.95 $y6 14.95] {
        rect metal3 [expr {min($gx1,$gx2)}] [expr {$y - $h}] [expr {max($gx1,$gx2)}] [expr {$y + $h}]
    }
    foreach x [list $xo $xi] {
        rect metal3 [expr {$x - 15.93}] [expr {$y1 + 9.7}] [expr {$x + 15.93}] [expr {$y2 - 9.7}]
    }
    rect metal3 [expr {$xo - 15.93}] [expr {$y3 + 14.95}] [expr {$xo + 15.93}] [expr {$y4 - 14.95}]
    foreach x [list $xo $xi] {
        rect metal3 [expr {$x - 15.93}] [expr {$y4 + 14.95}] [expr {$x + 15.93}] [expr {$y5 - 14.95}]
        rect metal3 [expr {$x - 15.93}] [expr {$y5 + 14.95}] [expr {$x + 15.93}] [expr {$y6 - 14.95}]
    }
    # CIN top plate (inp) to CF1's bottom-plate contact strip below it
    set xa [expr {$s * ($XI - 12.13)}]
    set xb [expr {$s * ($XI - 15.43 - 0.24)}]
    rect metal4 [expr {min($xa, $xa - $s * 0.34)}] 141.85 [expr {max($xa, $xa - $s * 0.34)}] 143.3
    rect metal4 [expr {min($xa - $s * 0.34, $xb + $s * 0.24)}] 141.85 [expr {max($xa - $s * 0.34, $xb + $s * 0.24)}] 142.25
    rect metal4 [expr {$xb - 0.24}] 141.3 [expr {$xb + 0.24}] 142.25
    # Top plates (metal 4) joined through the gaps between rows: a bridge from unit to unit up
    # each column (none to or from CIN), bars in the gaps. CF1's tops (fbp) go to a spine at the
    # outer edge (metal 4, up to 151); CF2's tops (csp) are joined among themselves (no bridge
    # between CF1 and CF2), and the bar above row 3 takes them out past the spine's end to the
    # csp line (metal 3 at 79.3, down to MSC). CF2's bottom plates (fbp, metal 3) reach the spine
    # by a metal-3 stub at 150 and a via.
    set xsp [expr {$s * 78.7}]
    set gaps [list [expr {($y1 + $y2) / 2.0}] [expr {($y2 + 9.7 + $y3 - 14.95) / 2.0}] [expr {($y3 + $y4) / 2.0}] [expr {($y4 + $y5) / 2.0}] [expr {($y5 + $y6) / 2.0}]]
    set ys [list $y1 $y2 $y3 $y4 $y5 $y6]
    set hs {9.305 9.305 14.555 14.555 14.555 14.555}
    for {set k 0} {$k < 5} {incr k} {
        set yg [lindex $gaps $k]
        set ya [expr {[lindex $ys $k] + [lindex $hs $k] - 0.1}]
        set yb [expr {[lindex $ys [expr {$k + 1}]] - [lindex $hs [expr {$k + 1}]] + 0.1}]
        if {$k == 1} { set yb [expr {$yg + 0.2}] }
        set xc [expr {$xo - $s * 0.73}]
        rect metal4 [expr {$xc - 0.3}] $ya [expr {$xc + 0.3}] $yb
        set xe $xc
        if {$k == 0 || $k >= 3} {
            set xc2 [expr {$xi - $s * 0.73}]
            rect metal4 [expr {$xc2 - 0.3}] $ya [expr {$xc2 + 0.3}] $yb
            set xe $xc2
        }
        switch $k {
            0 - 1 { set xf $xsp }
            2 { set xf [expr {$s * 79.6}] }
            default { set xf $xc }
        }
        rect metal4 [expr {min($xf, $xe) - 0.3}] [expr {$yg - 0.2}] [expr {max($xf, $xe) + 0.3}] [expr {$yg + 0.2}]
    }
    rect metal4 [expr {$xsp - 0.3}] 92.0 [expr {$xsp + 0.3}] 151.0
    hw metal3 [expr {$s * 77.0}] [expr {$s * 78.7}] 150.0 0.35
    v3 [expr {$s * 78.5}] 150.0
    v3 [expr {$s * 79.3}] [lindex $gaps 2]
}


# ---- Bias mirror (vdd well, under the capacitors): MT1; MPref, MPB; MTEa, MTEb, MTI, MIp -----
# Fingers of 37.2 um need n-taps within 15 um: MT1 (25 fingers) is drawn as five units of 5,
# with a tap column between units. Source rails (vdd) and drain rails
# alternate inside the fingers; the gate bars (ibias) run along the tops.
proc rails {name parity net ys {hw 0.15}} {
    foreach y $ys {
        sv $name [strips $name $parity] $y
        hw metal2 [expr {[sx $name 0] - 0.3}] [expr {[sx $name [par $name 4]] + 0.3}] $y $hw
    }
}
set xu {-46.88 -23.44 0 23.44 46.88}
for {set i 0} {$i < 5} {incr i} {
    mos xmt1_$i pfet_01v8_lvt 37.2 4 5 [lindex $xu $i] 120.6
}
foreach x {-58.6 -35.16 -11.72 11.72 35.16 58.6} { tap nsd nsc [expr {$x - 0.25}] 102.0 [expr {$x + 0.25}] 139.2 }
for {set i 0} {$i < 5} {incr i} {
    foreach y {104.2 113.0 122.0 131.0} { sv xmt1_$i [strips xmt1_$i 0] $y }
    foreach y {108.5 117.5 126.5 135.5} { sv xmt1_$i [strips xmt1_$i 1] $y }
    sv xmt1_$i [strips xmt1_$i 1] 102.6
}
# tail: the lowest tail rail drops onto the pair's tail bus (metal 2, 99.2) at six places
hw metal2 -57.9 57.9 102.6 0.3
foreach x {-20.0 -12.0 -4.0 4.0 12.0 20.0} {
    vw metal2 $x 99.05 102.6 0.15
}
foreach y {104.2 113.0 122.0 131.0} {
    hw metal2 -71.6 71.6 $y 0.3
    via1 -71.38 $y
    via1 71.38 $y
    foreach x {-58.6 -35.16 -11.72 11.72 35.16 58.6} { via1 $x $y }
}
foreach y {108.5 117.5 126.5 135.5} { hw metal2 -57.9 57.9 $y 0.3 }
rect metal1 -57.8 [expr {[gtop xmt1_0] - 0.115}] 57.8 [expr {[gtop xmt1_0] + 0.115}]

# row 3: MPref (the ibias diode, four 8/1 fingers) and MPB on the left; the small devices in the
# centre channel
mos xmpb pfet_01v8_lvt 17.6 4 7 -28.66 190.0
mos xmpref pfet_01v8_lvt 8 1 4 -52.0 190.0
mos xmtea pfet_01v8_lvt 18 2 2 -8.0 190.0
mos xmteb pfet_01v8_lvt 18 2 2 8.0 190.0
mos xmti pfet_01v8_lvt 18 2 1 0 190.0
mos xmip pfet_01v8 2 0.15 1 3.5 190.0
gbar xmip t; gbar xmip b
foreach x {-71.38 -44.9 -12.6 12.6} { tap nsd nsc [expr {$x - 0.25}] 180.0 [expr {$x + 0.25}] 200.0 }
# the well's tap ring: sides and top (the bottom side would meet MT1's gate contacts)
foreach x {-71.38 71.38} { tap nsd nsc [expr {$x - 0.25}] 101.8 [expr {$x + 0.25}] 200.5 }
tap nsd nsc -71.63 200.5 71.63 201.0
rect nwell -72.31 101.3 72.31 201.18


# row 3 wiring. MPB: vdd (even) 182.0 / 191.0, vb3 (odd) 186.5 / 195.5; MPref vdd (even) 187.0
# to the ring, ibias (odd) 193.0 up to the ibias rail. Centre: vdd 187.0 (MTEa, MTI) and 190.5
# (MIp, MTEb); te1, te2 195.0; cmi2 193.0; the gates on an ibias rail at 199.8.
sv xmpb [strips xmpb 0] 182.0
sv xmpb [strips xmpb 0] 191.0
sv xmpb [strips xmpb 1] 186.5
sv xmpb [strips xmpb 1] 195.5
foreach y {182.0 191.0} { hw metal2 -45.1 -12.4 $y 0.15; via1 -44.9 $y; via1 -12.6 $y }
hw metal2 -44.2 -13.2 186.5 0.15
hw metal2 -44.2 -13.2 195.5 0.15
rails xmpref 0 vdd 187.0
hw metal2 -71.6 [expr {[sx xmpref 0] - 0.2}] 187.0 0.15
via1 -71.38 187.0
rails xmpref 1 ibias 193.0
hw metal2 [expr {[sx xmpref 4] + 0.2}] -48.35 193.0 0.15
vw metal2 -48.5 192.85 199.95 0.15
# modeb: MIp's drain to the modeb vertical at 2.4
hw metal2 2.25 3.5 197.0 0.15
sv xmip {0} 189.5
vw metal2 [sx xmip 0] 189.3 197.15 0.15
sv xmip {1} 190.5
hw metal2 [expr {[sx xmip 1] - 0.13}] 12.85 190.5 0.2
via1 12.6 190.5
sv xmteb {0 2} 190.5
sv xmtea {0 2} 187.0
sv xmti {0} 187.0
hw metal2 -12.85 -0.9 187.0 0.15
via1 -12.6 187.0
sv xmtea {1} 195.0
hw metal2 -8.3 -7.0 195.0 0.15
sv xmteb {1} 195.0
hw metal2 7.0 8.3 195.0 0.15
sv xmti {1} 193.0
hw metal2 0.7 1.6 193.0 0.15
rect metal1 [expr {[sx xmtea 0] - 0.2}] [expr {[gtop xmtea] - 0.115}] [expr {[sx xmteb 2] + 0.2}] [expr {[gtop xmtea] + 0.115}]
# ibias rail: MPB, MPref and the centre gates
hw metal2 -52.3 0.2 199.8 0.15
foreach n {xmpb xmpref} {
    gbar $n t
    vw metal1 [par $n 0] [gtop $n] 199.8 0.13
    v1v [par $n 0] 199.8
}
vw metal1 0 [gtop xmti] 199.8 0.13
v1v 0 199.8


# ---- Flanks: input switches and feedback resistors; output stage ----------------------------
# A kit res_high_po cell (width W, length L), vertical, centred at (X, Y); its metal-1 terminal
# pads are at [rtop ...] and [rbot ...].
proc res {name w l x y} {
    global R
    box 0 0 0 0
    if {$w < 0.5} { set c sky130_fd_pr__res_high_po_0p35 } else { set c sky130_fd_pr__res_high_po_1p41 }
    magic::gencell sky130::$c $name w $w l $l guard 0
    select cell $name
    set b [box values]
    set bw [expr {([lindex $b 2] - [lindex $b 0]) * 0.005}]
    set bh [expr {([lindex $b 3] - [lindex $b 1]) * 0.005}]
    move to [g [expr {$x - $bw / 2.0}]]um [g [expr {$y - $bh / 2.0}]]um
    select clear
    set R($name) [list $x $y $w $l]
}
proc rtop {name} { global R; lassign $R($name) x y w l; return [g [expr {$y + $l / 2.0 + 1.0}]] }
proc rbot {name} { global R; lassign $R($name) x y w l; return [g [expr {$y - $l / 2.0 - 1.0}]] }
proc rx {name} { global R; return [lindex $R($name) 0] }
# Via stack from metal 1 up to metal 3 (M3) or metal 4 (M4) at (x, y)
proc up3 {x y} { v1v $x $y; v2 $x $y }
proc up4 {x y} { v1v $x $y; v2 $x $y; v3 $x $y; rect metal3 [expr {$x - 0.2}] [expr {$y - 0.35}] [expr {$x + 0.2}] [expr {$y + 0.35}] }
# Gate bars of an L = 0.15 um device (contacts alternate top and bottom) joined at both ends
proc gjoin {name} {
    gbar $name t
    gbar $name b
    set x1 [expr {[gx $name 0] - 0.145}]
    set x2 [expr {[gx $name [expr {[par $name 4] - 1}]] + 0.145}]
    set d [expr {([par $name 4] * [par $name 5] + 0.29) / 2.0 + 0.45}]
    foreach xe [list [expr {[par $name 0] - $d}] [expr {[par $name 0] + $d}]] {
        vw metal1 $xe [expr {[gbot $name] - 0.115}] [expr {[gtop $name] + 0.115}] 0.13
    }
    rect metal1 [expr {[par $name 0] - $d - 0.13}] [expr {[gtop $name] - 0.115}] [expr {[par $name 0] + $d + 0.13}] [expr {[gtop $name] + 0.115}]
    rect metal1 [expr {[par $name 0] - $d - 0.13}] [expr {[gbot $name] - 0.115}] [expr {[par $name 0] + $d + 0.13}] [expr {[gbot $name] + 0.115}]
}

# Parity of the strips that face the same way on both sides (an odd finger count flips it).
proc sp {name parity s} { if {$s > 0 && [par $name 4] % 2 == 1} { return [expr {1 - $parity}] } else { return $parity } }

# One flank: s = -1 (left, p side) or 1 (right, n side, the mirror image with its own nets).
proc flank {s side} {
    global pstrapL pstrapR lstrapL lstrapR
    if {$side eq "p"} {
        array set n {in inp cs csp rs rsp fb fbp out outp n1 n1p z zp sl s4 m7 m7 m5 m5 msw msw7 msl msw5}
    } else {
        array set n {in inn cs csn rs rsn fb fbn out outn n1 n1n z zn sl s3 m7 m8 m5 m6 msw msw8 msl msw6}
    }
    # -- inputs: MSC (csp-inp, gate modeb), MSR (rsp-inp, gate mode), RF1 (inp-fbp), RF2 (rsp-fbp)
    set xmsc [expr {$s * 49.0}]
    set xmsr [expr {$s * 42.0}]
    mos xmsc$side nfet_01v8_lvt 4 0.15 15 $xmsc 92.0
    mos xmsr$side nfet_01v8_lvt 4 0.15 5 $xmsr 92.0
    res xrf1$side 1.41 14.86 [expr {$s * 56.0}] 84.0
    res xrf2$side 1.41 14.86 [expr {$s * 59.0}] 85.0
    # inp: from the pair's inp strap (inn on the right) out to the switches and RF1, between the
    # pair's gate tracks of rows 3 and 4
    sv xmsc$side [strips xmsc$side [sp xmsc$side 0 $s]] 93.1
    sv xmsr$side [strips xmsr$side [sp xmsr$side 0 $s]] 93.1
    hw metal2 [expr {$s * 27.35}] [expr {$s * 56.2}] 93.1 0.15
    v2 [expr {$s * 27.6}] 93.1
    v1v [expr {$s * 56.0}] 93.1
    # swp: MSC's other strips out to RCF's bottom pad; RCF (1 kohm, upright at 77.0) in series
    # with Cf2; csp: RCF's top pad to the metal-3 line at the outer edge (down from CF2's top
    # plates)
    sv xmsc$side [strips xmsc$side [sp xmsc$side 1 $s]] 92.4
    hw metal2 [expr {$s * 77.15}] [expr {$xmsc - $s * 3.9}] 92.4 0.15
    res xrcf$side 1.41 3.2 [expr {$s * 77.0}] 96.9
    v1v [expr {$s * 77.0}] [rbot xrcf$side]
    vw metal2 [expr {$s * 77.0}] 92.25 [expr {[rbot xrcf$side] + 0.2}] 0.15
    up3 [expr {$s * 77.0}] [rtop xrcf$side]
    hw metal3 [expr {$s * 76.85}] [expr {$s * 79.45}] [rtop xrcf$side] 0.15
    vw metal3 [expr {$s * 79.3}] [expr {[rtop xrcf$side] - 0.15}] 173.55 0.15
    # rsp: MSR's other strips to RF2's top
    sv xmsr$side [strips xmsr$side [sp xmsr$side 1 $s]] 93.7
    hw metal2 [expr {$xmsr - $s * 1.4}] [expr {$s * 59.2}] 93.7 0.15
    v1v [expr {$s * 59.0}] 93.7
    # fbp: RF1 and RF2 bottoms joined, to the spine (metal 4) at the outer edge
    rect metal1 [expr {min($s * 56.0, $s * 59.0)}] 75.8 [expr {max($s * 56.0, $s * 59.0)}] 76.4
    v1v [expr {$s * 59.0}] 76.6
    hw metal2 [expr {$s * 58.8}] [expr {$s * 78.9}] 76.6 0.15
    v2 [expr {$s * 78.7}] 76.6
    v3 [expr {$s * 78.7}] 76.6
    vw metal4 [expr {$s * 78.7}] 76.4 92.3 0.3
    # gates: bars joined; mode and modeb come on metal 4 from the centre channel
    gjoin xmsc$side
    gjoin xmsr$side
    foreach {nm x y} [list xmsr$side $xmsr 99.2 xmsc$side $xmsc 99.9] {
        vw metal1 $x [gtop $nm] $y 0.13
        up4 $x $y
        hw metal4 [expr {$s * 3.0}] $x $y 0.15
    }
    # -- output stage: M7 (outp) over M7w (outp, source s7w) in a vdd well, MSW7 (vdd to s7w,
    # gate modeb) at the well's outer end; M5w (outp, source s5w) over M5, MSW5 (s5w to vss, gate
    # mode) beside them on the outer side; RZ below M5. In narrow mode both switches are off and
    # the wide halves carry no current; in wide mode they add 150 uA a side.
    mos x$n(m7) pfet_01v8_lvt 8 1 14 [expr {$s * 58.0}] 58.0
    mos x$n(m7)w pfet_01v8_lvt 8 1 14 [expr {$s * 58.0}] 46.0
    mos x$n(msw) pfet_01v8_lvt 10 0.35 4 [expr {$s * 72.0}] 53.0
    mos x$n(m5) nfet_01v8_lvt 4 0.3 10 [expr {$s * 41.0}] 47.525
    mos x$n(m5)w nfet_01v8_lvt 4 0.3 10 [expr {$s * 41.0}] 53.525
    mos x$n(msl) nfet_01v8_lvt 5 0.15 2 [expr {$s * 45.6}] 53.5
    res xrz$side 1.41 5.3 [expr {$s * 41.0}] 36.0
    foreach x [list [expr {$s * 68.0}] [expr {$s * 48.0}]] { tap nsd nsc [expr {$x - 0.25}] 41.7 [expr {$x + 0.25}] 62.3 }
    rect nwell [expr {min($s * 68.43, $s * 47.57)}] 41.3 [expr {max($s * 68.43, $s * 47.57)}] 62.7
    rect nwell [expr {min($s * 68.0, $s * 74.5)}] 47.3 [expr {max($s * 68.0, $s * 74.5)}] 62.7
    tap psd psc [expr {$s * 36.3 - 0.25}] 40.0 [expr {$s * 36.3 + 0.25}] 58.0
    set m7 x$n(m7)
    set m7w x$n(m7)w
    set msw x$n(msw)
    foreach y {55.0 61.0} { rails $m7 0 vdd $y }
    rails $m7 1 out 58.0
    foreach y {43.0 49.0} { rails $m7w 0 s7w $y }
    rails $m7w 1 out 46.0
    # vdd: M7's source rails to the tap columns, the 55.0 rail on to MSW7's sources
    foreach y {55.0 61.0} {
        hw metal2 [expr {$s * 68.25}] [expr {$s * 47.75}] $y 0.15
        via1 [expr {$s * 68.0}] $y
        via1 [expr {$s * 48.0}] $y
    }
    rails $msw 0 vdd 55.0
    hw metal2 [expr {$s * 68.0}] [expr {$s * 71.0}] 55.0 0.15
    # s7w: M7w's source rails (43.0, 49.0; no via on the tap columns) to MSW7's drains
    rails $msw 1 s7w 49.0
    hw metal2 [expr {$s * 67.0}] [expr {$s * 71.0}] 49.0 0.15
    hw metal2 [expr {$s * 67.0}] [expr {$s * 69.15}] 43.0 0.15
    vw metal2 [expr {$s * 69.0}] 42.85 49.15 0.15
    gbar $m7 t; gbar $m7 b; gbar $m7w t
    vw metal1 [gx $m7 7] [gtop $m7w] [gbot $m7] 0.13
    gbar $msw t; gbar $msw b
    # outp: the drain rails of M7, M7w, M5 and M5w joined by a metal-3 vertical at 46.5
    set xo [expr {$s * 46.5}]
    hw metal2 [expr {$s * 48.8}] $xo 58.0 0.15
    v2 $xo 58.0
    hw metal2 [expr {$s * 49.0}] $xo 46.0 0.15
    v2 $xo 46.0
    set m5 x$n(m5)
    set m5w x$n(m5)w
    set msl x$n(msl)
    rails $m5 1 out 48.5
    hw metal2 [expr {[par $m5 0] - $s * 3.2}] $xo 48.5 0.15
    v2 $xo 48.5
    rails $m5w 1 out 54.5
    hw metal2 [expr {[par $m5w 0] - $s * 3.2}] $xo 54.5 0.15
    v2 $xo 54.5
    vw metal3 $xo 33.9 58.25 0.15
    # s5w: M5w's sources to MSW5's middle strip; MSW5's outer strips (vss) to the p-tap column
    rails $m5w 0 s5w 52.5
    sv $msl {1} 52.5
    hw metal2 [expr {[sx $msl 1] + $s * 0.25}] [expr {[par $m5w 0] + $s * 3.2}] 52.5 0.15
    sv $msl {0 2} 55.5
    hw metal2 [expr {$s * 46.38}] [expr {$s * 36.05}] 55.5 0.15
    via1 [expr {$s * 36.3}] 55.5
    gjoin $msl
    # M5w's gates (n1p) joined to M5's by a metal-1 slab between the two
    gbar $m5w t; gbar $m5w b
    rect metal1 [expr {[gx $m5 0] - 0.145}] [expr {[gtop $m5] - 0.115}] [expr {[gx $m5 9] + 0.145}] [expr {[gbot $m5w] + 0.115}]
    # M5: sources to the p-tap column (vss), gates n1p (bars), RZ's top pad up to the bottom bar
    rails $m5 0 vss 46.5
    hw metal2 [par $m5 0] [expr {$s * 28.4}] 46.5 0.15
    via1 [expr {$s * 36.3}] 46.5
    via1 [expr {$s * 28.65}] 46.5
    # p-tap under the switches (vss), joined to the output stage's tap column
    tap psd psc [expr {min($s * 53.0, $s * 38.0)}] 87.6 [expr {max($s * 53.0, $s * 38.0)}] 88.1
    vw metal1 [expr {$s * 38.25}] 57.75 87.8 0.25
    rect metal1 [expr {min($s * 36.05, $s * 38.5)}] 57.75 [expr {max($s * 36.05, $s * 38.5)}] 58.25
    gbar $m5 t; gbar $m5 b
    vw metal1 [par $m5 0] [rtop xrz$side] [gbot $m5] 0.13
    # n1p: the loads' n1p strap to M5's top gate bar, on a track between two load rows
    hw metal2 [expr {$s * 29.35}] [expr {[gx $m5 [expr {$s < 0 ? [par $m5 4] / 2 - 1 : [par $m5 4] / 2}]] + $s * 0.3}] 49.8 0.15
    v2 [expr {$s * 29.6}] 49.8
    set j [expr {$s < 0 ? [par $m5 4] / 2 - 1 : [par $m5 4] / 2}]
    v1h [gx $m5 $j] 49.8
    # -- CC (outp-zp) and CS (outp-cms) stacked at 58, flipped so that their bottom-plate strips
    # face outwards; RS (outp-cms) as three series segments at the outer edge; RL (s4-vss)
    set fl [expr {$s < 0}]
    cap xcc$side 14.2 14.2 [expr {$s * 58.0}] 30.0 $fl
    cap xcs$side 7 7 [expr {$s * 58.0}] 14.0 $fl
    # zp: RZ's bottom pad to CC's bottom plate
    up3 [par $m5 0] [rbot xrz$side]
    hw metal3 [par $m5 0] [expr {$s * 50.5}] [rbot xrz$side] 0.15
    # outp: the metal-3 vertical to CC's top plate; CC's top to CS's top
    v3 $xo 34.3
    hw metal4 $xo [expr {$s * 50.8}] 34.3 0.2
    vw metal4 [expr {$s * 58.0}] 16.8 23.6 0.3
    # RS: A (cms at its bottom), B, C (outp at its top)
    set ya 34.0
    foreach {k x} {a 71.0 b 72.6 c 74.2} { res xrs${side}$k 0.35 21.335 [expr {$s * $x}] $ya }
    rect metal1 [expr {min($s * 71.0, $s * 72.6) - 0.125}] [expr {[rtop xrs${side}a] - 0.3}] [expr {max($s * 71.0, $s * 72.6) + 0.125}] [expr {[rtop xrs${side}a] + 0.3}]
    rect metal1 [expr {min($s * 72.6, $s * 74.2) - 0.125}] [expr {[rbot xrs${side}a] - 0.3}] [expr {max($s * 72.6, $s * 74.2) + 0.125}] [expr {[rbot xrs${side}a] + 0.3}]
    up4 [expr {$s * 74.2}] [rtop xrs${side}c]
    hw metal4 [expr {$s * 74.2}] [expr {$s * 58.0}] [rtop xrs${side}c] 0.2
    vw metal4 [expr {$s * 58.0}] 36.5 [rtop xrs${side}c] 0.3
    # cms: RS A's bottom to CS's bottom plate (metal 3), CS's plate to the centre on metal 4
    up3 [expr {$s * 71.0}] [rbot xrs${side}a]
    vw metal3 [expr {$s * 71.0}] 7.8 [rbot xrs${side}a] 0.15
    hw metal3 [expr {$s * 71.15}] [expr {$s * 62.0}] 14.0 0.15
    v3 [expr {$s * 71.0}] 8.0
    hw metal4 [expr {$s * 71.0}] 0 8.0 0.2
    # RL: the loads' source strap down to RL's top; RL's bottom to the loads' ring (vss)
    res xrl$side 1.41 4.0 [expr {$s * 31.2}] 19.0
    vw metal3 [expr {$s * 31.2}] [rtop xrl$side] 25.7 0.15
    up3 [expr {$s * 31.2}] [rtop xrl$side]
    hw metal1 [expr {$s * 31.2}] [expr {$s * 28.65}] [rbot xrl$side] 0.3
    vw metal1 [expr {$s * 28.65}] [rbot xrl$side] 25.0 0.25
}
flank -1 p
flank 1 n

# RBT (ibias to pbt, 20 kohm): MT1's gate line pbt is the metal-1 bar along MT1's tops; RBT
# stands just above it, under CIN's bottom plate (vss), in a notch of the bias well (a
# res_high_po's body is the substrate). Its bottom pad drops straight onto the bar (pbt, 2 um);
# its top reaches the ibias trunk at x -9.6 on metal 2.
set xbt -18.0
res xrbt 0.35 20.0 $xbt 152.8
box [expr {$xbt - 2.2}]um 140.4um [expr {$xbt + 2.2}]um 165.6um
erase nwell
vw metal1 $xbt [expr {[gtop xmt1_0] - 0.115}] [rbot xrbt] 0.13
v1v $xbt [rtop xrbt]
hw metal2 [expr {$xbt - 0.2}] -9.35 [rtop xrbt] 0.15
v2 -9.6 [rtop xrbt]
hw metal4 -3.2 3.2 99.2 0.15
hw metal4 -3.2 3.2 99.9 0.15

# MCB (pbt's bypass, pfet_01v8_lvt, gate vdd, strips and well pbt, between depletion and accumulation): two mirror
# halves above CF2's top row, clear of every capacitor plate (a well under CF2's bottom plates,
# fbp, coupled 64 fF of each output into pbt, which the CM loop does not tolerate). Each half is
# three devices of 6 fingers of 22/8 in a well of its own (pbt), tapped by strips above, between
# and below them and a column at each end, so that every point of the channel is within 13 um of
# a tap (the charge under the gates comes from the well). Each device's strips are joined by a
# metal-1 bar across its middle to the end columns. pbt comes up from MT1's gate bar on metal 1
# at x 74.5 under a metal-2 shield on vdd (tapped from the well ring at 170), which also feeds
# the gates (metal-1 bars top and bottom) through a metal-2 line at 268.
foreach {s side} {-1 p 1 n} {
    set xc [expr {$s * 45.0}]
    foreach r {a b c} y {283.8 310.8 337.8} { mos xmcb${side}_$r pfet_01v8_lvt 22 8 6 $xc $y }
    set xl [expr {[sx xmcb${side}_a 0] - 1.25}]
    set xr [expr {[sx xmcb${side}_a 6] + 0.75}]
    foreach x [list $xl $xr] { tap nsd nsc $x 270.4 [expr {$x + 0.5}] 351.5 }
    foreach y {270.4 297.05 324.05 351.0} { tap nsd nsc $xl $y [expr {$xr + 0.5}] [expr {$y + 0.5}] }
    rect nwell [expr {$xl - 0.2}] 270.0 [expr {$xr + 0.7}] 351.9
    foreach n [list xmcb${side}_a xmcb${side}_b xmcb${side}_c] {
        hw metal1 $xl [expr {$xr + 0.5}] [par $n 1] 0.15
        gbar $n t
        gbar $n b
        foreach y [list [gtop $n] [gbot $n]] { v1h $xc $y }
    }
    set xp [expr {$s * 74.5}]
    # gates: metal 2 down the middle, to the strip at 268 (drawn with the shield, below)
    vw metal2 $xc 267.85 [expr {[gtop xmcb${side}_c] + 0.25}] 0.15
    # pbt: MT1's gate bar, metal 2 out past the well ring, metal 1 up to the lower bar
    v1h [expr {$s * 57.3}] [gtop xmt1_0]
    hw metal2 [expr {$s * 57.1}] [expr {$s * 73.2}] [gtop xmt1_0] 0.15
    v1h [expr {$s * 73.0}] [gtop xmt1_0]
    hw metal1 [expr {$s * 72.87}] [expr {$xp + 0.15 * $s}] [gtop xmt1_0] 0.15
    vw metal1 $xp [expr {[gtop xmt1_0] - 0.15}] [expr {[par xmcb${side}_a 1] + 0.15}] 0.15
    hw metal1 [expr {$xr + 0.5}] $xp [par xmcb${side}_a 1] 0.15
    # the shield (vdd) over it and metal-1 guards (vdd) beside it, tapped from the well ring:
    # even 4.8 fF from each output (CF's bottom plates) into pbt costs the wide CM loop its margin
    vw metal2 $xp 140.0 268.15 1.3
    foreach xg [list [expr {$xp - 1.05}] [expr {$xp + 1.05}]] {
        vw metal1 $xg 140.0 266.0 0.15
        foreach y {145.0 170.0 200.0 230.0 260.0} { v1v $xg $y }
    }
    hw metal2 $xc [expr {$s * 75.8}] 267.8 1.2
    v1v [expr {$s * 71.38}] 170.0
    hw metal2 [expr {$s * 71.15}] $xp 170.0 0.15
}

# ---- Resistor bank (res_high_po 0.35 um, segments in series) under the loads ------------------
# 22 segments at a 1.6 um pitch, k = 8 .. 29 (x = -16.8 .. 16.8): RK1 (vdd-vk), RQ (two and
# two), RDE (te1-te2, two segments of 8 um, shorter than the rest and centred with them), RK2
# (vk-vss); the mirror maps RK1 on RK2. RK ends at its tops, RQ and RDE at their bottoms. (Segments 0 to 7 and 30 to 37 were RA2 and RA1, the n1 averaging of the
# earlier CM-only load; their places are left empty so that nothing else moves.)
set YB -12.0
proc bx {k} { return [g [expr {-29.6 + 1.6 * $k}]] }
for {set k 8} {$k < 30} {incr k} {
    if {$k == 18 || $k == 19} { set l 8.0 } elseif {$k >= 16 && $k <= 21} { set l 25.0 } else { set l 24.75 }
    res xrb$k 0.35 $l [bx $k] $YB
}
# series joints: metal-1 bars between neighbouring pads
proc rjoin {k1 k2 where} {
    set y [expr {$where eq "t" ? [rtop xrb$k1] : [rbot xrb$k1]}]
    rect metal1 [expr {[bx $k1] - 0.125}] [expr {$y - 0.3}] [expr {[bx $k2] + 0.125}] [expr {$y + 0.3}]
}
foreach base {8 22} {
    for {set j 0} {$j < 7} {incr j} {
        rjoin [expr {$base + $j}] [expr {$base + $j + 1}] [expr {$j % 2 == 0 ? "b" : "t"}]
    }
}
rjoin 16 17 t
rjoin 20 21 t
rjoin 18 19 t
# RQ: 17 and 20 joined at the bottom on metal 2 (under RDE)
v1v [bx 17] -25.0
v1v [bx 20] -25.0
hw metal2 [expr {[bx 17] - 0.2}] [expr {[bx 20] + 0.2}] -25.0 0.15
# tops: vk (RK1 and RK2, up to the pair's vk track)
v1v [bx 15] 1.3
v1v [bx 22] 1.3
hw metal2 [expr {[bx 15] - 0.2}] 6.65 1.3 0.15
v2 6.4 1.3
vw metal3 6.4 1.05 72.57 0.15
v2 6.4 72.32
# vdd (RK1) and vss (RK2) to the centre trunks
v1v [bx 8] 2.0
hw metal2 [expr {[bx 8] - 0.2}] -10.15 2.0 0.15
v2 -10.4 2.0
v1v [bx 29] 2.0
hw metal2 5.35 [expr {[bx 29] + 0.2}] 2.0 0.15
v2 5.6 2.0
# RDE: te1 / te2 at the bottom to the trunks; RQ: sq to MQ, vss to the trunk
set yde [expr {[rbot xrb18] - 0.5}]
v1v [bx 18] $yde
hw metal2 -9.05 [expr {[bx 18] + 0.2}] $yde 0.15
v2 -8.8 $yde
v1v [bx 19] $yde
hw metal2 [expr {[bx 19] - 0.2}] 9.05 $yde 0.15
v2 8.8 $yde
v1v [bx 21] -25.0
hw metal2 [expr {[bx 21] - 0.2}] 5.85 -25.0 0.15
v2 5.6 -25.0
v1v [bx 16] -25.0
hw metal2 -18.35 [expr {[bx 16] + 0.2}] -25.0 0.15
# RLB (sb3) on the centre line between the bank and the loads
res xrlb 1.41 14.4 0 14.0
v1v 0 [expr {[rtop xrlb] - 0.3}]
vw metal2 0 [expr {[rtop xrlb] - 0.5}] 26.71 0.15
v1v 0 [expr {[rbot xrlb] + 0.2}]
hw metal2 -0.3 5.85 [expr {[rbot xrlb] + 0.2}] 0.15
v2 5.6 [expr {[rbot xrlb] + 0.2}]

# ---- CMFB: error pair ME1/ME2 (own wells: te1, te2), diode loads MD1/MD2, MXI, MQ, CIa/CIb ---
mos xme1 pfet_01v8_lvt 4 1 6 -6.0 -32.0
mos xme2 pfet_01v8_lvt 4 1 6 6.0 -32.0
foreach {s n t d} {-1 xme1 te1 dm 1 xme2 te2 cmo} {
    set xt [expr {$s * 10.9}]
    tap nsd nsc [expr {$xt - 0.25}] -34.0 [expr {$xt + 0.25}] -30.0
    rect nwell [expr {min($xt + $s * 0.43, $s * 1.8)}] -34.505 [expr {max($xt + $s * 0.43, $s * 1.8)}] -29.495
    rails $n 0 $t -33.0
    hw metal2 [expr {$s * 8.55}] [expr {$s * 11.15}] -33.0 0.15
    via1 $xt -33.0
    rails $n 1 $d -31.0
    hw metal2 [expr {$s * 1.0}] [expr {$s * 2.2}] -31.0 0.15
    gbar $n t
}
v2 -8.8 -33.0
v2 8.8 -33.0
mos xmd1 nfet_01v8_lvt 2 2 4 -6.0 -38.0
mos xmd2 nfet_01v8_lvt 2 2 4 6.0 -38.0
mos xmxi nfet_01v8_lvt 2 2 2 -14.6 -38.0
mos xmq nfet_01v8_lvt 2 2 1 -19.4 -38.0
foreach {s n d} {-1 xmd1 dm 1 xmd2 cmo} {
    rails $n 0 vss -38.6
    rails $n 1 $d -37.4
    hw metal2 [expr {$s * 1.0}] [expr {$s * 2.0}] -37.4 0.15
    gbar $n t
    rect metal1 [expr {$s * 1.0}] [expr {[gtop $n] - 0.115}] [expr {$s * 2.0}] [expr {[gtop $n] + 0.115}]
    v1h [expr {$s * 1.2}] [gtop $n]
    vw metal2 [expr {$s * 1.2}] -37.55 -30.85 0.15
}
hw metal2 -11.0 11.0 -38.6 0.15
foreach x {-5.6 5.6} { v2 $x -38.6 }
# MXI: vss (even), cmi2 (odd, to the trunk), gate cmi; MQ: vb3 (left strip), sq (right), gate cmi2
rails xmxi 0 vss -38.6
hw metal2 -16.0 -11.0 -38.6 0.15
rails xmxi 1 cmi2 -38.0
hw metal2 -14.9 -7.75 -38.0 0.15
v2 -8.0 -38.0
gbar xmxi t
v1h -14.6 [gtop xmxi]
hw metal2 -14.8 -6.15 [gtop xmxi] 0.15
v2 -6.4 [gtop xmxi]
# MQ: sq on its left strip (down to the sq line at -25.0), vb3 on its right strip (to the trunk)
sv xmq {0} -38.6
vw metal2 [sx xmq 0] -38.85 -24.85 0.15
hw metal2 -18.35 [expr {[sx xmq 0] - 0.15}] -25.0 0.15
sv xmq {1} -37.4
vw metal2 [sx xmq 1] -37.65 -35.85 0.15
hw metal2 [expr {[sx xmq 1] - 0.15}] -10.95 -36.0 0.15
v2 -11.2 -36.0
gbar xmq t
gbar xmq b
vw metal1 [gx xmq 0] [gbot xmq] -39.9 0.13
v1v [gx xmq 0] -39.9
hw metal2 [expr {[gx xmq 0] - 0.2}] -7.75 -39.9 0.15
v2 -8.0 -39.9
# p-tap under the row (vss)
tap psd psc -22.0 -40.75 12.0 -40.25
foreach x {-5.6 5.6} { v1v $x -40.5; v2 $x -40.5 }


# ---- Centre trunks (metal 3) from the bias mirror to the loads, the bank and the CMFB -----------
# x: vb3 -11.2, vdd -10.4 and 10.4, ibias -9.6, te1 -8.8, cmi2 -8.0, cmi -6.4, vss -5.6 and 5.6,
# vk 6.4, modeb 7.2, mode 8.0, te2 8.8. Between the loads and the pair (y 64 to 66.3) metal-2
# jogs join the straps and take vb3 and cmi out to the loads' straps; metal-4 tracks take ibias,
# mode and vdd out to the output stages.
vw metal3 -11.2 -36.25 186.75 0.15
hw metal2 -13.3 -10.95 186.5 0.15
v2 -11.2 186.5
foreach x {-10.4 10.4} { vw metal3 $x -42.2 190.75 0.15 }
v2 -10.4 187.0
v2 10.4 190.5
vw metal3 -9.6 64.35 200.05 0.15
v2 -9.6 199.8
hw metal2 -9.05 -7.9 195.0 0.15
foreach x {-8.8 8.8} { vw metal3 $x -33.25 195.25 0.15; v2 $x 195.0 }
hw metal2 7.9 9.05 195.0 0.15
hw metal2 -8.25 0.8 193.0 0.15
vw metal3 -8.0 -42.5 193.25 0.15
v2 -8.0 193.0
vw metal3 -6.4 -36.95 65.2 0.15
foreach x {-5.6 5.6} {
    vw metal3 $x -40.75 156.75 0.15
    v3 $x 156.4
    hw metal4 [expr {$x < 0 ? -14.3 : 5.6}] [expr {$x < 0 ? -5.6 : 14.3}] 156.4 0.2
    v1v $x 25.15
    v2 $x 25.15
}
vw metal3 5.6 156.4 203.25 0.15
vw metal3 7.2 66.35 179.05 0.15
v2 7.2 178.8
v3 7.2 99.9
vw metal3 8.0 65.05 204.0 0.15
v3 8.0 99.2
v3 8.0 65.3
# modeb: MIp's and MIn's drains on a vertical at 2.4, to the modeb trunk at 178.8
hw metal2 2.25 7.45 178.8 0.15
vw metal2 2.4 178.65 203.15 0.15
# mode: MIp's bottom gate bar, MIn's top bar
v1h 3.5 [gbot xmip]
hw metal2 3.3 8.25 [gbot xmip] 0.15
v2 8.0 [gbot xmip]
mos xmin nfet_01v8 1 0.15 1 3.5 203.0
gbar xmin t
gbar xmin b
sv xmin {0} 202.85
hw metal2 2.25 [expr {[sx xmin 0] + 0.13}] 202.85 0.2
v1h 3.5 [gtop xmin]
hw metal2 3.3 8.25 [gtop xmin] 0.15
v2 8.0 [gtop xmin]
tap psd psc 5.35 202.3 5.85 203.7
sv xmin {1} 203.15
hw metal2 [expr {[sx xmin 1] - 0.13}] 5.85 203.15 0.2
v1v 5.6 203.15
v2 5.6 203.15
vw metal3 5.6 202.3 203.4 0.15
# the gap between the loads and the pair
foreach {net y} {vb3 64.45 cmi 64.95} {
    hw metal2 [expr {$lstrapL($net) - 0.25}] [expr {$lstrapR($net) + 0.25}] $y 0.15
    foreach x [list $lstrapL($net) $lstrapR($net)] { v2 $x $y; vw metal3 $x 63.0 $y 0.15 }
}
v2 -11.2 64.45
v2 -6.4 64.95
foreach {net y} {n1p 65.45 n1n 65.95} {
    foreach {xl xp} [list $lstrapL($net) $pstrapL($net) $lstrapR($net) $pstrapR($net)] {
        hw metal2 [expr {min($xl, $xp) - 0.25}] [expr {max($xl, $xp) + 0.25}] $y 0.15
        v2 $xl $y
        v2 $xp $y
        vw metal3 $xl 63.0 $y 0.15
        vw metal3 $xp $y 67.2 0.15
    }
}
hw metal4 -68.2 68.2 66.0 0.15
hw metal4 -59.0 59.0 64.6 0.15
hw metal4 -45.6 45.6 65.3 0.15
hw metal4 -72.0 72.0 66.7 0.15
v3 -10.4 66.0
v3 10.4 66.0
v3 -9.6 64.6
v3 7.2 66.7
foreach s {-1 1} {
    if {$s < 0} { set m7 xm7; set msl xmsw5; set msw xmsw7 } else { set m7 xm8; set msl xmsw6; set msw xmsw8 }
    set j [expr {$s < 0 ? 6 : 7}]
    set x [gx $m7 $j]
    v1h $x [gtop $m7]; v2 $x [gtop $m7]; vw metal3 $x [gtop $m7] 64.6 0.15; v3 $x 64.6
    # mode to MSW5 / MSW6 (metal 4 at 65.3), modeb to MSW7 / MSW8 (metal 4 at 66.7)
    set j [expr {$s < 0 ? 1 : 0}]
    set x [gx $msl $j]
    v1h $x [gtop $msl]; v2 $x [gtop $msl]; vw metal3 $x [gtop $msl] 65.3 0.15; v3 $x 65.3
    set j [expr {$s < 0 ? 2 : 1}]
    set x [gx $msw $j]
    vw metal1 $x [gtop $msw] 66.7 0.13
    up4 $x 66.7
    set x [expr {$s * 68.0}]
    v1v $x 62.0; v2 $x 62.0; vw metal3 $x 62.0 66.0 0.15; v3 $x 66.0
}


# the vdd trunks reach the well's tap ring at its top
foreach x {-10.4 10.4} { vw metal3 $x 190.5 201.0 0.15; v1v $x 200.75; v2 $x 200.75 }
# CF1's bottom plate sits on the pair's inp strap (inn on the right)
vw metal3 -27.6 99.0 102.5 0.15
vw metal3 27.6 99.0 102.5 0.15
# ME1's gate (vcm) and ME2's gate (cms, from the metal-4 line at 8.0)
foreach {x net} {-4.8 vcm 4.8 cms} {
    v1h $x [gtop xme1]
    v2 $x [gtop xme1]
}
vw metal3 -4.8 [gtop xme1] -27.5 0.15
vw metal3 4.8 [gtop xme1] 8.2 0.15
v3 4.8 8.0
# CIa (vdd / cmi2) and CIb (cmi2 / vss) below the CMFB
cap xcia 17 12 -11.0 -50.0 0
cap xcib 17 12 11.0 -50.0 0
v3 -10.4 -42.0
vw metal4 -10.4 -44.5 -42.0 0.3
v3 -8.0 -42.2
hw metal4 -8.2 11.3 -42.2 0.2
vw metal4 -1.83 -44.0 -42.0 0.24
vw metal4 11.0 -44.5 -42.0 0.3
vw metal3 5.6 -41.75 -40.25 0.2
v3 5.6 -41.3
hw metal4 5.4 20.41 -41.3 0.2
vw metal4 20.17 -44.0 -41.1 0.24

# ---- Ports (labels on metal in the top cell) ----------------------------------------------
pin inp metal3 -27.6 80.0
pin inn metal3 27.6 80.0
pin outp metal3 -46.5 40.0
pin outn metal3 46.5 40.0
pin fbp metal4 -78.7 85.0
pin fbn metal4 78.7 85.0
pin cmo metal2 1.2 -34.0
pin cmi metal3 -6.4 10.0
pin vcm metal3 -4.8 -28.0
pin ibias metal3 -9.6 150.0
pin mode metal3 8.0 150.0
pin vdd metal3 -10.4 150.0
pin vss metal3 -5.6 150.0

select top cell
puts "tia: bounding box [box values] (internal units of 5 nm)"
file mkdir [file dirname $out]
gds write $out
# Magic's own DRC while drawing (LAYOUT_DRC=1), after the GDS is written: a DRC style change
# before `gds write` drops the resistors' rpm layer from the output
if {[info exists env(LAYOUT_DRC)]} {
    drc euclidean on
    drc style drc(full)
    drc check
    drc catchup
    puts "DRC errors: [drc list count total]"
    foreach {why boxes} [drc listall why] { puts "DRC: $why ([llength $boxes]) [lrange $boxes 0 2]" }
}
quit -noprompt
