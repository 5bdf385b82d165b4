* ----------------------------------------------------------------------------------------------------
* mismatch_card.lib  Two mismatch cards in the kit's form
* ----------------------------------------------------------------------------------------------------
.param lv_pmos_delvto_mm = 0.002
.param lv_pmos_dw_mm     = 6e-9
.param lv_pmos_dl_mm     = 3n
.param lv_nmos_dw_mm     = 5e-9

.subckt sg13_lv_pmos d g s b
+ w=0.35u l=0.28u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
.if (as <= 1e-50)
    Nsg13_lv_pmos d g s b lv_pmos_psp
      + w='agauss(w, lv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, lv_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + nf='ng' mult='m'
      + delvto='agauss(0, lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.else
    Nsg13_lv_pmos d g s b lv_pmos_psp
      + w='agauss(w, lv_pmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
      + l='agauss(l, lv_pmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
      + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
      + delvto='agauss(0, lv_pmos_delvto_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'
.endif
.ends

.subckt sg13_lv_nmos d g s b
+ w=0.35u l=0.34u ng=1 m=1 mm_ok=1 as=0 ad=0 pd=0 ps=0 pre_layout=1
Nsg13_lv_nmos d g s b lv_nmos_psp
  + w='agauss(w, lv_nmos_dw_mm, (mm_ok != 1 ? 0 : 1))'
  + l='agauss(l, lv_nmos_dl_mm, (mm_ok != 1 ? 0 : 1))'
  + as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'
  + factuo='agauss(1, 0.005, (mm_ok != 1 ? 0 : 1))'
.ends
