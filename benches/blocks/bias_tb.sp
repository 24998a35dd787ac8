bias_tb: bias generator start-up and reference step into the array load

* ----------------------------------------------------------------------------
* bias_tb.sp    bias start-up ramp and IREF step
* ----------------------------------------------------------------------------
* Run with signoff sim signoff/lodrivesegdac.toml bias_block --corner NAME, which
* supplies the models, temperature and supply of that corner.

.param vdd  = 1.2

.include ../../spice/bias.spice
.include ../../spice/unit_array.spice

* ----------------------------------------------------------------------------
* Design under test
* ----------------------------------------------------------------------------
* The array's sinks load VBN, and the row's cascodes, lumped here into one
* device of 255 unit fingers, load VBC. The cell nets share one node at the
* sink drain's level through that device, whose drain is held near the
* switches' common-source level.

xbias   VBN  VBN VBC AVDD 0  bias
xarray
+ CN CN CN CN CN CN CN
+ CN CN CN CN CN CN CN CN CN CN CN CN CN CN CN CN
+ CN CN CN CN CN CN CN CN CN CN CN CN CN CN CN
+ VBN 0  unit_array
xcascodes  CS  VBC  CN  0  sg13_lv_nmos  w=510u  l=0.5u  ng=255

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* AVDD ramps up in 10 us with IREF following it, since the reference runs
* from AVDD. IREF then steps up by 10 % at 40 us and back at 70 us.

.param ramp  = 10u
.param step  = 0.4u
.param edge  = 0.1u

vavdd   AVDD  0     pwl(0 0  {ramp} {vdd})
iref    AVDD  VBN   pwl(0 0  {ramp} 4u  40u 4u  {40u + edge} {4u + step}  70u {4u + step}  {70u + edge} 4u)
rref    AVDD  VBN   50meg
cref    AVDD  VBN   0.5p
ecs     CS    0     AVDD  0  0.42

.option method=gear reltol=1e-4 klu

* ----------------------------------------------------------------------------
* Transient and figures
* ----------------------------------------------------------------------------
* Settling is taken to 1 % of the step for the IREF steps and to 1 mV of the
* final level for the start-up. Overshoot is in percent of the step, and
* start-up overshoot in mV above the final level.

.control
save v(vbn) v(vbc) vavdd#branch
tran 10n 100u

foreach node vbn vbc
  let start = -1
  let high  = -1
  let low   = -1
  meas tran start FIND v({$node}) AT=39.9u
  meas tran high  FIND v({$node}) AT=69.9u
  meas tran low   FIND v({$node}) AT=99.9u
  let value = start * 1000
  echo "{$node}_mv = $&value"

  * start-up, the later of the two band edges
  let top    = -1
  let settle = -1
  let above  = -1
  let target = start - 1m
  meas tran top    MAX  v({$node}) FROM=0 TO=39.9u
  meas tran settle WHEN v({$node})=target CROSS=LAST FROM=0 TO=39.9u
  let target = start + 1m
  meas tran above  WHEN v({$node})=target CROSS=LAST FROM=0 TO=39.9u
  if above > settle
    let settle = above
  end
  let value = (top - start) * 1000
  echo "{$node}_startup_overshoot_mv = $&value"
  let value = settle * 1e6
  echo "{$node}_startup_settle_us = $&value"

  * IREF step up
  let peak   = -1
  let settle = -1
  let target = start + 0.99 * (high - start)
  meas tran peak   MAX  v({$node}) FROM=40u TO=69.9u
  meas tran settle WHEN v({$node})=target CROSS=LAST FROM=40u TO=69.9u
  let value = (high - start) * 1000
  echo "{$node}_step_mv = $&value"
  let value = (peak - high) / (high - start) * 100
  echo "{$node}_up_overshoot_pct = $&value"
  let value = (settle - 40u) * 1e6
  echo "{$node}_up_settle_us = $&value"

  * IREF step down
  let dip    = -1
  let settle = -1
  let target = high - 0.99 * (high - low)
  meas tran dip    MIN  v({$node}) FROM=70u TO=99.9u
  meas tran settle WHEN v({$node})=target CROSS=LAST FROM=70u TO=99.9u
  let value = (dip - low) / (low - high) * 100
  echo "{$node}_down_overshoot_pct = $&value"
  let value = (settle - 70u) * 1e6
  echo "{$node}_down_settle_us = $&value"
end

* supply current besides IREF, before the step
let supply = -1
meas tran supply AVG vavdd#branch FROM=30u TO=39.9u
let value = (-supply - 4u) * 1e6
echo "bias_current_ua = $&value"
.endc

.end
