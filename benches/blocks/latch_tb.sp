Latch and clock tree block bench, 38 latches toggling every cycle

* ----------------------------------------------------------------------------
* latch_tb.sp    38 latches on the clock tree with switch loads
* ----------------------------------------------------------------------------
* Run with signoff sim signoff/lodrivesegdac.toml latch_block --corner NAME, which
* supplies the models, temperature and supply of that corner.

.param vdd  = 1.2

.include ../../spice/latch.spice
.include ../../spice/clock_tree.spice
.include ../../spice/switch_lsb.spice
.include ../../spice/switch_msb.spice

.param tper = 5n
.param ncyc = 5

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The data buffers get a source of their own so that DVDD power is the IP's.
vdvdd   DVDD  0  {vdd}
vavdd   AVDD  0  {vdd}
vdbuf   VDB   0  {vdd}
vvss    VSS   0  0

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------
* CLK rises at 1 ns + k tper. D changes 0.8 ns after each edge, like the
* decoder output, and toggles every cycle.
vclk    CLKS  0  pulse(0 {vdd} 1n 50p 50p {tper/2-50p} {tper})
rclk    CLKS  CLK  100
vdata   DS    0  pulse(0 {vdd} 1.8n 80p 80p {tper-80p} {2*tper})

xtree CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30
+ CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 DVDD VSS clock_tree

* ----------------------------------------------------------------------------
* Latches
* ----------------------------------------------------------------------------
xbuf1   D1   DS   VDB   VSS  sg13g2_buf_2
xbuf2   D2   DS   VDB   VSS  sg13g2_buf_2
xbuf3   D3   DS   VDB   VSS  sg13g2_buf_2
xbuf4   D4   DS   VDB   VSS  sg13g2_buf_2
xbuf5   D5   DS   VDB   VSS  sg13g2_buf_2
xbuf6   D6   DS   VDB   VSS  sg13g2_buf_2
xbuf7   D7   DS   VDB   VSS  sg13g2_buf_2
xbuf8   D8   DS   VDB   VSS  sg13g2_buf_2
xbuf9   D9   DS   VDB   VSS  sg13g2_buf_2
xbuf10  D10  DS   VDB   VSS  sg13g2_buf_2
xbuf11  D11  DS   VDB   VSS  sg13g2_buf_2
xbuf12  D12  DS   VDB   VSS  sg13g2_buf_2
xbuf13  D13  DS   VDB   VSS  sg13g2_buf_2
xbuf14  D14  DS   VDB   VSS  sg13g2_buf_2
xbuf15  D15  DS   VDB   VSS  sg13g2_buf_2
xbuf16  D16  DS   VDB   VSS  sg13g2_buf_2
xbuf17  D17  DS   VDB   VSS  sg13g2_buf_2
xbuf18  D18  DS   VDB   VSS  sg13g2_buf_2
xbuf19  D19  DS   VDB   VSS  sg13g2_buf_2
xbuf20  D20  DS   VDB   VSS  sg13g2_buf_2
xbuf21  D21  DS   VDB   VSS  sg13g2_buf_2
xbuf22  D22  DS   VDB   VSS  sg13g2_buf_2
xbuf23  D23  DS   VDB   VSS  sg13g2_buf_2
xbuf24  D24  DS   VDB   VSS  sg13g2_buf_2
xbuf25  D25  DS   VDB   VSS  sg13g2_buf_2
xbuf26  D26  DS   VDB   VSS  sg13g2_buf_2
xbuf27  D27  DS   VDB   VSS  sg13g2_buf_2
xbuf28  D28  DS   VDB   VSS  sg13g2_buf_2
xbuf29  D29  DS   VDB   VSS  sg13g2_buf_2
xbuf30  D30  DS   VDB   VSS  sg13g2_buf_2
xbuf31  D31  DS   VDB   VSS  sg13g2_buf_2
xbuf32  D32  DS   VDB   VSS  sg13g2_buf_2
xbuf33  D33  DS   VDB   VSS  sg13g2_buf_2
xbuf34  D34  DS   VDB   VSS  sg13g2_buf_2
xbuf35  D35  DS   VDB   VSS  sg13g2_buf_2
xbuf36  D36  DS   VDB   VSS  sg13g2_buf_2
xbuf37  D37  DS   VDB   VSS  sg13g2_buf_2
xbuf38  D38  DS   VDB   VSS  sg13g2_buf_2

xlat1   D1   CK1   GP1   GN1   DVDD VSS latch
xlat2   D2   CK2   GP2   GN2   DVDD VSS latch
xlat3   D3   CK3   GP3   GN3   DVDD VSS latch
xlat4   D4   CK4   GP4   GN4   DVDD VSS latch
xlat5   D5   CK5   GP5   GN5   DVDD VSS latch
xlat6   D6   CK6   GP6   GN6   DVDD VSS latch
xlat7   D7   CK7   GP7   GN7   DVDD VSS latch
xlat8   D8   CK8   GP8   GN8   DVDD VSS latch
xlat9   D9   CK9   GP9   GN9   DVDD VSS latch
xlat10  D10  CK10  GP10  GN10  DVDD VSS latch
xlat11  D11  CK11  GP11  GN11  DVDD VSS latch
xlat12  D12  CK12  GP12  GN12  DVDD VSS latch
xlat13  D13  CK13  GP13  GN13  DVDD VSS latch
xlat14  D14  CK14  GP14  GN14  DVDD VSS latch
xlat15  D15  CK15  GP15  GN15  DVDD VSS latch
xlat16  D16  CK16  GP16  GN16  DVDD VSS latch
xlat17  D17  CK17  GP17  GN17  DVDD VSS latch
xlat18  D18  CK18  GP18  GN18  DVDD VSS latch
xlat19  D19  CK19  GP19  GN19  DVDD VSS latch
xlat20  D20  CK20  GP20  GN20  DVDD VSS latch
xlat21  D21  CK21  GP21  GN21  DVDD VSS latch
xlat22  D22  CK22  GP22  GN22  DVDD VSS latch
xlat23  D23  CK23  GP23  GN23  DVDD VSS latch
xlat24  D24  CK24  GP24  GN24  DVDD VSS latch
xlat25  D25  CK25  GP25  GN25  DVDD VSS latch
xlat26  D26  CK26  GP26  GN26  DVDD VSS latch
xlat27  D27  CK27  GP27  GN27  DVDD VSS latch
xlat28  D28  CK28  GP28  GN28  DVDD VSS latch
xlat29  D29  CK29  GP29  GN29  DVDD VSS latch
xlat30  D30  CK30  GP30  GN30  DVDD VSS latch
xlat31  D31  CK31  GP31  GN31  DVDD VSS latch
xlat32  D32  CK32  GP32  GN32  DVDD VSS latch
xlat33  D33  CK33  GP33  GN33  DVDD VSS latch
xlat34  D34  CK34  GP34  GN34  DVDD VSS latch
xlat35  D35  CK35  GP35  GN35  DVDD VSS latch
xlat36  D36  CK36  GP36  GN36  DVDD VSS latch
xlat37  D37  CK37  GP37  GN37  DVDD VSS latch
xlat38  D38  CK38  GP38  GN38  DVDD VSS latch

* Each latch starts with its cell off, because 38 bistable latches stop
* ngspice's gmin stepping at ss_cold.
.nodeset v(gp1)=0 v(gn1)=1 v(gp2)=0 v(gn2)=1 v(gp3)=0 v(gn3)=1 v(gp4)=0 v(gn4)=1 v(gp5)=0 v(gn5)=1 v(gp6)=0 v(gn6)=1
.nodeset v(gp7)=0 v(gn7)=1 v(gp8)=0 v(gn8)=1 v(gp9)=0 v(gn9)=1 v(gp10)=0 v(gn10)=1 v(gp11)=0 v(gn11)=1 v(gp12)=0 v(gn12)=1
.nodeset v(gp13)=0 v(gn13)=1 v(gp14)=0 v(gn14)=1 v(gp15)=0 v(gn15)=1 v(gp16)=0 v(gn16)=1 v(gp17)=0 v(gn17)=1 v(gp18)=0 v(gn18)=1
.nodeset v(gp19)=0 v(gn19)=1 v(gp20)=0 v(gn20)=1 v(gp21)=0 v(gn21)=1 v(gp22)=0 v(gn22)=1 v(gp23)=0 v(gn23)=1 v(gp24)=0 v(gn24)=1
.nodeset v(gp25)=0 v(gn25)=1 v(gp26)=0 v(gn26)=1 v(gp27)=0 v(gn27)=1 v(gp28)=0 v(gn28)=1 v(gp29)=0 v(gn29)=1 v(gp30)=0 v(gn30)=1
.nodeset v(gp31)=0 v(gn31)=1 v(gp32)=0 v(gn32)=1 v(gp33)=0 v(gn33)=1 v(gp34)=0 v(gn34)=1 v(gp35)=0 v(gn35)=1 v(gp36)=0 v(gn36)=1
.nodeset v(gp37)=0 v(gn37)=1 v(gp38)=0 v(gn38)=1

* ----------------------------------------------------------------------------
* Gate wiring
* ----------------------------------------------------------------------------
xcwp1   GP1   VSS cparasitic c=10f
xcwn1   GN1   VSS cparasitic c=10f
xcwp2   GP2   VSS cparasitic c=10f
xcwn2   GN2   VSS cparasitic c=10f
xcwp3   GP3   VSS cparasitic c=10f
xcwn3   GN3   VSS cparasitic c=10f
xcwp4   GP4   VSS cparasitic c=10f
xcwn4   GN4   VSS cparasitic c=10f
xcwp5   GP5   VSS cparasitic c=10f
xcwn5   GN5   VSS cparasitic c=10f
xcwp6   GP6   VSS cparasitic c=10f
xcwn6   GN6   VSS cparasitic c=10f
xcwp7   GP7   VSS cparasitic c=10f
xcwn7   GN7   VSS cparasitic c=10f
xcwp8   GP8   VSS cparasitic c=10f
xcwn8   GN8   VSS cparasitic c=10f
xcwp9   GP9   VSS cparasitic c=10f
xcwn9   GN9   VSS cparasitic c=10f
xcwp10  GP10  VSS cparasitic c=10f
xcwn10  GN10  VSS cparasitic c=10f
xcwp11  GP11  VSS cparasitic c=10f
xcwn11  GN11  VSS cparasitic c=10f
xcwp12  GP12  VSS cparasitic c=10f
xcwn12  GN12  VSS cparasitic c=10f
xcwp13  GP13  VSS cparasitic c=10f
xcwn13  GN13  VSS cparasitic c=10f
xcwp14  GP14  VSS cparasitic c=10f
xcwn14  GN14  VSS cparasitic c=10f
xcwp15  GP15  VSS cparasitic c=10f
xcwn15  GN15  VSS cparasitic c=10f
xcwp16  GP16  VSS cparasitic c=10f
xcwn16  GN16  VSS cparasitic c=10f
xcwp17  GP17  VSS cparasitic c=10f
xcwn17  GN17  VSS cparasitic c=10f
xcwp18  GP18  VSS cparasitic c=10f
xcwn18  GN18  VSS cparasitic c=10f
xcwp19  GP19  VSS cparasitic c=10f
xcwn19  GN19  VSS cparasitic c=10f
xcwp20  GP20  VSS cparasitic c=10f
xcwn20  GN20  VSS cparasitic c=10f
xcwp21  GP21  VSS cparasitic c=10f
xcwn21  GN21  VSS cparasitic c=10f
xcwp22  GP22  VSS cparasitic c=10f
xcwn22  GN22  VSS cparasitic c=10f
xcwp23  GP23  VSS cparasitic c=10f
xcwn23  GN23  VSS cparasitic c=10f
xcwp24  GP24  VSS cparasitic c=10f
xcwn24  GN24  VSS cparasitic c=10f
xcwp25  GP25  VSS cparasitic c=10f
xcwn25  GN25  VSS cparasitic c=10f
xcwp26  GP26  VSS cparasitic c=10f
xcwn26  GN26  VSS cparasitic c=10f
xcwp27  GP27  VSS cparasitic c=10f
xcwn27  GN27  VSS cparasitic c=10f
xcwp28  GP28  VSS cparasitic c=10f
xcwn28  GN28  VSS cparasitic c=10f
xcwp29  GP29  VSS cparasitic c=10f
xcwn29  GN29  VSS cparasitic c=10f
xcwp30  GP30  VSS cparasitic c=10f
xcwn30  GN30  VSS cparasitic c=10f
xcwp31  GP31  VSS cparasitic c=10f
xcwn31  GN31  VSS cparasitic c=10f
xcwp32  GP32  VSS cparasitic c=10f
xcwn32  GN32  VSS cparasitic c=10f
xcwp33  GP33  VSS cparasitic c=10f
xcwn33  GN33  VSS cparasitic c=10f
xcwp34  GP34  VSS cparasitic c=10f
xcwn34  GN34  VSS cparasitic c=10f
xcwp35  GP35  VSS cparasitic c=10f
xcwn35  GN35  VSS cparasitic c=10f
xcwp36  GP36  VSS cparasitic c=10f
xcwn36  GN36  VSS cparasitic c=10f
xcwp37  GP37  VSS cparasitic c=10f
xcwn37  GN37  VSS cparasitic c=10f
xcwp38  GP38  VSS cparasitic c=10f
xcwn38  GN38  VSS cparasitic c=10f

* ----------------------------------------------------------------------------
* Gate loads, latches 2 to 37
* ----------------------------------------------------------------------------
* Eight switch fingers with drain, source and bulk on VSS, like the dummies
* of the LSB pair.
xglp2   VSS GP2   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln2   VSS GN2   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp3   VSS GP3   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln3   VSS GN3   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp4   VSS GP4   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln4   VSS GN4   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp5   VSS GP5   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln5   VSS GN5   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp6   VSS GP6   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln6   VSS GN6   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp7   VSS GP7   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln7   VSS GN7   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp8   VSS GP8   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln8   VSS GN8   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp9   VSS GP9   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln9   VSS GN9   VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp10  VSS GP10  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln10  VSS GN10  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp11  VSS GP11  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln11  VSS GN11  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp12  VSS GP12  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln12  VSS GN12  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp13  VSS GP13  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln13  VSS GN13  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp14  VSS GP14  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln14  VSS GN14  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp15  VSS GP15  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln15  VSS GN15  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp16  VSS GP16  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln16  VSS GN16  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp17  VSS GP17  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln17  VSS GN17  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp18  VSS GP18  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln18  VSS GN18  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp19  VSS GP19  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln19  VSS GN19  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp20  VSS GP20  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln20  VSS GN20  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp21  VSS GP21  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln21  VSS GN21  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp22  VSS GP22  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln22  VSS GN22  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp23  VSS GP23  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln23  VSS GN23  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp24  VSS GP24  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln24  VSS GN24  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp25  VSS GP25  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln25  VSS GN25  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp26  VSS GP26  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln26  VSS GN26  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp27  VSS GP27  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln27  VSS GN27  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp28  VSS GP28  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln28  VSS GN28  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp29  VSS GP29  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln29  VSS GN29  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp30  VSS GP30  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln30  VSS GN30  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp31  VSS GP31  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln31  VSS GN31  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp32  VSS GP32  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln32  VSS GN32  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp33  VSS GP33  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln33  VSS GN33  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp34  VSS GP34  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln34  VSS GN34  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp35  VSS GP35  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln35  VSS GN35  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp36  VSS GP36  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln36  VSS GN36  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xglp37  VSS GP37  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8
xgln37  VSS GN37  VSS VSS sg13_lv_nmos w=8u l=0.13u ng=8

* ----------------------------------------------------------------------------
* Bias for the two sinks
* ----------------------------------------------------------------------------
* VBN from a unit sink replica. VBC from a unit cascode replica sitting on
* 0.25 V, which puts each sink drain near 0.25 V.
iref    AVDD  VBN  dc 4u
xrefs   VBN   VBN  VSS   VSS  sg13_lv_nmos w=2.5u l=4u  ng=1
icref   AVDD  VBC  dc 4u
xrefc   VBC   VBC  VSRC  VSS  sg13_lv_nmos w=2u  l=0.5u ng=1
vsrc    VSRC  VSS  0.25
cvbn    VBN   VSS  2p
cvbc    VBC   VSS  2p

* ----------------------------------------------------------------------------
* LSB pair on latch 1, 4 uA
* ----------------------------------------------------------------------------
* Sink and cascode copy one unit of the array.
xlsw    CSL   GP1  GN1   DLP  DLN  VSS  switch_lsb
xlcas   CSL   VBC  SDL   VSS  sg13_lv_nmos w=2u   l=0.5u ng=1
xlsnk   SDL   VBN  VSS   VSS  sg13_lv_nmos w=2.5u l=4u   ng=1
xcwcl   CSL   VSS  cparasitic c=5f
vmlp    OLP   DLP  0
vmln    OLN   DLN  0
rlp     AVDD  OLP  100
rln     AVDD  OLN  100
clp     OLP   VSS  1p
cln     OLN   VSS  1p

* ----------------------------------------------------------------------------
* MSB pair on latch 38, 32 uA
* ----------------------------------------------------------------------------
* Sink and cascode are eight units merged into one device each, so that the
* cascode margin can be probed. vmcs reads the cell net current.
xmsw    CSM   GP38 GN38  DMP  DMN  VSS  switch_msb
vmcs    CSM   CSC  0
xmcas   CSC   VBC  SDM   VSS  sg13_lv_nmos w=16u  l=0.5u ng=8
xmsnk   SDM   VBN  VSS   VSS  sg13_lv_nmos w=20u  l=4u   ng=8
xcwcm   CSM   VSS  cparasitic c=20f
vmmp    OMP   DMP  0
vmmn    OMN   DMN  0
rmp     AVDD  OMP  100
rmn     AVDD  OMN  100
cmp     OMP   VSS  1p
cmn     OMN   VSS  1p

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------
* Edge A at 1 ns + 3 tper captures D = 1 (GP rises), edge B one period later
* captures D = 0 (GN rises). Power is taken over the two whole cycles ahead
* of edge B.
.tran 50p {1n + ncyc*tper}

.control
save DVDD CLK CK1 CK38 GP1 GN1 GP38 GN38 CSM CSL vdvdd#branch vmmp#branch vmmn#branch vmlp#branch vmln#branch @n.xmsw.xswitch_p.nsg13_lv_nmos[ids] @n.xmsw.xswitch_n.nsg13_lv_nmos[ids] vmcs#branch CSC SDM @n.xmcas.nsg13_lv_nmos[vdss]
run
rusage trantime

let vsup = v(DVDD)[0]
let per  = 5n
let ta   = 1n + 3*per
let tb   = ta + per
let idp  = i(vmmp) + i(vmmn)
let icas = i(vmcs)
let mcas = v(CSC) - v(SDM) - @n.xmcas.nsg13_lv_nmos[vdss]
let ich  = @n.xmsw.xswitch_p.nsg13_lv_nmos[ids] + @n.xmsw.xswitch_n.nsg13_lv_nmos[ids]
let vgm  = v(GP38) - v(GN38)
let vgl  = v(GP1) - v(GN1)
let vhalf = vsup/2
let ta0  = ta - 0.3n
let tb0  = tb - 0.3n
let ta1  = ta - 0.6n
let tb1  = tb - 0.6n
let ta2  = ta + 1.5n
let tb2  = tb + 1.5n
let tpw  = tb - 2*per
let tq0  = ta + 1n
let vtop = vsup - 0.02

meas tran tclka  when v(CLK)=vhalf rise=1 td=$&ta0
meas tran tclkb  when v(CLK)=vhalf rise=1 td=$&tb0
meas tran tck1a  when v(CK1)=vhalf rise=1 td=$&ta0
meas tran tck38a when v(CK38)=vhalf rise=1 td=$&ta0
meas tran txma   when vgm=0 rise=1 td=$&ta
meas tran txmb   when vgm=0 fall=1 td=$&tb
meas tran txla   when vgl=0 rise=1 td=$&ta
meas tran txlb   when vgl=0 fall=1 td=$&tb
meas tran vxma   find v(GP38) at=$&txma
meas tran vxmb   find v(GP38) at=$&txmb
meas tran vxla   find v(GP1)  at=$&txla
meas tran vxlb   find v(GP1)  at=$&txlb
meas tran csssa  avg v(CSM) from=$&ta1 to=$&ta
meas tran csmina min v(CSM) from=$&ta to=$&ta2
meas tran csssb  avg v(CSM) from=$&tb1 to=$&tb
meas tran csminb min v(CSM) from=$&tb to=$&tb2
meas tran ipma   min idp from=$&ta to=$&ta2
meas tran ipmb   min idp from=$&tb to=$&tb2
meas tran ipss   avg idp from=$&ta1 to=$&ta
meas tran icma   min ich from=$&ta to=$&ta2
meas tran icmb   min ich from=$&tb to=$&tb2
meas tran icca   min icas from=$&ta to=$&ta2
meas tran iccb   min icas from=$&tb to=$&tb2
meas tran mcasa  min mcas from=$&ta to=$&ta2
meas tran mcasb  min mcas from=$&tb to=$&tb2
meas tran tfsa   when v(GN38)=vtop fall=1 td=$&ta
meas tran tfsb   when v(GP38)=vtop fall=1 td=$&tb
meas tran vpfsa  find v(GP38) at=$&tfsa
meas tran vpfsb  find v(GN38) at=$&tfsb
meas tran gnhi   max v(GN38) from=$&tq0 to=$&tb
meas tran gplo   min v(GP38) from=$&tq0 to=$&tb
meas tran idd    avg i(vdvdd) from=$&tpw to=$&tb

let delay_a = (txma - tclka)*1e9
let delay_b = (txmb - tclkb)*1e9
let vx_a    = vsup - vxma
let vx_b    = vsup - vxmb
let vxl_a   = vsup - vxla
let vxl_b   = vsup - vxlb
let dip_a   = (csssa - csmina)*1e3
let dip_b   = (csssb - csminb)*1e3
let imin_a  = ipma/32u*100
let imin_b  = ipmb/32u*100
let ich_a   = icma/32u*100
let ich_b   = icmb/32u*100
let ck_skew = (tck38a - tck1a)*1e12
let lm_skew_a = (txma - txla)*1e12
let lm_skew_b = (txmb - txlb)*1e12
let pdvdd   = -idd*vsup*1e3
let icell   = min(icca, iccb)/ipss*100
let mcasmv  = min(mcasa, mcasb)*1e3
let vpart_a = vsup - vpfsa
let vpart_b = vsup - vpfsb
let glitch  = max(gnhi, vsup - gplo)*1e3

echo "clk_to_cross_rise_ns = $&delay_a"
echo "clk_to_cross_fall_ns = $&delay_b"
echo "vx_below_dvdd_rise_v = $&vx_a"
echo "vx_below_dvdd_fall_v = $&vx_b"
echo "vx_below_dvdd_lsb_rise_v = $&vxl_a"
echo "vx_below_dvdd_lsb_fall_v = $&vxl_b"
echo "partner_below_dvdd_at_fall_start_rise_v = $&vpart_a"
echo "partner_below_dvdd_at_fall_start_fall_v = $&vpart_b"
echo "cs_steady_v = $&csssa"
echo "cs_dip_rise_mv = $&dip_a"
echo "cs_dip_fall_mv = $&dip_b"
let ipss_ua = ipss*1e6
echo "pair_current_steady_ua = $&ipss_ua"
echo "cell_current_min_pct = $&icell"
echo "cascode_edge_margin_mv = $&mcasmv"
echo "drain_current_min_rise_pct = $&imin_a"
echo "drain_current_min_fall_pct = $&imin_b"
echo "channel_current_min_rise_pct = $&ich_a"
echo "channel_current_min_fall_pct = $&ich_b"
echo "ck1_ck38_skew_ps = $&ck_skew"
echo "msb_minus_lsb_skew_rise_ps = $&lm_skew_a"
echo "msb_minus_lsb_skew_fall_ps = $&lm_skew_b"
echo "dvdd_power_mw = $&pdvdd"
echo "quiet_gate_excursion_mv = $&glitch"
.endc

.end
