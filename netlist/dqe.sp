* ----------------------------------------------------------------------------------------------------
* dqe.sp  Data entry: scaled receiver, entry pair and driver
* ----------------------------------------------------------------------------------------------------
* needs: dqe_rx dqe_pair dqe_drv
.subckt dqe in out vdd vss

xrx  in  r   vdd vss dqe_rx
xe   r   pe  e   vdd vss dqe_pair
xdrv e   out vdd vss dqe_drv

cw_r r vss 2f
cw_e e vss 2f

.ends dqe
