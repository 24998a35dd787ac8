* fullscale: whole DAC stepping between codes 0 and 255
* ----------------------------------------------------------------------------
* fullscale.sp    full-scale settling and supply power
* ----------------------------------------------------------------------------

.include ../spice/lodrivesegdac.spice
.include dac_fixture.inc

.model stimulus d_source(input_file="$ROOT/tests/cases/fullscale.vec")

.param vdd=1.2 dvdd=1.2
.options method=gear reltol=1e-4 klu

.control
save v(ioutp) v(ioutn) v(avdd) v(dvdd) i(vavdd) i(vdvdd)
tran 5p 97.5n 0 50p
let vout = v(ioutn) - v(ioutp)
let psupply = -(v(avdd) * i(vavdd) + v(dvdd) * i(vdvdd))
set wr_singlescale
set wr_vecnames
wrdata wave.txt vout psupply
.endc

.end
