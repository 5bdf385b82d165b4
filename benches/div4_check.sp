div4_check
* ----------------------------------------------------------------------------------------------------
* div4_check.sp  Divide-by-four start-up, period and delay
* ----------------------------------------------------------------------------------------------------
.param per=2.5n
* Six copies of rx + div4 run side by side from one 400 MHz source (150 ps edges, 200 ohm), each started
* from a forced state of its dynamic nodes (.ic with uic): all low, all high, all mid-rail, two inconsistent
* sets, and one near mid-rail everywhere. Each ck4 carries the top level's load: 18 fF of wire and about
* 50 fF of flop clock pins (code registers, detector hold register) and the logic's bridge.
vdd vdd 0 {vdd}
vhalf vh 0 {vdd/2}
vlo  vl 0 {vdd*0.2}
vhi  vhh 0 {vdd*0.8}
vs src 0 pulse(0 {vdd} 0.5n 150p 150p {per/2-150p} {per})
rs src ckin 200
* copy 0: all low
xr0 ckin c0 vdd 0 rx
cw_c0 c0 0 17f
xd0 c0 k0 vd4_0 0 div4
cw_k0 k0 0 68f
vd4_0 vd4_0 0 {vdd}
* copy 1: all high
xr1 ckin c1 vdd 0 rx
cw_c1 c1 0 17f
xd1 c1 k1 vd4_1 0 div4
cw_k1 k1 0 68f
vd4_1 vd4_1 0 {vdd}
* copy 2: all mid-rail
xr2 ckin c2 vdd 0 rx
cw_c2 c2 0 17f
xd2 c2 k2 vd4_2 0 div4
cw_k2 k2 0 68f
vd4_2 vd4_2 0 {vdd}
* copy 3: inconsistent 1
xr3 ckin c3 vdd 0 rx
cw_c3 c3 0 17f
xd3 c3 k3 vd4_3 0 div4
cw_k3 k3 0 68f
vd4_3 vd4_3 0 {vdd}
* copy 4: inconsistent 2
xr4 ckin c4 vdd 0 rx
cw_c4 c4 0 17f
xd4 c4 k4 vd4_4 0 div4
cw_k4 k4 0 68f
vd4_4 vd4_4 0 {vdd}
* copy 5: near metastable
xr5 ckin c5 vdd 0 rx
cw_c5 c5 0 17f
xd5 c5 k5 vd4_5 0 div4
cw_k5 k5 0 68f
vd4_5 vd4_5 0 {vdd}
.ic v(xd1.qa)={1*vdd} v(xd1.cb)={1*vdd} v(xd1.qbb)={1*vdd} v(xd1.xa.x)={1*vdd} v(xd1.xa.y)={1*vdd} v(xd1.xb.x)={1*vdd} v(xd1.xb.y)={1*vdd}
.ic v(xd2.qa)={0.5*vdd} v(xd2.cb)={0.5*vdd} v(xd2.qbb)={0.5*vdd} v(xd2.xa.x)={0.5*vdd} v(xd2.xa.y)={0.5*vdd} v(xd2.xb.x)={0.5*vdd} v(xd2.xb.y)={0.5*vdd} v(xd2.xo.a)={0.5*vdd}
.ic v(xd3.qa)={1*vdd} v(xd3.cb)={1*vdd} v(xd3.qbb)={0*vdd} v(xd3.xa.x)={1*vdd} v(xd3.xa.y)={0*vdd} v(xd3.xb.x)={0*vdd} v(xd3.xb.y)={1*vdd}
.ic v(xd4.qa)={0*vdd} v(xd4.cb)={0*vdd} v(xd4.qbb)={1*vdd} v(xd4.xa.x)={0*vdd} v(xd4.xa.y)={1*vdd} v(xd4.xb.x)={1*vdd} v(xd4.xb.y)={0*vdd} v(xd4.xo.a)={1*vdd}
.ic v(xd5.qa)={0.45*vdd} v(xd5.cb)={0.55*vdd} v(xd5.qbb)={0.48*vdd} v(xd5.xa.x)={0.52*vdd} v(xd5.xa.y)={0.5*vdd} v(xd5.xb.x)={0.47*vdd} v(xd5.xb.y)={0.53*vdd} v(xd5.xo.a)={0.5*vdd}
.option method=trap
.control
set num_threads=1
tran 2p 125n uic
let v50=v(vh)[length(v(vh))-1]
let v20=v(vl)[length(v(vl))-1]
let v80=v(vhh)[length(v(vhh))-1]
meas tran tp1 when v(ckin)=$&v50 rise=2
meas tran tp2 when v(ckin)=$&v50 rise=3
let perv=tp2-tp1
let start_failures=0
let first_rise_ns=0
let j=0
while j lt 6
  let tf1=0
  let t2=0
  let t3=0
  let t4=0
  if j eq 0
    meas tran tf1 when v(k0)=$&v50 rise=1
    meas tran t2 when v(k0)=$&v50 rise=2
    meas tran t3 when v(k0)=$&v50 rise=3
    meas tran t4 when v(k0)=$&v50 rise=4
  end
  if j eq 1
    meas tran tf1 when v(k1)=$&v50 rise=1
    meas tran t2 when v(k1)=$&v50 rise=2
    meas tran t3 when v(k1)=$&v50 rise=3
    meas tran t4 when v(k1)=$&v50 rise=4
  end
  if j eq 2
    meas tran tf1 when v(k2)=$&v50 rise=1
    meas tran t2 when v(k2)=$&v50 rise=2
    meas tran t3 when v(k2)=$&v50 rise=3
    meas tran t4 when v(k2)=$&v50 rise=4
  end
  if j eq 3
    meas tran tf1 when v(k3)=$&v50 rise=1
    meas tran t2 when v(k3)=$&v50 rise=2
    meas tran t3 when v(k3)=$&v50 rise=3
    meas tran t4 when v(k3)=$&v50 rise=4
  end
  if j eq 4
    meas tran tf1 when v(k4)=$&v50 rise=1
    meas tran t2 when v(k4)=$&v50 rise=2
    meas tran t3 when v(k4)=$&v50 rise=3
    meas tran t4 when v(k4)=$&v50 rise=4
  end
  if j eq 5
    meas tran tf1 when v(k5)=$&v50 rise=1
    meas tran t2 when v(k5)=$&v50 rise=2
    meas tran t3 when v(k5)=$&v50 rise=3
    meas tran t4 when v(k5)=$&v50 rise=4
  end
  let ok=1
  if abs(t3-t2-4*perv) gt 5e-12
    let ok=0
  end
  if abs(t4-t3-4*perv) gt 5e-12
    let ok=0
  end
  if t2 eq 0
    let ok=0
  end
  if ok eq 0
    let start_failures=start_failures+1
  end
  if tf1*1e9 gt first_rise_ns
    let first_rise_ns=tf1*1e9
  end
  let j=j+1
end
meas tran a1 when v(k0)=$&v50 rise=3
meas tran a2 when v(k0)=$&v50 rise=4
meas tran b1 when v(k0)=$&v50 fall=3
let tq=a1-0.3*perv
meas tran r1 when v(k0)=$&v20 rise=1 from=$&tq
meas tran r2 when v(k0)=$&v80 rise=1 from=$&tq
meas tran f1 when v(k0)=$&v80 fall=1 from=$&a1
meas tran f2 when v(k0)=$&v20 fall=1 from=$&a1
let ck4_period_ns=(a2-a1)*1e9
let ck4_duty_pct=(b1-a1)/(a2-a1)*100
if b1 lt a1
  meas tran b1 when v(k0)=$&v50 fall=4
  let ck4_duty_pct=(b1-a1)/(a2-a1)*100
end
let ck4_rise_ps=(r2-r1)*1e12
let ck4_fall_ps=(f2-f1)*1e12
* the clk_r rising edge that caused ck4's 3rd rise: the last one before it
let tc=a1-perv
meas tran cr when v(c0)=$&v50 rise=1 from=$&tc
let ck4_delay_ps=(a1-cr)*1e12
if ck4_delay_ps lt 0
  let ck4_delay_ps=ck4_delay_ps+perv*1e12
end
let ta=a1-0*perv
let tb=a1+8*perv
meas tran id avg i(vd4_0) from=$&ta to=$&tb
let div4_power_uw=-id*v50*2*1e6
echo "start_failures = $&start_failures"
echo "first_rise_ns = $&first_rise_ns"
echo "ck4_period_ns = $&ck4_period_ns"
echo "ck4_duty_pct = $&ck4_duty_pct"
echo "ck4_rise_ps = $&ck4_rise_ps"
echo "ck4_fall_ps = $&ck4_fall_ps"
echo "ck4_delay_ps = $&ck4_delay_ps"
echo "div4_power_uw = $&div4_power_uw"
.endc
.end
