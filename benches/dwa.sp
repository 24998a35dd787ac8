* dwa: whole DAC with the MSB lines rotated by data-weighted averaging
* ----------------------------------------------------------------------------
* dwa.sp    levels and supply power of the whole DAC in DWA mode
* ----------------------------------------------------------------------------
* Run by model/model_bench.py inside the dwa bench, after the block runs at
* the same corner and seed.

.include ../spice/lodrivesegdac.spice
.include dac_fixture.inc

.model stimulus d_source(input_file="$ROOT/tests/cases/dwa.vec")

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=3e-4 klu

* The step and reltol are the boundary deck's. Against a run at 20 ps and
* reltol 1e-4 (tt, 1.6 times the run time), the period averages moved by up
* to 0.05 LSB on the full-scale steps and 0.0005 LSB on the held code, the
* settled levels by 0.0001 LSB.

.control
save v(ioutp) v(ioutn) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 5p 137.5n 0 100p
let vout = v(ioutn) - v(ioutp)
let psupply = -(v(avdd) * i(vavdd) + v(dvdd) * i(vdvdd))
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout psupply
.endc

.end
