pd_check
* ----------------------------------------------------------------------------------------------------
* pd_check.sp  Phase detector offset, late window and retiming
* ----------------------------------------------------------------------------------------------------
.param per=2.5n duty=0.45 skew=0 pre=0 ramp=300p tb=1n

* supplies
vdd  vdd 0 {vdd}
vpd  vpd 0 {vdd}
vhalf vh 0 {vdd/2}
vper vp  0 {per*1e9}
vdut vdt 0 {duty}
vtb  vtb 0 {tb*1e9}

* clock and clk_r
* The hold register's clock is held low: nothing here reads the word, and the divider would only slow the run.
vck sck 0 pulse(0 {vdd} {tb} 150p 150p {duty*per-150p} {per})
rck sck ckin 200
xrxc ckin clk_r vdd 0 rx
vck4 ck4 0 0

* taps
* The master's E, C1, L, bias and their wires (tap_fixture, cut from the master by deck.py); C1 at N = 182,
* the typical 400 MHz lock code (switch gates active low). tap4 comes from a cell's restoring pair on a
* ramp standing in for stage B's, skew after clk_in's; pre moves the first ramp alone, so the first firing
* can decide against the second.
xt clk_r tap0 tap4 n4 ibias g0 g1 g2 g3 g4 g5 g6 g7 g8 vdd 0 tap_fixture
vg0 g0 0 {vdd}
vg1 g1 0 0
vg2 g2 0 0
vg3 g3 0 {vdd}
vg4 g4 0 {vdd}
vg5 g5 0 0
vg6 g6 0 0
vg7 g7 0 0
vg8 g8 0 {vdd}
vdat sd 0 pwl(0 0
+ {tb+skew+pre} 0 {tb+skew+pre+ramp} {vdd} {tb+skew+pre+per/2} {vdd} {tb+skew+pre+per/2+ramp} 0
+ {tb+skew+per} 0 {tb+skew+per+ramp} {vdd} {tb+skew+1.5*per} {vdd} {tb+skew+1.5*per+ramp} 0
+ {tb+skew+2*per} 0 {tb+skew+2*per+ramp} {vdd} {tb+skew+2.5*per} {vdd} {tb+skew+2.5*per+ramp} 0)
xc4 sd p4 n4 vdd 0 pair

* detector
xpd tap0 tap4 clk_r ck4 w0 w1 w2 w3 vpd 0 pd
cw_w0 w0 0 2f
cw_w1 w1 0 2f
cw_w2 w2 0 2f
cw_w3 w3 0 2f

* Without the nodeset, gmin stepping leaves vbp tens of mV off and it drifts through the run.
.nodeset v(xt.vbp)={vdd-0.6}
* The detector's dynamic nodes and the flops' inner nodes have no DC path: at ss and -40 C every stepping
* method failed without rshunt.
.option method=trap reltol=1e-4 rshunt=1e12
.control
set num_threads=1
tran 10p 20p
setplot const
let wall0=`date +%s`
let vhh=tran1.v(vh)[0]
let perv=tran1.v(vp)[0]*1e-9
let dut=tran1.v(vdt)[0]
let tbv=tran1.v(vtb)[0]*1e-9
let tstop2=tbv+1.75*perv
let tstop3=tbv+2.75*perv

* ---- offset: skew at which the second firing turns late ----
* The sampler's outputs are read just before precharge, so a held SR latch cannot mask the decision. The
* second firing is used because the first follows the operating point rather than a period of the taps. The
* first firing is made early, and the sign of a small-skew case is judged only after the same history.
let offset_ps=0
let window_ps=0
let pearly=-0.25*perv
let lo=-150e-12
let hi=250e-12
let k=0
while k lt 15
  setplot const
  let mid=(lo+hi)/2
  alterparam skew=$&mid
  alterparam pre=$&const.pearly
  reset
  tran 5p $&const.tstop2
  let t0=const.tbv+0.5*const.perv
  meas tran tr when v(tap0)=$&const.vhh rise=1 from=$&t0
  let tq=tr+0.97*const.dut*const.perv
  meas tran ve find v(xpd.en) at=$&tq
  meas tran vl find v(xpd.ln) at=$&tq
  if vl lt ve
    let const.hi=const.mid
  else
    let const.lo=const.mid
  end
  let const.k=const.k+1
  destroy
end
setplot const
let bound=0
if (hi gt 249e-12) | (lo lt -149e-12)
  let bound=1
end
let flip=(lo+hi)/2
let fliplo=lo
let fliphi=hi
alterparam skew=$&flip
alterparam pre=0
reset
tran 5p $&const.tstop2
let t0=const.tbv+0.5*const.perv
meas tran tr when v(tap0)=$&const.vhh rise=1 from=$&t0
let t1=tr-0.5*const.perv
meas tran td when v(tap4)=$&const.vhh rise=1 from=$&t1
let const.offset_ps=(td-tr)*1e12
destroy
setplot const

* ---- late window: where the second firing turns back to early ----
let lo=flip+0.15*perv
let hi=flip+0.85*perv
let wlo=lo
let whi=hi
let k=0
while k lt 5
  setplot const
  let mid=(lo+hi)/2
  alterparam skew=$&mid
  reset
  tran 5p $&const.tstop2
  let t0=const.tbv+0.5*const.perv
  meas tran tr when v(tap0)=$&const.vhh rise=1 from=$&t0
  let tq=tr+0.97*const.dut*const.perv
  meas tran ve find v(xpd.en) at=$&tq
  meas tran vl find v(xpd.ln) at=$&tq
  if vl lt ve
    let const.lo=const.mid
  else
    let const.hi=const.mid
  end
  let const.k=const.k+1
  destroy
end
setplot const
if (hi gt whi-1e-12) | (lo lt wlo+1e-12)
  let bound=1
end
let wmid=(lo+hi)/2
alterparam skew=$&wmid
reset
tran 5p $&const.tstop2
let t0=const.tbv+0.5*const.perv
meas tran tr when v(tap0)=$&const.vhh rise=1 from=$&t0
let t1=tr-0.1*const.perv
meas tran td when v(tap4)=$&const.vhh rise=1 from=$&t1
let const.window_ps=(td-tr)*1e12
destroy
setplot const

* ---- small skews: second firing after an early first one ----
* Each skew lies outside the bisection's last bracket, so it is at least its nominal distance from the flip.
* Cases 6 and 7 follow a late first firing, so the latch also turns from late to early; only their level at
* the retiming edge is judged.
compose dlist values 0.01e-12 0.03e-12 0.1e-12 0.01e-12 0.03e-12 0.1e-12 0.01e-12 0.01e-12
compose slist values 1 1 1 0 0 0 1 0
compose hlist values 1 1 1 1 1 1 0 0
let retime_errors=0
let sign_errors=0
let unresolved=0
let resolve_max_ps=0
let tres=vector(8)
let j=0
while j lt 8
  setplot const
  let sgn=2*slist[j]-1
  let s=fliphi+dlist[j]
  if sgn lt 0
    let s=fliplo-dlist[j]
  end
  let p=-(2*hlist[j]-1)*0.25*perv
  alterparam skew=$&s
  alterparam pre=$&p
  reset
  tran 5p $&const.tstop3
  let t0=const.tbv+0.5*const.perv
  meas tran tr when v(tap0)=$&const.vhh rise=1 from=$&t0
  let tf=tr+0.97*const.dut*const.perv
  meas tran ve find v(xpd.en) at=$&tf
  meas tran vl find v(xpd.ln) at=$&tf
  let islate=vl lt ve
  let vwin=ve
  if islate
    let vwin=vl
  end
  if vwin gt 0.25*const.vhh
    let const.unresolved=const.unresolved+1
    let const.tres[const.j]=const.dut*const.perv
  else
    if islate
      meas tran tx when v(xpd.ln)=$&const.vhh fall=1 from=$&tr
    else
      meas tran tx when v(xpd.en)=$&const.vhh fall=1 from=$&tr
    end
    let const.tres[const.j]=tx-tr
  end
  if const.tres[const.j]*1e12 gt const.resolve_max_ps
    let const.resolve_max_ps=const.tres[const.j]*1e12
  end
  let t2=tr+0.2*const.perv
  meas tran te when v(clk_r)=$&const.vhh rise=1 from=$&t2
  let ta=te-50e-12
  let tb2=te+20e-12
  let tc=te+0.4*const.perv
  meas tran la find v(xpd.late) at=$&ta
  meas tran lb find v(xpd.late) at=$&tb2
  meas tran rr find v(xpd.r) at=$&tc
  let full=2*const.vhh
  let ok=1
  if (la gt 0.1*full) & (la lt 0.9*full)
    let ok=0
  end
  if (lb gt 0.1*full) & (lb lt 0.9*full)
    let ok=0
  end
  if (la gt const.vhh) ne (rr gt const.vhh)
    let ok=0
  end
  if (lb gt const.vhh) ne (rr gt const.vhh)
    let ok=0
  end
  if (rr gt const.vhh) ne islate
    let ok=0
  end
  if ok eq 0
    let const.retime_errors=const.retime_errors+1
  end
  if const.hlist[const.j] gt 0
    if islate ne (const.sgn gt 0)
      let const.sign_errors=const.sign_errors+1
    end
  end
  let const.j=const.j+1
  destroy
end
setplot const
let resolve_001_ps=tres[0]*1e12
if tres[3] gt tres[0]
  let resolve_001_ps=tres[3]*1e12
end

* ---- figures ----
setplot const
echo "offset_ps = $&offset_ps"
echo "late_window_ps = $&window_ps"
echo "search_at_bound = $&bound"
echo "retime_errors = $&retime_errors"
echo "sign_errors = $&sign_errors"
echo "unresolved = $&unresolved"
echo "resolve_001_ps = $&resolve_001_ps"
echo "resolve_max_ps = $&resolve_max_ps"
let wall1=`date +%s`
let wall_s=wall1-const.wall0
echo "wall_s = $&wall_s"
.endc
.end
