* ----------------------------------------------------------------------------
* bias.spice    wide-swing cascode bias generator
* ----------------------------------------------------------------------------

.subckt bias IREF VBN VBC AVDD VSS

* ----------------------------------------------------------------------------
* Reference sink
* ----------------------------------------------------------------------------
* Keep this device order, because the array's mismatch draws follow it.

xref1    REFD    VBN   REF1_1  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink, 4 series by 4 parallel keeps its W/L
xref2    REF1_1  VBN   REF1_2  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref3    REF1_2  VBN   REF1_3  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref4    REF1_3  VBN   VSS     VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref5    REFD    VBN   REF2_1  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref6    REF2_1  VBN   REF2_2  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref7    REF2_2  VBN   REF2_3  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref8    REF2_3  VBN   VSS     VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref9    REFD    VBN   REF3_1  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref10   REF3_1  VBN   REF3_2  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref11   REF3_2  VBN   REF3_3  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref12   REF3_3  VBN   VSS     VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref13   REFD    VBN   REF4_1  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref14   REF4_1  VBN   REF4_2  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref15   REF4_2  VBN   REF4_3  VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xref16   REF4_3  VBN   VSS     VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink

* The reference cascode sees only VBN - REFD, about 90 mV at ff_hot, and runs
* in triode there. Drawing it at twice the unit's W keeps REFD near the array's
* sink drains, which holds the full-scale error within 0.6 % at every corner.
xrefcas  IREF    VBC   REFD    VSS   sg13_lv_nmos  w=4u     l=0.5u   ng=1   $ twice the unit cascode, less triode at ff_hot

* The sink gates (VBN) and the cascode drain (IREF) are one net, the
* mirror's diode connection. A subcircuit cannot short two of its own pins,
* so the level above joins them, and the bias generator is never used alone.

* ----------------------------------------------------------------------------
* Cascode bias branch
* ----------------------------------------------------------------------------
* The copy has no cascode on VBC, because one there would give the branch a
* zero-current state with VBC at VSS.

xcopy1   PMIR    VBN   COPY1   VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ four unit sinks in series, 1 uA
xcopy2   COPY1   VBN   COPY2   VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xcopy3   COPY2   VBN   COPY3   VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xcopy4   COPY3   VBN   VSS     VSS   sg13_lv_nmos  w=2.5u   l=4u     ng=1   $ unit sink
xpdiode  PMIR    PMIR  AVDD    AVDD  sg13_lv_pmos  w=2u     l=1u     ng=1   $ one finger at 1 uA
xpmir    VBC     PMIR  AVDD    AVDD  sg13_lv_pmos  w=32u    l=1u     ng=16  $ 16 fingers, 16 uA, Vdsat well inside AVDD - VBC

* The sink Vdsat is well above the cascode's Vov, so the VBC diode runs at
* four unit currents to lift the sink drains about 50 mV above Vdsat.
xvbc     VBC     VBC   VSS     VSS   sg13_lv_nmos  w=0.5u   l=0.5u   ng=1   $ quarter of the cascode's W/L, same L for Vth tracking

* ----------------------------------------------------------------------------
* Decoupling
* ----------------------------------------------------------------------------

xcvbn    VBN     VSS   cap_cmim  w=40u  l=40u                              $ 2.4 pF, 2.16 pF at cap_bcs
xcvbc    VBC     VSS   cap_cmim  w=40u  l=40u                              $ 2.4 pF, 2.16 pF at cap_bcs

.ends bias
