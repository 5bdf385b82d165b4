* pd_check: the phase detector alone (ngspice, plain). Run from benches/ after `make netlists`, beside a copy
* of the kit's .spiceinit:  PDK=ihp-sg13g2 ngspice -b pd_check.sp
* Corner: the three lines below (tt). Slow: mos_ss, 125, 1.14. Fast: mos_ff, -40, 1.26.
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsup=1.2
* Figures:
*   pd_offset_ps      tap4 - tap0 - T at which the decision turns from early to late (bisection, 0.05 ps)
*   pd_window_ps      tap4 - tap0 - T at which it turns back to early (1.2 ps): late holds over (offset, window)
*   sa_errors         StrongARM/SR-latch decisions that differ from a 40-bit pattern on dat (0 expected)
*   chain_errors      w words that differ from the latch decisions, at the best latency (0 expected)
*   chain_latency     that latency: a word's newest decision is taken at the tap0 edge of input cycle
*                     m - latency, where cycle m's clk_r edge makes the ck4 edge (tap0 lags clk_r 0.3 T)
*   pd_power_uw       the detector's supply power during the pattern run
* per = 2.5n is 400 MHz; per = 5n runs it at 200 MHz.
* Sources: 150 ps edges through 200 ohm. The taps come through the master's squaring buffer (sq); clk_r
* comes from rx, ck4 from div4 loaded like the top level.
.param per=2.5n mode=1 skew=0
.include ../build/netlist/rx.sp
.include ../build/netlist/div4.sp
.include ../build/netlist/pd.sp
* the master's squaring buffer (xschem/sq.sch) on each tap
.include ../build/xschem/sq.spice
vsup vdd 0 {vsup}
vpd  vpd 0 {vsup}
vhalf vh 0 {vsup/2}
* the period, read by the control script
vper vp 0 {per*1e9}
* input clock and clk_r
vck sck 0 pulse(0 {vsup} 0.5n 150p 150p {per/2-150p} {per})
rck sck ckin 200
xrxc ckin clk_r vdd 0 rx
cw_clk_r clk_r 0 12f
* the master's entry cell input, until the cell exists: about 5 fF
cw_entry clk_r 0 5f
xdiv clk_r ck4 vdd 0 div4
cw_ck4 ck4 0 18f
* ck4 also clocks 18 code-register flops and the logic's bridge: about 50 fF
cw_ck4load ck4 0 50f
* tap0: clk_r delayed by the entry cell (0.3 T)
vref sref 0 pulse(0 {vsup} {0.5n+0.3*per} 150p 150p {per/2-150p} {per})
rref sref r1 200
xsqr r1 ref vdd 0 sq
cw_tap0 ref 0 3f
* tap4: mode 1, a clock at tap0 + skew (one period + skew); mode 0, a 40-bit pattern of levels, each held
* for one period about a tap0 rising edge (1 = high = early)
vdat1 sd sdm pulse(0 {vsup*mode} {0.5n+0.3*per+skew} 150p 150p {per/2-150p} {per})
vdat0 sdm 0 pwl(
+ 0 {vsup*(1-mode)*1} {1*per} {vsup*(1-mode)*1} {1*per+150p} {vsup*(1-mode)*0} {2*per} {vsup*(1-mode)*0} 
+ {2*per+150p} {vsup*(1-mode)*1} {3*per} {vsup*(1-mode)*1} {3*per+150p} {vsup*(1-mode)*0} 
+ {4*per} {vsup*(1-mode)*0} {4*per+150p} {vsup*(1-mode)*0} {5*per} {vsup*(1-mode)*0} 
+ {5*per+150p} {vsup*(1-mode)*0} {6*per} {vsup*(1-mode)*0} {6*per+150p} {vsup*(1-mode)*1} 
+ {7*per} {vsup*(1-mode)*1} {7*per+150p} {vsup*(1-mode)*0} {8*per} {vsup*(1-mode)*0} 
+ {8*per+150p} {vsup*(1-mode)*0} {9*per} {vsup*(1-mode)*0} {9*per+150p} {vsup*(1-mode)*0} 
+ {10*per} {vsup*(1-mode)*0} {10*per+150p} {vsup*(1-mode)*0} {11*per} {vsup*(1-mode)*0} 
+ {11*per+150p} {vsup*(1-mode)*1} {12*per} {vsup*(1-mode)*1} {12*per+150p} {vsup*(1-mode)*1} 
+ {13*per} {vsup*(1-mode)*1} {13*per+150p} {vsup*(1-mode)*0} {14*per} {vsup*(1-mode)*0} 
+ {14*per+150p} {vsup*(1-mode)*0} {15*per} {vsup*(1-mode)*0} {15*per+150p} {vsup*(1-mode)*0} 
+ {16*per} {vsup*(1-mode)*0} {16*per+150p} {vsup*(1-mode)*1} {17*per} {vsup*(1-mode)*1} 
+ {17*per+150p} {vsup*(1-mode)*0} {18*per} {vsup*(1-mode)*0} {18*per+150p} {vsup*(1-mode)*0} 
+ {19*per} {vsup*(1-mode)*0} {19*per+150p} {vsup*(1-mode)*0} {20*per} {vsup*(1-mode)*0} 
+ {20*per+150p} {vsup*(1-mode)*0} {21*per} {vsup*(1-mode)*0} {21*per+150p} {vsup*(1-mode)*1} 
+ {22*per} {vsup*(1-mode)*1} {22*per+150p} {vsup*(1-mode)*0} {23*per} {vsup*(1-mode)*0} 
+ {23*per+150p} {vsup*(1-mode)*0} {24*per} {vsup*(1-mode)*0} {24*per+150p} {vsup*(1-mode)*0} 
+ {25*per} {vsup*(1-mode)*0} {25*per+150p} {vsup*(1-mode)*0} {26*per} {vsup*(1-mode)*0} 
+ {26*per+150p} {vsup*(1-mode)*1} {27*per} {vsup*(1-mode)*1} {27*per+150p} {vsup*(1-mode)*1} 
+ {28*per} {vsup*(1-mode)*1} {28*per+150p} {vsup*(1-mode)*0} {29*per} {vsup*(1-mode)*0} 
+ {29*per+150p} {vsup*(1-mode)*0} {30*per} {vsup*(1-mode)*0} {30*per+150p} {vsup*(1-mode)*1} 
+ {31*per} {vsup*(1-mode)*1} {31*per+150p} {vsup*(1-mode)*0} {32*per} {vsup*(1-mode)*0} 
+ {32*per+150p} {vsup*(1-mode)*0} {33*per} {vsup*(1-mode)*0} {33*per+150p} {vsup*(1-mode)*0} 
+ {34*per} {vsup*(1-mode)*0} {34*per+150p} {vsup*(1-mode)*1} {35*per} {vsup*(1-mode)*1} 
+ {35*per+150p} {vsup*(1-mode)*0} {36*per} {vsup*(1-mode)*0} {36*per+150p} {vsup*(1-mode)*0} 
+ {37*per} {vsup*(1-mode)*0} {37*per+150p} {vsup*(1-mode)*0} {38*per} {vsup*(1-mode)*0} 
+ {38*per+150p} {vsup*(1-mode)*0} {39*per} {vsup*(1-mode)*0} {39*per+150p} {vsup*(1-mode)*1} 
+ )
rdat sd d1 200
xsqd d1 dat vdd 0 sq
cw_tap4 dat 0 3f
xpd ref dat clk_r ck4 w0 w1 w2 w3 vpd 0 pd
* w0..w3 go to the logic's bridge
cw_w0 w0 0 2f
cw_w1 w1 0 2f
cw_w2 w2 0 2f
cw_w3 w3 0 2f
.option method=trap
.control
set num_threads=1
op
setplot const
let perv=op1.vp*1e-9
let t1stop=0.5e-9+1.9*perv
let t1meas=0.5e-9+1.8*perv
let t2stop=0.5e-9+40.6*perv
let tpa=0.5e-9+8*perv
let tpb=0.5e-9+40*perv
let wlo=0.25*perv
let whi=0.75*perv
setplot const
* ---- offset: skew at which the decision turns late (late above it) ----
let lo=-100e-12
let hi=100e-12
let k=0
while k lt 12
  setplot const
  let mid=(lo+hi)/2
  alterparam skew=$&mid
  reset
  tran 2p $&const.t1stop
  let vhh=v(vh)[0]
  meas tran dl find v(xpd.late) at=$&const.t1meas
  if dl gt vhh
    let const.hi=const.mid
  else
    let const.lo=const.mid
  end
  let const.k=const.k+1
  destroy
end
setplot const
let pd_offset_ps=(lo+hi)/2*1e12
let offflag=0
if (hi gt 99e-12) | (lo lt -99e-12)
  let offflag=1
end
* ---- late window: skew at which it turns back to early, searched over (T/4, 3T/4) ----
let lo=wlo
let hi=whi
let k=0
while k lt 10
  setplot const
  let mid=(lo+hi)/2
  alterparam skew=$&mid
  reset
  tran 2p $&const.t1stop
  let vhh=v(vh)[0]
  meas tran dl find v(xpd.late) at=$&const.t1meas
  if dl gt vhh
    let const.lo=const.mid
  else
    let const.hi=const.mid
  end
  let const.k=const.k+1
  destroy
end
setplot const
let pd_window_ps=(lo+hi)/2*1e12
if (hi gt whi-1e-12) | (lo lt wlo+1e-12)
  let offflag=1
end
* ---- pattern: decisions, chain order and latency, power ----
compose bits values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1
alterparam mode=0
alterparam skew=0
reset
tran 10p $&const.t2stop
let vhh=v(vh)[0]
let perv=const.perv
let dec=vector(40)
let sa_errors=0
let k=0
while k lt 40
  let tk=0.5e-9+(k+0.7)*perv
  meas tran dk find v(xpd.late) at=$&tk
  let dec[k]=dk gt vhh
  if dec[k] eq bits[k]
    let sa_errors=sa_errors+1
  end
  let k=k+1
end
* ck4 rising edges: words read half a period after each
let best=99
let bestlag=-1
let lag=0
while lag lt 6
  let errs=0
  let nw=0
  let j=2
  while j lt 10
    meas tran tc when v(ck4)=$&vhh rise=$&j
    let knew=floor(tc/perv)-lag
    let tw=tc+0.5*perv
    meas tran x0 find v(w0) at=$&tw
    meas tran x1 find v(w1) at=$&tw
    meas tran x2 find v(w2) at=$&tw
    meas tran x3 find v(w3) at=$&tw
    if knew gt 3
      if knew lt 40
        let nw=nw+1
        if (x3 gt vhh) ne dec[knew]
          let errs=errs+1
        end
        if (x2 gt vhh) ne dec[knew-1]
          let errs=errs+1
        end
        if (x1 gt vhh) ne dec[knew-2]
          let errs=errs+1
        end
        if (x0 gt vhh) ne dec[knew-3]
          let errs=errs+1
        end
      end
    end
    let j=j+1
  end
  if errs lt best
    let best=errs
    let bestlag=lag
  end
  let lag=lag+1
end
let chain_errors=best
let chain_latency=bestlag
meas tran ipd avg i(vpd) from=$&const.tpa to=$&const.tpb
let pd_power_uw=-ipd*vhh*2*1e6
echo "pd_offset_ps = $&pd_offset_ps"
echo "pd_window_ps = $&pd_window_ps"
echo "search_at_bound = $&offflag"
echo "sa_errors = $&sa_errors"
echo "chain_errors = $&chain_errors"
echo "chain_latency = $&chain_latency"
echo "words_checked = $&nw"
echo "pd_power_uw = $&pd_power_uw"
.endc
.end
