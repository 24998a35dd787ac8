* ----------------------------------------------------------------------------
* switch_msb.spice    four-finger NMOS current switch pair
* ----------------------------------------------------------------------------

.subckt switch_msb CS GP GN OUTP OUTN VSS

* steering pair
xswitch_p  OUTP  GP  CS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4  $ half the 0.13u pair's width at twice its length keeps its gate area
xswitch_n  OUTN  GN  CS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4  $ same as xswitch_p

.ends switch_msb
