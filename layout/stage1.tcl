# fold_stage1: places the drawn leaves of stage 1 and wires them (fold_stage1 with its fold_residue, flat).
# Run after the leaf scripts (make stage1 does). Writes LAYOUT_OUT/fold_stage1.mag and fold_stage1.gds.
#
# Floorplan, bottom to top, every block's left edge at x = 0:
#   comparator_s1 | row R1: replica switches XRRP XRRN, crossbar XXPP XXNN XXPN XXNP, output short XSSH, with
#   the replica capacitors XCRP XCRN at its right | channel B | bit_driver | ota_fc | channel C | row P: the P
#   side's switches XSIPS XSIPF XSRPP XSRPN XSFP XSTP | channel D | cap_s1 (CSP CFP CSN CFN and dummies) |
#   channel E | row N: the N side's switches | channel F.
# Wiring: metal3 horizontal, metal4 vertical, over the leaves (which use metal1 and metal2 only, except the
# capacitors). Every net that joins blocks has a spine, a metal4 line at the left (x < -16), and every port
# of fold_stage1 is labelled on its spine. Comb ports of the OTA, comparator and bit driver reach their
# spines on one metal3 stub each; switch pins reach the metal3 buses of the channel above or below their row
# on metal4. The capacitor nodes (TP TN BSP BFP BSN BFN) stay local: buses in channels D and E, and the top
# plates run straight down to the OTA's inputs on metal4 (TP to INN, TN to INP, as the schematic has it).
source [file join [file dirname [info script]] lib.tcl]

set cell fold_stage1
lf::start $cell
lf::reset

# ---------------------------------------------------------------- spines
set spnets {INP INN CRP CRN OUTP OUTN VCM VREFP VREFN PHS PHSB PHSE PHSEB PHA PHAB PRESET PRESETB IBOTA IBCMP
            Q QB OUTAP OUTAN SP SPB SN SNB XS XSB XC XCB}
set i 0
foreach n $spnets { lf::spine $n [expr {-17.0 - 0.8 * $i}]; incr i }
lf::spine VSS -45.0
lf::spine VDD -48.0

# a leaf's metal1 rail (label RAIL of instance I) to the VDD or VSS spine, from 0.3 um inside its left end
proc railstub {i rail} {
    foreach {x1 y1 x2 y2} [lf::ibox $i] break
    foreach {px py} [lf::ipin $i $rail] break
    set x [expr {$lf::org($i) eq "" ? 0 : [lindex [railx $i $rail] 0]}]
    lf::via1 $x $py
    lf::stub $rail $x $py
}
# the left end of a rail: leaves' rails start at known offsets from their origin
proc railx {i rail} {
    foreach {cell x y} $lf::org($i) break
    switch $cell {
        comparator_s1 { return [expr {$x - 3.2}] }
        ota_fc { return [expr {$x - 2.7}] }
        bit_driver { return [expr {$x - 1.2}] }
        default { return [expr {$x - 1.1}] }
    }
}
proc rail {i net} {
    foreach {px py} [lf::ipin $i $net] break
    set x [railx $i $net]
    lf::via1 $x $py
    lf::stub $net $x $py
}
# comb ports of a leaf: {pin net} pairs
proc combs {i pairs} {
    foreach {pin net} $pairs {
        foreach {x y} [lf::ipin $i $pin] break
        lf::stub $net $x $y
    }
}
# a row of transmission gates: cells {name cell x} with VSS rails aligned at ybase (rail bottom); returns top y
proc tgrow {ybase cells} {
    set top -1e9
    foreach c $cells {
        foreach {n cell x} $c break
        set off [expr {$cell eq "tgate_in1" ? 1.545 : 1.255}]
        lf::inst $cell $n $x [expr {$ybase + $off}]
        set top [expr {max($top, [lindex [lf::ibox $n] 3])}]
    }
    return $top
}
# join the VDD rails of two abutting tgate cells of different heights at their common edge
proc vddjoin {a b} {
    foreach {ax ay} [lf::ipin $a VDD] break
    foreach {bx by} [lf::ipin $b VDD] break
    set xe [lindex [lf::ibox $a] 2]
    lf::rect metal1 [expr {$xe - 0.24}] [expr {min($ay,$by) - 0.24}] [expr {$xe + 0.24}] [expr {max($ay,$by) + 0.24}]
}
# a pin tied to its cell's own rail (the replica switches are always on)
proc torail {i pin rail} {
    foreach {px py} [lf::ipin $i $pin] break
    foreach {rx ry} [lf::ipin $i $rail] break
    lf::up4 $rail $px $py
    lf::v4 $rail $px $py $ry 0.3
    lf::via1 $px $ry; lf::via2 $px $ry; lf::via3 $px $ry
    lf::rect metal3 [expr {$px - 0.25}] [expr {$ry - 0.25}] [expr {$px + 0.25}] [expr {$ry + 0.25}]
}
# pins of switch instances to buses: {inst pin key}
proc drops {triples} {
    foreach {i pin key} $triples {
        foreach {x y} [lf::ipin $i $pin] break
        lf::drop $key $x $y
    }
}
# buses of a channel from y0 upwards at 0.8 um; returns the last y
proc chan {y0 keys} {
    set y $y0
    foreach k $keys { lf::bus $k $y; set y [expr {$y + 0.8}] }
    return [expr {$y - 0.8}]
}

# ---------------------------------------------------------------- comparator
lf::inst comparator_s1 XCMP 0 0
combs XCMP {INP CRP INN CRN IBIAS IBCMP LAT PHSEB Q Q QB QB}
rail XCMP VSS; rail XCMP VDD
set ytop [lindex [lf::ibox XCMP] 3]

# ---------------------------------------------------------------- row R1 and the replica capacitors
set yR1 [expr {$ytop + 2.5}]
set ytop [tgrow $yR1 {{XRRP tgate_in1 1.4} {XRRN tgate_in1 4.2} {XXPP tgate_s 7.0} {XXNN tgate_s 9.8}
                      {XXPN tgate_s 12.6} {XXNP tgate_s 15.4} {XSSH tgate_s 18.2}}]
vddjoin XRRN XXPP
rail XRRP VSS; rail XRRP VDD
torail XRRP EN VDD; torail XRRP ENB VSS
torail XRRN EN VDD; torail XRRN ENB VSS
set ycr [expr {$yR1 + 3.3}]
foreach {n xc} {XCRP 28.0 XCRN 40.0} {
    lf::mim $n 7 7 $xc $ycr
    lf::obst metal3 OBST [expr {$xc - 5.8}] [expr {$ycr - 5.1}] [expr {$xc + 5.8}] [expr {$ycr + 5.1}]
}
set y0B [expr {$ycr + 3.7 + 1.9}]
set ytopB [chan $y0B {OUTAP.b OUTAN.b OUTP.b OUTN.b XS.b XSB.b XC.b XCB.b PHS.b PHSB.b INP.b INN.b CRP.b CRN.b VCM.b}]
drops {XRRP A INP.b  XRRP B CRP.b  XRRN A INN.b  XRRN B CRN.b
       XXPP A OUTAP.b  XXPP B OUTP.b  XXPP EN XS.b  XXPP ENB XSB.b
       XXNN A OUTAN.b  XXNN B OUTN.b  XXNN EN XS.b  XXNN ENB XSB.b
       XXPN A OUTAP.b  XXPN B OUTN.b  XXPN EN XC.b  XXPN ENB XCB.b
       XXNP A OUTAN.b  XXNP B OUTP.b  XXNP EN XC.b  XXNP ENB XCB.b
       XSSH A OUTAP.b  XSSH B OUTAN.b  XSSH EN PHS.b  XSSH ENB PHSB.b}
# replica capacitors: top plate (CRP, CRN) out to the left on metal4, bottom plate (VCM) from the strip's top
foreach {n net} {XCRP CRP.b XCRN CRN.b} {
    set t $lf::pin($n,top)
    set tx [expr {[lindex $t 0] - 2.0}]
    set ty [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
    lf::rect metal4 [expr {$tx - 0.2}] [expr {$ty - 0.2}] [expr {[lindex $t 0] + 0.1}] [expr {$ty + 0.2}]
    lf::v4 [lf::net $net] $tx $ty $lf::bus($net)
    lf::v34 [lf::net $net] $tx $lf::bus($net)
    lf::breach $net $tx
    set s $lf::pin($n,bot)
    set sx [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
    lf::v4 VCM $sx [expr {[lindex $s 3] + 0.2}] $lf::bus(VCM.b)
    lf::v34 VCM $sx $lf::bus(VCM.b)
    lf::breach VCM.b $sx
}
foreach k {OUTAP.b OUTAN.b OUTP.b OUTN.b XS.b XSB.b XC.b XCB.b PHS.b PHSB.b INP.b INN.b CRP.b CRN.b VCM.b} { lf::tospine $k }

# ---------------------------------------------------------------- bit driver
lf::inst bit_driver XBD 0 [expr {$ytopB + 2.0}]
combs XBD {Q Q QB QB PHA PHA SP SP SPB SPB SN SN SNB SNB XS XS XSB XSB XC XC XCB XCB}
rail XBD VSS; rail XBD VDD
set ytop [lindex [lf::ibox XBD] 3]

# ---------------------------------------------------------------- OTA
lf::inst ota_fc XOTA 0 [expr {$ytop + 2.0}]
combs XOTA {OUTP OUTAP OUTN OUTAN VCM VCM IBIAS IBOTA PHS PHS PHSB PHSB PHA PHA PHAB PHAB PRESET PRESET PRESETB PRESETB}
rail XOTA VSS; rail XOTA VDD
set ytop [lindex [lf::ibox XOTA] 3]

# ---------------------------------------------------------------- channel C, row P, channel D
set ytopC [chan [expr {$ytop + 1.5}] {INP.c PHS.c PHSB.c VREFP.c VREFN.c SP.c SPB.c SN.c SNB.c PHA.c PHAB.c OUTAP.c VCM.c PHSE.c PHSEB.c}]
set yP [expr {$ytopC + 1.5}]
# rows P and N sit so that the array's BSP and BFN pins (x = 9.95) meet their own nets' pins (XSRPN.A, XSFN.A)
set xs 0.47
proc at {c} { return [expr {$::xs + 1.4 + 2.8 * $c}] }
set ytop [tgrow $yP [list [list XSIPS tgate_in1 [at 0]] [list XSIPF tgate_in1 [at 1]] [list XSRPP tgate_loop [at 2]] \
                          [list XSRPN tgate_loop [at 3]] [list XSFP tgate_loop [at 4]] [list XSTP tgate_s [at 5]]]]
vddjoin XSIPF XSRPP
rail XSIPS VSS; rail XSIPS VDD
set ytopD [chan [expr {$ytop + 1.2}] {BSP.d BFP.d TP.d VSS.d}]
drops {XSIPS A INP.c  XSIPS B BSP.d  XSIPS EN PHS.c  XSIPS ENB PHSB.c
       XSIPF A INP.c  XSIPF B BFP.d  XSIPF EN PHS.c  XSIPF ENB PHSB.c
       XSRPP A BSP.d  XSRPP B VREFP.c  XSRPP EN SP.c  XSRPP ENB SPB.c
       XSRPN A BSP.d  XSRPN B VREFN.c  XSRPN EN SN.c  XSRPN ENB SNB.c
       XSFP A BFP.d  XSFP B OUTAP.c  XSFP EN PHA.c  XSFP ENB PHAB.c
       XSTP A TP.d  XSTP B VCM.c  XSTP EN PHSE.c  XSTP ENB PHSEB.c}
foreach k {INP.c PHS.c PHSB.c VREFP.c VREFN.c SP.c SPB.c SN.c SNB.c PHA.c PHAB.c OUTAP.c VCM.c PHSE.c PHSEB.c} { lf::tospine $k }

# ---------------------------------------------------------------- capacitor array, channel E
set xA 21.0
set yA [expr {$ytopD + 1.5 + 19.1}]
lf::inst cap_s1 XCAP $xA $yA
foreach {x1 y1 x2 y2} [lf::ibox XCAP] break
lf::obst metal3 OBST [expr {$x1 - 1.2}] $y1 [expr {$x2 + 1.2}] $y2
lf::obst metal4 OBST $x1 [expr {$y1 + 1.6}] $x2 [expr {$y2 - 1.6}]
# array pins (metal4 pads on its edges) straight to their buses
proc apin {pin key} {
    foreach {x y} [lf::ipin XCAP $pin] break
    lf::v4 [lf::net $key] $x $y $lf::bus($key)
    lf::v34 [lf::net $key] $x $lf::bus($key)
    lf::breach $key $x
}
apin BSP BSP.d; apin BFP BFP.d; apin TP TP.d; apin VSS VSS.d
lf::tospine VSS.d
set ytopE [chan [expr {$y2 + 1.2}] {BSN.e BFN.e TN.e}]
apin BSN BSN.e; apin BFN BFN.e; apin TN TN.e
# the top plates to the OTA's inputs
foreach {x y} [lf::ipin XOTA INN] break
lf::drop TP.d $x $y
foreach {x y} [lf::ipin XOTA INP] break
lf::drop TN.e $x $y

# ---------------------------------------------------------------- row N, channel F
set yN [expr {$ytopE + 1.2}]
set xs -2.33
set ytop [tgrow $yN [list [list XSINS tgate_in1 [at 0]] [list XSINF tgate_in1 [at 1]] [list XSRNN tgate_loop [at 2]] \
                          [list XSRNP tgate_loop [at 3]] [list XSFN tgate_loop [at 4]] [list XSTN tgate_s [at 5]]]]
vddjoin XSINF XSRNN
rail XSINS VSS; rail XSINS VDD
set ytopF [chan [expr {$ytop + 1.2}] {INN.f PHS.f PHSB.f VREFN.f VREFP.f SP.f SPB.f SN.f SNB.f PHA.f PHAB.f OUTAN.f VCM.f PHSE.f PHSEB.f}]
drops {XSINS A INN.f  XSINS B BSN.e  XSINS EN PHS.f  XSINS ENB PHSB.f
       XSINF A INN.f  XSINF B BFN.e  XSINF EN PHS.f  XSINF ENB PHSB.f
       XSRNN A BSN.e  XSRNN B VREFN.f  XSRNN EN SP.f  XSRNN ENB SPB.f
       XSRNP A BSN.e  XSRNP B VREFP.f  XSRNP EN SN.f  XSRNP ENB SNB.f
       XSFN A BFN.e  XSFN B OUTAN.f  XSFN EN PHA.f  XSFN ENB PHAB.f
       XSTN A TN.e  XSTN B VCM.f  XSTN EN PHSE.f  XSTN ENB PHSEB.f}
foreach k {INN.f PHS.f PHSB.f VREFN.f VREFP.f SP.f SPB.f SN.f SNB.f PHA.f PHAB.f OUTAN.f VCM.f PHSE.f PHSEB.f} { lf::tospine $k }

# ---------------------------------------------------------------- draw, label the ports on their spines, check
# a port that meets its spine only once still gets a spine 2 um long, for its label
foreach n [array names lf::spy] {
    foreach {a b} $lf::spy($n) break
    if {$b - $a < 2.0} { lf::sreach $n [expr {$a + 2.0}] }
}
lf::wires
set ytopAll [expr {$ytopF + 1.0}]
foreach n {INP INN OUTP OUTN VCM VREFP VREFN PHS PHSB PHSE PHSEB PHA PHAB PRESET PRESETB IBOTA IBCMP Q QB VDD VSS} {
    set x $lf::spx($n)
    foreach {a b} $lf::spy($n) break
    set h [expr {($n eq "VDD" || $n eq "VSS") ? 1.0 : 0.2}]
    lf::bx [expr {$x - $h}] [expr {$b - 0.2}] [expr {$x + $h}] [expr {$b + 0.2}]
    label $n c metal4
    magic::port make
}
puts "metal3/metal4 conflicts: [lf::tcheck]"
lf::finish $cell $::env(LAYOUT_OUT)
gds write $::env(LAYOUT_OUT)/$cell.gds
quit -noprompt
