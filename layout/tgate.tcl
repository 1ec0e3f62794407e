# tgate: the CMOS transmission gate of Laufold (A B EN ENB VDD VSS), drawn for tgate_in1, tgate_loop and
# tgate_s. One nfet_01v8_lvt and one pfet_01v8_lvt of length l, in a standard-cell-like frame: metal1 VSS rail
# with substrate taps at the bottom, the NMOS, the PMOS in an n-well, metal1 VDD rail with well taps on top.
# A and B join the two devices' left and right columns on metal2; EN is the NMOS gate, taken out to the
# left, ENB the PMOS gate, taken out to the right. Ports are metal2 pads (A, B, EN, ENB) and the metal1 rails.
# Frame: 2.8 um wide, origin at the NMOS's centre; rails run the full width so that tgates abut in rows.

proc tgate_draw {cell wn wp l} {
    lf::start $cell
    foreach {nylo nyhi ngylo ngyhi} [lf::mosext nfet_01v8_lvt $wn $l 1 top] break
    foreach {pylo pyhi pgylo pgyhi} [lf::mosext pfet_01v8_lvt $wp $l 1 bot] break
    # PMOS placed so that its gate pad sits 0.8 um above the NMOS's
    set yp [expr {$ngyhi + 0.8 - $pgylo}]
    lf::mos MN nfet_01v8_lvt $wn $l 1 top 0 0
    lf::mos MP pfet_01v8_lvt $wp $l 1 bot 0 $yp
    set xl -1.4; set xr 1.4
    # rails and taps
    set yss [expr {$nylo - 0.65}]
    set ydd [expr {$yp + $pyhi + 0.65}]
    lf::taprow p $xl $yss $xr
    lf::taprow n $xl $ydd $xr
    lf::rect nwell $xl [expr {$ngyhi + 0.3}] $xr [expr {$ydd + 0.45}]
    # A (left columns) and B (right columns) on metal2
    foreach {net k} {A 0 B 1} {
        set x [lf::cx MN $k]
        lf::via1 $x [lf::cy MN $k]
        lf::via1 $x [lf::cy MP $k]
        lf::path metal2 0.26 [list $x [lf::cy MN $k] $x [lf::cy MP $k]]
    }
    # gates: EN out to the left, ENB out to the right, on metal1 beyond the diffusion columns
    set yen [lf::gy MN]; set yenb [lf::gy MP]
    lf::rect metal1 -1.15 [expr {$yen-0.115}] [lf::gx MN] [expr {$yen+0.115}]
    lf::rect metal1 [lf::gx MP] [expr {$yenb-0.115}] 1.15 [expr {$yenb+0.115}]
    lf::via1 -1.0 $yen
    lf::via1 1.0 $yenb
    # pins on a 2 x 2 diagonal (EN and B low, A and ENB high), so that the level above lands metal3/metal4
    # pads on all four and on its neighbours' at 2.8 um pitch
    lf::port EN -1.0 $yen
    lf::port ENB 1.0 $yenb
    lf::port A [lf::cx MN 0] $yenb
    lf::port B [lf::cx MN 1] $yen
    # rails as ports
    lf::rails $xl $xr $yss $ydd
    # sizes for the scripts above: record the frame in a property
    property FIXED_BBOX "[lf::i $xl] [lf::i [expr {$yss-0.24}]] [lf::i $xr] [lf::i [expr {$ydd+0.24}]]"
}
