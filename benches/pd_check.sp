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
*   chain_latency     that latency, in input cycles (newest decision in a word against the ck4 edge)
*   pd_power_uw       the detector's supply power at 400 MHz during the pattern run
* Sources: 150 ps edges through 200 ohm. The taps come through two-inverter squaring buffers (the rx cell
* stands in for the master's sq buffer); clk_r comes from rx, ck4 from div4 loaded like the top level.
.param per=2.5n mode=1 skew=0
.include ../build/netlist/rx.sp
.include ../build/netlist/div4.sp
.include ../build/netlist/pd.sp
vsup vdd 0 {vsup}
vpd  vpd 0 {vsup}
vhalf vh 0 {vsup/2}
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
xsqr r1 ref vdd 0 rx
cw_tap0 ref 0 3f
* tap4: mode 1, a clock at tap0 + skew (one period + skew); mode 0, a 40-bit pattern of levels, each held
* for one period centred on a tap0 rising edge (1 = high = early)
vdat1 sd sdm pulse(0 {vsup*mode} {0.5n+0.3*per+skew} 150p 150p {per/2-150p} {per})
vdat0 sdm 0 pwl(
+ 0n {vsup*(1-mode)*0} 0.15n {vsup*(1-mode)*1} 2.5n {vsup*(1-mode)*1} 2.65n {vsup*(1-mode)*0} 
+ 5n {vsup*(1-mode)*0} 5.15n {vsup*(1-mode)*1} 7.5n {vsup*(1-mode)*1} 7.65n {vsup*(1-mode)*0} 
+ 10n {vsup*(1-mode)*0} 10.15n {vsup*(1-mode)*0} 12.5n {vsup*(1-mode)*0} 12.65n {vsup*(1-mode)*0} 
+ 15n {vsup*(1-mode)*0} 15.15n {vsup*(1-mode)*1} 17.5n {vsup*(1-mode)*1} 17.65n {vsup*(1-mode)*0} 
+ 20n {vsup*(1-mode)*0} 20.15n {vsup*(1-mode)*0} 22.5n {vsup*(1-mode)*0} 22.65n {vsup*(1-mode)*0} 
+ 25n {vsup*(1-mode)*0} 25.15n {vsup*(1-mode)*0} 27.5n {vsup*(1-mode)*0} 27.65n {vsup*(1-mode)*1} 
+ 30n {vsup*(1-mode)*1} 30.15n {vsup*(1-mode)*1} 32.5n {vsup*(1-mode)*1} 32.65n {vsup*(1-mode)*0} 
+ 35n {vsup*(1-mode)*0} 35.15n {vsup*(1-mode)*0} 37.5n {vsup*(1-mode)*0} 37.65n {vsup*(1-mode)*0} 
+ 40n {vsup*(1-mode)*0} 40.15n {vsup*(1-mode)*1} 42.5n {vsup*(1-mode)*1} 42.65n {vsup*(1-mode)*0} 
+ 45n {vsup*(1-mode)*0} 45.15n {vsup*(1-mode)*0} 47.5n {vsup*(1-mode)*0} 47.65n {vsup*(1-mode)*0} 
+ 50n {vsup*(1-mode)*0} 50.15n {vsup*(1-mode)*0} 52.5n {vsup*(1-mode)*0} 52.65n {vsup*(1-mode)*1} 
+ 55n {vsup*(1-mode)*1} 55.15n {vsup*(1-mode)*0} 57.5n {vsup*(1-mode)*0} 57.65n {vsup*(1-mode)*0} 
+ 60n {vsup*(1-mode)*0} 60.15n {vsup*(1-mode)*0} 62.5n {vsup*(1-mode)*0} 62.65n {vsup*(1-mode)*0} 
+ 65n {vsup*(1-mode)*0} 65.15n {vsup*(1-mode)*1} 67.5n {vsup*(1-mode)*1} 67.65n {vsup*(1-mode)*1} 
+ 70n {vsup*(1-mode)*1} 70.15n {vsup*(1-mode)*0} 72.5n {vsup*(1-mode)*0} 72.65n {vsup*(1-mode)*0} 
+ 75n {vsup*(1-mode)*0} 75.15n {vsup*(1-mode)*1} 77.5n {vsup*(1-mode)*1} 77.65n {vsup*(1-mode)*0} 
+ 80n {vsup*(1-mode)*0} 80.15n {vsup*(1-mode)*0} 82.5n {vsup*(1-mode)*0} 82.65n {vsup*(1-mode)*0} 
+ 85n {vsup*(1-mode)*0} 85.15n {vsup*(1-mode)*1} 87.5n {vsup*(1-mode)*1} 87.65n {vsup*(1-mode)*0} 
+ 90n {vsup*(1-mode)*0} 90.15n {vsup*(1-mode)*0} 92.5n {vsup*(1-mode)*0} 92.65n {vsup*(1-mode)*0} 
+ 95n {vsup*(1-mode)*0} 95.15n {vsup*(1-mode)*0} 97.5n {vsup*(1-mode)*0} 97.65n {vsup*(1-mode)*1} 
+ )
rdat sd d1 200
xsqd d1 dat vdd 0 rx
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
* ---- offset: skew at which the decision turns late (late above it) ----
setplot const
let lo=-100e-12
let hi=100e-12
let k=0
while k lt 12
  setplot const
  let mid=(lo+hi)/2
  alterparam skew=$&mid
  reset
  tran 2p 5n
  let vhh=v(vh)[0]
  meas tran dl find v(xpd.late) at=4.8n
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
let lo=0.625e-9
let hi=1.875e-9
let k=0
while k lt 10
  setplot const
  let mid=(lo+hi)/2
  alterparam skew=$&mid
  reset
  tran 2p 5n
  let vhh=v(vh)[0]
  meas tran dl find v(xpd.late) at=4.8n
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
if (hi gt 1.874e-9) | (lo lt 0.626e-9)
  let offflag=1
end
* ---- pattern: decisions, chain order and latency, power ----
compose bits values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1
alterparam mode=0
alterparam skew=0
reset
tran 10p 101.5n
let vhh=v(vh)[0]
let perv=2.5e-9
let dec=vector(40)
let sa_errors=0
let k=0
while k lt 40
  let tk=1.25e-9+k*perv+0.4*perv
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
    let knew=floor((tc-1.25e-9)/perv)-lag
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
meas tran ipd avg i(vpd) from=20n to=100n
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
