* mismatch: cell currents of the static array at full-scale headroom
* ----------------------------------------------------------------------------
* mismatch.sp    38 cell currents from one operating point
* ----------------------------------------------------------------------------

.include static_core.inc

.param vdd=1.2 dvdd=1.2
.option reltol=1e-5 abstol=1e-14

.control
save i(vol1) i(vol2) i(vol3) i(vol4) i(vol5) i(vol6) i(vol7)
+ i(vom1) i(vom2) i(vom3) i(vom4) i(vom5) i(vom6) i(vom7) i(vom8)
+ i(vom9) i(vom10) i(vom11) i(vom12) i(vom13) i(vom14) i(vom15) i(vom16)
+ i(vom17) i(vom18) i(vom19) i(vom20) i(vom21) i(vom22) i(vom23) i(vom24)
+ i(vom25) i(vom26) i(vom27) i(vom28) i(vom29) i(vom30) i(vom31)
op
print i(vol1) i(vol2) i(vol3) i(vol4) i(vol5) i(vol6) i(vol7)
+ i(vom1) i(vom2) i(vom3) i(vom4) i(vom5) i(vom6) i(vom7) i(vom8)
+ i(vom9) i(vom10) i(vom11) i(vom12) i(vom13) i(vom14) i(vom15) i(vom16)
+ i(vom17) i(vom18) i(vom19) i(vom20) i(vom21) i(vom22) i(vom23) i(vom24)
+ i(vom25) i(vom26) i(vom27) i(vom28) i(vom29) i(vom30) i(vom31)
.endc

.end
