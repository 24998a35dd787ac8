* model_timing: switch timing of the LSB and the MSB cells for the model
* ----------------------------------------------------------------------------
* model_timing.sp    CLK to current-steering delay and ramp, both kinds
* ----------------------------------------------------------------------------
* Run by model/model_bench.py inside the model, sfdr and dwa benches, at the
* corner and seed of their block runs.

.include timing_core.inc

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4 klu

* The pair steers its whole current while its gate difference passes
* through +-0.1 V, about sqrt(2) times the switch overdrive, so the ramp is
* read between those two levels and its midpoint at the gate crossing. The
* drain currents are not used, because gate feedthrough swamps the 4 uA of
* an LSB cell during the edge.
*
* The gate crossing misses what the output sees after it: the wrong-way
* charge of the gates through each switch's gate-drain capacitance and the
* charge of the cell nets. Both move the period-averaged output, and both
* are a fixed charge an edge, which weighs more against the current of an
* LSB cell than of an MSB cell. So each kind steps alone, all its cells at
* once as in a full-scale step, and each of its edges is also read by its
* area at the output: *_on_step_ns and *_off_step_ns are the
* times after the edge at which an ideal step would enclose the same area
* over the period, load time constant included. Every CLK edge also kicks
* the output through the 38 latches and drivers whether or not a cell
* switches, which is little against the MSB step but not against the 7
* units of the LSB step. So a period in which no cell switches is
* read first, and its area is taken off each step's.

* The maximum step sets three quarters of the time points, those between the
* edges. At 15 ps instead of 10 ps the run takes a fifth fewer iterations,
* and the LSB and MSB steps by area move by 0.11 ps at most, the two skews by
* 0.07 ps and the half steps by 0.26 ps (tt, seed 1).

.control
save v(clk) v(half) v(gpl1) v(gnl1) v(gpm16) v(gnm16) v(ioutp) v(ioutn)
tran 5p 62.1n 0 15p

let dl = v(gpl1) - v(gnl1)
let dm = v(gpm16) - v(gnm16)
let vout = v(ioutn) - v(ioutp)

* No cell switches at the CLK edge of 7 ns. The LSB cells turn on at 12 ns
* and off at 17 ns, the MSB cells on at 22 ns and off at 27 ns. The gate
* lines are those of LSB cell 1 and MSB cell 16. Half A of the MSB segment
* turns on at 32 ns, the halves swap at 37 and 42 ns, half B turns on at
* 47 ns and off at 52 ns beside A, and A turns off at 57 ns.
meas tran edge_0    when v(clk)=v(half) rise=2
meas tran edge_1    when v(clk)=v(half) rise=3
meas tran edge_2    when v(clk)=v(half) rise=4
meas tran edge_3    when v(clk)=v(half) rise=5
meas tran edge_4    when v(clk)=v(half) rise=6
meas tran edge_5    when v(clk)=v(half) rise=7
meas tran edge_6    when v(clk)=v(half) rise=8
meas tran edge_7    when v(clk)=v(half) rise=9
meas tran edge_8    when v(clk)=v(half) rise=10
meas tran edge_9    when v(clk)=v(half) rise=11
meas tran edge_10   when v(clk)=v(half) rise=12
meas tran edge_11   when v(clk)=v(half) rise=13
meas tran lsb_on    when dl=0 rise=1 from=12n to=16n
meas tran lsb_on0   when dl=-0.1 rise=1 from=12n to=16n
meas tran lsb_on1   when dl=0.1 rise=1 from=12n to=16n
meas tran lsb_off   when dl=0 fall=1 from=17n to=21n
meas tran lsb_off0  when dl=0.1 fall=1 from=17n to=21n
meas tran lsb_off1  when dl=-0.1 fall=1 from=17n to=21n
meas tran msb_on    when dm=0 rise=1 from=22n to=26n
meas tran msb_on0   when dm=-0.1 rise=1 from=22n to=26n
meas tran msb_on1   when dm=0.1 rise=1 from=22n to=26n
meas tran msb_off   when dm=0 fall=1 from=27n to=31n
meas tran msb_off0  when dm=0.1 fall=1 from=27n to=31n
meas tran msb_off1  when dm=-0.1 fall=1 from=27n to=31n

* Output levels 0.1 ns before each edge, and the area over each period
meas tran level_0  find vout at=6.9n
meas tran level_1  find vout at=11.9n
meas tran level_2  find vout at=16.9n
meas tran level_3  find vout at=21.9n
meas tran level_4  find vout at=26.9n
meas tran level_5  find vout at=31.9n
meas tran level_6  find vout at=36.9n
meas tran level_7  find vout at=41.9n
meas tran level_8  find vout at=46.9n
meas tran level_9  find vout at=51.9n
meas tran level_10 find vout at=56.9n
meas tran level_11 find vout at=61.9n
meas tran area_0   integ vout from=$&edge_0 to=$&edge_1
meas tran area_1   integ vout from=$&edge_1 to=$&edge_2
meas tran area_2   integ vout from=$&edge_2 to=$&edge_3
meas tran area_3   integ vout from=$&edge_3 to=$&edge_4
meas tran area_4   integ vout from=$&edge_4 to=$&edge_5
meas tran area_5   integ vout from=$&edge_5 to=$&edge_6
meas tran area_6   integ vout from=$&edge_6 to=$&edge_7
meas tran area_7   integ vout from=$&edge_7 to=$&edge_8
meas tran area_8   integ vout from=$&edge_8 to=$&edge_9
meas tran area_9   integ vout from=$&edge_9 to=$&edge_10
meas tran area_10  integ vout from=$&edge_10 to=$&edge_11

let lsb_gate_delay_ns = 1e9 * ((lsb_on - edge_1) + (lsb_off - edge_2)) / 2
let msb_gate_delay_ns = 1e9 * ((msb_on - edge_3) + (msb_off - edge_4)) / 2
let lsb_ramp_ns  = 1e9 * ((lsb_on1 - lsb_on0) + (lsb_off1 - lsb_off0)) / 2
let msb_ramp_ns  = 1e9 * ((msb_on1 - msb_on0) + (msb_off1 - msb_off0)) / 2

* A step from level a to level b at time d after the edge encloses
* a*d + b*(T - d) over the period T, so d = (b*T - area) / (b - a). The
* held period's own b*T - area, with b its mean level, is taken off first.
let held = (level_0 + level_1) / 2 * (edge_1 - edge_0) - area_0
let missed_1  = level_2 * (edge_2 - edge_1) - area_1 - held
let missed_2  = level_3 * (edge_3 - edge_2) - area_2 - held
let missed_3  = level_4 * (edge_4 - edge_3) - area_3 - held
let missed_4  = level_5 * (edge_5 - edge_4) - area_4 - held
let missed_5  = level_6 * (edge_6 - edge_5) - area_5 - held
let missed_6  = level_7 * (edge_7 - edge_6) - area_6 - held
let missed_7  = level_8 * (edge_8 - edge_7) - area_7 - held
let missed_8  = level_9 * (edge_9 - edge_8) - area_8 - held
let missed_9  = level_10 * (edge_10 - edge_9) - area_9 - held
let missed_10 = level_11 * (edge_11 - edge_10) - area_10 - held
let lsb_on_step_ns  = 1e9 * missed_1 / (level_2 - level_1)
let lsb_off_step_ns = 1e9 * missed_2 / (level_3 - level_2)
let msb_on_step_ns  = 1e9 * missed_3 / (level_4 - level_3)
let msb_off_step_ns = 1e9 * missed_4 / (level_5 - level_4)
let msb_skew_ps     = 1e3 * (msb_on_step_ns - msb_off_step_ns)

* Half steps, alone and beside the other half held on
let half_a_v = level_6 - level_5
let half_b_v = level_9 - level_8
let half_on_step_ns       = 1e9 * missed_5 / half_a_v
let half_on_held_step_ns  = 1e9 * missed_8 / half_b_v
let half_off_held_step_ns = 1e9 * missed_9 / (level_10 - level_9)
let half_off_step_ns      = 1e9 * missed_10 / (level_11 - level_10)

* At a swap one half turns on at d_on while the other turns off at d_off,
* and b*T - area is s_on*d_on - s_off*d_off. Over both swaps the halves
* trade places, so the sum is (s_a + s_b) * (d_on - d_off), whatever the
* halves' mismatch.
let msb_swap_skew_ps = 1e12 * (missed_6 + missed_7) / (half_a_v + half_b_v)
let held_pvs = 1e12 * held
print lsb_gate_delay_ns lsb_ramp_ns msb_gate_delay_ns msb_ramp_ns
print lsb_on_step_ns lsb_off_step_ns msb_on_step_ns msb_off_step_ns held_pvs
print msb_skew_ps msb_swap_skew_ps
print half_on_step_ns half_on_held_step_ns half_off_held_step_ns half_off_step_ns
.endc

.end
