* needs: obuf_in obuf_drv
* obuf: the strobe's output buffer, sout -> dqs_out (one lane's capture flops, 0.5 pF, in the bench).
* Four inversions, so dqs_out follows sout. The first stage (obuf_in) is a plain inverter whose threshold is
* a tuned cell's input trip point (R7); the rest (obuf_drv) tapers 0.6u -> 2.4u -> 12u NMOS into the load,
* with rise and fall delays balanced so that it adds under 0.5 % of duty error at every corner.
.subckt obuf in out vdd vss
xin  in  o1  vdd vss obuf_in
xdrv o1  out vdd vss obuf_drv
* first-stage output wire (a few um)
cw_o1 o1 vss 1f
.ends
