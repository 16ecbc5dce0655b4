# magic -dnull -noconsole -rcfile <kit magicrc> layout/kutal_core.tcl, with KUTAL_GDS naming the
# GDS to write (layout/layout.mk does this)

# device sizes, from spice/kutal_cg.sp and spice/kutal_sum.sp
set m1_w 5.0     ;# M1 200u in 40 fingers
set m1_nf 40
set m1c_w 5.0    ;# M1c in 5 um fingers, so M1 and M1c share the xp strap
set m1c_nf 60
set m2_w 5.0     ;# M2 480u in 96 fingers: one 48-finger segment in each of its side's two columns
set m2_nf 96
set m3_w 2.5     ;# M3 in 2.5 um fingers: one segment in each of its side's two columns
set m3_nf 40
set mp_w 10.0    ;# Mp 1920u in 192 fingers: one 96-finger segment in each of its side's two columns
set mp_nf 192
set rh_w 1.0     ;# rhigh width of Rg, Rw, R2 and R3
set rg_l 8.0
set rw_l 8.4
set r2_l 4.55
set r3_l 14.0
set rd_w 8.0     ;# R_D rppd: two parallel halves a side for the ABBA group
set rd_l 6.12
set rl_w 24.0    ;# R_L rppd: one half in each of its side's two columns
set rl_l 8.4
set rp_w 30.0    ;# Rp rppd: one half under each Mp segment
set rp_l 3.0
set cap_side 52.0                 ;# C_g, C_w and C2 unit, 2704 um^2 against the 5625 of MIM.g
set c3_w 9.0                      ;# C3: one tall unit a column beside the C2 stack
set c3_l 149.6
set dio_w 0.78    ;# dpantenna on each gate net: the kit's antenna cell, 0.61 um^2 against 0.16 (Ant.g)
set dio_gap 0.3   ;# diode well to a ptap ring, 0.24 (NW.f) and 1.8 to an input well (NW.b1)

# floorplan
# Four columns in ABBA order: the outer two carry the p side's M2, M3, C2, C3, Mp, Rp and R_L,
# the inner two the n side's. Each column stands on one line from the caps down to the supply:
# C2 (sub-column A) over M2 and C3 (sub-column B, towards the axis) over M3, the output plate,
# Mp and Rp. Above the column block lie the bus channel, the input wells and the C_g and C_w
# caps, mirrored: the p side's M1 on the left.
set pitch 0.51      ;# finger pitch of the kit's MOS generator at l = 0.13 um
set cap_pitch 56.0
set edge 163.0      ;# core half width
set u_b {10.1 85.7} ;# B sub-column centres, inner and outer column, from the axis
set u_a {48.0 123.4} ;# A sub-column centres
set a_half 26.6     ;# half width of a C2 unit's Metal5
set b_half 5.1      ;# half width of a C3 unit's Metal5

set y_vdd 8.0       ;# top of the vdd rail
set y_rp 10.0
set y_p 23.0
set y_rl 41.0
set y_n 53.5
set y_band [expr {$y_n + 4.3}]   ;# vss band (Metal4), 12 um, with the links (Metal3) under it
set y_c [expr {$y_band + 13.0}]  ;# column caps, bottom of Metal5
set y_ch [expr {$y_c + 3 * $cap_pitch - 2.8 + 3.0}]   ;# bus channel, bottom
set y_dn [expr {$y_ch + 2.0}]    ;# dn bus (Metal3)
set y_dp [expr {$y_ch + 5.5}]    ;# dp bus (Metal4)
set y_rd [expr {$y_ch + 14.0}]   ;# R_D group
set y_inn [expr {$y_ch + 9.0}]   ;# inn bus (TopMetal1), 10 um
set y_inp [expr {$y_ch + 21.0}]  ;# inp bus (TopMetal2), 10 um
set y_w [expr {$y_ch + 39.0}]    ;# input wells
set y_t [expr {$y_w + 27.0}]     ;# C_g and C_w caps, bottom of Metal5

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
        if {$k == 5 && $hi >= 6} { set g [expr {$lo <= 4 ? 0.1 : 0.0}] }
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
proc mos {kind w nf x y upper {lower_share 50}} {
    set upper_share [expr {100 - $lower_share}]
    set vias [expr {$upper eq "D" ? [list viadrn -$upper_share viasrc +$lower_share] \
        : [list viadrn +$lower_share viasrc -$upper_share]}]
    set params [list w $w l 0.13 nf $nf guard 0 conn_gates 1 topc 1 botc 1 doports 0 {*}$vias]
    set name [string map {. p} ${kind}_w${w}_nf${nf}_[string tolower $upper]up$lower_share]
    place [device $name sg13_lv_$kind $params] $x $y
}

proc stripe {x nf k} { expr {$x + ($k - $nf / 2.0) * $::pitch} }

# M3 straps over a segment: upper and lower parts of the fingers, split at y + split, each tied
# by Via2 to its own stripes (even stripes are drains).
proc straps {x y w nf upper {split 0.0}} {
    set top [expr {$w / 2.0 - 0.185}]
    set xa [expr {[stripe $x $nf 0] - 0.1}]
    set xb [expr {[stripe $x $nf $nf] + 0.1}]
    rect m3 $xa [expr {$y + $split + 0.2}] $xb [expr {$y + $top}]
    rect m3 $xa [expr {$y + $split - 0.2}] $xb [expr {$y - $top}]
    for {set k 0} {$k <= $nf} {incr k} {
        set xs [stripe $x $nf $k]
        set drain [expr {$k % 2 == 0}]
        if {($upper eq "D") == $drain} {
            rect via2 [expr {$xs - 0.1}] [expr {$y + $split + 0.25}] [expr {$xs + 0.1}] [expr {$y + $top - 0.05}]
        } else {
            rect via2 [expr {$xs - 0.1}] [expr {$y + $split - 0.25}] [expr {$xs + 0.1}] [expr {$y - $top + 0.05}]
        }
    }
}

# Via3 along one strap of a segment (side +1 upper, -1 lower)
proc strap_via {xa xb y w side} {
    rect via3 [expr {$xa + 0.05}] [expr {$y + $side * 0.4}] [expr {$xb - 0.05}] \
        [expr {$y + $side * ($w / 2.0 - 0.235)}]
}

proc seg_ends {x nf} { list [expr {[stripe $x $nf 0] - 0.1}] [expr {[stripe $x $nf $nf] + 0.1}] }

# Gate rail over the top gate bar: Metal3, 1.4 um tall, so two rows of Via3 fit on it
set rail_h 1.4
proc rail {x y w nf} {
    lassign [seg_ends $x $nf] xa xb
    set lo [expr {$y + $w / 2.0 + 0.075}]
    set hi [expr {$lo + $::rail_h}]
    rect m3 $xa $lo $xb $hi
    rect via2 [expr {[stripe $x $nf 0] + 0.06}] [expr {$y + $w / 2.0 + 0.12}] \
        [expr {[stripe $x $nf $nf] - 0.06}] [expr {$y + $w / 2.0 + 0.32}]
    list $xa $xb $lo $hi
}

# Gate feed of a segment: Metal4 pads on the rail, each with Via3 and Via4 up to the plate above.
# With a band, Metal4 fingers between the pads carry the upper strap (the sources) up to the vss
# band across the rail.
proc feed {x y w nf band {split 0.0}} {
    lassign [rail $x $y $w $nf] xa xb lo hi
    set period 3.2
    set count [expr {max(1, int(($xb - $xa + 0.3) / $period))}]
    set x0 [expr {($xa + $xb) / 2.0 - $count * $period / 2.0}]
    for {set k 0} {$k < $count} {incr k} {
        set pa [expr {$x0 + $k * $period + 1.0}]
        stack 3 5 $pa [expr {$lo + 0.1}] [expr {$pa + 1.2}] [expr {$hi - 0.1}]
        if {$band eq ""} continue
        foreach fx [list [expr {$x0 + $k * $period - 0.65}] [expr {$x0 + ($k + 1) * $period - 0.65}]] {
            if {$fx < $xa + 0.05 || $fx + 1.3 > $xb - 0.05} continue
            rect m4 $fx [expr {$y + $split + 0.35}] [expr {$fx + 1.3}] $band
            rect via3 [expr {$fx + 0.1}] [expr {$y + $split + 0.4}] [expr {$fx + 1.2}] \
                [expr {$y + $w / 2.0 - 0.235}]
        }
    }
    list $xa $xb $lo $hi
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

# A resistor terminal carried out on Metal1 and Metal2 to a pad of the given depth beyond it, so
# the pad holds enough cuts: one row of cuts on the 0.2 um terminal would add ohms to a budgeted
# path. The pad stands 0.3 um off the terminal, whose own cuts it must not overlap.
proc term_pad {w l x y end depth} {
    lassign [term $w $l $x $y $end] x1 y1 x2 y2
    set near [expr {$y + $end * ($l / 2.0 + 0.64)}]
    set far [expr {$y + $end * ($l / 2.0 + 0.34 + $depth)}]
    rect m1 [expr {$x - $w / 2.0 + 0.02}] $y1 [expr {$x + $w / 2.0 - 0.02}] $far
    rect m2 [expr {$x - $w / 2.0 + 0.07}] $y1 [expr {$x + $w / 2.0 - 0.07}] $near
    list [expr {$x - $w / 2.0 + 0.12}] $near [expr {$x + $w / 2.0 - 0.12}] $far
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
    if {$bar ne ""} {
        set h [expr {($::pitch + 0.2) / 2.0}]
        rect m2 [expr {$x - $h}] $y [expr {$x + $h}] $bar
    }

    # frame to the vdd feeder
    set f [feed_y $edge $side]
    rect m1 [expr {$x - 0.3}] [expr {$y + $side * $i}] [expr {$x + 0.3}] $f
    stack 1 2 [expr {$x - 0.25}] [expr {$f - 0.25}] [expr {$x + 0.25}] [expr {$f + 0.25}]
    return $y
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

# one cap_cmim unit of w x l um, drawn past gencell's 30 um clamp; x y is its centre
proc cap {w l x y} {
    set name cmim_[string map {. p} ${w}x${l}]
    if {[lsearch [cellname list allcells] $name] < 0} {
        load $name
        box values 0 0 0 0
        sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $w l $l doports 0]]
        load $::top
    }
    place $name $x $y
}

# A stack of caps along y from y0 (bottom of Metal5), plates joined across the gaps: bottom plates
# on Metal5, top plates on TopMetal1. Returns the top of the stack's Metal5.
proc cap_column {x y0 w l count} {
    set step [expr {$l + 4.0}]
    for {set k 0} {$k < $count} {incr k} {
        set yc [expr {$y0 + 0.6 + $l / 2.0 + $k * $step}]
        cap $w $l $x $yc
        if {$k > 0} {
            set gap0 [expr {$yc - $step + $l / 2.0}]
            rect m5 [expr {$x - $w / 2.0 + 2}] $gap0 [expr {$x + $w / 2.0 - 2}] [expr {$gap0 + 4.0}]
            rect m6 [expr {$x - $w / 2.0 + 2}] [expr {$gap0 - 0.3}] [expr {$x + $w / 2.0 - 2}] \
                [expr {$gap0 + 4.3}]
        }
    }
    expr {$y0 + $count * $l + ($count - 1) * 4.0 + 1.2}
}

# One column of the block: which is 0 for the inner (n side) and 1 for the outer (p side); s is
# -1 on the left of the axis and +1 on the right.
proc column {s which} {
    global m2_w m2_nf m3_w m3_nf mp_w mp_nf rl_w rl_l rp_w rp_l cap_side c3_w c3_l
    global u_a u_b a_half b_half y_n y_p y_rl y_rp y_band y_c y_vdd edge
    set own [expr {$which ? "p" : "n"}]
    set xa [expr {$s * [lindex $u_a $which]}]
    set xb [expr {$s * [lindex $u_b $which]}]
    set n2 [expr {$m2_nf / 2}]
    set n3 [expr {$m3_nf / 2}]
    set np [expr {$mp_nf / 2}]
    set y3 [expr {$y_n + ($m2_w - $m3_w) / 2.0}]
    set band [expr {$y_band + 12.0}]

    # M2 under C2, M3 under C3: sources up to the vss band, drains down to the output plate
    mos nmos $m2_w $n2 $xa $y_n S
    straps $xa $y_n $m2_w $n2 S
    lassign [feed $xa $y_n $m2_w $n2 $band] a2 b2 lo2 hi2
    set split3 [expr {-0.1 * $m3_w}]
    mos nmos $m3_w $n3 $xb $y3 S 40
    straps $xb $y3 $m3_w $n3 S $split3
    lassign [feed $xb $y3 $m3_w $n3 $band $split3] a3 b3 lo3 hi3

    # C2 and C3, their bottom plates straight down over the gate feeds, no wider than the segment
    # beneath: the descent crosses the vss band, and every um^2 of it loads the gate
    set top2 [cap_column $xa $y_c $cap_side $cap_side 3]
    set top3 [cap_column $xb $y_c $c3_w $c3_l 1]
    rect m5 [expr {$a2 - 0.3}] [expr {$lo2 + 0.05}] [expr {$b2 + 0.3}] [expr {$y_c + 0.1}]
    rect m5 [expr {max($a3, $xb - $::b_half)}] [expr {$lo3 + 0.05}] [expr {min($b3, $xb + $::b_half)}] \
        [expr {$y_c + 0.1}]

    # output plate: both drains down to Mp's drains, R_L's top terminal on it
    set x1 [expr {min($a2, $a3, $xa - 24.6)}]
    set x2 [expr {max($b2, $b3, $xa + 24.6)}]
    rect m4 $x1 [expr {$y_p + 0.35}] $x2 [expr {$y_n - 0.35}]
    rect m4 $a3 [expr {$y_n - 0.35}] $b3 [expr {$y3 + $split3 - 0.35}]
    strap_via $a2 $b2 $y_n $m2_w -1
    rect via3 [expr {$a3 + 0.05}] [expr {$y3 + $split3 - 0.4}] [expr {$b3 - 0.05}] \
        [expr {$y3 - $m3_w / 2.0 + 0.235}]

    # Mp under M2: drains up to the output plate, sources down to Rp, gate rail below them, away
    # from the output plate
    mos pmos $mp_w $np $xa $y_p D
    straps $xa $y_p $mp_w $np D
    lassign [seg_ends $xa $np] ap bp
    rect m3 $ap [expr {$y_p - $mp_w / 2.0 - 0.675}] $bp [expr {$y_p - $mp_w / 2.0 - 0.075}]
    rect via2 [expr {$ap + 0.16}] [expr {$y_p - $mp_w / 2.0 - 0.32}] [expr {$bp - 0.16}] \
        [expr {$y_p - $mp_w / 2.0 - 0.12}]
    strap_via $ap $bp $y_p $mp_w 1

    # R_L half: top terminal to the output plate, bottom terminal to lp or ln
    set rw [expr {$rl_w / 2.0}]
    res rppd $rw $rl_l $xa $y_rl
    set pa [term_pad $rw $rl_l $xa $y_rl 1 1.4]
    stack 1 4 {*}$pa
    set pb [term_pad $rw $rl_l $xa $y_rl -1 2.4]
    lassign $pb px1 py1 px2 py2
    unpaint m4 [expr {$px1 - 0.7}] [expr {min($py1, $py2) - 0.7}] [expr {$px2 + 0.7}] \
        [expr {max($py1, $py2) + 0.7}]
    if {$own eq "p"} { stack 1 7 {*}$pb } else { stack 1 6 {*}$pb }

    # Rp half under Mp: top terminal to the source plate, bottom terminal to the vdd rail
    set wr [expr {$rp_w / 2.0}]
    res rppd $wr $rp_l $xa $y_rp
    set pt [term_pad $wr $rp_l $xa $y_rp 1 1.0]
    stack 1 4 {*}$pt
    rect m4 $ap [lindex $pt 1] $bp [expr {$y_p - 0.35}]
    strap_via $ap $bp $y_p $mp_w -1
    set pv [term_pad $wr $rp_l $xa $y_rp -1 1.0]
    stack 1 6 {*}$pv
    rect m6 [lindex $pv 0] [expr {$y_vdd - 0.5}] [lindex $pv 2] [lindex $pv 1]

    return [list $xa $xb $a2 $b2 $a3 $b3 $ap $bp $pb $top2 $top3]
}

proc track_y {name} {
    set k [lsearch {vcas vg vw} $name]
    expr {$::y_w + 11.0 + 1.4 * $k}
}
proc link_y {name} {
    set k [lsearch {g3p g3n g2p g2n vb3 vb2} $name]
    expr {$::y_band + 0.4 + 1.0 * $k}
}

# Bias rhigh of an input-stage net: bottom terminal to a bias track, top terminal up to Metal5
proc bias_rhigh {w l x y track} {
    res rhigh $w $l $x $y
    set p [term_pad $w $l $x $y -1 0.8]
    rect m1 {*}[lreplace $p 1 1 [expr {[track_y $track] + 0.4}]]
    stack 1 3 [lindex $p 0] [track_y $track] [lindex $p 2] [expr {[track_y $track] + 0.8}]
    rect m2 [expr {[lindex $p 0] - 0.05}] [track_y $track] [expr {[lindex $p 2] + 0.05}] [lindex $p 1]
    stack 1 5 {*}[term_pad $w $l $x $y 1 0.8]
}

# Input stage of one side: M1c (inner) and M1 (outer) in their own n-well with an ntap ring (the
# well net) and a ptap ring, under the outer column's C_g and beside the inner column's C_w, the
# gate and well rhigh, M1's source stack down to the input bus and the CG drain down to its bus.
proc cg_half {s own opp} {
    global m1_w m1_nf m1c_w m1c_nf pitch y_w y_t y_ch y_inp y_inn y_dp y_dn cap_side rh_w rg_l rw_l
    global u_a a_half edge
    set u0 [expr {[lindex $u_a 1] - $a_half + 3.75}]
    set u1c [expr {$u0 + $m1c_nf * $pitch / 2.0}]
    set u1 [expr {$u0 + $m1c_nf * $pitch + 1.02 + $m1_nf * $pitch / 2.0}]
    set uend [expr {$u0 + ($m1_nf + $m1c_nf) * $pitch + 1.02}]
    set hw [expr {max($m1_w, $m1c_w) / 2.0}]
    set split [expr {$m1_w / 4.0}]
    if {$uend + 3.75 > $edge - 6.0} { error "the input well reaches the edge rhigh" }

    # devices: M1c inner with its source (xp) strap up, M1 outer with its drain (xp) strap up; M1's
    # source takes three quarters of each stripe, since its wiring is budgeted
    mos pmos $m1c_w $m1c_nf [expr {$s * $u1c}] $y_w S
    mos pmos $m1_w $m1_nf [expr {$s * $u1}] $y_w D 75
    straps [expr {$s * $u1c}] $y_w $m1c_w $m1c_nf S
    straps [expr {$s * $u1}] $y_w $m1_w $m1_nf D $split
    rect m3 [expr {$s * ($u1c + $m1c_nf * $pitch / 2.0)}] [expr {$y_w + $split + 0.2}] \
        [expr {$s * ($u1 - $m1_nf * $pitch / 2.0)}] [expr {$y_w + min($m1_w, $m1c_w) / 2.0 - 0.185}]
    lassign [feed [expr {$s * $u1}] $y_w $m1_w $m1_nf ""] g1 g2 glo ghi
    lassign [rail [expr {$s * $u1c}] $y_w $m1c_w $m1c_nf] c1 c2 clo chi

    # wells and rings
    set ya [expr {$y_w - $hw - 0.4}]
    set yb [expr {$y_w + $hw + 0.675}]
    ring nsd [expr {$s * ($u0 - 1.75)}] [expr {$ya - 1.6}] [expr {$s * ($uend + 1.75)}] [expr {$yb + 1.6}]
    rect nwell [expr {$s * ($u0 - 2.15)}] [expr {$ya - 2.0}] [expr {$s * ($uend + 2.15)}] [expr {$yb + 2.0}]
    ring psd [expr {$s * ($u0 - 3.75)}] [expr {$ya - 3.6}] [expr {$s * ($uend + 3.75)}] [expr {$yb + 3.6}]
    set ring_top [expr {$yb + 1.0}]
    area [expr {$s * ($u0 + 2.0)}] [expr {$ya - 1.5}] [expr {$s * ($u0 + 4.0)}] [expr {$ya - 1.1}]
    label w$own c m1

    # gate: C_g's plate (outer column) straight down onto M1's feed
    set ma [expr {$s * ($u1 - $m1_nf * $pitch / 2.0 - 0.1)}]
    set mb [expr {$s * ($u1 + $m1_nf * $pitch / 2.0 + 0.1)}]
    rect m5 $ma [expr {$glo + 0.05}] $mb [expr {$y_t + 0.1}]

    # well: C_w's plate (inner column) across to the ntap ring's top side over M1c
    set ys [expr {$y_w + 19.5}]
    set ca [expr {$s * ($u0 - 0.1)}]
    set cb [expr {$s * ($u1c + $m1c_nf * $pitch / 2.0 + 0.1)}]
    rect m5 [expr {$s * ([lindex $u_a 0] + 6.0)}] $ys $cb [expr {$y_t - 0.8}]
    rect m5 [expr {$s * ([lindex $u_a 0] + 6.0)}] $ys [expr {$s * ([lindex $u_a 0] + $a_half)}] \
        [expr {$y_t + 0.1}]
    rect m5 $ca $ring_top $cb $ys
    stack 1 5 $ca [expr {$ring_top + 0.1}] $cb [expr {$ring_top + 0.5}]

    # protection diode above the rings, under the gate plate; its vdd feeder out to the edge
    set xd [stripe [expr {$s * $u1}] $m1_nf [expr {$m1_nf / 2}]]
    protect $xd [expr {$yb + 3.6}] 1 [expr {$y_w + $m1_w / 2.0 + 0.22}]
    set f [feed_y [expr {$yb + 3.6}] 1]
    rect m2 $xd [expr {$f - 0.3}] [expr {$s * ($edge - 2.0)}] [expr {$f + 0.3}]

    # gate rhigh beyond the well at the edge, well rhigh inside it beside C_w's plate
    set yr [expr {$y_w + 19.0}]
    set yrw [expr {$y_w + 19.5}]
    set ug [expr {$uend + 6.5}]
    bias_rhigh $rh_w $rg_l [expr {$s * $ug}] $yr vg
    rect m5 $mb [expr {$yr + $rg_l / 2.0 + 0.5}] [expr {$s * ($ug + 0.5)}] [expr {$y_t + 0.1}]
    set uw [expr {$u0 - 6.0}]
    bias_rhigh $rh_w $rw_l [expr {$s * $uw}] $yrw vw

    # cascode gate rail in past the rings and up to the vcas track
    set ut [expr {$u0 - 5.0}]
    rect m3 [expr {$s * ($u0 + 0.2)}] $clo [expr {$s * $ut}] $chi
    rect m3 [expr {$s * $ut}] $clo [expr {$s * ($ut + 0.8)}] [expr {[track_y vcas] + 0.8}]

    # source: M1's lower strap down across the rings on Metal4 to a stack on the input bus
    set sa [expr {$s * ($u1 - $m1_nf * $pitch / 2.0 - 0.1)}]
    set sb $mb
    rect via3 [expr {min($sa, $sb) + 0.05}] [expr {$y_w - $m1_w / 2.0 + 0.235}] \
        [expr {max($sa, $sb) - 0.05}] [expr {$y_w + $split - 0.4}]
    rect m4 $sa [expr {$y_w - 7.0}] $sb [expr {$y_w + $split - 0.35}]
    if {$own eq "p"} {
        stack 4 7 $sa [expr {$y_inp + 1.5}] $sb [expr {$y_w - 7.0}]
    } else {
        stack 4 6 $sa [expr {$y_inp + 1.5}] $sb [expr {$y_w - 7.0}]
        rect m6 $sa [expr {$y_inn + 9.0}] $sb [expr {$y_inp + 1.5}]
    }

    # CG drain: M1c's lower strap down to its own bus
    set da $ca
    set db $cb
    strap_via [expr {min($da, $db)}] [expr {max($da, $db)}] $y_w $m1c_w -1
    rect m4 $da [expr {$y_w - 0.35}] $db [expr {$y_w - $m1c_w / 2.0 + 0.185}]
    set na [expr {$s * ($u0 + 1.0)}]
    set nb [expr {$s * ($u0 + 5.0)}]
    if {$own eq "p"} {
        rect m4 $na [expr {$y_dp}] $nb [expr {$y_w - 0.35}]
    } else {
        rect m4 $na [expr {$y_dp + 3.1}] $nb [expr {$y_w - 0.35}]
        stack 3 4 $na [expr {$y_dp + 3.2}] $nb [expr {$y_dp + 4.2}]
        rect m3 $na [expr {$y_dn}] $nb [expr {$y_dp + 4.2}]
    }

    # vss: the axis trunk out to the ptap ring
    rect m2 0 [expr {$y_w - 6.45}] [expr {$s * ($u0 - 3.2)}] [expr {$y_w - 5.95}]
    rect via1 [expr {$s * ($u0 - 3.65)}] [expr {$y_w - 6.4}] [expr {$s * ($u0 - 3.25)}] [expr {$y_w - 6.0}]
    return [list $u0 $uend $ya $yb]
}

# C_g over M1 (inner column) and C_w beside it (outer column) on one side; their top plates, all on
# the opposite input, joined across the column gap
proc top_half {s} {
    global u_a y_t cap_side cap_pitch
    foreach u $u_a {
        cap_column [expr {$s * $u}] $y_t $cap_side $cap_side 3
    }
    set half [expr {$cap_side / 2.0 - 0.2}]
    for {set r 0} {$r < 3} {incr r} {
        set yc [expr {$y_t + 0.6 + $cap_side / 2.0 + $r * $cap_pitch}]
        rect m6 [expr {$s * ([lindex $u_a 0] + $half - 0.3)}] [expr {$yc - $half + 2.0}] \
            [expr {$s * ([lindex $u_a 1] - $half + 0.3)}] [expr {$yc + $half - 2.0}]
    }
}

# The bus channel between the column block and the input wells
proc channel {} {
    global y_c y_ch y_dn y_dp y_rd y_inn y_inp y_w y_t u_a u_b a_half edge c3_w c3_l cap_side cap_pitch
    global rd_w rd_l
    set y3 [expr {$y_c + 0.6 + $c3_l}]

    # buses
    # each bus runs only from its own M1c drain to the far C3 column
    set ubus [expr {[lindex $u_a 1] - $::a_half + 3.75 + 5.0}]
    rect m3 [expr {-[lindex $u_b 0] - 3.0}] $y_dn $ubus [expr {$y_dn + 1.5}]
    rect m4 [expr {-$ubus}] $y_dp [expr {[lindex $u_b 1] + 3.0}] [expr {$y_dp + 1.5}]
    rect m6 [expr {-$edge}] $y_inn $edge [expr {$y_inn + 10.0}]
    rect m7 [expr {-$edge}] $y_inp $edge [expr {$y_inp + 10.0}]
    pin inp m7 [expr {-$edge}] $y_inp [expr {2.0 - $edge}] [expr {$y_inp + 10.0}]
    pin inn m6 [expr {$edge - 2.0}] $y_inn $edge [expr {$y_inn + 10.0}]

    foreach s {-1 1} {
        # C3 top plates up to the CG drain buses: dp (outer) on Metal4, dn (inner) on Metal3
        foreach which {0 1} {
            set xb [expr {$s * [lindex $u_b $which]}]
            rect m6 [expr {$xb - 3.5}] [expr {$y3 - 1.0}] [expr {$xb + 3.5}] [expr {$y3 + 3.5}]
            if {$which} {
                stack 4 6 [expr {$xb - 3.0}] [expr {$y3 + 1.5}] [expr {$xb + 3.0}] [expr {$y3 + 3.3}]
                rect m4 [expr {$xb - 3.0}] [expr {$y3 + 1.5}] [expr {$xb + 3.0}] [expr {$y_dp + 2.0}]
            } else {
                stack 3 6 [expr {$xb - 3.0}] [expr {$y3 + 1.5}] [expr {$xb + 3.0}] [expr {$y3 + 3.3}]
                rect m3 [expr {$xb - 3.0}] [expr {$y3 + 1.5}] [expr {$xb + 3.0}] [expr {$y_dn + 1.5}]
            }
        }

        # C2 top plates: inn straight down on TopMetal1 to the inner columns, inp over it on
        # TopMetal2 to the outer columns
        set ytop [expr {$y_c + 0.6 + 2 * $cap_pitch + $cap_side - 0.2}]
        set xi [expr {$s * [lindex $u_a 0]}]
        rect m6 [expr {$xi - 20.0}] [expr {$ytop - 1.0}] [expr {$xi + 20.0}] [expr {$y_inn + 1.0}]
        set xo [expr {$s * [lindex $u_a 1]}]
        rect m7 [expr {$xo - 14.0}] [expr {$ytop - 20.0}] [expr {$xo + 14.0}] [expr {$y_inp + 1.0}]
        stack 6 7 [expr {$xo - 13.0}] [expr {$ytop - 19.0}] [expr {$xo + 13.0}] [expr {$ytop - 3.0}]

        # top blocks: inn up on TopMetal1 to the left one, inp up on TopMetal2 to the right one
        set ub [lindex $u_b 1]
        set yrow [expr {$y_t + 0.6 + $cap_side / 2.0}]
        if {$s < 0} {
            rect m6 [expr {-$ub - 4.5}] [expr {$y_inn + 1.0}] [expr {-$ub + 4.5}] [expr {$yrow + 10.0}]
        } else {
            rect m7 [expr {$ub - 4.5}] [expr {$y_inp + 1.0}] [expr {$ub + 4.5}] [expr {$yrow + 10.0}]
            stack 6 7 [expr {$ub - 4.0}] [expr {$yrow - 10.0}] [expr {$ub + 4.0}] [expr {$yrow + 9.0}]
        }
    }

    # R_D halves in ABBA order about the axis: bottoms to their buses, tops to the vss trunk
    set w [expr {$rd_w / 2.0}]
    foreach u {-9.4 -4.0 4.0 9.4} side {p n n p} {
        res rppd $w $rd_l $u $y_rd
        set pb [term_pad $w $rd_l $u $y_rd -1 1.0]
        if {$side eq "p"} {
            stack 1 4 {*}$pb
            rect m4 [lindex $pb 0] [expr {$y_dp + 1.0}] [lindex $pb 2] [lindex $pb 1]
        } else {
            stack 1 3 {*}$pb
            rect m3 [lindex $pb 0] [expr {$y_dn + 0.5}] [lindex $pb 2] [lindex $pb 1]
        }
        set pt [term_pad $w $rd_l $u $y_rd 1 1.0]
        stack 1 2 {*}$pt
    }
    set yt [expr {$y_rd + $rd_l / 2.0 + 0.64}]
    rect m2 -11.5 $yt 11.5 [expr {$yt + 0.7}]

    # vss trunk on the axis: Metal4 up the column gap, Metal2 through the channel to the wells
    rect m4 -2.5 [expr {$::y_band}] 2.5 [expr {$y_ch - 1.0}]
    stack 2 4 -1.5 [expr {$y_ch - 2.4}] 1.5 [expr {$y_ch - 1.2}]
    rect m2 -1.5 [expr {$y_ch - 2.4}] 1.5 [expr {$y_w - 6.0}]
}

# Centre of the first gap between a segment's vss fingers, where a link may rise to the plate
proc link_x {x w nf} {
    lassign [seg_ends $x $nf] xa xb
    set count [expr {max(1, int(($xb - $xa + 0.3) / 3.2))}]
    expr {($xa + $xb) / 2.0 - $count * 3.2 / 2.0 + 1.6}
}

# Rings, the vss band and the links between the two columns of each gate net
proc row_support {} {
    global y_n y_p y_band y_c edge u_a u_b m2_w m2_nf m3_w m3_nf mp_w mp_nf y_vdd y_rp rp_l
    set n2 [expr {$m2_nf / 2}]
    set n3 [expr {$m3_nf / 2}]
    set np [expr {$mp_nf / 2}]
    set y3 [expr {$y_n + ($m2_w - $m3_w) / 2.0}]

    # nMOS ring, tied to the band between the segments
    set nx [expr {[lindex $u_a 1] + $n2 * $::pitch / 2.0 + 1.35}]
    set ny1 [expr {$y_n - $m2_w / 2.0 - 0.4 - 1.6}]
    set ny2 [expr {$y_n + $m2_w / 2.0 + 0.675 + 1.6}]
    ring psd [expr {-$nx}] $ny1 $nx $ny2
    rect m4 [expr {-$nx}] $y_band $nx [expr {$y_band + 12.0}]
    foreach u $u_b {
        foreach s {-1 1} {
            unpaint m4 [expr {$s * $u - $::b_half - 0.3}] [expr {$y_band + 4.3}] \
                [expr {$s * $u + $::b_half + 0.3}] [expr {$y_band + 12.1}]
        }
    }
    foreach s {-1 1} {
        stack 1 4 [expr {$s * ($nx - 0.5)}] [expr {$y_n + 0.5}] [expr {$s * ($nx - 0.1)}] [expr {$y_n + 2.5}]
        rect m4 [expr {$s * ($nx - 0.55)}] [expr {$y_n + 0.45}] [expr {$s * ($nx - 0.05)}] $y_band
    }
    # The vss pin sits at the band's centre, the centroid of the M2 and M3 source currents, so the
    # band's drop is the same on both sides of the axis.
    pin vss m4 -2.0 [expr {$y_band + 8.0}] 2.0 [expr {$y_band + 12.0}]

    # links: each gate net's two columns, and the bias tracks to the resistors at the edges
    set spans [dict create g3p [list [expr {-$edge + 4.0}] [lindex $u_b 1]] \
        g3n [list [expr {-[lindex $u_b 0] - 5.0}] [expr {$edge - 4.0}]] \
        g2p [list [expr {-$edge + 4.0}] [lindex $u_a 1]] \
        g2n [list [expr {-[lindex $u_a 0] - 14.0}] [expr {$edge - 4.0}]] \
        vb3 [list [expr {-$edge}] [expr {$edge - 4.0}]] vb2 [list [expr {-$edge}] [expr {$edge - 4.0}]]]
    dict for {name span} $spans {
        set y [link_y $name]
        rect m3 [lindex $span 0] $y [lindex $span 1] [expr {$y + 0.3}]
    }
    pin vb3 m3 [expr {-$edge}] [link_y vb3] [expr {1.0 - $edge}] [expr {[link_y vb3] + 0.3}]
    pin vb2 m3 [expr {-$edge}] [link_y vb2] [expr {1.0 - $edge}] [expr {[link_y vb2] + 0.3}]

    # Metal3 under the band above the links, tied to it, halves the band's resistance
    rect m3 [expr {-$nx}] [expr {$y_band + 6.8}] $nx [expr {$y_band + 11.9}]
    rect via3 [expr {-$nx + 0.3}] [expr {$y_band + 7.0}] [expr {$nx - 0.3}] [expr {$y_band + 11.7}]
    foreach s {-1 1} {
        foreach which {0 1} {
            set own [expr {$which ? "p" : "n"}]
            set xa [expr {$s * [lindex $u_a $which]}]
            set xb [expr {$s * [lindex $u_b $which]}]
            foreach name [list g2$own g3$own] x [list [link_x $xa $m2_w $n2] [link_x $xb $m3_w $n3]] {
                set y [link_y $name]
                unpaint m4 [expr {$x - 0.75}] [expr {$y - 0.45}] [expr {$x + 0.75}] [expr {$y + 0.75}]
                stack 3 5 [expr {$x - 0.35}] [expr {$y - 0.05}] [expr {$x + 0.35}] [expr {$y + 0.35}]
            }
        }
    }

    # Mp well: ntap ring on vdd, ptap ring, the vcp rail along the tops of the segments
    set px [expr {[lindex $u_a 1] + $np * $::pitch / 2.0 + 1.35}]
    set py1 [expr {$y_p - $mp_w / 2.0 - 0.675 - 1.6}]
    set py2 [expr {$y_p + $mp_w / 2.0 + 0.4 + 1.6}]
    ring nsd [expr {-$px}] $py1 $px $py2
    rect nwell [expr {-$px - 0.4}] [expr {$py1 - 0.4}] [expr {$px + 0.4}] [expr {$py2 + 0.4}]
    ring psd [expr {-$px - 2.0}] [expr {$py1 - 2.0}] [expr {$px + 2.0}] [expr {$py2 + 2.0}]
    set yv [expr {$y_p - $mp_w / 2.0 - 0.675}]
    rect m3 [expr {-$edge}] [expr {$yv - 0.8}] [expr {[lindex $u_a 1] + $np * $::pitch / 2.0 + 0.1}] \
        [expr {$yv + 0.6}]
    pin vcp m3 [expr {-$edge}] [expr {$yv - 0.8}] [expr {1.0 - $edge}] [expr {$yv + 0.6}]
    foreach s {-1 1} {
        foreach u $u_b {
            stack 1 6 [expr {$s * $u - 2.5}] [expr {$py1 - 0.9}] [expr {$s * $u + 2.5}] [expr {$py1 + 0.5}]
            rect m6 [expr {$s * $u - 2.85}] [expr {$y_vdd - 0.5}] [expr {$s * $u + 2.85}] [expr {$py1 + 0.85}]
        }
        # both ptap rings to the band at the edges
        set ue [expr {$px + 1.7}]
        stack 1 2 [expr {$s * ($ue - 0.2)}] [expr {$py1 - 1.9}] [expr {$s * ($ue + 0.2)}] [expr {$py1 - 1.5}]
        stack 1 2 [expr {$s * ($nx - 0.5)}] [expr {$ny1 + 0.1}] [expr {$s * ($nx - 0.1)}] [expr {$ny1 + 0.5}]
        rect m2 [expr {$s * ($ue - 0.25)}] [expr {$py1 - 1.95}] [expr {$s * ($ue + 0.25)}] [expr {$ny1 + 0.55}]
        rect m2 [expr {$s * ($nx - 0.55)}] [expr {$ny1 + 0.05}] [expr {$s * ($ue + 0.25)}] [expr {$ny1 + 0.55}]
    }

    # source links between the two Rp halves of each side, over the Rp bodies
    foreach own {p n} which {1 0} y [list [expr {$y_rp - 1.0}] [expr {$y_rp + 0.2}]] {
        set u [lindex $u_a $which]
        rect m3 [expr {-$u}] $y $u [expr {$y + 0.8}]
        foreach s {-1 1} {
            stack 3 4 [expr {$s * ($u - 8.0)}] [expr {$y + 0.05}] [expr {$s * ($u - 9.5)}] [expr {$y + 0.75}]
            rect m4 [expr {$s * ($u - 7.9)}] [expr {$y_rp - 1.1}] [expr {$s * ($u - 9.6)}] [expr {$y_rp + 2.2}]
        }
    }
}

# Output links and the lp and ln buses over the output channel
proc outputs {} {
    global u_a u_b y_rl rl_l edge
    set yb [expr {$y_rl - $rl_l / 2.0 - 0.64}]
    # Output links: the mixer draws its current from the pins, so the links are wide Metal5 and the
    # pins sit on the axis, halfway between each side's two columns.
    foreach own {p n} which {1 0} y [list [expr {$y_rl - 4.2}] [expr {$y_rl + 0.3}]] {
        set ub [lindex $u_b $which]
        rect m5 [expr {-$ub - 2.0}] $y [expr {$ub + 2.0}] [expr {$y + 3.9}]
        foreach s {-1 1} {
            stack 4 5 [expr {$s * $ub - 1.8}] [expr {$y + 0.2}] [expr {$s * $ub + 1.8}] [expr {$y + 3.7}]
        }
        set x [expr {$own eq "p" ? -2.0 : 2.0}]
        pin out$own m5 [expr {$x - 1.0}] [expr {$y + 0.9}] [expr {$x + 1.0}] [expr {$y + 2.9}]
    }
    set ya [expr {$yb - 2.1}]
    set yc [expr {$y_rl + $rl_l / 2.0 + 3.0}]
    rect m7 [expr {-$edge}] [expr {$ya - 0.3}] [expr {[lindex $u_a 1] + 6.0}] $yc
    pin lp m7 [expr {-$edge}] [expr {$ya - 0.3}] [expr {2.0 - $edge}] $yc
    set yl [expr {$ya - 14.0}]
    rect m6 [expr {-[lindex $u_a 0] - 6.0}] $yl $edge [expr {$ya - 2.3}]
    foreach s {-1 1} {
        set x [expr {$s * [lindex $u_a 0]}]
        rect m6 [expr {$x - 5.5}] $yl [expr {$x + 5.5}] [expr {$ya + 0.3}]
    }
    pin ln m6 [expr {$edge - 2.0}] $yl $edge [expr {$ya - 2.3}]
}

# Edges: gate-bias rhigh R2 and R3 with the g2 and g3 protection diodes, one side each, and the
# vdd trunks that feed the diodes
proc edges {} {
    global edge y_n y_c y_w m1_w rh_w r2_l r3_l y_vdd
    foreach s {-1 1} own {p n} {
        set yf [feed_y [expr {$y_w + $m1_w / 2.0 + 0.675 + 3.6}] 1]
        set ut [expr {$edge - 3.0}]
        rect m2 [expr {$s * ($ut - 0.4)}] 1.0 [expr {$s * ($ut + 0.4)}] [expr {$yf + 0.3}]
        stack 2 6 [expr {$s * ($ut - 0.4)}] 1.2 [expr {$s * ($ut + 0.4)}] 3.0

        foreach gate [list g3$own g2$own] bias {vb3 vb2} l [list $r3_l $r2_l] u [list [expr {$edge - 11.0}] [expr {$edge - 7.0}]] {
            set yr [expr {$y_c + 4.0 + $l / 2.0}]
            set x [expr {$s * $u}]
            res rhigh $rh_w $l $x $yr
            set pb [term_pad $rh_w $l $x $yr -1 0.8]
            stack 1 2 {*}$pb
            rect m2 [expr {$x - 0.3}] [link_y $gate] [expr {$x + 0.3}] [lindex $pb 1]
            stack 2 3 [expr {$x - 0.25}] [expr {[link_y $gate] - 0.05}] [expr {$x + 0.25}] \
                [expr {[link_y $gate] + 0.35}]
            set pt [term_pad $rh_w $l $x $yr 1 0.8]
            stack 1 2 {*}$pt
            set xv [expr {$s * ($u + 1.0)}]
            rect m2 $x [lindex $pt 1] [expr {$xv + $s * 0.3}] [expr {[lindex $pt 3] + 0.05}]
            rect m2 [expr {$xv - 0.3}] [link_y $bias] [expr {$xv + 0.3}] [lindex $pt 3]
            stack 2 3 [expr {$xv - 0.25}] [expr {[link_y $bias] - 0.05}] [expr {$xv + 0.25}] \
                [expr {[link_y $bias] + 0.35}]

            # diode below the links on the same line, frame down to the vdd feeder
            set yd [protect $x [expr {$y_n - 1.0}] -1 ""]
            rect m2 [expr {$x - 0.3}] $yd [expr {$x + 0.3}] [link_y $gate]
            set f [feed_y [expr {$y_n - 1.0}] -1]
            rect m2 $x [expr {$f - 0.3}] [expr {$s * ($ut + 0.4)}] [expr {$f + 0.3}]
        }
    }
}

# top cell
set top kutal_core
set gds build/layout/kutal_core_magic.gds
if {[info exists env(KUTAL_GDS)]} { set gds $env(KUTAL_GDS) }
load $top
foreach s {-1 1} own {p n} opp {n p} {
    column $s 0
    column $s 1
    cg_half $s $own $opp
    top_half $s
}
channel
row_support
outputs
edges
rect m6 [expr {-$edge}] 0 $edge $y_vdd
pin vdd m6 [expr {-$edge}] 0 [expr {2.0 - $edge}] $y_vdd
foreach name {vcas vg vw} {
    set y [track_y $name]
    rect m3 [expr {-$edge}] $y [expr {$edge - 4.0}] [expr {$y + 0.8}]
    pin $name m3 [expr {-$edge}] $y [expr {1.0 - $edge}] [expr {$y + 0.8}]
}

# The core's MIM must stay within 0.1 mm^2.
set mim [expr {2 * (12 * $cap_side * $cap_side + 2 * $c3_w * $c3_l)}]
if {$mim > 100000} { error "MIM area $mim um^2 exceeds 0.1 mm^2" }
puts "kutal_core: MIM area $mim um^2"

select top cell
gds write $gds
quit -noprompt
