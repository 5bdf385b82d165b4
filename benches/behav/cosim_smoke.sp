* ----------------------------------------------------------------------------------------------------
* cosim_smoke.sp  Controller through d_cosim at 100 MHz ck4
* ----------------------------------------------------------------------------------------------------
* Run beside strobe_cosim.so. Inputs change mid-cycle, away from the ck4 edges at 10 ns * k.
* Expected: ladder 368 320 272 248 224 while early; the first late word after an early stops the search
* at 224 (240 ns) and tracking climbs one unit a cycle through the carries to the 399 clamp (1.98 us);
* fail at the 16th push, the first taken at 398 (2.13 us, parked at 368); the restart write is acknowledged
* on its third edge (2.33 us): park, lol 1, fail 0. The update grant stays low, so the slave code holds 368.
* The request rises once tracking starts (250 ns) and is withdrawn at the fail; lane ready stays low.
* The power-on reset and the logic reset are one source.

.option method=trap

* ---- analog stimulus (bench sources, 50 ps edges)
vck   ck4_a   0 pulse(0 1.2 0 50p 50p 4.95n 10n)
vrst  rst_a   0 pwl(0 0 25n 0 25.05n 1.2)
vpdw  pdw_a   0 pwl(0 0 205n 0 205.05n 1.2)
vwreq wreq_a  0 pwl(0 0 2.305u 0 2.30505u 1.2)
vone  one_a   0 dc 1.2
vzero zero_a  0 dc 0

* ---- into the digital domain
.model a2d adc_bridge(in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p)
abrin [ck4_a rst_a pdw_a wreq_a one_a zero_a] [ck4 rst_n pdw wreq one zero] a2d

* ---- the logic: din and dout listed most significant bit first
*   din  = {por_n, upd_ack, wdata[7:0], waddr[2:0], wreq, pdw[3:0], rst_n, ck4}   (wdata 0x03, waddr 0)
*   dout = {lane_ready, upd_req, scode[8:0], state[2:0], wack, fail, lol, lock, code[8:0]}
.model ctrl d_cosim(simulation="./strobe_cosim.so" delay=20p)
actrl [rst_n zero zero zero zero zero zero zero one one zero zero zero wreq pdw pdw pdw pdw rst_n ck4]
+     [ready ureq s8 s7 s6 s5 s4 s3 s2 s1 s0 st2 st1 st0 wack fail lol lock c8 c7 c6 c5 c4 c3 c2 c1 c0] ctrl

* ---- back to voltages for the measurements
.model d2a dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p)
abrout [st2 st1 st0 wack fail lol lock c8 c7 c6 c5 c4 c3 c2 c1 c0]
+      [st2_a st1_a st0_a wack_a fail_a lol_a lock_a c8_a c7_a c6_a c5_a c4_a c3_a c2_a c1_a c0_a] d2a
abrupd [ready ureq s8 s7 s6 s5 s4 s3 s2 s1 s0]
+      [ready_a ureq_a s8_a s7_a s6_a s5_a s4_a s3_a s2_a s1_a s0_a] d2a

.control
set num_threads=1
tran 10p 2.5u
let n = (48*(v(c6_a) + 2*v(c7_a) + 4*v(c8_a)) + v(c0_a) + 2*v(c1_a) + 4*v(c2_a) + 8*v(c3_a) + 16*v(c4_a) + 32*v(c5_a))/1.2
let st = (v(st0_a) + 2*v(st1_a) + 4*v(st2_a))/1.2
let ns = (48*(v(s6_a) + 2*v(s7_a) + 4*v(s8_a)) + v(s0_a) + 2*v(s1_a) + 4*v(s2_a) + 8*v(s3_a) + 16*v(s4_a) + 32*v(s5_a))/1.2
* A failed meas keeps the value it had: start each at -1, which no check accepts.
let n_reset = -1
let n_s1 = -1
let n_s2 = -1
let n_s3 = -1
let n_s4 = -1
let n_turn = -1
let n_slew = -1
let n_carry = -1
let n_clamp = -1
let st_clamp = -1
let n_fail = -1
let st_fail = -1
let st_end = -1
let fail_end = -1
let lol_end = -1
let wack_end = -1
let t_fail = -1
let t_wack = -1
let ns_end = -1
let ureq_search = -1
let ureq_end = -1
let ureq_fail = -1
let ready_max = -1
* N after each ladder step (codes change 20 ps after the edges at 80, 120, ... ns)
meas tran n_reset find n at=35n
meas tran n_s1 find n at=85n
meas tran n_s2 find n at=125n
meas tran n_s3 find n at=165n
meas tran n_s4 find n at=205n
meas tran n_turn find n at=245n
meas tran n_slew find n at=505n
meas tran n_carry find n at=1005n
meas tran n_clamp find n at=2000n
meas tran st_clamp find st at=2000n
meas tran n_fail find n at=2250n
meas tran st_fail find st at=2250n
meas tran st_end find st at=2490n
meas tran fail_end find v(fail_a) at=2490n
meas tran lol_end find v(lol_a) at=2490n
meas tran wack_end find v(wack_a) at=2490n
meas tran t_fail when v(fail_a)=0.6 rise=1
meas tran t_wack when v(wack_a)=0.6 rise=1
meas tran ns_end find ns at=2490n
meas tran ureq_search find v(ureq_a) at=205n
meas tran ureq_end find v(ureq_a) at=1005n
meas tran ureq_fail find v(ureq_a) at=2250n
meas tran ready_max max v(ready_a) from=30n to=2490n
let ok = 1
if abs(n_reset - 368) > 0.01
  let ok = 0
end
if abs(n_s1 - 320) > 0.01
  let ok = 0
end
if abs(n_s2 - 272) > 0.01
  let ok = 0
end
if abs(n_s3 - 248) > 0.01
  let ok = 0
end
if abs(n_s4 - 224) > 0.01
  let ok = 0
end
if abs(n_turn - 225) > 0.01
  let ok = 0
end
if abs(n_slew - 251) > 0.01
  let ok = 0
end
if abs(n_carry - 301) > 0.01
  let ok = 0
end
if abs(n_clamp - 399) > 0.01
  let ok = 0
end
if abs(st_clamp - 1) > 0.01
  let ok = 0
end
if abs(n_fail - 368) > 0.01
  let ok = 0
end
if abs(st_fail - 5) > 0.01
  let ok = 0
end
if abs(st_end - 4) > 0.01
  let ok = 0
end
if fail_end > 0.6 | fail_end < 0
  let ok = 0
end
if lol_end < 0.6
  let ok = 0
end
if wack_end < 0.6
  let ok = 0
end
if abs(t_fail - 2.13e-6) > 1e-9
  let ok = 0
end
if abs(t_wack - 2.33e-6) > 1e-9
  let ok = 0
end
if abs(ns_end - 368) > 0.01
  let ok = 0
end
if ureq_search > 0.3 | ureq_search < 0
  let ok = 0
end
if ureq_end < 0.9
  let ok = 0
end
if ureq_fail > 0.3 | ureq_fail < 0
  let ok = 0
end
if ready_max > 0.3 | ready_max < 0
  let ok = 0
end
print n_reset n_s1 n_s2 n_s3 n_s4 n_turn n_slew n_carry n_clamp st_clamp n_fail st_fail st_end t_fail t_wack
print ns_end ureq_search ureq_end ureq_fail ready_max
if ok
  echo "cosim_smoke: PASS"
else
  echo "cosim_smoke: FAIL"
end
.endc
.end
