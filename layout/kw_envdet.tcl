# kw_envdet layout: Meyer envelope detector with its matched reference half.
# Sourced by Magic (IHP SG13G2 tech) with the working directory build/layout/. Draws the cell
# kw_envdet from the kit's device generators and the local procedures below, labels its ports in
# the subckt's order (vdd vss if_p if_n bb_out bb_ref vbn_det) and saves it.
#
# Floor plan: the IF inputs on the left edge with the coupling capacitors C_ac and the long bias
# resistors (R_c to vref, R_h from ap/an to vref), each p/n pair interleaved finger by finger
# inside a ring of substrate ties; the LO filters (one interleaved pair) and the four source
# followers with their two tails side by side top left, under the vdd strap; C_f and C_r, 24
# units of 24.25 um, fill the right side as eight columns of three in the common-centroid order
# F R R F R F F R, and bb_out and bb_ref leave from their top buses, a vss line between them, on
# the right edge. C_ref sits in the channel right of the resistors, below the followers' ring.
# vdd runs along the top edge and vss along the bottom on Metal2; inner wires use Metal1 to
# Metal3 (Metal4 and Metal5 only as via landings to the MIM plates). Coordinates are microns;
# each generator cell is placed by its lower-left.

if {[file exists kw_envdet.mag]} {file delete kw_envdet.mag}
load kw_envdet -force
# the caller's units, put back at the end
set kw_envdet_units [units]
units microns
box values 0 0 0 0

# ---- local procedures -------------------------------------------------------------------------

# place a kit generator device; returns its bounding box {llx lly urx ury}
proc kw_envdet_dev {name type x y params} {
    box values $x $y $x $y
    magic::gencell $type $name {*}$params
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# paint one rectangle
proc kw_envdet_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a straight wire of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc kw_envdet_wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        kw_envdet_rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        kw_envdet_rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# one via centred on (x,y) with landing pads; kind v1 (M1-M2), v2 (M2-M3), v3 (M3-M4),
# v4 (M4-M5), v5 (M5-TopMetal1, the MIM top plate)
proc kw_envdet_via {kind x y} {
    switch $kind {
        v1 {set lo metal1; set hi metal2; set c via1; set a 0.1; set p 0.2}
        v2 {set lo metal2; set hi metal3; set c via2; set a 0.1; set p 0.2}
        v3 {set lo metal3; set hi metal4; set c via3; set a 0.1; set p 0.2}
        v4 {set lo metal4; set hi metal5; set c via4; set a 0.1; set p 0.2}
        v5 {set lo metal5; set hi metal6; set c via5; set a 0.31; set p 0.5}
    }
    kw_envdet_rect $lo [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    if {$kind eq "v5"} {set p 0.9}
    kw_envdet_rect $hi [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    kw_envdet_rect $c [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

# a stack of vias from Metal3 up to lay at (x,y): lay metal5 (bottom plate) or metal6 (top plate)
proc kw_envdet_stack {x y lay} {
    kw_envdet_via v3 $x $y
    kw_envdet_via v4 $x $y
    if {$lay eq "metal6"} {kw_envdet_via v5 $x $y}
}

# via from a gate bar (Metal1, bar edge at y, facing dir up or down) to a Metal2 pad
proc kw_envdet_gvia {x y dir} {
    if {$dir eq "up"} {set s 1} else {set s -1}
    kw_envdet_rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + $s * 0.6}]
    kw_envdet_rect metal2 [expr {$x - 0.2}] [expr {$y + $s * 0.18}] [expr {$x + 0.2}] [expr {$y + $s * 0.6}]
    kw_envdet_rect via1 [expr {$x - 0.1}] [expr {$y + $s * 0.29}] [expr {$x + 0.1}] [expr {$y + $s * 0.49}]
}

# a MOS placed by its generator; returns {cx yd pitch nf w bbox}: the centre x, the diffusion's
# centre y, the finger pitch (strips at cx + (k - nf/2) pitch, k = 0 .. nf)
proc kw_envdet_mos {name type x y w l nf params} {
    set bb [kw_envdet_dev $name $type $x $y [concat [list w $w l $l nf $nf] $params \
        {guard 0 viasrc 0 viadrn 0 viagate 0}]]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set yd $cy
    if {[dict exists $params botc] && [dict get $params botc] == 0} {set yd [expr {$cy - 0.095}]}
    if {[dict exists $params topc] && [dict get $params topc] == 0} {set yd [expr {$cy + 0.095}]}
    return [list $cx $yd [expr {$l + 0.38}] $nf $w $bb]
}

# x of strip k of a MOS record
proc kw_envdet_sx {m k} {
    lassign $m cx yd p nf
    return [expr {$cx + ($k - $nf / 2.0) * $p}]
}

# Metal2 strap at y across the strips ks of MOS m, with a Via1 on each; returns {xmin xmax}
proc kw_envdet_strap {m ks y} {
    set xs {}
    foreach k $ks {
        set x [kw_envdet_sx $m $k]
        lappend xs $x
        kw_envdet_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    kw_envdet_rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    return [list $x1 $x2]
}

# a row of substrate ties (ptap with its contacts under Metal1)
proc kw_envdet_ptap {x1 y1 x2 y2} {
    kw_envdet_rect metal1 $x1 $y1 $x2 $y2
    kw_envdet_rect ptap [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    kw_envdet_rect ptapc [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# a row of n-well ties (ntap with its contacts under Metal1), in an n-well painted by the caller
proc kw_envdet_ntap {x1 y1 x2 y2} {
    kw_envdet_rect metal1 $x1 $y1 $x2 $y2
    kw_envdet_rect ntap [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    kw_envdet_rect ntapc [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# a port: paint the metal, label it and make it port number idx
proc kw_envdet_pin {name idx layer x1 y1 x2 y2} {
    kw_envdet_rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# an rppd of n series units of length l (the generator's nx fingers, 0.98 um pitch, joined
# alternately at the top and the bottom on Metal1); returns {x_first_end y_first_end
# x_last_end y_last_end}: the first unit's top end and the last unit's free end
proc kw_envdet_res {name x y w l n} {
    set bb [kw_envdet_dev $name sg13g2::rppd $x $y [list w $w l $l nx $n bar 0 guard 0]]
    lassign $bb x1 y1 x2 y2
    set p [expr {$w + 0.48}]
    set cx0 [expr {($x1 + $x2) / 2.0 - ($n - 1) * $p / 2.0}]
    # contact pad centres: 0.37 um in from the cell's ends (pads 0.29 tall)
    set yt [expr {$y2 - 0.37}]
    set yb [expr {$y1 + 0.37}]
    # the generator's Metal2 end pads are under M2.d's minimum area: enlarge each
    for {set k 0} {$k < $n} {incr k} {
        set xa [expr {$cx0 + $k * $p}]
        foreach yy [list $yt $yb] {
            kw_envdet_rect metal2 [expr {$xa - 0.2}] [expr {$yy - 0.23}] [expr {$xa + 0.2}] [expr {$yy + 0.23}]
        }
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$cx0 + $k * $p}]
        set xb [expr {$xa + $p}]
        if {$k % 2 == 0} {set yy $yb} else {set yy $yt}
        kw_envdet_rect metal1 [expr {$xa - 0.23}] [expr {$yy - 0.145}] [expr {$xb + 0.23}] [expr {$yy + 0.145}]
    }
    set xl [expr {$cx0 + ($n - 1) * $p}]
    if {($n - 1) % 2 == 0} {set yl $yb} else {set yl $yt}
    return [list $cx0 $yt $xl $yl]
}

# an interleaved pair of rppd resistors of n series units each: the generator's 2n fingers, the
# first resistor on the even fingers and the second on the odd ones (A B A B ...), so that the
# two share a centroid to within one finger pitch. Each resistor's units are joined at alternate
# ends around the other's end pad: the even ones by Metal1 loops 0.7 um out, the odd ones by
# Metal2 loops 1.3 um out. Returns {xa0 ya0 xal yal xb0 yb0 xbl ybl}: each resistor's first
# end (at the top) and its last end.
proc kw_envdet_res2 {name x y w l n} {
    set m [expr {2 * $n}]
    set bb [kw_envdet_dev $name sg13g2::rppd $x $y [list w $w l $l nx $m bar 0 guard 0]]
    lassign $bb x1 y1 x2 y2
    set p [expr {$w + 0.48}]
    set cx0 [expr {($x1 + $x2) / 2.0 - ($m - 1) * $p / 2.0}]
    set yt [expr {$y2 - 0.37}]
    set yb [expr {$y1 + 0.37}]
    for {set k 0} {$k < $m} {incr k} {
        set xa [expr {$cx0 + $k * $p}]
        foreach yy [list $yt $yb] {
            kw_envdet_rect metal2 [expr {$xa - 0.2}] [expr {$yy - 0.23}] [expr {$xa + 0.2}] [expr {$yy + 0.23}]
        }
    }
    foreach odd {0 1} layer {metal1 metal2} d {0.7 1.3} {
        for {set j 0} {$j < $n - 1} {incr j} {
            set xa [expr {$cx0 + (2 * $j + $odd) * $p}]
            set xb [expr {$xa + 2 * $p}]
            if {$j % 2 == 0} {set yy $yb; set s -1} else {set yy $yt; set s 1}
            set yo [expr {$yy + $s * $d}]
            kw_envdet_rect $layer [expr {$xa - 0.15}] $yy [expr {$xa + 0.15}] [expr {$yo + $s * 0.15}]
            kw_envdet_rect $layer [expr {$xb - 0.15}] $yy [expr {$xb + 0.15}] [expr {$yo + $s * 0.15}]
            kw_envdet_rect $layer [expr {$xa - 0.15}] [expr {$yo - 0.15}] [expr {$xb + 0.15}] [expr {$yo + 0.15}]
        }
    }
    if {($n - 1) % 2 == 0} {set yl $yb} else {set yl $yt}
    set xal [expr {$cx0 + (2 * $n - 2) * $p}]
    set xbl [expr {$cx0 + (2 * $n - 1) * $p}]
    return [list $cx0 $yt $xal $yl [expr {$cx0 + $p}] $yt $xbl $yl]
}

# a MIM from the generator; returns {cx cy half_of_top_plate half_of_cell}
proc kw_envdet_cap {name x y w} {
    # wmin/lmin at MIM.a (1.14 um): the generator clamps anything below its 2 um default
    set bb [kw_envdet_dev $name sg13g2::cap_cmim $x $y [list w $w l $w wmin 1.14 lmin 1.14]]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    return [list $cx $cy [expr {$w / 2.0 - 0.2}] [expr {$w / 2.0 + 0.6}]]
}

# top-plate tab: TopMetal1 from the plate out to a via stack down to Metal3, 2 um outside the
# cell on side (l r b t), at offset along that side; returns the Metal3 landing {x y}
proc kw_envdet_captop {c side {off 0}} {
    lassign $c cx cy hp hc
    switch $side {
        l {set x [expr {$cx - $hc - 2.0}]; set y [expr {$cy + $off}]}
        r {set x [expr {$cx + $hc + 2.0}]; set y [expr {$cy + $off}]}
        b {set x [expr {$cx + $off}]; set y [expr {$cy - $hc - 2.0}]}
        t {set x [expr {$cx + $off}]; set y [expr {$cy + $hc + 2.0}]}
    }
    if {$side eq "l" || $side eq "r"} {
        kw_envdet_rect metal6 $x [expr {$y - 0.9}] $cx [expr {$y + 0.9}]
    } else {
        kw_envdet_rect metal6 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $cy
    }
    kw_envdet_stack $x $y metal6
    return [list $x $y]
}

# bottom-plate tab: Metal5 from the plate out to a via stack down to Metal3, 1 um outside
proc kw_envdet_capbot {c side {off 0}} {
    lassign $c cx cy hp hc
    switch $side {
        l {set x [expr {$cx - $hc - 1.0}]; set y [expr {$cy + $off}]}
        r {set x [expr {$cx + $hc + 1.0}]; set y [expr {$cy + $off}]}
        b {set x [expr {$cx + $off}]; set y [expr {$cy - $hc - 1.0}]}
        t {set x [expr {$cx + $off}]; set y [expr {$cy + $hc + 1.0}]}
    }
    if {$side eq "l" || $side eq "r"} {
        kw_envdet_rect metal5 $x [expr {$y - 0.5}] $cx [expr {$y + 0.5}]
    } else {
        kw_envdet_rect metal5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $cy
    }
    kw_envdet_stack $x $y metal5
    return [list $x $y]
}

# ---- the block --------------------------------------------------------------------------------

set W 285.0
set H 106.0

# supply straps along the full width: vss at the bottom edge, vdd at the top (Metal2)
kw_envdet_rect metal2 0 0 $W 2.0
kw_envdet_rect metal2 0 [expr {$H - 2.0}] $W $H

# -- C_f and C_r: eight columns of three 24.25 um units (the generator's array, plates joined),
#    in the order F R R F R F F R, so that both have their centroid at the array's centre (a
#    common centroid in x; every column spans the same rows). Top plates up to their buses: bb_out
#    at yo, bb_ref at yr, a vss line between them at ys; bottom plates down to a vss bus.
set xa0 72.0
set pc 26.45
set yo 95.0
set ys 97.0
set yr 99.0
for {set i 0} {$i < 8} {incr i} {
    set x [expr {$xa0 + $i * $pc}]
    set f [string index "FRRFRFFR" $i]
    if {$f eq "F"} {set n xcf$i} else {set n xcr$i}
    # the generator grows an array downwards from the box: its first unit sits at the box
    set bb [kw_envdet_dev $n sg13g2::cap_cmim $x 67.15 {w 24.25 l 24.25 ny 3 tconnect 1 bconnect 1}]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set hh [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
    if {$f eq "F"} {set ytab $yo} else {set ytab $yr}
    kw_envdet_captop [list $cx $cy 0 [expr {$ytab - 2.0 - $cy}]] t
    lassign [kw_envdet_capbot [list $cx $cy 0 $hh] b] xq yq
    kw_envdet_wire metal3 $xq $yq $xq 3.0 0.6
    kw_envdet_wire metal3 [expr {$cx - 8.0}] 3.0 [expr {$cx - 8.0}] 1.0 0.6
    kw_envdet_via v2 [expr {$cx - 8.0}] 1.0
}
kw_envdet_wire metal3 $xa0 3.0 [expr {$xa0 + 7 * $pc + 25.45}] 3.0 0.8

# -- the four source followers in one common-centroid row, dummies at its ends:
#    D xmp xrp xrn xmn D (bb_out half at the ends, reference half in the middle); drains (outer
#    strips) up to vdd, sources (middle strip) up to their buses, gates from the bottom bars
set ydev 86.0
set row {}
set k 0
foreach n {xdl xmp xrp xrn xmn xdr} {
    lappend row [kw_envdet_mos $n sg13g2::sg13_lv_nmos [expr {34.0 + $k * 3.3}] $ydev 6 0.6 2 {conn_gates 1}]
    incr k
}
lassign $row dl dmp drp drn dmn dr
set yd [lindex $dmp 1]
foreach m [list $dmp $drp $drn $dmn] bus [list $yo $yr $yr $yo] {
    foreach kk {0 2} {
        set xx [kw_envdet_sx $m $kk]
        kw_envdet_strap $m [list $kk] [expr {$yd + 1.5}]
        kw_envdet_wire metal2 $xx [expr {$yd + 1.5}] $xx [expr {$H - 1.0}] 0.4
    }
    set xx [kw_envdet_sx $m 1]
    kw_envdet_strap $m {1} [expr {$yd + 0.5}]
    kw_envdet_wire metal2 $xx [expr {$yd + 0.5}] $xx $bus 0.4
    kw_envdet_via v2 $xx $bus
    kw_envdet_gvia [lindex $m 0] [expr {$yd - 3.3}] down
}
set yg [expr {$yd - 3.3 - 0.39}]
# the buses to the array and the right edge
kw_envdet_wire metal3 [lindex $dmp 0] $yo [expr {$W - 0.5}] $yo 1.0
kw_envdet_wire metal3 [lindex $drp 0] $yr [expr {$W - 0.5}] $yr 1.0
# the vss line between them, tied to the ring's spine
kw_envdet_wire metal3 [lindex $drp 0] $ys [expr {$W - 1.5}] $ys 0.6
kw_envdet_via v2 [expr {$xa0 - 0.7}] $ys
# vref joins the reference gates
kw_envdet_wire metal2 [lindex $drp 0] $yg [lindex $drn 0] $yg 0.4

# -- substrate ring around the followers and the tails, tied to vss by a Metal2 spine at its right
set xrr [expr {$xa0 - 1.9}]
kw_envdet_ptap 32.8 70.75 [expr {$xrr + 0.5}] 71.25
kw_envdet_ptap 32.8 100.5 [expr {$xrr + 0.5}] 101.0
kw_envdet_ptap 32.8 70.75 33.3 101.0
kw_envdet_ptap $xrr 70.75 [expr {$xrr + 0.5}] 101.0
kw_envdet_wire metal2 [expr {$xa0 - 0.7}] 1.0 [expr {$xa0 - 0.7}] 100.0 0.4
foreach yy {75.0 85.0 95.0} {
    kw_envdet_rect metal1 [expr {$xrr + 0.3}] [expr {$yy - 0.2}] [expr {$xa0 - 0.5}] [expr {$yy + 0.2}]
    kw_envdet_via v1 [expr {$xa0 - 0.7}] $yy
}
# dummies: strips, gate and ring together (the right one down to the ring's bottom row)
foreach m [list $dl $dr] side {l r} {
    kw_envdet_strap $m {0 1 2} [lindex $m 1]
    set x0 [kw_envdet_sx $m 0]
    set x2 [kw_envdet_sx $m 2]
    if {$side eq "l"} {
        kw_envdet_rect metal1 33.0 [expr {$yd - 0.15}] $x0 [expr {$yd + 0.15}]
        kw_envdet_rect metal1 33.0 [expr {$yd - 3.3}] [expr {$x0 + 0.05}] [expr {$yd - 3.14}]
    } else {
        kw_envdet_via v1 [expr {$x2 + 0.7}] $yd
        kw_envdet_wire metal2 $x2 $yd [expr {$x2 + 0.7}] $yd 0.4
        kw_envdet_rect metal1 [expr {$x2 + 0.5}] 71.0 [expr {$x2 + 0.9}] $yd
        kw_envdet_rect metal1 [expr {$x2 - 0.05}] [expr {$yd - 3.3}] [expr {$x2 + 0.9}] [expr {$yd - 3.14}]
    }
}

# -- tails xt (bb_out) and xu (bb_ref), 2u/6u, side by side in one row right of the followers,
#    mirrored: drains on the outer strips, sources joined in the middle and down to the ring, both
#    bottom gate bars on one Metal2 line, vbn_det down to the bottom edge on Metal3
set mt [kw_envdet_mos xt sg13g2::sg13_lv_nmos 54.6 88.0 2 6 1 {}]
set mu [kw_envdet_mos xu sg13g2::sg13_lv_nmos 62.0 88.0 2 6 1 {}]
set ydt [lindex $mt 1]
set xtd [kw_envdet_sx $mt 0]
set xts [kw_envdet_sx $mt 1]
set xus [kw_envdet_sx $mu 0]
set xud [kw_envdet_sx $mu 1]
kw_envdet_strap $mt {0} $ydt
kw_envdet_wire metal2 $xtd $ydt $xtd $yo 0.4
kw_envdet_via v2 $xtd $yo
kw_envdet_strap $mu {1} $ydt
kw_envdet_wire metal2 $xud $ydt $xud $yr 0.4
kw_envdet_via v2 $xud $yr
kw_envdet_rect metal1 $xts [expr {$ydt - 0.15}] $xus [expr {$ydt + 0.15}]
set xsm [expr {($xts + $xus) / 2.0}]
kw_envdet_wire metal1 $xsm $ydt $xsm 71.0 0.4
set xvb [expr {[lindex $mu 0] + 1.5}]
set ygt [expr {$ydt - 1.3}]
kw_envdet_gvia [lindex $mt 0] $ygt down
kw_envdet_gvia [lindex $mu 0] $ygt down
kw_envdet_wire metal2 [lindex $mt 0] [expr {$ygt - 0.4}] $xvb [expr {$ygt - 0.4}] 0.4
kw_envdet_via v2 $xvb [expr {$ygt - 0.4}]
kw_envdet_wire metal3 $xvb [expr {$ygt - 0.4}] $xvb 0.2 0.4

# -- C_ac: if_p and if_n coupling capacitors stacked on the left edge, p below, n above, mirrored
#    about the gap between them: each top plate's tab comes into the gap (TopMetal1 tabs 1.74 um
#    apart) and a Metal3 line runs left from it to its input pin on the edge; the two lines from
#    R_c run up on Metal2 along the edge, 1.4 um apart, 26 and 29.5 um long; each bottom plate's
#    tab (ap, an) goes right to a Metal3 line down to the resistors; no wire crosses the other
#    capacitor; those tabs sit 8 um towards the gap, so that ap's and an's lines differ less
set cap [kw_envdet_cap xacp 3.0 46.0 18.26]
set can [kw_envdet_cap xacn 3.0 73.0 18.26]
lassign [kw_envdet_captop $cap t] xip yip
lassign [kw_envdet_captop $can b] xin yin
kw_envdet_wire metal3 0.2 $yip $xip $yip 0.4
kw_envdet_wire metal3 0.2 $yin $xin $yin 0.4
lassign [kw_envdet_capbot $cap r 8.0] xap yap
lassign [kw_envdet_capbot $can r -8.0] xan yan

# -- R_c (if_p, if_n to vref), eleven 35 um units each, and R_h (ap, an to vref), seven 35 um
#    units each, each pair interleaved finger by finger, along the bottom inside a ring of
#    substrate ties; their vref ends on one Metal2 line below
lassign [kw_envdet_res2 xrc 4.0 6.0 0.5 35 11] xa1 ya1 xb1 yb1 xa2 ya2 xb2 yb2
lassign [kw_envdet_res2 xrh 28.5 6.0 0.5 35 7] xa3 ya3 xb3 yb3 xa4 ya4 xb4 yb4
# substrate ties around both pairs, to the vss strap below
kw_envdet_ptap 2.4 3.9 45.0 4.4
kw_envdet_ptap 2.4 43.3 45.0 43.8
kw_envdet_ptap 2.4 3.9 2.9 43.8
kw_envdet_ptap 44.5 3.9 45.0 43.8
foreach xx {2.65 26.5 44.75} {
    kw_envdet_wire metal1 $xx 4.15 $xx 1.0 0.4
    kw_envdet_via v1 $xx 1.0
}
foreach xx [list $xb1 $xb2 $xb3 $xb4] {kw_envdet_wire metal2 $xx $yb1 $xx 3.6 0.4}
kw_envdet_wire metal2 $xb1 3.6 57.5 3.6 0.4
kw_envdet_via v2 57.5 3.6
# if_p: R_c's end along the edge on Metal2 up to its pin line
kw_envdet_wire metal2 $xa1 $ya1 0.5 $ya1 0.4
kw_envdet_wire metal2 0.5 $ya1 0.5 $yip 0.4
kw_envdet_via v2 0.5 $yip
# if_n: R_c's end up above the ring, then on Metal2 beside if_p's line (1.4 um apart: at 0.4 um
#    the two carried 3.2 fF between them) up to its pin line
set yn1 44.9
kw_envdet_wire metal2 $xa2 $ya2 $xa2 $yn1 0.4
kw_envdet_wire metal2 $xa2 $yn1 2.3 $yn1 0.4
kw_envdet_wire metal2 2.3 $yn1 2.3 $yin 0.4
kw_envdet_via v2 2.3 $yin

# -- LO filters (three 19.233 um units each), one interleaved pair right of C_ac, ap/an ends at
#    the bottom
lassign [kw_envdet_res2 xfl 46.0 47.5 0.5 19.2333 3] xa5 ya5 xb5 yb5 xa6 ya6 xb6 yb6
# ap: C_ac's landing down on Metal3, then on Metal2 to R_h's end and the filter's end
set yap2 45.0
kw_envdet_wire metal3 $xap $yap $xap $yap2 0.4
kw_envdet_via v2 $xap $yap2
kw_envdet_wire metal2 $xap $yap2 $xb5 $yap2 0.4
kw_envdet_wire metal2 $xa3 $ya3 $xa3 $yap2 0.4
kw_envdet_wire metal2 $xb5 $yap2 $xb5 $yb5 0.4
# an on Metal3, one lane to the right and one step lower
set yan2 43.5
set xan2 [expr {$xan + 1.54}]
kw_envdet_wire metal3 $xan $yan $xan2 $yan 0.4
kw_envdet_wire metal3 $xan2 $yan $xan2 $yan2 0.4
kw_envdet_wire metal3 $xan2 $yan2 $xa4 $yan2 0.4
kw_envdet_wire metal3 $xa4 $yan2 $xb6 $yan2 0.4
kw_envdet_via v2 $xa4 $ya4
kw_envdet_wire metal3 $xa4 $ya4 $xa4 $yan2 0.4
kw_envdet_via v2 $xb6 $yb6
kw_envdet_wire metal3 $xb6 $yan2 $xb6 $yb6 0.4

# -- the filter caps (1.6 um, below the generator's 2 um default; MIM.a allows 1.14) inside the
#    ring by their gates; bottom plates to the ring
set cfp [kw_envdet_cap xfcp 34.0 74.0 1.6]
set cfn [kw_envdet_cap xfcn 49.9 74.0 1.6]
lassign [kw_envdet_captop $cfp r] xq yq
set xgp [lindex $dmp 0]
set xgn [lindex $dmn 0]
kw_envdet_via v2 $xq $yq
kw_envdet_wire metal2 $xq $yq $xgp $yq 0.4
lassign [kw_envdet_capbot $cfp l] xq yq
kw_envdet_via v2 $xq $yq
kw_envdet_via v1 $xq $yq
lassign [kw_envdet_captop $cfn l] xq yq
kw_envdet_via v2 $xq $yq
kw_envdet_wire metal2 $xq $yq $xgn $yq 0.4
lassign [kw_envdet_capbot $cfn r] xq yq
kw_envdet_via v2 $xq $yq
kw_envdet_wire metal2 $xq $yq [expr {$xrr + 0.25}] $yq 0.4
kw_envdet_via v1 [expr {$xrr + 0.25}] $yq
# gp and gn: gate pads down to the filters' top ends
set yf 68.5
kw_envdet_wire metal2 $xgp $yg $xgp $yf 0.4
kw_envdet_wire metal2 $xgp $yf $xa5 $yf 0.4
kw_envdet_wire metal2 $xa5 $yf $xa5 $ya5 0.4
kw_envdet_wire metal2 $xgn $yg $xgn $yf 0.4
kw_envdet_wire metal2 $xgn $yf $xa6 $yf 0.4
kw_envdet_wire metal2 $xa6 $yf $xa6 $ya6 0.4

# -- vref: the resistors' line up the channel, across under the ring to the reference gates;
#    C_ref (22.6 x 29.92 um, the 676 um^2 of a 26 um square; the generator stops l at 30 um) in
#    the channel right of the resistors, over the vref and vbn_det lines: its top plate's tab
#    lands on the vref line below it, its bottom plate goes down to the vss strap
set xvr [expr {([lindex $drp 0] + [lindex $drn 0]) / 2.0}]
kw_envdet_wire metal3 57.5 3.6 57.5 71.0 0.4
kw_envdet_wire metal3 57.5 71.0 $xvr 71.0 0.4
kw_envdet_via v2 $xvr 71.0
kw_envdet_wire metal2 $xvr 71.0 $xvr $yg 0.4
set bb [kw_envdet_dev xcref sg13g2::cap_cmim 46.8 8.0 {w 22.6 l 29.92}]
set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
set hh [expr {([lindex $bb 3] - [lindex $bb 1]) / 2.0}]
kw_envdet_captop [list $cx $cy 0 $hh] b [expr {57.5 - $cx}]
lassign [kw_envdet_capbot [list $cx $cy 0 $hh] b [expr {50.0 - $cx}]] xq yq
kw_envdet_wire metal3 $xq $yq $xq 1.0 0.4
kw_envdet_via v2 $xq 1.0

# -- ports, in the subckt's order
kw_envdet_pin vdd 1 metal2 0 [expr {$H - 2.0}] $W $H
kw_envdet_pin vss 2 metal2 0 0 $W 2.0
kw_envdet_pin if_p 3 metal3 0 [expr {$yip - 0.5}] 1.2 [expr {$yip + 0.5}]
kw_envdet_pin if_n 4 metal3 0 [expr {$yin - 0.5}] 1.2 [expr {$yin + 0.5}]
kw_envdet_pin bb_out 5 metal3 [expr {$W - 1.2}] [expr {$yo - 0.5}] $W [expr {$yo + 0.5}]
kw_envdet_pin bb_ref 6 metal3 [expr {$W - 1.2}] [expr {$yr - 0.5}] $W [expr {$yr + 0.5}]
kw_envdet_pin vbn_det 7 metal3 [expr {$xvb - 0.2}] 0 [expr {$xvb + 0.2}] 0.6

select top cell
save kw_envdet
units {*}$kw_envdet_units
