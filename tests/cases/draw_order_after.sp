* draw order: static array with one kit device placed after it
* ----------------------------------------------------------------------------
* draw_order_after.sp    mismatch draw order case
* ----------------------------------------------------------------------------
* Run by tests/test_draw_order.py, which supplies the mismatch models and seed.

.include ../../benches/static_core.inc
xafter  SPARE SPARE VSS VSS sg13_lv_nmos w=1u l=1u
ispare  DVDD SPARE 1u

.param vdd=1.2 dvdd=1.2

.control
op
print i(vol1) i(vol2) i(vol3) i(vol4) i(vol5) i(vol6) i(vol7)
+ i(vom1) i(vom2) i(vom3) i(vom4) i(vom5) i(vom6) i(vom7) i(vom8)
+ i(vom9) i(vom10) i(vom11) i(vom12) i(vom13) i(vom14) i(vom15) i(vom16)
+ i(vom17) i(vom18) i(vom19) i(vom20) i(vom21) i(vom22) i(vom23) i(vom24)
+ i(vom25) i(vom26) i(vom27) i(vom28) i(vom29) i(vom30) i(vom31)
.endc

.end
