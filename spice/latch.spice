* ----------------------------------------------------------------------------
* latch.spice    master-slave retiming latch
* ----------------------------------------------------------------------------

.subckt latch D CK Q QB DVDD VSS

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
xmip   MB   M    DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1    $ narrow, partly on while D sits below DVDD

* The keeper is clocked and lets go of M while the transmission gate is on,
* so D never has to overpower it. The ratioed keeper of the first cut held M
* at 0.50 V against D = 1.08 V at ss_cold with DVDD at 1.32 V.
xmkn   M    CKD  MKN   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1    $ clock next to M
xmkm   MKN  MB   VSS   VSS   sg13_lv_nmos  w=0.30u  l=0.13u  ng=1    $ beats the gate's leakage when D is above DVDD
xmkp   M    CKB  MKP   DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1
xmkq   MKP  MB   DVDD  DVDD  sg13_lv_pmos  w=0.30u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Set and reset gates, active while CK is high
* ----------------------------------------------------------------------------
* SETB = NAND(CK, M) and RSTB = NAND(CK, MB) are one stage from CK each, so
* GP and GN start at the same delay for either data edge.
xstt   SETB CK   SETX  VSS   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1    $ CK arrives last, next to the output
xstb   SETX M    VSS   VSS   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1
xstc   SETB CK   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
xstd   SETB M    DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
xrtt   RSTB CK   RSTX  VSS   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1
xrtb   RSTX MB   VSS   VSS   sg13_lv_nmos  w=1.50u  l=0.13u  ng=1
xrtc   RSTB CK   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1
xrtd   RSTB MB   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1

* ----------------------------------------------------------------------------
* Slave, a NAND set-reset latch
* ----------------------------------------------------------------------------
* Q = NAND(SETB, QB) and QB = NAND(RSTB, Q). The drivers take Q and QB,
* which change only with the data. SETB and RSTB return high on every
* falling CK edge, and driving the gates from them pushed GP and GN 40 mV
* above DVDD through the pull-up's gate-drain capacitance.
*
* The partner output sits next to the output in each pull-down stack, and
* the set or reset input, high while the latch holds, ties the stack node
* to VSS. With the order reversed that node floated in a cell held off and
* leaked up to 0.65 or 0.90 V by the cell's draws, so the second output
* fell up to 8 ps later at an on step than at an off step.
xqn1   Q    QB   QX    VSS   sg13_lv_nmos  w=2.00u  l=0.13u  ng=1    $ Q and QB each carry a 3u driver input
xqn2   QX   SETB VSS   VSS   sg13_lv_nmos  w=2.00u  l=0.13u  ng=1
xqp1   Q    SETB DVDD  DVDD  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
xqp2   Q    QB   DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1    $ only holds Q high once SETB returns
xbn1   QB   Q    QBX   VSS   sg13_lv_nmos  w=2.00u  l=0.13u  ng=1
xbn2   QBX  RSTB VSS   VSS   sg13_lv_nmos  w=2.00u  l=0.13u  ng=1
xbp1   QB   RSTB DVDD  DVDD  sg13_lv_pmos  w=2.00u  l=0.13u  ng=1
xbp2   QB   Q    DVDD  DVDD  sg13_lv_pmos  w=0.50u  l=0.13u  ng=1

.ends latch
