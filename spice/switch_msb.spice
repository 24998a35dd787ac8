* ----------------------------------------------------------------------------
* switch_msb.spice    eight-finger NMOS current switch pair
* ----------------------------------------------------------------------------

.subckt switch_msb CS GP GN OUTP OUTN VSS

* steering pair
xswitch_p  OUTP  GP  CS  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=8  $ eight LSB fingers, same density and Vgs at 32 uA
xswitch_n  OUTN  GN  CS  VSS  sg13_lv_nmos  w=8u  l=0.13u  ng=8  $ same as xswitch_p

.ends switch_msb
