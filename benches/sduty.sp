sduty: drawn slave with receiver and output buffer, 400 MHz
* ----------------------------------------------------------------------------------------------------
* sduty.sp  Drawn slave: strobe duty into 0.5 pF
* ----------------------------------------------------------------------------------------------------
.param per=2.5n

* supply, bias and the lane's bias current
vdd vdd 0 {vdd}
xbias vbp ibias vdd 0 bias

* The code c0..c8 and its ck4 edge are written in ahead of this body by sduty.py, at the drawn master's
* lock code.

* 50 % strobe through its receiver, the slave and the buffer into one lane's capture flops
vdqs src 0 pulse(0 {vdd} 1.5n 150p 150p {per/2-150p} {per})
rdqs src dqs_in 200
xrx dqs_in dqs_r vdd 0 rx
xs dqs_r sin sout ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vdd 0 slave
xob sout dqs_out vdd 0 obuf
xload dqs_out 0 cap_cmim w=18.2u l=18.2u

.nodeset v(vbp)={vdd-0.6} v(ibias)={vdd-0.6}
.option method=trap rshunt=1e12

.control
set num_threads=1
tran 10p 19n 0 10p
let half = 0.5 * v(vdd)[0]

* high time over period, cycles 4 to 6; a failed meas keeps its old value, so the vectors are dropped first
let high = 0
let span = 0
let r1 = 0
let f1 = 0
let r2 = 0
foreach k 4 5 6
  unlet r1 f1 r2
  meas tran r1 when v(dqs_out)=$&half rise=$k
  meas tran f1 when v(dqs_out)=$&half fall=1 td=$&r1
  meas tran r2 when v(dqs_out)=$&half rise=1 td=$&f1
  let high = high + f1 - r1
  let span = span + r2 - r1
end
let duty = 100 * high / span
echo "duty_pct = $&duty"
.endc
.end
