* merge_schematic.spice    two-device case for scripts/merge_fingers.py
.subckt pair CS GP OUTP VSS
xswitch_p  OUTP  GP  CS   VSS  sg13_lv_nmos  w=2u  l=0.13u  ng=2
xdummy_p   VSS   GP  VSS  VSS  sg13_lv_nmos  w=1u  l=0.13u  ng=1
.ends pair
