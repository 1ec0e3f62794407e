# fold_stage1: places the drawn leaves of stage 1 and wires them (fold_stage1 with its fold_residue, flat).
# Run after the leaf scripts (make stage1 does). Writes LAYOUT_OUT/fold_stage1.mag and fold_stage1.gds.
#
# Floorplan, bottom to top, every block's left edge near x = 0 but the hold network's:
#   channel K | the hold network (fold_s1_hold): its switch row XRAP XRBP XRHP XRAN XRBN XRHN and its MIMs XCHP
#   XCHN, under the comparator's input pair | comparator_s1 | bit_driver | ota_fc | channel C | the switch row: XSIPS XSIPF XSRPP XSRPN XSFP XSTP, their mirror image XSTN XSFN XSRNP
#   XSRNN XSINF XSINS, then the crossbar XXPP XXNN XXPN XXNP and the output short XSSH | channel D | cap_s1
#   (CSP CFP CSN CFN in common centroid with dummies; all its exits on its bottom edge).
# Wiring: metal3 horizontal, metal4 vertical, over the leaves (which use metal1 and metal2 only, except the
# capacitors). A net that joins distant blocks has a spine, a metal4 line at the left (x < -16), and every
# port of fold_stage1 is labelled on its spine. Comb ports of the OTA, comparator and bit driver reach their
# spines on one metal3 stub each; switch pins reach the metal3 buses of the channel above or below their row
# on metal4. The loop's own nodes stay short and local: the capacitor nodes (TP TN BSP BFP BSN BFN) in channel
# D, the OTA outputs (OUTAP OUTAN) in channel C, and the OTA's inputs and outputs run straight down its comb on
# metal4 (TP to INN, TN to INP, as the schematic has it). P and N sides are mirror images about the array's
# centre line down to channel D. The held nodes HP HN are each one straight metal4 line from the hold switch
# through its MIM to the comparator's input, away from every clock line (see the hold network below).
source [file join [file dirname [info script]] lib.tcl]

set cell fold_stage1
lf::start $cell
lf::reset

# ---------------------------------------------------------------- spines
set spnets {INP INN OUTP OUTN VCM VREFP VREFN PHS PHSB PHSE PHSEB PHA PHAB PRESET PRESETB IBOTA IBCMP
            Q QB SP SPB SN SNB XS XSB XC XCB}
set i 0
foreach n $spnets { lf::spine $n [expr {-17.0 - 0.8 * $i}]; incr i }
lf::spine VSS -45.0
lf::spine VDD -48.0

# a leaf's metal1 rail (label RAIL of instance I) to the VDD or VSS spine, from 0.3 um inside its left end
proc railx {i rail} {
    foreach {cell x y} $lf::org($i) break
    return [expr {$x + [lindex [lf::portbox $cell $rail] 0] + 0.3}]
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

# ---------------------------------------------------------------- hold network (fold_s1_hold), under the comparator
# Channel K at the bottom edge: the hold network's buses from the spines (PHSEB PHSE INN INP) and its local
# nodes RP RN (one track, apart in x). Above it the row of switches, each side's two tgate_in1 and its tgate_s
# (P side XRAP XRBP XRHP, then the N side XRAN XRBN XRHN, the same cells 8.4 um further right), and above the
# switches the two hold MIMs. All the switches' pins but the held outputs drop into channel K; each held node
# (HP, HN) is one straight metal4 line from its tgate_s up through its MIM's top plate to the comparator's
# input port, the two lines 8.4 um apart and alike. No clock line crosses or runs beside them above the
# switch row; below it the phases stay in channel K, under the switches.
set ybK 0.0
chan $ybK {PHSEB.k PHSE.k INN.k INP.k RP.k}
lf::bus RN.k $lf::bus(RP.k)
set yH [expr {$lf::bus(RP.k) + 0.8}]
# the comparator's input ports fix the switches' x: XRHP's B pin under INP
foreach {cpx cpy} [lf::portxy comparator_s1 INP] break
set g [expr {$cpx - 5.6 - [lindex [lf::portxy tgate_s B] 0]}]
set hrow {XRAP tgate_in1 XRBP tgate_in1 XRHP tgate_s XRAN tgate_in1 XRBN tgate_in1 XRHN tgate_s}
set cells {}; set k 0
foreach {n c} $hrow { lappend cells [list $n $c [expr {$g + 2.8 * $k}]]; incr k }
set ytopH [tgrow $yH $cells]
vddjoin XRBP XRHP; vddjoin XRHP XRAN; vddjoin XRBN XRHN
rail XRAP VSS; rail XRAP VDD
foreach i {XRAP XRBP XRAN XRBN} { torail $i EN VDD; torail $i ENB VSS }
drops {XRAP A INP.k  XRAP B RP.k  XRBP A INP.k  XRBP B RP.k  XRHP A RP.k  XRHP EN PHSE.k  XRHP ENB PHSEB.k
       XRAN A INN.k  XRAN B RN.k  XRBN A INN.k  XRBN B RN.k  XRHN A RN.k  XRHN EN PHSE.k  XRHN ENB PHSEB.k}
foreach k {PHSEB.k PHSE.k INN.k INP.k} { lf::tospine $k }
# the hold MIMs (top plate HP, HN; bottom plate VCM); bottom plates joined across the gap between them on
# metal3 and taken to the VCM spine on metal3 at the left
set wm 5.5
foreach {c bb plate strip} [lf::capgeom $wm $wm] break
foreach {bx1 by1 bx2 by2} $bb break
# the top plates 1.34 um (capm.11) clear of the switches' metal3 pads on their VDD rail
set ycm [expr {$ytopH + 1.0 - $by1}]
set mim {}
# Each MIM is centred on its held line; the N side's is mirrored, so that the bottom plates' strips face each
# other across the gap and each top plate is 2.7 um from the other's bottom plate (capm.11 asks 1.34 um;
# two unmirrored units 8.4 um apart would leave 1.24 um).
foreach {n sw flip} {XCHP XRHP 0 XCHN XRHN 1} {
    foreach {hx hy} [lf::ipin $sw B] break
    set xm $hx
    lf::mim $n $wm $wm $xm $ycm $flip
    lf::obst metal3 VCM [expr {$xm + $bx1}] [expr {$ycm + $by1}] [expr {$xm + $bx2}] [expr {$ycm + $by2}]
    set held [expr {$n eq "XCHP" ? "HP" : "HN"}]
    foreach {x1 y1 x2 y2} $lf::pin($n,top) break
    lf::obst metal4 $held $x1 $y1 $x2 $y2
    foreach {x1 y1 x2 y2} $lf::pin($n,bot) break
    lf::obst metal4 VCM $x1 $y1 $x2 $y2
    lappend mim $xm
    set hold($held) [list $hx $hy]
}
foreach {xm1 xm2} $mim break
# (from centre to centre: metal3 that ends beside a top plate is unrelated metal3 to Magic, capm.11)
lf::rect metal3 $xm1 [expr {$ycm - 2.0}] $xm2 [expr {$ycm + 2.0}]
lf::h3 VCM $ycm $lf::spx(VCM) [expr {$xm1 + $bx1 + 0.5}]
lf::v34 VCM $lf::spx(VCM) $ycm
lf::sreach VCM $ycm
set ytop [expr {$ycm + $by2}]

# ---------------------------------------------------------------- comparator
lf::inst comparator_s1 XCMP 0 [expr {$ytop + 1.3 - [lindex [lf::portbox comparator_s1 VSS] 1]}]
combs XCMP {IBIAS IBCMP LAT PHA RST PHSE RSTB PHSEB Q Q QB QB}
rail XCMP VSS; rail XCMP VDD
# the held lines: from each tgate_s's B pin straight up through its MIM to the comparator's input. Their
# wiring, as `make stage1` extracts it, adds 8.6 fF (HP) and 9.1 fF (HN) to VSS and VCM, mostly the
# comparator's channel H and the MIM plates' edges: under the 10 fF for which fold_s1_hold's MIM would shrink.
foreach {held pin} {HP INP HN INN} {
    foreach {hx hy} $hold($held) break
    foreach {px py} [lf::ipin XCMP $pin] break
    if {abs($px - $hx) > 0.001} { error "$held: the hold switch at x = $hx, the comparator's $pin at $px" }
    lf::up4 $held $hx $hy
    lf::v4 $held $hx $hy $py 0.3
    lf::up4 $held $px $py
}
set ytopB [lindex [lf::ibox XCMP] 3]

# ---------------------------------------------------------------- bit driver
lf::inst bit_driver XBD 0 [expr {$ytopB + 2.0}]
combs XBD {Q Q QB QB PHA PHA SP SP SPB SPB SN SN SNB SNB XS XS XSB XSB XC XC XCB XCB}
rail XBD VSS; rail XBD VDD
set ytop [lindex [lf::ibox XBD] 3]

# ---------------------------------------------------------------- OTA (its outputs and inputs stay local)
lf::inst ota_fc XOTA 12.0 [expr {$ytop + 2.0}]
combs XOTA {VCM VCM IBIAS IBOTA PHS PHS PHSB PHSB PHA PHA PHAB PHAB PRESET PRESET PRESETB PRESETB}
rail XOTA VSS; rail XOTA VDD
set ytop [lindex [lf::ibox XOTA] 3]

# ---------------------------------------------------------------- channel C, the switch row, channel D
# OUTAP and OUTAN at the two ends of channel C, apart
set chC {OUTAP.c INP.c INN.c PHS.c PHSB.c VREFP.c VREFN.c SP.c SPB.c SN.c SNB.c PHA.c PHAB.c PHSE.c PHSEB.c VCM.c
         OUTP.c OUTN.c XS.c XSB.c XC.c XCB.c OUTAN.c}
set ytopC [chan [expr {$ytop + 1.5}] $chC]
set yP [expr {$ytopC + 1.5}]
# the row: the P side's six switches, their mirror image for the N side, under the array; then the crossbar
# and the output short. The row sits 2.43 um left of centre, where no pin that rises into channel D comes
# closer than 0.75 um to an exit of the array of another net (nor of its own, unless they coincide).
set xA 30.0
set x0 [expr {$xA - 16.8 + 1.4 - 2.43}]
set row {XSIPS tgate_in1 XSIPF tgate_in1 XSRPP tgate_loop XSRPN tgate_loop XSFP tgate_loop XSTP tgate_s
         XSTN tgate_s XSFN tgate_loop XSRNP tgate_loop XSRNN tgate_loop XSINF tgate_in1 XSINS tgate_in1
         XXPP tgate_s XXNN tgate_s XXPN tgate_s XXNP tgate_s XSSH tgate_s}
set cells {}; set k 0
foreach {n c} $row { lappend cells [list $n $c [expr {$x0 + 2.8 * $k}]]; incr k }
set ytop [tgrow $yP $cells]
set prev ""
foreach {n c} $row {
    if {$prev ne "" && $c ne $pc} { vddjoin $prev $n }
    set prev $n; set pc $c
}
rail XSIPS VSS; rail XSIPS VDD
# TP and TN each between two VSS buses (shields), apart from each other and from the bottom plates' buses
set ytopD [chan [expr {$ytop + 1.2}] {BSP.d BFP.d VSS.d TP.d VSS.e TN.d VSS.f BFN.d BSN.d}]
drops {XSIPS A INP.c  XSIPS B BSP.d  XSIPS EN PHS.c  XSIPS ENB PHSB.c
       XSIPF A INP.c  XSIPF B BFP.d  XSIPF EN PHS.c  XSIPF ENB PHSB.c
       XSRPP A BSP.d  XSRPP B VREFP.c  XSRPP EN SP.c  XSRPP ENB SPB.c
       XSRPN A BSP.d  XSRPN B VREFN.c  XSRPN EN SN.c  XSRPN ENB SNB.c
       XSFP A BFP.d  XSFP B OUTAP.c  XSFP EN PHA.c  XSFP ENB PHAB.c
       XSTP A TP.d  XSTP B VCM.c  XSTP EN PHSE.c  XSTP ENB PHSEB.c
       XSTN A TN.d  XSTN B VCM.c  XSTN EN PHSE.c  XSTN ENB PHSEB.c
       XSFN A BFN.d  XSFN B OUTAN.c  XSFN EN PHA.c  XSFN ENB PHAB.c
       XSRNP A BSN.d  XSRNP B VREFP.c  XSRNP EN SN.c  XSRNP ENB SNB.c
       XSRNN A BSN.d  XSRNN B VREFN.c  XSRNN EN SP.c  XSRNN ENB SPB.c
       XSINF A INN.c  XSINF B BFN.d  XSINF EN PHS.c  XSINF ENB PHSB.c
       XSINS A INN.c  XSINS B BSN.d  XSINS EN PHS.c  XSINS ENB PHSB.c
       XXPP A OUTAP.c  XXPP B OUTP.c  XXPP EN XS.c  XXPP ENB XSB.c
       XXNN A OUTAN.c  XXNN B OUTN.c  XXNN EN XS.c  XXNN ENB XSB.c
       XXPN A OUTAP.c  XXPN B OUTN.c  XXPN EN XC.c  XXPN ENB XCB.c
       XXNP A OUTAN.c  XXNP B OUTP.c  XXNP EN XC.c  XXNP ENB XCB.c
       XSSH A OUTAP.c  XSSH B OUTAN.c  XSSH EN PHS.c  XSSH ENB PHSB.c}
foreach k {INP.c INN.c PHS.c PHSB.c VREFP.c VREFN.c SP.c SPB.c SN.c SNB.c PHA.c PHAB.c PHSE.c PHSEB.c VCM.c
           OUTP.c OUTN.c XS.c XSB.c XC.c XCB.c} { lf::tospine $k }
# the OTA's outputs from channel C, its inputs from channel D, straight down its comb
foreach {pin key} {OUTP OUTAP.c OUTN OUTAN.c INN TP.d INP TN.d} {
    foreach {x y} [lf::ipin XOTA $pin] break
    lf::drop $key $x $y
}

# ---------------------------------------------------------------- capacitor array
set yA [expr {$ytopD + 1.5 + 19.1}]
lf::inst cap_s1 XCAP $xA $yA
foreach {x1 y1 x2 y2} [lf::ibox XCAP] break
lf::obst metal3 OBST [expr {$x1 - 1.2}] $y1 [expr {$x2 + 1.2}] $y2
lf::obst metal4 OBST $x1 [expr {$y1 + 1.6}] $x2 $y2
# array pins (metal4 pads on its bottom edge) straight down to their buses
proc apin {pin key} {
    foreach {x y} [lf::ipin XCAP $pin] break
    lf::v4 [lf::net $key] $x $y $lf::bus($key)
    lf::v34 [lf::net $key] $x $lf::bus($key)
    lf::breach $key $x
}
foreach {pin key} {BSP BSP.d BFP BFP.d TP TP.d TN TN.d BFN BFN.d BSN BSN.d VSS VSS.f} { apin $pin $key }
# the array's VSS exit carries on down past channels D and C as a shield between the top plates' drops to
# the OTA and the switch row's phase lines
foreach {x y} [lf::ipin XCAP VSS] break
lf::v4 VSS $x $lf::bus(VSS.f) [expr {[lindex [lf::ibox XOTA] 3] + 0.5}]
# the shields run as far as the top plates' buses
foreach k {VSS.d VSS.e VSS.f} {
    lf::breach $k [lindex $lf::bx(TP.d) 0]
    lf::breach $k [lindex $lf::bx(TN.d) 1]
    lf::tospine $k
}

# ---------------------------------------------------------------- draw, label the ports on their spines, check
# a port that meets its spine only once still gets a spine 2 um long, for its label
foreach n [array names lf::spy] {
    foreach {a b} $lf::spy($n) break
    if {$b - $a < 2.0} { lf::sreach $n [expr {$a + 2.0}] }
}
lf::wires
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
