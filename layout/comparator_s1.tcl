# comparator_s1: the stage-1 comparator (INP INN LAT Q QB IBIAS VDD VSS): two-stage preamplifier, StrongARM
# latch, buffered NOR SR latch. Redraw it by editing this script alone: the top level finds its ports by label.
#
#   VDD rail 1, well taps
#   P1a  preamp loads, L = 20: MP1A MP1B MP1D MP1C (O1N and O1P in common centroid), gates down
#   --   channel Pa: VPB O1N O1P O2N O2P
#   P1b  MPR MP2A MP2B, L = 20, gates up, sources down to VDD rail 2
#   VDD rail 2, well taps
#   P2   latch and SR PMOS (right half), gates down, sources up to rail 2
#   --   channel M
#   N2   input pair M1A/M1B (two 4 um units each, ABBA), second pair M2A/M2B (two 3 um units each, ABBA),
#        clamps MF1A/B MF2A/B, latch NMOS ML1..ML4
#   --   substrate tap row, channel N
#   N1   tails and bias mirror on IBIAS (MT1A MB MT2 MT1B MTR), latch tail MLT, SR and inverter NMOS
#   VSS rail, substrate taps
# Devices the schematic draws as one (M1A W = 8, M2A W = 6) are two equal parallel units here.
source [file join [file dirname [info script]] lib.tcl]

set cell comparator_s1
lf::start $cell
lf::reset
set yss 0

# ---------------------------------------------------------------- N1
set n4 {nfet_01v8 4 4}
set ns {nfet_01v8 0.84 0.15}
set ext [lf::row bot [expr {$yss + 0.74}] [list \
    [list MT1A {*}$n4 top 0] [list MB {*}$n4 top 5] [list MT2 {*}$n4 top 10] [list MT1B {*}$n4 top 15] \
    [list MTR nfet_01v8 1.9 4 top 20] [list MLT nfet_01v8 2 0.15 top 24] \
    [list MSN1 {*}$ns top 26.5] [list MSN2 {*}$ns top 28.5] [list MSN3 {*}$ns top 30.5] [list MSN4 {*}$ns top 32.5] \
    [list MIAN nfet_01v8 0.42 0.15 top 34.5] [list MIBN nfet_01v8 0.42 0.15 top 36.5]]]
set chN {IBIAS.n T1 T2 VPB.n LT LAT.n Q.n QB.n SAI.n SBI.n OUTA.n OUTB.n INP INN}
set ytop [lf::channel [expr {[lindex $ext 1] + 0.45}] $chN]
set r "rail:$yss"
lf::connect [list \
    [list MT1A $r T1 IBIAS.n] [list MB $r IBIAS.n IBIAS.n] [list MT2 $r T2 IBIAS.n] [list MT1B $r T1 IBIAS.n] \
    [list MTR $r VPB.n IBIAS.n] [list MLT $r LT LAT.n 0.75] \
    [list MSN1 $r Q.n SBI.n 0.75] [list MSN2 $r Q.n QB.n 0.75] [list MSN3 $r QB.n SAI.n 0.75] [list MSN4 $r QB.n Q.n 0.75] \
    [list MIAN $r SAI.n OUTA.n 0.75] [list MIBN $r SBI.n OUTB.n 0.75]]
set ytap [expr {$ytop + 0.6}]

# ---------------------------------------------------------------- N2
set x0 42
proc at {dx} { return [expr {$::x0 + $dx}] }
set ext [lf::row bot [expr {$ytap + 0.75}] [list \
    [list M1Aa {*}$n4 top [at 0]] [list M1Ba {*}$n4 top [at 5]] [list M1Bb {*}$n4 top [at 10]] [list M1Ab {*}$n4 top [at 15]] \
    [list M2Aa nfet_01v8 3 2 top [at 19.5]] [list M2Ba nfet_01v8 3 2 top [at 23]] [list M2Bb nfet_01v8 3 2 top [at 26.5]] \
    [list M2Ab nfet_01v8 3 2 top [at 30]] \
    [list MF1A {*}$n4 top [at 35]] [list MF1B {*}$n4 top [at 40]] [list MF2A nfet_01v8 2 4 top [at 45]] \
    [list MF2B nfet_01v8 2 4 top [at 50]] \
    [list ML1 nfet_01v8 3 1 top [at 54.5]] [list ML2 nfet_01v8 3 1 top [at 57.5]] \
    [list ML3 nfet_01v8 1 0.3 top [at 60.5]] [list ML4 nfet_01v8 1 0.3 top [at 63]]]]
set xN2end [at 65]
set chM {O1N.m O1P.m O2N.m O2P.m X1 X2 OUTA.m OUTB.m VDD.m LAT.m Q.m QB.m QP1 QP2 SAI.m SBI.m VPB.m}
set ytopM [lf::channel [expr {[lindex $ext 1] + 0.45}] $chM]
lf::connect {
    {M1Aa O1N.m T1 INP} {M1Ab O1N.m T1 INP} {M1Ba O1P.m T1 INN} {M1Bb O1P.m T1 INN}
    {M2Aa O2N.m T2 O1P.m} {M2Ab O2N.m T2 O1P.m} {M2Ba O2P.m T2 O1N.m} {M2Bb O2P.m T2 O1N.m}
    {MF1A VDD.m O1N.m VDD.m} {MF1B VDD.m O1P.m VDD.m} {MF2A VDD.m O2N.m VDD.m} {MF2B VDD.m O2P.m VDD.m}
    {ML1 X1 LT O2P.m} {ML2 X2 LT O2N.m} {ML3 OUTA.m X1 OUTB.m 0.8} {ML4 OUTB.m X2 OUTA.m 0.8}
}
lf::taprow p -3.5 $ytap [expr {$xN2end + 1}] 0.4

# ---------------------------------------------------------------- P2 (over N1, left of N2's columns)
set ps {pfet_01v8 0.84 0.15}
set x0 1
set ext [lf::row gbot [expr {$ytopM + 0.45}] [list \
    [list ML5 pfet_01v8 1 0.3 bot $x0] [list ML6 pfet_01v8 1 0.3 bot [expr {$x0+2}]] \
    [list MR1 pfet_01v8 0.5 0.15 bot [expr {$x0+4}]] [list MR2 pfet_01v8 0.5 0.15 bot [expr {$x0+6}]] \
    [list MR3 pfet_01v8 0.5 0.15 bot [expr {$x0+8}]] [list MR4 pfet_01v8 0.5 0.15 bot [expr {$x0+10}]] \
    [list MSP1 {*}$ps bot [expr {$x0+12}]] [list MSP2 {*}$ps bot [expr {$x0+14}]] \
    [list MSP3 {*}$ps bot [expr {$x0+16}]] [list MSP4 {*}$ps bot [expr {$x0+18}]] \
    [list MIAP pfet_01v8 0.42 0.15 bot [expr {$x0+20}]] [list MIBP pfet_01v8 0.42 0.15 bot [expr {$x0+22}]]]]
set ydd2 [expr {[lindex $ext 1] + 0.5 + 0.24}]
set r "rail:$ydd2"
lf::connect [list \
    [list ML5 $r OUTA.m OUTB.m 0.8] [list ML6 $r OUTB.m OUTA.m 0.8] \
    [list MR1 $r OUTA.m LAT.m 0.8] [list MR2 $r OUTB.m LAT.m 0.8] [list MR3 $r X1 LAT.m 0.8] [list MR4 $r X2 LAT.m 0.8] \
    [list MSP1 $r QP1 SBI.m 0.8] [list MSP2 QP1 Q.m QB.m 0.8] [list MSP3 $r QP2 SAI.m 0.8] [list MSP4 QP2 QB.m Q.m 0.8] \
    [list MIAP $r SAI.m OUTA.m 0.8] [list MIBP $r SBI.m OUTB.m 0.8]]

# ---------------------------------------------------------------- P1b, channel Pa, P1a
set pl {pfet_01v8 1.6 20}
set ext [lf::row bot [expr {$ydd2 + 0.24 + 0.75}] [list \
    [list MPR {*}$pl top 10.5] [list MP2A {*}$pl top 31.5] [list MP2B {*}$pl top 52.5]]]
set chPa {VPB.p O1N.p O1P.p O2N.p O2P.p}
set ytopPa [lf::channel [expr {[lindex $ext 1] + 0.45}] $chPa]
set ext [lf::row gbot [expr {$ytopPa + 0.45}] [list \
    [list MP1A {*}$pl bot 10.5] [list MP1B {*}$pl bot 31.5] [list MP1D {*}$pl bot 52.5] [list MP1C {*}$pl bot 73.5]]]
set ydd1 [expr {[lindex $ext 1] + 0.5 + 0.24}]
lf::connect [list \
    [list MPR rail:$ydd2 VPB.p VPB.p 3] [list MP2A rail:$ydd2 O2N.p VPB.p 3] [list MP2B rail:$ydd2 O2P.p VPB.p 3] \
    [list MP1A O1N.p rail:$ydd1 VPB.p 3] [list MP1B O1P.p rail:$ydd1 VPB.p 3] \
    [list MP1D O1P.p rail:$ydd1 VPB.p 3] [list MP1C O1N.p rail:$ydd1 VPB.p 3]]
set xend [expr {$xN2end + 1}]

# ---------------------------------------------------------------- risers
# channel N to channel M, left of N2, clear of N1's and P2's drops
set avoid {}
foreach d {MT1A MB MT2 MT1B MTR MLT MSN1 MSN2 MSN3 MSN4 MIAN MIBN} { lappend avoid [lf::cx $d 1] [lf::gx $d] [expr {[lf::gx $d] + 0.75}] }
foreach d {ML5 ML6 MR1 MR2 MR3 MR4 MSP1 MSP2 MSP3 MSP4 MIAP MIBP} {
    lappend avoid [lf::cx $d 0] [lf::cx $d 1] [expr {[lf::gx $d] + 0.8}]
}
foreach d {MP1A MP1B MP1D MP1C MPR MP2A MP2B} { lappend avoid [lf::cx $d 0] [lf::cx $d 1] [expr {[lf::gx $d] + 3}] }
set xr 24.0
foreach {a b} {Q.n Q.m QB.n QB.m SAI.n SAI.m SBI.n SBI.m OUTA.n OUTA.m OUTB.n OUTB.m LAT.n LAT.m VPB.n VPB.m
               VPB.m VPB.p O1N.m O1N.p O1P.m O1P.p O2N.m O2N.p O2P.m O2P.p} {
    set xr [lf::freex $xr $avoid 0.55]
    lf::riser $xr $a $b
    set xr [expr {$xr + 0.6}]
}
# VDD of channel M (the clamps' drains and gates) up to VDD rail 2, at the right end
set xv [expr {$xN2end + 0.5}]
lf::reach VDD.m $xv
lf::via1 $xv $lf::trk(VDD.m)
lf::via1 $xv $ydd2
lf::path metal2 0.26 [list $xv $lf::trk(VDD.m) $xv $ydd2]
# substrate tap row to the VSS rail, at the right end
set xt [expr {$xN2end + 1.5}]
lf::path metal2 0.3 [list $xt $yss $xt $ytap]
lf::via1 $xt $yss
lf::via1 $xt $ytap

# ---------------------------------------------------------------- rails, wells, ports
set xr0 -3.5; set xr1 [expr {max($xend + 1.5, $xr + 1)}]
lf::taprow p $xr0 $yss $xr1
lf::taprow n $xr0 $ydd2 $xr1
lf::taprow n $xr0 $ydd1 $xr1
lf::rect nwell [expr {$xr0 - 0.3}] [expr {$ytopM + 0.25}] [expr {$xr1 + 0.3}] [expr {$ydd1 + 0.6}]
lf::rect metal2 [expr {$xr1 - 0.4}] $ydd2 [expr {$xr1 - 0.1}] $ydd1
lf::via1 [expr {$xr1 - 0.25}] $ydd2
lf::via1 [expr {$xr1 - 0.25}] $ydd1
# a comb at the left edge: port k at x = -4.5 - 0.8 k, y = 2 + 1.0 k
set k 0
foreach {key name} {INP INP INN INN IBIAS.n IBIAS LAT.n LAT Q.n Q QB.n QB} {
    lf::comb $key $name [expr {-4.5 - 0.8 * $k}] [expr {2.0 + 1.0 * $k}]
    incr k
}
lf::tracks
lf::bx $xr0 [expr {$yss-0.24}] $xr1 [expr {$yss+0.24}]
label VSS c metal1
magic::port make
lf::bx $xr0 [expr {$ydd1-0.24}] $xr1 [expr {$ydd1+0.24}]
label VDD c metal1
magic::port make
puts "metal2 conflicts: [lf::check]"
lf::finish $cell $::env(LAYOUT_OUT)
quit -noprompt
