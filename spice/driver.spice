* ----------------------------------------------------------------------------
* driver.spice    make-before-break switch driver
* ----------------------------------------------------------------------------

.subckt driver Q QB GP GN AVDD VSS

* GP = NAND(QB, GNS) and GN = NAND(Q, GPS). A gate rises as soon as its
* input falls, but falls only after its partner has passed two sense
* inverters. Their delay, more than the first stage's trip point, sets the
* overlap: the rising gate is within 40 mV of AVDD when its partner starts
* to fall at every corner, and a later trip missed 0.6 ns at ss_cold.

* GP side
xgpu   GP   QB   AVDD  AVDD  sg13_lv_pmos  w=3.00u  l=0.13u  ng=2    $ make edge into about 30 fF
xgph   GP   GNS  AVDD  AVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1    $ holds GP high between edges
xgpt   GP   GNS  GPX   VSS   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1    $ late input next to the output
xgpb   GPX  QB   VSS   VSS   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1    $ narrow, light on QB and a gentle break edge
xs1pn  GPI  GP   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xs1pp  GPI  GP   AVDD  AVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xs2pn  GPS  GPI  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xs2pp  GPS  GPI  AVDD  AVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1

* GN side
xgnu   GN   Q    AVDD  AVDD  sg13_lv_pmos  w=3.00u  l=0.13u  ng=2
xgnh   GN   GPS  AVDD  AVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
xgnt   GN   GPS  GNX   VSS   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
xgnb   GNX  Q    VSS   VSS   sg13_lv_nmos  w=0.60u  l=0.13u  ng=1
xs1nn  GNI  GN   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xs1np  GNI  GN   AVDD  AVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xs2nn  GNS  GNI  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xs2np  GNS  GNI  AVDD  AVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1

.ends driver
