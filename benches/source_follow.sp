* source_follow: common-source follow factor and charge of the MSB cells
* ----------------------------------------------------------------------------
* source_follow.sp    MSB drain charge a volt, on and off
* ----------------------------------------------------------------------------
* Run by model/model_bench.py inside the model, sfdr and dwa benches, at the
* corner and seed of their block runs.

.include follow_core.inc

.param vdd=1.2 dvdd=1.2
.option reltol=1e-5 abstol=1e-14

* ----------------------------------------------------------------------------
* Gates, output buses and a probe of MSB cell 16's common source
* ----------------------------------------------------------------------------
* The IOUTP bus steps over the output's range in the transient, from full
* scale to AVDD, as fast as the output's own time constant. IOUTN stays at
* mid-range. The probe's current is zero except in its own run.
vgatep GATEP  0           {vdd}
vgaten GATEN  0           0
voutp  OUTP   STEPP       {vdd-0.102}  ac 0
vstep  STEPP  0           pwl(0 0 1n 0 1.1n 0.102)
voutn  OUTN   0           {vdd-0.051}
iprobe 0      xrow.csm16  0            ac 0

* The model draws from each output msb_source_follow_f times the change of
* its voltage for every MSB cell that is on in it, and its load holds the
* rest of the drains' capacitance whatever the code. So the term is the
* charge a volt that IOUTP draws from an MSB cell that is on in it, less
* that from a cell that is off in it, each state its own operating point.
*
* The charge is read 5 ns after the step, one clock period, because a
* charge that comes later lands in the next period's area. Part of it
* comes over tens of ns, so an AC figure depends on its frequency (2.27 fF
* at 10 MHz and 1.85 fF at 111 MHz, tt, seed 1, mid-range). The cells'
* output conductance moves their current from before to after, the two
* operating points, and that current is taken off over the same 5 ns.
*
* The follow factor k comes from a DC sweep of the same bus, and k times
* the total capacitance of the common source, from an AC probe at 10 MHz,
* is printed as the share of the term that moves with the common source.

.control
* Results live in the constants plot, which outlasts every analysis, so
* each is made before the first one.
let span = 0.102
let window = 5e-9
let edge = 1e-9
let supply = 0
let low = 0
let middle = 0
let sweep = span / 20
let hz = 10e6
let last = 0
let follow_k = 0
let follow_k_low = 0
let follow_k_high = 0
let cs_total_f = 0
let before = 0
let after = 0
let charge = 0
let drain_on_f = 0
let drain_off_f = 0
let source_follow_f = 0
let follow_cs_f = 0

* Follow factor, pairs on in IOUTP
op
let supply = v(avdd)
let low = supply - span
let middle = supply - span / 2
dc voutp $&low $&supply $&sweep
let last = length(v(outp)) - 1
let follow_k = (v(xrow.csm16)[last] - v(xrow.csm16)[0]) / (v(outp)[last] - v(outp)[0])
let follow_k_low = (v(xrow.csm16)[1] - v(xrow.csm16)[0]) / (v(outp)[1] - v(outp)[0])
let follow_k_high = (v(xrow.csm16)[last] - v(xrow.csm16)[last - 1]) / (v(outp)[last] - v(outp)[last - 1])

* Common source's capacitance at mid-range
alter voutp dc = $&middle
alter iprobe acmag = 1
ac lin 1 $&hz $&hz
let cs_total_f = imag(1 / v(xrow.csm16)) / (2 * pi * hz)
alter iprobe acmag = 0
alter voutp dc = $&low

* Pairs on in IOUTP
op
let before = i(vpm)
alter vstep pwl = [ 0 0.102 ]
op
let after = i(vpm)
alter vstep pwl = [ 0 0 1n 0 1.1n 0.102 ]
tran 5p 6n 0 5p
let charge = integ(i(vpm) - before)
let drain_on_f = -(charge[length(charge) - 1] - (after - before) * window) / span / 31

* Pairs on in IOUTN
alter vgatep dc = 0
alter vgaten dc = $&supply
op
let before = i(vpm)
alter vstep pwl = [ 0 0.102 ]
op
let after = i(vpm)
alter vstep pwl = [ 0 0 1n 0 1.1n 0.102 ]
tran 5p 6n 0 5p
let charge = integ(i(vpm) - before)
let drain_off_f = -(charge[length(charge) - 1] - (after - before) * window) / span / 31

let source_follow_f = drain_on_f - drain_off_f
let follow_cs_f = follow_k * cs_total_f
print follow_k follow_k_low follow_k_high
print source_follow_f drain_on_f drain_off_f cs_total_f follow_cs_f
.endc

.end
