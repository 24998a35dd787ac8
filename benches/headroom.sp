* headroom: sink, cascode and switch margins at full-scale output
* ----------------------------------------------------------------------------
* headroom.sp    saturation margins of one LSB and one MSB cell
* ----------------------------------------------------------------------------

.include static_core.inc

.param vdd=1.2 dvdd=1.2

* ----------------------------------------------------------------------------
* Unit-size replicas
* ----------------------------------------------------------------------------
* Device probes do not survive extraction, so Vdsat comes from kit devices
* of unit size held at the same terminal voltages as LSB cell 1 and MSB
* cell 16. The sink drains are the array's cell nets and the common sources
* are labelled nets of the switch row. The replicas sit after the design so
* that its mismatch draws are unchanged. Sizes follow spice/unit_array.spice
* and spice/switch_row.spice, whose MSB cascode is eight unit cascodes.
.param wsink=2.5u lsink=4u wcas=2u lcas=0.5u wswitch=1u lswitch=0.26u

esinkl    RSINKL  0  CL1             0  1
ecelll    RCELLL  0  xrow.csl1       0  1
esinkm    RSINKM  0  CM16            0  1
ecellm    RCELLM  0  xrow.csm16      0  1

xsinkl    RSINKL  IREF  0       0  sg13_lv_nmos  w={wsink}   l={lsink}
xcasl     RCELLL  VBC   RSINKL  0  sg13_lv_nmos  w={wcas}    l={lcas}
xswitchrl OL1     AVDD  RCELLL  0  sg13_lv_nmos  w={wswitch} l={lswitch}
xsinkm    RSINKM  IREF  0       0  sg13_lv_nmos  w={wsink}   l={lsink}
xcasm     RCELLM  VBC   RSINKM  0  sg13_lv_nmos  w={wcas}    l={lcas}
xswitchrm OM16    AVDD  RCELLM  0  sg13_lv_nmos  w={wswitch} l={lswitch}

.control
op
let sinkl   = v(cl1) - @n.xsinkl.nsg13_lv_nmos[vdss]
let sinkm   = v(cm16) - @n.xsinkm.nsg13_lv_nmos[vdss]
let casl    = v(xrow.csl1) - v(cl1) - @n.xcasl.nsg13_lv_nmos[vdss]
let casm    = v(xrow.csm16) - v(cm16) - @n.xcasm.nsg13_lv_nmos[vdss]
let switchl = v(ol1) - v(xrow.csl1) - @n.xswitchrl.nsg13_lv_nmos[vdss]
let switchm = v(om16) - v(xrow.csm16) - @n.xswitchrm.nsg13_lv_nmos[vdss]
compose sinks    values sinkl sinkm
compose cascodes values casl casm
compose switches values switchl switchm
let sink_margin_mv    = 1000 * vecmin(sinks)
let cascode_margin_mv = 1000 * vecmin(cascodes)
let switch_margin_mv  = 1000 * vecmin(switches)
let vbn_mv            = 1000 * v(iref)
let vbc_mv            = 1000 * v(vbc)
let cs_lsb_mv         = 1000 * v(xrow.csl1)
let cs_msb_mv         = 1000 * v(xrow.csm16)
print sink_margin_mv cascode_margin_mv switch_margin_mv vbn_mv vbc_mv cs_lsb_mv cs_msb_mv
.endc

.end
