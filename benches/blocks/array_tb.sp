array_tb: bias, unit array and switch pairs at the operating point

* ----------------------------------------------------------------------------
* array_tb.sp    static current path headroom and cell currents
* ----------------------------------------------------------------------------
* Run with signoff sim signoff/lodrivesegdac.toml array_block --corner NAME, which
* supplies the models, temperature and supply of that corner. The margins and
* overdrives read device probes inside the array, which only the schematic
* keeps, so they need --schematic. The cell currents and full scale do not.

.param vdd  = 1.2

.include ../../spice/bias.spice
.include ../../spice/unit_array.spice
.include ../../spice/switch_row.spice

* ----------------------------------------------------------------------------
* Design under test
* ----------------------------------------------------------------------------
* Bias first, array second, then the pairs, so the mismatch draws match the
* whole DAC's.

xbias   VBN  VBN VBC AVDD 0  bias
xarray
+ CL1 CL2 CL3 CL4 CL5 CL6 CL7
+ CM1 CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9 CM10 CM11 CM12 CM13 CM14 CM15 CM16
+ CM17 CM18 CM19 CM20 CM21 CM22 CM23 CM24 CM25 CM26 CM27 CM28 CM29 CM30 CM31
+ VBN 0  unit_array

xrow
+ CL1 CL2 CL3 CL4 CL5 CL6 CL7 CM1
+ CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9
+ CM10 CM11 CM12 CM13 CM14 CM15 CM16 CM17
+ CM18 CM19 CM20 CM21 CM22 CM23 CM24 CM25
+ CM26 CM27 CM28 CM29 CM30 CM31 AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 OUTL1 OUTL2 OUTL3 OUTL4 OUTL5 OUTL6
+ OUTL7 OUTM1 OUTM2 OUTM3 OUTM4 OUTM5 OUTM6 OUTM7
+ OUTM8 OUTM9 OUTM10 OUTM11 OUTM12 OUTM13 OUTM14 OUTM15
+ OUTM16 OUTM17 OUTM18 OUTM19 OUTM20 OUTM21 OUTM22 OUTM23
+ OUTM24 OUTM25 OUTM26 OUTM27 OUTM28 OUTM29 OUTM30 OUTM31
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD VBC 0
+ switch_row

* ----------------------------------------------------------------------------
* Supplies, reference and output holds
* ----------------------------------------------------------------------------
* Each hold stands for the full-scale output level, and its current is the
* cell current.

vavdd   AVDD  0     {vdd}
iref    AVDD  VBN   4u
rref    AVDD  VBN   50meg
cref    AVDD  VBN   0.5p

vholdl1   OUTL1   0  {vdd - 0.102}
vholdl2   OUTL2   0  {vdd - 0.102}
vholdl3   OUTL3   0  {vdd - 0.102}
vholdl4   OUTL4   0  {vdd - 0.102}
vholdl5   OUTL5   0  {vdd - 0.102}
vholdl6   OUTL6   0  {vdd - 0.102}
vholdl7   OUTL7   0  {vdd - 0.102}
vholdm1   OUTM1   0  {vdd - 0.102}
vholdm2   OUTM2   0  {vdd - 0.102}
vholdm3   OUTM3   0  {vdd - 0.102}
vholdm4   OUTM4   0  {vdd - 0.102}
vholdm5   OUTM5   0  {vdd - 0.102}
vholdm6   OUTM6   0  {vdd - 0.102}
vholdm7   OUTM7   0  {vdd - 0.102}
vholdm8   OUTM8   0  {vdd - 0.102}
vholdm9   OUTM9   0  {vdd - 0.102}
vholdm10  OUTM10  0  {vdd - 0.102}
vholdm11  OUTM11  0  {vdd - 0.102}
vholdm12  OUTM12  0  {vdd - 0.102}
vholdm13  OUTM13  0  {vdd - 0.102}
vholdm14  OUTM14  0  {vdd - 0.102}
vholdm15  OUTM15  0  {vdd - 0.102}
vholdm16  OUTM16  0  {vdd - 0.102}
vholdm17  OUTM17  0  {vdd - 0.102}
vholdm18  OUTM18  0  {vdd - 0.102}
vholdm19  OUTM19  0  {vdd - 0.102}
vholdm20  OUTM20  0  {vdd - 0.102}
vholdm21  OUTM21  0  {vdd - 0.102}
vholdm22  OUTM22  0  {vdd - 0.102}
vholdm23  OUTM23  0  {vdd - 0.102}
vholdm24  OUTM24  0  {vdd - 0.102}
vholdm25  OUTM25  0  {vdd - 0.102}
vholdm26  OUTM26  0  {vdd - 0.102}
vholdm27  OUTM27  0  {vdd - 0.102}
vholdm28  OUTM28  0  {vdd - 0.102}
vholdm29  OUTM29  0  {vdd - 0.102}
vholdm30  OUTM30  0  {vdd - 0.102}
vholdm31  OUTM31  0  {vdd - 0.102}

* ----------------------------------------------------------------------------
* Operating point and figures
* ----------------------------------------------------------------------------

.control
op

let sink_min    = 1
let cascode_min = 1
let switch_min  = 1
let full_scale  = 0

* LSB cells
foreach k 1 2 3 4 5 6 7
  let sink = v(cl{$k}) - @n.xarray.xsink_lsb{$k}.nsg13_lv_nmos[vdss]
  let casc = v(xrow.csl{$k}) - v(cl{$k}) - @n.xrow.xcascode_l{$k}.nsg13_lv_nmos[vdss]
  let swi  = v(outl{$k}) - v(xrow.csl{$k}) - @n.xrow.xswitch_pl{$k}.nsg13_lv_nmos[vdss]
  if sink < sink_min
    let sink_min = sink
  end
  if casc < cascode_min
    let cascode_min = casc
  end
  if swi < switch_min
    let switch_min = swi
  end
  let cell = -i(vholdl{$k}) * 1e6
  let full_scale = full_scale + cell
  echo "cell_l{$k}_ua = $&cell"
end

* MSB cells
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  foreach j 1 2 3 4 5 6 7 8
    let sink = v(cm{$k}) - @n.xarray.xsink_msb{$k}_{$j}.nsg13_lv_nmos[vdss]
    if sink < sink_min
      let sink_min = sink
    end
  end
  let casc = v(xrow.csm{$k}) - v(cm{$k}) - @n.xrow.xcascode_m{$k}.nsg13_lv_nmos[vdss]
  if casc < cascode_min
    let cascode_min = casc
  end
  let swi  = v(outm{$k}) - v(xrow.csm{$k}) - @n.xrow.xswitch_pm{$k}.nsg13_lv_nmos[vdss]
  if swi < switch_min
    let switch_min = swi
  end
  let cell = -i(vholdm{$k}) * 1e6
  let full_scale = full_scale + cell
  echo "cell_m{$k}_ua = $&cell"
end

* unit overdrive, LSB cell 1
let sink_vov    = v(vbn) - @n.xarray.xsink_lsb1.nsg13_lv_nmos[vth]
let cascode_vov = v(vbc) - v(cl1) - @n.xrow.xcascode_l1.nsg13_lv_nmos[vth]
let switch_vov  = v(avdd) - v(xrow.csl1) - @n.xrow.xswitch_pl1.nsg13_lv_nmos[vth]

let sink_margin_mv    = sink_min * 1000
let cascode_margin_mv = cascode_min * 1000
let switch_margin_mv  = switch_min * 1000
let full_scale_ma     = full_scale / 1000
let sink_vov_mv       = sink_vov * 1000
let cascode_vov_mv    = cascode_vov * 1000
let switch_vov_mv     = switch_vov * 1000
let vbn_mv            = v(vbn) * 1000
let vbc_mv            = v(vbc) * 1000
echo "full_scale_ma = $&full_scale_ma"
echo "sink_margin_mv = $&sink_margin_mv"
echo "cascode_margin_mv = $&cascode_margin_mv"
echo "switch_margin_mv = $&switch_margin_mv"
echo "sink_vov_mv = $&sink_vov_mv"
echo "cascode_vov_mv = $&cascode_vov_mv"
echo "switch_vov_mv = $&switch_vov_mv"
echo "vbn_mv = $&vbn_mv"
echo "vbc_mv = $&vbc_mv"

* Junction areas, which the kit computes when as and ad are left at 0
let sink_drain_area_um2   = @n.xarray.xsink_lsb1.nsg13_lv_nmos[ad] * 1e12
let switch_drain_area_um2 = @n.xrow.xswitch_pm1.nsg13_lv_nmos[ad] * 1e12
echo "sink_drain_area_um2 = $&sink_drain_area_um2"
echo "switch_drain_area_um2 = $&switch_drain_area_um2"
.endc

.end
