mline: drawn master at the first search code, 400 MHz
* ----------------------------------------------------------------------------------------------------
* mline.sp  Drawn master: four-cell delay at N = 368
* ----------------------------------------------------------------------------------------------------
.param per=2.5n

* supply, code 368 (coarse 7, fine 32) loaded on one ck4 edge
vdd vdd 0 {vdd}
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vc5 c5 0 {vdd}
vc6 c6 0 {vdd}
vc7 c7 0 {vdd}
vc8 c8 0 {vdd}
vck4 ck4 0 pwl(0 0 0.3n 0 0.35n {vdd} 1.3n {vdd} 1.35n 0)

* clock through its receiver; the detector loads the taps
vclk src 0 pulse(0 {vdd} 1.5n 150p 150p {per/2-150p} {per})
rclk src clk_in 200
xrx clk_in clk_r vdd 0 rx
xm clk_r tap0 tap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0 master
xpd tap0 tap4 clk_r ck4 w0 w1 w2 w3 vdd 0 pd

* Without the nodeset, gmin stepping leaves vbp tens of mV off, and it drifts for hundreds of ns.
.nodeset v(xm.vbp)={vdd-0.6}
* Register bits crossed on the trunks leave ngspice's dynamic gmin and source stepping without an operating
* point at tt; spice3 gmin stepping then source stepping reach it, and the drawn master's figure is unchanged.
.option method=trap rshunt=1e12 gminsteps=200

.control
set num_threads=1
tran 10p 17n 0 10p
let half = 0.5 * v(vdd)[0]

* cells summed, each edge paired with the next edge of the following tap, cycles 4 and 5
* A failed meas keeps its old value: the vectors are dropped first, so that a failure voids the run.
let total = 0
let a0 = 0
let a1 = 0
let a2 = 0
let a3 = 0
let a4 = 0
foreach k 4 5
  unlet a0 a1 a2 a3 a4
  meas tran a0 when v(tap0)=$&half rise=$k
  meas tran a1 when v(xm.n1)=$&half rise=1 td=$&a0
  meas tran a2 when v(xm.n2)=$&half rise=1 td=$&a1
  meas tran a3 when v(xm.n3)=$&half rise=1 td=$&a2
  meas tran a4 when v(tap4)=$&half rise=1 td=$&a3
  let total = total + a4 - a0
end
let search_start = total / 2 * 1e9
echo "search_start_ns = $&search_start"
.endc
.end
