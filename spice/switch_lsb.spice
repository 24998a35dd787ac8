* ----------------------------------------------------------------------------
* switch_lsb.spice    unit NMOS current switch pair
* ----------------------------------------------------------------------------

.subckt switch_lsb CS GP GN OUTP OUTN VSS

* steering pair
xswitch_p  OUTP  GP  CS   VSS  sg13_lv_nmos  w=1u  l=0.26u  ng=1  $ twice the 0.13u length halves the charge that follows the drain
xswitch_n  OUTN  GN  CS   VSS  sg13_lv_nmos  w=1u  l=0.26u  ng=1  $ same finger as xswitch_p

* gate load dummies
xdummy_p   VSS   GP  VSS  VSS  sg13_lv_nmos  w=3u  l=0.26u  ng=3  $ three fingers give GP the MSB pair's load
xdummy_n   VSS   GN  VSS  VSS  sg13_lv_nmos  w=3u  l=0.26u  ng=3  $ three fingers give GN the MSB pair's load

.ends switch_lsb
