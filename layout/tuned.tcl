# ----------------------------------------------------------------------------------------------------
# tuned.tcl  Tuned delay cell and shared drawing procedures
# ----------------------------------------------------------------------------------------------------
# Units are um. Devices come from the kit's generators; the straps, buses and taps are painted here.

# ---- painting ----
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc stack {x y} {
    via1 $x $y
    via2 $x $y
}

proc pin {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

# An inner net named where a bench probes it, so that the name holds in an extraction that does not match.
proc probe {name layer x y} {
    box values [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
}

# ---- devices ----
# A device is drawn once for each size and placed with getcell. Strip i of n fingers lies at
# x = (i - nf/2) * pitch from the device origin.
array set ::devcell {}
proc device {type w l nf {gates top}} {
    set key "$type/$w/$l/$nf/$gates"
    if {[info exists ::devcell($key)]} {return $::devcell($key)}
    if {$gates eq "top"} {
        set c [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 1 topc 1 botc 0 \
            viasrc 0 viadrn 0 viagate 0]
    } else {
        set c [magic::gencell_makecell sg13g2::$type w $w l $l nf $nf conn_gates 0 topc 0 botc 0 \
            viasrc 0 viadrn 0 viagate 0]
    }
    set ::devcell($key) $c
    return $c
}

proc pitch {w l} {
    if {$w < 0.3} {return [expr {$l + 0.44}]}
    return [expr {$l + 0.38}]
}

# Place cell c with its origin at (x, y); flip mirrors it about the x axis.
proc place {c x y {flip 0}} {
    box values $x $y $x $y
    if {$flip} {getcell $c v child 0 0} else {getcell $c child 0 0}
}

# ---- tuned cell plan ----
# One branch a row: its units, a strap on metal2 and its switch. Rows come in pairs that face each
# other across one poly and metal1 plate on vbp; neighbouring pairs share a vdd rail with its n-tap.
set ::UX0   6.0                       ;# first unit strip
set ::UP    1.94                      ;# unit finger pitch
set ::UX1   99.12                     ;# end of every row of units
set ::X1    101.0                     ;# switch column, rows facing up
set ::XW    116.6                     ;# right end of the rows' well
set ::XGAP  1.36                      ;# switch to switch, facing rows
set ::XT    117.0                     ;# right trunk: yA yB g8 .. g0
set ::TP    0.8                       ;# trunk pitch
set ::YT    4.0                       ;# top of the tail devices
set ::Y0    11.65                     ;# row 0
set ::PAIR  3.2                       ;# pair pitch
set ::FACE  1.4                       ;# row to row within a pair
set ::H     53.0                      ;# cell height
set ::XIO   55.0                      ;# in and out risers
set ::XS    64.0                      ;# first tail device
set ::LEFT  {vss 1.0 vddo 2.0 vbp 3.0 vddi 4.0}
set ::TAILNETS {in vss a vdd b t p yB out yA}  ;# tail buses, upwards

# branch of each row in a stage, and units in the row
set ::ROWS {{8 48} {8 48} {8 48} {8 48} {7 48} {7 48} {6 48} {5 32} {4 16} {3 8} {2 4} {1 2} {0 1}}

proc gline {k} {return [expr {$::XT + $::TP * (2 + 8 - $k)}]}
proc yline {stage} {return [expr {$stage eq "A" ? $::XT : $::XT + $::TP}]}
proc left {name} {return [dict get $::LEFT $name]}

proc rowy {r} {
    set p [expr {$r / 2}]
    set y [expr {$::Y0 + $p * $::PAIR}]
    if {$r % 2} {set y [expr {$y + $::FACE}]}
    return $y
}

# ---- one row of unit sources and its switch ----
# switch fingers and pitch of an n-unit row
proc switch_size {n} {
    set w [expr {max(0.15, 0.07 * $n)}]
    set nf [expr {max(1, int(round($w / 0.28)))}]
    set wf [expr {round($w / $nf * 200.0) / 200.0}]
    return [list $nf $wf [pitch $wf 0.13]]
}

# Units end at UX1 next to the switch column, so a branch node's strap is as long as its units. A row
# facing down has its switch just past the switch of the row it faces.
proc unit_row {r stage k n} {
    set s [expr {$r % 2 ? -1 : 1}]
    set yr [rowy $r]
    proc Y {rel} "return \[expr {$yr + $s * \$rel}\]"
    set x0 [expr {$::UX1 - $n * $::UP}]

    # units: devices of at most four fingers on one diffusion, neighbours sharing a vdd strip
    for {set i0 0} {$i0 < $n} {incr i0 4} {
        set m [expr {min(4, $n - $i0)}]
        set c [device sg13_lv_pmos 0.15 1.5 $m none]
        place $c [expr {$x0 + ($i0 + $m / 2.0) * $::UP}] $yr [expr {$s < 0}]
    }
    set xn $::UX1
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$x0 + $i * $::UP}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [Y -1.05] [expr {$x + 0.13}] [Y 0.08]
        } else {
            rect m1 [expr {$x - 0.13}] [Y -0.5] [expr {$x + 0.13}] [Y 0.08]
            rect via1 [expr {$x - 0.1}] [Y -0.4] [expr {$x + 0.1}] [Y -0.2]
        }
    }

    # gates on vbp
    rect poly [expr {$x0 + 0.22}] [Y 0.23] [expr {$xn - 0.22}] [Y 0.75]
    for {set j 0} {$j < $n} {incr j} {
        set xf [expr {$x0 + ($j + 0.5) * $::UP}]
        rect pc [expr {$xf - 0.08}] [Y 0.41] [expr {$xf + 0.08}] [Y 0.57]
    }
    rect m1 [expr {[left vbp] - 0.2}] [Y 0.36] $xn [Y 1.04]
    if {$s > 0} {stack [left vbp] [Y 0.7]}

    # vdd rail and n-tap
    rect m1 [expr {[left vddo] - 0.2}] [Y -1.05] [expr {$xn + 0.13}] [Y -0.75]
    rect nsd [expr {$x0 - 0.5}] [Y -1.06] $xn [Y -0.74]
    rect nsc [expr {$x0 - 0.43}] [Y -0.98] [expr {$xn - 0.3}] [Y -0.82]
    stack [left vddo] [Y -0.9]
    stack [left vddi] [Y -0.9]

    # Straps of two branches are shielded from each other by metal2 on the vdd rail and on the vbp
    # plate: charge held between an on and an off branch would follow the code, not the units.
    # Narrow lines halfway between the straps keep the added charge small.
    rect m2 [expr {$::UX0 - 0.5}] [Y -1.01] $::UX1 [Y -0.79]
    rect m2 [expr {$::UX0 - 0.5}] [Y 0.59] $::UX1 [Y 0.81]
    for {set x [expr {$::UX1 - 0.3}]} {$x > $::UX0} {set x [expr {$x - 8.0}]} {
        rect via1 [expr {$x - 0.1}] [Y -1.0] [expr {$x + 0.1}] [Y -0.8]
        rect via1 [expr {$x - 0.1}] [Y 0.6] [expr {$x + 0.1}] [Y 0.8]
    }

    # switch: 0.28 um fingers, one device a row
    lassign [switch_size $n] nf wf ps
    set yo [lindex [strip_geometry $wf] 0]
    set X $::X1
    if {$s < 0} {
        lassign [switch_size [lindex $::ROWS [expr {($r - 1) % [llength $::ROWS]}] 1]] nfe wfe pse
        set X [expr {$::X1 + $nfe * $pse + $::XGAP}]
    }
    set c [device sg13_lv_pmos $wf 0.13 $nf]
    place $c [expr {$X + $nf * $ps / 2.0}] [expr {$yr - $s * $yo}] [expr {$s < 0}]
    set last 0
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$X + $i * $ps}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [Y -1.05] [expr {$x + 0.13}] [Y 0.08]
        } else {
            rect m1 [expr {$x - 0.13}] [Y -0.5] [expr {$x + 0.13}] [Y 0.08]
            rect via1 [expr {$x - 0.1}] [Y -0.4] [expr {$x + 0.1}] [Y -0.2]
            set last $x
        }
    }

    # branch strap, y bar, gate line
    rect m2 [expr {$x0 + $::UP - 0.15}] [Y -0.45] [expr {$last + 0.15}] [Y -0.15]
    if {$k >= 7} {via2 [expr {$::UX0 + 2 * $::UP}] [Y -0.3]}
    set xy [yline $stage]
    rect m1 [expr {$X - 0.3}] [Y -1.05] [expr {$xy + 0.2}] [Y -0.75]
    stack $xy [Y -0.9]
    set xg [gline $k]
    rect m1 [expr {$X + 0.1}] [Y 0.34] [expr {$xg + 0.2}] [Y 0.50]
    rect m1 [expr {$xg - 0.2}] [Y 0.0] [expr {$xg + 0.2}] [Y 0.50]
    stack $xg [Y 0.2]
}

# ---- device bands ----
# A band holds devices that face down with their strips just under yt; sources and drains rise on
# metal1 to their bus, gates rise on metal3. Buses are a dict of net and height.
proc strip_geometry {w} {
    # strip centre, gate strap bottom and top, in the generator's own frame
    if {$w < 0.175} {return {-0.135 0.155 0.315}}
    if {$w < 0.3} {
        set ys [expr {round((-0.17 + $w / 4.0) * 200.0) / 200.0}]
        set gb [expr {round((0.12 + $w / 4.0) * 200.0) / 200.0}]
        return [list $ys $gb [expr {$gb + 0.16}]]
    }
    set gb [expr {-0.095 + $w / 2.0 + 0.14}]
    return [list -0.095 $gb [expr {$gb + 0.16}]]
}

proc band_device {x yt buses type w l nf nets gate {gates top}} {
    if {$gates eq "none"} {return [band_long $x $yt $buses $type $w $l $nets $gate]}
    lassign [strip_geometry $w] ys gbd gtd
    set ps [pitch $w $l]
    set c [device $type $w $l $nf]
    set strip [expr {$yt - $w / 2.0}]
    set oy [expr {$strip + $ys}]
    set half [expr {$nf * $ps / 2.0}]
    place $c [expr {$x + $half + 0.15}] $oy 1
    set x0 [expr {$x + 0.15}]
    set i 0
    foreach net $nets {
        set xs [expr {$x0 + $i * $ps}]
        set yb [dict get $buses $net]
        rect m1 [expr {$xs - 0.13}] [expr {$strip - 0.05}] [expr {$xs + 0.13}] [expr {$yb + 0.2}]
        rect via1 [expr {$xs - 0.1}] [expr {$yb - 0.1}] [expr {$xs + 0.1}] [expr {$yb + 0.1}]
        span $net $xs
        incr i
    }
    set gt [expr {$oy - $gbd}]
    set gb [expr {$oy - $gtd}]
    set xg [expr {$x0 + $half}]
    set yc [expr {$gb - 0.15}]
    rect m1 [expr {$xg - 0.2}] [expr {$gb - 0.35}] [expr {$xg + 0.2}] $gt
    stack $xg $yc
    set yg [dict get $buses $gate]
    rect m3 [expr {$xg - 0.2}] [expr {$yc - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    via2 $xg $yg
    span $gate $xg
    return [expr {$x + 2 * $half + 0.3}]
}

# A narrow long gate takes the generator's contact row too close to its strips: the device is drawn
# without gate contacts and one contact is placed on a poly extension below it.
proc band_long {x yt buses type w l nets gate} {
    set ps [pitch $w $l]
    set c [device $type $w $l 1 none]
    set strip [expr {$yt - $w / 2.0}]
    set xg [expr {$x + 0.15 + $ps / 2.0}]
    place $c $xg $strip 1
    set i 0
    foreach net $nets {
        set xs [expr {$x + 0.15 + $i * $ps}]
        set yb [dict get $buses $net]
        rect m1 [expr {$xs - 0.13}] [expr {$strip - 0.05}] [expr {$xs + 0.13}] [expr {$yb + 0.2}]
        rect via1 [expr {$xs - 0.1}] [expr {$yb - 0.1}] [expr {$xs + 0.1}] [expr {$yb + 0.1}]
        span $net $xs
        incr i
    }
    set yb [expr {$strip - $w / 2.0}]
    rect poly [expr {$xg - $l / 2.0}] [expr {$yb - 0.68}] [expr {$xg + $l / 2.0}] [expr {$yb - 0.16}]
    rect pc [expr {$xg - 0.08}] [expr {$yb - 0.5}] [expr {$xg + 0.08}] [expr {$yb - 0.34}]
    rect m1 [expr {$xg - 0.2}] [expr {$yb - 1.1}] [expr {$xg + 0.2}] [expr {$yb - 0.29}]
    set yc [expr {$yb - 0.9}]
    stack $xg $yc
    set yg [dict get $buses $gate]
    rect m3 [expr {$xg - 0.2}] [expr {$yc - 0.2}] [expr {$xg + 0.2}] [expr {$yg + 0.2}]
    via2 $xg $yg
    span $gate $xg
    return [expr {$x + $ps + 0.3}]
}

proc band_tap {x yt buses kind net} {
    if {$kind eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect $d [expr {$x - 0.5}] [expr {$yt - 2.0}] [expr {$x + 0.5}] $yt
    rect $c [expr {$x - 0.3}] [expr {$yt - 1.8}] [expr {$x + 0.3}] [expr {$yt - 0.2}]
    rect m1 [expr {$x - 0.35}] [expr {$yt - 1.85}] [expr {$x + 0.35}] [expr {$yt - 0.15}]
    set yb [dict get $buses $net]
    rect m1 [expr {$x - 0.13}] [expr {$yt - 0.5}] [expr {$x + 0.13}] [expr {$yb + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
}

# Devices of one band: an n-tap, the p devices in one n-well, an n-tap, the n devices, a p-tap; or with
# order np the n devices first. Returns the x after the band.
proc pgroup {x yt buses pdevs depth foot} {
    set xw [expr {$x - 1.0}]
    band_tap $x $yt $buses n vdd
    set x [expr {$x + 1.0}]
    foreach d $pdevs {
        set x [expr {[band_device $x $yt $buses {*}$d] + 1.0}]
    }
    band_tap [expr {$x + 0.2}] $yt $buses n vdd
    set x [expr {$x + 1.4}]
    set yw [expr {min($yt - $depth - 1.0, $yt - 2.3)}]
    if {$foot ne ""} {set yw $foot}
    rect nwell $xw $yw [expr {$x - 0.2}] [expr {$yt + 0.5}]
    return $x
}

proc ngroup {x yt buses ndevs} {
    foreach d $ndevs {
        set x [expr {[band_device $x $yt $buses {*}$d] + 1.0}]
    }
    band_tap [expr {$x + 0.5}] $yt $buses p vss
    return [expr {$x + 1.2}]
}

proc band {x yt buses pdevs ndevs {foot {}} {order pn}} {
    set depth 0
    foreach d [concat $pdevs $ndevs] {set depth [expr {max($depth, [lindex $d 1])}]}
    if {$order eq "pn"} {
        set x [pgroup $x $yt $buses $pdevs $depth $foot]
        return [ngroup [expr {$x + 1.2}] $yt $buses $ndevs]
    }
    set x [ngroup $x $yt $buses $ndevs]
    return [pgroup [expr {$x + 1.4}] $yt $buses $pdevs $depth $foot]
}

proc buses {yt nets} {
    set b {}
    set j 0
    foreach n $nets {
        dict set b $n [expr {$yt + 0.7 + 0.6 * $j}]
        incr j
    }
    return $b
}

# x extent of each net's contacts on its bus, kept while a band is drawn
set ::SPAN {}
proc span {net x} {
    if {[dict exists $::SPAN $net]} {
        lassign [dict get $::SPAN $net] lo hi
        dict set ::SPAN $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
    } else {
        dict set ::SPAN $net [list $x $x]
    }
}
proc span_lo {net} {return [expr {[lindex [dict get $::SPAN $net] 0] - 0.2}]}
proc span_hi {net} {return [expr {[lindex [dict get $::SPAN $net] 1] + 0.2}]}

proc bus_wire {buses net x1 x2} {
    set y [dict get $buses $net]
    rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}

# ---- tail: MP1, MN1, MPC, MC of both stages, restoring pair, dummies ----
proc tail {} {
    # Switching buses alternate with quiet ones, because two neighbours that switch the other way double
    # their coupling. The yA and yB devices end the band next to the trunk.
    set b [buses $::YT $::TAILNETS]
    set ::TB $b

    # The tail well reaches the cell foot, where it merges with the rows' well of the cell below.
    set ::SPAN {}
    set xend [band $::XS $::YT $b {
        {sg13_lv_pmos 2.8   1.7  1 {vdd vdd}             a}
        {sg13_lv_pmos 2.8   1.7  1 {vdd vdd}             b}
        {sg13_lv_pmos 2.465 0.13 3 {vdd vdd vdd vdd}     a}
        {sg13_lv_pmos 2.0   0.13 2 {t vdd t}             vss}
        {sg13_lv_pmos 2.26  0.13 5 {p t p t p t}         b}
        {sg13_lv_pmos 2.6   0.13 1 {out vdd}             p}
        {sg13_lv_pmos 2.65  0.13 2 {a yA a}              in}
        {sg13_lv_pmos 2.6   0.13 1 {vdd yA}              b}
        {sg13_lv_pmos 2.6   0.13 1 {vdd yB}              p}
        {sg13_lv_pmos 2.65  0.13 2 {b yB b}              a}
    } {
        {sg13_lv_nmos 1.65  0.13 1 {a vss}               in}
        {sg13_lv_nmos 2.0   0.13 2 {b vss b}             a}
        {sg13_lv_nmos 2.4   0.13 1 {a vss}               vss}
        {sg13_lv_nmos 2.0   0.13 2 {p vss p}             b}
        {sg13_lv_nmos 1.3   0.13 1 {out vss}             p}
    } 0 np]
    if {$xend > [yline A] - 0.8} {error "tail: the band reaches the trunk"}

    # buses: the switching nets only as far as their contacts
    bus_wire $b in  [expr {$::XIO - 0.3}] [span_hi in]
    bus_wire $b vss [expr {[left vss] - 0.2}] [expr {[yline B] + 0.2}]
    foreach n {a b p t} {bus_wire $b $n [span_lo $n] [span_hi $n]}
    bus_wire $b out [expr {$::XIO - 0.3}] [span_hi out]
    bus_wire $b yB  [span_lo yB] [expr {[yline B] + 0.2}]
    bus_wire $b yA  [span_lo yA] [expr {[yline A] + 0.2}]
    bus_wire $b vdd [expr {[left vddo] - 0.2}] $xend
    via2 [left vss] [dict get $b vss]
    via2 [left vddo] [dict get $b vdd]
    via2 [left vddi] [dict get $b vdd]
    via2 [yline A] [dict get $b yA]
    via2 [yline B] [dict get $b yB]
    via2 $::XIO [dict get $b in]
    via2 $::XIO [dict get $b out]

    # foot record for the copies above the last cells
    set ::FOOT [dict create in [span_hi in] end $xend \
        gates [list [expr {[span_lo in] + 0.2}] [expr {[span_hi in] - 0.2}]]]
}

# ---- output net class ----
# Every cell output runs into a cell foot: the next cell's, or above the last cell a copy of its input
# bus at the next cell's heights, with its supply buses. The caller hangs the load on it. Returns the
# foot's buses, the output on the in level.
# The copy has none of the tail's crossings under its bus, so the bus runs on past the next cell's by
# reach um to make up their charge (about 0.155 fF a um).
proc foot {y0 net reach} {
    set b [buses [expr {$y0 + $::YT}] [lreplace $::TAILNETS 0 0 $net]]
    bus_wire $b $net [expr {$::XIO - 0.3}] [expr {[dict get $::FOOT in] + $reach}]
    bus_wire $b vss [expr {[left vss] - 0.2}] [expr {[yline B] + 0.2}]
    bus_wire $b vdd [expr {[left vddo] - 0.2}] [dict get $::FOOT end]
    via2 [left vss] [dict get $b vss]
    via2 [left vddo] [dict get $b vdd]
    via2 [left vddi] [dict get $b vdd]
    via2 $::XIO [dict get $b $net]
    rect m3 [expr {$::XIO - 0.2}] $y0 [expr {$::XIO + 0.2}] [expr {[dict get $b $net] + 0.2}]
    return $b
}

# ---- the cell ----
proc tuned_cell {name {pins 1}} {
    load $name
    select top cell
    # rows: stage A then stage B
    set r 0
    foreach stage {A B} {
        set first {}
        foreach row $::ROWS {
            unit_row $r $stage {*}$row
            set k [lindex $row 0]
            if {![dict exists $first $k]} {dict set first $k $r}
            dict set final $k $r
            incr r
        }

        # rows of one branch joined on metal3
        foreach k {8 7} {
            set r1 [dict get $first $k]; set r2 [dict get $final $k]
            set x [expr {$::UX0 + 2 * $::UP}]
            set y1 [expr {[rowy $r1] - ($r1 % 2 ? -0.3 : 0.3)}]
            set y2 [expr {[rowy $r2] - ($r2 % 2 ? -0.3 : 0.3)}]
            rect m3 [expr {$x - 0.2}] [expr {$y1 - 0.2}] [expr {$x + 0.2}] [expr {$y2 + 0.2}]
        }
    }
    set top [expr {[rowy [expr {$r - 1}]] + 1.05}]
    rect nwell [expr {$::UX0 - 1.6}] [expr {$::Y0 - 1.65}] $::XW $::H
    tail

    # trunks
    foreach {net x} $::LEFT {
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $::H
    }
    for {set k 0} {$k < 9} {incr k} {
        set x [gline $k]
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $::H
        if {$pins} {pin g$k m3 $x [expr {$::H - 0.3}]}
    }
    rect m3 [expr {[yline A] - 0.2}] [expr {[dict get $::TB yA] - 0.2}] [expr {[yline A] + 0.2}] [expr {[rowy 12] + 0.3}]
    rect m3 [expr {[yline B] - 0.2}] [expr {[dict get $::TB yB] - 0.2}] [expr {[yline B] + 0.2}] [expr {$top + 0.05}]
    rect m3 [expr {$::XIO - 0.2}] 0 [expr {$::XIO + 0.2}] [expr {[dict get $::TB in] + 0.2}]
    rect m3 [expr {$::XIO - 0.2}] [expr {[dict get $::TB out] - 0.2}] [expr {$::XIO + 0.2}] $::H

    if {!$pins} {return}
    pin in   m3 $::XIO 0.3
    pin out  m3 $::XIO [expr {$::H - 0.3}]
    pin vbp  m3 [left vbp] [expr {$::H - 0.3}]
    pin vdd  m3 [left vddo] [expr {$::H - 0.3}]
    pin vss  m3 [left vss] [expr {$::H - 0.3}]
    select top cell
}

# ---- code register ----
# One bit a slice, stacked upwards from (x0, y0): the switch drivers, then the code flop on the same
# buses. A clock buffer above the last slice drives ckd down metal5 to each flop's clock inverters.
proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc alternate {a b n} {
    set s {}
    for {set i 0} {$i <= $n} {incr i} {lappend s [expr {$i % 2 ? $b : $a}]}
    return $s
}

proc repeat {a n} {
    set s {}
    for {set i 0} {$i <= $n} {incr i} {lappend s $a}
    return $s
}

# detector share on a cell input: one inverter at the cell's foot, as on every cell
proc detector_share {yt} {
    set b [buses $yt $::TAILNETS]
    bus_wire $b in 39.0 [expr {$::XIO + 0.2}]
    band 40.0 [expr {$yt - $::YT + 3.0}] $b \
        {{sg13_lv_pmos 0.7 0.13 1 {vdd vdd} in}} \
        {{sg13_lv_nmos 0.5 0.13 1 {vss vss} in}}
}

# entry buffer E below its cell, its output out brought up on m3 at XIO
proc entry_buffer {out} {
    set be [buses -8.0 [list in vss pe t $out vdd]]
    set xend [band 57.0 -8.0 $be [list \
        {sg13_lv_pmos 2.0  0.13 2 {t vdd t}          vss} \
        {sg13_lv_pmos 2.26 0.13 5 {pe t pe t pe t}   in} \
        [list sg13_lv_pmos 2.3 0.13 1 [list $out vdd] pe] \
    ] [list \
        {sg13_lv_nmos 2.0  0.13 2 {pe vss pe}        in} \
        [list sg13_lv_nmos 1.25 0.13 1 [list $out vss] pe] \
    ]]
    bus_wire $be in 50.0 $xend
    bus_wire $be vss [expr {[left vss] - 0.2}] $xend
    foreach n {pe t} {bus_wire $be $n 57.0 $xend}
    bus_wire $be $out [expr {$::XIO - 0.3}] $xend
    bus_wire $be vdd [expr {[left vddo] - 0.2}] $xend
    via2 [left vss] [dict get $be vss]
    via2 [left vddo] [dict get $be vdd]
    via2 [left vddi] [dict get $be vdd]
    via2 $::XIO [dict get $be $out]
    rect m3 [expr {$::XIO - 0.2}] [expr {[dict get $be $out] - 0.2}] [expr {$::XIO + 0.2}] 0
    pin in m2 50.3 [dict get $be in]
}

# ---- lane diode ----
# The 14/14 um PMOS of the lane mirror (MPO in the master, MDS in the slave), drawn alike in both: gate
# row on the line at the top, left strip the drain, right strip the source joined to an n-tap at its
# right. The well reaches left to xw and up to yw.
proc lane_pmos {xm yo xw yw} {
    place [device sg13_lv_pmos 14 14 1] $xm $yo
    set xt [expr {$xm + 8.5}]
    rect nsd [expr {$xt - 0.5}] [expr {$yo - 7.0}] [expr {$xt + 0.5}] [expr {$yo + 6.8}]
    rect nsc [expr {$xt - 0.3}] [expr {$yo - 6.8}] [expr {$xt + 0.3}] [expr {$yo + 6.6}]
    rect m1 [expr {$xt - 0.35}] [expr {$yo - 7.6}] [expr {$xt + 0.35}] [expr {$yo + 6.8}]
    rect m1 [expr {$xm + 7.06}] [expr {$yo - 7.6}] [expr {$xm + 7.32}] [expr {$yo - 7.0}]
    rect m1 [expr {$xm + 7.06}] [expr {$yo - 7.6}] [expr {$xt + 0.35}] [expr {$yo - 7.3}]
    rect nwell $xw [expr {$yo - 8.0}] [expr {$xt + 0.9}] $yw
    return $xt
}

# buses at given levels above yt, as a dict of net and height
proc levels {yt pairs} {
    set b {}
    foreach {n j} $pairs {dict set b $n [expr {$yt + 0.7 + 0.6 * $j}]}
    return $b
}

# flop bus levels; the drivers reuse the levels of flop-only nets left of the flop
# ck and ckb switch the other way at each edge: a supply bus lies between them. ckd takes the lowest
# level, since its gate risers load the one line that nine flops share.
set ::FLOPBUS {ckd 0 da 1 db 2 m 3 mb 4 s 5 pl 6 nl 7 ck 8 vss 9 ckb 10 vdd 11 d 12 q 13}
set ::DRIVEBUS {d1 1 d2 4 g 6 vss 9 vdd 11 q 13}

# code_dff: master latch open on ck low, slave latch on ck high, clocked slave keeper
# The p and n groups mirror each other about the clock inverter on ckd, which ends the one and starts
# the other, so the clock and latch nets stay short and ckd runs in the gap between the groups. A second
# p-tap splits the n group, which is longer than the latch-up distance allows. Returns the x after the
# flop, the x of the ckd line and the extent of q.
proc code_dff {x yt} {
    set ::SPAN {}
    set b [levels $yt $::FLOPBUS]
    set xend [band $x $yt $b {
        {sg13_lv_pmos 0.6  0.13 1 {da vdd}   d}
        {sg13_lv_pmos 1.8  0.13 1 {db vdd}   da}
        {sg13_lv_pmos 0.15 1    1 {m vdd}    mb none}
        {sg13_lv_pmos 1.6  0.13 1 {mb vdd}   m}
        {sg13_lv_pmos 2.4  0.13 1 {q vdd}    s}
        {sg13_lv_pmos 0.15 0.13 1 {pl vdd}   q}
        {sg13_lv_pmos 0.15 0.13 1 {s pl}     ck}
        {sg13_lv_pmos 1.0  0.13 1 {m db}     ck}
        {sg13_lv_pmos 1.0  0.13 1 {s mb}     ckb}
        {sg13_lv_pmos 1.8  0.13 1 {ck vdd}   ckb}
        {sg13_lv_pmos 1.8  0.13 1 {ckb vdd}  ckd}
    } {
        {sg13_lv_nmos 1.2  0.13 1 {ckb vss}  ckd}
        {sg13_lv_nmos 1.2  0.13 1 {ck vss}   ckb}
        {sg13_lv_nmos 1.0  0.13 1 {mb s}     ck}
        {sg13_lv_nmos 1.0  0.13 1 {db m}     ckb}
        {sg13_lv_nmos 0.15 0.13 1 {s nl}     ckb}
        {sg13_lv_nmos 0.15 0.13 1 {nl vss}   q}
    }]
    set xend [ngroup [expr {$xend + 1.0}] $yt $b {
        {sg13_lv_nmos 1.6  0.13 1 {q vss}    s}
        {sg13_lv_nmos 1.0  0.13 1 {mb vss}   m}
        {sg13_lv_nmos 0.15 2.5  1 {m vss}    mb none}
        {sg13_lv_nmos 0.9  0.13 1 {db vss}   da}
        {sg13_lv_nmos 0.3  0.13 1 {da vss}   d}
    }]
    bus_wire $b d [expr {$x - 0.5}] [span_hi d]
    foreach n {da db m mb s pl nl ck ckb ckd} {bus_wire $b $n [span_lo $n] [span_hi $n]}
    set xckd [expr {([span_lo ckd] + [span_hi ckd]) / 2.0}]
    via2 $xckd [dict get $b ckd]
    via3 $xckd [dict get $b ckd]
    via4 $xckd [dict get $b ckd]
    return [list $xend $xckd [span_lo q] [span_hi q]]
}

proc via4 {x y} {
    rect m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m5 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via4 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# sizes: n1 p1 n2 p2 n3 p3 as {finger width, fingers}, pad fingers, then n3 of the g8 slice; pads: total
# width a bit.
# Returns the x of the vss and vdd rails and the top of the register.
proc code_register {top x0 y0 sizes pads} {
    set drivers [lrange $sizes 0 5]
    set padnf [lindex $sizes 6]
    set n3top [lindex $sizes 7]
    load $top

    # slice height from the deepest finger
    set depth 1.5
    foreach pad $pads {
        if {$pad ne ""} {set depth [expr {max($depth, $pad / $padnf)}]}
    }
    foreach d $drivers {set depth [expr {max($depth, [lindex $d 0])}]}
    set rise [expr {$depth + 1.0}]
    set slice [expr {ceil(($rise + 0.7 + 13 * 0.6 + 0.55) * 10.0) / 10.0}]

    set xf {}
    set ckd {}
    for {set k 0} {$k < 9} {incr k} {
        set sb [expr {$y0 + $k * $slice}]
        set yt [expr {$sb + $rise}]
        set b [levels $yt $::DRIVEBUS]
        set ::SPAN {}

        # drivers: the pad and the stages outwards from q in the middle of the band
        lassign $drivers n1 p1 n2 p2 n3 p3
        if {$k == 8} {set n3 $n3top}
        set pdevs {}
        set pad [lindex $pads $k]
        if {$pad ne ""} {
            set wf [expr {round($pad / $padnf * 200.0) / 200.0}]
            lappend pdevs [list sg13_lv_pmos $wf 1 $padnf [repeat vdd $padnf] g]
        }
        lappend pdevs \
            [list sg13_lv_pmos [lindex $p3 0] 0.13 [lindex $p3 1] [alternate g vdd [lindex $p3 1]] d2] \
            [list sg13_lv_pmos [lindex $p2 0] 0.13 [lindex $p2 1] [alternate d2 vdd [lindex $p2 1]] d1] \
            [list sg13_lv_pmos [lindex $p1 0] 0.13 [lindex $p1 1] [alternate d1 vdd [lindex $p1 1]] q]
        set ndevs [list \
            [list sg13_lv_nmos [lindex $n1 0] 0.13 [lindex $n1 1] [alternate d1 vss [lindex $n1 1]] q] \
            [list sg13_lv_nmos [lindex $n2 0] 0.13 [lindex $n2 1] [alternate d2 vss [lindex $n2 1]] d1] \
            [list sg13_lv_nmos [lindex $n3 0] 0.13 [lindex $n3 1] [alternate g vss [lindex $n3 1]] d2]]
        set xend [band $x0 $yt $b $pdevs $ndevs]
        set spans {}
        foreach n {d1 d2 g q} {dict set spans $n [list [span_lo $n] [span_hi $n]]}

        # flop on the same buses
        if {$xf eq ""} {set xf [expr {$xend + 2.0}]}
        if {$xend + 2.0 > $xf} {error "code_register: slice $k drivers reach the flop"}
        lassign [code_dff $xf $yt] xfe xckd qlo qhi
        if {$ckd eq ""} {set ckd [dict get [levels $yt $::FLOPBUS] ckd]}
        pin c$k m2 [expr {$xf - 0.3}] [dict get [levels $yt $::FLOPBUS] d]

        # buses, supplies and the output to its code line
        bus_wire $b q  [lindex [dict get $spans q] 0] $qhi
        foreach n {d1 d2} {bus_wire $b $n {*}[dict get $spans $n]}
        bus_wire $b g  [expr {$x0 - 1.2}] [lindex [dict get $spans g] 1]
        bus_wire $b vss [expr {$x0 - 3.0}] $xfe
        bus_wire $b vdd [expr {$x0 - 3.0}] $xfe
        via2 [expr {$x0 - 2.6}] [dict get $b vss]
        via2 [expr {$x0 - 1.8}] [dict get $b vdd]
        set yg [dict get $b g]
        via2 [expr {$x0 - 1.0}] $yg
        via3 [expr {$x0 - 1.0}] $yg
        rect m4 [expr {[gline $k] - 0.2}] [expr {$yg - 0.2}] [expr {$x0 - 0.8}] [expr {$yg + 0.2}]
        via3 [gline $k] $yg
    }

    # clock buffer above the last slice, its line down the middle of the flops
    set yt [expr {$y0 + 9 * $slice + 4.8 + 1.0}]
    set cb [levels $yt {ck4 0 ckn 1 ckd 2 vss 3 vdd 4}]
    set ::SPAN {}
    set xce [band $xf $yt $cb {
        {sg13_lv_pmos 2.4  0.13 1 {ckn vdd}  ck4}
        {sg13_lv_pmos 2.4  0.13 3 {ckd vdd ckd vdd} ckn}
    } {
        {sg13_lv_nmos 1.2  0.13 1 {ckn vss}  ck4}
        {sg13_lv_nmos 1.2  0.13 3 {ckd vss ckd vss} ckn}
    }]
    if {$xce > $xckd - 0.6} {error "code_register: the clock buffer reaches the ckd line"}
    bus_wire $cb ck4 [expr {$xf - 0.5}] [span_hi ck4]
    bus_wire $cb ckn [span_lo ckn] [span_hi ckn]
    bus_wire $cb ckd [span_lo ckd] [expr {$xckd + 0.2}]
    via2 $xckd [dict get $cb ckd]
    via3 $xckd [dict get $cb ckd]
    via4 $xckd [dict get $cb ckd]
    rect m5 [expr {$xckd - 0.2}] [expr {$ckd - 0.2}] [expr {$xckd + 0.2}] [expr {[dict get $cb ckd] + 0.2}]
    bus_wire $cb vss [expr {$x0 - 3.0}] $xce
    bus_wire $cb vdd [expr {$x0 - 3.0}] $xce
    via2 [expr {$x0 - 2.6}] [dict get $cb vss]
    via2 [expr {$x0 - 1.8}] [dict get $cb vdd]
    pin ck4 m2 [expr {$xf - 0.3}] [dict get $cb ck4]
    set ytop [expr {[dict get $cb vdd] + 0.2}]

    # supply rails
    rect m3 [expr {$x0 - 2.8}] $y0 [expr {$x0 - 2.4}] $ytop
    rect m3 [expr {$x0 - 2.0}] $y0 [expr {$x0 - 1.6}] $ytop
    return [list [expr {$x0 - 2.6}] [expr {$x0 - 1.8}] $ytop]
}
