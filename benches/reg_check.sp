reg_check
* ----------------------------------------------------------------------------------------------------
* reg_check.sp  Master code register: bit skew, clock load, hold
* ----------------------------------------------------------------------------------------------------
.include sg13g2_stdcell.spice

* ck4 rises (mid-rail) at 2, 12 and 22 ns (100 MHz), then at 62 ns (25 MHz). The code alternates between
* 207 and 192, which differ in all nine bits, with 40 ps ramps, so every edge from the second on is a step
* of all nine bits. The first two changes come 20 ps after an edge, as the logic's outputs come out of
* d_cosim (hold); the last comes 0.3 ns before its edge, as the line bench sets its codes (setup).

* supplies and references
vdd vdd 0 {vdd}
vhalf vh 0 {vdd/2}

* ck4: 100 ps ramps through 200 ohm, one source for the master, one for a kit flop
vck  cks  0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 11.95n 0 12.05n {vdd} 16.95n {vdd}
+ 17.05n 0 21.95n 0 22.05n {vdd} 41.95n {vdd} 42.05n 0 61.95n 0 62.05n {vdd} 66n {vdd})
rck  cks  ck4  200
vckk ckks 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 11.95n 0 12.05n {vdd} 16.95n {vdd}
+ 17.05n 0 21.95n 0 22.05n {vdd} 41.95n {vdd} 42.05n 0 61.95n 0 62.05n {vdd} 66n {vdd})
rckk ckks ck4k 200

* code: 207 is 011 111111 (c8..c0), 192 is 100 000000
vhi  hi 0 pwl(0 {vdd} 2.02n {vdd} 2.06n 0 12.02n 0 12.06n {vdd} 61.7n {vdd} 61.74n 0)
bsw  lo 0 v = {vdd} - v(hi)
xm 0 tap0 tap4 ck4 ibias hi hi hi hi hi hi hi hi lo vdd 0 master

* reference clock load: nine kit flops (sg13g2_dfrbpq_1), one simulated, reset off
xk qk ck4k 0 vdd vdd 0 sg13g2_dfrbpq_1

.option method=trap rshunt=1e12
.control
set num_threads=1
save v(vh) v(ck4) vck#branch vckk#branch v(xm.g0) v(xm.g1) v(xm.g2) v(xm.g3) v(xm.g4) v(xm.g5) v(xm.g6) v(xm.g7) v(xm.g8)
tran 1p 66n 0 10p
let vmid = v(vh)[0]
let vrail = 2 * vmid

* edges and the level of g0..g7 after each (g8 is the opposite)
let tedge = vector(4)
compose glevel values 0 1 0 1
let k = 0
while k < 4
  let tx = -1
  let kk = k + 1
  meas tran tx when v(ck4)=$&vmid rise=$&kk
  if tx < 0
    echo "error: ck4 edge $&kk not found"
  end
  let tedge[$&k] = tx
  let k = k + 1
end

* code taken at each edge and held up to the next
let errors = 0
let k = 0
while k < 4
  let tafter = tedge[$&k] + 3e-9
  let tbefore = tedge[$&k] - 0.2e-9
  foreach b 0 1 2 3 4 5 6 7 8
    let want = glevel[$&k] * vrail
    if $b eq 8
      let want = vrail - want
    end
    let gx = -1
    meas tran gx find v(xm.g$b) at=$&tafter
    if abs(gx - want) > vmid / 2
      let errors = errors + 1
    end
    if k > 0
      let gx = -1
      meas tran gx find v(xm.g$b) at=$&tbefore
      if abs(gx - (vrail - want)) > vmid / 2
        let errors = errors + 1
      end
    end
  end
  let k = k + 1
end

* skew and delay at each step of all nine bits
let skew = 0
let delay = 0
let k = 1
while k < 4
  let tfirst = 1
  let tlast = 0
  let td0 = tedge[$&k]
  foreach b 0 1 2 3 4 5 6 7 8
    let tx = -1
    meas tran tx when v(xm.g$b)=$&vmid cross=1 td=$&td0
    if tx < td0
      echo "error: g$b gave no edge after ck4 edge $&k"
      let errors = errors + 1
    else
      let dt = (tx - td0) * 1e12
      echo "g$b after edge $&k: $&dt ps"
      if tx < tfirst
        let tfirst = tx
      end
      if tx > tlast
        let tlast = tx
      end
    end
  end
  if tlast - tfirst > skew
    let skew = tlast - tfirst
  end
  if tlast - td0 > delay
    let delay = tlast - td0
  end
  let k = k + 1
end

* g held through the 40 ns cycle at 25 MHz
let droop = 0
let th0 = tedge[2] + 2e-9
let th1 = tedge[3] - 0.1e-9
foreach b 0 1 2 3 4 5 6 7 8
  let px = -1
  meas tran px pp v(xm.g$b) from=$&th0 to=$&th1
  if px < 0
    echo "error: g$b hold window not measured"
    let errors = errors + 1
  end
  if px > droop
    let droop = px
  end
end

* ck4 charge over one rising edge
let tq0 = tedge[1] - 0.2e-9
let tq1 = tedge[1] + 1.5e-9
meas tran qreg integ i(vck) from=$&tq0 to=$&tq1
meas tran qkit integ i(vckk) from=$&tq0 to=$&tq1
let ck4_load_ff = abs(qreg) / vrail * 1e15
let ck4_load_kit_ff = 9 * abs(qkit) / vrail * 1e15

let bit_skew_ps = skew * 1e12
let clk_to_g_ps = delay * 1e12
let hold_droop_mv = droop * 1e3
let code_errors = errors
echo "bit_skew_ps = $&bit_skew_ps"
echo "clk_to_g_ps = $&clk_to_g_ps"
echo "code_errors = $&code_errors"
echo "hold_droop_mv = $&hold_droop_mv"
echo "ck4_load_ff = $&ck4_load_ff"
echo "ck4_load_kit_ff = $&ck4_load_kit_ff"
.endc
.end
