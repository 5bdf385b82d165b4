* ----------------------------------------------------------------------------------------------------
* obuf.sp  Strobe output buffer into the capture flops
* ----------------------------------------------------------------------------------------------------
* needs: obuf_in obuf_drv
.subckt obuf in out vdd vss

* first stage and taper
xin  in  o1  vdd vss obuf_in
xdrv o1  out vdd vss obuf_drv

* first-stage wire
cw_o1 o1 vss 1f

.ends obuf
