# cap_s1: the sampling and feedback capacitors of stage 1 (CSP CFP CSN CFN, cap_mim_m3_1 7 x 7 um, 100 fF
# each) in common centroid, inside a ring of twelve dummy capacitors: a 4 x 4 array of equal units.
#
#   row 3   D    D    D    D          Cs on one diagonal, Cf on the other; the P side is column 1, the N side
#   row 2   D   CFP  CSN   D          column 2. A gradient in y moves each side's Cs/Cf ratio by the same amount
#   row 1   D   CSP  CFN   D          with opposite signs, so it cancels in the differential residue; a
#   row 0   D    D    D    D          gradient in x does not touch either ratio. The dummies give every unit
#                                     the same neighbours.
# The two left columns are mirrored, so that the bottom-plate strips of each side face outwards and the
# array is a mirror image about its centre line. All exits leave at the bottom edge on metal4, in the gaps
# between units: BFP BSP in the gap left of column 1, TP TN in the centre gap, BFN BSN in the gap right of
# column 2 (left to right: BFP BSP TP TN BFN BSN, mirror images of each other). Each side's top plates join
# across the gap between rows 1 and 2 (one metal4 bar) and reach the centre gap there.
# Dummies: top plate tied to bottom plate, bottom plates joined on metal3 around the ring, tied to VSS.
# The MIM top plate (c0, capm, metal4) is the TP/TN side, as the schematic has it.
source [file join [file dirname [info script]] lib.tcl]

set cell cap_s1
lf::start $cell
lf::reset
set W 7; set L 7
foreach {c bb plate strip} [lf::capgeom $W $L] break
foreach {bx1 by1 bx2 by2} $bb break
set gap 2.0
set px [expr {$bx2 - $bx1 + $gap}]
set py [expr {$by2 - $by1 + $gap}]
proc X {col} { return [expr {($col - 1.5) * $::px}] }
proc Y {row} { return [expr {($row - 1.5) * $::py}] }
set name(1,1) CSP; set name(1,2) CFP; set name(2,1) CFN; set name(2,2) CSN
for {set col 0} {$col < 4} {incr col} {
    for {set row 0} {$row < 4} {incr row} {
        set n [expr {[info exists name($col,$row)] ? "X$name($col,$row)" : "XD${col}${row}"}]
        lf::mim $n $W $L [X $col] [Y $row] [expr {$col < 2}]
        set unit($col,$row) $n
    }
}
set ybot [expr {[Y 0] + $by1 - 1.0}]
set g01 [expr {([Y 0] + [Y 1]) / 2.0}]
set g12 [expr {([Y 1] + [Y 2]) / 2.0}]
# free lanes between columns (metal4): left of column 1, centre, right of column 2
set lane01 [expr {([lindex $lf::pin($unit(0,0),top) 2] + [lindex $lf::pin($unit(1,0),bot) 0]) / 2.0}]
set lanec 0.0
set lane23 [expr {([lindex $lf::pin($unit(2,0),bot) 2] + [lindex $lf::pin($unit(3,0),top) 0]) / 2.0}]

# top plates: each side's two plates joined across the gap between rows 1 and 2, then along the centre gap
foreach {net col xt} [list TP 1 [expr {$lanec - 0.6}] TN 2 [expr {$lanec + 0.6}]] {
    set a $lf::pin($unit($col,1),top); set b $lf::pin($unit($col,2),top)
    lf::rect metal4 [lindex $a 0] [lindex $a 3] [lindex $a 2] [lindex $b 1]
    lf::path metal4 0.6 [list [expr {$col == 1 ? [lindex $a 2] : [lindex $a 0]}] $g12 $xt $g12 $xt $ybot]
    set pinxy($net) [list $xt $ybot]
}
# bottom plates: from each strip into a row gap, across to its track in the lane, down to the edge
proc strip {u} { set s $lf::pin($u,bot); return [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}] }
foreach {net col row yg xt} [list BSP 1 1 $g01 [expr {$lane01 + 0.55}]  BFP 1 2 $g12 [expr {$lane01 - 0.55}] \
                                  BFN 2 1 $g01 [expr {$lane23 - 0.55}]  BSN 2 2 $g12 [expr {$lane23 + 0.55}]] {
    set xs [strip $unit($col,$row)]
    lf::path metal4 0.5 [list $xs [Y $row] $xs $yg $xt $yg $xt $ybot]
    set pinxy($net) [list $xt $ybot]
}
# dummies: top plate to own strip by a metal4 bar along the unit's top edge; bottom plates joined on metal3
foreach key [array names unit] {
    set n $unit($key)
    if {![string match XD* $n]} continue
    set t $lf::pin($n,top); set s $lf::pin($n,bot)
    lf::rect metal4 [expr {min([lindex $t 0], [lindex $s 0])}] [expr {[lindex $t 3] - 0.8}] \
        [expr {max([lindex $t 2], [lindex $s 2])}] [lindex $t 3]
}
set ring {0 0 1 0 2 0 3 0 3 1 3 2 3 3 2 3 1 3 0 3 0 2 0 1 0 0}
for {set k 0} {$k < [llength $ring] - 2} {incr k 2} {
    foreach {c0 r0 c1 r1} [lrange $ring $k [expr {$k + 3}]] break
    if {$r0 == $r1} {
        lf::rect metal3 [expr {min([X $c0],[X $c1])}] [expr {[Y $r0] - 0.6}] [expr {max([X $c0],[X $c1])}] [expr {[Y $r0] + 0.6}]
    } else {
        lf::rect metal3 [expr {[X $c0] - 0.6}] [expr {min([Y $r0],[Y $r1])}] [expr {[X $c0] + 0.6}] [expr {max([Y $r0],[Y $r1])}]
    }
}
# VSS on the strip of the bottom-left dummy, carried to the bottom edge
set xv [strip $unit(0,0)]
lf::path metal4 0.6 [list $xv [Y 0] $xv $ybot]
set pinxy(VSS) [list $xv $ybot]
foreach net {BFP BSP TP TN BFN BSN VSS} {
    foreach {x y} $pinxy($net) break
    lf::port $net $x $y metal4
}
lf::finish $cell $::env(LAYOUT_OUT)
quit -noprompt
