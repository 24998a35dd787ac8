* slice: one LSB and one MSB cell switching inside the full array
* ----------------------------------------------------------------------------
* slice.sp    switching skew and stack behaviour during an edge
* ----------------------------------------------------------------------------

.include slice_core.inc

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4 klu

* ----------------------------------------------------------------------------
* Cascode replica
* ----------------------------------------------------------------------------
* A unit-size cascode held at the terminal voltages of MSB cell 16's cascode
* gives Vdsat and an eighth of the cell current during the edge. The current
* at the common source carries the pair's gate charge, and the replica's
* terminal current the charge of its own capacitances as the short common
* source moves, so the cell current is the replica's channel current. It
* sits after the design, so the design's mismatch draws are unchanged. Size
* follows spice/switch_row.spice, whose MSB cascode is eight unit cascodes.
.param wcas=2u lcas=0.5u
esource  RSOURCE  0  CM16        0  1
edrain   RDRAIN   0  xrow.csm16  0  1
xcasrep  RDRAIN   VBC  RSOURCE  0  sg13_lv_nmos  w={wcas}  l={lcas}

.control
save v(clk) v(half) v(gpl1) v(gnl1) v(gpm16) v(gnm16) v(xrow.csm16) v(cm16)
+ @n.xcasrep.nsg13_lv_nmos[ids] @n.xcasrep.nsg13_lv_nmos[vdss]
tran 5p 27.5n 0 10p

let icell  = @n.xcasrep.nsg13_lv_nmos[ids]
let margin = v(xrow.csm16) - v(cm16) - @n.xcasrep.nsg13_lv_nmos[vdss]

* Rising edge of GPM16 at 17 ns, falling at 22 ns
meas tran edge_rise  when v(clk)=v(half) rise=4
meas tran edge_fall  when v(clk)=v(half) rise=5
meas tran lsb_rise   when v(gpl1)=v(gnl1) cross=1 from=17n to=21n
meas tran msb_rise   when v(gpm16)=v(gnm16) cross=1 from=17n to=21n
meas tran lsb_fall   when v(gpl1)=v(gnl1) cross=1 from=22n to=26n
meas tran msb_fall   when v(gpm16)=v(gnm16) cross=1 from=22n to=26n
meas tran icell_rest avg icell from=15.5n to=16.9n
meas tran icell_rise min icell from=17n to=19n
meas tran icell_fall min icell from=22n to=24n
meas tran cs_rest    avg v(xrow.csm16) from=15.5n to=16.9n
meas tran cs_rise    min v(xrow.csm16) from=17n to=19n
meas tran cs_fall    min v(xrow.csm16) from=22n to=24n
meas tran margin_rise min margin from=17n to=19n
meas tran margin_fall min margin from=22n to=24n

let skew_rise = abs(msb_rise - lsb_rise)
let skew_fall = abs(msb_fall - lsb_fall)
compose skews   values skew_rise skew_fall
compose cells   values icell_rise icell_fall
compose sources values cs_rise cs_fall
compose margins values margin_rise margin_fall
compose delays  values msb_rise-edge_rise msb_fall-edge_fall
let skew_ps                = 1e12 * vecmax(skews)
let pair_current_min_pct   = 100 * vecmin(cells) / icell_rest
let cs_dip_mv              = 1000 * (cs_rest - vecmin(sources))
let cascode_edge_margin_mv = 1000 * vecmin(margins)
let clk_to_crossing_ns     = 1e9 * vecmax(delays)
print skew_ps pair_current_min_pct cs_dip_mv cascode_edge_margin_mv clk_to_crossing_ns
.endc

.end
