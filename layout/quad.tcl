# quad: layout of the livmix mixing quad (four nfet_01v8_lvt, W = 12 um as 6 fingers of
# 2 um, L = 0.15 um), drawn by Magic in batch from the kit's device generator. Units: um.
#
# Floorplan (x to the right, y up; channel centre at y = 0):
#   gate tracks (metal2)  g_n  5.10 / g_p  4.55
#   row 1 (gate contacts on top)    A B C D D C B A A B C D   + a dummy at each end
#   channel tracks (metal2) s_p 1.375, s_n 0.825, d_p 0.275, d_n -0.275, s_n -0.825, s_p -1.375
#   row 2 (gate contacts below)     D C B A A B C D D C B A   + a dummy at each end
#   gate tracks (metal2)  g_n -4.55 / g_p -5.10
# A = M1 (d_p, g_p, s_p), B = M2 (d_n, g_n, s_p), C = M3 (d_n, g_p, s_n), D = M4 (d_p, g_n, s_n).
# Every device has three fingers in each row and the same centroid (the array's centre); each
# finger is its own diffusion island, so every finger has the same length-of-diffusion stress.
# In each column the two rows' fingers share a drain net (A over D, B over C), so one metal1
# strip runs through the channel from row to row: d_p and d_n cross the same tracks equally
# often. Of the source tracks, the two s_n lie next to d_p and to d_n, and the two s_p two
# tracks from each, so neither source net sees more of one drain than of the other.
source [file join [file dirname [info script]] common.tcl]

set out build/layout/quad.gds
if {[info exists env(LAYOUT_OUT)]} { set out $env(LAYOUT_OUT) }

set row1 {A B C D D C B A A B C D}
set row2 {D C B A A B C D D C B A}
array set dnet {A d_p B d_n C d_n D d_p}
array set gnet {A g_p B g_n C g_p D g_n}
array set snet {A s_p B s_p C s_n D s_n}

set pitch 1.1
set y1 2.88 ;# row 1 device origins (channel centre of the finger)
set y2 -2.88
array set track1 {s_p 1.375 s_n 0.825}
array set track2 {s_p -1.375 s_n -0.825}
array set dtrack {d_p 0.275 d_n -0.275}
array set gtrack1 {g_p 4.55 g_n 5.10}
array set gtrack2 {g_n -4.55 g_p -5.10}
set tw 0.15 ;# half width of a metal2 track

load quad
snap internal

# One single-finger device with its origin (channel centre) at (x, y); TOP: gate contact above.
proc finger {name x y top} {
    box [expr {$x - 0.365}]um [expr {$y - 1.285}]um [expr {$x - 0.365}]um [expr {$y - 1.285}]um
    if {$top} {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w 2 l 0.15 nf 1 guard 0 topc 1 botc 0
    } else {
        magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt $name w 2 l 0.15 nf 1 guard 0 topc 0 botc 1
    }
}

# Active fingers: source strip (left) to its source track, drain strip (right) through the
# channel to its drain track, gate strip to its gate track.
for {set i 0} {$i < 12} {incr i} {
    set x [expr {$i * $pitch}]
    set a [lindex $row1 $i]
    set b [lindex $row2 $i]
    if {$dnet($a) ne $dnet($b)} { error "column $i: rows $a and $b have different drains" }
    finger r1c$i $x $y1 1
    finger r2c$i $x $y2 0
    set xs [expr {$x - 0.22}]
    set xd [expr {$x + 0.22}]
    # drain: one strip from row 1's diffusion to row 2's
    rect metal1 [expr {$xd - 0.13}] -1.725 [expr {$xd + 0.13}] 1.725
    via1 $xd $dtrack($dnet($a))
    # sources
    set t $track1($snet($a))
    rect metal1 [expr {$xs - 0.13}] [expr {$t - 0.165}] [expr {$xs + 0.13}] 1.725
    via1 $xs $t
    set t $track2($snet($b))
    rect metal1 [expr {$xs - 0.13}] -1.725 [expr {$xs + 0.13}] [expr {$t + 0.165}]
    via1 $xs $t
    # gates
    set t $gtrack1($gnet($a))
    rect metal1 [expr {$x - 0.145}] 4.115 [expr {$x + 0.145}] [expr {$t + 0.165}]
    via1 $x $t
    set t $gtrack2($gnet($b))
    rect metal1 [expr {$x - 0.145}] [expr {$t - 0.165}] [expr {$x + 0.145}] -4.115
    via1 $x $t
}

# Dummies at the row ends: gate, source and drain joined by a metal1 bar and tied to the
# p-well tap ring (vcm).
foreach {i side} {-1 -1 12 1} {
    set x [expr {$i * $pitch}]
    finger r1d$i $x $y1 1
    finger r2d$i $x $y2 0
    rect metal1 [expr {$x - 0.335}] 3.6 [expr {$x + 0.335}] 4.115
    rect metal1 [expr {$x - 0.335}] -4.115 [expr {$x + 0.335}] -3.6
    if {$side < 0} {
        rect metal1 -2.0 3.7 [expr {$x - 0.335}] 4.0
        rect metal1 -2.0 -4.0 [expr {$x - 0.335}] -3.7
    } else {
        rect metal1 [expr {$x + 0.335}] 3.7 14.1 4.0
        rect metal1 [expr {$x + 0.335}] -4.0 14.1 -3.7
    }
}

# Channel tracks, and the joins of each source net's two tracks at both ends (metal1).
foreach t {1.375 0.825 0.275 -0.275 -0.825 -1.375} {
    rect metal2 -1.75 [expr {$t - $tw}] 13.85 [expr {$t + $tw}]
}
foreach {x net} {-1.45 s_p 13.55 s_p -0.85 s_n 12.95 s_n} {
    set ta $track1($net)
    set tb $track2($net)
    rect metal1 [expr {$x - 0.13}] [expr {$tb - 0.165}] [expr {$x + 0.13}] [expr {$ta + 0.165}]
    via1 $x $ta
    via1 $x $tb
}

# Gate tracks, and the joins of each gate net's two tracks at both ends (metal3).
foreach t {4.55 5.10 -4.55 -5.10} {
    rect metal2 -2.55 [expr {$t - $tw}] 14.65 [expr {$t + $tw}]
}
foreach {x net} {-2.3 g_p 14.4 g_p -1.6 g_n 13.7 g_n} {
    set ta $gtrack1($net)
    set tb $gtrack2($net)
    rect metal3 [expr {$x - 0.2}] [expr {min($ta, $tb) - 0.2}] [expr {$x + 0.2}] [expr {max($ta, $tb) + 0.2}]
    via2 $x $ta
    via2 $x $tb
}

# Wells: the p-well (body, vcm) with its tap ring, inside a deep n-well; the n-well ring on the
# deep n-well's edge (0.5 um outside, 1.1 um inside) carries the vdd tap.
tapring psd psc -2.0 -5.5 14.1 5.5 0.5
rect dnwell -4.1 -7.6 16.2 7.6
ring nwell -3.0 -6.5 15.1 6.5 1.6
tapring nsd nsc -3.55 -7.05 15.65 7.05 0.5

# Ports, on metal, at the left end.
pin d_p metal2 -1.4 0.275
pin d_n metal2 -1.4 -0.275
pin s_p metal2 -1.1 1.375
pin s_n metal2 -1.1 0.825
pin g_p metal2 -2.0 4.55
pin g_n metal2 -2.0 5.10
pin vcm metal1 -2.05 0
pin vdd metal1 -3.6 0

select top cell
puts "quad: bounding box [box values] (internal units of 5 nm)"
file mkdir [file dirname $out]
gds write $out
quit -noprompt
