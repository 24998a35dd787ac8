* row_tau: output time constants of the switch row and buses, one MSB pair toggled
* ----------------------------------------------------------------------------
* row_tau.sp    IOUTP against IOUTN settling of the drawn row
* ----------------------------------------------------------------------------

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4 klu

* ----------------------------------------------------------------------------
* Row and buses
* ----------------------------------------------------------------------------
* MSB cells 1 to 15 are on and 17 to 31 off, a mid-scale code, and MSB cell
* 16 (OUTP23, OUTN23) steers its 32 uA from IOUTN to IOUTP at 2 ns and back
* at 7 ns. LSB cells 1 to 3 are on, 4 to 6 off, and 7 has both gates high,
* so both buses carry the same current and sit at the same level.
xrow
+ CL1 CL2 CL3 CL4 CL5 CL6 CL7 CM1
+ CM2 CM3 CM4 CM5 CM6 CM7 CM8 CM9
+ CM10 CM11 CM12 CM13 CM14 CM15 CM16 CM17
+ CM18 CM19 CM20 CM21 CM22 CM23 CM24 CM25
+ CM26 CM27 CM28 CM29 CM30 CM31
+ AVDD AVDD AVDD VSS VSS VSS AVDD
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD GP16
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS
+ VSS VSS VSS AVDD AVDD AVDD AVDD
+ VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS VSS GN16
+ AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD AVDD
+ IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP
+ IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP
+ IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP IOUTP
+ IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN
+ IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN
+ IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN IOUTN
+ VBC VSS switch_row
xbus IOUTP IOUTN VSS output_bus

* ----------------------------------------------------------------------------
* Cell currents
* ----------------------------------------------------------------------------
* Ideal sinks stand for the array's units, with 200 fF on each cell net for
* the array's own wiring. The cascodes are the row's own.
il1  CL1 VSS 4u
il2  CL2 VSS 4u
il3  CL3 VSS 4u
il4  CL4 VSS 4u
il5  CL5 VSS 4u
il6  CL6 VSS 4u
il7  CL7 VSS 4u
.param icell=32u ccell=200f
im1  CM1  VSS {icell}
im2  CM2  VSS {icell}
im3  CM3  VSS {icell}
im4  CM4  VSS {icell}
im5  CM5  VSS {icell}
im6  CM6  VSS {icell}
im7  CM7  VSS {icell}
im8  CM8  VSS {icell}
im9  CM9  VSS {icell}
im10 CM10 VSS {icell}
im11 CM11 VSS {icell}
im12 CM12 VSS {icell}
im13 CM13 VSS {icell}
im14 CM14 VSS {icell}
im15 CM15 VSS {icell}
im16 CM16 VSS {icell}
im17 CM17 VSS {icell}
im18 CM18 VSS {icell}
im19 CM19 VSS {icell}
im20 CM20 VSS {icell}
im21 CM21 VSS {icell}
im22 CM22 VSS {icell}
im23 CM23 VSS {icell}
im24 CM24 VSS {icell}
im25 CM25 VSS {icell}
im26 CM26 VSS {icell}
im27 CM27 VSS {icell}
im28 CM28 VSS {icell}
im29 CM29 VSS {icell}
im30 CM30 VSS {icell}
im31 CM31 VSS {icell}
ccm16 CM16 VSS {ccell}

* ----------------------------------------------------------------------------
* Gates, supplies and loads
* ----------------------------------------------------------------------------
* Make before break, as the drivers do: the rising gate leads by 60 ps.
vgp   GP16  0  pwl(0 0 2n 0 2.06n {vdd} 7.06n {vdd} 7.12n 0)
vgn   GN16  0  pwl(0 {vdd} 2.06n {vdd} 2.12n 0 7n 0 7.06n {vdd})
vavdd AVDD  0  {vdd}
vvbc  VBC   0  0.76
vvss  VSS   0  0
rloadp AVDD IOUTP 100
rloadn AVDD IOUTN 100
cloadp IOUTP 0 1p
cloadn IOUTN 0 1p

.control
tran 2p 12n 0 5p

* Each output's time constant is its settling area over its step, from the
* gate crossing on.
meas tran cross_on  when v(gp16)=v(gn16) cross=1
meas tran cross_off when v(gp16)=v(gn16) cross=2
meas tran p_before  avg v(ioutp) from=1.5n  to=1.95n
meas tran n_before  avg v(ioutn) from=1.5n  to=1.95n
meas tran p_on      avg v(ioutp) from=6.5n  to=6.95n
meas tran n_on      avg v(ioutn) from=6.5n  to=6.95n
meas tran p_after   avg v(ioutp) from=11.5n to=11.95n
meas tran n_after   avg v(ioutn) from=11.5n to=11.95n
let p_rest_on  = v(ioutp) - p_on
let n_rest_on  = v(ioutn) - n_on
let p_rest_off = v(ioutp) - p_after
let n_rest_off = v(ioutn) - n_after
meas tran p_area_on  integ p_rest_on  from=cross_on  to=6.5n
meas tran n_area_on  integ n_rest_on  from=cross_on  to=6.5n
meas tran p_area_off integ p_rest_off from=cross_off to=11.5n
meas tran n_area_off integ n_rest_off from=cross_off to=11.5n

* The falling output is the side that takes the current, and the rising one
* the side that gives it up. IOUTP falls at the first edge and IOUTN at the
* second, so each role is compared between the two outputs.
let tau_p_fall_ps = 1e12 * p_area_on  / (p_before - p_on)
let tau_n_rise_ps = 1e12 * n_area_on  / (n_before - n_on)
let tau_p_rise_ps = 1e12 * p_area_off / (p_on - p_after)
let tau_n_fall_ps = 1e12 * n_area_off / (n_on - n_after)
let diff_fall_pct = 200 * (tau_p_fall_ps - tau_n_fall_ps) / (tau_p_fall_ps + tau_n_fall_ps)
let diff_rise_pct = 200 * (tau_p_rise_ps - tau_n_rise_ps) / (tau_p_rise_ps + tau_n_rise_ps)
if abs(diff_fall_pct) > abs(diff_rise_pct)
  let tau_diff_pct = diff_fall_pct
else
  let tau_diff_pct = diff_rise_pct
end
print tau_p_fall_ps tau_n_fall_ps tau_p_rise_ps tau_n_rise_ps diff_fall_pct diff_rise_pct tau_diff_pct
.endc

.end
