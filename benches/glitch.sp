* glitch: whole DAC through the two named transitions
* ----------------------------------------------------------------------------
* glitch.sp    glitch area at the named transitions
* ----------------------------------------------------------------------------

.include ../spice/lodrivesegdac.spice
.include dac_fixture.inc

.model stimulus d_source(input_file="$ROOT/tests/cases/glitch.vec")

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4 klu

.control
save v(ioutp) v(ioutn)
tran 5p 127.5n 0 20p
let vout = v(ioutn) - v(ioutp)
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout
.endc

.end
