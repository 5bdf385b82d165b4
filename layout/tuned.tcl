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
set ::X1    101.0                     ;# switch column, rows facing up
set ::X2    109.2                     ;# switch column, rows facing down
set ::XT    117.0                     ;# right trunk: yA yB g8 .. g0
set ::TP    0.8                       ;# trunk pitch
set ::YT    4.0                       ;# top of the tail devices
set ::Y0    11.65                     ;# row 0
set ::PAIR  3.2                       ;# pair pitch
set ::FACE  1.4                       ;# row to row within a pair
set ::H     53.0                      ;# cell height
set ::XIO   55.0                      ;# in and out risers
set ::XS    60.0                      ;# first tail device
set ::LEFT  {vss 1.0 vddo 2.0 vbp 3.0 vddi 4.0}

# branch of each row in a stage, and units in the row
set ::ROWS {{8 48} {8 48} {8 48} {8 48} {7 48} {7 48} {6 48} {5 32} {4 16} {3 8} {2 4} {1 2} {0 1}}

proc gline {k} {return [expr {$::XT + $::TP * (2 + 8 - $k)}]}
proc yline {stage} {return [expr {$stage eq "A" ? $::XT : $::XT + $::TP}]}
proc left {name} {return [dict get $::LEFT $name]}
proc bus {j} {return [expr {$::YT + 0.7 + 0.6 * $j}]}
set ::BUS {in 0 vss 1 a 2 b 3 p 4 t 5 out 6 yB 7 yA 8 vdd 9}
proc busy {net} {return [bus [dict get $::BUS $net]]}

proc rowy {r} {
    set p [expr {$r / 2}]
    set y [expr {$::Y0 + $p * $::PAIR}]
    if {$r % 2} {set y [expr {$y + $::FACE}]}
    return $y
}

# ---- one row of unit sources and its switch ----
proc unit_row {r stage k n} {
    set s [expr {$r % 2 ? -1 : 1}]
    set yr [rowy $r]
    proc Y {rel} "return \[expr {$yr + $s * \$rel}\]"

    # units
    set c [device sg13_lv_pmos 0.15 1.5 $n none]
    place $c [expr {$::UX0 + $n * $::UP / 2.0}] $yr [expr {$s < 0}]
    set xn [expr {$::UX0 + $n * $::UP}]
    for {set i 0} {$i <= $n} {incr i} {
        set x [expr {$::UX0 + $i * $::UP}]
        if {$i % 2 == 0} {
            rect m1 [expr {$x - 0.13}] [Y -1.05] [expr {$x + 0.13}] [Y 0.08]
        } else {
            rect m1 [expr {$x - 0.13}] [Y -0.5] [expr {$x + 0.13}] [Y 0.08]
            rect via1 [expr {$x - 0.1}] [Y -0.4] [expr {$x + 0.1}] [Y -0.2]
        }
    }

    # gates on vbp
    rect poly [expr {$::UX0 + 0.22}] [Y 0.23] [expr {$xn - 0.22}] [Y 0.75]
    for {set j 0} {$j < $n} {incr j} {
        set xf [expr {$::UX0 + ($j + 0.5) * $::UP}]
        rect pc [expr {$xf - 0.08}] [Y 0.41] [expr {$xf + 0.08}] [Y 0.57]
    }
    rect m1 [expr {[left vbp] - 0.2}] [Y 0.36] $xn [Y 1.04]
    if {$s > 0} {stack [left vbp] [Y 0.7]}

    # vdd rail and n-tap
    rect m1 [expr {[left vddo] - 0.2}] [Y -1.05] [expr {$xn + 0.13}] [Y -0.75]
    rect nsd [expr {$::UX0 - 0.5}] [Y -1.06] $xn [Y -0.74]
    rect nsc [expr {$::UX0 - 0.43}] [Y -0.98] [expr {$xn - 0.3}] [Y -0.82]
    stack [left vddo] [Y -0.9]
    stack [left vddi] [Y -0.9]

    # switch: 0.4 um fingers, one device a row
    set w [expr {max(0.15, 0.1 * $n)}]
    if {$w >= 0.4} {
        set nf [expr {int(round($w / 0.4))}]; set wf 0.4; set yo -0.095
    } else {
        set nf 1; set wf $w; set yo [expr {$w > 0.15 ? -0.12 : -0.135}]
    }
    set ps [pitch $wf 0.13]
    set X [expr {$s > 0 ? $::X1 : $::X2}]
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
    rect m2 [expr {$::UX0 + $::UP - 0.15}] [Y -0.45] [expr {$last + 0.15}] [Y -0.15]
    via2 [expr {$::UX0 + 2 * $::UP}] [Y -0.3]
    set xy [yline $stage]
    rect m1 [expr {$X - 0.3}] [Y -1.05] [expr {$xy + 0.2}] [Y -0.75]
    stack $xy [Y -0.9]
    set xg [gline $k]
    rect m1 [expr {$X + 0.1}] [Y 0.34] [expr {$xg + 0.2}] [Y 0.50]
    rect m1 [expr {$xg - 0.2}] [Y 0.0] [expr {$xg + 0.2}] [Y 0.50]
    stack $xg [Y 0.2]
}

# ---- tail: MP1, MN1, MPC, MC of both stages, restoring pair, dummies ----
# Each device faces down with its diffusion top on YT; sources and drains rise on metal1 to their
# bus, gates rise on metal3.
proc tail_device {x type w l nf nets gate} {
    set ps [pitch $w $l]
    set c [device $type $w $l $nf]
    set oy [expr {$::YT - 0.095 - $w / 2.0}]
    set half [expr {$nf * $ps / 2.0}]
    place $c [expr {$x + $half + 0.15}] $oy 1
    set x0 [expr {$x + 0.15}]
    set i 0
    foreach net $nets {
        set xs [expr {$x0 + $i * $ps}]
        set yb [busy $net]
        rect m1 [expr {$xs - 0.13}] [expr {$::YT - 0.3}] [expr {$xs + 0.13}] [expr {$yb + 0.2}]
        rect via1 [expr {$xs - 0.1}] [expr {$yb - 0.1}] [expr {$xs + 0.1}] [expr {$yb + 0.1}]
        incr i
    }
    set gt [expr {$::YT - $w - 0.14}]
    set gb [expr {$gt - 0.16}]
    set xg [expr {$x0 + $half}]
    set yc [expr {$gb - 0.15}]
    rect m1 [expr {$xg - 0.2}] [expr {$gb - 0.35}] [expr {$xg + 0.2}] $gt
    stack $xg $yc
    rect m3 [expr {$xg - 0.2}] [expr {$yc - 0.2}] [expr {$xg + 0.2}] [expr {[busy $gate] + 0.2}]
    via2 $xg [busy $gate]
    return [expr {$x + 2 * $half + 0.3}]
}

proc tap {x kind net} {
    if {$kind eq "n"} {set d nsd; set c nsc} else {set d psd; set c psc}
    rect $d [expr {$x - 0.5}] [expr {$::YT - 2.0}] [expr {$x + 0.5}] $::YT
    rect $c [expr {$x - 0.3}] [expr {$::YT - 1.8}] [expr {$x + 0.3}] [expr {$::YT - 0.2}]
    rect m1 [expr {$x - 0.35}] [expr {$::YT - 1.85}] [expr {$x + 0.35}] [expr {$::YT - 0.15}]
    set yb [busy $net]
    rect m1 [expr {$x - 0.13}] [expr {$::YT - 0.5}] [expr {$x + 0.13}] [expr {$yb + 0.2}]
    rect via1 [expr {$x - 0.1}] [expr {$yb - 0.1}] [expr {$x + 0.1}] [expr {$yb + 0.1}]
}

proc tail {} {
    set gap 1.0
    set x $::XS
    tap [expr {$x - 1.0}] n vdd
    #                        type          w     l    nf  strips                  gate
    foreach d {
        {sg13_lv_pmos 2.8   2    1 {vdd vdd}             a}
        {sg13_lv_pmos 2.6   0.13 1 {vdd yA}              b}
        {sg13_lv_pmos 2.65  0.13 2 {a yA a}              in}
        {sg13_lv_pmos 2.65  0.13 2 {b yB b}              a}
        {sg13_lv_pmos 2.6   0.13 1 {vdd yB}              p}
        {sg13_lv_pmos 2.8   2    1 {vdd vdd}             b}
        {sg13_lv_pmos 2.465 0.13 3 {vdd vdd vdd vdd}     a}
        {sg13_lv_pmos 2.0   0.13 2 {t vdd t}             vss}
        {sg13_lv_pmos 2.28  0.13 5 {p t p t p t}         b}
        {sg13_lv_pmos 2.6   0.13 1 {out vdd}             p}
    } {
        set x [expr {[tail_device $x {*}$d] + $gap}]
    }
    tap [expr {$x + 0.2}] n vdd
    set x [expr {$x + 1.4}]
    rect nwell [expr {$::XS - 2.0}] [expr {$::YT - 3.6}] [expr {$x - 0.2}] [expr {$::YT + 0.5}]
    set x [expr {$x + 1.2}]
    foreach d {
        {sg13_lv_nmos 1.65  0.13 1 {a vss}               in}
        {sg13_lv_nmos 2.0   0.13 2 {b vss b}             a}
        {sg13_lv_nmos 2.4   0.13 1 {a vss}               vss}
        {sg13_lv_nmos 2.0   0.13 2 {p vss p}             b}
        {sg13_lv_nmos 1.3   0.13 1 {out vss}             p}
    } {
        set x [expr {[tail_device $x {*}$d] + $gap}]
    }
    tap [expr {$x + 0.5}] p vss
    set xend [expr {$x + 1.2}]

    # buses
    foreach {net x1 x2} [list \
        in  [expr {$::XIO - 0.3}] $xend  vss [expr {[left vss] - 0.2}] $xend \
        a   $::XS $xend  b $::XS $xend  p $::XS $xend  t $::XS $xend \
        out [expr {$::XIO - 0.3}] $xend  yB $::XS [expr {[yline B] + 0.2}] \
        yA  $::XS [expr {[yline A] + 0.2}]  vdd [expr {[left vddo] - 0.2}] $xend] {
        set y [busy $net]
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
    }
    via2 [left vss] [busy vss]
    via2 [left vddo] [busy vdd]
    via2 [left vddi] [busy vdd]
    via2 [yline A] [busy yA]
    via2 [yline B] [busy yB]
    via2 $::XIO [busy in]
    via2 $::XIO [busy out]
}

# ---- the cell ----
proc tuned_cell {name} {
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
    rect nwell [expr {$::UX0 - 1.6}] [expr {$::Y0 - 1.65}] [expr {$::X2 + 6.9}] [expr {$top + 0.6}]
    tail

    # trunks
    foreach {net x} $::LEFT {
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $::H
    }
    for {set k 0} {$k < 9} {incr k} {
        set x [gline $k]
        rect m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] $::H
        pin g$k m3 $x [expr {$::H - 0.3}]
    }
    rect m3 [expr {[yline A] - 0.2}] [expr {[busy yA] - 0.2}] [expr {[yline A] + 0.2}] [expr {[rowy 12] + 0.3}]
    rect m3 [expr {[yline B] - 0.2}] [expr {[busy yB] - 0.2}] [expr {[yline B] + 0.2}] [expr {$top + 0.05}]
    rect m3 [expr {$::XIO - 0.2}] 0 [expr {$::XIO + 0.2}] [expr {[busy in] + 0.2}]
    rect m3 [expr {$::XIO - 0.2}] [expr {[busy out] - 0.2}] [expr {$::XIO + 0.2}] $::H

    pin in   m3 $::XIO 0.3
    pin out  m3 $::XIO [expr {$::H - 0.3}]
    pin vbp  m3 [left vbp] [expr {$::H - 0.3}]
    pin vdd  m3 [left vddo] [expr {$::H - 0.3}]
    pin vss  m3 [left vss] [expr {$::H - 0.3}]
    select top cell
}
