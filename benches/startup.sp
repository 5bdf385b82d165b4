* ----------------------------------------------------------------------------------------------------
* startup.sp  Bias start-up after a supply ramp
* ----------------------------------------------------------------------------------------------------

* The supply ramps from 0 to vdd in 100 ns with the input clock and strobe low, so the lines stand still
* while the master's bias (vbp) and the lane's bias (ibias) settle. Each settles when it stays within
* 1 mV of its value at 12 us, about 0.3 % of the unit current.

* Gear integration: trap stalled on the receiver while the supply ramped from 0 (fast corner).
.option method=gear

* supply and inputs
vdd vdd 0 pwl(0 0 100n {vdd})
vck  ck4 0 0
vclk clk_in 0 0
vdqs dqs_in 0 0

* master and one lane at the power-on code (7, 32): N = 368
vhi hi 0 pwl(0 0 100n {vdd})
xrxc clk_in clk_r vdd 0 rx
xm clk_r tap0 tap4 ck4 ibias hi hi hi hi hi hi hi 0 0 vdd 0 master
xrxs dqs_in dqs_r vdd 0 rx
xs dqs_r sin sout ck4 ibias hi hi hi hi hi hi hi 0 0 vdd 0 slave

.control
set num_threads=1
save v(xm.vbp) v(ibias)
tran 1n 12u 0 5n uic
meas tran vbp_end find v(xm.vbp) at=12u
meas tran lane_end find v(ibias) at=12u
meas tran vbp_1us find v(xm.vbp) at=1u
meas tran vbp_2us find v(xm.vbp) at=2u
meas tran vbp_3us find v(xm.vbp) at=3u
meas tran lane_2us find v(ibias) at=2u
meas tran lane_3us find v(ibias) at=3u

* last time outside 1 mV, from above or below
let vhi_t = vbp_end + 1m
let vlo_t = vbp_end - 1m
let lhi_t = lane_end + 1m
let llo_t = lane_end - 1m
let t_vbp = 0.1u
let t_lane = 0.1u
meas tran a1 when v(xm.vbp)=$&vhi_t cross=last
meas tran a2 when v(xm.vbp)=$&vlo_t cross=last
meas tran b1 when v(ibias)=$&lhi_t cross=last
meas tran b2 when v(ibias)=$&llo_t cross=last
if a1 > t_vbp
  let t_vbp = a1
end
if a2 > t_vbp
  let t_vbp = a2
end
if b1 > t_lane
  let t_lane = b1
end
if b2 > t_lane
  let t_lane = b2
end
let vbp_settle_us = t_vbp * 1e6
let lane_settle_us = t_lane * 1e6
let vbp_1us_mv = (vbp_1us - vbp_end) * 1e3
let vbp_2us_mv = (vbp_2us - vbp_end) * 1e3
let vbp_3us_mv = (vbp_3us - vbp_end) * 1e3
let lane_2us_mv = (lane_2us - lane_end) * 1e3
let lane_3us_mv = (lane_3us - lane_end) * 1e3
echo "vbp_settle_us = $&vbp_settle_us"
echo "lane_settle_us = $&lane_settle_us"
echo "vbp_1us_mv = $&vbp_1us_mv"
echo "vbp_2us_mv = $&vbp_2us_mv"
echo "vbp_3us_mv = $&vbp_3us_mv"
echo "lane_2us_mv = $&lane_2us_mv"
echo "lane_3us_mv = $&lane_3us_mv"
.endc
.end
