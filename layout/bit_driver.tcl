# bit_driver: gates the decision with the amplify phase into the reference-switch and crossbar controls
# (Q QB PHA PHAB SP SPB SN SNB XS XSB XC XCB VDD VSS). PHAB has no device in the schematic.
#
# Two rows of 22 devices on a 2 um pitch, each NMOS under its PMOS: VSS rail, NMOS row (gates up), channel A,
# channel B, PMOS row (gates down), VDD rail. Sources go straight to their rail on metal1; the NAND3 stacks'
# inner nodes are metal1 jumpers under the NMOS row; every other terminal drops on metal2 into its own
# channel, and a metal2 riser between two columns joins a net's two tracks.
source [file join [file dirname [info script]] lib.tcl]

set cell bit_driver
lf::start $cell
lf::reset
set N {nfet_01v8 0.42 0.18 1 top}
set N6 {nfet_01v8 0.64 0.18 1 top}
set P {pfet_01v8 0.84 0.25 1 bot}
set P6 {pfet_01v8 0.64 0.25 1 bot}
set pitch 2.0

# column: NMOS {name size gate drain(col1) source(col0)} PMOS {name size gate drain}
# source "VSS"/"VDD" = rail; "j" = jumper from the previous NMOS's drain (a stack's inner node)
set cols {
    {MNQN N Q qn VSS}        {MPQN P Q qn}
    {MNQBN N QB qbn VSS}     {MPQBN P QB qbn}
    {MNXS0 N6 XCB xs_s0 VSS} {MPXS0 P6 Q xs_n}
    {MNXS1 N6 qbn xs_s1 j}   {MPXS1 P6 qbn xs_n}
    {MNXS2 N6 Q xs_n j}      {MPXS2 P6 XCB xs_n}
    {MNXS N xs_n XS VSS}     {MPXS P xs_n XS}
    {MNXSB N XS XSB VSS}     {MPXSB P XS XSB}
    {MNXC0 N6 XSB xc_s0 VSS} {MPXC0 P6 QB xc_n}
    {MNXC1 N6 qn xc_s1 j}    {MPXC1 P6 qn xc_n}
    {MNXC2 N6 QB xc_n j}     {MPXC2 P6 XSB xc_n}
    {MNXC N xc_n XC VSS}     {MPXC P xc_n XC}
    {MNXCB N XC XCB VSS}     {MPXCB P XC XCB}
    {MNSP0 N6 SNB sp_s0 VSS} {MPSP0 P6 PHA sp_n}
    {MNSP1 N6 XS sp_s1 j}    {MPSP1 P6 XS sp_n}
    {MNSP2 N6 PHA sp_n j}    {MPSP2 P6 SNB sp_n}
    {MNSP N sp_n SP VSS}     {MPSP P sp_n SP}
    {MNSPB N SP SPB VSS}     {MPSPB P SP SPB}
    {MNSN0 N6 SPB sn_s0 VSS} {MPSN0 P6 PHA sn_n}
    {MNSN1 N6 XC sn_s1 j}    {MPSN1 P6 XC sn_n}
    {MNSN2 N6 PHA sn_n j}    {MPSN2 P6 SPB sn_n}
    {MNSN N sn_n SN VSS}     {MPSN P sn_n SN}
    {MNSNB N SN SNB VSS}     {MPSNB P SN SNB}
}
# nets of channel A (NMOS side) and channel B (PMOS side), bottom to top
set chA {xs_s0 xs_s1 xc_s0 xc_s1 sp_s0 sp_s1 sn_s0 sn_s1
         Q QB PHA qn qbn xs_n XS XSB xc_n XC XCB sp_n SP SPB sn_n SN SNB}
set chB {Q QB PHA qn qbn xs_n XS XSB xc_n XC XCB sp_n SP SPB sn_n SN SNB}
# the stacks' inner nodes are jumpers: drop them from channel A
set chA [lrange $chA 8 end]

foreach {nylo nyhi ngylo ngyhi} [lf::mosext {*}$N6] break
set yss 0
set yN [expr {$yss + 0.24 + 0.75 - $nylo}]
# NMOS row, bottoms aligned
set i 0
foreach {n p} $cols {
    set x [expr {$i * $pitch}]
    foreach {d sz g dr s} $n break
    foreach {ylo yhi gylo gyhi} [lf::mosext {*}[set $sz]] break
    lf::mos $d {*}[set $sz] $x [expr {$yN + $nylo - $ylo}]
    incr i
}
set ya [expr {$yN + $ngyhi + 0.5}]
foreach k $chA { lf::track $k.a $ya; set ya [expr {$ya + 0.5}] }
set yb [expr {$ya + 0.3}]
foreach k $chB { lf::track $k.b $yb; set yb [expr {$yb + 0.5}] }
foreach {pylo pyhi pgylo pgyhi} [lf::mosext {*}$P] break
set yP [expr {$yb + 0.45 - $pgylo}]
set i 0
set prev ""
foreach {n p} $cols {
    set x [expr {$i * $pitch}]
    foreach {d sz g dr s} $n break
    if {$s eq "VSS"} { lf::rail $d 0 $yss } else {
        # jumper from the previous device's drain column to this one's source column, under the row
        set yj [expr {$yN + $nylo - 0.35}]
        set xa [lf::cx $prev 1]; set xb [lf::cx $d 0]
        lf::rect metal1 [expr {$xa - 0.115}] [expr {$yj - 0.115}] [expr {$xa + 0.115}] [lf::cyhi $prev 1]
        lf::rect metal1 [expr {$xb - 0.115}] [expr {$yj - 0.115}] [expr {$xb + 0.115}] [lf::cyhi $d 0]
        lf::rect metal1 $xa [expr {$yj - 0.115}] $xb [expr {$yj + 0.115}]
    }
    if {[lsearch $chA $dr] >= 0} { lf::sd $d 1 $dr.a }
    lf::gate $d $g.a 0.75
    set prev $d
    foreach {d sz g dr} $p break
    foreach {ylo yhi gylo gyhi} [lf::mosext {*}[set $sz]] break
    lf::mos $d {*}[set $sz] $x [expr {$yP + $pgylo - $gylo}]
    lf::sd $d 1 $dr.b
    lf::gate $d $g.b 0.8
    incr i
}
set ydd [expr {$yP + $pyhi + 0.75 + 0.24}]
foreach {n p} $cols { lf::rail [lindex $p 0] 0 $ydd }
set xend [expr {$i * $pitch}]
# risers in the free lane of each column (x + 1.3), one net each
set k 0
foreach net $chB {
    lf::riser [expr {$k * $pitch + 1.3}] $net.a $net.b
    incr k
}
lf::taprow p -1.5 $yss [expr {$xend - 0.5}]
lf::taprow n -1.5 $ydd [expr {$xend - 0.5}]
lf::rect nwell -1.5 [expr {$yb - 0.2}] [expr {$xend - 0.5}] [expr {$ydd + 0.45}]
# ports: the controls and inputs at the left end of their channel-A tracks (staggered)
# a comb at the left edge: port k at x = -2.5 - 0.8 k, y = 2 + 1.0 k
set k 0
foreach net {Q QB PHA SP SPB SN SNB XS XSB XC XCB} {
    lf::comb $net.a $net [expr {-2.5 - 0.8 * $k}] [expr {2.0 + 1.0 * $k}]
    incr k
}
lf::tracks
lf::rails -1.5 [expr {$xend - 0.5}] $yss $ydd
puts "metal2 conflicts: [lf::check]"
lf::finish $cell $::env(LAYOUT_OUT)
quit -noprompt
