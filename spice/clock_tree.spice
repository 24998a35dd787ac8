* ----------------------------------------------------------------------------
* clock_tree.spice    balanced two-level inverter tree to 38 latches
* ----------------------------------------------------------------------------

.subckt clock_tree CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13
+ CK14 CK15 CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28
+ CK29 CK30 CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 DVDD VSS

* ----------------------------------------------------------------------------
* Branch drivers
* ----------------------------------------------------------------------------
* Both drivers sit on the CLK pin (about 35 fF) with no input stage, which
* saves two stages, about 0.2 ns at ss_cold. Each branch carries exactly
* 19 leaves, so the two loads match with no dummy.
xban   CKBA  CLK   VSS   VSS   sg13_lv_nmos  w=4.00u  l=0.13u  ng=2    $ 19 leaves plus 40 fF of wire
xbap   CKBA  CLK   DVDD  DVDD  sg13_lv_pmos  w=8.00u  l=0.13u  ng=4
xbbn   CKBB  CLK   VSS   VSS   sg13_lv_nmos  w=4.00u  l=0.13u  ng=2
xbbp   CKBB  CLK   DVDD  DVDD  sg13_lv_pmos  w=8.00u  l=0.13u  ng=4
xcwba  CKBA  VSS   cparasitic  c=40f
xcwbb  CKBB  VSS   cparasitic  c=40f

* ----------------------------------------------------------------------------
* Leaves, one per latch
* ----------------------------------------------------------------------------
* Every leaf is the same 0.5u/1.0u inverter with 3 fF of local wire, so the
* leaves on one branch arrive together.
xl1n   CK1   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl1p   CK1   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw1   CK1   VSS   cparasitic  c=3f
xl2n   CK2   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl2p   CK2   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw2   CK2   VSS   cparasitic  c=3f
xl3n   CK3   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl3p   CK3   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw3   CK3   VSS   cparasitic  c=3f
xl4n   CK4   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl4p   CK4   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw4   CK4   VSS   cparasitic  c=3f
xl5n   CK5   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl5p   CK5   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw5   CK5   VSS   cparasitic  c=3f
xl6n   CK6   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl6p   CK6   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw6   CK6   VSS   cparasitic  c=3f
xl7n   CK7   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl7p   CK7   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw7   CK7   VSS   cparasitic  c=3f
xl8n   CK8   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl8p   CK8   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw8   CK8   VSS   cparasitic  c=3f
xl9n   CK9   CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl9p   CK9   CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw9   CK9   VSS   cparasitic  c=3f
xl10n  CK10  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl10p  CK10  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw10  CK10  VSS   cparasitic  c=3f
xl11n  CK11  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl11p  CK11  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw11  CK11  VSS   cparasitic  c=3f
xl12n  CK12  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl12p  CK12  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw12  CK12  VSS   cparasitic  c=3f
xl13n  CK13  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl13p  CK13  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw13  CK13  VSS   cparasitic  c=3f
xl14n  CK14  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl14p  CK14  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw14  CK14  VSS   cparasitic  c=3f
xl15n  CK15  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl15p  CK15  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw15  CK15  VSS   cparasitic  c=3f
xl16n  CK16  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl16p  CK16  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw16  CK16  VSS   cparasitic  c=3f
xl17n  CK17  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl17p  CK17  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw17  CK17  VSS   cparasitic  c=3f
xl18n  CK18  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl18p  CK18  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw18  CK18  VSS   cparasitic  c=3f
xl19n  CK19  CKBA  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl19p  CK19  CKBA  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw19  CK19  VSS   cparasitic  c=3f
xl20n  CK20  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl20p  CK20  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw20  CK20  VSS   cparasitic  c=3f
xl21n  CK21  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl21p  CK21  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw21  CK21  VSS   cparasitic  c=3f
xl22n  CK22  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl22p  CK22  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw22  CK22  VSS   cparasitic  c=3f
xl23n  CK23  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl23p  CK23  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw23  CK23  VSS   cparasitic  c=3f
xl24n  CK24  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl24p  CK24  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw24  CK24  VSS   cparasitic  c=3f
xl25n  CK25  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl25p  CK25  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw25  CK25  VSS   cparasitic  c=3f
xl26n  CK26  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl26p  CK26  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw26  CK26  VSS   cparasitic  c=3f
xl27n  CK27  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl27p  CK27  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw27  CK27  VSS   cparasitic  c=3f
xl28n  CK28  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl28p  CK28  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw28  CK28  VSS   cparasitic  c=3f
xl29n  CK29  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl29p  CK29  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw29  CK29  VSS   cparasitic  c=3f
xl30n  CK30  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl30p  CK30  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw30  CK30  VSS   cparasitic  c=3f
xl31n  CK31  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl31p  CK31  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw31  CK31  VSS   cparasitic  c=3f
xl32n  CK32  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl32p  CK32  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw32  CK32  VSS   cparasitic  c=3f
xl33n  CK33  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl33p  CK33  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw33  CK33  VSS   cparasitic  c=3f
xl34n  CK34  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl34p  CK34  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw34  CK34  VSS   cparasitic  c=3f
xl35n  CK35  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl35p  CK35  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw35  CK35  VSS   cparasitic  c=3f
xl36n  CK36  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl36p  CK36  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw36  CK36  VSS   cparasitic  c=3f
xl37n  CK37  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl37p  CK37  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw37  CK37  VSS   cparasitic  c=3f
xl38n  CK38  CKBB  VSS   VSS   sg13_lv_nmos  w=0.50u  l=0.13u  ng=1
xl38p  CK38  CKBB  DVDD  DVDD  sg13_lv_pmos  w=1.00u  l=0.13u  ng=1
xcw38  CK38  VSS   cparasitic  c=3f

.ends clock_tree
