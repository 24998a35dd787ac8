* boundary: whole DAC over codes 0 to 7 and every segment boundary
* ----------------------------------------------------------------------------
* boundary.sp    segment-boundary levels of the whole DAC
* ----------------------------------------------------------------------------

.include ../spice/lodrivesegdac.spice
.include dac_fixture.inc

.model stimulus d_source(input_file="$ROOT/tests/cases/boundary.vec")

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=3e-4 klu

.control
save v(ioutp) v(ioutn)
tran 5p 382.5n 0 200p
let vout = v(ioutn) - v(ioutp)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout
.endc

.end
