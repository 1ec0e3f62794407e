# cap_s1: the sampling and feedback capacitors of stage 1 (CSP CFP CSN CFN, cap_mim_m3_1 7 x 7 um, 100 fF
# each) in common centroid, inside a ring of twelve dummy capacitors: a 4 x 4 array of equal units.
#
#   row 3   D    D    D    D          Cs on one diagonal, Cf on the other: each side's Cs/Cf ratio and the
#   row 2   D   CFN  CSN   D          P/N difference cancel a linear gradient in x and in y to first order
#   row 1   D   CSP  CFP   D          (each side's pair lies in one row, so a y gradient does not touch its
#   row 0   D    D    D    D          ratio at all). The dummies give every unit the same neighbours.
#
# Left two columns are mirrored, so that every bottom-plate strip faces outwards and the top plates of each
# row face each other across the centre gap, where one metal4 bar joins them: TP (row 1) and TN (row 2).
# Exits, all on metal4 in the gaps between units: TP, BSP, BFP leave at the bottom; TN, BFN, BSN at the top,
# mirror images of each other about the array's centre line, so that the P and N wires are alike.
# Dummies: top plate tied to bottom plate, bottom plates joined on metal3 around the ring, tied to VSS.
# The MIM top plate (c0, capm, metal4) is the TP/TN side, as the schematic has it.
source [file join [file dirname [info script]] lib.tcl]

set cell cap_s1
lf::start $cell
set W 7; set L 7
foreach {c bb plate strip} [lf::capgeom $W $L] break
foreach {bx1 by1 bx2 by2} $bb break
set gap 2.0
set px [expr {$bx2 - $bx1 + $gap}]
set py [expr {$by2 - $by1 + $gap}]
# unit centres: columns -1.5 .. 1.5 pitches around x = 0, rows likewise
proc X {col} { return [expr {($col - 1.5) * $::px}] }
proc Y {row} { return [expr {($row - 1.5) * $::py}] }
set name(1,1) CSP; set name(2,1) CFP; set name(1,2) CFN; set name(2,2) CSN
for {set col 0} {$col < 4} {incr col} {
    for {set row 0} {$row < 4} {incr row} {
        set n [expr {[info exists name($col,$row)] ? "X$name($col,$row)" : "XD${col}${row}"}]
        lf::mim $n $W $L [X $col] [Y $row] [expr {$col < 2}]
        set unit($col,$row) $n
    }
}
set mw 0.6   ;# metal4 wire width
set ybot [expr {[Y 0] + $by1 - 1.0}]
set ytop [expr {[Y 3] + $by2 + 1.0}]
# free metal4 lanes: centre of the gap between column c and c+1
proc lane {c} {
    set l [lindex $lf::pin($::unit($c,0),[expr {$c < 2 ? "top" : "bot"}]) 2]
    set r [lindex $lf::pin($::unit([expr {$c+1}],0),[expr {$c+1 < 2 ? "bot" : "top"}]) 0]
    return [expr {($l + $r) / 2.0}]
}
set rowgap01 [expr {([Y 0] + [Y 1]) / 2.0}]
set rowgap23 [expr {([Y 2] + [Y 3]) / 2.0}]

# top plates: TP joins CSP and CFP across the centre gap, TN joins CFN and CSN; each leaves along the centre lane
foreach {net row yend yg} [list TP 1 $ybot $rowgap01 TN 2 $ytop $rowgap23] {
    set a $lf::pin($unit(1,$row),top); set b $lf::pin($unit(2,$row),top)
    set yc [Y $row]
    lf::rect metal4 [expr {[lindex $a 2] - 0.5}] [lindex $a 1] [expr {[lindex $b 0] + 0.5}] [lindex $a 3]
    set xc [lane 1]
    lf::path metal4 $mw [list $xc $yc $xc $yend]
    set pinxy($net) [list $xc $yend]
}
# bottom plates: from each strip into the row gap, out to the lane beside the column, along it to the edge
foreach {net col row yend yg lanec} [list BSP 1 1 $ybot $rowgap01 0  BFP 2 1 $ybot $rowgap01 2 \
                                        BFN 1 2 $ytop $rowgap23 0  BSN 2 2 $ytop $rowgap23 2] {
    set s $lf::pin($unit($col,$row),bot)
    set xs [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
    set xl [lane $lanec]
    lf::path metal4 $mw [list $xs [Y $row] $xs $yg $xl $yg $xl $yend]
    set pinxy($net) [list $xl $yend]
}
# dummies: top plate to own strip (metal4 bar along the unit's outer top edge region), bottom plates joined on
# metal3 around the ring
foreach key [array names unit] {
    set n $unit($key)
    if {![string match XD* $n]} continue
    set t $lf::pin($n,top); set s $lf::pin($n,bot)
    set y1 [expr {[lindex $t 3] - 0.8}]; set y2 [lindex $t 3]
    lf::rect metal4 [expr {min([lindex $t 0], [lindex $s 0])}] $y1 [expr {max([lindex $t 2], [lindex $s 2])}] $y2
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
# VSS: on the strip of the bottom-left dummy, carried to the bottom edge
set s $lf::pin($unit(0,0),bot)
set xv [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
lf::path metal4 $mw [list $xv [Y 0] $xv $ybot]
set pinxy(VSS) [list $xv $ybot]
# ports: metal4 pads at the wire ends
foreach net {TP TN BSP BFP BSN BFN VSS} {
    foreach {x y} $pinxy($net) break
    lf::port $net $x $y metal4
}
lf::finish $cell $::env(LAYOUT_OUT)
quit -noprompt
