* model_timing: switch timing of one LSB and one MSB cell for the model
* ----------------------------------------------------------------------------
* model_timing.sp    CLK to current-steering delay and ramp, both kinds
* ----------------------------------------------------------------------------
* Run by scripts/model_bench.py inside the model and sfdr benches, at the
* corner and seed of their block runs.

.include slice_core.inc

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4

* The pair steers its whole current while its gate difference passes
* through +-0.1 V, about sqrt(2) times the switch overdrive, so the ramp is
* read between those two levels and its midpoint at the gate crossing. The
* drain currents are not used, because gate feedthrough swamps the 4 uA of
* an LSB cell during the edge.

.control
save v(clk) v(half) v(gpl1) v(gnl1) v(gpm16) v(gnm16)
tran 5p 14.5n 0 10p

let dl = v(gpl1) - v(gnl1)
let dm = v(gpm16) - v(gnm16)

* Both cells turn on at the CLK edge of 7 ns and off at the one of 12 ns
meas tran edge_on   when v(clk)=v(half) rise=2
meas tran edge_off  when v(clk)=v(half) rise=3
meas tran lsb_on    when dl=0 rise=1 from=7n to=11n
meas tran lsb_on0   when dl=-0.1 rise=1 from=7n to=11n
meas tran lsb_on1   when dl=0.1 rise=1 from=7n to=11n
meas tran lsb_off   when dl=0 fall=1 from=12n to=14.5n
meas tran lsb_off0  when dl=0.1 fall=1 from=12n to=14.5n
meas tran lsb_off1  when dl=-0.1 fall=1 from=12n to=14.5n
meas tran msb_on    when dm=0 rise=1 from=7n to=11n
meas tran msb_on0   when dm=-0.1 rise=1 from=7n to=11n
meas tran msb_on1   when dm=0.1 rise=1 from=7n to=11n
meas tran msb_off   when dm=0 fall=1 from=12n to=14.5n
meas tran msb_off0  when dm=0.1 fall=1 from=12n to=14.5n
meas tran msb_off1  when dm=-0.1 fall=1 from=12n to=14.5n

let lsb_delay_ns = 1e9 * ((lsb_on - edge_on) + (lsb_off - edge_off)) / 2
let msb_delay_ns = 1e9 * ((msb_on - edge_on) + (msb_off - edge_off)) / 2
let lsb_ramp_ns  = 1e9 * ((lsb_on1 - lsb_on0) + (lsb_off1 - lsb_off0)) / 2
let msb_ramp_ns  = 1e9 * ((msb_on1 - msb_on0) + (msb_off1 - msb_off0)) / 2
print lsb_delay_ns lsb_ramp_ns msb_delay_ns msb_ramp_ns
.endc

.end
