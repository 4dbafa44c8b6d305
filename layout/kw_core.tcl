# kw_core: the drawn core (kw_mixer, kw_ifamp, kw_envdet) as one Magic cell.
#
# Sourced by Magic in batch from build/layout/ (layout/build.sh, `make layout`). It sources the
# three block scripts, which draw and save their cells, places the blocks in a line from RF to
# baseband, wires mix, if_p and if_n between them, brings the bias nets, settle and lo to the
# bottom edge, rf_in and rf_tank to the left edge, bb_out and bb_ref to the right edge, and draws
# vdd and vss as two rings on Metal1 and Metal2 (vss inside, over a ring of substrate ties) that
# tap each block's straps (vdd on Metal2 along a block's top edge, vss along its bottom edge).
# Wires outside the blocks run on Metal3 (across the rings) and Metal4 (the jogs between blocks);
# the blocks keep to Metal1 to Metal3 inside. Every kw_core port is labelled on metal in the top
# cell. Writes kw_core.gds. A missing block script stops it with an error naming the block; with
# KW_CORE_PARTIAL set in the environment it still fails, after writing the blocks that exist to
# kw_core_partial.gds for inspection.

# ---- the blocks -------------------------------------------------------------------------------
# Each block script is sourced at the global level, where it leaves its own variables; those are
# removed after each script, so that no block sees another's (or this script's) variables. This
# script's own variables are set only after the blocks are drawn.
proc kw_core_fail {message} {
    puts stderr "kw_core.tcl: $message"
    exit 1
}
set kw_core_blocks {kw_mixer kw_ifamp kw_envdet}
set kw_core_dir [file normalize ../../layout]
set kw_core_missing {}
set kw_core_present {}
foreach kw_core_b $kw_core_blocks {
    if {![file exists $kw_core_dir/$kw_core_b.tcl]} { lappend kw_core_missing $kw_core_b }
}
set kw_core_globals [info globals]
lappend kw_core_globals kw_core_globals kw_core_b kw_core_v
foreach kw_core_b $kw_core_blocks {
    if {[lsearch -exact $kw_core_missing $kw_core_b] >= 0} { continue }
    if {[catch {source $kw_core_dir/$kw_core_b.tcl} kw_core_v]} {
        kw_core_fail "layout/$kw_core_b.tcl failed: $kw_core_v"
    }
    foreach kw_core_v [info globals] {
        if {[lsearch -exact $kw_core_globals $kw_core_v] < 0} { unset -nocomplain ::$kw_core_v }
    }
    lappend kw_core_present $kw_core_b
}

# kw_core's ports in the order of its subcircuit
set core_ports {vdd vss rf_in rf_tank lo settle mix if_p if_n bb_out bb_ref vbn_mix vbn_if vbn_det}

# where each block's ports sit (the block scripts' interface)
set edge_ports(kw_mixer)  {left {rf_in rf_tank} right {mix} bottom {lo vbn_mix}}
set edge_ports(kw_ifamp)  {left {mix} right {if_p if_n} bottom {settle vbn_if}}
set edge_ports(kw_envdet) {left {if_p if_n} right {bb_out bb_ref} bottom {vbn_det}}
set instance_of(kw_mixer) xmixer
set instance_of(kw_ifamp) xifamp
set instance_of(kw_envdet) xenvdet

# dimensions (um)
set gap_x    14.0   ;# between blocks: room for the Metal4 jogs
set clear    4.0    ;# from the blocks to the inner (vss) ring
set rail     3.0    ;# ring width
set rail_gap 2.0    ;# between the two rings
set margin   1.0    ;# port wires run this far past the outer ring to the cell's edge
set wire_w   0.5    ;# signal wires
set pad      0.8    ;# metal square of a via stack
set cut      0.4    ;# via square of a via stack
set tap_w    2.0    ;# supply stubs from a block's strap to a ring
set tap_step 20.0   ;# one supply stub every this many um along a strap

proc fail {message} { kw_core_fail $message }

# a number on the 5 nm grid, in um
proc g {x} { return [format "%.3f" [expr {round($x / 0.005) * 0.005}]] }

proc setbox {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]; set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]; set yb [expr {max($y1, $y2)}]
    box [g $xa]um [g $ya]um [g $xb]um [g $yb]um
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

# a straight wire of width w from (x1, y1) to (x2, y2), horizontal or vertical, with square ends
proc wire {layer w x1 y1 x2 y2} {
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] [expr {min($y1, $y2) - $h}] [expr {$x1 + $h}] [expr {max($y1, $y2) + $h}]
    } elseif {$y1 == $y2} {
        rect $layer [expr {min($x1, $x2) - $h}] [expr {$y1 - $h}] [expr {max($x1, $x2) + $h}] [expr {$y1 + $h}]
    } else {
        fail "wire on $layer from ($x1, $y1) to ($x2, $y2) is neither horizontal nor vertical"
    }
}

proc metal_index {layer} {
    if {![regexp {^metal([1-5])$} $layer -> n]} { fail "port on $layer, not on Metal1 to Metal5" }
    return $n
}

# vias from metal$lo to metal$hi centred on (x, y), with a metal square on each level
proc stack {x y lo hi} {
    global pad cut
    set p [expr {$pad / 2.0}]; set c [expr {$cut / 2.0}]
    for {set n $lo} {$n <= $hi} {incr n} {
        rect metal$n [expr {$x - $p}] [expr {$y - $p}] [expr {$x + $p}] [expr {$y + $p}]
    }
    for {set n $lo} {$n < $hi} {incr n} {
        rect via$n [expr {$x - $c}] [expr {$y - $c}] [expr {$x + $c}] [expr {$y + $c}]
    }
}

# a label on metal in the top cell, made a port with its index in kw_core's subcircuit
proc port_label {name layer x1 y1 x2 y2} {
    global core_ports
    setbox $x1 $y1 $x2 $y2
    label $name FreeSans 0.5um 0 0 0 c $layer
    port make [expr {[lsearch -exact $core_ports $name] + 1}]
}

units microns

# ---- the blocks' places and pins -------------------------------------------------------------
set blocks $kw_core_blocks
set present $kw_core_present
set missing $kw_core_missing
if {[llength $missing] > 0 && ![info exists ::env(KW_CORE_PARTIAL)]} {
    fail "no block script for [join $missing {, }] (layout/[join $missing {.tcl, layout/}].tcl not drawn yet)"
}

# each block's bounding box and the place and layer of each of its edge ports, in its own um
foreach b $present {
    load $b
    box 0 0 0 0
    select top cell
    set bbox($b) [box values]
    select clear
    foreach {side names} $edge_ports($b) {
        foreach p $names {
            box 0 0 0 0
            if {[catch {findlabel $p} err]} { fail "$b has no label $p: $err" }
            set lb [box values]
            select area label
            set found {}
            foreach item [lindex [what -list] 1] {
                if {[lindex $item 0] eq $p} { set found [lindex $item 1]; break }
            }
            select clear
            if {$found eq ""} { fail "$b has no label $p on metal" }
            set pin($b,$p) [list $side $found {*}$lb]
            puts "kw_core.tcl: $b $side pin $p on $found at {$lb}"
        }
    }
}

# ---- placement: a line from RF to baseband, bottom edges aligned at y = 0 -------------------
file delete -force kw_core.mag
load kw_core -force
set x 0.0
foreach b $present {
    lassign $bbox($b) llx lly urx ury
    set off($b) [list [expr {$x - $llx}] [expr {0.0 - $lly}]]
    box 0 0 0 0
    getcell $b child [g $llx]um [g $lly]um parent [g $x]um 0um
    identify $instance_of($b)
    set x [expr {$x + ($urx - $llx) + $gap_x}]
}

# a block's box and pins in kw_core's um
proc placed {b} {
    global bbox off
    lassign $bbox($b) llx lly urx ury
    lassign $off($b) dx dy
    return [list [expr {$llx + $dx}] [expr {$lly + $dy}] [expr {$urx + $dx}] [expr {$ury + $dy}]]
}
proc pin_at {b p} {
    global pin off
    lassign $pin($b,$p) side layer x1 y1 x2 y2
    lassign $off($b) dx dy
    return [list $side $layer [expr {($x1 + $x2) / 2.0 + $dx}] [expr {($y1 + $y2) / 2.0 + $dy}]]
}

set bx0 1e9; set by0 1e9; set bx1 -1e9; set by1 -1e9
foreach b $present {
    lassign [placed $b] a c d e
    set bx0 [expr {min($bx0, $a)}]; set by0 [expr {min($by0, $c)}]
    set bx1 [expr {max($bx1, $d)}]; set by1 [expr {max($by1, $e)}]
}

# ring coordinates: inner (vss) and outer (vdd) ring, each the band between an outer and an
# inner rectangle; the cell's edge lies margin past the outer ring
set vss_in  [list [expr {$bx0 - $clear}] [expr {$by0 - $clear}] [expr {$bx1 + $clear}] [expr {$by1 + $clear}]]
set vss_out [list [expr {$bx0 - $clear - $rail}] [expr {$by0 - $clear - $rail}] \
                  [expr {$bx1 + $clear + $rail}] [expr {$by1 + $clear + $rail}]]
set vdd_in  [list [expr {[lindex $vss_out 0] - $rail_gap}] [expr {[lindex $vss_out 1] - $rail_gap}] \
                  [expr {[lindex $vss_out 2] + $rail_gap}] [expr {[lindex $vss_out 3] + $rail_gap}]]
set vdd_out [list [expr {[lindex $vdd_in 0] - $rail}] [expr {[lindex $vdd_in 1] - $rail}] \
                  [expr {[lindex $vdd_in 2] + $rail}] [expr {[lindex $vdd_in 3] + $rail}]]
set edge    [list [expr {[lindex $vdd_out 0] - $margin}] [expr {[lindex $vdd_out 1] - $margin}] \
                  [expr {[lindex $vdd_out 2] + $margin}] [expr {[lindex $vdd_out 3] + $margin}]]

# one ring: Metal1 and Metal2 over the band, stitched by a strip of Via1 along each side; with
# taps, a strip of substrate contact (pSD diffusion) under the outer part of the band
proc ring {inner outer taps} {
    global rail
    lassign $inner ix0 iy0 ix1 iy1
    lassign $outer ox0 oy0 ox1 oy1
    set sides [list \
        [list $ox0 $oy0 $ox1 $iy0] [list $ox0 $iy1 $ox1 $oy1] \
        [list $ox0 $iy0 $ix0 $iy1] [list $ix1 $iy0 $ox1 $iy1]]
    foreach s $sides {
        lassign $s a b c d
        rect metal1 $a $b $c $d
        rect metal2 $a $b $c $d
    }
    # via strip in the inner half of the band, contact strip in the outer half
    set v0 [expr {$rail * 0.55}]; set v1 [expr {$rail * 0.85}]
    set t0 [expr {$rail * 0.15}]; set t1 [expr {$rail * 0.40}]
    # bottom and top sides run the full width; left and right sides stop short of the corners
    rect via1 [expr {$ox0 + $v0}] [expr {$oy0 + $v0}] [expr {$ox1 - $v0}] [expr {$oy0 + $v1}]
    rect via1 [expr {$ox0 + $v0}] [expr {$oy1 - $v1}] [expr {$ox1 - $v0}] [expr {$oy1 - $v0}]
    rect via1 [expr {$ox0 + $v0}] [expr {$oy0 + $v1 + 0.6}] [expr {$ox0 + $v1}] [expr {$oy1 - $v1 - 0.6}]
    rect via1 [expr {$ox1 - $v1}] [expr {$oy0 + $v1 + 0.6}] [expr {$ox1 - $v0}] [expr {$oy1 - $v1 - 0.6}]
    if {$taps} {
        foreach s [list \
            [list [expr {$ox0 + $t0}] [expr {$oy0 + $t0}] [expr {$ox1 - $t0}] [expr {$oy0 + $t1}]] \
            [list [expr {$ox0 + $t0}] [expr {$oy1 - $t1}] [expr {$ox1 - $t0}] [expr {$oy1 - $t0}]] \
            [list [expr {$ox0 + $t0}] [expr {$oy0 + $t1 + 0.5}] [expr {$ox0 + $t1}] [expr {$oy1 - $t1 - 0.5}]] \
            [list [expr {$ox1 - $t1}] [expr {$oy0 + $t1 + 0.5}] [expr {$ox1 - $t0}] [expr {$oy1 - $t1 - 0.5}]]] {
            lassign $s a b c d
            rect psd [expr {$a - 0.1}] [expr {$b - 0.1}] [expr {$c + 0.1}] [expr {$d + 0.1}]
            rect psc $a $b $c $d
        }
    }
}
ring $vss_in $vss_out 1
ring $vdd_in $vdd_out 0

# ---- ports on the outer edges ---------------------------------------------------------------
# a pin's stub on its own layer runs out of the block by `out` um, then a via stack to Metal3
set out 1.5
proc leave {b p {reach ""}} {
    global out pin off
    lassign $pin($b,$p) side layer x1 y1 x2 y2
    lassign $off($b) dx dy
    set n [metal_index $layer]
    # the stub is as wide as the pin across it (0.3 to 0.5 um) and starts at its outer end
    lassign [placed $b] bx0 by0 bx1 by1
    switch $side {
        left {
            set w [expr {max(0.3, min(0.5, $y2 - $y1))}]
            set xs [expr {$x1 + $dx + $w / 2.0}]; set y [expr {($y1 + $y2) / 2.0 + $dy}]
            set xe [expr {$reach eq "" ? $bx0 - $out : $reach}]
            wire $layer $w $xs $y $xe $y
            return [list $n $xe $y $w]
        }
        right {
            set w [expr {max(0.3, min(0.5, $y2 - $y1))}]
            set xs [expr {$x2 + $dx - $w / 2.0}]; set y [expr {($y1 + $y2) / 2.0 + $dy}]
            set xe [expr {$reach eq "" ? $bx1 + $out : $reach}]
            wire $layer $w $xs $y $xe $y
            return [list $n $xe $y $w]
        }
        bottom {
            set w [expr {max(0.3, min(0.5, $x2 - $x1))}]
            set x [expr {($x1 + $x2) / 2.0 + $dx}]; set ys [expr {$y1 + $dy + $w / 2.0}]
            set ye [expr {$reach eq "" ? $by0 - $out : $reach}]
            wire $layer $w $x $ys $x $ye
            return [list $n $x $ye $w]
        }
        default { fail "$b: pin $p on side $side" }
    }
}

# rf_in, rf_tank to the left edge; bb_out, bb_ref to the right edge; bias nets, settle and lo to
# the bottom edge; each on Metal3 across the rings, labelled at the cell's edge
set bottom_x {}
foreach b $present {
    foreach {side names} $edge_ports($b) {
        if {$side eq "left" && $b ne "kw_mixer"} { continue }
        if {$side eq "right" && $b ne "kw_envdet"} { continue }
        foreach p $names {
            lassign [leave $b $p] n x y
            if {$n < 3} { stack $x $y $n 3 } elseif {$n > 3} { stack $x $y 3 $n }
            set w2 [expr {$wire_w / 2.0}]
            switch $side {
                left {
                    set ex [lindex $edge 0]
                    wire metal3 $wire_w $x $y $ex $y
                    port_label $p metal3 $ex [expr {$y - $w2}] [expr {$ex + $wire_w}] [expr {$y + $w2}]
                }
                right {
                    set ex [lindex $edge 2]
                    wire metal3 $wire_w $x $y $ex $y
                    port_label $p metal3 [expr {$ex - $wire_w}] [expr {$y - $w2}] $ex [expr {$y + $w2}]
                }
                bottom {
                    set ey [lindex $edge 1]
                    wire metal3 $wire_w $x $y $x $ey
                    port_label $p metal3 [expr {$x - $w2}] $ey [expr {$x + $w2}] [expr {$ey + $wire_w}]
                    lappend bottom_x $x
                    if {$p eq "lo"} {
                        # the LO run: a Metal3 vss shield on each side down to the vss ring
                        set ys [expr {[lindex $vss_out 1] + $rail / 2.0}]
                        foreach s {-1.4 1.4} {
                            set xs [expr {$x + $s}]
                            wire metal3 $wire_w $xs $y $xs $ys
                            stack $xs $ys 2 3
                        }
                        lappend bottom_x [expr {$x - 1.4}] [expr {$x + 1.4}]
                    }
                }
            }
        }
    }
}

# ---- mix, if_p, if_n between the blocks -----------------------------------------------------
# Each net of a gap gets its own column: both pins run out on their own layer (Metal3) to the
# column, climb to Metal4 there, and a Metal4 run up or down the column joins them. Horizontal
# runs stay on the pins' layer and columns on Metal4, so nets that swap order across the gap
# (if_p and if_n) cross without touching. Every rectangle drawn in a gap is checked against the
# other nets' on the same layer before the cell is written.
proc spacing_ok {r1 r2 s} {
    lassign $r1 a0 b0 a1 b1
    lassign $r2 c0 d0 c1 d1
    set gx [expr {max($c0 - $a1, $a0 - $c1)}]
    set gy [expr {max($d0 - $b1, $b0 - $d1)}]
    return [expr {max($gx, $gy) >= $s}]
}
set gap_rects {}
proc note_rect {net layer x1 y1 x2 y2} {
    global gap_rects
    lappend gap_rects [list $net $layer [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
        [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]]
}
set col_step 2.0
for {set i 0} {$i < [llength $blocks] - 1} {incr i} {
    set a [lindex $blocks $i]; set b [lindex $blocks [expr {$i + 1}]]
    if {[lsearch -exact $present $a] < 0 || [lsearch -exact $present $b] < 0} { continue }
    set from [dict get $edge_ports($a) right]
    set to [dict get $edge_ports($b) left]
    if {[lsort $from] ne [lsort $to]} { fail "$a's right edge has {$from}, $b's left edge has {$to}" }
    set xa_edge [lindex [placed $a] 2]
    set xb_edge [lindex [placed $b] 0]
    set k 0
    foreach p $from {
        set xc [expr {$xa_edge + 1.5 + $col_step * $k}]
        if {$xc > $xb_edge - 1.5} { fail "no room for the column of $p between $a and $b" }
        lassign [pin_at $a $p] side la
        lassign [pin_at $b $p] side lb
        lassign [leave $a $p $xc] na _ ya wa
        lassign [leave $b $p $xc] nb _ yb wb
        note_rect $p metal$na $xa_edge [expr {$ya - $wa/2.0}] [expr {$xc + 0.4}] [expr {$ya + $wa/2.0}]
        note_rect $p metal$nb [expr {$xc - 0.4}] [expr {$yb - $wb/2.0}] $xb_edge [expr {$yb + $wb/2.0}]
        foreach {n y} [list $na $ya $nb $yb] {
            stack $xc $y $n 4
            for {set m $n} {$m <= 4} {incr m} {
                note_rect $p metal$m [expr {$xc - $pad/2.0}] [expr {$y - $pad/2.0}] \
                    [expr {$xc + $pad/2.0}] [expr {$y + $pad/2.0}]
            }
        }
        if {abs($ya - $yb) > 0.001} {
            wire metal4 $wire_w $xc $ya $xc $yb
            note_rect $p metal4 [expr {$xc - $wire_w/2.0}] [expr {min($ya,$yb)}] \
                [expr {$xc + $wire_w/2.0}] [expr {max($ya,$yb)}]
        }
        set ym [expr {($ya + $yb) / 2.0}]
        port_label $p metal4 [expr {$xc - 0.2}] [expr {$ym - 0.2}] [expr {$xc + 0.2}] [expr {$ym + 0.2}]
        incr k
    }
}
foreach r1 $gap_rects {
    foreach r2 $gap_rects {
        if {[lindex $r1 0] eq [lindex $r2 0] || [lindex $r1 1] ne [lindex $r2 1]} { continue }
        if {![spacing_ok [lrange $r1 2 5] [lrange $r2 2 5] 0.22]} {
            fail "[lindex $r1 0] and [lindex $r2 0] come within 0.22 um on [lindex $r1 1] at [lrange $r1 2 5] and [lrange $r2 2 5]"
        }
    }
}

# ---- supply taps ----------------------------------------------------------------------------
# vss: Metal2 stubs from each block's bottom edge down to the inner ring, clear of the bottom pins
# vdd: Metal2 stubs from each block's top edge up to below the inner ring, Metal3 across it, Via2
# down to the outer ring's Metal2
proc clear_of {x xs} {
    global tap_w
    foreach q $xs {
        if {abs($x - $q) < $tap_w / 2.0 + 2.0} { return 0 }
    }
    return 1
}
foreach b $present {
    lassign [placed $b] x0 y0 x1 y1
    set n [expr {max(1, int(($x1 - $x0 - 2.0) / $tap_step))}]
    set pitch [expr {($x1 - $x0) / ($n + 1)}]
    set half [expr {$tap_w / 2.0}]
    set made_vss 0
    for {set k 1} {$k <= $n + 1} {incr k} {
        # candidate places: n evenly spaced, and near each end
        set xc [expr {$k <= $n ? $x0 + $k * $pitch : $x0 + $half + 0.5}]
        if {[clear_of $xc $bottom_x]} {
            rect metal2 [expr {$xc - $half}] [lindex $vss_in 1] [expr {$xc + $half}] [expr {$y0 + 0.1}]
            incr made_vss
        }
        set yt [expr {[lindex $vss_in 3] - 1.0}]
        rect metal2 [expr {$xc - $half}] [expr {$y1 - 0.1}] [expr {$xc + $half}] $yt
        set yv [expr {([lindex $vdd_in 3] + [lindex $vdd_out 3]) / 2.0}]
        rect metal3 [expr {$xc - $half}] [expr {$yt - 0.9}] [expr {$xc + $half}] [expr {$yv + 0.6}]
        rect via2 [expr {$xc - $half + 0.3}] [expr {$yt - 0.7}] [expr {$xc + $half - 0.3}] [expr {$yt - 0.2}]
        rect via2 [expr {$xc - $half + 0.3}] [expr {$yv - 0.3}] [expr {$xc + $half - 0.3}] [expr {$yv + 0.3}]
    }
    if {$made_vss == 0} { fail "$b: no room for a vss tap clear of its bottom pins" }
}

# supply labels on the rings' Metal2
lassign $vss_out a b c d
port_label vss metal2 [expr {$a + 0.5}] [expr {$b + 0.5}] [expr {$a + 2.5}] [expr {$b + 2.5}]
lassign $vdd_out a b c d
port_label vdd metal2 [expr {$a + 0.5}] [expr {$b + 0.5}] [expr {$a + 2.5}] [expr {$b + 2.5}]

# ---- write ----------------------------------------------------------------------------------
select top cell
lassign [box values] a b c d
puts "kw_core.tcl: kw_core is [g [expr {$c - $a}]] x [g [expr {$d - $b}]] um with [join $present {, }]"
save kw_core
if {[llength $missing] > 0} {
    gds write kw_core_partial.gds
    fail "no block script for [join $missing {, }]; kw_core_partial.gds holds the blocks that exist"
}
gds write kw_core.gds
quit -noprompt
