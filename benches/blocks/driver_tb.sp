Driver block bench, one make-before-break driver on an MSB switch pair

* ----------------------------------------------------------------------------
* driver_tb.sp    make-before-break overlap, pair current and idle current
* ----------------------------------------------------------------------------

.param vdd=1.2 dvdd=1.2
.options reltol=1e-4 klu

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The driver has a source of its own, so that its idle current is read apart
* from the pair's.
vdvdd   DVDD  0  {dvdd}
vdrive  VDRV  0  {vdd}
vavdd   AVDD  0  {vdd}
vdec    VDEC  0  {vdd}
vvss    VSS   0  0

* ----------------------------------------------------------------------------
* Clock and data
* ----------------------------------------------------------------------------
* CK rises at 1, 6, 11 and 16 ns and then stays low. D changes 0.8 ns after
* each edge, so edge 6 ns turns the pair's P side on (GP rises), edge 11 ns
* turns it off and edge 16 ns on again, for an idle spell at each Q.
vclk    CKNS  0  pwl(0 {dvdd}
+ 1n  {dvdd}  1.05n  0  3.5n  0  3.55n  {dvdd}
+ 6n  {dvdd}  6.05n  0  8.5n  0  8.55n  {dvdd}
+ 11n {dvdd}  11.05n 0  13.5n 0  13.55n {dvdd}
+ 16n {dvdd}  16.05n 0  18.5n 0  18.55n {dvdd}
+ )
vdata   DS    0  pwl(0 0
+ 1.8n  0      1.88n  {vdd}
+ 6.8n  {vdd}  6.88n  0
+ 11.8n 0      11.88n {vdd}
+ )
xckinv  CK    CKNS  DVDD  VSS  sg13g2_inv_2
xdbuf   D     DS    VDEC  VSS  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Latch and driver
* ----------------------------------------------------------------------------
xlat    D     CK    Q     QB    DVDD  VSS  latch
xdrv    Q     QB    GP    GN    VDRV  VSS  driver
xcwp    GP    VSS   cparasitic  c=8f
xcwn    GN    VSS   cparasitic  c=8f
.nodeset v(q)=0 v(qb)=1 v(gp)=0 v(gn)=1

* ----------------------------------------------------------------------------
* Sink bias
* ----------------------------------------------------------------------------
* VBN from a unit sink replica. VBC from a unit cascode replica sitting on
* 0.25 V, which puts the sink drain near 0.25 V.
iref    AVDD  VBN   dc 4u
xrefs   VBN   VBN   VSS   VSS   sg13_lv_nmos  w=2.5u  l=4u    ng=1
icref   AVDD  VBC   dc 4u
xrefc   VBC   VBC   VSRC  VSS   sg13_lv_nmos  w=2u    l=0.5u  ng=1
vsrc    VSRC  VSS   0.25
cvbn    VBN   VSS   2p
cvbc    VBC   VSS   2p

* ----------------------------------------------------------------------------
* MSB pair 16 of the switch row, 32 uA
* ----------------------------------------------------------------------------
* Every other pair of the row is off. The sink is eight units merged into
* one device, with the mean extracted cell-net wiring of an MSB cell, and
* its cascode is the row's. vcell reads the cell current at the sink drain,
* since the drain currents carry the gates' edges through the switches'
* overlap capacitance.
xrow
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS CS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS GP VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS GN VSS VSS VSS VSS VSS
+ VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ DP AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD DN AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD VBC VSS
+ switch_row
vcell   CS    SD    0
xsink   SD    VBN   VSS   VSS   sg13_lv_nmos  w=20u  l=4u    ng=8
xcwcs   CS    VSS   cparasitic  c=202f
rp      AVDD  DP    100
rn      AVDD  DN    100
cp      DP    VSS   1p
cn      DN    VSS   1p

* ----------------------------------------------------------------------------
* Run and figures
* ----------------------------------------------------------------------------
* A gate counts as falling once it is 20 mV below its idle level. The idle
* current is the driver's AVDD current 1.2 to 2.3 ns after an edge, before
* the falling clock, at either Q.
.control
save VDRV DVDD CK GP GN CS Q QB vdrive#branch vcell#branch
tran 2p 21n 0 10p
rusage trantime

let va    = v(VDRV)[0]
let vd    = v(DVDD)[0]
let dhalf = vd/2
let tpos  = 6n
let tneg  = 11n
let ipair = i(vcell)

* idle levels before each edge
let gnrest = -1
let gprest = -1
let ipref  = -1
let csref  = -1
meas tran gnrest avg v(GN)  from=5.5n  to=5.9n
meas tran gprest avg v(GP)  from=10.5n to=10.9n
meas tran ipref  avg ipair  from=5n    to=5.9n
meas tran csref  avg v(CS)  from=5n    to=5.9n

* start of each fall and the partner there
let gnstart = gnrest - 0.02
let gpstart = gprest - 0.02
let tgnfall = -1
let tgpfall = -1
meas tran tgnfall when v(GN)=gnstart fall=1 td=$&tpos
meas tran tgpfall when v(GP)=gpstart fall=1 td=$&tneg
let gpthere = -1
let gnthere = -1
meas tran gpthere find v(GP) at=$&tgnfall
meas tran gnthere find v(GN) at=$&tgpfall

* cell current and common source through both edges
let tpos2 = tpos + 2n
let tneg2 = tneg + 2n
let ipos  = -1
let ineg  = -1
let cspos = -1
let csneg = -1
meas tran ipos  min ipair from=$&tpos to=$&tpos2
meas tran ineg  min ipair from=$&tneg to=$&tneg2
meas tran cspos min v(CS) from=$&tpos to=$&tpos2
meas tran csneg min v(CS) from=$&tneg to=$&tneg2

* CK at the latch to the gate crossing
let tpos0  = tpos - 0.2n
let tneg0  = tneg - 0.2n
let vgate  = v(GP) - v(GN)
let ckpos  = -1
let ckneg  = -1
let xpos   = -1
let xneg   = -1
meas tran ckpos when v(CK)=dhalf rise=1 td=$&tpos0
meas tran ckneg when v(CK)=dhalf rise=1 td=$&tneg0
meas tran xpos  when vgate=0 rise=1 td=$&tpos
meas tran xneg  when vgate=0 fall=1 td=$&tneg

* idle current and gate levels with Q high, then low
let iqhigh = 1
let iqlow  = 1
let gnlow  = -1
let gplow  = -1
let gphigh = -1
let gnhigh = -1
meas tran iqhigh avg vdrive#branch from=7.2n  to=8.3n
meas tran iqlow  avg vdrive#branch from=12.2n to=13.3n
meas tran gnlow  max v(GN) from=7.2n  to=8.3n
meas tran gplow  max v(GP) from=12.2n to=13.3n
meas tran gphigh min v(GP) from=7.2n  to=8.3n
meas tran gnhigh min v(GN) from=12.2n to=13.3n

let good = (tgnfall gt tpos) and (tgpfall gt tneg) and (gpthere gt 0) and (gnthere gt 0)
if good
  let partner_mv = 1e3*(va - min(gpthere, gnthere))
else
  echo "a gate never fell"
  let partner_mv = 9999
end
let ck_rise_ns = 1e9*(xpos - ckpos)
let ck_fall_ns = 1e9*(xneg - ckneg)
let pair_pct = 100*min(ipos, ineg)/ipref
let dip_mv   = 1e3*(csref - min(cspos, csneg))
let idle_ua  = -1e6*min(iqhigh, iqlow)
let idle_38  = 38*idle_ua
let low_mv   = 1e3*max(gnlow, gplow)
let high_mv  = 1e3*(va - min(gphigh, gnhigh))

echo "partner_below_avdd_at_fall_mv = $&partner_mv"
echo "ck_to_cross_rise_ns = $&ck_rise_ns"
echo "ck_to_cross_fall_ns = $&ck_fall_ns"
echo "pair_current_min_pct = $&pair_pct"
echo "cs_dip_mv = $&dip_mv"
echo "idle_current_ua = $&idle_ua"
echo "idle_current_38_ua = $&idle_38"
echo "gate_low_mv = $&low_mv"
echo "gate_high_below_avdd_mv = $&high_mv"
.endc

.end
