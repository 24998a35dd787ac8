Latch capture window, setup and hold at the latch's own clock leaf

* ----------------------------------------------------------------------------
* latch_window_tb.sp    setup and hold of the retiming latch
* ----------------------------------------------------------------------------

.param vdd=1.2 dvdd=1.2
.param tdata=-1n rising=1 hold=0
.options reltol=1e-4 klu method=gear

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vdvdd   DVDD  0  {dvdd}
vavdd   AVDD  0  {vdd}
vdec    VDEC  0  {vdd}
vvss    VSS   0  0

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------
* CLK rises at 2 ns, which takes the opposite of the value under test, and
* at 7 ns, the edge under test. For setup (hold=0) D takes the value under
* test tdata from the nominal 7 ns edge; for hold (hold=1) it holds that
* value from 3.5 ns and leaves it at tdata. The window is read from the
* crossing at the latch's D pin to that of the latch's own clock leaf.
vclk    CLKS  0  pwl(0 0 2n 0 2.05n {dvdd} 4.5n {dvdd} 4.55n 0 7n 0 7.05n {dvdd} 9.5n {dvdd} 9.55n 0)
rclk    CLKS  CLK  100
vdata   DS    0  pwl(0 {vdd*(1-rising)} 3.5n {vdd*(1-rising)}
+ 3.55n {vdd*(1-rising) + hold*vdd*(2*rising-1)} {7n+tdata} {vdd*(1-rising) + hold*vdd*(2*rising-1)}
+ {7n+tdata+50p} {vdd*rising - hold*vdd*(2*rising-1)})
vhalf   HALF  0  {dvdd/2}
vdhalf  DHALF 0  {vdd/2}
xbuf    D1    DS  VDEC  VSS  sg13g2_buf_2

xtree CLK CK1 CK2 CK3 CK4 CK5 CK6 CK7 CK8 CK9 CK10 CK11 CK12 CK13 CK14 CK15
+ CK16 CK17 CK18 CK19 CK20 CK21 CK22 CK23 CK24 CK25 CK26 CK27 CK28 CK29 CK30
+ CK31 CK32 CK33 CK34 CK35 CK36 CK37 CK38 DVDD VSS clock_tree

* ----------------------------------------------------------------------------
* Latch under test and the other leaves' latches
* ----------------------------------------------------------------------------
* The other 37 latches hold 0 and load the tree as in the DAC.
xlat1   D1   CK1   Q1   QB1   DVDD  VSS  latch
xdrv1   Q1   QB1   GP1   GN1   AVDD  VSS  driver
xglp1   VSS  GP1   VSS   VSS   sg13_lv_nmos  w=8u  l=0.13u  ng=8
xgln1   VSS  GN1   VSS   VSS   sg13_lv_nmos  w=8u  l=0.13u  ng=8
xcwp1   GP1  VSS   cparasitic  c=8f
xcwn1   GN1  VSS   cparasitic  c=8f
xlat2   VSS  CK2   Q2   QB2   DVDD  VSS  latch
xlat3   VSS  CK3   Q3   QB3   DVDD  VSS  latch
xlat4   VSS  CK4   Q4   QB4   DVDD  VSS  latch
xlat5   VSS  CK5   Q5   QB5   DVDD  VSS  latch
xlat6   VSS  CK6   Q6   QB6   DVDD  VSS  latch
xlat7   VSS  CK7   Q7   QB7   DVDD  VSS  latch
xlat8   VSS  CK8   Q8   QB8   DVDD  VSS  latch
xlat9   VSS  CK9   Q9   QB9   DVDD  VSS  latch
xlat10  VSS  CK10  Q10  QB10  DVDD  VSS  latch
xlat11  VSS  CK11  Q11  QB11  DVDD  VSS  latch
xlat12  VSS  CK12  Q12  QB12  DVDD  VSS  latch
xlat13  VSS  CK13  Q13  QB13  DVDD  VSS  latch
xlat14  VSS  CK14  Q14  QB14  DVDD  VSS  latch
xlat15  VSS  CK15  Q15  QB15  DVDD  VSS  latch
xlat16  VSS  CK16  Q16  QB16  DVDD  VSS  latch
xlat17  VSS  CK17  Q17  QB17  DVDD  VSS  latch
xlat18  VSS  CK18  Q18  QB18  DVDD  VSS  latch
xlat19  VSS  CK19  Q19  QB19  DVDD  VSS  latch
xlat20  VSS  CK20  Q20  QB20  DVDD  VSS  latch
xlat21  VSS  CK21  Q21  QB21  DVDD  VSS  latch
xlat22  VSS  CK22  Q22  QB22  DVDD  VSS  latch
xlat23  VSS  CK23  Q23  QB23  DVDD  VSS  latch
xlat24  VSS  CK24  Q24  QB24  DVDD  VSS  latch
xlat25  VSS  CK25  Q25  QB25  DVDD  VSS  latch
xlat26  VSS  CK26  Q26  QB26  DVDD  VSS  latch
xlat27  VSS  CK27  Q27  QB27  DVDD  VSS  latch
xlat28  VSS  CK28  Q28  QB28  DVDD  VSS  latch
xlat29  VSS  CK29  Q29  QB29  DVDD  VSS  latch
xlat30  VSS  CK30  Q30  QB30  DVDD  VSS  latch
xlat31  VSS  CK31  Q31  QB31  DVDD  VSS  latch
xlat32  VSS  CK32  Q32  QB32  DVDD  VSS  latch
xlat33  VSS  CK33  Q33  QB33  DVDD  VSS  latch
xlat34  VSS  CK34  Q34  QB34  DVDD  VSS  latch
xlat35  VSS  CK35  Q35  QB35  DVDD  VSS  latch
xlat36  VSS  CK36  Q36  QB36  DVDD  VSS  latch
xlat37  VSS  CK37  Q37  QB37  DVDD  VSS  latch
xlat38  VSS  CK38  Q38  QB38  DVDD  VSS  latch

.nodeset v(q1)=0 v(qb1)=1 v(gp1)=0 v(gn1)=1
.nodeset v(q2)=0 v(qb2)=1 v(q3)=0 v(qb3)=1 v(q4)=0 v(qb4)=1 v(q5)=0 v(qb5)=1 v(q6)=0 v(qb6)=1 v(q7)=0 v(qb7)=1
.nodeset v(q8)=0 v(qb8)=1 v(q9)=0 v(qb9)=1 v(q10)=0 v(qb10)=1 v(q11)=0 v(qb11)=1 v(q12)=0 v(qb12)=1 v(q13)=0 v(qb13)=1
.nodeset v(q14)=0 v(qb14)=1 v(q15)=0 v(qb15)=1 v(q16)=0 v(qb16)=1 v(q17)=0 v(qb17)=1 v(q18)=0 v(qb18)=1 v(q19)=0 v(qb19)=1
.nodeset v(q20)=0 v(qb20)=1 v(q21)=0 v(qb21)=1 v(q22)=0 v(qb22)=1 v(q23)=0 v(qb23)=1 v(q24)=0 v(qb24)=1 v(q25)=0 v(qb25)=1
.nodeset v(q26)=0 v(qb26)=1 v(q27)=0 v(qb27)=1 v(q28)=0 v(qb28)=1 v(q29)=0 v(qb29)=1 v(q30)=0 v(qb30)=1 v(q31)=0 v(qb31)=1
.nodeset v(q32)=0 v(qb32)=1 v(q33)=0 v(qb33)=1 v(q34)=0 v(qb34)=1 v(q35)=0 v(qb35)=1 v(q36)=0 v(qb36)=1 v(q37)=0 v(qb37)=1
.nodeset v(q38)=0 v(qb38)=1

* ----------------------------------------------------------------------------
* Search
* ----------------------------------------------------------------------------
* A trial passes when the pair ends on the side that D held at the edge and
* its gate crossing comes within 10 % of the crossing with the data edge
* 2 ns clear of the clock. Each bound is found by bisection to 3 ps.
.control
set num_threads=1
save v(ck1) v(d1) v(gp1) v(gn1) v(half) v(dhalf)
foreach case 0 1 2 3
  let way = $case - 2 * floor($case / 2)
  let rising = 1 - way
  let hold = floor($case / 2)
  alterparam rising = $&rising
  alterparam hold = $&hold
  set rising = "$&rising"
  set hold = "$&hold"
  if $hold = 0
    set pass = -0.5e-9
    set fail = 0.2e-9
  else
    set pass = 0.5e-9
    set fail = -0.3e-9
  end
  let clear = 4 * $pass
  alterparam tdata = $&clear
  reset
  tran 5p 9.4n 0 10p
  meas tran ckedge when v(ck1)=v(half) rise=2
  meas tran cross when v(gp1)=v(gn1) cross=1 from=7n
  let reference = cross - ckedge
  set reference = "$&reference"
  let width = abs($pass - $fail)
  while width > 3e-12
    let trial = ($pass + $fail) / 2
    set trial = "$&trial"
    alterparam tdata = $trial
    reset
    tran 5p 9.4n 0 10p
    meas tran ckedge when v(ck1)=v(half) rise=2
    let last = length(v(gp1)) - 1
    let final = v(gp1)[last] - v(gn1)[last]
    let good = 0
    if $rising = 1
      if final > 0
        let good = 1
      end
    else
      if final < 0
        let good = 1
      end
    end
    if good = 1
      meas tran cross when v(gp1)=v(gn1) cross=1 from=7n
      if cross - ckedge > 1.1 * $reference
        let good = 0
      end
    end
    if good = 1
      set pass = $trial
    else
      set fail = $trial
    end
    let width = abs($pass - $fail)
  end
  alterparam tdata = $pass
  reset
  tran 5p 9.4n 0 10p
  meas tran ckedge when v(ck1)=v(half) rise=2
  meas tran dedge when v(d1)=v(dhalf) cross=last
  if $hold = 0
    let window = 1e9 * (ckedge - dedge)
  else
    let window = 1e9 * (dedge - ckedge)
  end
  if $case = 0
    echo setup_rise_ns = $&window
  end
  if $case = 1
    echo setup_fall_ns = $&window
  end
  if $case = 2
    echo hold_rise_ns = $&window
  end
  if $case = 3
    echo hold_fall_ns = $&window
  end
end
.endc

.end
