# Laufold layout helpers: coordinates in um, painting, vias, kit devices placed from the kit's generators.
# Sourced by every script under layout/. No routing: every wire is written out in the scripts.

namespace eval lf {
    variable pin      ;# pin(DEV,g) {x y}: gate pad centre; pin(DEV,k) {x ylo yhi}: diffusion column k (0 = left)
    variable cache    ;# generated device cells by parameters
    array set pin {}
    array set cache {}
}

# um -> Magic internal units (5 nm in sky130A)
proc lf::i {x} { return [expr {int(round($x * 200.0))}] }
proc lf::um {n} { return [expr {$n / 200.0}] }

# a coordinate on the 5 nm grid
proc lf::snap5 {x} { return [expr {round($x * 200.0) / 200.0}] }
proc lf::bx {x1 y1 x2 y2} {
    box values [i [expr {min($x1,$x2)}]] [i [expr {min($y1,$y2)}]] [i [expr {max($x1,$x2)}]] [i [expr {max($y1,$y2)}]]
}
proc lf::rect {layer x1 y1 x2 y2} { bx $x1 $y1 $x2 $y2; paint $layer }

# A wire of width w along a Manhattan path {x0 y0 x1 y1 ...}; each segment is a rectangle with square ends.
proc lf::path {layer w pts} {
    set h [expr {$w / 2.0}]
    foreach {x0 y0} [lrange $pts 0 1] break
    foreach {x1 y1} [lrange $pts 2 end] {
        rect $layer [expr {min($x0,$x1) - $h}] [expr {min($y0,$y1) - $h}] [expr {max($x0,$x1) + $h}] [expr {max($y0,$y1) + $h}]
        set x0 $x1; set y0 $y1
    }
}

# Vias, each with the metal surround that Magic's rules ask for (one direction longer).
proc lf::via1 {x y} {
    set x [snap5 $x]; set y [snap5 $y]
    rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    rect metal2 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect via1   [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc lf::via2 {x y} {
    set x [snap5 $x]; set y [snap5 $y]
    rect metal2 [expr {$x-0.185}] [expr {$y-0.14}] [expr {$x+0.185}] [expr {$y+0.14}]
    rect metal3 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via2   [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}
proc lf::via3 {x y} {
    set x [snap5 $x]; set y [snap5 $y]
    rect metal3 [expr {$x-0.19}] [expr {$y-0.16}] [expr {$x+0.19}] [expr {$y+0.16}]
    rect metal4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    rect via3   [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# a stack from metal2 up to metal4
proc lf::via23 {x y} { via2 $x $y; via3 $x $y }

# Substrate tap row (p+ in the p substrate) or well tap row (n+ in an n-well) from x1 to x2 centred on y,
# with licon, li, mcon and a metal1 rail of width rw over it.
proc lf::taprow {kind x1 y x2 {rw 0.48}} {
    if {$kind eq "p"} { set d psubdiff; set c psubdiffcont } else { set d nsubdiff; set c nsubdiffcont }
    # the diffusion stays 0.25 um inside the ends, so that the n-well of a frame encloses its taps
    rect $d [expr {$x1+0.25}] [expr {$y-0.2}] [expr {$x2-0.25}] [expr {$y+0.2}]
    set n [expr {int(floor(($x2 - $x1 - 0.8) / 0.5))}]
    if {$n < 1} { set n 1 }
    set x0 [expr {($x1 + $x2) / 2.0 - ($n - 1) * 0.25}]
    rect locali [expr {$x1+0.25}] [expr {$y-0.085}] [expr {$x2-0.25}] [expr {$y+0.085}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$x0 + $k * 0.5}]
        rect $c [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
        rect mcon [expr {$x-0.085}] [expr {$y-0.085}] [expr {$x+0.085}] [expr {$y+0.085}]
    }
    rect metal1 $x1 [expr {$y-$rw/2.0}] $x2 [expr {$y+$rw/2.0}]
}

# The generated cell of a MOS device (the kit's generator, sky130::sky130_fd_pr__TYPE_draw: no guard ring, one
# row of gate contacts, gate = top or bot) and its geometry relative to the cell's origin: {cell bbox cols
# gates}; cols: {x ylo yhi} of each diffusion column's metal1 from the left; gates: {x ylo yhi} of each
# finger's gate pad. The columns are found where the generator puts them, one finger pitch apart.
proc lf::mosgeom {type w l nf gate} {
    variable cache
    set key "$type/$w/$l/$nf/$gate"
    if {[info exists cache($key)]} { return $cache($key) }
    set topc [expr {$gate eq "top"}]
    set botc [expr {$gate eq "bot"}]
    set here [cellname list self]
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$type w $w l $l nf $nf m 1 \
               guard 0 topc $topc botc $botc full_metal 1]
    load $c -silent
    select top cell
    foreach {bx1 by1 bx2 by2} [box values] break
    set pitch [expr {max($l, 0.185) + 0.29}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} {
        set cx [expr {($k - $nf / 2.0) * $pitch}]
        box values [i [expr {$cx-0.01}]] $by1 [i [expr {$cx+0.01}]] $by2
        select clear
        select area metal1
        set bb [select bbox]
        if {[llength $bb] != 4 || [lindex $bb 0] == [lindex $bb 2]} { error "no metal1 column $k in $c at x=$cx" }
        lappend cols [list $cx [um [lindex $bb 1]] [um [lindex $bb 3]]]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        set gx [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
        box values [i [expr {$gx-0.01}]] $by1 [i [expr {$gx+0.01}]] $by2
        select clear
        select area metal1
        set bb [select bbox]
        lappend gates [list $gx [um [lindex $bb 1]] [um [lindex $bb 3]]]
    }
    select clear
    load $here -silent
    set cache($key) [list $c [list [um $bx1] [um $by1] [um $bx2] [um $by2]] $cols $gates]
    return $cache($key)
}

# Place a MOS device with its generated cell's origin at (x, y). Records lf::pin(NAME,k) = {x ylo yhi} for
# the diffusion columns k = 0..nf from the left, and lf::pin(NAME,g) = {xc yc x1 x2 y1 y2}, the gate pad
# (all fingers' pads joined on metal1).
proc lf::mos {name type w l nf gate x y} {
    variable pin
    foreach {c bb cols gates} [mosgeom $type $w $l $nf $gate] break
    foreach {bx1 by1 bx2 by2} $bb break
    bx [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx1}] [expr {$y + $by1}]
    getcell $c
    identify $name
    select clear
    set k 0
    foreach col $cols {
        foreach {cx ylo yhi} $col break
        set pin($name,$k) [list [expr {$x + $cx}] [expr {$y + $ylo}] [expr {$y + $yhi}]]
        incr k
    }
    set g0 [lindex $gates 0]; set g1 [lindex $gates end]
    set gy1 [expr {$y + [lindex $g0 1]}]; set gy2 [expr {$y + [lindex $g0 2]}]
    set gx1 [expr {$x + [lindex $g0 0] - min($l/2.0, 0.2)}]
    set gx2 [expr {$x + [lindex $g1 0] + min($l/2.0, 0.2)}]
    if {$nf > 1} { rect metal1 $gx1 $gy1 $gx2 $gy2 }
    set pin($name,g) [list [expr {($gx1 + $gx2) / 2.0}] [expr {($gy1 + $gy2) / 2.0}] $gx1 $gx2 $gy1 $gy2]
    return $name
}

# Extent of a device's diffusion columns and gate pad in y, relative to the origin: {ylo yhi gylo gyhi}
proc lf::mosext {type w l nf gate} {
    foreach {c bb cols gates} [mosgeom $type $w $l $nf $gate] break
    set col [lindex $cols 0]; set g [lindex $gates 0]
    return [list [lindex $col 1] [lindex $col 2] [lindex $g 1] [lindex $g 2]]
}


# A MIM capacitor cell (cap_mim_m3_1, w x l) from the kit's generator and its geometry, um, relative to its
# origin: {cell bbox plate strip}: plate = the top plate's metal4 (c0), strip = the bottom plate's metal4
# contact strip on the right (c1, on the metal3 plate).
proc lf::capgeom {w l} {
    variable cache
    set key "mim/$w/$l"
    if {[info exists cache($key)]} { return $cache($key) }
    set c [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l nx 1 ny 1]
    # the generator's frame: metal3 0.2 um around capm; the top plate's metal4 0.195 um inside capm; the
    # bottom plate's contact strip (0.48 um metal4 on metal3) 1.2 um beyond capm's right edge
    set x1 [expr {-($w + 0.4 + 1.46) / 2.0}]; set x2 [expr {-$x1}]
    set y1 [expr {-($l + 0.4) / 2.0}]; set y2 [expr {-$y1}]
    set bb [list $x1 $y1 $x2 $y2]
    set plate [list [expr {$x1 + 0.395}] [expr {$y1 + 0.395}] [expr {$x1 + 0.2 + $w - 0.195}] [expr {$y2 - 0.395}]]
    set strip [list [expr {$x2 - 0.5}] [expr {$y1 + 0.06}] [expr {$x2 - 0.02}] [expr {$y2 - 0.06}]]
    set cache($key) [list $c $bb $plate $strip]
    return $cache($key)
}

# Place a MIM cell centred on its origin at (x, y); flip = 1 mirrors it left-right (strip on the left).
# Records pin(NAME,top) and pin(NAME,bot): {x1 y1 x2 y2} of the plate's and the strip's metal4.
proc lf::mim {name w l x y {flip 0}} {
    variable pin
    foreach {c bb plate strip} [capgeom $w $l] break
    foreach {bx1 by1 bx2 by2} $bb break
    bx [expr {$x + $bx1}] [expr {$y + $by1}] [expr {$x + $bx1}] [expr {$y + $by1}]
    getcell $c
    identify $name
    # mirror left-right about the unit's own centre
    if {$flip} { sideways }
    select clear
    foreach key {top bot} r [list $plate $strip] {
        foreach {x1 y1 x2 y2} $r break
        if {$flip} { set t $x1; set x1 [expr {-$x2}]; set x2 [expr {-$t}] }
        set pin($name,$key) [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
    }
    return $name
}

# pin helpers
proc lf::gx {d} { variable pin; return [lindex $pin($d,g) 0] }
proc lf::gy {d} { variable pin; return [lindex $pin($d,g) 1] }
proc lf::cx {d k} { variable pin; return [lindex $pin($d,$k) 0] }
proc lf::cy {d k} { variable pin; set p $pin($d,$k); return [expr {([lindex $p 1] + [lindex $p 2]) / 2.0}] }
proc lf::cylo {d k} { variable pin; return [lindex $pin($d,$k) 1] }
proc lf::cyhi {d k} { variable pin; return [lindex $pin($d,$k) 2] }

# A port: a metal2 pad (0.4 x 0.4) at (x, y) with a label, for the level above to land a via2 on.
proc lf::port {name x y {layer metal2}} {
    rect $layer [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    bx [expr {$x-0.2}] [expr {$y-0.2}] [expr {$x+0.2}] [expr {$y+0.2}]
    label $name c $layer
    magic::port make
}

proc lf::start {cell} {
    drc off
    snap internal
    load $cell -silent
    catch {cellname delete (UNNAMED)}
    # a script redraws its cell from nothing
    box values -2000000 -2000000 2000000 2000000
    select area
    delete
    select clear
    box values 0 0 0 0
}

# Position of a labelled port of a (loaded) subcell, in that cell's coordinates: {x y}
proc lf::portxy {cell name} {
    set here [cellname list self]
    load $cell -silent
    select top cell
    select clear
    findlabel $name
    foreach {x1 y1 x2 y2} [box values] break
    load $here -silent
    return [list [um [expr {($x1 + $x2) / 2.0}]] [um [expr {($y1 + $y2) / 2.0}]]]
}
# The box of a labelled port of a subcell (a rail's label covers the whole rail): {x1 y1 x2 y2}
proc lf::portbox {cell name} {
    set here [cellname list self]
    load $cell -silent
    select top cell
    select clear
    findlabel $name
    set b [lmap v [box values] {um $v}]
    load $here -silent
    return $b
}

proc lf::finish {cell dir} {
    select top cell
    drc on
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC $cell: $n"
    if {$n > 0} { foreach {why boxes} [drc listall why] { puts "  $why: [llength $boxes] e.g. [lmap b [lrange $boxes 0 2] {lmap v $b {um $v}}]" } }
    cd $dir
    writeall force
}

# ---------------------------------------------------------------------------------------------------------
# Rows and channels. A cell's devices sit in rows; between rows run channels of horizontal metal1 tracks, one
# track per net (a track key is NET or NET.tag). A device terminal reaches its track by a via1 on its metal1
# and a vertical metal2 wire; every track is drawn at the end from its leftmost to its rightmost connection.
# lf::check lists metal2 verticals of different nets that come too close, so that a script can be mended.

namespace eval lf {
    variable trk      ;# trk(KEY) = y
    variable ext      ;# ext(KEY) = {xmin xmax}
    variable segs {}  ;# metal2 verticals: {x y1 y2 net halfwidth}
    array set trk {}
    array set ext {}
}
proc lf::net {key} { return [lindex [split $key .] 0] }
proc lf::track {key y} { variable trk; set trk($key) $y }
proc lf::reach {key x} {
    variable ext
    if {[info exists ext($key)]} {
        foreach {a b} $ext($key) break
        set ext($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else { set ext($key) [list $x $x] }
}
# a metal2 vertical with via1 at both ends (y1 on a device's metal1, y2 on track KEY)
proc lf::m2v {x y1 y2 key {v1 1}} {
    variable segs
    if {$v1} { via1 $x $y1 }
    via1 $x $y2
    path metal2 0.26 [list [snap5 $x] $y1 [snap5 $x] $y2]
    lappend segs [list $x [expr {min($y1,$y2) - 0.16}] [expr {max($y1,$y2) + 0.16}] [net $key]]
}
# diffusion column k of DEV to track KEY: via at the column's end towards the track
proc lf::sd {dev k key} {
    variable pin
    variable trk
    foreach {x ylo yhi} $pin($dev,$k) break
    set yt $trk($key)
    set yv [expr {$yt > $yhi ? $yhi - 0.13 : $ylo + 0.13}]
    m2v $x $yv $yt $key
    reach $key $x
}
# gate of DEV to track KEY; dx moves the via sideways along a metal1 extension of the gate pad
proc lf::gate {dev key {dx 0}} {
    variable pin
    variable trk
    foreach {gx gy gx1 gx2 gy1 gy2} $pin($dev,g) break
    set x [expr {$gx + $dx}]
    if {$dx != 0} { rect metal1 [expr {min($gx,$x) - 0.16}] $gy1 [expr {max($gx,$x) + 0.16}] $gy2 }
    m2v $x $gy $trk($key) $key
    reach $key $x
}
# diffusion column k of DEV straight to a metal1 rail at y (a metal1 stub, no via)
proc lf::rail {dev k y} {
    variable pin
    foreach {x ylo yhi} $pin($dev,$k) break
    set y1 [expr {$y > $yhi ? $yhi - 0.1 : $y}]
    set y2 [expr {$y > $yhi ? $y : $ylo + 0.1}]
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}
# gate of DEV to its own diffusion column k (a diode): metal1 from the pad down/up the column
proc lf::diode {dev k} {
    variable pin
    foreach {x ylo yhi} $pin($dev,$k) break
    foreach {gx gy gx1 gx2 gy1 gy2} $pin($dev,g) break
    rect metal1 [expr {min($x - 0.115, $gx1)}] $gy1 [expr {max($x + 0.115, $gx2)}] $gy2
    rect metal1 [expr {$x - 0.115}] [expr {min($gy1, $ylo)}] [expr {$x + 0.115}] [expr {max($gy2, $yhi)}]
}
# a riser: metal2 vertical at x joining two tracks
proc lf::riser {x keya keyb} {
    variable trk
    m2v $x $trk($keya) $trk($keyb) $keya
    reach $keya $x
    reach $keyb $x
}
# draw every track (metal1, width w)
proc lf::tracks {{w 0.2}} {
    variable trk
    variable ext
    foreach key [array names ext] {
        foreach {a b} $ext($key) break
        set y $trk($key)
        rect metal1 [expr {$a - 0.16}] [expr {$y - $w/2.0}] [expr {$b + 0.16}] [expr {$y + $w/2.0}]
    }
}
# metal2 verticals of different nets closer than the rule (0.14 um between 0.26-wide via pads)
proc lf::check {} {
    variable segs
    set n [llength $segs]
    set bad 0
    for {set a 0} {$a < $n} {incr a} {
        foreach {xa a1 a2 na} [lindex $segs $a] break
        set ha [expr {[llength [lindex $segs $a]] > 4 ? [lindex $segs $a 4] : 0.13}]
        for {set b [expr {$a + 1}]} {$b < $n} {incr b} {
            foreach {xb b1 b2 nb} [lindex $segs $b] break
            if {$na eq $nb} continue
            set hb [expr {[llength [lindex $segs $b]] > 4 ? [lindex $segs $b 4] : 0.13}]
            if {abs($xa - $xb) < $ha + $hb + 0.14 && $a1 < $b2 + 0.14 && $b1 < $a2 + 0.14} {
                puts "CHECK metal2: $na at x=$xa ($a1..$a2) and $nb at x=$xb ($b1..$b2)"
                incr bad
            }
        }
    }
    return $bad
}
proc lf::reset {} {
    variable trk; variable ext; variable segs; variable pin
    array unset trk; array unset ext; array unset pin
    array set trk {}; array set ext {}; array set pin {}
    set segs {}
}

# the next x at or after x0 that is at least gap away from every x in the list avoid
proc lf::freex {x0 avoid gap} {
    set x $x0
    while 1 {
        set ok 1
        foreach a $avoid { if {abs($x - $a) < $gap} { set ok 0; set x [expr {$a + $gap + 0.005}]; break } }
        if {$ok} { return $x }
    }
}

# the first x at or right of x0 where a metal2 vertical of NET from y1 to y2 keeps the rule's distance from
# every vertical of another net recorded so far (the rule of lf::check)
proc lf::freev {x0 y1 y2 net} {
    variable segs
    set lo [expr {min($y1,$y2) - 0.16}]; set hi [expr {max($y1,$y2) + 0.16}]
    set x [snap5 $x0]
    while 1 {
        set ok 1
        foreach s $segs {
            foreach {xs s1 s2 ns} $s break
            if {$ns eq $net && abs($x - $xs) < 0.01} continue
            set hs [expr {[llength $s] > 4 ? [lindex $s 4] : 0.13}]
            if {abs($x - $xs) < 0.13 + $hs + 0.14 && $lo < $s2 + 0.14 && $s1 < $hi + 0.14} {
                set ok 0; set x [snap5 [expr {$xs + 0.13 + $hs + 0.145}]]; break
            }
        }
        if {$ok} { return $x }
    }
}

# 1 when a metal2 vertical of NET at x from y1 to y2 keeps the rule's distance from every recorded vertical
proc lf::isfree {x y1 y2 net} { return [expr {[freev $x $y1 $y2 $net] == [snap5 $x]}] }

# A row of devices. devs: {name type w l gate x} each; the row is aligned on y with its diffusion columns'
# bottoms (edge = bot) or tops (top), or its gate pads' bottoms (gbot) or tops (gtop). Returns the row's extent {ylo yhi} (metal1 of columns
# and gate pads).
proc lf::row {edge y devs} {
    return [lf::rowwalk $edge $y $devs 1]
}
# The extent {ylo yhi} that lf::row or lf::autorow gives a row of devs ({name type w l gate ...} each), unplaced
proc lf::rowext {edge y devs} {
    return [lf::rowwalk $edge $y $devs 0]
}
# The walk of lf::row (place = 1: draws each device) and lf::rowext (place = 0: only measures)
proc lf::rowwalk {edge y devs place} {
    set lo 1e9; set hi -1e9
    foreach d $devs {
        foreach {name type w l gate x} $d break
        foreach {ylo yhi gylo gyhi} [mosext $type $w $l 1 $gate] break
        switch $edge {
            bot { set y0 [expr {$y - $ylo}] }
            top { set y0 [expr {$y - $yhi}] }
            gbot { set y0 [expr {$y - $gylo}] }
            gtop { set y0 [expr {$y - $gyhi}] }
        }
        if {$place} { mos $name $type $w $l 1 $gate $x $y0 }
        set lo [expr {min($lo, $y0 + min($ylo, $gylo))}]
        set hi [expr {max($hi, $y0 + max($yhi, $gyhi))}]
    }
    return [list $lo $hi]
}
# The supply rails of a leaf as its ports: metal1 bars 0.48 um high from x0 to x1 at yss (VSS) and ydd (VDD)
proc lf::rails {x0 x1 yss ydd} {
    lf::bx $x0 [expr {$yss-0.24}] $x1 [expr {$yss+0.24}]
    label VSS c metal1
    magic::port make
    lf::bx $x0 [expr {$ydd-0.24}] $x1 [expr {$ydd+0.24}]
    label VDD c metal1
    magic::port make
}

# A row placed from left to right, each device at the first x at or after its wish (and clear of the one
# before by gap) where its metal2 verticals to their tracks keep clear of every vertical drawn so far; then
# connected at once (lf::connect). devs: {name type w l gate xwish col0 col1 gatekey dx} each. The tracks
# must be set. Returns the row's extent {ylo yhi}.
proc lf::autorow {edge y devs {gap 0.3}} {
    variable trk
    set lo 1e9; set hi -1e9; set xprev -1e9
    foreach d $devs {
        foreach {name type w l gate xw a b g dx} $d break
        if {$dx eq ""} { set dx 0 }
        foreach {c bb cols gates} [mosgeom $type $w $l 1 $gate] break
        foreach {ylo yhi gylo gyhi} [mosext $type $w $l 1 $gate] break
        switch $edge {
            bot { set y0 [expr {$y - $ylo}] }
            top { set y0 [expr {$y - $yhi}] }
            gbot { set y0 [expr {$y - $gylo}] }
            gtop { set y0 [expr {$y - $gyhi}] }
        }
        # the verticals relative to the origin: {dx y1 y2 net}
        set vs {}
        foreach k {0 1} t [list $a $b] {
            if {$t eq "-" || [string match rail:* $t]} continue
            foreach {cx cylo cyhi} [lindex $cols $k] break
            set yt $trk($t)
            set yv [expr {$yt > $y0 + $cyhi ? $y0 + $cyhi - 0.13 : $y0 + $cylo + 0.13}]
            lappend vs [list $cx $yv $yt [net $t]]
        }
        if {$g ne "-"} {
            set gg [lindex $gates 0]
            lappend vs [list $dx [expr {$y0 + ([lindex $gg 1] + [lindex $gg 2]) / 2.0}] $trk($g) [net $g]]
        }
        set x [snap5 [expr {max($xw, $xprev + $gap - [lindex $bb 0])}]]
        while 1 {
            set ok 1
            foreach v $vs {
                foreach {vx v1 v2 vn} $v break
                if {![isfree [expr {$x + $vx}] $v1 $v2 $vn]} { set ok 0; break }
            }
            if {$ok} break
            set x [snap5 [expr {$x + 0.05}]]
            if {$x > $xw + 40} { error "lf::autorow: no place for $name after x = $xw" }
        }
        mos $name $type $w $l 1 $gate $x $y0
        connect [list [list $name $a $b $g $dx]]
        set xprev [expr {$x + [lindex $bb 2]}]
        set lo [expr {min($lo, $y0 + min($ylo, $gylo))}]
        set hi [expr {max($hi, $y0 + max($yhi, $gyhi))}]
    }
    return [list $lo $hi]
}

# Connect devices: conns is {dev col0 col1 gate dx} each; a terminal is a track key, "rail:Y" for a metal1
# stub to the rail at Y, or "-" for a connection made elsewhere. dx moves the gate's via sideways.
proc lf::connect {conns} {
    foreach c $conns {
        foreach {d a b g dx} $c break
        if {$dx eq ""} { set dx 0 }
        foreach k {0 1} t [list $a $b] {
            if {$t eq "-"} continue
            if {[string match rail:* $t]} { rail $d $k [string range $t 5 end] } else { sd $d $k $t }
        }
        if {$g ne "-"} { gate $d $g $dx }
    }
}
# Tracks for a channel: keys from the bottom at y0, pitch p; returns the y of the last track
proc lf::channel {y0 keys {p 0.5}} {
    set y $y0
    foreach k $keys { track $k $y; set y [expr {$y + $p}] }
    return [expr {$y - $p}]
}

# A port in a comb at the cell's left edge: track KEY carried left to x, then on metal2 to a labelled pad at
# (x, y). Combs put each port at its own x and y, so that the level above reaches each from the left on one
# horizontal wire.
proc lf::comb {key name x y} {
    variable trk
    variable segs
    set x [snap5 $x]
    via1 $x $trk($key)
    reach $key $x
    path metal2 0.26 [list $x $trk($key) $x $y]
    port $name $x $y
    lappend segs [list $x [expr {min($y,$trk($key)) - 0.2}] [expr {max($y,$trk($key)) + 0.2}] [net $key] 0.2]
}

# ---------------------------------------------------------------------------------------------------------
# Top level: metal3 runs horizontally, metal4 vertically. A net either has a spine (a metal4 line at the left,
# where every block's comb port reaches it on one metal3 stub) or buses (metal3 lines in the channels between
# rows, which cell pins reach on metal4 verticals). lf::tcheck lists wires of different nets that come closer
# than the metal3/metal4 spacing.
namespace eval lf {
    variable w3 {}    ;# {y x1 x2 net halfwidth}
    variable w4 {}    ;# {x y1 y2 net halfwidth}
    variable spx      ;# spx(NET) = x of its spine
    variable spy      ;# spy(NET) = {ymin ymax}
    variable bus      ;# bus(KEY) = y
    variable bx       ;# bx(KEY) = {xmin xmax}
    array set spx {}; array set spy {}; array set bus {}; array set bx {}
}
proc lf::h3 {net y x1 x2 {w 0.4}} {
    variable w3
    set h [expr {$w / 2.0}]
    rect metal3 [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
    lappend w3 [list $y [expr {min($x1,$x2) - $h}] [expr {max($x1,$x2) + $h}] $net $h]
}
proc lf::v4 {net x y1 y2 {w 0.4}} {
    variable w4
    set h [expr {$w / 2.0}]
    rect metal4 [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
    lappend w4 [list $x [expr {min($y1,$y2) - $h}] [expr {max($y1,$y2) + $h}] $net $h]
}
proc lf::obst {layer net x1 y1 x2 y2} {
    variable w3; variable w4
    if {$layer eq "metal3"} {
        lappend w3 [list [expr {($y1+$y2)/2.0}] $x1 $x2 $net [expr {abs($y2-$y1)/2.0}]]
    } else {
        lappend w4 [list [expr {($x1+$x2)/2.0}] $y1 $y2 $net [expr {abs($x2-$x1)/2.0}]]
    }
}
# via from a cell's metal2 pin up to metal3 (and metal4)
proc lf::up3 {net x y} { via2 $x $y; obst metal3 $net [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}] }
proc lf::up4 {net x y} {
    up3 $net $x $y
    # a metal3 pad of the minimum area, long in y
    rect metal3 [expr {$x-0.2}] [expr {$y-0.31}] [expr {$x+0.2}] [expr {$y+0.31}]
    obst metal3 $net [expr {$x-0.2}] [expr {$y-0.31}] [expr {$x+0.2}] [expr {$y+0.31}]
    via3 $x $y
    obst metal4 $net [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
proc lf::v34 {net x y} {
    via3 $x $y
    obst metal3 $net [expr {$x-0.19}] [expr {$y-0.17}] [expr {$x+0.19}] [expr {$y+0.17}]
    obst metal4 $net [expr {$x-0.17}] [expr {$y-0.17}] [expr {$x+0.17}] [expr {$y+0.17}]
}
proc lf::spine {net x} { variable spx; set spx($net) $x }
proc lf::sreach {net y} {
    variable spy
    if {[info exists spy($net)]} { foreach {a b} $spy($net) break; set spy($net) [list [expr {min($a,$y)}] [expr {max($b,$y)}]] } else { set spy($net) [list $y $y] }
}
proc lf::bus {key y} { variable bus; set bus($key) $y }
proc lf::breach {key x} {
    variable bx
    if {[info exists bx($key)]} { foreach {a b} $bx($key) break; set bx($key) [list [expr {min($a,$x)}] [expr {max($b,$x)}]] } else { set bx($key) [list $x $x] }
}
# a comb pin (metal2 pad at x y) to its net's spine, on one metal3 stub
proc lf::stub {net x y} {
    variable spx
    up3 $net $x $y
    h3 $net $y $x $spx($net)
    v34 $net $spx($net) $y
    sreach $net $y
}
# a cell pin (metal2 pad at x y) to bus KEY on a metal4 vertical
proc lf::drop {key x y} {
    variable bus
    set net [net $key]
    up4 $net $x $y
    v4 $net $x $y $bus($key) 0.3
    v34 $net $x $bus($key)
    breach $key $x
}
# the bus KEY joined to its net's spine
proc lf::tospine {key} {
    variable spx; variable bus
    set net [net $key]
    breach $key $spx($net)
    v34 $net $spx($net) $bus($key)
    sreach $net $bus($key)
}
# draw every bus and spine
proc lf::wires {} {
    variable bus; variable bx; variable spx; variable spy
    foreach key [array names bx] { foreach {a b} $bx($key) break; h3 [net $key] $bus($key) $a $b }
    foreach net [array names spy] {
        foreach {a b} $spy($net) break
        if {$net eq "VDD" || $net eq "VSS"} { v4 $net $spx($net) $a $b 2.0 } else { v4 $net $spx($net) $a $b }
    }
}
proc lf::tcheck {} {
    variable w3; variable w4
    set bad 0
    foreach {lname segs} [list metal3 $w3 metal4 $w4] {
        set n [llength $segs]
        for {set i 0} {$i < $n} {incr i} {
            foreach {a a1 a2 na ha} [lindex $segs $i] break
            for {set j [expr {$i+1}]} {$j < $n} {incr j} {
                foreach {b b1 b2 nb hb} [lindex $segs $j] break
                # shapes of one net may touch; apart, they need the spacing like any others
                if {$na eq $nb && (abs($a - $b) <= $ha + $hb && $a1 <= $b2 && $b1 <= $a2)} continue
                if {$na eq $nb && abs($a - $b) > $ha + $hb + 0.3} continue
                if {$na eq $nb && abs($a - $b) <= $ha + $hb && ($a1 > $b2 + 0.3 || $b1 > $a2 + 0.3)} continue
                if {abs($a - $b) < $ha + $hb + 0.3 && $a1 < $b2 + 0.3 && $b1 < $a2 + 0.3} {
                    puts "TCHECK $lname: $na at $a ($a1..$a2) and $nb at $b ($b1..$b2)"
                    incr bad
                }
            }
        }
    }
    return $bad
}
# place a subcell with its origin at (x, y); flip = v mirrors it top-bottom
proc lf::inst {cell name x y} {
    variable org
    set here [cellname list self]
    load $cell -silent
    select top cell
    foreach {x1 y1 x2 y2} [lmap v [box values] {um $v}] break
    load $here -silent
    bx [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x1}] [expr {$y + $y1}]
    getcell $cell
    identify $name
    select clear
    set org($name) [list $cell $x $y $x1 $y1 $x2 $y2]
}
# absolute position of port PIN of instance NAME
proc lf::ipin {name pin} {
    variable org
    variable pcache
    foreach {cell x y} $org($name) break
    if {![info exists pcache($cell,$pin)]} { set pcache($cell,$pin) [portxy $cell $pin] }
    foreach {px py} $pcache($cell,$pin) break
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}
proc lf::ibox {name} { variable org; foreach {cell x y x1 y1 x2 y2} $org($name) break; return [list [expr {$x+$x1}] [expr {$y+$y1}] [expr {$x+$x2}] [expr {$y+$y2}]] }
