# kw_ifamp layout: LO filter, three IF stages with their coupling MIMs, settle switches, output
# clamp and the vcm replica, drawn flat from the kit's device generators.
# Sourced by Magic in build/layout/; it draws the cell kw_ifamp and saves it (no quit, no cd).
#
# Floor plan, left to right (the IF flows one way; the LO at mix stays at the left end):
#   mix | LO filter | stage-1 MIMs | stage 1 (+ vcm replica) | stage-2 MIMs | stage 2 |
#   stage-3 MIMs | stage 3 | clamp, settle logic | vcm MIMs | if_p, if_n
# Rows of every stage column, bottom to top (um):
#   0-2 vss strap (Metal2) | channel A: global tracks vbn_if, vcm, settle, settle_b |
#   row T: the tail units (gates down to vbn_if) | channel B | row P: pair, switches |
#   channel C | row R: bias resistors and loads | channel D | 62-64 vdd strap (Metal2)
# Wiring: every device terminal drops a Metal2 stub to its net's Metal3 track in the channel
# beside its row; each channel's tracks and every stub's column are assigned by hand below.
# The coupling MIMs' tabs of the signal nets (stage outputs and gates) stop at Metal4 and join
# their tracks by Metal4 columns or directly; Metal4 carries nothing else. At IF a coupling
# MIM's two plates are one node, so its bottom plate (Metal5, about 26 fF to the substrate for a
# row of four 24.47 um units) and its top plate's edge (about 9 fF) load that node whichever
# plate sits where: the wiring around them is what the layout can cut.

load kw_ifamp -force
select top cell
select area
delete
select clear

set kw_ifamp_H 64.0

# ---------------------------------------------------------------- local procedures
proc kw_ifamp_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# one kit device, lower-left of its boundary at (x, y)
proc kw_ifamp_dev {gen name x y params} {
    box ${x}um ${y}um ${x}um ${y}um
    eval magic::gencell sg13g2::$gen $name $params
}

# Metal2-Metal3 via with pads on both metals
proc kw_ifamp_via2 {x y} {
    kw_ifamp_rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    kw_ifamp_rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    kw_ifamp_rect via2 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

proc kw_ifamp_via1 {x y} {
    kw_ifamp_rect m1 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    kw_ifamp_rect m2 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    kw_ifamp_rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# Metal3-Metal4 via with pads on both metals
proc kw_ifamp_via3 {x y} {
    kw_ifamp_rect m3 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    kw_ifamp_rect m4 [expr {$x-0.19}] [expr {$y-0.19}] [expr {$x+0.19}] [expr {$y+0.19}]
    kw_ifamp_rect via3 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# vertical Metal4 column (signal nets only: Metal4 is otherwise empty inside the block)
proc kw_ifamp_col4 {x y1 y2} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    kw_ifamp_rect m4 [expr {$x-0.15}] $y1 [expr {$x+0.15}] $y2
}

# vertical Metal2 column
proc kw_ifamp_col {x y1 y2} {
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    kw_ifamp_rect m2 [expr {$x-0.1}] $y1 [expr {$x+0.1}] $y2
}

# tracks: a Metal3 line per key, drawn at the end over the span of its pins
proc kw_ifamp_track {key y} {
    global kw_ifamp_ty kw_ifamp_tx
    if {[info exists kw_ifamp_ty($key)]} {return}
    set kw_ifamp_ty($key) $y
    set kw_ifamp_tx($key) {}
}

# a via on the track of key at x; a via already within 0.7 um on the same track is shared
# through a Metal2 bridge instead (via and pad spacing)
proc kw_ifamp_tvia {key x} {
    global kw_ifamp_ty kw_ifamp_tx kw_ifamp_vx
    set y $kw_ifamp_ty($key)
    if {![info exists kw_ifamp_vx($key)]} {set kw_ifamp_vx($key) {}}
    set near ""
    foreach xo $kw_ifamp_vx($key) { if {abs($xo - $x) < 0.7} {set near $xo} }
    if {$near ne ""} {
        kw_ifamp_rect m2 [expr {min($x,$near)-0.19}] [expr {$y-0.19}] \
            [expr {max($x,$near)+0.19}] [expr {$y+0.19}]
    } else {
        kw_ifamp_via2 $x $y
        lappend kw_ifamp_vx($key) $x
    }
    lappend kw_ifamp_tx($key) $x
}

# a terminal at (x, yfrom) joined to the track of key: stub, via at the track
proc kw_ifamp_pin {key x yfrom} {
    global kw_ifamp_ty
    kw_ifamp_col $x $yfrom $kw_ifamp_ty($key)
    kw_ifamp_tvia $key $x
}

# a column joining two tracks at x
proc kw_ifamp_link {key1 key2 x} {
    global kw_ifamp_ty
    kw_ifamp_pin $key1 $x $kw_ifamp_ty($key2)
    kw_ifamp_pin $key2 $x $kw_ifamp_ty($key1)
}

# a Metal4 column from (x, yfrom) down or up to the track of key, joined to it by a Via3
proc kw_ifamp_pin4 {key x yfrom} {
    global kw_ifamp_ty
    kw_ifamp_col4 $x $yfrom $kw_ifamp_ty($key)
    kw_ifamp_via3 $x $kw_ifamp_ty($key)
    kw_ifamp_reach $key $x
}

# a track carried to x without a via (a port at the cell's edge)
proc kw_ifamp_reach {key x} {
    global kw_ifamp_tx
    lappend kw_ifamp_tx($key) $x
}

proc kw_ifamp_tracks_draw {} {
    global kw_ifamp_ty kw_ifamp_tx
    foreach key [array names kw_ifamp_ty] {
        set xs [lsort -real $kw_ifamp_tx($key)]
        if {[llength $xs] < 2} {continue}
        set y $kw_ifamp_ty($key)
        kw_ifamp_rect m3 [expr {[lindex $xs 0]-0.19}] [expr {$y-0.15}] \
            [expr {[lindex $xs end]+0.19}] [expr {$y+0.15}]
    }
}

# via stack from a MIM plate's metal (m5 or m6) at (x, y) down to a Metal2 pad; with
# low "m4" or "m3" it stops at that metal's pad (the signal nets leave the MIMs on Metal4)
proc kw_ifamp_stack {x y top {low m2}} {
    set a [expr {$x-1.0}]; set b [expr {$y-1.0}]; set c [expr {$x+1.0}]; set d [expr {$y+1.0}]
    if {$top eq "m6"} {
        kw_ifamp_rect m6 $a $b $c $d
        kw_ifamp_rect m5 $a $b $c $d
        kw_ifamp_rect via5 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    } else {
        kw_ifamp_rect m5 $a $b $c $d
    }
    kw_ifamp_rect m4 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    kw_ifamp_rect via4 [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]
    if {$low eq "m4"} {return}
    kw_ifamp_rect m3 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    kw_ifamp_rect via3 [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]
    if {$low eq "m3"} {return}
    kw_ifamp_rect m2 [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]
    kw_ifamp_rect via2 [expr {$x-0.35}] [expr {$y-0.35}] [expr {$x+0.35}] [expr {$y+0.35}]
}

# a row of MIM units of side w with lower-left Metal5 corner at (x, y): bottom plates joined
# on Metal5, top plates on TopMetal1. Returns the Metal5 right edge.
proc kw_ifamp_mims {names w x y} {
    set u [expr {$w + 1.2}]
    set p [expr {$u + 0.6}]
    set i 0
    foreach n $names {
        kw_ifamp_dev cap_cmim $n [expr {$x + $i*$p}] $y "w $w l $w"
        incr i
    }
    set xr [expr {$x + ($i-1)*$p + $u}]
    if {$i > 1} {
        kw_ifamp_rect m5 $x $y $xr [expr {$y + $u}]
        set yc [expr {$y + $u/2.0}]
        kw_ifamp_rect m6 [expr {$x+0.8}] [expr {$yc-1.0}] [expr {$xr-0.8}] [expr {$yc+1.0}]
    }
    return $xr
}

# top-plate tab of a row of MIMs (Metal5 from x0 to x1 at y0) to a stack at xs, beside it;
# at the row's middle, or at height yt (a TopMetal1 strip over the units' top plates)
proc kw_ifamp_toptab {x0 x1 y0 w xs {yt ""} {low m2}} {
    set yc [expr {$y0 + ($w + 1.2)/2.0}]
    if {$yt ne ""} {set yc $yt}
    if {$xs < $x0} {
        kw_ifamp_rect m6 [expr {$xs-1.0}] [expr {$yc-1.0}] [expr {$x0+0.8+1.0}] [expr {$yc+1.0}]
    } else {
        kw_ifamp_rect m6 [expr {$x1-0.8-1.0}] [expr {$yc-1.0}] [expr {$xs+1.0}] [expr {$yc+1.0}]
    }
    kw_ifamp_stack $xs $yc m6 $low
    return $yc
}

# bottom-plate tab: Metal5 carried out to a stack at xs
proc kw_ifamp_bottab {x0 x1 y0 w xs {dy 0} {low m2}} {
    set yc [expr {$y0 + ($w + 1.2)/2.0 + $dy}]
    if {$xs < $x0} {
        kw_ifamp_rect m5 [expr {$xs-1.0}] [expr {$yc-1.0}] $x0 [expr {$yc+1.0}]
    } else {
        kw_ifamp_rect m5 $x1 [expr {$yc-1.0}] [expr {$xs+1.0}] [expr {$yc+1.0}]
    }
    kw_ifamp_stack $xs $yc m5 $low
    return $yc
}

# terminals of the kit's devices (nf 1), from the generators' geometry
#   NMOS, gate contact on top (botc 0): D, S columns left and right, gate pad above
proc kw_ifamp_nup {name x y w l} {
    set wb [expr {$l + 0.68}]
    kw_ifamp_dev sg13_lv_nmos $name $x $y "w $w l $l nf 1 m 1 topc 1 botc 0"
    return [list [expr {$x+0.15}] [expr {$y+0.4}] [expr {$x+$wb-0.15}] [expr {$y+0.4}] \
        [expr {$x+$wb/2.0}] [expr {$y+$w+0.4}]]
}
#   NMOS, gate contact below (topc 0): D, S reached from above, gate from below
#   (under 1 um the generator's gate via sits 0.12 um from the drain's Metal2: M2.b; there the
#   gate's Metal1 runs down to a via below the device)
proc kw_ifamp_ndn {name x y w l} {
    set wb [expr {$l + 0.68}]
    set gx [expr {$x+$wb/2.0}]
    if {$w < 1.0} {
        kw_ifamp_dev sg13_lv_nmos $name $x $y "w $w l $l nf 1 m 1 topc 0 botc 1 viagate 0"
        kw_ifamp_rect m1 [expr {$gx-0.1}] [expr {$y-0.45}] [expr {$gx+0.1}] [expr {$y+0.2}]
        kw_ifamp_via1 $gx [expr {$y-0.45}]
        set gy [expr {$y-0.45}]
    } else {
        kw_ifamp_dev sg13_lv_nmos $name $x $y "w $w l $l nf 1 m 1 topc 0 botc 1"
        set gy [expr {$y+0.15}]
    }
    return [list [expr {$x+0.15}] [expr {$y+$w+0.1}] [expr {$x+$wb-0.15}] [expr {$y+$w+0.1}] \
        $gx $gy]
}
#   PMOS in its own n-tap ring (guard 1), gate contact below; the ring's corner is its body
#   terminal, joined to vdd through a via at its top right (poverlap 1: pSD 0.3 um past the
#   gate's top end, pSD.i, which the ring leaves too short with the top contact off)
proc kw_ifamp_pdn {name x y w l} {
    kw_ifamp_dev sg13_lv_pmos $name $x $y "w $w l $l nf 1 m 1 topc 0 botc 1 guard 1 poverlap 1"
    set sx [expr {$x + 0.89 + $l}]
    # poverlap also draws a gate contact on top; its Via1 and Metal2 would sit 0.06 um from
    # the drain and source stubs (M2.b): they go, its Metal1 and poly contact stay
    select cell $name
    edit
    kw_ifamp_rect m2 [expr {$x+0.63}] [expr {$y+$w+0.6}] [expr {$sx-0.12}] [expr {$y+$w+1.0}]
    erase m2
    erase via1
    select top cell
    edit
    kw_ifamp_via1 [expr {$sx+0.51}] [expr {$y+$w+0.99}]
    return [list [expr {$x+0.51}] [expr {$y+$w+0.3}] $sx [expr {$y+$w+0.3}] \
        [expr {$x+0.7+$l/2.0}] [expr {$y+0.37}] [expr {$sx+0.51}] [expr {$y+$w+0.99}]]
}
#   p+ poly resistor (no guard, bar 0): bottom and top pads
proc kw_ifamp_res {name x y w l} {
    kw_ifamp_dev rppd $name $x $y "w $w l $l bar 0 guard 0"
    return [list [expr {$x+$w/2.0}] [expr {$y+0.19}] [expr {$x+$w/2.0}] [expr {$y+$l+0.67}]]
}

# substrate tie strip (p+ tap on Metal1), joined to vss by Metal2 columns at its ends
proc kw_ifamp_ptap {x1 y1 x2 y2} {
    kw_ifamp_rect psd $x1 $y1 $x2 $y2
    kw_ifamp_rect psc [expr {$x1+0.2}] [expr {$y1+0.2}] [expr {$x2-0.2}] [expr {$y2-0.2}]
    kw_ifamp_rect m1 [expr {$x1+0.15}] [expr {$y1+0.15}] [expr {$x2-0.15}] [expr {$y2-0.15}]
}

proc kw_ifamp_port {name layer x1 y1 x2 y2 idx} {
    kw_ifamp_rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make $idx
}

# ---------------------------------------------------------------- channel heights (um)
# The signal nets (the stage outputs and gates) have tracks of their own, 1.3 um or more from
# any other: neighbours 0.5 um apart couple about 83 aF/um on Metal3, against 66 aF/um for a
# lone track's whole load, and p next to n counts twice for the differential signal.
# channel A (global, full width under the stages)
# vbn_if lowest (its port comes up from the bottom edge through no other track), vcm above it:
# the IF tails' bias next to settle took a 24 mV kick when settle fell (31 fF over the stages),
# and bb_out rose 13 mV after the switches opened on the extracted core
set yA(vbn_if) 2.8; set yA(vcm) 3.6; set yA(settle) 4.4; set yA(settle_b) 5.2
set yT 6.0
# channel B: tracks reached from row T (vss, tail) lie below those of row P; the outputs on top,
# from the pair's drains to the right (their tracks do not run over row T)
set yB(vss) 9.2; set yB(tail) 10.0; set yB(settle) 10.8; set yB(settle_b) 11.6
set yB(vssp) 12.4; set yB(x1) 13.2; set yB(outn) 14.6; set yB(outp) 16.2
set yP 17.6
set yPp 18.06
# channel C: quiet tracks, then the gates, then the lower links of the bias resistors
set yC(vss) 24.0; set yC(vcm) 24.8; set yC(vdd) 25.6; set yC(x) 26.4
set yC(gn) 28.0; set yC(gp) 29.8; set yC(jp) 31.6; set yC(jn) 32.4
set yR 33.2
set yL 19.6
# the LO filter's resistor keeps its own row (mix port height)
set yRf 29.2
set yD(jp) 58.8; set yD(jn) 59.6; set yD(x) 60.8
# the interface's output ports
set yIfp 11.6; set yIfn 10.8
set yVdd 62.0

foreach n {vbn_if settle settle_b vcm} { kw_ifamp_track A.$n $yA($n) }

proc kw_ifamp_stage_tracks {k} {
    global yB yC yD
    set s s$k
    foreach n {vss tail outn outp settle settle_b vssp x1} { kw_ifamp_track $s.B.$n $yB($n) }
    foreach n {vss gp gn vcm vdd x} { kw_ifamp_track $s.C.$n $yC($n) }
    kw_ifamp_track $s.D.x $yD(x)
}

# ---------------------------------------------------------------- one IF stage column
# X: left edge of the column. Risers at X+0.5 ... X+4.5, then the devices.
# nrb: bias-resistor units a side (24 um each); extra: x offset left free in rows T, P, R
# for the stage-1 replica. Returns the x of the column's right end.
proc kw_ifamp_stage {k X inp inn outp outn nrb {extra 0}} {
    global yA yB yC yD yT yP yPp yR yL yVdd
    set s s$k
    kw_ifamp_stage_tracks $k

    # risers, each in its own column left of the devices
    set r0 [expr {$X+0.5}]
    kw_ifamp_col $r0 1.0 $yC(vss)
    foreach n {vss vssp} { kw_ifamp_tvia $s.B.$n $r0 }
    kw_ifamp_tvia $s.C.vss $r0
    set r1 [expr {$X+1.3}]
    kw_ifamp_col $r1 $yA(vcm) $yC(vcm)
    foreach {key y} [list A.vcm $yA(vcm) $s.C.vcm $yC(vcm)] {
        kw_ifamp_tvia $key $r1
    }
    kw_ifamp_link A.settle $s.B.settle [expr {$X+2.1}]
    kw_ifamp_link A.settle_b $s.B.settle_b [expr {$X+2.9}]
    set r6 [expr {$X+5.3}]
    kw_ifamp_col $r6 $yC(vdd) [expr {$yVdd+1.0}]
    kw_ifamp_tvia $s.C.vdd $r6

    set x0 [expr {$X + 6.2 + $extra}]

    # row T: the fourteen tail units in one row, 2.4 um apart, gates down to vbn_if
    for {set i 0} {$i < 14} {incr i} {
        set t [kw_ifamp_ndn xst${k}_xmt$i [expr {$x0 + 2.4*$i}] $yT 2 1]
        kw_ifamp_pin $s.B.tail [lindex $t 0] [lindex $t 1]
        kw_ifamp_pin $s.B.vss [lindex $t 2] [lindex $t 3]
        kw_ifamp_pin A.vbn_if [lindex $t 4] [lindex $t 5]
    }
    set xTend [expr {$x0 + 2.4*14}]
    # substrate tie at the row's left end, on vss
    kw_ifamp_ptap [expr {$x0-1.0}] $yT [expr {$x0-0.4}] [expr {$yT+2.5}]
    kw_ifamp_via1 [expr {$x0-0.7}] [expr {$yT+2.1}]
    kw_ifamp_pin $s.B.vss [expr {$x0-0.7}] [expr {$yT+2.1}]

    # row P: settle switches (n, p for the p side, then the n side), then the pair
    set xp $x0
    set i 0
    foreach {g side} [list gp p gn n] {
        set t [kw_ifamp_ndn xs${k}${side}_xn $xp $yP 1 0.13]
        kw_ifamp_pin $s.C.$g [lindex $t 0] [lindex $t 1]
        kw_ifamp_pin $s.C.vcm [lindex $t 2] [lindex $t 3]
        kw_ifamp_pin $s.B.settle [lindex $t 4] [lindex $t 5]
        set xp [expr {$xp + 2.2}]
        set t [kw_ifamp_pdn xs${k}${side}_xp $xp $yPp 2 0.13]
        kw_ifamp_pin $s.C.$g [lindex $t 0] [lindex $t 1]
        kw_ifamp_pin $s.C.vcm [lindex $t 2] [lindex $t 3]
        kw_ifamp_pin $s.B.settle_b [lindex $t 4] [lindex $t 5]
        kw_ifamp_pin $s.C.vdd [lindex $t 6] [lindex $t 7]
        set xp [expr {$xp + 3.4}]
    }
    # the pair: dummy A B B A dummy, one 5 um finger each, 1.7 um apart; the dummies are
    # tied off (all terminals on vss) and keep the fingers' surroundings equal
    set xp [expr {$xp + 0.6}]
    set xpair $xp
    set order {dum a b b a dum}
    set na 0; set nb 0
    foreach f $order {
        if {$f eq "dum"} {
            set t [kw_ifamp_nup xst${k}_xd[expr {$xp > $xpair ? 2 : 1}] $xp $yP 5 0.18]
            kw_ifamp_pin $s.B.vssp [lindex $t 0] [lindex $t 1]
            kw_ifamp_pin $s.B.vssp [lindex $t 2] [lindex $t 3]
            kw_ifamp_pin $s.C.vss [lindex $t 4] [lindex $t 5]
        } elseif {$f eq "a"} {
            incr na
            set t [kw_ifamp_nup xst${k}_xma$na $xp $yP 5 0.18]
            kw_ifamp_pin $s.B.outn [lindex $t 0] [lindex $t 1]
            kw_ifamp_pin $s.B.tail [lindex $t 2] [lindex $t 3]
            kw_ifamp_pin $s.C.gp [lindex $t 4] [lindex $t 5]
        } else {
            incr nb
            set t [kw_ifamp_nup xst${k}_xmb$nb $xp $yP 5 0.18]
            kw_ifamp_pin $s.B.outp [lindex $t 0] [lindex $t 1]
            kw_ifamp_pin $s.B.tail [lindex $t 2] [lindex $t 3]
            kw_ifamp_pin $s.C.gn [lindex $t 4] [lindex $t 5]
        }
        set xp [expr {$xp + 1.7}]
    }
    # substrate ties each side of the pair
    kw_ifamp_ptap [expr {$xpair-1.0}] $yP [expr {$xpair-0.4}] [expr {$yP+5.5}]
    kw_ifamp_via1 [expr {$xpair-0.7}] [expr {$yP+0.4}]
    kw_ifamp_pin $s.B.vssp [expr {$xpair-0.7}] [expr {$yP+0.4}]
    kw_ifamp_ptap [expr {$xp-0.4}] $yP [expr {$xp+0.2}] [expr {$yP+5.5}]
    kw_ifamp_via1 [expr {$xp-0.1}] [expr {$yP+0.4}]
    kw_ifamp_pin $s.B.vssp [expr {$xp-0.1}] [expr {$yP+0.4}]
    set xPend [expr {$xp + 0.2}]

    # row R: bias resistors of p and n interleaved (p1 n1 p2 n2 ...), each a chain of 24 um
    # units in series that starts and ends at the bottom (channel C, beside the gate tracks):
    # upper pads joined in pairs (1-2, 3-4, ...) in channel D, lower pads (2-3, 4-5, ...) in C.
    # The row starts 1.2 um in, so that the stubs down to gp and gn miss row P's columns; the
    # last units' vcm ends, when they sit above row P, meet on a piece of track beside the
    # links and go down to vcm at x0+10.8, clear of the switches and the pair
    set xr [expr {$x0 + 1.2}]
    set vlast [expr {$x0 + 1.2 + 4.0*($nrb-1) + 2.25 < $x0 + 23.0}]
    if {$vlast} {
        kw_ifamp_track $s.C.vcmr $yC(jp)
        kw_ifamp_link $s.C.vcmr $s.C.vcm [expr {$x0 + 10.8}]
    }
    for {set i 1} {$i <= $nrb} {incr i} {
        foreach side {p n} {
            set t [kw_ifamp_res xrb${k}${side}_$i $xr $yR 0.5 24]
            set g [expr {$side eq "p" ? "gp" : "gn"}]
            if {$i == 1} { kw_ifamp_pin $s.C.$g [lindex $t 0] [lindex $t 1] }
            if {$i == $nrb} {
                kw_ifamp_pin [expr {$vlast ? "$s.C.vcmr" : "$s.C.vcm"}] [lindex $t 0] [lindex $t 1]
            }
            set b [expr {($i + 1) / 2}]
            if {![info exists ::kw_ifamp_ty($s.D.j$side$b)]} { kw_ifamp_track $s.D.j$side$b $yD(j$side) }
            kw_ifamp_pin $s.D.j$side$b [lindex $t 2] [lindex $t 3]
            if {$i > 1 && $i < $nrb} {
                set u [expr {$i / 2}]
                if {![info exists ::kw_ifamp_ty($s.C.j$side$u)]} { kw_ifamp_track $s.C.j$side$u $yC(j$side) }
                kw_ifamp_pin $s.C.j$side$u [lindex $t 0] [lindex $t 1]
            }
            set xr [expr {$xr + 2.0}]
        }
    }
    # loads right of the pair, clear of row P's columns: R_L of outn, then of outp; low, just
    # above the output tracks (short stubs), their upper ends up to the vdd strap
    set xl [expr {$xr > $xPend ? $xr + 0.6 : $xPend + 1.2}]
    foreach out {outn outp} {
        set t [kw_ifamp_res xrl${k}$out $xl $yL 1 26]
        kw_ifamp_pin $s.B.$out [lindex $t 0] [lindex $t 1]
        kw_ifamp_col [lindex $t 2] [lindex $t 3] [expr {$yVdd+1.0}]
        set xl [expr {$xl + 2.4}]
    }
    return [list $xl $xTend $xPend]
}

# ---------------------------------------------------------------- LO filter (left end, at mix)
# R_f runs up from mix (its lower pad) to lof
set t [kw_ifamp_res xrf 2.0 $yRf 0.5 15.4]
set ymix [lindex $t 1]
kw_ifamp_via2 [lindex $t 0] $ymix
kw_ifamp_port mix m3 0.0 [expr {$ymix-0.15}] [lindex $t 0] [expr {$ymix+0.15}] 3
set ylof [lindex $t 3]
kw_ifamp_via2 [lindex $t 0] $ylof

# ---------------------------------------------------------------- stage-1 MIMs
# upper row: C_c1 (lof to g1p, bottom plates on g1p), lower row: C_g1 (g1n to vss, bottom
# plates on vss); lof enters on the left, g1p and g1n leave on the right towards stage 1:
# g1n's tab at its own track's height, g1p's near the row's lower edge and down on Metal4
set xb 12.0
set xr1 [kw_ifamp_mims {xcc1a} 24.45 $xb 35.5]
kw_ifamp_mims {xcg1a} 24.45 $xb 6.5
set yc [kw_ifamp_toptab $xb $xr1 35.5 24.45 [expr {$xb-1.6}]]
kw_ifamp_rect m3 [lindex $t 0] [expr {$ylof-0.15}] [expr {$xb-1.6}] [expr {$ylof+0.15}]
kw_ifamp_rect m3 [expr {$xb-1.75}] [expr {$ylof-0.15}] [expr {$xb-1.45}] $yc
set ycp [kw_ifamp_bottab $xb $xr1 35.5 24.45 [expr {$xr1+4.2}] [expr {37.0 - 35.5 - 25.65/2.0}] m4]
kw_ifamp_toptab $xb $xr1 6.5 24.45 [expr {$xr1+1.6}] $yC(gn) m3
set ycv [kw_ifamp_bottab $xb $xr1 6.5 24.45 [expr {$xb-4.2}]]
kw_ifamp_col [expr {$xb-4.2}] $ycv 1.0

# ---------------------------------------------------------------- stage 1 with the vcm replica
set X1 [expr {$xr1 + 6.0}]
kw_ifamp_stage_tracks 1
kw_ifamp_track s1.B.rvcm $yB(tail)
kw_ifamp_track s1.B.rvt $yB(outn)
kw_ifamp_pin4 s1.C.gp [expr {$xr1+4.2}] $ycp
kw_ifamp_reach s1.C.gn [expr {$xr1+1.6}]
set r [kw_ifamp_stage 1 $X1 g1p g1n d1p d1n 8 13.0]
set Xe1 [expr {max([lindex $r 0], [lindex $r 1]) + 1.0}]

# vcm replica beside the stage-1 tails: row T xmn (pv) and xmr (vcm over vt), row P the PMOS
# mirror xmp1 / xmp2, row R the two units of R_t
set Z [expr {$X1 + 6.2}]
set t [kw_ifamp_ndn xmn $Z $yT 2 1]
kw_ifamp_pin s1.B.x1 [lindex $t 0] [lindex $t 1]
kw_ifamp_pin s1.B.vss [lindex $t 2] [lindex $t 3]
kw_ifamp_pin A.vbn_if [lindex $t 4] [lindex $t 5]
set xvbn [expr {[lindex $t 4] - 1.2}]
set t [kw_ifamp_ndn xmr [expr {$Z+2.4}] $yT 2 0.18]
kw_ifamp_pin s1.B.rvcm [lindex $t 0] [lindex $t 1]
kw_ifamp_pin s1.B.rvt [lindex $t 2] [lindex $t 3]
kw_ifamp_pin A.vcm [lindex $t 4] [lindex $t 5]
kw_ifamp_link s1.B.rvcm A.vcm [expr {$Z+3.9}]
set t [kw_ifamp_pdn xmp1 [expr {$Z+5.0}] $yPp 4 1]
kw_ifamp_pin s1.C.x [lindex $t 0] [lindex $t 1]
kw_ifamp_pin s1.C.vdd [lindex $t 2] [lindex $t 3]
kw_ifamp_pin s1.B.x1 [lindex $t 4] [lindex $t 5]
kw_ifamp_pin s1.C.vdd [lindex $t 6] [lindex $t 7]
set t [kw_ifamp_pdn xmp2 [expr {$Z+9.0}] $yPp 4 1]
kw_ifamp_pin s1.C.vcm [lindex $t 0] [lindex $t 1]
kw_ifamp_pin s1.C.vdd [lindex $t 2] [lindex $t 3]
kw_ifamp_pin s1.B.x1 [lindex $t 4] [lindex $t 5]
kw_ifamp_pin s1.C.vdd [lindex $t 6] [lindex $t 7]
kw_ifamp_link s1.C.x s1.B.x1 [expr {$Z+4.3}]
set t [kw_ifamp_res xrta [expr {$Z+0.5}] $yR 0.5 25.95]
kw_ifamp_pin s1.B.rvt [lindex $t 0] [lindex $t 1]
kw_ifamp_pin s1.D.x [lindex $t 2] [lindex $t 3]
set t [kw_ifamp_res xrtb [expr {$Z+2.5}] $yR 0.5 25.95]
kw_ifamp_pin s1.C.vss [lindex $t 0] [lindex $t 1]
kw_ifamp_pin s1.D.x [lindex $t 2] [lindex $t 3]
kw_ifamp_port vbn_if m3 [expr {$xvbn-0.15}] 0.0 [expr {$xvbn+0.15}] $yA(vbn_if) 7
kw_ifamp_reach A.vbn_if $xvbn

# ---------------------------------------------------------------- stages 2 and 3 with their MIMs
# each coupling block: p units in the upper row, n units in the lower row, mirror images about
# the block's middle; the drains of the stage before enter on the left (top plates), the gates
# of the stage after leave on the right (bottom plates). The n row's tabs sit at the height of
# their tracks (outn, gn); the p row's near its lower edge, joined to outp and gp by Metal4
# columns that keep 4 um from the n row.
set Xprev $Xe1
foreach k {2 3} {
    set j [expr {$k - 1}]
    set xb [expr {$Xprev + 4.4}]
    set xr [kw_ifamp_mims [list xcc${k}pa xcc${k}pb] 24.47 $xb 35.5]
    kw_ifamp_mims [list xcc${k}na xcc${k}nb] 24.47 $xb 6.5
    kw_ifamp_stage_tracks $k
    set y [kw_ifamp_toptab $xb $xr 35.5 24.47 [expr {$xb-4.2}] 37.5 m4]
    kw_ifamp_pin4 s$j.B.outp [expr {$xb-4.2}] $y
    kw_ifamp_toptab $xb $xr 6.5 24.47 [expr {$xb-1.6}] $yB(outn) m3
    kw_ifamp_reach s$j.B.outn [expr {$xb-1.6}]
    set X [expr {$xr + 6.0}]
    kw_ifamp_stage_tracks $k
    set y [kw_ifamp_bottab $xb $xr 35.5 24.47 [expr {$xr+4.2}] [expr {37.0 - 35.5 - 25.67/2.0}] m4]
    kw_ifamp_pin4 s$k.C.gp [expr {$xr+4.2}] $y
    kw_ifamp_bottab $xb $xr 6.5 24.47 [expr {$xr+1.6}] [expr {$yC(gn) - 6.5 - 25.67/2.0}] m3
    kw_ifamp_reach s$k.C.gn [expr {$xr+1.6}]
    set r [kw_ifamp_stage $k $X g${k}p g${k}n d${k}p d${k}n 4]
    set Xprev [expr {max([lindex $r 0], [lindex $r 1]) + 1.0}]
}

# ---------------------------------------------------------------- end zone: settle logic, clamp
# row P only; gates down to channel B, drains and sources up to channel C
set XE [expr {$Xprev + 1.0}]
foreach {n y} [list settle $yB(settle) dly $yB(settle_b) hold $yB(vssp) holdb $yB(x1)] {
    kw_ifamp_track e.B.$n $y
}
# the clamp's tracks (if_n, if_p) just above the clamp, below the logic's, so that its drain and
# source stubs (0.56 um apart) stay short
foreach {n y} [list vss 24.0 hold 24.8 vdd 25.6 holdb 26.4 dly 27.2 settle_b 28.0 \
                   ifn 22.2 ifp 23.4] {
    kw_ifamp_track e.C.$n $y
}
kw_ifamp_col [expr {$XE+0.5}] 1.0 $kw_ifamp_ty(e.C.vss)
kw_ifamp_tvia e.C.vss [expr {$XE+0.5}]
kw_ifamp_link A.settle e.B.settle [expr {$XE+1.3}]
kw_ifamp_link A.settle_b e.C.settle_b [expr {$XE+3.0}]
kw_ifamp_col [expr {$XE+5.5}] $kw_ifamp_ty(e.C.vdd) [expr {$yVdd+1.0}]
kw_ifamp_tvia e.C.vdd [expr {$XE+5.5}]

# C_d of the release delay above the logic: top plate (dly_b) down at XE+4.5, bottom (vss) at XE+2
kw_ifamp_dev cap_cmim xdc [expr {$XE+1.0}] 40.0 "w 5.8 l 5.8"
kw_ifamp_rect m6 [expr {$XE+3.5}] 45.0 [expr {$XE+5.5}] 51.0
kw_ifamp_stack [expr {$XE+4.5}] 50.0 m6
kw_ifamp_pin e.C.dly [expr {$XE+4.5}] 50.0
kw_ifamp_rect m5 [expr {$XE+1.0}] 36.5 [expr {$XE+3.0}] 40.0
kw_ifamp_stack [expr {$XE+2.0}] 37.5 m5
kw_ifamp_pin e.C.vss [expr {$XE+2.0}] 37.5

set xq [expr {$XE + 6.5}]
proc kw_ifamp_pair {nname pname nw pw pl g d} {
    # an inverter: NMOS then PMOS, gate net g (channel B), drain net d (channel C)
    global xq yP yPp
    set t [kw_ifamp_ndn $nname $xq $yP $nw 0.13]
    kw_ifamp_pin e.C.$d [lindex $t 0] [lindex $t 1]
    kw_ifamp_pin e.C.vss [lindex $t 2] [lindex $t 3]
    set gk e.B.$g
    kw_ifamp_pin $gk [lindex $t 4] [lindex $t 5]
    set xq [expr {$xq + 2.2}]
    set t [kw_ifamp_pdn $pname $xq $yPp $pw $pl]
    kw_ifamp_pin e.C.$d [lindex $t 0] [lindex $t 1]
    kw_ifamp_pin e.C.vdd [lindex $t 2] [lindex $t 3]
    kw_ifamp_pin $gk [lindex $t 4] [lindex $t 5]
    kw_ifamp_pin e.C.vdd [lindex $t 6] [lindex $t 7]
    set xq [expr {$xq + $pl + 3.4}]
}
# settle_b = not settle; dly_b: slow inverter of settle; hold = not dly_b; hold_b = not hold
kw_ifamp_pair xin xip 1 2 0.13 settle settle_b
kw_ifamp_pair xdn xdp 0.5 0.5 2 settle dly
kw_ifamp_link e.C.dly e.B.dly [expr {$xq - 0.8}]
kw_ifamp_pair xhn xhp 0.5 1 0.13 dly hold
kw_ifamp_link e.C.hold e.B.hold [expr {$xq - 0.8}]
kw_ifamp_pair xbn xbp 1 2 0.13 hold holdb
kw_ifamp_link e.C.holdb e.B.holdb [expr {$xq - 0.8}]
# the clamp between if_p and if_n
set t [kw_ifamp_ndn xcl_xn $xq $yP 2 0.13]
kw_ifamp_pin e.C.ifp [lindex $t 0] [lindex $t 1]
kw_ifamp_pin e.C.ifn [lindex $t 2] [lindex $t 3]
kw_ifamp_pin e.B.hold [lindex $t 4] [lindex $t 5]
set xq [expr {$xq + 2.2}]
set t [kw_ifamp_pdn xcl_xp $xq $yPp 2 0.13]
kw_ifamp_pin e.C.ifp [lindex $t 0] [lindex $t 1]
kw_ifamp_pin e.C.ifn [lindex $t 2] [lindex $t 3]
kw_ifamp_pin e.B.holdb [lindex $t 4] [lindex $t 5]
kw_ifamp_pin e.C.vdd [lindex $t 6] [lindex $t 7]
set xq [expr {$xq + 3.6}]
kw_ifamp_link e.C.ifn s3.B.outn $xq
kw_ifamp_link e.C.ifp s3.B.outp [expr {$xq + 1.6}]
# substrate tie under the logic, on vss
kw_ifamp_ptap [expr {$XE+6.5}] 7.6 [expr {$xq-1.0}] 8.2
kw_ifamp_via1 [expr {$XE+6.8}] 7.9
kw_ifamp_col [expr {$XE+6.8}] 7.9 1.0
# settle enters from the bottom edge
set xs [expr {$xq + 1.6}]
# settle's Metal3 port stops under channel A and steps onto Metal2 past the vcm track
kw_ifamp_port settle m3 [expr {$xs-0.15}] 0.0 [expr {$xs+0.15}] 2.69 4
kw_ifamp_via2 $xs 2.5
kw_ifamp_rect m2 [expr {$xs-0.15}] 2.5 [expr {$xs+0.15}] $yA(settle)
kw_ifamp_via2 $xs $yA(settle)
kw_ifamp_reach A.settle $xs

# ---------------------------------------------------------------- vcm MIMs at the right end
# two units over vss; top plates (vcm) down to channel A, bottom plates to the vss strap
set XC [expr {$xq + 7.0}]
kw_ifamp_dev cap_cmim xcvcmb $XC 6.5 "w 25.44 l 25.44"
kw_ifamp_dev cap_cmim xcvcma $XC 35.5 "w 25.44 l 25.44"
set u [expr {25.44 + 1.2}]
kw_ifamp_rect m5 $XC [expr {6.5 + $u}] [expr {$XC + $u}] 35.5
kw_ifamp_rect m6 [expr {$XC+$u/2-1.0}] [expr {6.5+$u-0.8}] [expr {$XC+$u/2+1.0}] 36.3
set y [kw_ifamp_toptab $XC [expr {$XC+$u}] 6.5 25.44 [expr {$XC-1.6}]]
kw_ifamp_pin A.vcm [expr {$XC-1.6}] $y
set y [kw_ifamp_bottab $XC [expr {$XC+$u}] 35.5 25.44 [expr {$XC-4.2}]]
kw_ifamp_col [expr {$XC-4.2}] $y 1.0

# ---------------------------------------------------------------- straps, outputs, ports
set W [expr {$XC + $u + 1.0}]
# the outputs keep their tracks 1.6 um apart up to the edge, then step down to the ports
set xpp [expr {$W-1.0}]
set xpn [expr {$W-2.4}]
kw_ifamp_tvia s3.B.outp $xpp
kw_ifamp_col $xpp $yB(outp) $yIfp
kw_ifamp_via2 $xpp $yIfp
kw_ifamp_tvia s3.B.outn $xpn
kw_ifamp_col $xpn $yB(outn) $yIfn
kw_ifamp_via2 $xpn $yIfn
kw_ifamp_rect m3 [expr {$xpn-0.19}] [expr {$yIfn-0.15}] $W [expr {$yIfn+0.15}]
kw_ifamp_rect m3 [expr {$xpp-0.19}] [expr {$yIfp-0.15}] $W [expr {$yIfp+0.15}]
kw_ifamp_tracks_draw
kw_ifamp_port vdd m2 0.0 $yVdd $W [expr {$yVdd+2.0}] 1
kw_ifamp_port vss m2 0.0 0.0 $W 2.0 2
kw_ifamp_port if_p m3 [expr {$W-0.5}] [expr {$yIfp-0.15}] $W [expr {$yIfp+0.15}] 5
kw_ifamp_port if_n m3 [expr {$W-0.5}] [expr {$yIfn-0.15}] $W [expr {$yIfn+0.15}] 6

select clear
save kw_ifamp
