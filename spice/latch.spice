* ----------------------------------------------------------------------------
* latch.spice    retiming latch with make-before-break driver
* ----------------------------------------------------------------------------

.subckt latch D CK GP GN DVDD VSS

* ----------------------------------------------------------------------------
* Local clock
* ----------------------------------------------------------------------------
* The master opens only after CKB has risen, one stage after CK has already
* shut the set and reset gates, so a new D cannot leak through on the
* falling edge. The small PMOS of the CKB inverter widens that gap.
xckbn  CKB  CK   VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1    $ fast fall closes the master early
xckbp  CKB  CK   DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1    $ slow rise opens it late
xckdn  CKD  CKB  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xckdp  CKD  CKB  DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Master, transparent while CK is low
* ----------------------------------------------------------------------------
xmtn   D    CKB  M     VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xmtp   D    CKD  M     DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
xmin   MB   M    VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xmip   MB   M    DVDD  DVDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1

* The keeper is ratioed rather than clocked to save two devices. It is long
* and narrow so that the transmission gate overwrites it at ss_cold.
xmkn   M    MB   VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.50u  ng=1
xmkp   M    MB   DVDD  DVDD  sg13_lv_pmos  w=0.15u  l=0.50u  ng=1

* ----------------------------------------------------------------------------
* Set and reset gates, active while CK is high
* ----------------------------------------------------------------------------
* SETB = NAND(CK, M) and RSTB = NAND(CK, MB) are one stage from CK each, so
* GP and GN start at the same delay for either data edge.
xstt   SETB CK   SETX  VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1    $ CK arrives last, next to the output
xstb   SETX M    VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xstc   SETB CK   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
xstd   SETB M    DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
xrtt   RSTB CK   RSTX  VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xrtb   RSTX MB   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xrtc   RSTB CK   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
xrtd   RSTB MB   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Slave, a NAND set-reset latch
* ----------------------------------------------------------------------------
* Q = NAND(SETB, QB) and QB = NAND(RSTB, Q). The drivers take Q and QB,
* which change only with the data. SETB and RSTB return high on every
* falling CK edge, and driving the gates from them pushed GP and GN 40 mV
* above DVDD through the pull-up's gate-drain capacitance.
xqn1   Q    SETB QX    VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1    $ stack of two, drives about 8 fF
xqn2   QX   QB   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xqp1   Q    SETB DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xqp2   Q    QB   DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1    $ holds Q high once SETB returns
xbn1   QB   RSTB QBX   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xbn2   QBX  Q    VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xbp1   QB   RSTB DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xbp2   QB   Q    DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Make-before-break driver
* ----------------------------------------------------------------------------
* GP = NAND(QB, GNS) and GN = NAND(Q, GPS). A gate rises as soon as its
* input falls, but falls only after its partner has passed two sense
* inverters, whose first stage trips late because its NMOS is weak.

* GP side
xgpu   GP   QB   DVDD  DVDD  sg13_lv_pmos  w=3.00u  l=0.13u  ng=2    $ make edge into about 30 fF
xgph   GP   GNS  DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1    $ holds GP high between edges
xgpt   GP   GNS  GPX   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1    $ late input next to the output
xgpb   GPX  QB   VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xs1pn  GPI  GP   VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1    $ weak, so the trip point sits high
xs1pp  GPI  GP   DVDD  DVDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
xs2pn  GPS  GPI  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xs2pp  GPS  GPI  DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1

* GN side
xgnu   GN   Q    DVDD  DVDD  sg13_lv_pmos  w=3.00u  l=0.13u  ng=2
xgnh   GN   GPS  DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
xgnt   GN   GPS  GNX   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xgnb   GNX  Q    VSS   VSS   sg13_lv_nmos  w=1.00u  l=0.13u  ng=1
xs1nn  GNI  GN   VSS   VSS   sg13_lv_nmos  w=0.15u  l=0.13u  ng=1
xs1np  GNI  GN   DVDD  DVDD  sg13_lv_pmos  w=0.60u  l=0.13u  ng=1
xs2nn  GNS  GNI  VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1
xs2np  GNS  GNI  DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1

.ends latch
