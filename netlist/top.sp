* ----------------------------------------------------------------------------------------------------
* top.sp  Analog top: blocks joined, one supply a block group
* ----------------------------------------------------------------------------------------------------
* needs: rx master slave pd div4 obuf dqe
.subckt strobe_analog clk_in dqs_in dqs_out dq_in dq_out0 dq_out1 dq_out2 dq_out3 dq_out4 dq_out5 dq_out6
+ dq_out7 ck4 w0 w1 w2 w3 c0 c1 c2 c3 c4 c5 c6 c7 c8 sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 vrx vmaster vslave
+ vpd vdiv vobuf vdqe vss

* clock path
xrxc  clk_in clk_r vrx vss rx
xm    clk_r tap0 tap4 ck4 ibias c0 c1 c2 c3 c4 c5 c6 c7 c8 vmaster vss master
xpd   tap0 tap4 clk_r ck4 w0 w1 w2 w3 vpd vss pd
xdiv  clk_r ck4 vdiv vss div4

* strobe path, on the slave code of the update windows
xrxs  dqs_in dqs_r vrx vss rx
xs    dqs_r sin sout ck4 ibias sc0 sc1 sc2 sc3 sc4 sc5 sc6 sc7 sc8 vslave vss slave
xob   sout dqs_out vobuf vss obuf

* data paths
xq0   dq_in dq_out0 vdqe vss dqe
xq1   dq_in dq_out1 vdqe vss dqe
xq2   dq_in dq_out2 vdqe vss dqe
xq3   dq_in dq_out3 vdqe vss dqe
xq4   dq_in dq_out4 vdqe vss dqe
xq5   dq_in dq_out5 vdqe vss dqe
xq6   dq_in dq_out6 vdqe vss dqe
xq7   dq_in dq_out7 vdqe vss dqe

* capture flop inputs
xfn0  vss dq_out0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp0  vdqe dq_out0 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn1  vss dq_out1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp1  vdqe dq_out1 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn2  vss dq_out2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp2  vdqe dq_out2 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn3  vss dq_out3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp3  vdqe dq_out3 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn4  vss dq_out4 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp4  vdqe dq_out4 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn5  vss dq_out5 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp5  vdqe dq_out5 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn6  vss dq_out6 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp6  vdqe dq_out6 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1
xfn7  vss dq_out7 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 m=1
xfp7  vdqe dq_out7 vdqe vdqe sg13_lv_pmos w=0.64u l=0.13u ng=1 m=1

* wires
cw_clk_r clk_r vss 12f
cw_dqs_r dqs_r vss 4f
cw_tap0  tap0  vss 3f
cw_tap4  tap4  vss 3f
cw_ck4   ck4   vss 18f
cw_ibias ibias vss 20f
cw_dq0   dq_out0 vss 5f
cw_dq1   dq_out1 vss 5f
cw_dq2   dq_out2 vss 5f
cw_dq3   dq_out3 vss 5f
cw_dq4   dq_out4 vss 5f
cw_dq5   dq_out5 vss 5f
cw_dq6   dq_out6 vss 5f
cw_dq7   dq_out7 vss 5f
cw_dq_in dq_in vss 20f

.ends strobe_analog
