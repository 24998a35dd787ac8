Latch and driver block bench, 38 cells on the clock tree capturing both values

* ----------------------------------------------------------------------------
* latch_tb.sp    capture, clock to crossing and skew of latch and driver
* ----------------------------------------------------------------------------

.param vdd=1.2 dvdd=1.2
.param tper=5n
.options reltol=1e-4 klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The drivers sit on a source of their own, apart from the switch loads.
vdvdd   DVDD  0  {dvdd}
vdrive  VDRV  0  {vdd}
vavdd   AVDD  0  {vdd}
vdec    VDEC  0  {vdd}
vvss    VSS   0  0

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------
* CLK rises at 1 ns + k tper for k = 0 to 5 and then stays low, so that the
* last 4 ns show the cells at rest with D high in every master. DE changes
* 0.8 ns after a rising edge, DL on the falling edge, 2.5 ns ahead of the
* next one. Both toggle, so edges 1 to 5 capture 1, 0, 1, 0, 1.
vclk    CLKS  0  pwl(0 0
+ 1n   0       1.05n   {dvdd}  3.5n   {dvdd}  3.55n   0
+ 6n   0       6.05n   {dvdd}  8.5n   {dvdd}  8.55n   0
+ 11n  0       11.05n  {dvdd}  13.5n  {dvdd}  13.55n  0
+ 16n  0       16.05n  {dvdd}  18.5n  {dvdd}  18.55n  0
+ 21n  0       21.05n  {dvdd}  23.5n  {dvdd}  23.55n  0
+ 26n  0       26.05n  {dvdd}  28.5n  {dvdd}  28.55n  0
+ )
rclk    CLKS  CLK  100
vde     DES   0  pwl(0 0
+ 1.8n 0 1.88n {vdd}
+ 6.8n {vdd} 6.88n 0
+ 11.8n 0 11.88n {vdd}
+ 16.8n {vdd} 16.88n 0
+ 21.8n 0 21.88n {vdd}
+ 26.8n {vdd} 26.88n 0
+ 31.8n 0 31.88n {vdd}
+ )
vdl     DLS   0  pwl(0 0
+ 3.5n 0 3.58n {vdd}
+ 8.5n {vdd} 8.58n 0
+ 13.5n 0 13.58n {vdd}
+ 18.5n {vdd} 18.58n 0
+ 23.5n 0 23.58n {vdd}
+ 28.5n {vdd} 28.58n 0
+ 31.8n 0 31.88n {vdd}
+ )

xtree CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30
+ CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 DVDD VSS clock_tree

* ----------------------------------------------------------------------------
* Decoder output cells
* ----------------------------------------------------------------------------
* Cells 1 and 38 are timed and take DE. The others alternate, the even ones
* taking DL.
xbuf1   D1   DES  VDEC  VSS  sg13g2_buf_2
xbuf2   D2   DLS  VDEC  VSS  sg13g2_buf_2
xbuf3   D3   DES  VDEC  VSS  sg13g2_buf_2
xbuf4   D4   DLS  VDEC  VSS  sg13g2_buf_2
xbuf5   D5   DES  VDEC  VSS  sg13g2_buf_2
xbuf6   D6   DLS  VDEC  VSS  sg13g2_buf_2
xbuf7   D7   DES  VDEC  VSS  sg13g2_buf_2
xbuf8   D8   DLS  VDEC  VSS  sg13g2_buf_2
xbuf9   D9   DES  VDEC  VSS  sg13g2_buf_2
xbuf10  D10  DLS  VDEC  VSS  sg13g2_buf_2
xbuf11  D11  DES  VDEC  VSS  sg13g2_buf_2
xbuf12  D12  DLS  VDEC  VSS  sg13g2_buf_2
xbuf13  D13  DES  VDEC  VSS  sg13g2_buf_2
xbuf14  D14  DLS  VDEC  VSS  sg13g2_buf_2
xbuf15  D15  DES  VDEC  VSS  sg13g2_buf_2
xbuf16  D16  DLS  VDEC  VSS  sg13g2_buf_2
xbuf17  D17  DES  VDEC  VSS  sg13g2_buf_2
xbuf18  D18  DLS  VDEC  VSS  sg13g2_buf_2
xbuf19  D19  DES  VDEC  VSS  sg13g2_buf_2
xbuf20  D20  DLS  VDEC  VSS  sg13g2_buf_2
xbuf21  D21  DES  VDEC  VSS  sg13g2_buf_2
xbuf22  D22  DLS  VDEC  VSS  sg13g2_buf_2
xbuf23  D23  DES  VDEC  VSS  sg13g2_buf_2
xbuf24  D24  DLS  VDEC  VSS  sg13g2_buf_2
xbuf25  D25  DES  VDEC  VSS  sg13g2_buf_2
xbuf26  D26  DLS  VDEC  VSS  sg13g2_buf_2
xbuf27  D27  DES  VDEC  VSS  sg13g2_buf_2
xbuf28  D28  DLS  VDEC  VSS  sg13g2_buf_2
xbuf29  D29  DES  VDEC  VSS  sg13g2_buf_2
xbuf30  D30  DLS  VDEC  VSS  sg13g2_buf_2
xbuf31  D31  DES  VDEC  VSS  sg13g2_buf_2
xbuf32  D32  DLS  VDEC  VSS  sg13g2_buf_2
xbuf33  D33  DES  VDEC  VSS  sg13g2_buf_2
xbuf34  D34  DLS  VDEC  VSS  sg13g2_buf_2
xbuf35  D35  DES  VDEC  VSS  sg13g2_buf_2
xbuf36  D36  DLS  VDEC  VSS  sg13g2_buf_2
xbuf37  D37  DES  VDEC  VSS  sg13g2_buf_2
xbuf38  D38  DES  VDEC  VSS  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Latches and drivers
* ----------------------------------------------------------------------------
xlat1   D1   CK1   Q1   QB1   DVDD  VSS  latch
xlat2   D2   CK2   Q2   QB2   DVDD  VSS  latch
xlat3   D3   CK3   Q3   QB3   DVDD  VSS  latch
xlat4   D4   CK4   Q4   QB4   DVDD  VSS  latch
xlat5   D5   CK5   Q5   QB5   DVDD  VSS  latch
xlat6   D6   CK6   Q6   QB6   DVDD  VSS  latch
xlat7   D7   CK7   Q7   QB7   DVDD  VSS  latch
xlat8   D8   CK8   Q8   QB8   DVDD  VSS  latch
xlat9   D9   CK9   Q9   QB9   DVDD  VSS  latch
xlat10  D10  CK10  Q10  QB10  DVDD  VSS  latch
xlat11  D11  CK11  Q11  QB11  DVDD  VSS  latch
xlat12  D12  CK12  Q12  QB12  DVDD  VSS  latch
xlat13  D13  CK13  Q13  QB13  DVDD  VSS  latch
xlat14  D14  CK14  Q14  QB14  DVDD  VSS  latch
xlat15  D15  CK15  Q15  QB15  DVDD  VSS  latch
xlat16  D16  CK16  Q16  QB16  DVDD  VSS  latch
xlat17  D17  CK17  Q17  QB17  DVDD  VSS  latch
xlat18  D18  CK18  Q18  QB18  DVDD  VSS  latch
xlat19  D19  CK19  Q19  QB19  DVDD  VSS  latch
xlat20  D20  CK20  Q20  QB20  DVDD  VSS  latch
xlat21  D21  CK21  Q21  QB21  DVDD  VSS  latch
xlat22  D22  CK22  Q22  QB22  DVDD  VSS  latch
xlat23  D23  CK23  Q23  QB23  DVDD  VSS  latch
xlat24  D24  CK24  Q24  QB24  DVDD  VSS  latch
xlat25  D25  CK25  Q25  QB25  DVDD  VSS  latch
xlat26  D26  CK26  Q26  QB26  DVDD  VSS  latch
xlat27  D27  CK27  Q27  QB27  DVDD  VSS  latch
xlat28  D28  CK28  Q28  QB28  DVDD  VSS  latch
xlat29  D29  CK29  Q29  QB29  DVDD  VSS  latch
xlat30  D30  CK30  Q30  QB30  DVDD  VSS  latch
xlat31  D31  CK31  Q31  QB31  DVDD  VSS  latch
xlat32  D32  CK32  Q32  QB32  DVDD  VSS  latch
xlat33  D33  CK33  Q33  QB33  DVDD  VSS  latch
xlat34  D34  CK34  Q34  QB34  DVDD  VSS  latch
xlat35  D35  CK35  Q35  QB35  DVDD  VSS  latch
xlat36  D36  CK36  Q36  QB36  DVDD  VSS  latch
xlat37  D37  CK37  Q37  QB37  DVDD  VSS  latch
xlat38  D38  CK38  Q38  QB38  DVDD  VSS  latch

xdrv1   Q1   QB1   GP1   GN1   VDRV  VSS  driver
xdrv2   Q2   QB2   GP2   GN2   VDRV  VSS  driver
xdrv3   Q3   QB3   GP3   GN3   VDRV  VSS  driver
xdrv4   Q4   QB4   GP4   GN4   VDRV  VSS  driver
xdrv5   Q5   QB5   GP5   GN5   VDRV  VSS  driver
xdrv6   Q6   QB6   GP6   GN6   VDRV  VSS  driver
xdrv7   Q7   QB7   GP7   GN7   VDRV  VSS  driver
xdrv8   Q8   QB8   GP8   GN8   VDRV  VSS  driver
xdrv9   Q9   QB9   GP9   GN9   VDRV  VSS  driver
xdrv10  Q10  QB10  GP10  GN10  VDRV  VSS  driver
xdrv11  Q11  QB11  GP11  GN11  VDRV  VSS  driver
xdrv12  Q12  QB12  GP12  GN12  VDRV  VSS  driver
xdrv13  Q13  QB13  GP13  GN13  VDRV  VSS  driver
xdrv14  Q14  QB14  GP14  GN14  VDRV  VSS  driver
xdrv15  Q15  QB15  GP15  GN15  VDRV  VSS  driver
xdrv16  Q16  QB16  GP16  GN16  VDRV  VSS  driver
xdrv17  Q17  QB17  GP17  GN17  VDRV  VSS  driver
xdrv18  Q18  QB18  GP18  GN18  VDRV  VSS  driver
xdrv19  Q19  QB19  GP19  GN19  VDRV  VSS  driver
xdrv20  Q20  QB20  GP20  GN20  VDRV  VSS  driver
xdrv21  Q21  QB21  GP21  GN21  VDRV  VSS  driver
xdrv22  Q22  QB22  GP22  GN22  VDRV  VSS  driver
xdrv23  Q23  QB23  GP23  GN23  VDRV  VSS  driver
xdrv24  Q24  QB24  GP24  GN24  VDRV  VSS  driver
xdrv25  Q25  QB25  GP25  GN25  VDRV  VSS  driver
xdrv26  Q26  QB26  GP26  GN26  VDRV  VSS  driver
xdrv27  Q27  QB27  GP27  GN27  VDRV  VSS  driver
xdrv28  Q28  QB28  GP28  GN28  VDRV  VSS  driver
xdrv29  Q29  QB29  GP29  GN29  VDRV  VSS  driver
xdrv30  Q30  QB30  GP30  GN30  VDRV  VSS  driver
xdrv31  Q31  QB31  GP31  GN31  VDRV  VSS  driver
xdrv32  Q32  QB32  GP32  GN32  VDRV  VSS  driver
xdrv33  Q33  QB33  GP33  GN33  VDRV  VSS  driver
xdrv34  Q34  QB34  GP34  GN34  VDRV  VSS  driver
xdrv35  Q35  QB35  GP35  GN35  VDRV  VSS  driver
xdrv36  Q36  QB36  GP36  GN36  VDRV  VSS  driver
xdrv37  Q37  QB37  GP37  GN37  VDRV  VSS  driver
xdrv38  Q38  QB38  GP38  GN38  VDRV  VSS  driver

* 38 bistable cells stop gmin stepping, so each starts with its cell off.
.nodeset v(q1)=0 v(qb1)=1 v(gp1)=0 v(gn1)=1 v(q2)=0 v(qb2)=1 v(gp2)=0 v(gn2)=1 v(q3)=0 v(qb3)=1 v(gp3)=0 v(gn3)=1
.nodeset v(q4)=0 v(qb4)=1 v(gp4)=0 v(gn4)=1 v(q5)=0 v(qb5)=1 v(gp5)=0 v(gn5)=1 v(q6)=0 v(qb6)=1 v(gp6)=0 v(gn6)=1
.nodeset v(q7)=0 v(qb7)=1 v(gp7)=0 v(gn7)=1 v(q8)=0 v(qb8)=1 v(gp8)=0 v(gn8)=1 v(q9)=0 v(qb9)=1 v(gp9)=0 v(gn9)=1
.nodeset v(q10)=0 v(qb10)=1 v(gp10)=0 v(gn10)=1 v(q11)=0 v(qb11)=1 v(gp11)=0 v(gn11)=1 v(q12)=0 v(qb12)=1 v(gp12)=0 v(gn12)=1
.nodeset v(q13)=0 v(qb13)=1 v(gp13)=0 v(gn13)=1 v(q14)=0 v(qb14)=1 v(gp14)=0 v(gn14)=1 v(q15)=0 v(qb15)=1 v(gp15)=0 v(gn15)=1
.nodeset v(q16)=0 v(qb16)=1 v(gp16)=0 v(gn16)=1 v(q17)=0 v(qb17)=1 v(gp17)=0 v(gn17)=1 v(q18)=0 v(qb18)=1 v(gp18)=0 v(gn18)=1
.nodeset v(q19)=0 v(qb19)=1 v(gp19)=0 v(gn19)=1 v(q20)=0 v(qb20)=1 v(gp20)=0 v(gn20)=1 v(q21)=0 v(qb21)=1 v(gp21)=0 v(gn21)=1
.nodeset v(q22)=0 v(qb22)=1 v(gp22)=0 v(gn22)=1 v(q23)=0 v(qb23)=1 v(gp23)=0 v(gn23)=1 v(q24)=0 v(qb24)=1 v(gp24)=0 v(gn24)=1
.nodeset v(q25)=0 v(qb25)=1 v(gp25)=0 v(gn25)=1 v(q26)=0 v(qb26)=1 v(gp26)=0 v(gn26)=1 v(q27)=0 v(qb27)=1 v(gp27)=0 v(gn27)=1
.nodeset v(q28)=0 v(qb28)=1 v(gp28)=0 v(gn28)=1 v(q29)=0 v(qb29)=1 v(gp29)=0 v(gn29)=1 v(q30)=0 v(qb30)=1 v(gp30)=0 v(gn30)=1
.nodeset v(q31)=0 v(qb31)=1 v(gp31)=0 v(gn31)=1 v(q32)=0 v(qb32)=1 v(gp32)=0 v(gn32)=1 v(q33)=0 v(qb33)=1 v(gp33)=0 v(gn33)=1
.nodeset v(q34)=0 v(qb34)=1 v(gp34)=0 v(gn34)=1 v(q35)=0 v(qb35)=1 v(gp35)=0 v(gn35)=1 v(q36)=0 v(qb36)=1 v(gp36)=0 v(gn36)=1
.nodeset v(q37)=0 v(qb37)=1 v(gp37)=0 v(gn37)=1 v(q38)=0 v(qb38)=1 v(gp38)=0 v(gn38)=1

* ----------------------------------------------------------------------------
* Gate wiring
* ----------------------------------------------------------------------------
xcwp1   GP1   VSS  cparasitic  c=8f
xcwn1   GN1   VSS  cparasitic  c=8f
xcwp2   GP2   VSS  cparasitic  c=8f
xcwn2   GN2   VSS  cparasitic  c=8f
xcwp3   GP3   VSS  cparasitic  c=8f
xcwn3   GN3   VSS  cparasitic  c=8f
xcwp4   GP4   VSS  cparasitic  c=8f
xcwn4   GN4   VSS  cparasitic  c=8f
xcwp5   GP5   VSS  cparasitic  c=8f
xcwn5   GN5   VSS  cparasitic  c=8f
xcwp6   GP6   VSS  cparasitic  c=8f
xcwn6   GN6   VSS  cparasitic  c=8f
xcwp7   GP7   VSS  cparasitic  c=8f
xcwn7   GN7   VSS  cparasitic  c=8f
xcwp8   GP8   VSS  cparasitic  c=8f
xcwn8   GN8   VSS  cparasitic  c=8f
xcwp9   GP9   VSS  cparasitic  c=8f
xcwn9   GN9   VSS  cparasitic  c=8f
xcwp10  GP10  VSS  cparasitic  c=8f
xcwn10  GN10  VSS  cparasitic  c=8f
xcwp11  GP11  VSS  cparasitic  c=8f
xcwn11  GN11  VSS  cparasitic  c=8f
xcwp12  GP12  VSS  cparasitic  c=8f
xcwn12  GN12  VSS  cparasitic  c=8f
xcwp13  GP13  VSS  cparasitic  c=8f
xcwn13  GN13  VSS  cparasitic  c=8f
xcwp14  GP14  VSS  cparasitic  c=8f
xcwn14  GN14  VSS  cparasitic  c=8f
xcwp15  GP15  VSS  cparasitic  c=8f
xcwn15  GN15  VSS  cparasitic  c=8f
xcwp16  GP16  VSS  cparasitic  c=8f
xcwn16  GN16  VSS  cparasitic  c=8f
xcwp17  GP17  VSS  cparasitic  c=8f
xcwn17  GN17  VSS  cparasitic  c=8f
xcwp18  GP18  VSS  cparasitic  c=8f
xcwn18  GN18  VSS  cparasitic  c=8f
xcwp19  GP19  VSS  cparasitic  c=8f
xcwn19  GN19  VSS  cparasitic  c=8f
xcwp20  GP20  VSS  cparasitic  c=8f
xcwn20  GN20  VSS  cparasitic  c=8f
xcwp21  GP21  VSS  cparasitic  c=8f
xcwn21  GN21  VSS  cparasitic  c=8f
xcwp22  GP22  VSS  cparasitic  c=8f
xcwn22  GN22  VSS  cparasitic  c=8f
xcwp23  GP23  VSS  cparasitic  c=8f
xcwn23  GN23  VSS  cparasitic  c=8f
xcwp24  GP24  VSS  cparasitic  c=8f
xcwn24  GN24  VSS  cparasitic  c=8f
xcwp25  GP25  VSS  cparasitic  c=8f
xcwn25  GN25  VSS  cparasitic  c=8f
xcwp26  GP26  VSS  cparasitic  c=8f
xcwn26  GN26  VSS  cparasitic  c=8f
xcwp27  GP27  VSS  cparasitic  c=8f
xcwn27  GN27  VSS  cparasitic  c=8f
xcwp28  GP28  VSS  cparasitic  c=8f
xcwn28  GN28  VSS  cparasitic  c=8f
xcwp29  GP29  VSS  cparasitic  c=8f
xcwn29  GN29  VSS  cparasitic  c=8f
xcwp30  GP30  VSS  cparasitic  c=8f
xcwn30  GN30  VSS  cparasitic  c=8f
xcwp31  GP31  VSS  cparasitic  c=8f
xcwn31  GN31  VSS  cparasitic  c=8f
xcwp32  GP32  VSS  cparasitic  c=8f
xcwn32  GN32  VSS  cparasitic  c=8f
xcwp33  GP33  VSS  cparasitic  c=8f
xcwn33  GN33  VSS  cparasitic  c=8f
xcwp34  GP34  VSS  cparasitic  c=8f
xcwn34  GN34  VSS  cparasitic  c=8f
xcwp35  GP35  VSS  cparasitic  c=8f
xcwn35  GN35  VSS  cparasitic  c=8f
xcwp36  GP36  VSS  cparasitic  c=8f
xcwn36  GN36  VSS  cparasitic  c=8f
xcwp37  GP37  VSS  cparasitic  c=8f
xcwn37  GN37  VSS  cparasitic  c=8f
xcwp38  GP38  VSS  cparasitic  c=8f
xcwn38  GN38  VSS  cparasitic  c=8f

* ----------------------------------------------------------------------------
* Gate loads, cells 2 to 37
* ----------------------------------------------------------------------------
* Four fingers with drain, source and bulk on VSS, as the LSB dummies.
xglp2   VSS  GP2   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln2   VSS  GN2   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp3   VSS  GP3   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln3   VSS  GN3   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp4   VSS  GP4   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln4   VSS  GN4   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp5   VSS  GP5   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln5   VSS  GN5   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp6   VSS  GP6   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln6   VSS  GN6   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp7   VSS  GP7   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln7   VSS  GN7   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp8   VSS  GP8   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln8   VSS  GN8   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp9   VSS  GP9   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln9   VSS  GN9   VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp10  VSS  GP10  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln10  VSS  GN10  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp11  VSS  GP11  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln11  VSS  GN11  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp12  VSS  GP12  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln12  VSS  GN12  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp13  VSS  GP13  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln13  VSS  GN13  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp14  VSS  GP14  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln14  VSS  GN14  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp15  VSS  GP15  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln15  VSS  GN15  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp16  VSS  GP16  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln16  VSS  GN16  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp17  VSS  GP17  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln17  VSS  GN17  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp18  VSS  GP18  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln18  VSS  GN18  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp19  VSS  GP19  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln19  VSS  GN19  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp20  VSS  GP20  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln20  VSS  GN20  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp21  VSS  GP21  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln21  VSS  GN21  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp22  VSS  GP22  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln22  VSS  GN22  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp23  VSS  GP23  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln23  VSS  GN23  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp24  VSS  GP24  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln24  VSS  GN24  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp25  VSS  GP25  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln25  VSS  GN25  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp26  VSS  GP26  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln26  VSS  GN26  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp27  VSS  GP27  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln27  VSS  GN27  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp28  VSS  GP28  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln28  VSS  GN28  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp29  VSS  GP29  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln29  VSS  GN29  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp30  VSS  GP30  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln30  VSS  GN30  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp31  VSS  GP31  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln31  VSS  GN31  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp32  VSS  GP32  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln32  VSS  GN32  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp33  VSS  GP33  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln33  VSS  GN33  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp34  VSS  GP34  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln34  VSS  GN34  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp35  VSS  GP35  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln35  VSS  GN35  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp36  VSS  GP36  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln36  VSS  GN36  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xglp37  VSS  GP37  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4
xgln37  VSS  GN37  VSS  VSS  sg13_lv_nmos  w=4u  l=0.26u  ng=4

* ----------------------------------------------------------------------------
* Sink bias
* ----------------------------------------------------------------------------
* VBN from a unit sink replica. VBC from a unit cascode replica sitting on
* 0.25 V, which puts each sink drain near 0.25 V.
iref    AVDD  VBN   dc 4u
xrefs   VBN   VBN   VSS   VSS  sg13_lv_nmos  w=2.5u  l=4u    ng=1
icref   AVDD  VBC   dc 4u
xrefc   VBC   VBC   VSRC  VSS  sg13_lv_nmos  w=2u    l=0.5u  ng=1
vsrc    VSRC  VSS   0.25
cvbn    VBN   VSS   2p
cvbc    VBC   VSS   2p

* ----------------------------------------------------------------------------
* Switch row and the two loaded cells
* ----------------------------------------------------------------------------
* LSB pair 1 and MSB pair 31 carry their cells, and every other pair is off.
xrow
+ CSL VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS CSM GP1 VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS GP38 GN1 VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS GN38 OLP AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD OMP
+ OLN AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD OMN VBC VSS
+ switch_row

* LSB cell 1, 4 uA, with its extracted cell-net wiring
xlsnk   CSL   VBN   VSS   VSS   sg13_lv_nmos  w=2.5u  l=4u    ng=1
xcwcl   CSL   VSS   cparasitic  c=29f
rlp     AVDD  OLP   100
rln     AVDD  OLN   100
clp     OLP   VSS   1p
cln     OLN   VSS   1p

* ----------------------------------------------------------------------------
* MSB cell 31, 32 uA
* ----------------------------------------------------------------------------
* The sink is eight units merged into one device, with the mean extracted
* cell-net wiring of an MSB cell. Its cascode is the row's.
xmsnk   CSM   VBN   VSS   VSS   sg13_lv_nmos  w=20u   l=4u    ng=8
xcwcm   CSM   VSS   cparasitic  c=202f
rmp     AVDD  OMP   100
rmn     AVDD  OMN   100
cmp     OMP   VSS   1p
cmn     OMN   VSS   1p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* Every cell is read 2 ns after each of edges 1 to 5: Q, QB, GP and GN must
* all sit on the side of mid-supply that the data asks for. Edge 3 (D = 1)
* and edge 4 (D = 0) are timed on cells 1 and 38.
.control
save DVDD VDRV VDEC CLK CK1 CK2 CK38 D2 D38 xlat2.m xlat38.m vdvdd#branch vdrive#branch
+ Q1 QB1 GP1 GN1
+ Q2 QB2 GP2 GN2
+ Q3 QB3 GP3 GN3
+ Q4 QB4 GP4 GN4
+ Q5 QB5 GP5 GN5
+ Q6 QB6 GP6 GN6
+ Q7 QB7 GP7 GN7
+ Q8 QB8 GP8 GN8
+ Q9 QB9 GP9 GN9
+ Q10 QB10 GP10 GN10
+ Q11 QB11 GP11 GN11
+ Q12 QB12 GP12 GN12
+ Q13 QB13 GP13 GN13
+ Q14 QB14 GP14 GN14
+ Q15 QB15 GP15 GN15
+ Q16 QB16 GP16 GN16
+ Q17 QB17 GP17 GN17
+ Q18 QB18 GP18 GN18
+ Q19 QB19 GP19 GN19
+ Q20 QB20 GP20 GN20
+ Q21 QB21 GP21 GN21
+ Q22 QB22 GP22 GN22
+ Q23 QB23 GP23 GN23
+ Q24 QB24 GP24 GN24
+ Q25 QB25 GP25 GN25
+ Q26 QB26 GP26 GN26
+ Q27 QB27 GP27 GN27
+ Q28 QB28 GP28 GN28
+ Q29 QB29 GP29 GN29
+ Q30 QB30 GP30 GN30
+ Q31 QB31 GP31 GN31
+ Q32 QB32 GP32 GN32
+ Q33 QB33 GP33 GN33
+ Q34 QB34 GP34 GN34
+ Q35 QB35 GP35 GN35
+ Q36 QB36 GP36 GN36
+ Q37 QB37 GP37 GN37
+ Q38 QB38 GP38 GN38
tran 5p 36n 0 20p
rusage trantime

let vd    = v(DVDD)[0]
let va    = v(VDRV)[0]
let dhalf = vd/2
let ahalf = va/2
let per   = 5n

* captures
let wrong = 0
let n = 1
while n le 5
  let expect = n - 2*floor(n/2)
  let tread  = 1n + n*per + 2n
  let k = 1
  while k le 38
    let q  = -1
    let qb = -1
    let gp = -1
    let gn = -1
    meas tran q  find v(Q$&k)  at=$&tread
    meas tran qb find v(QB$&k) at=$&tread
    meas tran gp find v(GP$&k) at=$&tread
    meas tran gn find v(GN$&k) at=$&tread
    let good = (q gt dhalf) eq expect
    let good = good and ((qb gt dhalf) eq 1 - expect)
    let good = good and ((gp gt ahalf) eq expect)
    let good = good and ((gn gt ahalf) eq 1 - expect)
    * A failed find leaves the -1 set above. A settled low gate can read a
    * few tens of nV below VSS, so only the -1 counts as a failure.
    let good = good and (q gt -0.5) and (qb gt -0.5) and (gp gt -0.5) and (gn gt -0.5)
    if good eq 0
      let wrong = wrong + 1
      echo "wrong capture: cell $&k edge $&n"
    end
    let k = k + 1
  end
  let n = n + 1
end

* master write, from the later of D and the falling CK to M at mid-supply,
* with D 0.8 ns after an edge (cell 38) and on the falling edge (cell 2)
let vhalf  = v(VDEC)[0]/2
let mhigh  = -1
let dearly = -1
let mearly = -1
let dlate  = -1
let mlate  = -1
let open2  = -1
let open38 = -1
meas tran mhigh  max v(xlat38.m) from=4n to=5.9n
meas tran dearly when v(D38)=vhalf rise=1 td=1.5n
meas tran mearly when v(xlat38.m)=dhalf rise=1 td=1.5n
meas tran dlate  when v(D2)=vhalf rise=1 td=3n
meas tran mlate  when v(xlat2.m)=dhalf rise=1 td=3n
meas tran open2  when v(CK2)=dhalf fall=1 td=3n
meas tran open38 when v(CK38)=dhalf fall=1 td=3n

* clock to crossing
let trise  = 1n + 3*per
let tfall  = 1n + 4*per
let tr0    = trise - 0.3n
let tf0    = tfall - 0.3n
let vgm    = v(GP38) - v(GN38)
let vgl    = v(GP1) - v(GN1)
let clkr   = -1
let clkf   = -1
let msbr   = -1
let msbf   = -1
let lsbr   = -1
let lsbf   = -1
meas tran clkr when v(CLK)=dhalf rise=1 td=$&tr0
meas tran clkf when v(CLK)=dhalf rise=1 td=$&tf0
meas tran msbr when vgm=0 rise=1 td=$&trise
meas tran msbf when vgm=0 fall=1 td=$&tfall
meas tran lsbr when vgl=0 rise=1 td=$&trise
meas tran lsbf when vgl=0 fall=1 td=$&tfall

* power while toggling, and current at rest
let ion  = 1
let irest = 1
meas tran ion   avg vdvdd#branch from=6n to=16n
meas tran irest avg vdvdd#branch from=33n to=36n

let timed = (clkr gt 0) and (clkf gt 0) and (msbr gt trise) and (msbf gt tfall)
let timed = timed and (lsbr gt trise) and (lsbf gt tfall)
if timed
  let cross_rise = 1e9*(max(msbr, lsbr) - clkr)
  let cross_fall = 1e9*(max(msbf, lsbf) - clkf)
  let skew_rise  = 1e12*(msbr - lsbr)
  let skew_fall  = 1e12*(msbf - lsbf)
  let edge_gap   = 1e12*((msbr - clkr) - (msbf - clkf))
else
  echo "no crossing on a timed cell"
  let wrong      = wrong + 1000
  let cross_rise = 99
  let cross_fall = 99
  let skew_rise  = 999
  let skew_fall  = 999
  let edge_gap   = 999
end
let power_mw  = -ion*vd*1e3
let rest_ua   = -irest*1e6/38
let master_v  = vd - mhigh
let write_ns  = 1e9*max(mearly - max(dearly, open38), mlate - max(dlate, open2))
let slack_ns  = 1e9*(6n - mlate)

echo "wrong_captures = $&wrong"
echo "clk_to_cross_rise_ns = $&cross_rise"
echo "clk_to_cross_fall_ns = $&cross_fall"
echo "msb_minus_lsb_rise_ps = $&skew_rise"
echo "msb_minus_lsb_fall_ps = $&skew_fall"
echo "rise_minus_fall_ps = $&edge_gap"
echo "master_high_below_dvdd_v = $&master_v"
echo "master_write_ns = $&write_ns"
echo "late_data_slack_ns = $&slack_ns"
echo "dvdd_power_mw = $&power_mw"
echo "latch_rest_current_ua = $&rest_ua"
.endc

.end
