# comparator_s1: the stage-1 comparator (INP INN RST RSTB LAT Q QB IBIAS VDD VSS): reset two-stage
# preamplifier, StrongARM latch, buffered NOR SR latch. Redraw it by editing this script alone: the top level
# finds its ports by label.
#
#   VDD rail 1, well taps
#   P4  bleed units, gates down          } the PMOS bleed array: 24 units W/L = 1/10, gate VPB, sources on the
#   --  channel Pb                       } VDD rails, four rows of six (below). Rows 1 and 3 sit 2 um right of
#   P3  bleed units, gates up            } rows 0 and 2, so that no drain of one row lines up with one of the
#   VDD rail 2, well taps                } row across the channel.
#   P2  bleed units, gates down
#   --  channel Pa
#   P1  bleed units, gates up
#   VDD rail 3, well taps
#   C   latch, SR-latch and reset PMOS, gates down
#   --  channel M: the preamplifier's outputs at the bottom (O2N O1N VPB O1P O2P between two VDD tracks, each
#       side with the same neighbours), the latch and SR nodes, the clocks LAT RST RSTB at the top
#   B   NMOS: SR latch and buffers, latch (ML3 ML4 ML1 ML2 MLT), resets MS2N MS1N, followers MF2A MF2B, MF1 in
#       two units a side (ABBA), second pair M2 in two units a side (ABBA), gates up
#   substrate tap row (VSS)
#   --  channel A: IBIAS VPB T1 O1N O1P T2
#   A   NMOS unit bank L = 4 (MT1A MT2A MT1B MB MTR MT1C MT2B MT1D: both tails' centroids at the bank's centre,
#       between the mirror's MB and MTR), gates up, sources on the VSS rail; input pair M1 in two units a side
#       (ABBA), gates down
#   --  channel H: INN INP and a VSS shield (VSS.h) alone, the held tracks as long as each other, each with the
#       other and one VSS line beside it; the ports INP INN sit on them, 8.4 um apart and symmetric about the
#       pair's centre, for the hold network below the comparator
#   VSS rail 0, substrate taps
# The clocks (RST RSTB LAT) enter from the comb at the left edge into the top of channel M, two rows and
# three channels away from the held inputs; nothing but INP and INN runs in channel H.
# Devices the schematic draws as one (M1A W = 8, M2A W = 4, MF1A W = 4) are two equal parallel units here.
#
# Bleed array (row 0 at the bottom; A = O1N, B = O1P, C = O2N, D = O2P, R = VPB, the reference diode):
#   row 3   A B A C D B       A and B have one centroid, C and D another (both within 0.3 unit of the
#   row 2   B A R A B R       array's centre); each row holds as many A as B; A and B each have two units at
#   row 1   C B R D A R       the row ends. Every unit's source is on its left, its drain on its right.
#   row 0   D A B B C A
source [file join [file dirname [info script]] lib.tcl]

set cell comparator_s1
lf::start $cell
lf::reset
set yss 0

# ---------------------------------------------------------------- row A and channel H
set n4 {nfet_01v8 4 4}
set yA 3.0
lf::track INN.h 0.75
lf::track INP.h 1.5
lf::track VSS.h 2.25
set bank {MT1A MT2A MT1B MB MTR MT1C MT2B MT1D}
set devs {}; set k 0
foreach d $bank { lappend devs [list $d {*}$n4 top [expr {5.0 * $k}]]; incr k }
set extb [lf::row bot $yA $devs]
set xp 42.0
set pair {M1Aa M1Ba M1Bb M1Ab}
set devs {}; set k 0
foreach d $pair { lappend devs [list $d {*}$n4 bot [expr {$xp + 5.0 * $k}]]; incr k }
set extp [lf::row bot $yA $devs]
set chA {IBIAS.a VPB.a T1 O1N.a O1P.a T2}
set ytopA [lf::channel [expr {max([lindex $extb 1], [lindex $extp 1]) + 0.45}] $chA]
set r "rail:$yss"
lf::connect [list \
    [list MT1A $r T1 IBIAS.a] [list MT2A $r T2 IBIAS.a] [list MT1B $r T1 IBIAS.a] [list MB $r IBIAS.a IBIAS.a] \
    [list MTR $r VPB.a IBIAS.a] [list MT1C $r T1 IBIAS.a] [list MT2B $r T2 IBIAS.a] [list MT1D $r T1 IBIAS.a] \
    {M1Aa T1 O1N.a INP.h} {M1Ba T1 O1P.a INN.h} {M1Bb T1 O1P.a INN.h} {M1Ab T1 O1N.a INP.h}]
# the two held inputs' tracks span the same length; so do the first stage's outputs in channel A
set xh1 [expr {[lf::gx M1Aa] - 0.5}]; set xh2 [expr {[lf::gx M1Ab] + 0.5}]
foreach k {INN.h INP.h VSS.h} { lf::reach $k $xh1; lf::reach $k $xh2 }
# VSS.h shields INP's track from the pair's gate pads above it, as VSS rail 0 does INN's from below: each held
# track then has the other and one VSS line beside it. It meets the rail at its right end.
set xs [expr {$xh2 + 0.6}]
lf::reach VSS.h $xs
lf::via1 $xs $lf::trk(VSS.h)
lf::via1 $xs $yss
lf::path metal2 0.26 [list $xs $yss $xs $lf::trk(VSS.h)]
lappend lf::segs [list $xs [expr {$yss - 0.16}] [expr {$lf::trk(VSS.h) + 0.16}] VSS]
# ports on their tracks, symmetric about the pair's centre, 8.4 um apart (the hold network's pitch)
set xc [expr {([lf::gx M1Aa] + [lf::gx M1Ab]) / 2.0}]
lf::comb INP.h INP [expr {$xc - 4.2}] $lf::trk(INP.h)
lf::comb INN.h INN [expr {$xc + 4.2}] $lf::trk(INN.h)

# ---------------------------------------------------------------- tap row, row B, channel M, row C
# Rows B and C are placed by lf::autorow: each device at the first x from its wish where its verticals into
# channel M keep clear of those drawn before.
set ytapB [expr {$ytopA + 0.6}]
set ns {nfet_01v8 0.84 0.15}
set n2 {nfet_01v8 2 2}
set rB "rail:$ytapB"
set rowB [list \
    [list MSN1 {*}$ns top 1 $rB Q SBI 0.8] [list MSN2 {*}$ns top 3 $rB Q QB 0.8] \
    [list MSN3 {*}$ns top 5 $rB QB SAI 0.8] [list MSN4 {*}$ns top 7 $rB QB Q 0.8] \
    [list MIAN nfet_01v8 0.42 0.15 top 9 $rB SAI OUTA 0.8] [list MIBN nfet_01v8 0.42 0.15 top 11 $rB SBI OUTB 0.8] \
    [list ML3 nfet_01v8 1 0.3 top 13 X1 OUTA OUTB 0.8] [list ML4 nfet_01v8 1 0.3 top 15 X2 OUTB OUTA 0.8] \
    [list ML1 nfet_01v8 3 1 top 17.5 LT X1 O2P.m 0] [list ML2 nfet_01v8 3 1 top 20.5 LT X2 O2N.m 0] \
    [list MLT nfet_01v8 2 0.15 top 23 $rB LT LAT 0.8] \
    [list MS2N nfet_01v8_lvt 0.42 0.35 top 25.5 O2N.m O2P.m RST 0.8] \
    [list MS1N nfet_01v8_lvt 0.42 0.35 top 27.5 O1N.m O1P.m RST 0.8] \
    [list MF2A {*}$n2 top 30.5 O2N.m VDD.m VDD.m 0] [list MF2B {*}$n2 top 33.5 O2P.m VDD.m VDD.m 0] \
    [list MF1Aa {*}$n2 top 36.5 O1N.m VDD.m VDD.m 0] [list MF1Ba {*}$n2 top 39.5 O1P.m VDD.m VDD.m 0] \
    [list MF1Bb {*}$n2 top 42.5 O1P.m VDD.m VDD.m 0] [list MF1Ab {*}$n2 top 45.5 O1N.m VDD.m VDD.m 0] \
    [list M2Aa {*}$n2 top 48.5 T2 O2N.m O1P.m 0] [list M2Ba {*}$n2 top 51.5 T2 O2P.m O1N.m 0] \
    [list M2Bb {*}$n2 top 54.5 T2 O2P.m O1N.m 0] [list M2Ab {*}$n2 top 57.5 T2 O2N.m O1P.m 0]]
set yB [expr {$ytapB + 0.75}]
set ext [lf::rowext bot $yB $rowB]
set chM {VDD.m O2N.m O1N.m VPB.m O1P.m O2P.m VDD.n X1 X2 LT OUTA OUTB SAI SBI QP1 QP2 Q QB LAT RST RSTB}
set ytopM [lf::channel [expr {[lindex $ext 1] + 0.45}] $chM]
set ext [lf::autorow bot $yB $rowB 1.0]
set xBend [lf::cx M2Ab 1]

set ps {pfet_01v8 0.84 0.15}
set pr {pfet_01v8 0.5 0.15}
set yC [expr {$ytopM + 0.45}]
set rowC [list \
    [list MSP1 {*}$ps bot 2 - QP1 SBI 0.8] [list MSP2 {*}$ps bot 4 QP1 Q QB 0.8] \
    [list MSP3 {*}$ps bot 6 - QP2 SAI 0.8] [list MSP4 {*}$ps bot 8 QP2 QB Q 0.8] \
    [list MIAP pfet_01v8 0.42 0.15 bot 10 - SAI OUTA 0.8] [list MIBP pfet_01v8 0.42 0.15 bot 12 - SBI OUTB 0.8] \
    [list ML5 pfet_01v8 1 0.3 bot 14 - OUTA OUTB 0.8] [list ML6 pfet_01v8 1 0.3 bot 16 - OUTB OUTA 0.8] \
    [list MR1 {*}$pr bot 18 - OUTA LAT 0.8] [list MR2 {*}$pr bot 20 - OUTB LAT 0.8] \
    [list MR3 {*}$pr bot 22 - X1 LAT 0.8] [list MR4 {*}$pr bot 24 - X2 LAT 0.8] \
    [list MS2P pfet_01v8_lvt 0.42 0.35 bot 26 O2N.m O2P.m RSTB 0.8] \
    [list MS1P pfet_01v8_lvt 0.42 0.35 bot 28 O1N.m O1P.m RSTB 0.8]]
set ext [lf::rowext gbot $yC $rowC]
set ydd3 [expr {[lindex $ext 1] + 0.5 + 0.24}]
set rowC [lmap d $rowC { if {[lindex $d 6] eq "-"} { lreplace $d 6 6 rail:$ydd3 } else { set d } }]
lf::autorow gbot $yC $rowC 1.0

# ---------------------------------------------------------------- the bleed array
set pattern {{D A B B C A} {C B R D A R} {B A R A B R} {A B A C D B}}
array set unitnet {A O1N B O1P C O2N D O2P R VPB}
array set unitname {A MP1N B MP1P C MP2N D MP2P R MPR}
set pu {pfet_01v8 1 10}
set pitchP 11.2
set xa0 5.6
set chP {O2N O1N VPB O1P O2P}
# rows 0 and 1 round channel Pa, rows 2 and 3 round channel Pb; rails 3 (below row 0), 2, 1 (above row 3)
set used {}
proc unitname {letter} {
    global unitname used
    set suffix {A B C D E F G}
    foreach s $suffix {
        set n "$unitname($letter)$s"
        if {[lsearch $used $n] < 0} { lappend used $n; return $n }
    }
}
set ybot $ydd3
set arr {}; set conns {}
foreach {ra rb ch} {0 1 pa 2 3 pb} {
    set devs {}
    foreach row [list $ra $rb] {
        set shift [expr {$row % 2 ? 2.0 : 0.0}]
        set gate [expr {$row % 2 ? "bot" : "top"}]
        set lst {}; set c 0
        foreach letter [lindex $pattern $row] {
            set n [unitname $letter]
            lappend lst [list $n {*}$pu $gate [expr {$xa0 + $pitchP * $c + $shift}]]
            lappend arr [list $n $row $letter]
            incr c
        }
        set rowdevs($row) $lst
    }
    set ext [lf::row bot [expr {$ybot + 0.24 + 0.75}] $rowdevs($ra)]
    set keys {}
    foreach n $chP { lappend keys $n.$ch }
    set ytopch [lf::channel [expr {[lindex $ext 1] + 0.45}] $keys]
    set ext [lf::row gbot [expr {$ytopch + 0.45}] $rowdevs($rb)]
    set ytop [expr {[lindex $ext 1] + 0.5 + 0.24}]
    foreach d $rowdevs($ra) { lappend conns [list [lindex $d 0] rail:$ybot - VPB.$ch] }
    foreach d $rowdevs($rb) { lappend conns [list [lindex $d 0] rail:$ytop - VPB.$ch] }
    set rail($ch) [list $ybot $ytop]
    set ybot $ytop
}
set ydd2 [lindex $rail(pa) 1]
set ydd1 [lindex $rail(pb) 1]
lf::connect $conns
foreach u $arr {
    foreach {n row letter} $u break
    set ch [expr {$row < 2 ? "pa" : "pb"}]
    lf::sd $n 1 $unitnet($letter).$ch
}
# every array track spans the whole array
set xal [expr {$xa0 - 5.2}]; set xar [expr {$xa0 + $pitchP * 5 + 2.0 + 5.2}]
foreach ch {pa pb} { foreach n $chP { lf::reach $n.$ch $xal; lf::reach $n.$ch $xar } }

# ---------------------------------------------------------------- risers
# a metal2 riser between two tracks at the first free x from x0
proc riser {x0 a b} {
    set x [lf::freev $x0 $lf::trk($a) $lf::trk($b) [lf::net $a]]
    lf::riser $x $a $b
    return $x
}
# channel A to channel M, through row B: the first stage's outputs and VPB, left of the pair's columns
riser 30.0 O1N.a O1N.m
riser 30.0 O1P.a O1P.m
riser 12.0 VPB.a VPB.m
# channel M to Pa and Pa to Pb, right of row C
foreach n $chP {
    riser 31.0 $n.m $n.pa
    riser 31.0 $n.pa $n.pb
}
# the preamplifier's outputs in channels A and M as long as each other, pair by pair
foreach {a b} {O1N.a O1P.a O1N.m O1P.m O2N.m O2P.m} {
    foreach {a1 a2} $lf::ext($a) break
    foreach {b1 b2} $lf::ext($b) break
    foreach k [list $a $b] { lf::reach $k [expr {min($a1,$b1)}]; lf::reach $k [expr {max($a2,$b2)}] }
}
# the two VDD tracks round them as long as the longest, joined to VDD rail 3 at the right end
set xv [expr {$xBend + 1.0}]
foreach k {VDD.m VDD.n} {
    lf::reach $k [lindex $lf::ext(O2N.m) 0]
    lf::reach $k $xv
    lf::via1 $xv $lf::trk($k)
}
lf::via1 $xv $ydd3
lf::path metal2 0.26 [list $xv $lf::trk(VDD.m) $xv $ydd3]

# ---------------------------------------------------------------- rails, wells, joins, ports
set xr0 -3.5
set xr1 [expr {max($xar + 1.5, $xv + 1.5)}]
lf::taprow p $xr0 $yss $xr1
lf::taprow p $xr0 $ytapB $xr1 0.4
foreach y [list $ydd3 $ydd2 $ydd1] { lf::taprow n $xr0 $y $xr1 }
lf::rect nwell [expr {$xr0 - 0.3}] [expr {$ytopM + 0.25}] [expr {$xr1 + 0.3}] [expr {$ydd1 + 0.6}]
# VDD rails joined at the right end; the tap row joined to the VSS rail there
set xj [expr {$xr1 - 0.25}]
lf::rect metal2 [expr {$xj - 0.15}] $ydd3 [expr {$xj + 0.15}] $ydd1
foreach y [list $ydd3 $ydd2 $ydd1] { lf::via1 $xj $y }
lf::rect metal2 [expr {$xj - 0.15}] $yss [expr {$xj + 0.15}] $ytapB
lf::via1 $xj $yss
lf::via1 $xj $ytapB
# the comb at the left edge: IBIAS from channel A, the rest from channel M, each port at its own x and y
set k 0
foreach {key name y} [list IBIAS.a IBIAS $lf::trk(IBIAS.a) LAT LAT [expr {$lf::trk(VDD.m) + 1.0}] \
        RST RST [expr {$lf::trk(VDD.m) + 2.0}] RSTB RSTB [expr {$lf::trk(VDD.m) + 3.0}] \
        Q Q [expr {$lf::trk(VDD.m) + 4.0}] QB QB [expr {$lf::trk(VDD.m) + 5.0}]] {
    lf::comb $key $name [expr {-4.5 - 0.8 * $k}] $y
    incr k
}
lf::tracks 0.26
lf::rails $xr0 $xr1 $yss $ydd1
puts "metal2 conflicts: [lf::check]"
lf::finish $cell $::env(LAYOUT_OUT)
quit -noprompt
