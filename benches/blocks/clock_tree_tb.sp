Clock tree block bench, skew and delay to 38 static latches

* ----------------------------------------------------------------------------
* clock_tree_tb.sp    clock tree skew, delay and power
* ----------------------------------------------------------------------------
* Run with signoff sim signoff/lodrivesegdac.toml tree_block --corner NAME, which
* supplies the models, temperature and supply of that corner.

.param vdd  = 1.2
.param dvdd = 1.2

.include ../../spice/latch.spice
.include ../../spice/driver.spice
.include ../../spice/clock_tree.spice

.param tper = 5n

* ----------------------------------------------------------------------------
* Supplies and clock
* ----------------------------------------------------------------------------
* The tree has a supply of its own so that its power is read apart from
* the latches.
vtree   TVDD  0  {dvdd}
vdvdd   DVDD  0  {dvdd}
vavdd   AVDD  0  {vdd}
vvss    VSS   0  0
vclk    CLKS  0  pulse(0 {dvdd} 1n 50p 50p {tper/2-50p} {tper})
rclk    CLKS  CLK  100

xtree CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30
+ CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 TVDD VSS clock_tree

* ----------------------------------------------------------------------------
* Latch loads
* ----------------------------------------------------------------------------
* D alternates between the rails across the latches, so half of them hold
* each state and both kinds of CK load are present.
xlat1   DVDD CK1   Q1   QB1   DVDD VSS latch
xlat2   VSS  CK2   Q2   QB2   DVDD VSS latch
xlat3   DVDD CK3   Q3   QB3   DVDD VSS latch
xlat4   VSS  CK4   Q4   QB4   DVDD VSS latch
xlat5   DVDD CK5   Q5   QB5   DVDD VSS latch
xlat6   VSS  CK6   Q6   QB6   DVDD VSS latch
xlat7   DVDD CK7   Q7   QB7   DVDD VSS latch
xlat8   VSS  CK8   Q8   QB8   DVDD VSS latch
xlat9   DVDD CK9   Q9   QB9   DVDD VSS latch
xlat10  VSS  CK10  Q10  QB10  DVDD VSS latch
xlat11  DVDD CK11  Q11  QB11  DVDD VSS latch
xlat12  VSS  CK12  Q12  QB12  DVDD VSS latch
xlat13  DVDD CK13  Q13  QB13  DVDD VSS latch
xlat14  VSS  CK14  Q14  QB14  DVDD VSS latch
xlat15  DVDD CK15  Q15  QB15  DVDD VSS latch
xlat16  VSS  CK16  Q16  QB16  DVDD VSS latch
xlat17  DVDD CK17  Q17  QB17  DVDD VSS latch
xlat18  VSS  CK18  Q18  QB18  DVDD VSS latch
xlat19  DVDD CK19  Q19  QB19  DVDD VSS latch
xlat20  VSS  CK20  Q20  QB20  DVDD VSS latch
xlat21  DVDD CK21  Q21  QB21  DVDD VSS latch
xlat22  VSS  CK22  Q22  QB22  DVDD VSS latch
xlat23  DVDD CK23  Q23  QB23  DVDD VSS latch
xlat24  VSS  CK24  Q24  QB24  DVDD VSS latch
xlat25  DVDD CK25  Q25  QB25  DVDD VSS latch
xlat26  VSS  CK26  Q26  QB26  DVDD VSS latch
xlat27  DVDD CK27  Q27  QB27  DVDD VSS latch
xlat28  VSS  CK28  Q28  QB28  DVDD VSS latch
xlat29  DVDD CK29  Q29  QB29  DVDD VSS latch
xlat30  VSS  CK30  Q30  QB30  DVDD VSS latch
xlat31  DVDD CK31  Q31  QB31  DVDD VSS latch
xlat32  VSS  CK32  Q32  QB32  DVDD VSS latch
xlat33  DVDD CK33  Q33  QB33  DVDD VSS latch
xlat34  VSS  CK34  Q34  QB34  DVDD VSS latch
xlat35  DVDD CK35  Q35  QB35  DVDD VSS latch
xlat36  VSS  CK36  Q36  QB36  DVDD VSS latch
xlat37  DVDD CK37  Q37  QB37  DVDD VSS latch
xlat38  VSS  CK38  Q38  QB38  DVDD VSS latch

* Each latch drives its switch driver, whose gate lines carry the switch load
xdrv1    Q1    QB1    GP1    GN1    AVDD VSS driver
xdrv2    Q2    QB2    GP2    GN2    AVDD VSS driver
xdrv3    Q3    QB3    GP3    GN3    AVDD VSS driver
xdrv4    Q4    QB4    GP4    GN4    AVDD VSS driver
xdrv5    Q5    QB5    GP5    GN5    AVDD VSS driver
xdrv6    Q6    QB6    GP6    GN6    AVDD VSS driver
xdrv7    Q7    QB7    GP7    GN7    AVDD VSS driver
xdrv8    Q8    QB8    GP8    GN8    AVDD VSS driver
xdrv9    Q9    QB9    GP9    GN9    AVDD VSS driver
xdrv10   Q10   QB10   GP10   GN10   AVDD VSS driver
xdrv11   Q11   QB11   GP11   GN11   AVDD VSS driver
xdrv12   Q12   QB12   GP12   GN12   AVDD VSS driver
xdrv13   Q13   QB13   GP13   GN13   AVDD VSS driver
xdrv14   Q14   QB14   GP14   GN14   AVDD VSS driver
xdrv15   Q15   QB15   GP15   GN15   AVDD VSS driver
xdrv16   Q16   QB16   GP16   GN16   AVDD VSS driver
xdrv17   Q17   QB17   GP17   GN17   AVDD VSS driver
xdrv18   Q18   QB18   GP18   GN18   AVDD VSS driver
xdrv19   Q19   QB19   GP19   GN19   AVDD VSS driver
xdrv20   Q20   QB20   GP20   GN20   AVDD VSS driver
xdrv21   Q21   QB21   GP21   GN21   AVDD VSS driver
xdrv22   Q22   QB22   GP22   GN22   AVDD VSS driver
xdrv23   Q23   QB23   GP23   GN23   AVDD VSS driver
xdrv24   Q24   QB24   GP24   GN24   AVDD VSS driver
xdrv25   Q25   QB25   GP25   GN25   AVDD VSS driver
xdrv26   Q26   QB26   GP26   GN26   AVDD VSS driver
xdrv27   Q27   QB27   GP27   GN27   AVDD VSS driver
xdrv28   Q28   QB28   GP28   GN28   AVDD VSS driver
xdrv29   Q29   QB29   GP29   GN29   AVDD VSS driver
xdrv30   Q30   QB30   GP30   GN30   AVDD VSS driver
xdrv31   Q31   QB31   GP31   GN31   AVDD VSS driver
xdrv32   Q32   QB32   GP32   GN32   AVDD VSS driver
xdrv33   Q33   QB33   GP33   GN33   AVDD VSS driver
xdrv34   Q34   QB34   GP34   GN34   AVDD VSS driver
xdrv35   Q35   QB35   GP35   GN35   AVDD VSS driver
xdrv36   Q36   QB36   GP36   GN36   AVDD VSS driver
xdrv37   Q37   QB37   GP37   GN37   AVDD VSS driver
xdrv38   Q38   QB38   GP38   GN38   AVDD VSS driver

* Each latch starts with its cell off, because 38 bistable latches stop
* ngspice's gmin stepping at ss_cold.
.nodeset v(q1)=0 v(qb1)=1 v(gp1)=0 v(gn1)=1 v(q2)=0 v(qb2)=1 v(gp2)=0 v(gn2)=1 v(q3)=0 v(qb3)=1 v(gp3)=0 v(gn3)=1 v(q4)=0 v(qb4)=1 v(gp4)=0 v(gn4)=1 v(q5)=0 v(qb5)=1 v(gp5)=0 v(gn5)=1 v(q6)=0 v(qb6)=1 v(gp6)=0 v(gn6)=1
.nodeset v(q7)=0 v(qb7)=1 v(gp7)=0 v(gn7)=1 v(q8)=0 v(qb8)=1 v(gp8)=0 v(gn8)=1 v(q9)=0 v(qb9)=1 v(gp9)=0 v(gn9)=1 v(q10)=0 v(qb10)=1 v(gp10)=0 v(gn10)=1 v(q11)=0 v(qb11)=1 v(gp11)=0 v(gn11)=1 v(q12)=0 v(qb12)=1 v(gp12)=0 v(gn12)=1
.nodeset v(q13)=0 v(qb13)=1 v(gp13)=0 v(gn13)=1 v(q14)=0 v(qb14)=1 v(gp14)=0 v(gn14)=1 v(q15)=0 v(qb15)=1 v(gp15)=0 v(gn15)=1 v(q16)=0 v(qb16)=1 v(gp16)=0 v(gn16)=1 v(q17)=0 v(qb17)=1 v(gp17)=0 v(gn17)=1 v(q18)=0 v(qb18)=1 v(gp18)=0 v(gn18)=1
.nodeset v(q19)=0 v(qb19)=1 v(gp19)=0 v(gn19)=1 v(q20)=0 v(qb20)=1 v(gp20)=0 v(gn20)=1 v(q21)=0 v(qb21)=1 v(gp21)=0 v(gn21)=1 v(q22)=0 v(qb22)=1 v(gp22)=0 v(gn22)=1 v(q23)=0 v(qb23)=1 v(gp23)=0 v(gn23)=1 v(q24)=0 v(qb24)=1 v(gp24)=0 v(gn24)=1
.nodeset v(q25)=0 v(qb25)=1 v(gp25)=0 v(gn25)=1 v(q26)=0 v(qb26)=1 v(gp26)=0 v(gn26)=1 v(q27)=0 v(qb27)=1 v(gp27)=0 v(gn27)=1 v(q28)=0 v(qb28)=1 v(gp28)=0 v(gn28)=1 v(q29)=0 v(qb29)=1 v(gp29)=0 v(gn29)=1 v(q30)=0 v(qb30)=1 v(gp30)=0 v(gn30)=1
.nodeset v(q31)=0 v(qb31)=1 v(gp31)=0 v(gn31)=1 v(q32)=0 v(qb32)=1 v(gp32)=0 v(gn32)=1 v(q33)=0 v(qb33)=1 v(gp33)=0 v(gn33)=1 v(q34)=0 v(qb34)=1 v(gp34)=0 v(gn34)=1 v(q35)=0 v(qb35)=1 v(gp35)=0 v(gn35)=1 v(q36)=0 v(qb36)=1 v(gp36)=0 v(gn36)=1
.nodeset v(q37)=0 v(qb37)=1 v(gp37)=0 v(gn37)=1 v(q38)=0 v(qb38)=1 v(gp38)=0 v(gn38)=1

xcwp1   GP1   VSS cparasitic c=18f
xcwn1   GN1   VSS cparasitic c=18f
xcwp2   GP2   VSS cparasitic c=18f
xcwn2   GN2   VSS cparasitic c=18f
xcwp3   GP3   VSS cparasitic c=18f
xcwn3   GN3   VSS cparasitic c=18f
xcwp4   GP4   VSS cparasitic c=18f
xcwn4   GN4   VSS cparasitic c=18f
xcwp5   GP5   VSS cparasitic c=18f
xcwn5   GN5   VSS cparasitic c=18f
xcwp6   GP6   VSS cparasitic c=18f
xcwn6   GN6   VSS cparasitic c=18f
xcwp7   GP7   VSS cparasitic c=18f
xcwn7   GN7   VSS cparasitic c=18f
xcwp8   GP8   VSS cparasitic c=18f
xcwn8   GN8   VSS cparasitic c=18f
xcwp9   GP9   VSS cparasitic c=18f
xcwn9   GN9   VSS cparasitic c=18f
xcwp10  GP10  VSS cparasitic c=18f
xcwn10  GN10  VSS cparasitic c=18f
xcwp11  GP11  VSS cparasitic c=18f
xcwn11  GN11  VSS cparasitic c=18f
xcwp12  GP12  VSS cparasitic c=18f
xcwn12  GN12  VSS cparasitic c=18f
xcwp13  GP13  VSS cparasitic c=18f
xcwn13  GN13  VSS cparasitic c=18f
xcwp14  GP14  VSS cparasitic c=18f
xcwn14  GN14  VSS cparasitic c=18f
xcwp15  GP15  VSS cparasitic c=18f
xcwn15  GN15  VSS cparasitic c=18f
xcwp16  GP16  VSS cparasitic c=18f
xcwn16  GN16  VSS cparasitic c=18f
xcwp17  GP17  VSS cparasitic c=18f
xcwn17  GN17  VSS cparasitic c=18f
xcwp18  GP18  VSS cparasitic c=18f
xcwn18  GN18  VSS cparasitic c=18f
xcwp19  GP19  VSS cparasitic c=18f
xcwn19  GN19  VSS cparasitic c=18f
xcwp20  GP20  VSS cparasitic c=18f
xcwn20  GN20  VSS cparasitic c=18f
xcwp21  GP21  VSS cparasitic c=18f
xcwn21  GN21  VSS cparasitic c=18f
xcwp22  GP22  VSS cparasitic c=18f
xcwn22  GN22  VSS cparasitic c=18f
xcwp23  GP23  VSS cparasitic c=18f
xcwn23  GN23  VSS cparasitic c=18f
xcwp24  GP24  VSS cparasitic c=18f
xcwn24  GN24  VSS cparasitic c=18f
xcwp25  GP25  VSS cparasitic c=18f
xcwn25  GN25  VSS cparasitic c=18f
xcwp26  GP26  VSS cparasitic c=18f
xcwn26  GN26  VSS cparasitic c=18f
xcwp27  GP27  VSS cparasitic c=18f
xcwn27  GN27  VSS cparasitic c=18f
xcwp28  GP28  VSS cparasitic c=18f
xcwn28  GN28  VSS cparasitic c=18f
xcwp29  GP29  VSS cparasitic c=18f
xcwn29  GN29  VSS cparasitic c=18f
xcwp30  GP30  VSS cparasitic c=18f
xcwn30  GN30  VSS cparasitic c=18f
xcwp31  GP31  VSS cparasitic c=18f
xcwn31  GN31  VSS cparasitic c=18f
xcwp32  GP32  VSS cparasitic c=18f
xcwn32  GN32  VSS cparasitic c=18f
xcwp33  GP33  VSS cparasitic c=18f
xcwn33  GN33  VSS cparasitic c=18f
xcwp34  GP34  VSS cparasitic c=18f
xcwn34  GN34  VSS cparasitic c=18f
xcwp35  GP35  VSS cparasitic c=18f
xcwn35  GN35  VSS cparasitic c=18f
xcwp36  GP36  VSS cparasitic c=18f
xcwn36  GN36  VSS cparasitic c=18f
xcwp37  GP37  VSS cparasitic c=18f
xcwn37  GN37  VSS cparasitic c=18f
xcwp38  GP38  VSS cparasitic c=18f
xcwn38  GN38  VSS cparasitic c=18f

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------
* The gate lines carry 18 fF each in place of the switch pair (about 8 fF
* of gate and 10 fF of wire). Edges are taken at 1 ns + 2 tper.
.options klu
.tran 50p 13n

.control
save CLK TVDD vtree#branch CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15 CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30 CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38
run
rusage trantime
let vsup  = v(TVDD)[0]
let vhalf = vsup/2
let t0    = 10.7n
meas tran tclk when v(CLK)=vhalf rise=1 td=$&t0
let tmin = 1
let tmax = 0
let k = 1
while k le 38
  meas tran tck when v(CK$&k)=vhalf rise=1 td=$&t0
  if tck lt tmin
    let tmin = tck
  end
  if tck gt tmax
    let tmax = tck
  end
  if k eq 1
    let tck1 = tck
  end
  if k eq 38
    let tck38 = tck
  end
  let k = k + 1
end
meas tran itree avg i(vtree) from=1n to=11n
let delay_ns  = (tmax - tclk)*1e9
let skew_ps   = (tmax - tmin)*1e12
let skew_1_38 = (tck38 - tck1)*1e12
let ptree     = -itree*vsup*1e3
echo "clk_to_ck_ns = $&delay_ns"
echo "skew_all_ps = $&skew_ps"
echo "ck1_ck38_skew_ps = $&skew_1_38"
echo "tree_power_mw = $&ptree"
.endc

.end
