# magic -dnull -noconsole -rcfile <kit magicrc> layout/kutal_core.tcl, with KUTAL_GDS naming the
# GDS to write (layout/layout.mk does this)

# device sizes, from spice/kutal_cg.sp and spice/kutal_sum.sp
set m1_w 5.0     ;# M1 200u in 40 fingers
set m1_nf 40
set m1c_w 5.0    ;# M1c 80u in 16 fingers: M1's finger, so both share the xp strap
set m1c_nf 16
set m2_w 5.0     ;# M2 480u in 96 fingers: two 48-finger segments a side for the common centroid
set m2_nf 96
set m3_w 2.5     ;# M3 85u in 34 fingers: two 17-finger segments a side
set m3_nf 34
set mp_w 10.0    ;# Mp 1920u in 192 fingers: two 96-finger segments a side
set mp_nf 192
set rh_w 1.0     ;# rhigh width of Rg, Rw, R2 and R3
set rg_l 8.0
set rw_l 8.4
set r2_l 4.55
set r3_l 14.0
set rd_w 4.0     ;# R_D rppd: two parallel 2u halves a side for the ABBA group
set rd_l 3.58
set rl_w 8.0     ;# R_L rppd: two parallel 4u halves a side for the ABBA group
set rl_l 2.8
set rp_w 30.0    ;# Rp rppd: one 15u half over each Mp segment, up to 6 mA each
set rp_l 3.0
set cap_side 52.0                 ;# cap_cmim unit, 2704 um^2 against the 5625 of MIM.g
set cap_units {g 3 w 3 2 6 3 1}   ;# units a side of C_g, C_w, C2 and C3
set dio_w 0.78    ;# dpantenna on each gate net: the kit's antenna cell, 0.61 um^2 against 0.16 (Ant.g)
set dio_gap 0.3   ;# diode well to a ptap ring, 0.24 (NW.f) and 1.8 to an input well (NW.b1)

# floorplan
# The caps of one side stand in two columns (inner, outer), rows from the bottom: g is C_g, w
# is C_w, 2 is C2 and 3 is C3. The plates of one group join across the gaps between units.
set cap_map {{g g g 2 2 2 -} {3 w w w 2 2 2}}
set cap_pitch 56.0
set pitch 0.51      ;# finger pitch of the kit's MOS generator at l = 0.13 um
set seg_gap 1.02    ;# stripe to stripe between the segments of a row
set edge 121.0      ;# core half width
set y_tracks 1.0    ;# rows and bands from the bottom
set y_n 14.0
set y_p 37.0
set y_rp 50.0
set y_rd 64.5
set y_w 88.5
set y_cap 119.5

# edge risers, as distance from the axis
set u_g3 {112.0 113.2}
set u_g2 {114.4 115.6}
set u_vss {116.5 119.5}
set u_in {112.5 118.5}

proc snap {v} { format %.3f [expr {round($v / 0.005) * 0.005}] }

proc area {x1 y1 x2 y2} {
    box values [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}
proc rect {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; paint $layer }
proc unpaint {layer x1 y1 x2 y2} { area $x1 $y1 $x2 $y2; erase $layer }

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# Via stack from metal lo to metal hi, all cuts over one region. Pads grow 0.05 um past it, and
# 0.35 um on TopMetal1 over a TopVia1, whose cuts sit 0.1 um inside the region and need 0.42.
proc stack {lo hi x1 y1 x2 y2} {
    set names {- m1 m2 m3 m4 m5 m6 m7}
    for {set k $lo} {$k <= $hi} {incr k} {
        set g 0.05
        if {$k == 6 && $lo <= 5} { set g 0.35 }
        if {$k == 7 || ($k == 6 && $lo == 6)} { set g 0.0 }
        if {$k == 5 && $hi >= 6} { set g 0.0 }
        rect [lindex $names $k] [expr {min($x1,$x2) - $g}] [expr {min($y1,$y2) - $g}] \
            [expr {max($x1,$x2) + $g}] [expr {max($y1,$y2) + $g}]
    }
    for {set k $lo} {$k < $hi} {incr k} {
        rect via$k $x1 $y1 $x2 $y2
    }
}

# kit generators: one cell for each size, origin at the device centre
proc device {name kind params} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        sg13g2::${kind}_draw [dict merge [sg13g2::${kind}_defaults] $params]
        load $::top
    }
    return $name
}

proc place {cell x y} {
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    getcell $cell child 0 0
}

# Metal2 of each stripe only over the half where its strap lies (upper strap D or S), so drain
# and source stripes do not run side by side on Metal2.
proc mos {kind w nf x y upper} {
    set vias [expr {$upper eq "D" ? {viadrn -50 viasrc +50} : {viadrn +50 viasrc -50}}]
    set params [list w $w l 0.13 nf $nf guard 0 conn_gates 1 topc 1 botc 1 doports 0 {*}$vias]
    set name [string map {. p} ${kind}_w${w}_nf${nf}_[string tolower $upper]up]
    place [device $name sg13_lv_$kind $params] $x $y
}

proc stripe {x nf k} { expr {$x + ($k - $nf / 2.0) * $::pitch} }

# M3 straps over a segment: upper and lower halves of the fingers, each tied by Via2 to its own
# stripes (even stripes are drains).
proc straps {x y w nf upper} {
    set top [expr {$w / 2.0 - 0.185}]
    set xa [expr {[stripe $x $nf 0] - 0.1}]
    set xb [expr {[stripe $x $nf $nf] + 0.1}]
    rect m3 $xa [expr {$y + 0.2}] $xb [expr {$y + $top}]
    rect m3 $xa [expr {$y - 0.2}] $xb [expr {$y - $top}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe $x $nf $k]
        set drain [expr {$k % 2 == 0}]
        set up [expr {($upper eq "D") == $drain ? 1 : -1}]
        rect via2 [expr {$xs - 0.1}] [expr {$y + $up * 0.25}] [expr {$xs + 0.1}] \
            [expr {$y + $up * ($top - 0.05)}]
    }
}

# M3 gate rail over the top or bottom gate bar (side +1 or -1), 0.6 um wide
proc gate_rail {x y w nf side} {
    set xa [stripe $x $nf 0]
    set xb [stripe $x $nf $nf]
    set edge [expr {$y + $side * ($w / 2.0 + 0.075)}]
    rect m3 [expr {$xa - 0.1}] $edge [expr {$xb + 0.1}] [expr {$edge + $side * 0.6}]
    rect via2 [expr {$xa + 0.06}] [expr {$y + $side * ($w / 2.0 + 0.12)}] \
        [expr {$xb - 0.06}] [expr {$y + $side * ($w / 2.0 + 0.32)}]
    return [list [expr {$xa - 0.1}] [expr {$xb + 0.1}] [expr {min($edge, $edge + $side * 0.6)}] \
        [expr {max($edge, $edge + $side * 0.6)}]]
}

proc res {kind w l x y} {
    set name [string map {. p} ${kind}_w${w}_l${l}]
    place [device $name $kind [list w $w l $l bar 0 guard 0 doports 0]] $x $y
}

# Via2 region on a resistor's top (+1) or bottom (-1) terminal
proc term {w l x y end} {
    set h [expr {$w / 2.0 - 0.13}]
    list [expr {$x - $h}] [expr {$y + $end * ($l / 2.0 + 0.14)}] \
        [expr {$x + $h}] [expr {$y + $end * ($l / 2.0 + 0.34)}]
}

# Protection dpantenna beyond a ptap ring, whose outer edge is at y = edge, on side +1 (above) or
# -1 (below). Its anode reaches the gate bar at y = bar on Metal2, and its ntap frame the vdd
# feeder on the far side, a Metal2 line at feed_y that the caller draws. The generator's n-well
# reaches 0.82 um past the anode and is kept dio_gap clear of the ring. Metal1 is padded 0.05 um
# past the frame's contacts, which the generator draws flush with its Metal1 (M1.c1). Give x on a
# stripe of the device: the Metal2 strip then ends flush with the bar's finger tabs on both sides,
# where any offset leaves a notch (M2.b).
proc dio_y {edge side} { expr {$edge + $side * ($::dio_w / 2.0 + 0.82 + $::dio_gap)} }
proc feed_y {edge side} { expr {[dio_y $edge $side] + $side * 1.6} }

proc protect {x edge side bar} {
    set name [string map {. p} dpantenna_w$::dio_w]
    set y [dio_y $edge $side]
    place [device $name dpantenna [list w $::dio_w l $::dio_w vias 0 doports 0]] $x $y
    set o [expr {$::dio_w / 2.0 + 0.49}]
    set i [expr {$::dio_w / 2.0 + 0.23}]
    foreach {a b c d} [list -$o -$o $o -$i -$o $i $o $o -$o -$o -$i $o $i -$o $o $o] {
        rect m1 [expr {$x + $a}] [expr {$y + $b}] [expr {$x + $c}] [expr {$y + $d}]
    }
    stack 1 2 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
    set h [expr {($::pitch + 0.2) / 2.0}]
    rect m2 [expr {$x - $h}] $y [expr {$x + $h}] $bar

    # frame to the vdd feeder
    set f [feed_y $edge $side]
    rect m1 [expr {$x - 0.3}] [expr {$y + $side * $i}] [expr {$x + 0.3}] $f
    stack 1 2 [expr {$x - 0.25}] [expr {$f - 0.25}] [expr {$x + 0.25}] [expr {$f + 0.25}]
}

# diffusion ring of tap type (psd or nsd), 0.6 um wide, outer edges given
proc ring {tap x1 y1 x2 y2} {
    set contact [string map {sd sc} $tap]
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    set sides [list $xa $ya $xb [expr {$ya + 0.6}] $xa [expr {$yb - 0.6}] $xb $yb \
        $xa $ya [expr {$xa + 0.6}] $yb [expr {$xb - 0.6}] $ya $xb $yb]
    foreach {a b c d} $sides {
        rect $tap $a $b $c $d
        rect m1 $a $b $c $d
    }
    foreach {a b c d} $sides {
        rect $contact [expr {$a + 0.12}] [expr {$b + 0.12}] [expr {$c - 0.12}] [expr {$d - 0.12}]
    }
}

# one cap_cmim unit, drawn past gencell's 30 um clamp
proc cap {x y} {
    set name cmim_[string map {. p} $::cap_side]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] \
            [list w $::cap_side l $::cap_side doports 0]]
        load $::top
    }
    place $name $x $y
}

# Cap block of one side (s = -1 for the p side on the left, +1 for the n side). Plates of one
# group join across the gaps: bottom plates on Metal5, top plates on TopMetal1.
proc cap_half {s own opp} {
    global cap_map cap_pitch cap_side y_cap
    set nets [dict create g [list in$opp g$own] w [list in$opp w$own] \
        2 [list in$own g2$own] 3 [list d$own g3$own]]
    set bottom_half [expr {$cap_side / 2.0 + 0.6}]
    set top_half [expr {$cap_side / 2.0 - 0.2}]
    set slots {}
    for {set c 0} {$c < 2} {incr c} {
        set rows [lindex $cap_map $c]
        for {set r 0} {$r < [llength $rows]} {incr r} {
            set kind [lindex $rows $r]
            if {$kind eq "-"} continue
            set x [expr {$s * ($c + 0.5) * $cap_pitch}]
            set y [expr {$y_cap + ($r + 0.5) * $cap_pitch}]
            cap $x $y
            dict set slots $c,$r [dict get $nets $kind]
        }
    }
    dict for {key pair} $slots {
        lassign [split $key ,] c r
        set x [expr {$s * ($c + 0.5) * $cap_pitch}]
        set y [expr {$y_cap + ($r + 0.5) * $cap_pitch}]
        foreach {dc dr} {0 1 1 0} {
            set other [expr {$c + $dc}],[expr {$r + $dr}]
            if {![dict exists $slots $other]} continue
            set pair2 [dict get $slots $other]
            foreach k {0 1} layer {m6 m5} half [list $top_half $bottom_half] {
                if {[lindex $pair $k] ne [lindex $pair2 $k]} continue
                if {$dr} {
                    rect $layer [expr {$x - $half + 2}] [expr {$y + $half}] \
                        [expr {$x + $half - 2}] [expr {$y + $cap_pitch - $half}]
                } else {
                    rect $layer [expr {$x + $s * $half}] [expr {$y - $half + 2}] \
                        [expr {$x + $s * ($cap_pitch - $half)}] [expr {$y + $half - 2}]
                }
            }
        }
    }
}

# Input stage of one side: M1 and M1c in their own n-well with an ntap ring (the well net)
# and a ptap ring, the gate and well rhigh, R2 and R3, the input buses and the edge risers.
proc cg_half {s own opp} {
    global m1_w m1_nf m1c_w m1c_nf pitch seg_gap y_w y_rp y_cap cap_pitch rh_w rg_l rw_l r2_l r3_l
    global u_g3 u_g2 u_in edge
    set bus [dict create inp {-8 -4} inn {-14 -10}]
    set row5 [expr {$y_cap + 5.5 * $cap_pitch}]

    # devices, M1 inner and M1c outer
    set u1 [expr {6.0 + $m1_nf * $pitch / 2.0}]
    set u1c [expr {6.0 + $m1_nf * $pitch + $seg_gap + $m1c_nf * $pitch / 2.0}]
    set uend [expr {6.0 + ($m1_nf + $m1c_nf) * $pitch + $seg_gap}]
    set hw [expr {max($m1_w, $m1c_w) / 2.0}]
    mos pmos $m1_w $m1_nf [expr {$s * $u1}] $y_w D
    mos pmos $m1c_w $m1c_nf [expr {$s * $u1c}] $y_w S
    straps [expr {$s * $u1}] $y_w $m1_w $m1_nf D
    straps [expr {$s * $u1c}] $y_w $m1c_w $m1c_nf S
    rect m3 [expr {$s * ($u1 + $m1_nf * $pitch / 2.0)}] [expr {$y_w + 0.2}] \
        [expr {$s * ($u1c - $m1c_nf * $pitch / 2.0)}] [expr {$y_w + min($m1_w, $m1c_w) / 2.0 - 0.185}]
    set rail [gate_rail [expr {$s * $u1}] $y_w $m1_w $m1_nf 1]
    gate_rail [expr {$s * $u1c}] $y_w $m1c_w $m1c_nf 1
    set rail_lo [lindex $rail 2]
    set rail_hi [lindex $rail 3]

    # wells and rings
    set ya [expr {$y_w - $hw - 0.4}]
    set yb [expr {$y_w + $hw + 0.675}]
    ring nsd [expr {$s * 4.25}] [expr {$ya - 1.6}] [expr {$s * ($uend + 1.75)}] [expr {$yb + 1.6}]
    rect nwell [expr {$s * 3.85}] [expr {$ya - 2.0}] [expr {$s * ($uend + 2.15)}] [expr {$yb + 2.0}]
    ring psd [expr {$s * 2.25}] [expr {$ya - 3.6}] [expr {$s * ($uend + 3.75)}] [expr {$yb + 3.6}]
    set ring_top [expr {$yb + 1.0}]
    area [expr {$s * 8.0}] [expr {$ring_top + 0.1}] [expr {$s * 10.0}] [expr {$ring_top + 0.5}]
    label w$own c m1
    if {$uend + 4.5 > 40.9} { error "the input well reaches the vcas drop: move Rg, Rw and the drop" }

    # well net: column-gap strap from the C_w plates, to the ntap ring and to Rw
    set yw_via [expr {$y_cap + $cap_pitch + 2.0}]
    rect m4 [expr {$s * 55.4}] [expr {$ring_top + 0.025}] [expr {$s * 56.6}] [expr {$yw_via + 0.6}]
    rect m4 [expr {$s * 55.4}] [expr {$yw_via - 0.6}] [expr {$s * 59.2}] [expr {$yw_via + 0.6}]
    stack 4 5 [expr {$s * 57.9}] [expr {$yw_via - 0.5}] [expr {$s * 59.1}] [expr {$yw_via + 0.5}]
    rect m4 [expr {$s * 35.0}] [expr {$ring_top + 0.025}] [expr {$s * 56.6}] [expr {$ring_top + 0.575}]
    stack 1 4 [expr {$s * ($uend - 0.55)}] [expr {$ring_top + 0.1}] [expr {$s * ($uend + 0.85)}] \
        [expr {$ring_top + 0.5}]

    # gate and well rhigh, bottoms to the vg and vw tracks
    set yr [expr {$y_w - 2.0}]
    foreach u {43.0 47.0} l [list $rg_l $rw_l] track {vg vw} {
        res rhigh $rh_w $l [expr {$s * $u}] $yr
        stack 2 4 {*}[term $rh_w $l [expr {$s * $u}] $yr -1]
        set yt [track_y $track]
        rect m4 [expr {$s * ($u - 0.37)}] [expr {$yr - $l / 2.0 - 0.1}] [expr {$s * ($u + 0.37)}] \
            [expr {$yt - 0.25}]
        stack 3 4 [expr {$s * ($u - 0.37)}] [expr {$yt - 0.25}] [expr {$s * ($u + 0.37)}] [expr {$yt + 0.25}]
    }
    stack 2 5 {*}[term $rh_w $rg_l [expr {$s * 43.0}] $yr 1]
    rect m5 [expr {$s * 42.63}] [expr {$yr + $rg_l / 2.0 + 0.2}] [expr {$s * 43.37}] [expr {$y_cap + 3.0}]
    stack 2 4 {*}[term $rh_w $rw_l [expr {$s * 47.0}] $yr 1]
    rect m4 [expr {$s * 46.63}] [expr {$yr + $rw_l / 2.0 + 0.2}] [expr {$s * 47.37}] [expr {$ring_top + 0.3}]

    # gate: drop from the C_g plates onto M1's rail, protection diode above the rings
    rect m5 [expr {$s * 8.0}] [expr {$rail_lo + 0.05}] [expr {$s * 12.0}] [expr {$y_cap + 3.0}]
    stack 3 5 [expr {$s * 8.5}] [expr {$rail_lo + 0.05}] [expr {$s * 11.5}] [expr {$rail_hi - 0.05}]
    set xd [expr {$s * ($u1 - 12 * $pitch)}]
    protect $xd [expr {$yb + 3.6}] 1 [expr {$y_w + $m1_w / 2.0 + 0.22}]

    # diode vdd feeder to the axis, then this side's half of the trunk down to the vdd rail
    set f [feed_y [expr {$yb + 3.6}] 1]
    rect m2 $xd [expr {$f - 0.3}] 0 [expr {$f + 0.3}]
    rect m2 0 [expr {$y_rp + 2.3}] [expr {$s * 0.35}] [expr {$f + 0.3}]

    # cascode gate rail out past the rings, then down to the vcas track
    rect m3 [expr {$s * ($uend - 0.2)}] $rail_lo [expr {$s * 42.0}] $rail_hi
    stack 3 5 [expr {$s * 40.9}] [expr {$rail_lo + 0.05}] [expr {$s * 41.7}] [expr {$rail_hi - 0.05}]
    set yt [track_y vcas]
    rect m5 [expr {$s * 40.9}] [expr {$yt - 0.25}] [expr {$s * 41.7}] $rail_hi
    stack 3 5 [expr {$s * 40.9}] [expr {$yt - 0.25}] [expr {$s * 41.7}] [expr {$yt + 0.25}]

    # CG drain: from M1c's lower strap up to the C3 top plate and down to the R_D group
    set ud [expr {$u1c - 2.0}]
    set ydrun [expr {$y_cap - 20.0}]
    rect m4 [expr {$s * ($ud - 2.0)}] [expr {[dlink_y $own] - 0.7}] [expr {$s * ($ud + 2.0)}] \
        [expr {$ydrun + 1.5}]
    rect via3 [expr {$s * ($ud - 1.5)}] [expr {$y_w - 2.25}] [expr {$s * ($ud + 1.5)}] [expr {$y_w - 0.25}]
    stack 4 6 [expr {$s * ($ud - 1.5)}] [expr {$ydrun - 1.5}] [expr {$s * ($ud + 1.5)}] [expr {$ydrun + 1.5}]
    rect m6 [expr {$s * ($ud - 1.5)}] [expr {$ydrun - 2.0}] [expr {$s * 62.5}] [expr {$ydrun + 2.0}]
    rect m6 [expr {$s * 58.5}] [expr {$ydrun - 2.0}] [expr {$s * 62.5}] [expr {$y_cap + 3.2}]
    rect m3 [expr {$s * ($ud + 2.0)}] [expr {[dlink_y $own] - 0.7}] [expr {$s * 6.0}] \
        [expr {[dlink_y $own] + 0.7}]
    rect via3 [expr {$s * ($ud - 1.5)}] [expr {[dlink_y $own] - 0.6}] [expr {$s * ($ud + 1.5)}] \
        [expr {[dlink_y $own] + 0.6}]

    # source: own input bus down to M1's lower strap
    set b [dict get $bus in$own]
    set yb1 [expr {$y_cap + [lindex $b 0]}]
    set yb2 [expr {$y_cap + [lindex $b 1]}]
    stack 6 7 [expr {$s * 19.0}] [expr {$yb1 + 0.5}] [expr {$s * 23.0}] [expr {$yb2 - 0.5}]
    set ys [expr {$y_w + 8.7}]
    rect m6 [expr {$s * 18.5}] [expr {$ys - 0.85}] [expr {$s * 23.5}] [expr {$yb2 - 0.5}]
    stack 4 6 [expr {$s * 19.0}] [expr {$ys - 0.5}] [expr {$s * 23.0}] [expr {$ys + 0.5}]
    rect m4 [expr {$s * 19.0}] [expr {$y_w - 2.3}] [expr {$s * 23.0}] [expr {$ys + 0.5}]
    rect via3 [expr {$s * 19.3}] [expr {$y_w - 2.25}] [expr {$s * 22.7}] [expr {$y_w - 0.25}]

    # input buses: own bus across to the far side, riser at the own edge
    rect m7 [expr {$s * [lindex $u_in 1]}] $yb1 [expr {-$s * 46.5}] $yb2
    rect m7 [expr {$s * [lindex $u_in 0]}] $yb1 [expr {$s * [lindex $u_in 1]}] [expr {$row5 + 10.0}]
    rect m6 [expr {$s * 109.0}] [expr {$row5 - 10.0}] [expr {$s * [lindex $u_in 1]}] [expr {$row5 + 10.0}]
    stack 6 7 [expr {$s * 113.0}] [expr {$row5 - 9.5}] [expr {$s * 118.0}] [expr {$row5 + 9.5}]
    set b [dict get $bus in$opp]
    set yo1 [expr {$y_cap + [lindex $b 0]}]
    set yo2 [expr {$y_cap + [lindex $b 1]}]
    rect m6 [expr {$s * 40.0}] $yo1 [expr {$s * 46.0}] [expr {$y_cap + 3.2}]
    stack 6 7 [expr {$s * 40.5}] [expr {$yo1 + 0.5}] [expr {$s * 45.5}] [expr {$yo2 - 0.5}]

    # edge risers: C3 and C2 bottom plates down to the nMOS gate tracks
    set y3 [expr {$y_cap + 0.5 * $cap_pitch}]
    rect m5 [expr {$s * 110.0}] [expr {$y3 - 5.0}] [expr {$s * [lindex $u_g3 1]}] [expr {$y3 + 5.0}]
    rect m5 [expr {$s * [lindex $u_g3 0]}] [expr {[gtrack_y g3$own] - 0.5}] \
        [expr {$s * [lindex $u_g3 1]}] [expr {$y3 + 5.0}]
    foreach r {4.5 5.5 6.5} {
        set y2 [expr {$y_cap + $r * $cap_pitch}]
        rect m5 [expr {$s * 110.0}] [expr {$y2 - 5.0}] [expr {$s * [lindex $u_g2 1]}] [expr {$y2 + 5.0}]
    }
    rect m5 [expr {$s * [lindex $u_g2 0]}] [expr {[gtrack_y g2$own] - 0.5}] \
        [expr {$s * [lindex $u_g2 1]}] [expr {$y_cap + 6.5 * $cap_pitch + 5.0}]

    # R3 and R2 beside the well, tops to the risers, bottoms to the vb3 and vb2 tracks
    set yr3 [expr {$y_w + 3.5}]
    res rhigh $rh_w $r3_l [expr {$s * 95.0}] $yr3
    stack 2 5 {*}[term $rh_w $r3_l [expr {$s * 95.0}] $yr3 1]
    set yt3 [expr {$yr3 + $r3_l / 2.0 + 0.24}]
    rect m5 [expr {$s * 94.5}] [expr {$yt3 - 0.5}] [expr {$s * [lindex $u_g3 1]}] [expr {$yt3 + 0.5}]
    set yr2 [expr {$y_w - 2.0}]
    res rhigh $rh_w $r2_l [expr {$s * 80.0}] $yr2
    stack 2 4 {*}[term $rh_w $r2_l [expr {$s * 80.0}] $yr2 1]
    set yt2 [expr {$yr2 + $r2_l / 2.0 + 0.24}]
    rect m4 [expr {$s * 79.5}] [expr {$yt2 - 0.4}] [expr {$s * [lindex $u_g2 1]}] [expr {$yt2 + 0.4}]
    stack 4 5 [expr {$s * [lindex $u_g2 0]}] [expr {$yt2 - 0.35}] [expr {$s * [lindex $u_g2 1]}] \
        [expr {$yt2 + 0.35}]
    foreach u {95.0 80.0} y [list $yr3 $yr2] l [list $r3_l $r2_l] track {vb3 vb2} {
        stack 2 4 {*}[term $rh_w $l [expr {$s * $u}] $y -1]
        set yt [track_y $track]
        rect m4 [expr {$s * ($u - 0.37)}] [expr {$y - $l / 2.0 - 0.1}] [expr {$s * ($u + 0.37)}] \
            [expr {$yt - 0.25}]
        stack 3 4 [expr {$s * ($u - 0.37)}] [expr {$yt - 0.25}] [expr {$s * ($u + 0.37)}] [expr {$yt + 0.25}]
    }

    # ptap ring to the vss rail of the R_D group
    set yv [expr {$ya - 3.6}]
    stack 1 4 [expr {$s * 10.0}] [expr {$yv + 0.1}] [expr {$s * 13.0}] [expr {$yv + 0.5}]
    rect m4 [expr {$s * 10.0}] [expr {$yv + 0.55}] [expr {$s * 13.0}] [expr {[vss_rail] + 1.5}]
}

proc track_y {name} {
    set k [lsearch {vcas vg vw vb2 vb3} $name]
    expr {$::y_w - 8.5 - 1.5 * $k}
}
proc dlink_y {side} { expr {$::y_rd + ($side eq "p" ? 3.3 : 5.3)} }
proc gtrack_y {name} {
    set k [lsearch {g2p g2n g3p g3n} $name]
    expr {$::y_tracks + 0.5 + 2.0 * $k}
}
proc vss_rail {} { expr {$::y_rd - 4.5} }

# bias tracks across both halves, the vss rail under the R_D group
proc bias_tracks {} {
    global edge u_vss
    foreach name {vcas vg vw vb2 vb3} {
        set y [track_y $name]
        rect m3 [expr {-$edge}] [expr {$y - 0.4}] $edge [expr {$y + 0.4}]
        pin $name m3 [expr {-$edge}] [expr {$y - 0.4}] [expr {1.0 - $edge}] [expr {$y + 0.4}]
    }
    set y [vss_rail]
    rect m4 [expr {-[lindex $u_vss 1]}] [expr {$y - 1.5}] [lindex $u_vss 1] [expr {$y + 1.5}]
}

# R_D halves in ABBA order; tops to the CG drain links, bottoms to the vss rail
proc rd_group {units} {
    global rd_w rd_l y_rd
    set w [expr {$rd_w / 2.0}]
    set step [expr {$w + 1.4}]
    foreach {k side} $units {
        set x [expr {($k - 1.5) * $step}]
        res rppd $w $rd_l $x $y_rd
        set yl [dlink_y $side]
        rect m2 [expr {$x - 0.4}] [expr {$y_rd + $rd_l / 2.0 + 0.1}] [expr {$x + 0.4}] [expr {$yl + 0.65}]
        rect via2 [expr {$x - 0.35}] [expr {$yl - 0.6}] [expr {$x + 0.35}] [expr {$yl + 0.6}]
        stack 2 3 {*}[term $w $rd_l $x $y_rd -1]
        set h [expr {$w / 2.0 - 0.13}]
        rect m3 [expr {$x - $h}] [expr {$y_rd - $rd_l / 2.0 - 0.2}] [expr {$x + $h}] [expr {$y_rd - 3.5}]
        rect via3 [expr {$x - $h}] [expr {$y_rd - 3.45}] [expr {$x + $h}] [expr {$y_rd - 3.05}]
    }
    set far [expr {1.5 * $step + 0.45}]
    set near [expr {0.5 * $step + 0.45}]
    rect m3 -6.0 [expr {[dlink_y p] - 0.7}] $far [expr {[dlink_y p] + 0.7}]
    rect m3 6.0 [expr {[dlink_y n] - 0.7}] [expr {-$near}] [expr {[dlink_y n] + 0.7}]
}

# One row of MOS segments, centred on the axis. Each segment is {w nf gate upper lower}: the
# nets of its upper and lower straps. Straps and gate rails of neighbours on one net join.
proc mos_row {kind y segments drain_up gate_side} {
    global pitch seg_gap
    set total [expr {-$seg_gap}]
    foreach seg $segments { set total [expr {$total + [lindex $seg 1] * $pitch + $seg_gap}] }
    set x [expr {-$total / 2.0}]
    set placed {}
    foreach seg $segments {
        lassign $seg w nf gate upper lower
        set xc [expr {$x + $nf * $pitch / 2.0}]
        set upper_role [expr {$drain_up ? "D" : "S"}]
        mos $kind $w $nf $xc $y $upper_role
        straps $xc $y $w $nf $upper_role
        set r [gate_rail $xc $y $w $nf $gate_side]
        lappend placed [list [expr {$x - 0.1}] [expr {$x + $nf * $pitch + 0.1}] $w $gate $upper $lower $r]
        set x [expr {$x + $nf * $pitch + $seg_gap}]
    }
    for {set k 1} {$k < [llength $placed]} {incr k} {
        lassign [lindex $placed [expr {$k - 1}]] xa0 xb0 w0 g0 u0 l0 r0
        lassign [lindex $placed $k] xa1 xb1 w1 g1 u1 l1 r1
        set top [expr {min($w0, $w1) / 2.0 - 0.185}]
        if {$u0 eq $u1} { rect m3 $xb0 [expr {$y + 0.2}] $xa1 [expr {$y + $top}] }
        if {$l0 eq $l1} { rect m3 $xb0 [expr {$y - 0.2}] $xa1 [expr {$y - $top}] }
        if {$g0 eq $g1 && $w0 == $w1} { rect m3 $xb0 [lindex $r0 2] $xa1 [lindex $r0 3] }
    }
    return $placed
}

# Via3 along one strap of a segment (side +1 upper, -1 lower)
proc strap_via {seg y side} {
    lassign $seg xa xb w
    rect via3 [expr {$xa + 0.05}] [expr {$y + $side * 0.4}] [expr {$xb - 0.05}] \
        [expr {$y + $side * ($w / 2.0 - 0.235)}]
}

# groups of neighbouring segments on one net: {net xa xb} each
proc groups {placed index} {
    set out {}
    foreach seg $placed {
        set net [lindex $seg $index]
        if {[llength $out] && [lindex $out end 0] eq $net} {
            lset out end 2 [lindex $seg 1]
        } else {
            lappend out [list $net [lindex $seg 0] [lindex $seg 1]]
        }
    }
    return $out
}

proc lower_part {} {
    global m2_w m2_nf m3_w m3_nf mp_w mp_nf rl_w rl_l rp_w rp_l y_n y_p y_rp edge u_vss u_g2 u_g3 pitch
    set h2 [expr {$m2_nf / 2}]
    set hp [expr {$mp_nf / 2}]

    # nMOS row: M3 and M2 of each side in common-centroid order, drains up, gates down
    set nrow [mos_row nmos $y_n [list \
        [list $m3_w [expr {$m3_nf / 2}] g3p outp vss] [list $m2_w $h2 g2p outp vss] \
        [list $m2_w $h2 g2n outn vss] [list $m3_w [expr {$m3_nf / 2}] g3n outn vss] \
        [list $m3_w [expr {$m3_nf - $m3_nf / 2}] g3n outn vss] [list $m2_w $h2 g2n outn vss] \
        [list $m2_w $h2 g2p outp vss] [list $m3_w [expr {$m3_nf - $m3_nf / 2}] g3p outp vss]] 1 -1]

    # Mp row: sources up to Rp, drains down to the outputs, one vcp rail on top
    set prow [mos_row pmos $y_p [list [list $mp_w $hp vcp sp outp] [list $mp_w $hp vcp sn outn] \
        [list $mp_w $hp vcp sn outn] [list $mp_w $hp vcp sp outp]] 0 1]

    # rings: ptap around the nMOS row, ntap (vdd) and ptap around the Mp well
    set nx [expr {[lindex $nrow end 1] + 1.25}]
    set ny1 [expr {$y_n - $m2_w / 2.0 - 0.675 - 1.6}]
    set ny2 [expr {$y_n + $m2_w / 2.0 + 0.4 + 1.6}]
    ring psd [expr {-$nx}] $ny1 $nx $ny2
    set px [expr {[lindex $prow end 1] + 1.25}]
    set py1 [expr {$y_p - $mp_w / 2.0 - 0.4 - 1.6}]
    set py2 [expr {$y_p + $mp_w / 2.0 + 0.675 + 1.6}]
    ring nsd [expr {-$px}] $py1 $px $py2
    rect nwell [expr {-$px - 0.4}] [expr {$py1 - 0.4}] [expr {$px + 0.4}] [expr {$py2 + 0.4}]
    ring psd [expr {-$px - 2.0}] [expr {$py1 - 2.0}] [expr {$px + 2.0}] [expr {$py2 + 2.0}]
    if {$px + 7.0 > [lindex $u_g3 0]} { error "the Mp well reaches the edge risers" }

    # vss plane under the nMOS row, with the edge risers up to the R_D rail
    set vss_top [expr {$y_n - 0.35}]
    rect m4 [expr {-[lindex $u_vss 1]}] 0 [lindex $u_vss 1] $vss_top
    foreach s {-1 1} {
        rect m4 [expr {$s * [lindex $u_vss 0]}] 0 [expr {$s * [lindex $u_vss 1]}] [vss_rail]
        stack 1 4 [expr {$s * ($nx - 0.48)}] [expr {$y_n - 4.0}] [expr {$s * ($nx - 0.12)}] [expr {$y_n - 1.0}]
        stack 1 4 [expr {$s * ($px + 1.52)}] [expr {$y_p + 1.0}] [expr {$s * ($px + 1.88)}] [expr {$y_p + 3.0}]
        rect m4 [expr {$s * ($px + 1.47)}] [expr {$y_p + 1.5}] [expr {$s * [lindex $u_vss 0]}] [expr {$y_p + 2.5}]
    }
    foreach seg $nrow { strap_via $seg $y_n -1 }
    pin vss m4 [expr {-[lindex $u_vss 1]}] 0 [expr {2.0 - [lindex $u_vss 1]}] 2.0

    # nMOS gates: a drop from each rail to its gate track, through a hole in the vss plane
    set reach [dict create]
    foreach seg $nrow {
        lassign $seg xa xb w gate
        set xc [expr {($xa + $xb) / 2.0}]
        set yt [gtrack_y $gate]
        set rail [lindex $seg 6]
        unpaint m4 [expr {$xc - 1.1}] [expr {$yt - 1.1}] [expr {$xc + 1.1}] [expr {$yt + 1.1}]
        rect m3 [expr {$xc - 0.5}] [expr {$yt - 0.45}] [expr {$xc + 0.5}] [lindex $rail 3]
        stack 3 5 [expr {$xc - 0.4}] [expr {$yt - 0.4}] [expr {$xc + 0.4}] [expr {$yt + 0.4}]
        dict lappend reach $gate $xc
    }
    foreach gate {g2p g3p g2n g3n} {
        set s [expr {[string index $gate end] eq "p" ? -1 : 1}]
        set u [lindex [expr {[string index $gate 1] eq "2" ? $u_g2 : $u_g3}] 1]
        set xs [dict get $reach $gate]
        set far [expr {$s < 0 ? [tcl::mathfunc::max {*}$xs] : [tcl::mathfunc::min {*}$xs]}]
        set yt [gtrack_y $gate]
        rect m5 [expr {$s * $u}] [expr {$yt - 0.5}] [expr {$far - $s * 0.5}] [expr {$yt + 0.5}]
    }

    # protection diodes under the ptap ring, each below a segment of its gate in its own half
    foreach gate {g2p g3p g2n g3n} {
        set s [expr {[string index $gate end] eq "p" ? -1 : 1}]
        foreach seg $nrow {
            lassign $seg xa xb w net
            set xc [expr {($xa + $xb) / 2.0}]
            if {$net eq $gate && $s * $xc > 0} {
                set nf [expr {round(($xb - $xa - 0.2) / $pitch)}]
                protect [stripe $xc $nf [expr {$nf / 2}]] $ny1 -1 [expr {$y_n - $w / 2.0 - 0.22}]
                break
            }
        }
    }

    # diode vdd feeder under the diodes, up both sides to the Mp ntap ring
    set f [feed_y $ny1 -1]
    set xr [expr {$nx + 4.0}]
    rect m2 [expr {-$xr - 0.3}] [expr {$f - 0.3}] [expr {$xr + 0.3}] [expr {$f + 0.3}]
    foreach s {-1 1} {
        rect m2 [expr {$s * ($xr - 0.3)}] $f [expr {$s * ($xr + 0.3)}] [expr {$py1 + 0.3}]
        stack 1 2 [expr {$s * ($xr - 0.25)}] [expr {$py1 + 0.05}] [expr {$s * ($xr + 0.25)}] \
            [expr {$py1 + 0.55}]
    }

    # output plates: Metal4 from the nMOS drains up to the Mp drains, one per group
    set yrl [expr {$y_n + 9.0}]
    set ymid1 [expr {$yrl + 3.0}]
    set ymid2 [expr {$yrl + 4.5}]
    foreach g [groups $nrow 4] gp [groups $prow 5] {
        lassign $g net na nb
        lassign $gp pnet pa pb
        rect m4 $na [expr {$y_n + 0.35}] $nb $ymid1
        rect m4 [expr {max($na, $pa)}] $ymid1 [expr {min($nb, $pb)}] $ymid2
        rect m4 $pa $ymid2 $pb [expr {$y_p - 0.35}]
    }
    foreach seg $nrow { strap_via $seg $y_n 1 }
    foreach seg $prow { strap_via $seg $y_p -1 }
    lassign [lindex [groups $nrow 4] 0] net na nb
    pin outp m4 [expr {$na + 1.0}] [expr {$y_n + 1.0}] [expr {$na + 3.0}] [expr {$y_n + 3.0}]
    pin outn m4 -1.0 [expr {$y_n + 1.0}] 1.0 [expr {$y_n + 3.0}]

    # R_L halves in ABBA order under the outn plate; outp reaches its halves over a Metal5 link
    set w [expr {$rl_w / 2.0}]
    set step [expr {$w + 1.4}]
    set ytop [expr {$yrl + $rl_l / 2.0 + 0.24}]
    rect m5 [expr {$na + 5.0}] [expr {$ytop - 0.5}] [expr {-$na - 5.0}] [expr {$ytop + 0.5}]
    foreach s {-1 1} {
        stack 4 5 [expr {$s * (-$na - 9.0)}] [expr {$ytop - 0.3}] [expr {$s * (-$na - 6.0)}] [expr {$ytop + 0.3}]
    }
    foreach k {0 1 2 3} net {lp ln ln lp} {
        set x [expr {($k - 1.5) * $step}]
        res rppd $w $rl_l $x $yrl
        if {$net eq "lp"} {
            unpaint m4 [expr {$x - $w / 2.0 - 0.65}] [expr {$ytop - 0.85}] [expr {$x + $w / 2.0 + 0.65}] \
                [expr {$ytop + 0.85}]
            stack 2 5 {*}[term $w $rl_l $x $yrl 1]
            set yb [expr {$yrl - 3.4}]
        } else {
            stack 2 4 {*}[term $w $rl_l $x $yrl 1]
            set yb [expr {$yrl - 2.4}]
        }
        rect m2 [expr {$x - 0.4}] [expr {$yrl - $rl_l / 2.0 - 0.1}] [expr {$x + 0.4}] [expr {$yb - 0.25}]
        rect via2 [expr {$x - 0.35}] [expr {$yb - 0.2}] [expr {$x + 0.35}] [expr {$yb + 0.2}]
    }
    rect m3 [expr {-$edge}] [expr {$yrl - 3.65}] [expr {1.5 * $step + 0.45}] [expr {$yrl - 3.15}]
    rect m3 [expr {-0.5 * $step - 0.45}] [expr {$yrl - 2.65}] $edge [expr {$yrl - 2.15}]
    pin lp m3 [expr {-$edge}] [expr {$yrl - 3.65}] [expr {1.0 - $edge}] [expr {$yrl - 3.15}]
    pin ln m3 [expr {$edge - 1.0}] [expr {$yrl - 2.65}] $edge [expr {$yrl - 2.15}]

    # source plates up to the Rp halves, sp joined over the sn plate on Metal5
    set wr [expr {$rp_w / 2.0}]
    set ybot [expr {$y_rp - $rp_l / 2.0 - 0.1}]
    foreach seg $prow {
        lassign $seg xa xb w gate upper
        set xc [expr {($xa + $xb) / 2.0}]
        rect m4 $xa [expr {$y_p + 0.35}] $xb $ybot
        strap_via $seg $y_p 1
        res rppd $wr $rp_l $xc $y_rp
        stack 2 4 {*}[term $wr $rp_l $xc $y_rp -1]
        stack 2 3 {*}[term $wr $rp_l $xc $y_rp 1]
        set h [expr {$wr / 2.0 - 0.13}]
        rect m3 [expr {$xc - $h}] [expr {$y_rp + $rp_l / 2.0 + 0.1}] [expr {$xc + $h}] [expr {$y_rp + 3.4}]
        stack 3 6 [expr {$xc - $h + 0.3}] [expr {$y_rp + 2.3}] [expr {$xc + $h - 0.3}] [expr {$y_rp + 3.3}]
    }
    set ysp [expr {$y_p + 8.5}]
    set xa [lindex $prow 0 0]
    rect m5 [expr {$xa + 10.0}] [expr {$ysp - 0.5}] [expr {-$xa - 10.0}] [expr {$ysp + 0.5}]
    foreach s {-1 1} {
        stack 4 5 [expr {$s * (-$xa - 16.0)}] [expr {$ysp - 0.4}] [expr {$s * (-$xa - 11.0)}] [expr {$ysp + 0.4}]
    }

    # vdd: TopMetal1 rail over the Rp tops, fed to the Mp ntap ring at both ends and to the trunk
    # of the gp and gn diodes on the axis
    rect m6 [expr {-$edge}] [expr {$y_rp + 1.6}] $edge [expr {$y_rp + 4.6}]
    stack 2 6 -0.4 [expr {$y_rp + 2.3}] 0.4 [expr {$y_rp + 3.9}]
    pin vdd m6 [expr {-$edge}] [expr {$y_rp + 1.6}] [expr {2.0 - $edge}] [expr {$y_rp + 4.6}]
    foreach s {-1 1} {
        stack 1 4 [expr {$s * ($px - 0.48)}] [expr {$y_p - 4.0}] [expr {$s * ($px - 0.12)}] [expr {$y_p - 2.0}]
        rect m4 [expr {$s * ($px - 0.53)}] [expr {$y_p - 3.55}] [expr {$s * ($px + 4.0)}] [expr {$y_p - 2.45}]
        stack 4 6 [expr {$s * ($px + 2.5)}] [expr {$y_p - 3.5}] [expr {$s * ($px + 3.5)}] [expr {$y_p - 2.5}]
        rect m6 [expr {$s * ($px + 1.5)}] [expr {$y_p - 3.85}] [expr {$s * ($px + 4.5)}] [expr {$y_rp + 2.0}]
    }

    # vcp rail out to its pin
    set r [lindex $prow 0 6]
    rect m3 [expr {-$edge}] [lindex $r 2] [lindex $r 0] [lindex $r 3]
    pin vcp m3 [expr {-$edge}] [lindex $r 2] [expr {1.0 - $edge}] [lindex $r 3]
}

# top cell
set top kutal_core
set gds build/layout/kutal_core_magic.gds
if {[info exists env(KUTAL_GDS)]} { set gds $env(KUTAL_GDS) }
load $top
foreach {s own opp} {-1 p n 1 n p} {
    cap_half $s $own $opp
    cg_half $s $own $opp
}
bias_tracks
rd_group {0 p 1 n 2 n 3 p}
lower_part
set yin [expr {$y_cap + 3.0 * $cap_pitch}]
pin inp m7 [expr {-[lindex $u_in 1]}] $yin [expr {-[lindex $u_in 0]}] [expr {$yin + 6.0}]
pin inn m7 [lindex $u_in 0] $yin [lindex $u_in 1] [expr {$yin + 6.0}]

# The core's MIM must stay within 0.1 mm^2.
set units 0
foreach {kind count} $cap_units { incr units $count }
set mim [expr {2 * $units * $cap_side * $cap_side}]
if {$mim > 100000} { error "MIM area $mim um^2 exceeds 0.1 mm^2" }
foreach {kind count} $cap_units {
    set drawn 0
    foreach column $cap_map { incr drawn [llength [lsearch -all $column $kind]] }
    if {$drawn != $count} { error "cap map holds $drawn units of $kind, not $count" }
}
puts "kutal_core: MIM area $mim um^2"

select top cell
gds write $gds
quit -noprompt
