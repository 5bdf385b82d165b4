pd_chain
* ----------------------------------------------------------------------------------------------------
* pd_chain.sp  Phase detector decisions through the word chain
* ----------------------------------------------------------------------------------------------------
.param per=2.5n duty=0.45

* supplies
vdd  vdd 0 {vdd}
vpd  vpd 0 {vdd}
vhalf vh 0 {vdd/2}
vper vp  0 {per*1e9}

* clock, clk_r, ck4
* cw_ck4load stands in for the clock pins of the code registers and the logic on ck4.
vck sck 0 pulse(0 {vdd} 0.5n 150p 150p {duty*per-150p} {per})
rck sck ckin 200
xrxc ckin clk_r vdd 0 rx
xdiv clk_r ck4 vdd 0 div4
cw_ck4load ck4 0 50f

* taps
* The master's E, C1, L, bias and their wires (tap_fixture, cut from the master by deck.py); C1 at N = 182,
* the typical 400 MHz lock code (switch gates active low). tap4 comes from a cell's restoring pair.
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

* tap4: a 40-bit pattern of levels, one a period (1 = high = early)
vdat sd 0 pwl(0 {1*vdd} {1*per} {1*vdd} {1*per+150p} {0*vdd} {2*per} {0*vdd} {2*per+150p} {1*vdd}
+ {3*per} {1*vdd} {3*per+150p} {0*vdd} {4*per} {0*vdd} {4*per+150p} {0*vdd}
+ {5*per} {0*vdd} {5*per+150p} {0*vdd} {6*per} {0*vdd} {6*per+150p} {1*vdd}
+ {7*per} {1*vdd} {7*per+150p} {0*vdd} {8*per} {0*vdd} {8*per+150p} {0*vdd}
+ {9*per} {0*vdd} {9*per+150p} {0*vdd} {10*per} {0*vdd} {10*per+150p} {0*vdd}
+ {11*per} {0*vdd} {11*per+150p} {1*vdd} {12*per} {1*vdd} {12*per+150p} {1*vdd}
+ {13*per} {1*vdd} {13*per+150p} {0*vdd} {14*per} {0*vdd} {14*per+150p} {0*vdd}
+ {15*per} {0*vdd} {15*per+150p} {0*vdd} {16*per} {0*vdd} {16*per+150p} {1*vdd}
+ {17*per} {1*vdd} {17*per+150p} {0*vdd} {18*per} {0*vdd} {18*per+150p} {0*vdd}
+ {19*per} {0*vdd} {19*per+150p} {0*vdd} {20*per} {0*vdd} {20*per+150p} {0*vdd}
+ {21*per} {0*vdd} {21*per+150p} {1*vdd} {22*per} {1*vdd} {22*per+150p} {0*vdd}
+ {23*per} {0*vdd} {23*per+150p} {0*vdd} {24*per} {0*vdd} {24*per+150p} {0*vdd}
+ {25*per} {0*vdd} {25*per+150p} {0*vdd} {26*per} {0*vdd} {26*per+150p} {1*vdd}
+ {27*per} {1*vdd} {27*per+150p} {1*vdd} {28*per} {1*vdd} {28*per+150p} {0*vdd}
+ {29*per} {0*vdd} {29*per+150p} {0*vdd} {30*per} {0*vdd} {30*per+150p} {1*vdd}
+ {31*per} {1*vdd} {31*per+150p} {0*vdd} {32*per} {0*vdd} {32*per+150p} {0*vdd}
+ {33*per} {0*vdd} {33*per+150p} {0*vdd} {34*per} {0*vdd} {34*per+150p} {1*vdd}
+ {35*per} {1*vdd} {35*per+150p} {0*vdd} {36*per} {0*vdd} {36*per+150p} {0*vdd}
+ {37*per} {0*vdd} {37*per+150p} {0*vdd} {38*per} {0*vdd} {38*per+150p} {0*vdd}
+ {39*per} {0*vdd} {39*per+150p} {1*vdd})
xc4 sd p4 n4 vdd 0 pair

* detector
xpd tap0 tap4 clk_r ck4 w0 w1 w2 w3 vpd 0 pd
cw_w0 w0 0 2f
cw_w1 w1 0 2f
cw_w2 w2 0 2f
cw_w3 w3 0 2f

* Without the nodeset, gmin stepping leaves vbp tens of mV off and it drifts through the run.
.nodeset v(xt.vbp)={vdd-0.6}
* The detector's dynamic nodes and the flops' inner nodes have no DC path: at ss and -40 C gmin stepping
* failed without rshunt, and only source stepping reached the operating point.
.option method=trap rshunt=1e12
.control
set num_threads=1
tran 5p 20p
setplot const
let wall0=`date +%s`
let perv=tran1.v(vp)[0]*1e-9
let vhh=tran1.v(vh)[0]
let tstop=0.5e-9+40.6*perv
let tpa=0.5e-9+8*perv
let tpb=0.5e-9+40*perv
compose bits values 1 0 1 0 0 0 1 0 0 0 0 1 1 0 0 0 1 0 0 0 0 1 0 0 0 0 1 1 0 0 1 0 0 0 1 0 0 0 0 1
tran 5p $&const.tstop
let perv=const.perv
let vhh=const.vhh
let bits=const.bits
let tpa=const.tpa
let tpb=const.tpb

* latch decisions, read after precharge
let dec=vector(40)
let sa_errors=0
let k=0
while k lt 40
  let tk=0.5e-9+(k+0.8)*perv
  meas tran dk find v(xpd.late) at=$&tk
  let dec[k]=dk gt vhh
  if dec[k] eq bits[k]
    let sa_errors=sa_errors+1
  end
  let k=k+1
end

* words against decisions, at each latency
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
meas tran ipd avg i(vpd) from=$&tpa to=$&tpb
let pd_power_uw=-ipd*vhh*2*1e6

* ---- figures ----
echo "sa_errors = $&sa_errors"
echo "chain_errors = $&best"
echo "chain_latency = $&bestlag"
echo "words_checked = $&nw"
echo "pd_power_uw = $&pd_power_uw"
let wall1=`date +%s`
let wall_s=wall1-const.wall0
echo "wall_s = $&wall_s"
.endc
.end
