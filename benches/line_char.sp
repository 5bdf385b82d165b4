* line_char: the master line alone (ngspice, plain). Run from benches/ after `make netlists`, beside a copy of
* the kit's .spiceinit:  PDK=ihp-sg13g2 ngspice -b line_char.sp     (line_char.py sweeps corners and codes)
* Corner: the three lines below (tt). Slow: mos_ss, 125, 1.14. Fast: mos_ff, -40, 1.26.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsup=1.2
* Code: N = 48*coarse + fine, coarse = c8c7c6, fine = c5..c0 (1 turns a switch on). Default N = 200 = (4,8).
.param b0=0 b1=0 b2=0 b3=1 b4=0 b5=0 b6=0 b7=0 b8=1
* Input period; ncyc input cycles are simulated after the code is loaded, edge `kk` is measured.
.param per=2.5n ncyc=6 kk=4
* Figures (echoed on one line starting LINE):
*   d4_ns       four-cell delay tap0 -> tap4 on rising edges: the kk-th rising edge of tap4 minus the kk-th of
*               tap0 (the line is quiet before the clock starts, so the k-th edges belong together)
*   d4n_ns      the same on edge kk+1: differs from d4_ns when the line has not settled or lost a pulse
*   rise_ps     one cell (C2, n1 -> n2) on rising edges at vsup/2;  fall_ps the same on falling edges
*   p_mw        the master's supply power over the last input cycles (clock running, code static)
.include ../build/netlist/master.sp
.lib cornerCAP.lib cap_typ
.option method=trap
vsup vdd 0 {vsup}
vm vm 0 {vsup}
* clock: 150 ps edges through 200 ohm into a receiver-like inverter pair (sized like rx: it drives P's input,
* MP1 80u + MN1 100u of gate, with ~60 ps edges)
vck sck 0 pulse(0 {vsup} 2n 150p 150p {per/2-150p} {per})
rck sck ckin 200
xr1n ckb ckin 0 0 sg13_lv_nmos w=2u l=0.13u ng=1 m=1
xr1p ckb ckin vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
xr2n clk ckb 0 0 sg13_lv_nmos w=6u l=0.13u ng=2 m=1
xr2p clk ckb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=4 m=1
* code: DC levels, loaded by two ck4 edges (0.35 ns, 1.15 ns) before the clock starts at 2 ns
vck4 ck4 0 pulse(0 {vsup} 0.3n 50p 50p 0.35n 0.8n 2)
vc0 c0 0 {b0*vsup}
vc1 c1 0 {b1*vsup}
vc2 c2 0 {b2*vsup}
vc3 c3 0 {b3*vsup}
vc4 c4 0 {b4*vsup}
vc5 c5 0 {b5*vsup}
vc6 c6 0 {b6*vsup}
vc7 c7 0 {b7*vsup}
vc8 c8 0 {b8*vsup}
xm clk tap0 tap4 ck4 c0 c1 c2 c3 c4 c5 c6 c7 c8 vm 0 master
* the detector's input load on the taps (two StrongARM input gates, estimated)
cw_tap0 tap0 0 3f
cw_tap4 tap4 0 3f
.csparam vsup={vsup}
.csparam per={per}
.csparam ncyc={ncyc}
.csparam kk={kk}
.control
set num_threads=1
let tstop = 2n + per*ncyc
let tstep = per/250
if tstep > 5p
  let tstep = 5p
end
tran $&tstep $&tstop
let vh = vsup/2
meas tran t0 when v(tap0)=$&vh rise=$&kk
meas tran t4 when v(tap4)=$&vh rise=$&kk
let kn = kk + 1
meas tran t0n when v(tap0)=$&vh rise=$&kn
meas tran t4n when v(tap4)=$&vh rise=$&kn
meas tran r1 when v(xm.n1)=$&vh rise=$&kk
meas tran r2 when v(xm.n2)=$&vh rise=$&kk
meas tran f1 when v(xm.n1)=$&vh fall=$&kk
meas tran f2 when v(xm.n2)=$&vh fall=$&kk
let tp0 = tstop - 2*per
meas tran im avg i(vm) from=$&tp0 to=$&tstop
let d4_ns = (t4 - t0)*1e9
let d4n_ns = (t4n - t0n)*1e9
let rise_ps = (r2 - r1)*1e12
let fall_ps = (f2 - f1)*1e12
let p_mw = -im*vsup*1e3
echo LINE d4_ns=$&d4_ns d4n_ns=$&d4n_ns rise_ps=$&rise_ps fall_ps=$&fall_ps p_mw=$&p_mw
.endc
.end
