# ----------------------------------------------------------------------------------------------------
# master.tcl  Master delay line layout in Magic
# ----------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/master.tcl
# writes build/layout/master.gds (and the .mag files beside it).

set here [file dirname [file normalize [info script]]]
source [file join $here tuned.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
cd $out
foreach f [glob -nocomplain *.mag] {file delete $f}
snap internal

# ---- one tuned cell, drawn once ----
tuned_cell tuned 0
save tuned

load master
set H $::H

# ---- C1 .. C4 stacked, each output rising into the next input ----
for {set k 0} {$k < 4} {incr k} {
    box values 0 [expr {$k * $H}] 0 [expr {$k * $H}]
    getcell tuned child 0 0
}
set top [expr {4 * $H}]
for {set k 1} {$k < 4} {incr k} {probe n$k m3 $::XIO [expr {$k * $H - 1.0}]}

# trunks carried below C1 to the entry buffer and bias, and above C4 to the load
foreach {net x} $::LEFT {
    set y1 [expr {$net eq "vbp" ? -26.0 : -66.0}]
    rect m3 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] 0
    rect m3 [expr {$x - 0.2}] $top [expr {$x + 0.2}] [expr {$top + 8.0}]
}

# ---- detector share on n1 .. n3, at the foot of C2 .. C4 ----
# They sit on the next cell's own buses: its input bus is the node they load.
for {set k 1} {$k < 4} {incr k} {detector_share [expr {$k * $H + $::YT}]}

# ---- entry buffer E under C1 ----
entry_buffer n0
pin tap0 m3 $::XIO -1.0

# ---- load L over C4: obuf's first stage and its load, on a cell foot ----
# The input pair sits where the next cell's does, and n5 takes the level of that cell's a node. The
# detector on tap4 is outside the block behind the top's 3 fF route, so the bus makes up n1's wire less 3 fF.
set b [foot $top n4 8.6]
dict set b n5 [dict get $b a]
set yl [expr {$top + $::YT}]
lassign [dict get $::FOOT gates] xn xp
set ::SPAN {}
ngroup [expr {$xn - 0.15 - [pitch 1.65 0.13] / 2.0}] $yl $b {
    {sg13_lv_nmos 1.65 0.13 1 {n5 vss}           n4}
    {sg13_lv_nmos 0.7  0.13 1 {vss vss}          n5}
}
pgroup [expr {$xp - 1.15 - [pitch 2.65 0.13]}] $yl $b {
    {sg13_lv_pmos 2.65 0.13 2 {n5 vdd n5}        n4}
    {sg13_lv_pmos 1.0  0.13 1 {vdd vdd}          n5}
} 2.65 $top
bus_wire $b n5 [span_lo n5] [span_hi n5]
pin tap4 m3 $::XIO [expr {$top + 1.0}]

# ---- bias: diode array, rppd in four straight segments, decoupling ----
# diode array: the unit source, drains on the vbp plate
set yd -15.5
set n 24
set c [device sg13_lv_pmos 0.15 1.5 $n none]
place $c [expr {$::UX0 + $n * $::UP / 2.0}] $yd
set xn [expr {$::UX0 + $n * $::UP}]
for {set i 0} {$i <= $n} {incr i} {
    set x [expr {$::UX0 + $i * $::UP}]
    if {$i % 2 == 0} {
        rect m1 [expr {$x - 0.13}] [expr {$yd - 1.05}] [expr {$x + 0.13}] [expr {$yd + 0.08}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$yd - 0.08}] [expr {$x + 0.13}] [expr {$yd + 0.5}]
    }
}
rect poly [expr {$::UX0 + 0.22}] [expr {$yd + 0.23}] [expr {$xn - 0.22}] [expr {$yd + 0.75}]
for {set j 0} {$j < $n} {incr j} {
    set xf [expr {$::UX0 + ($j + 0.5) * $::UP}]
    rect pc [expr {$xf - 0.08}] [expr {$yd + 0.41}] [expr {$xf + 0.08}] [expr {$yd + 0.57}]
}
rect m1 [expr {[left vbp] - 0.2}] [expr {$yd + 0.36}] $xn [expr {$yd + 0.8}]
stack [left vbp] [expr {$yd + 0.58}]
rect m1 [expr {[left vddo] - 0.2}] [expr {$yd - 1.05}] [expr {$xn + 0.13}] [expr {$yd - 0.75}]
rect nsd [expr {$::UX0 - 0.5}] [expr {$yd - 1.06}] $xn [expr {$yd - 0.74}]
rect nsc [expr {$::UX0 - 0.43}] [expr {$yd - 0.98}] [expr {$xn - 0.3}] [expr {$yd - 0.82}]
stack [left vddo] [expr {$yd - 0.9}]
stack [left vddi] [expr {$yd - 0.9}]
rect nwell [expr {$::UX0 - 1.5}] [expr {$yd - 1.7}] [expr {$xn + 1.0}] [expr {$yd + 1.3}]

# decoupling: ten 10/10 um gates in one row, gates on vbp
set yc -29.0
set c [device sg13_lv_pmos 10 10 10]
set xc 72.0
place $c $xc $yc
for {set i 0} {$i <= 10} {incr i} {
    set x [expr {$xc + ($i - 5) * 10.38}]
    rect m1 [expr {$x - 0.13}] -35.3 [expr {$x + 0.13}] -33.5
}
rect m1 [expr {[left vddo] - 0.2}] -35.3 [expr {$xc + 52.2}] -35.0
rect nsd [expr {$xc - 52.4}] -35.31 [expr {$xc + 52.4}] -34.99
rect nsc [expr {$xc - 52.2}] -35.23 [expr {$xc + 52.2}] -35.07
stack [left vddo] -35.15
stack [left vddi] -35.15
rect m1 [expr {[left vbp] - 0.2}] -23.955 [expr {$xc + 52.0}] -23.655
stack [left vbp] -23.8
rect nwell [expr {$xc - 53.3}] -36.0 [expr {$xc + 53.3}] -23.2

# rppd: four 39.5 um segments, vbp at the top of the first, vss at the top of the last
set r [magic::gencell_makecell sg13g2::rppd w 0.5 l 39.5 bar 0 guard 0]
load master
set yr -45.5
foreach x {8 10 12 14} {
    box values $x $yr $x $yr
    getcell $r child 0 0
}
set rt [expr {$yr + 20.03}]
set rb [expr {$yr - 20.03}]
rect m2 [expr {[left vbp] - 0.2}] [expr {$rt - 0.15}] 8.18 [expr {$rt + 0.15}]
via2 [left vbp] $rt
rect m2 9.82 [expr {$rb - 0.15}] 8.0 [expr {$rb + 0.15}]
rect m2 7.82 [expr {$rb - 0.15}] 10.18 [expr {$rb + 0.15}]
rect m2 9.82 [expr {$rt - 0.15}] 12.18 [expr {$rt + 0.15}]
rect m2 11.82 [expr {$rb - 0.15}] 14.18 [expr {$rb + 0.15}]
via2 14 $rt
rect m3 13.8 [expr {$rt - 0.2}] 14.2 -21.8
via2 14 -22.0
rect m2 [expr {[left vss] - 0.2}] -22.15 14.2 -21.85
via2 [left vss] -22.0

# ---- lane mirror: MPO beside the decoupling, cascodes and stacks below ----
# MPO: gate row on the vbp plate, source to the decoupling's vdd rail on metal2
set xt [lane_pmos 133.14 -30.93 124.0 -23.2]
rect m1 123.8 -23.885 126.5 -23.725
via1 124.0 -35.15
rect m2 123.9 -39.3 124.1 -35.15
rect m1 [expr {$xt - 0.35}] -39.4 [expr {$xt + 0.35}] -38.5
via1 $xt -39.2
rect m2 123.9 -39.3 [expr {$xt + 0.2}] -39.1
rect m1 125.82 -40.7 126.08 -37.9
via1 125.95 -40.5

# cascodes MNA and MNC, four 15/2 um fingers each, with a p-tap between them
set ya -49.0
set xa 112.0
set xcc 126.0
foreach x [list $xa $xcc] {place [device sg13_lv_nmos 15 2 4] $x $ya}
rect psd 118.5 [expr {$ya - 7.6}] 119.5 [expr {$ya + 7.6}]
rect psc 118.7 [expr {$ya - 7.4}] 119.3 [expr {$ya + 7.4}]
rect m1 118.65 [expr {$ya - 7.6}] 119.35 [expr {$ya + 7.6}]
stack 119.0 [expr {$ya - 7.2}]
rect m3 118.8 -71.2 119.2 [expr {$ya - 7.0}]

# gate rows of MNA and MNC, and MPO's drain, on x
set yx1 -40.5
foreach x [list [expr {$xa - 1.19}] [expr {$xcc - 1.19}]] {
    rect m1 [expr {$x - 0.2}] [expr {$ya + 7.545}] [expr {$x + 0.2}] [expr {$yx1 + 0.2}]
    via1 $x $yx1
}
rect m2 104.8 [expr {$yx1 - 0.1}] 126.15 [expr {$yx1 + 0.1}]

# stacks MND and MNO: four 9/15 um gates in series on one diffusion each
set yb -64.5
set xd 48.5
set xo 111.0
foreach x [list $xd $xo] {place [device sg13_lv_nmos 9 15 4] $x $yb}

# buses between the rows
set bx -57.2
set by -57.8
set bz -58.4
set bi -59.0
foreach {net y x1 x2} [list x $bx 56.0 116.96 y $by 17.54 114.58 z $bz 80.04 128.58 ibias $bi 2.8 130.96] {
    rect m2 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
}
foreach {x y} [list 107.24 $bx 109.62 $by 112.0 $bx 114.38 $by 116.76 $bx         121.24 $bi 123.62 $bz 126.0 $bi 128.38 $bz 130.76 $bi] {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.2}] [expr {$x + 0.13}] [expr {$ya - 7.4}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach x [list [expr {$xd + 7.69}] [expr {$xo - 7.69}]] {
    rect m1 [expr {$x - 0.2}] [expr {$yb + 4.545}] [expr {$x + 0.2}] [expr {$bx + 0.2}]
    via1 $x $bx
}
via2 105.0 $bx
via2 105.0 $yx1
rect m3 104.8 $bx 105.2 $yx1

# stack drains up to y and z on metal3, sources to the p-tap
foreach {x y} [list [expr {$xd - 30.76}] $by [expr {$xo - 30.76}] $bz] {
    rect m1 [expr {$x - 0.13}] -69.9 [expr {$x + 0.13}] [expr {$yb - 4.4}]
    stack $x -69.7
    rect m3 [expr {$x - 0.2}] -69.9 [expr {$x + 0.2}] $y
    via2 $x $y
}
foreach x [list [expr {$xd + 30.76}] [expr {$xo + 30.76}]] {
    rect m1 [expr {$x - 0.13}] -70.7 [expr {$x + 0.13}] [expr {$yb - 4.4}]
}
rect psd 17.0 -71.5 142.5 -70.5
rect psc 17.2 -71.3 142.3 -70.7
rect m1 17.0 -71.35 142.5 -70.65
rect m2 0.8 -71.1 142.5 -70.9
foreach x {20.0 119.0 140.0} {via1 $x -71.0}
via2 119.0 -71.0
via2 [left vss] -71.0
rect m3 [expr {[left vss] - 0.2}] -71.2 [expr {[left vss] + 0.2}] -66.0

# ibias to its port on the vbp column
rect m3 2.8 $bi 3.2 -27.0
via2 3.0 $bi

# ---- code register right of the line ----
set rails [code_register master 131.0 2.0 {{1.0 1} {2.0 1} {2.0 2} {2.65 3} {2.05 8} {3.0 12} 12 {2.05 12}} \
    {35.92 37.31 37.09 36.55 35.44 33.20 30.96 17.77 {}}]
load master
lassign $rails xvss xvdd ytop
foreach {x xl y} [list $xvss [left vss] [expr {$ytop + 1.0}] $xvdd [left vddo] [expr {$ytop + 2.0}]] {
    rect m3 [expr {$x - 0.2}] [expr {$ytop - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via3 $x $y
    rect m4 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via3 $xl $y
}

# ---- ports ----
probe vbp m3 [left vbp] -25.5
pin ibias m3 [left vbp] -27.5
pin vdd m3 [left vddo] -65.5
pin vss m3 [left vss] -65.5

select top cell
save master
gds write master.gds
quit -noprompt
