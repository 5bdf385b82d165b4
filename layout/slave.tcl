# ----------------------------------------------------------------------------------------------------
# slave.tcl  Slave cell layout in Magic
# ----------------------------------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/slave.tcl
# writes build/layout/slave.gds (and the .mag files beside it).

set here [file dirname [file normalize [info script]]]
source [file join $here tuned.tcl]
set out [file join [file dirname $here] build layout]
file mkdir $out
cd $out
foreach f {tuned.mag slave.mag} {file delete -force $f}
snap internal

# ---- the tuned cell, drawn as for the master ----
tuned_cell tuned 0
save tuned

load slave
set H $::H
box values 0 0 0 0
getcell tuned child 0 0

# supplies and ibias below S to the entry buffer and lane bias
foreach {net x} $::LEFT {
    rect m3 [expr {$x - 0.2}] -36.0 [expr {$x + 0.2}] 0
    rect m3 [expr {$x - 0.2}] $H [expr {$x + 0.2}] [expr {$H + 8.0}]
}

# ---- detector share on sin, at the foot of S as on C2 .. C4 ----
detector_share $::YT

# ---- entry buffer E under S ----
entry_buffer sin
pin sin m3 $::XIO -1.0

# ---- sout on a cell foot with the detector share, as n1 .. n3 ----
# obuf's first stage, the next cell's input, is outside the block.
foot $H sout 16.3
detector_share [expr {$H + $::YT}]
pin sout m3 $::XIO [expr {$H + 1.0}]

# ---- lane bias: decoupling MDEC, four 10/10 um gates, and the diode MDS beside it ----
set yc -22.0
set c [device sg13_lv_pmos 10 10 4]
set xc 40.0
place $c $xc $yc
for {set i 0} {$i <= 4} {incr i} {
    set x [expr {$xc + ($i - 2) * 10.38}]
    rect m1 [expr {$x - 0.13}] [expr {$yc - 6.3}] [expr {$x + 0.13}] [expr {$yc - 4.5}]
}
set xr [expr {$xc + 2 * 10.38 + 0.2}]
rect m1 [expr {[left vddo] - 0.2}] [expr {$yc - 6.3}] $xr [expr {$yc - 6.0}]
rect nsd [expr {$xc - 21.1}] [expr {$yc - 6.31}] [expr {$xc + 21.1}] [expr {$yc - 5.99}]
rect nsc [expr {$xc - 20.9}] [expr {$yc - 6.23}] [expr {$xc + 20.9}] [expr {$yc - 6.07}]
stack [left vddo] [expr {$yc - 6.15}]
stack [left vddi] [expr {$yc - 6.15}]
rect m1 [expr {[left vbp] - 0.2}] [expr {$yc + 5.045}] [expr {$xc + 20.6}] [expr {$yc + 5.345}]
stack [left vbp] [expr {$yc + 5.2}]
rect nwell [expr {$xc - 22.0}] [expr {$yc - 7.0}] [expr {$xc + 22.0}] [expr {$yc + 5.8}]

# MDS: gate row on the plate, drain joined to it, source down to the decoupling's rail
set xm 70.0
set yo -23.93
set xt [lane_pmos $xm $yo 61.5 [expr {$yc + 5.8}]]
rect m1 [expr {$xc + 20.4}] [expr {$yo + 7.045}] [expr {$xm - 6.9}] [expr {$yo + 7.205}]
rect m1 [expr {$xm - 7.32}] [expr {$yo + 6.8}] [expr {$xm - 7.06}] [expr {$yo + 7.1}]
rect m1 [expr {$xc + 20.63}] [expr {$yo - 7.6}] [expr {$xc + 21.0}] [expr {$yc - 6.0}]
rect m1 [expr {$xc + 20.63}] [expr {$yo - 7.6}] [expr {$xm + 7.32}] [expr {$yo - 7.3}]

# ---- code register right of the cell ----
set rails [code_register slave 131.0 2.0 {{0.5 1} {1.0 1} {1.3 1} {1.35 2} {1.6 3} {2.6 4} 4 {1.8 4}} \
    {10.67 11.20 11.14 11.01 10.73 10.17 9.60 4.69 {}}]
load slave
lassign $rails xvss xvdd ytop
for {set k 0} {$k < 9} {incr k} {
    set x [gline $k]
    rect m3 [expr {$x - 0.2}] $H [expr {$x + 0.2}] $ytop
}
foreach {x xl y} [list $xvss [left vss] [expr {$ytop + 1.0}] $xvdd [left vddo] [expr {$ytop + 2.0}]] {
    rect m3 [expr {$x - 0.2}] [expr {$ytop - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via3 $x $y
    rect m4 [expr {$xl - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    via3 $xl $y
    rect m3 [expr {$xl - 0.2}] [expr {$H + 8.0}] [expr {$xl + 0.2}] [expr {$y + 0.2}]
}

# ---- ports ----
pin ibias m3 [left vbp] -16.0
pin vdd m3 [left vddo] -35.5
pin vss m3 [left vss] -35.5

select top cell
save slave
gds write slave.gds
quit -noprompt
