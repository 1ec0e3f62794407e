# ota_fc: the folded-cascode OTA with switched-capacitor CMFB (INP INN OUTP OUTN VCM IBIAS PHS PHSB PHA PHAB
# PRESET PRESETB VDD VSS), drawn in five rows with metal1 channels between them (lib.tcl, rows and channels).
#
#   VDD rail, well taps
#   P1  PMOS L=4 unit bank, gate VBP, sources on the VDD rail: MPB | MPP MPN MPN MPP MPP MPN MPN MPP MPP MPN | MPB
#       MPNB MPCB. The two folding sources MPP and MPN interleave with their centroids 0.2 units apart.
#   --  channel P: VBP FP FN VCN VCP
#   P2  PMOS cascodes MPCP MPCN (gate VCP) and the PMOS halves of the CMFB and preset switches
#   --  channel M: outputs, CMFB nodes, phases, VCM, bias lines
#   N3  NMOS cascodes MNCP MNCN (gate VCN) and the NMOS switches
#   --  channel N2, substrate tap row
#   N2  input pair, each device two 5 um fingers in common centroid: M1a M2a M2b M1b
#   --  channel N1
#   N1  NMOS L=4 unit bank, sources on the VSS rail: gate IBIAS: MBC MBP MT MB MT MB MT MT MB MT MB MT MBP
#       (MB's and MT's centroids coincide), gate VCMC: MNSP MNSN MNSN MNSP (common centroid), then MNCB
#   VSS rail, substrate taps
# The CMFB capacitors (cap_mim_m3_1: CCP CCN 3 x 3 um, CRP CRN 2 x 2 um) stand in a column at the right.
# Every multi-unit device of the schematic (m = 2..6) is drawn as that many W = 1 um units.
source [file join [file dirname [info script]] lib.tcl]

set cell ota_fc
lf::start $cell
lf::reset

set NU {nfet_01v8 1 4 1 top}       ;# NMOS unit: type w l nf gate
set PU {pfet_01v8 1 4 1 bot}
set pitchU 5.0
set tp 0.5                         ;# track pitch

# ---------------------------------------------------------------- row N1 (y above the VSS rail at 0)
set yss 0
foreach {ylo yhi gylo gyhi} [lf::mosext {*}$NU] break
set yN1 [expr {$yss + 0.24 + 0.45 - $ylo}]
set n1 {MBC MBP1 MT1 MB1 MT2 MB2 MT3 MT4 MB3 MT5 MB4 MT6 MBP2 - MNSP1 MNSN1 MNSN2 MNSP2}
set x 0
foreach d $n1 {
    if {$d ne "-"} { lf::mos $d {*}$NU $x $yN1 }
    set x [expr {$x + $pitchU}]
}
# MNCB: 0.42/8 diode of the NMOS cascode bias
foreach {cylo cyhi cgylo cgyhi} [lf::mosext nfet_01v8 0.42 8 1 top] break
set xMNCB [expr {$x + 2.0}]
lf::mos MNCB nfet_01v8 0.42 8 1 top $xMNCB [expr {$yN1 + $ylo - $cylo}]
set xN1end [expr {$xMNCB + 4.6}]
# sources (left column) on the VSS rail
foreach d [concat [lsearch -all -inline -not $n1 -] MNCB] { lf::rail $d 0 $yss }
# gate bars: IBIAS over MBC..MBP2, VCMC over the sinks
proc gatebar {a b} {
    foreach {ax ay ax1 ax2 ay1 ay2} $lf::pin($a,g) break
    foreach {bx by bx1 bx2 by1 by2} $lf::pin($b,g) break
    lf::rect metal1 $ax1 $ay1 $bx2 $ay2
}
gatebar MBC MBP2
gatebar MNSP1 MNSP2
lf::taprow p -3 $yss [expr {$xN1end + 1}]

# channel N1
set y [expr {$yN1 + $gyhi + 0.45}]
foreach k {IBIAS.n1 VCMC.n1 TAIL.n1 VBP.n1 VCP.n1 SP.n1 SN.n1 VCN.n1} { lf::track $k $y; set y [expr {$y + $tp}] }
set ytopN1 [expr {$y - $tp}]
lf::gate MBC IBIAS.n1
lf::gate MNSP1 VCMC.n1
foreach {d net} {MBC VCP MBP1 VBP MBP2 VBP MT1 TAIL MT2 TAIL MT3 TAIL MT4 TAIL MT5 TAIL MT6 TAIL
                 MB1 IBIAS MB2 IBIAS MB3 IBIAS MB4 IBIAS MNSP1 SP MNSP2 SP MNSN1 SN MNSN2 SN} {
    lf::sd $d 1 $net.n1
}
lf::diode MNCB 1
lf::sd MNCB 1 VCN.n1

# ---------------------------------------------------------------- row N2: input pair (ABBA)
set IN {nfet_01v8 5 1.5 1 top}
foreach {ylo2 yhi2 gylo2 gyhi2} [lf::mosext {*}$IN] break
set yN2 [expr {$ytopN1 + 0.55 - $ylo2}]
set x 2.0
foreach d {M1a M2a M2b M1b} { lf::mos $d {*}$IN $x $yN2; set x [expr {$x + 3.2}] }
set xN2end $x
# channel N2 (above the pair), with a substrate tap row above it
set y [expr {$yN2 + $gyhi2 + 0.45}]
foreach k {INP INN FN.n2 FP.n2 TAIL.n2} { lf::track $k $y; set y [expr {$y + $tp}] }
set ytap2 [expr {$y + 0.3}]
lf::taprow p -3 $ytap2 [expr {$xN1end + 1}] 0.4
set ytopN2 [expr {$ytap2 + 0.2}]
foreach d {M1a M1b} { lf::gate $d INP; lf::sd $d 0 FN.n2; lf::sd $d 1 TAIL.n2 }
foreach d {M2a M2b} { lf::gate $d INN; lf::sd $d 0 FP.n2; lf::sd $d 1 TAIL.n2 }

# ---------------------------------------------------------------- row N3: NMOS cascodes and switches
set NC {nfet_01v8_lvt 2 0.5 1 top}
set NS {nfet_01v8_lvt 0.42 0.15 1 top}
foreach {ylo3 yhi3 gylo3 gyhi3} [lf::mosext {*}$NC] break
foreach {ylos yhis gylos gyhis} [lf::mosext {*}$NS] break
# channel N3 below the row (cascode sources, which drop down)
set y [expr {$ytopN2 + 0.45}]
foreach k {SP.n3 SN.n3} { lf::track $k $y; set y [expr {$y + $tp}] }
set yN3 [expr {$y + 0.35 - $ylo3}]
lf::mos MNCP {*}$NC 2.0 $yN3
lf::mos MNCN {*}$NC 5.0 $yN3
# switches: bottom of their diffusion aligned with the cascodes'
set yS [expr {$yN3 + $ylo3 - $ylos}]
set nsw {S1PN S1NN S3PN S3NN S5PN S5NN S7PN S7NN S2P S2N S4P S4N S8P S8N S6}
set x 8.0
foreach d $nsw { lf::mos X$d {*}$NS $x $yS; set x [expr {$x + 3.0}] }
set xN3end $x

# ---------------------------------------------------------------- channel M
set y [expr {$yN3 + $gyhi3 + 0.45}]
set chM {PHS PHA PRESET OUTP VCM OUTN AP AN BP BN VCMC.m IBIAS.m VCN.m VCP.m PHSB PHAB PRESETB}
foreach k $chM { lf::track $k $y; set y [expr {$y + $tp}] }
set ytopM [expr {$y - $tp}]

# NMOS side of channel M: cascodes and switches (d = left column, s = right column)
lf::gate MNCP VCN.m 0.8; lf::sd MNCP 0 OUTP; lf::sd MNCP 1 SP.n3
lf::gate MNCN VCN.m 0.8; lf::sd MNCN 0 OUTN; lf::sd MNCN 1 SN.n3
foreach {d g a b} {S1PN PHS AP VCM  S1NN PHS AN VCM  S3PN PHA AP OUTP  S3NN PHA AN OUTN
                   S5PN PRESET OUTP VCM  S5NN PRESET OUTN VCM  S7PN PRESET AP VCM  S7NN PRESET AN VCM
                   S2P PHS BP IBIAS.m  S2N PHS BN IBIAS.m  S4P PHA BP VCMC.m  S4N PHA BN VCMC.m
                   S8P PRESET BP IBIAS.m  S8N PRESET BN IBIAS.m  S6 PRESET VCMC.m IBIAS.m} {
    lf::gate X$d $g 0.75
    lf::sd X$d 0 $a
    lf::sd X$d 1 $b
}

# ---------------------------------------------------------------- row P2: PMOS cascodes and switches (gates down)
set PC {pfet_01v8_lvt 2 0.5 1 bot}
set PS {pfet_01v8_lvt 0.42 0.35 1 bot}
foreach {pylo3 pyhi3 pgylo3 pgyhi3} [lf::mosext {*}$PC] break
foreach {pylos pyhis pgylos pgyhis} [lf::mosext {*}$PS] break
set yP2 [expr {$ytopM + 0.45 - $pgylo3}]
lf::mos MPCP {*}$PC 2.0 $yP2
lf::mos MPCN {*}$PC 5.0 $yP2
set yPS [expr {$yP2 + $pgylo3 - $pgylos}]
set psw {S1PP S1NP S3PP S3NP S5PP S5NP S7PP S7NP}
set x 9.5
foreach d $psw { lf::mos X$d {*}$PS $x $yPS; set x [expr {$x + 3.0}] }
lf::gate MPCP VCP.m 0.8; lf::gate MPCN VCP.m 0.8
foreach {d g a b} {S1PP PHSB VCM AP  S1NP PHSB VCM AN  S3PP PHAB OUTP AP  S3NP PHAB OUTN AN
                   S5PP PRESETB VCM OUTP  S5NP PRESETB VCM OUTN  S7PP PRESETB VCM AP  S7NP PRESETB VCM AN} {
    lf::gate X$d $g 0.8
    lf::sd X$d 0 $a
    lf::sd X$d 1 $b
}
set nwlo [expr {$ytopM + 0.25}]
# channel P above P2
set y [expr {$yP2 + $pyhi3 + 0.45}]
foreach k {FP.p FN.p VBP.p VCN.p VCP.p} { lf::track $k $y; set y [expr {$y + $tp}] }
set ytopP [expr {$y - $tp}]
lf::sd MPCP 0 OUTP; lf::sd MPCP 1 FP.p
lf::sd MPCN 0 OUTN; lf::sd MPCN 1 FN.p

# ---------------------------------------------------------------- row P1: PMOS bank (gates down, sources up to VDD)
foreach {pylo pyhi pgylo pgyhi} [lf::mosext {*}$PU] break
set yP1 [expr {$ytopP + 0.45 - $pgylo}]
set p1 {MPB1 MPP1 MPN1 MPN2 MPP2 MPP3 MPN3 MPN4 MPP4 MPP5 MPN5 MPB2 MPNB}
set x 0
foreach d $p1 { lf::mos $d {*}$PU $x $yP1; set x [expr {$x + $pitchU}] }
foreach {qylo qyhi qgylo qgyhi} [lf::mosext pfet_01v8_lvt 0.42 4 1 bot] break
set xMPCB [expr {$x + 0.5}]
lf::mos MPCB pfet_01v8_lvt 0.42 4 1 bot $xMPCB [expr {$yP1 + $pgylo - $qgylo}]
set xP1end [expr {$xMPCB + 2.5}]
set ydd [expr {$yP1 + $pyhi + 0.45 + 0.24}]
foreach d [concat $p1 MPCB] { lf::rail $d 1 $ydd }
gatebar MPB1 MPNB
lf::gate MPB1 VBP.p
foreach {d net} {MPB1 VBP MPB2 VBP MPNB VCN MPP1 FP MPP2 FP MPP3 FP MPP4 FP MPP5 FP
                 MPN1 FN MPN2 FN MPN3 FN MPN4 FN MPN5 FN} {
    lf::sd $d 0 $net.p
}
lf::diode MPCB 0
lf::sd MPCB 0 VCP.p
lf::taprow n -3 $ydd [expr {$xN1end + 1}]
lf::rect nwell -3.5 $nwlo [expr {$xN1end + 1.5}] [expr {$ydd + 0.7}]

# ---------------------------------------------------------------- risers between channels (right of rows N2..P2)
# risers keep 0.55 um from the columns of rows N1 and P1 that drop into channels N1 and P
set avoid {}
foreach d [concat [lsearch -all -inline -not $n1 -] MNCB] { lappend avoid [lf::cx $d 1] [lf::gx $d] }
foreach d [concat $p1 MPCB] { lappend avoid [lf::cx $d 0] }
set xr [expr {max($xN3end, $xN2end) + 1.5}]
foreach {a b} {TAIL.n1 TAIL.n2  SP.n1 SP.n3  SN.n1 SN.n3  FP.n2 FP.p  FN.n2 FN.p  VBP.n1 VBP.p
               VCN.n1 VCN.m  VCN.m VCN.p  VCP.n1 VCP.m  VCP.m VCP.p  IBIAS.n1 IBIAS.m  VCMC.n1 VCMC.m} {
    set xr [lf::freex $xr $avoid 0.55]
    lf::riser $xr $a $b
    set xr [expr {$xr + 0.6}]
}
# substrate tap row of channel N2 to the VSS rail, at the left
set xt [expr {$xN1end + 0.4}]
lf::path metal2 0.3 [list $xt $yss $xt $ytap2]
lf::via1 $xt $yss
lf::via1 $xt $ytap2

# ---------------------------------------------------------------- CMFB capacitors, in a row right of the risers
# Each top plate (c0) leaves on metal4 2 um to the left, clear of the capm, and each bottom plate (c1) from
# the foot of its strip; both go down a via stack to metal1 and on metal2 to their tracks.
set xc [expr {$xr + 2.5}]
set ycap [expr {([set lf::trk(PHS)] + $ytopM) / 2.0}]
foreach {n w top bot} {XCCP 3 VCMC.m OUTP  XCCN 3 VCMC.m OUTN  XCRP 2 BP AP  XCRN 2 BN AN} {
    foreach {c bb plate strip} [lf::capgeom $w $w] break
    set xm [expr {$xc - [lindex $bb 0]}]
    lf::mim $n $w $w $xm $ycap
    set t $lf::pin($n,top)
    set tx [expr {[lindex $t 0] - 2.0}]
    set ty [expr {([lindex $t 1] + [lindex $t 3]) / 2.0}]
    lf::rect metal4 [expr {$tx - 0.3}] [expr {$ty - 0.3}] [expr {[lindex $t 0] + 0.1}] [expr {$ty + 0.3}]
    lf::via23 $tx $ty
    lf::rect metal3 [expr {$tx-0.35}] [expr {$ty-0.35}] [expr {$tx+0.35}] [expr {$ty+0.35}]
    lf::m2v $tx $ty $lf::trk($top) $top 0
    lf::reach $top $tx
    # bottom plate: its metal3 carried 1 um below the unit, via2 there
    set s $lf::pin($n,bot)
    set sx [expr {([lindex $s 0] + [lindex $s 2]) / 2.0}]
    set sy [expr {[lindex $bb 1] + $ycap - 0.7}]
    lf::rect metal3 [expr {$sx - 0.3}] [expr {$sy - 0.3}] [expr {$sx + 0.3}] [expr {[lindex $bb 1] + $ycap + 0.05}]
    lf::via2 $sx $sy
    lf::m2v $sx $sy $lf::trk($bot) $bot 0
    lf::reach $bot $sx
    set xc [expr {$xm + [lindex $bb 2] + 3.0}]
}
set xend [expr {$xc + 1.0}]

# ---------------------------------------------------------------- ports
# a comb at the left edge: port k at x = -4.5 - 0.8 k, y = 2 + 1.0 k
set k 0
# (the inputs first and the outputs last, so that the level above keeps their wires apart)
foreach {key name} {INN INN VCM VCM INP INP IBIAS.m IBIAS PHS PHS PHSB PHSB PHA PHA PHAB PHAB PRESET PRESET
                    PRESETB PRESETB OUTP OUTP OUTN OUTN} {
    lf::comb $key $name [expr {-4.5 - 0.8 * $k}] [expr {2.0 + 1.0 * $k}]
    incr k
}
lf::tracks
lf::rails -3 [expr {$xN1end + 1}] $yss $ydd
puts "metal2 conflicts: [lf::check]"
lf::finish $cell $::env(LAYOUT_OUT)
quit -noprompt
