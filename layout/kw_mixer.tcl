# kw_mixer layout: capacitive-transformer match and single-ended cascode dual-gate mixer.
# Sourced by Magic (IHP SG13G2 tech) with the working directory build/layout/. Draws the cell
# kw_mixer from the kit's device generators and the few local procedures below, labels its ports
# in the subckt's order (vdd vss rf_in rf_tank lo mix vbn_mix) and saves it.
#
# Floor plan, left to right (RF to IF): the pad side holds rf_in and rf_tank with C2, C1 and R4
# beside them, then C_blk and M_C (the tank's PMOS capacitor) on rf_tank, then the M1/M2 stack,
# its replica and R_b over a ring of substrate ties, then R_L and C_L at the right edge where mix
# leaves. The LO enters from the bottom edge (the DCO sits below the core) straight to M2's gate,
# the shortest LO run and the farthest from mix's IF wiring. vdd runs along the top edge and vss
# along the bottom on Metal2; inner wires use Metal1 to Metal3 (Metal4 and Metal5 only as via
# landings under the MIM plates).
# Coordinates are microns; every device's generator cell is placed by its lower-left corner.

if {[file exists kw_mixer.mag]} {file delete kw_mixer.mag}
load kw_mixer -force
# the caller's units, put back at the end
set kw_mixer_units [units]
units microns
box values 0 0 0 0

# ---- local procedures -------------------------------------------------------------------------

# place a kit generator device; returns its bounding box {llx lly urx ury}
proc kw_mixer_dev {name type x y params} {
    box values $x $y $x $y
    magic::gencell $type $name {*}$params
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# paint one rectangle
proc kw_mixer_rect {layer x1 y1 x2 y2} {
    box values [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}

# a straight wire of width w from (x1,y1) to (x2,y2), horizontal or vertical
proc kw_mixer_wire {layer x1 y1 x2 y2 w} {
    set h [expr {$w / 2.0}]
    if {$y1 == $y2} {
        kw_mixer_rect $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    } else {
        kw_mixer_rect $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    }
}

# one via centred on (x,y) with landing pads; kind v1 (M1-M2), v2 (M2-M3), v3 (M3-M4),
# v4 (M4-M5), v5 (M5-TopMetal1, the MIM top plate)
proc kw_mixer_via {kind x y} {
    switch $kind {
        v1 {set lo metal1; set hi metal2; set c via1; set a 0.1; set p 0.2}
        v2 {set lo metal2; set hi metal3; set c via2; set a 0.1; set p 0.2}
        v3 {set lo metal3; set hi metal4; set c via3; set a 0.1; set p 0.2}
        v4 {set lo metal4; set hi metal5; set c via4; set a 0.1; set p 0.2}
        v5 {set lo metal5; set hi metal6; set c via5; set a 0.31; set p 0.5}
    }
    kw_mixer_rect $lo [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    if {$kind eq "v5"} {set p 0.9}
    kw_mixer_rect $hi [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    kw_mixer_rect $c [expr {$x - $a}] [expr {$y - $a}] [expr {$x + $a}] [expr {$y + $a}]
}

# a stack of vias from Metal3 up to lay at (x,y): lay metal5 (bottom plate) or metal6 (top plate)
proc kw_mixer_stack {x y lay} {
    kw_mixer_via v3 $x $y
    kw_mixer_via v4 $x $y
    if {$lay eq "metal6"} {kw_mixer_via v5 $x $y}
}

# via from a gate bar (Metal1, bar edge at y, facing dir up or down) to a Metal2 pad
proc kw_mixer_gvia {x y dir} {
    if {$dir eq "up"} {set s 1} else {set s -1}
    kw_mixer_rect metal1 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + $s * 0.6}]
    kw_mixer_rect metal2 [expr {$x - 0.2}] [expr {$y + $s * 0.18}] [expr {$x + 0.2}] [expr {$y + $s * 0.6}]
    kw_mixer_rect via1 [expr {$x - 0.1}] [expr {$y + $s * 0.29}] [expr {$x + 0.1}] [expr {$y + $s * 0.49}]
}

# a MOS placed by its generator; returns {cx yd pitch nf w bbox}: the centre x, the diffusion's
# centre y, the finger pitch (strips at cx + (k - nf/2) pitch, k = 0 .. nf)
proc kw_mixer_mos {name type x y w l nf params} {
    set bb [kw_mixer_dev $name $type $x $y [concat [list w $w l $l nf $nf] $params \
        {guard 0 viasrc 0 viadrn 0 viagate 0}]]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    set yd $cy
    if {[dict exists $params botc] && [dict get $params botc] == 0} {set yd [expr {$cy - 0.095}]}
    if {[dict exists $params topc] && [dict get $params topc] == 0} {set yd [expr {$cy + 0.095}]}
    return [list $cx $yd [expr {$l + 0.38}] $nf $w $bb]
}

# x of strip k of a MOS record
proc kw_mixer_sx {m k} {
    lassign $m cx yd p nf
    return [expr {$cx + ($k - $nf / 2.0) * $p}]
}

# Metal2 strap at y across the strips ks of MOS m, with a Via1 on each; returns {xmin xmax}
proc kw_mixer_strap {m ks y} {
    set xs {}
    foreach k $ks {
        set x [kw_mixer_sx $m $k]
        lappend xs $x
        kw_mixer_rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
    set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    kw_mixer_rect metal2 $x1 [expr {$y - 0.2}] $x2 [expr {$y + 0.2}]
    return [list $x1 $x2]
}

# a row of substrate ties (ptap with its contacts under Metal1)
proc kw_mixer_ptap {x1 y1 x2 y2} {
    kw_mixer_rect metal1 $x1 $y1 $x2 $y2
    kw_mixer_rect ptap [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    kw_mixer_rect ptapc [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# a row of n-well ties (ntap with its contacts under Metal1), in an n-well painted by the caller
proc kw_mixer_ntap {x1 y1 x2 y2} {
    kw_mixer_rect metal1 $x1 $y1 $x2 $y2
    kw_mixer_rect ntap [expr {$x1 - 0.07}] [expr {$y1 - 0.07}] [expr {$x2 + 0.07}] [expr {$y2 + 0.07}]
    kw_mixer_rect ntapc [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# a port: paint the metal, label it and make it port number idx
proc kw_mixer_pin {name idx layer x1 y1 x2 y2} {
    kw_mixer_rect $layer $x1 $y1 $x2 $y2
    box values $x1 $y1 $x2 $y2
    label $name c $layer
    port make $idx
}

# an rppd of n series units of length l (the generator's nx fingers, 0.98 um pitch, joined
# alternately at the top and the bottom on Metal1); returns {x_first_end y_first_end
# x_last_end y_last_end}: the first unit's top end and the last unit's free end
proc kw_mixer_res {name x y w l n} {
    set bb [kw_mixer_dev $name sg13g2::rppd $x $y [list w $w l $l nx $n bar 0 guard 0]]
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
            kw_mixer_rect metal2 [expr {$xa - 0.2}] [expr {$yy - 0.23}] [expr {$xa + 0.2}] [expr {$yy + 0.23}]
        }
    }
    for {set k 0} {$k < $n - 1} {incr k} {
        set xa [expr {$cx0 + $k * $p}]
        set xb [expr {$xa + $p}]
        if {$k % 2 == 0} {set yy $yb} else {set yy $yt}
        kw_mixer_rect metal1 [expr {$xa - 0.23}] [expr {$yy - 0.145}] [expr {$xb + 0.23}] [expr {$yy + 0.145}]
    }
    set xl [expr {$cx0 + ($n - 1) * $p}]
    if {($n - 1) % 2 == 0} {set yl $yb} else {set yl $yt}
    return [list $cx0 $yt $xl $yl]
}

# a MIM from the generator; returns {cx cy half_of_top_plate half_of_cell}
proc kw_mixer_cap {name x y w} {
    set bb [kw_mixer_dev $name sg13g2::cap_cmim $x $y [list w $w l $w]]
    set cx [expr {([lindex $bb 0] + [lindex $bb 2]) / 2.0}]
    set cy [expr {([lindex $bb 1] + [lindex $bb 3]) / 2.0}]
    return [list $cx $cy [expr {$w / 2.0 - 0.2}] [expr {$w / 2.0 + 0.6}]]
}

# top-plate tab: TopMetal1 from the plate out to a via stack down to Metal3, 2 um outside the
# cell on side (l r b t), at offset along that side; returns the Metal3 landing {x y}
proc kw_mixer_captop {c side {off 0}} {
    lassign $c cx cy hp hc
    switch $side {
        l {set x [expr {$cx - $hc - 2.0}]; set y [expr {$cy + $off}]}
        r {set x [expr {$cx + $hc + 2.0}]; set y [expr {$cy + $off}]}
        b {set x [expr {$cx + $off}]; set y [expr {$cy - $hc - 2.0}]}
        t {set x [expr {$cx + $off}]; set y [expr {$cy + $hc + 2.0}]}
    }
    if {$side eq "l" || $side eq "r"} {
        kw_mixer_rect metal6 $x [expr {$y - 0.9}] $cx [expr {$y + 0.9}]
    } else {
        kw_mixer_rect metal6 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $cy
    }
    kw_mixer_stack $x $y metal6
    return [list $x $y]
}

# bottom-plate tab: Metal5 from the plate out to a via stack down to Metal3, 1 um outside
proc kw_mixer_capbot {c side {off 0}} {
    lassign $c cx cy hp hc
    switch $side {
        l {set x [expr {$cx - $hc - 1.0}]; set y [expr {$cy + $off}]}
        r {set x [expr {$cx + $hc + 1.0}]; set y [expr {$cy + $off}]}
        b {set x [expr {$cx + $off}]; set y [expr {$cy - $hc - 1.0}]}
        t {set x [expr {$cx + $off}]; set y [expr {$cy + $hc + 1.0}]}
    }
    if {$side eq "l" || $side eq "r"} {
        kw_mixer_rect metal5 $x [expr {$y - 0.5}] $cx [expr {$y + 0.5}]
    } else {
        kw_mixer_rect metal5 [expr {$x - 0.5}] $y [expr {$x + 0.5}] $cy
    }
    kw_mixer_stack $x $y metal5
    return [list $x $y]
}

# ---- the block --------------------------------------------------------------------------------

set W 100.5
set H 68.0

# supply straps along the full width: vss at the bottom edge, vdd at the top (Metal2)
kw_mixer_rect metal2 0 0 $W 2.0
kw_mixer_rect metal2 0 [expr {$H - 2.0}] $W $H

# -- pad side: C2 (rf_in to vss) and C1 (rf_tank to rf_in) in one column against the pad edge;
#    C2's top plates and C1's bottom plate (rf_in) face the rf_in bus on the edge, so the tap node
#    has no stub; C1's top plate goes right to the rf_tank bus, its bottom plate's substrate
#    capacitance lands on rf_in, where C2 swamps it
set c2a [kw_mixer_cap xc2a 5.0 5.0 14.26]
set c2b [kw_mixer_cap xc2b 5.0 22.5 14.26]
set c1  [kw_mixer_cap xc1 5.0 40.0 11.68]
kw_mixer_wire metal3 2.8 8.0 2.8 47.0 0.8
foreach c [list $c2a $c2b] {kw_mixer_captop $c l}
# C2's bottom plates to vss on one Metal3 line down to the strap
lassign [kw_mixer_capbot $c2a r] xv yv
kw_mixer_capbot $c2b r
kw_mixer_wire metal3 $xv 1.0 $xv [lindex $c2b 1] 0.8
kw_mixer_via v2 $xv 1.0

# -- R4: 52 kohm from rf_in to vss, five 20 um units, beside C2
lassign [kw_mixer_res xr4 23.5 8.0 0.5 20 5] xa ya xb yb
kw_mixer_wire metal2 2.8 $ya $xa $ya 0.4
kw_mixer_via v2 2.8 $ya
kw_mixer_wire metal1 $xb $yb $xb 1.0 0.3
kw_mixer_via v1 $xb 1.0

# -- rf_tank bus: C1's and C_blk's bottom plates (Metal5), M_C's gate
lassign [kw_mixer_capbot $c1 l] xt yt
kw_mixer_wire metal3 $xt $yt 2.8 $yt 0.6
lassign [kw_mixer_captop $c1 r] xt yt
kw_mixer_wire metal3 $xt $yt 28.5 $yt 0.6

# -- C_blk: two 25.79 um units from rf_tank (bottom plate) to the M1 gate (top plate), the
#    bottom plates on the rf_tank side and the top plates facing M1
set cba [kw_mixer_cap xcblka 31.0 5.0 25.79]
set cbb [kw_mixer_cap xcblkb 31.0 33.5 25.79]
foreach c [list $cba $cbb] off {11.0 0.0} {
    lassign [kw_mixer_capbot $c l $off] xt yt
    kw_mixer_wire metal3 $xt $yt 28.5 $yt 0.6
    kw_mixer_captop $c r
}
# gate bus
kw_mixer_wire metal3 60.0 9.6 60.0 48.0 0.8

# -- M_C: about 0.6 pF PMOS on rf_tank, two rows of 33 fingers of 2.97 um (see cells/kw_mixer.spice
#    for the count). The tank's current flows through its gate connection, so both rows' bottom
#    gate bars are strapped along their length (a Via1 and Via2 every second finger up to a 1 um
#    Metal3 strap) and the two straps meet the rf_tank bus below the rows; the left row's strap
#    runs on to the rf_tank pin. The S/D contacts cover the middle half of each finger (diffcov
#    50), which keeps the vdd strips about 0.9 um clear of both gate bars: in a scratch extraction
#    of one row that took the row's gate-to-vdd capacitance from 11.2 to 8.2 fF, the rest being the
#    fingers' own fringe. Drain, source and well go up to the vdd strap on a 0.6 um Metal2 strap
#    and five 0.8 um risers a row.
set mc_nf 33
set mc_w 2.97
# a row is nf * 0.63 + 0.92 um wide; the second row starts 2.29 um after the first
set mc_x2 [expr {6.0 + $mc_nf * 0.63 + 0.92 + 2.29}]
set mc_xe [expr {$mc_x2 + $mc_nf * 0.63 + 0.92}]
kw_mixer_rect nwell 5.0 56.2 [expr {$mc_xe + 2.2}] 65.3
set mcs {}
foreach {n x} [list xmca 6.0 xmcb $mc_x2] {
    set m [kw_mixer_mos $n sg13g2::sg13_lv_pmos $x 58.0 $mc_w 0.25 $mc_nf {conn_gates 1 diffcov 50}]
    lappend mcs $m
    set yd [lindex $m 1]
    for {set k 0} {$k <= $mc_nf} {incr k} {
        set xx [kw_mixer_sx $m $k]
        kw_mixer_rect via1 [expr {$xx - 0.1}] [expr {$yd - 0.1}] [expr {$xx + 0.1}] [expr {$yd + 0.1}]
    }
    set x1 [expr {[kw_mixer_sx $m 0] - 0.2}]
    set x2 [expr {[kw_mixer_sx $m $mc_nf] + 0.2}]
    kw_mixer_rect metal2 $x1 [expr {$yd - 0.3}] $x2 [expr {$yd + 0.3}]
    for {set j 0} {$j < 5} {incr j} {
        set xx [expr {$x1 + 0.4 + $j * ($x2 - $x1 - 0.8) / 4.0}]
        kw_mixer_wire metal2 $xx $yd $xx [expr {$H - 1.0}] 0.8
    }
    # gate bar (its upper edge 0.14 um below the diffusion): a Via1 and a Via2 under every second
    # gate onto the Metal3 strap
    set ybar [expr {$yd - $mc_w / 2.0 - 0.14}]
    for {set k 0} {$k < $mc_nf} {incr k 2} {
        kw_mixer_gvia [expr {[kw_mixer_sx $m $k] + 0.315}] $ybar down
    }
    for {set k 0} {$k < $mc_nf} {incr k 2} {
        kw_mixer_via v2 [expr {[kw_mixer_sx $m $k] + 0.315}] [expr {$ybar - 0.4}]
    }
}
set ybar [expr {[lindex [lindex $mcs 0] 1] - $mc_w / 2.0 - 0.14}]
set yg [expr {$ybar - 0.7}]
# the rf_tank bus down from the strap to the lower C_blk's tab, near its top
kw_mixer_wire metal3 28.5 29.5 28.5 $yg 1.0
# the Metal3 gate strap of both rows, from the rf_tank pin on the left edge to the right row's end
kw_mixer_rect metal3 0 [expr {$yg - 0.5}] [expr {[kw_mixer_sx [lindex $mcs 1] $mc_nf] - 0.1}] [expr {$yg + 0.5}]
# n-well ties under the vdd strap
kw_mixer_ntap 5.6 63.9 [expr {$mc_xe + 1.6}] 64.5
foreach xx [list 8.0 18.0 28.0 38.0 48.0 [expr {$mc_xe + 1.0}]] {
    kw_mixer_wire metal1 $xx 64.2 $xx 67.0 0.4
    kw_mixer_via v1 $xx 67.0
}

# -- the M1/M2 stack at the bottom edge, where the LO arrives from the DCO below: M1 (12 x 2.5 um,
#    gate bar on top towards the gate bus), M2 (4 x 2.5 um, gate bar at the bottom so that lo runs
#    straight down to the edge) and the mirror's input xmn (on vbn_mix, which also leaves by the
#    bottom edge) in one row inside one substrate-tie ring. The replica xm1r is two halves of two
#    fingers either side of M1 (D R R M1 R R D), so that its centroid is M1's, with a dummy finger
#    tied to vss at each end of the row. mid crosses the right half and its dummy on Metal3.
set md1 [kw_mixer_mos xm1d1 sg13g2::sg13_lv_nmos 62.9 6.0 2.5 0.13 1 {topc 1 botc 0}]
set mra [kw_mixer_mos xm1ra sg13g2::sg13_lv_nmos 64.5 6.0 2.5 0.13 2 {conn_gates 1 topc 1 botc 0}]
set m1 [kw_mixer_mos xm1 sg13g2::sg13_lv_nmos 66.61 6.0 2.5 0.13 12 {conn_gates 1 topc 1 botc 0}]
set mrb [kw_mixer_mos xm1rb sg13g2::sg13_lv_nmos 73.82 6.0 2.5 0.13 2 {conn_gates 1 topc 1 botc 0}]
set md2 [kw_mixer_mos xm1d2 sg13g2::sg13_lv_nmos 75.93 6.0 2.5 0.13 1 {topc 1 botc 0}]
set m2 [kw_mixer_mos xm2 sg13g2::sg13_lv_nmos 78.82 6.0 2.5 0.13 4 {conn_gates 1 topc 0 botc 1}]
set mn [kw_mixer_mos xmn sg13g2::sg13_lv_nmos 82.82 6.0 2 1 1 {}]
set yd1 [lindex $m1 1]
set yS [expr {$yd1 - 0.7}]
set yD [expr {$yd1 + 0.6}]
# M1 sources to vss
lassign [kw_mixer_strap $m1 {1 3 5 7 9 11} $yS] x1 x2
foreach xx [list [expr {$x1 + 0.2}] [expr {$x2 - 0.2}]] {kw_mixer_wire metal2 $xx $yS $xx 1.0 0.4}
# mid: M1 drains and M2 sources, joined on Metal3 over the right replica half and its dummy
lassign [kw_mixer_strap $m1 {0 2 4 6 8 10 12} $yD] x1 x2
lassign [kw_mixer_strap $m2 {1 3} $yD] x3 x4
kw_mixer_via v2 [expr {$x2 - 0.2}] $yD
kw_mixer_via v2 [expr {$x3 + 0.2}] $yD
kw_mixer_wire metal3 [expr {$x2 - 0.2}] $yD [expr {$x3 + 0.2}] $yD 0.4
# M2 drains to mix, along the bottom to the mix bus at the right edge
lassign [kw_mixer_strap $m2 {0 2 4} $yS] x3 x4
kw_mixer_wire metal2 $x4 $yS 98.9 $yS 0.4
kw_mixer_via v2 98.9 $yS
# lo: M2's bottom gate bar straight down to the bottom edge on Metal3
set xg2 [lindex $m2 0]
set yb2 [expr {[lindex $m2 1] - 1.25 - 0.14}]
kw_mixer_gvia $xg2 $yb2 down
kw_mixer_wire metal2 $xg2 [expr {$yb2 - 0.4}] $xg2 [expr {$yb2 - 1.4}] 0.4
kw_mixer_via v2 $xg2 [expr {$yb2 - 1.4}]
kw_mixer_wire metal3 $xg2 [expr {$yb2 - 1.4}] $xg2 0.2 0.4
# M1 gate: top bar to the gate bus on Metal3
set xg1 [lindex $m1 0]
set yt1 [expr {$yd1 + 1.25 + 0.14}]
kw_mixer_gvia $xg1 $yt1 up
kw_mixer_via v2 $xg1 [expr {$yt1 + 0.4}]
kw_mixer_wire metal3 60.0 [expr {$yt1 + 0.4}] $xg1 [expr {$yt1 + 0.4}] 0.4
# replica halves: the middle strip (drain) and the gate on vg1, the outer strips (sources) to vss
set ytr [expr {$yd1 + 1.25 + 0.14}]
foreach mr [list $mra $mrb] {
    set xr [lindex $mr 0]
    kw_mixer_strap $mr {1} $yD
    lassign [kw_mixer_strap $mr {0 2} $yS] xa xb
    kw_mixer_wire metal2 [expr {$xa + 0.2}] $yS [expr {$xa + 0.2}] 1.0 0.4
    kw_mixer_wire metal2 [expr {$xb - 0.2}] $yS [expr {$xb - 0.2}] 1.0 0.4
    kw_mixer_gvia $xr $ytr up
    kw_mixer_rect metal2 [expr {$xr - 0.2}] $yD [expr {$xr + 0.2}] [expr {$ytr + 0.6}]
}
# dummies: both strips and the gate to vss
foreach md [list $md1 $md2] {
    set xr [lindex $md 0]
    lassign [kw_mixer_strap $md {0 1} $yS] xa xb
    kw_mixer_wire metal2 [expr {$xa + 0.2}] $yS [expr {$xa + 0.2}] 1.0 0.4
    kw_mixer_gvia $xr $ytr up
    kw_mixer_rect metal2 [expr {$xr - 0.2}] $yS [expr {$xr + 0.2}] [expr {$ytr + 0.6}]
}
# xmn: gate (vbn_mix) down to the bottom edge, source down to the vss strap on Metal3, drain (pd)
#    up to the PMOS mirror on Metal3
set ydn [lindex $mn 1]
set ysn [expr {$ydn + 0.5}]
set xnd [kw_mixer_sx $mn 0]
set xns [kw_mixer_sx $mn 1]
kw_mixer_strap $mn {0} $ysn
kw_mixer_strap $mn {1} $ysn
kw_mixer_via v2 $xns $ysn
kw_mixer_wire metal3 $xns $ysn $xns 1.0 0.4
kw_mixer_via v2 $xns 1.0
set xgn [lindex $mn 0]
set ybn [expr {$ydn - 1.0 - 0.14}]
kw_mixer_gvia $xgn $ybn down
kw_mixer_wire metal2 $xgn [expr {$ybn - 0.4}] $xgn [expr {$ybn - 1.4}] 0.4
kw_mixer_via v2 $xgn [expr {$ybn - 1.4}]
kw_mixer_wire metal3 $xgn [expr {$ybn - 1.4}] $xgn 0.2 0.4
kw_mixer_via v2 $xnd $ysn
# substrate ring around the row, tied to the vss strap
kw_mixer_ptap 61.6 4.0 86.3 4.5
kw_mixer_ptap 61.6 11.9 86.3 12.4
kw_mixer_ptap 61.6 4.0 62.1 12.4
kw_mixer_ptap 85.8 4.0 86.3 12.4
foreach xx {63.0 69.0 86.05} {
    kw_mixer_wire metal1 $xx 4.25 $xx 1.0 0.4
    kw_mixer_via v1 $xx 1.0
}

# -- R_b: 40 kohm from the gate bus to vg1, three 25.67 um units above the replica
lassign [kw_mixer_res xrb 63.0 14.0 0.5 25.667 3] xa ya xb yb
kw_mixer_wire metal2 60.0 $ya $xa $ya 0.4
kw_mixer_via v2 60.0 $ya
# vg1 from R_b's lower end: straight down clear of the other units' end pads (they carry Metal2),
#    then to the replica's gate pad, and up R_b's right side to C_dec
set yv1 13.2
kw_mixer_wire metal2 $xb $yb $xb $yv1 0.4
kw_mixer_wire metal2 [lindex $mra 0] $yv1 [lindex $mrb 0] $yv1 0.4
foreach mr [list $mra $mrb] {
    kw_mixer_wire metal2 [lindex $mr 0] $yv1 [lindex $mr 0] [expr {$ytr + 0.4}] 0.4
}
kw_mixer_wire metal2 $xb $yv1 66.9 $yv1 0.4
kw_mixer_wire metal2 66.9 $yv1 66.9 43.2 0.4
kw_mixer_via v2 66.9 43.2

# -- C_dec on vg1 (top plate, tab at the top towards the mirror), bottom plate to vss on the right
set cd [kw_mixer_cap xcdec 68.5 14.0 26]
lassign [kw_mixer_capbot $cd r] xv yv
kw_mixer_wire metal3 $xv $yv $xv 1.0 0.8
kw_mixer_via v2 $xv 1.0

# -- the PMOS mirror xmp2 (vg1 side, four fingers of xmp1's size) and xmp1 (diode) side by side in
#    one n-well above C_dec
kw_mixer_rect nwell 72.0 43.9 84.1 55.0
set mp2 [kw_mixer_mos xmp2 sg13g2::sg13_lv_pmos 73.0 45.4 4 1 4 {conn_gates 1}]
set mp1 [kw_mixer_mos xmp1 sg13g2::sg13_lv_pmos 80.64 45.4 4 1 1 {}]
kw_mixer_ntap 72.6 53.6 83.5 54.1
kw_mixer_wire metal1 76.0 53.85 76.0 67.0 0.4
kw_mixer_via v1 76.0 67.0
# sources to vdd: xmp1's strip 1, xmp2's strips 0, 2 and 4 (its drains, 1 and 3, are strapped below)
set xs [kw_mixer_sx $mp1 1]
kw_mixer_strap $mp1 {1} [expr {[lindex $mp1 1] + 0.8}]
kw_mixer_wire metal2 $xs [expr {[lindex $mp1 1] + 0.8}] $xs [expr {$H - 1.0}] 0.4
set ysp [expr {[lindex $mp2 1] + 0.6}]
kw_mixer_strap $mp2 {0 2 4} $ysp
foreach k {0 4} {
    set xs [kw_mixer_sx $mp2 $k]
    kw_mixer_wire metal2 $xs $ysp $xs [expr {$H - 1.0}] 0.4
}
# pd: both gates (bottom bars), xmp1's drain, and the Metal3 riser from xmn
set ypd [expr {[lindex $mp1 1] - 2.0 - 0.14}]
kw_mixer_gvia [lindex $mp1 0] $ypd down
kw_mixer_gvia [lindex $mp2 0] $ypd down
set ypw [expr {$ypd - 0.4}]
kw_mixer_wire metal2 [lindex $mp2 0] $ypw [lindex $mp1 0] $ypw 0.4
kw_mixer_strap $mp1 {0} [expr {[lindex $mp1 1] - 0.8}]
kw_mixer_wire metal2 [kw_mixer_sx $mp1 0] [expr {[lindex $mp1 1] - 0.8}] [kw_mixer_sx $mp1 0] $ypw 0.4
kw_mixer_wire metal3 $xnd $ysn $xnd $ypw 0.4
kw_mixer_via v2 $xnd $ypw
kw_mixer_wire metal2 $xnd $ypw [lindex $mp1 0] $ypw 0.4
# vg1: xmp2's drains down to C_dec's top-plate tab, and over to the riser from R_b
set xd2 [kw_mixer_sx $mp2 1]
set yd2 [expr {[lindex $mp2 1] - 0.6}]
kw_mixer_strap $mp2 {1 3} $yd2
kw_mixer_via v2 $xd2 $yd2
lassign [kw_mixer_captop $cd t [expr {$xd2 - [lindex $cd 0]}]] xt yt
kw_mixer_wire metal3 $xd2 $yd2 $xd2 $yt 0.4
kw_mixer_wire metal3 66.9 43.2 $xt 43.2 0.6

# -- load: R_L (4.5 kohm) from vdd to mix and C_L (bottom plate on vdd) beside the mix bus
lassign [kw_mixer_res xrl 86.5 44.5 1.0 17.5 1] xa ya xb yb
kw_mixer_wire metal2 $xa $ya $xa [expr {$H - 1.0}] 0.4
kw_mixer_wire metal2 $xb $yb 98.9 $yb 0.4
kw_mixer_via v2 98.9 $yb
set cl [kw_mixer_cap xcl 89.5 50.0 4.43]
lassign [kw_mixer_captop $cl r] xt yt
kw_mixer_wire metal3 $xt $yt 98.9 $yt 0.6
lassign [kw_mixer_capbot $cl t] xv yv
kw_mixer_wire metal3 $xv $yv $xv [expr {$H - 1.0}] 0.6
kw_mixer_via v2 $xv [expr {$H - 1.0}]
# mix bus along the right edge
kw_mixer_wire metal3 98.9 6.0 98.9 55.0 1.6

# -- ports, in the subckt's order
kw_mixer_pin vdd 1 metal2 0 [expr {$H - 2.0}] $W $H
kw_mixer_pin vss 2 metal2 0 0 $W 2.0
kw_mixer_pin rf_in 3 metal3 0 27.5 3.2 28.5
kw_mixer_pin rf_tank 4 metal3 0 [expr {$yg - 0.5}] 1.0 [expr {$yg + 0.5}]
kw_mixer_pin lo 5 metal3 [expr {$xg2 - 0.2}] 0 [expr {$xg2 + 0.2}] 0.6
kw_mixer_pin mix 6 metal3 98.1 30.0 $W 31.0
kw_mixer_pin vbn_mix 7 metal3 [expr {$xgn - 0.2}] 0 [expr {$xgn + 0.2}] 0.6

select top cell
save kw_mixer
units {*}$kw_mixer_units
