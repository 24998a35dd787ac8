Decoder co-simulation bench with d_cosim and the kit output buffers

* ----------------------------------------------------------------------------
* decoder_cosim_tb.sp    decoder under Verilator driving sg13g2_buf_2
* ----------------------------------------------------------------------------
* Run with signoff sim signoff/lodrivesegdac.toml cosim_block --corner NAME, which
* supplies the models, temperature and supply of that corner.

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
vvdb  VDB  0  {vdd}
vvss  VSS  0  0

* ----------------------------------------------------------------------------
* Clock, code and reset
* ----------------------------------------------------------------------------
* Falling edges, which the decoder registers on, at 2.5 ns + k * 5 ns. Codes
* change at k * 5 ns, with the rising edges, half a cycle ahead.
vclk  clk_source  0  pulse({vdd} 0 2.5n 50p 50p 2.45n 5n)
rclk  clk_source  CLK  100
aclk  [CLK] [clk_d] clock_bridge
asrc  [rst_n dwa_en code7 code6 code5 code4 code3 code2 code1 code0] code_source

.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1p fall_delay=1p)
.model code_source d_source(input_file="$ROOT/tests/cases/decoder_cosim.vec")

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------
* The first node of each vector is its highest bit: in_bits[10] is clk,
* in_bits[9] rst_n, in_bits[8] dwa_en, in_bits[7:0] code, out_bits[37:7]
* therm_msb and out_bits[6:0] therm_lsb.
adec  [clk_d rst_n dwa_en code7 code6 code5 code4 code3 code2 code1 code0] [msb30
+ msb29 msb28 msb27 msb26 msb25 msb24 msb23 msb22 msb21 msb20 msb19 msb18
+ msb17 msb16 msb15 msb14 msb13 msb12 msb11 msb10 msb9 msb8 msb7 msb6 msb5
+ msb4 msb3 msb2 msb1 msb0 lsb6 lsb5 lsb4 lsb3 lsb2 lsb1 lsb0] decoder

.model decoder d_cosim(simulation="$ROOT/build/cosim/decoder_cosim.so"
+ delay=1p)

* ----------------------------------------------------------------------------
* Output delay and bridges
* ----------------------------------------------------------------------------
* The decoder's clock-to-output delay sits in the d_buffer, so d_cosim and
* the bridges are given the smallest delay they accept.
abuf_msb30  msb30  msb30_d  output_delay
abuf_msb29  msb29  msb29_d  output_delay
abuf_msb28  msb28  msb28_d  output_delay
abuf_msb27  msb27  msb27_d  output_delay
abuf_msb26  msb26  msb26_d  output_delay
abuf_msb25  msb25  msb25_d  output_delay
abuf_msb24  msb24  msb24_d  output_delay
abuf_msb23  msb23  msb23_d  output_delay
abuf_msb22  msb22  msb22_d  output_delay
abuf_msb21  msb21  msb21_d  output_delay
abuf_msb20  msb20  msb20_d  output_delay
abuf_msb19  msb19  msb19_d  output_delay
abuf_msb18  msb18  msb18_d  output_delay
abuf_msb17  msb17  msb17_d  output_delay
abuf_msb16  msb16  msb16_d  output_delay
abuf_msb15  msb15  msb15_d  output_delay
abuf_msb14  msb14  msb14_d  output_delay
abuf_msb13  msb13  msb13_d  output_delay
abuf_msb12  msb12  msb12_d  output_delay
abuf_msb11  msb11  msb11_d  output_delay
abuf_msb10  msb10  msb10_d  output_delay
abuf_msb9   msb9   msb9_d   output_delay
abuf_msb8   msb8   msb8_d   output_delay
abuf_msb7   msb7   msb7_d   output_delay
abuf_msb6   msb6   msb6_d   output_delay
abuf_msb5   msb5   msb5_d   output_delay
abuf_msb4   msb4   msb4_d   output_delay
abuf_msb3   msb3   msb3_d   output_delay
abuf_msb2   msb2   msb2_d   output_delay
abuf_msb1   msb1   msb1_d   output_delay
abuf_msb0   msb0   msb0_d   output_delay
abuf_lsb6   lsb6   lsb6_d   output_delay
abuf_lsb5   lsb5   lsb5_d   output_delay
abuf_lsb4   lsb4   lsb4_d   output_delay
abuf_lsb3   lsb3   lsb3_d   output_delay
abuf_lsb2   lsb2   lsb2_d   output_delay
abuf_lsb1   lsb1   lsb1_d   output_delay
abuf_lsb0   lsb0   lsb0_d   output_delay

.model output_delay d_buffer(rise_delay=0.8n fall_delay=0.8n input_load=0)

aout  [msb30_d msb29_d msb28_d msb27_d msb26_d msb25_d msb24_d msb23_d msb22_d
+ msb21_d msb20_d msb19_d msb18_d msb17_d msb16_d msb15_d msb14_d msb13_d
+ msb12_d msb11_d msb10_d msb9_d msb8_d msb7_d msb6_d msb5_d msb4_d msb3_d
+ msb2_d msb1_d msb0_d lsb6_d lsb5_d lsb4_d lsb3_d lsb2_d lsb1_d lsb0_d]
+ [msb30_a msb29_a msb28_a msb27_a msb26_a msb25_a msb24_a msb23_a msb22_a
+ msb21_a msb20_a msb19_a msb18_a msb17_a msb16_a msb15_a msb14_a msb13_a
+ msb12_a msb11_a msb10_a msb9_a msb8_a msb7_a msb6_a msb5_a msb4_a msb3_a
+ msb2_a msb1_a msb0_a lsb6_a lsb5_a lsb4_a lsb3_a lsb2_a lsb1_a lsb0_a]
+ output_bridge

.model output_bridge dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=0 t_rise=80p t_fall=80p)

* ----------------------------------------------------------------------------
* Output buffers
* ----------------------------------------------------------------------------
xbuf_msb30  msb30_x  msb30_a  VDB  VSS  sg13g2_buf_2
xbuf_msb29  msb29_x  msb29_a  VDB  VSS  sg13g2_buf_2
xbuf_msb28  msb28_x  msb28_a  VDB  VSS  sg13g2_buf_2
xbuf_msb27  msb27_x  msb27_a  VDB  VSS  sg13g2_buf_2
xbuf_msb26  msb26_x  msb26_a  VDB  VSS  sg13g2_buf_2
xbuf_msb25  msb25_x  msb25_a  VDB  VSS  sg13g2_buf_2
xbuf_msb24  msb24_x  msb24_a  VDB  VSS  sg13g2_buf_2
xbuf_msb23  msb23_x  msb23_a  VDB  VSS  sg13g2_buf_2
xbuf_msb22  msb22_x  msb22_a  VDB  VSS  sg13g2_buf_2
xbuf_msb21  msb21_x  msb21_a  VDB  VSS  sg13g2_buf_2
xbuf_msb20  msb20_x  msb20_a  VDB  VSS  sg13g2_buf_2
xbuf_msb19  msb19_x  msb19_a  VDB  VSS  sg13g2_buf_2
xbuf_msb18  msb18_x  msb18_a  VDB  VSS  sg13g2_buf_2
xbuf_msb17  msb17_x  msb17_a  VDB  VSS  sg13g2_buf_2
xbuf_msb16  msb16_x  msb16_a  VDB  VSS  sg13g2_buf_2
xbuf_msb15  msb15_x  msb15_a  VDB  VSS  sg13g2_buf_2
xbuf_msb14  msb14_x  msb14_a  VDB  VSS  sg13g2_buf_2
xbuf_msb13  msb13_x  msb13_a  VDB  VSS  sg13g2_buf_2
xbuf_msb12  msb12_x  msb12_a  VDB  VSS  sg13g2_buf_2
xbuf_msb11  msb11_x  msb11_a  VDB  VSS  sg13g2_buf_2
xbuf_msb10  msb10_x  msb10_a  VDB  VSS  sg13g2_buf_2
xbuf_msb9   msb9_x   msb9_a   VDB  VSS  sg13g2_buf_2
xbuf_msb8   msb8_x   msb8_a   VDB  VSS  sg13g2_buf_2
xbuf_msb7   msb7_x   msb7_a   VDB  VSS  sg13g2_buf_2
xbuf_msb6   msb6_x   msb6_a   VDB  VSS  sg13g2_buf_2
xbuf_msb5   msb5_x   msb5_a   VDB  VSS  sg13g2_buf_2
xbuf_msb4   msb4_x   msb4_a   VDB  VSS  sg13g2_buf_2
xbuf_msb3   msb3_x   msb3_a   VDB  VSS  sg13g2_buf_2
xbuf_msb2   msb2_x   msb2_a   VDB  VSS  sg13g2_buf_2
xbuf_msb1   msb1_x   msb1_a   VDB  VSS  sg13g2_buf_2
xbuf_msb0   msb0_x   msb0_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb6   lsb6_x   lsb6_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb5   lsb5_x   lsb5_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb4   lsb4_x   lsb4_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb3   lsb3_x   lsb3_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb2   lsb2_x   lsb2_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb1   lsb1_x   lsb1_a   VDB  VSS  sg13g2_buf_2
xbuf_lsb0   lsb0_x   lsb0_a   VDB  VSS  sg13g2_buf_2

* ----------------------------------------------------------------------------
* Analysis and checks
* ----------------------------------------------------------------------------
* Each code is read 0.1 ns before the falling edge that replaces it.
.options method = gear reltol = 1e-4 klu
.tran 5p 55n
.save v(CLK) v(lsb0_x) v(lsb6_x) v(msb0_x) v(msb8_x) v(msb10_x) v(msb14_x)
+ v(msb15_x) v(msb30_x)

.meas tran reset_msb30_v   find v(msb30_x) at = 12.4n
.meas tran reset_lsb0_v    find v(lsb0_x)  at = 12.4n
.meas tran code7_lsb6_v    find v(lsb6_x)  at = 22.4n
.meas tran code7_msb0_v    find v(msb0_x)  at = 22.4n
.meas tran code8_msb0_v    find v(msb0_x)  at = 27.4n
.meas tran code8_lsb0_v    find v(lsb0_x)  at = 27.4n
.meas tran code255_msb30_v find v(msb30_x) at = 32.4n
.meas tran code127_msb14_v find v(msb14_x) at = 37.4n
.meas tran code127_msb15_v find v(msb15_x) at = 37.4n
.meas tran code127_msb30_v find v(msb30_x) at = 37.4n
.meas tran code128_msb15_v find v(msb15_x) at = 42.4n
.meas tran code128_lsb6_v  find v(lsb6_x)  at = 42.4n
.meas tran code72_msb8_v   find v(msb8_x)  at = 47.4n
.meas tran code72_msb10_v  find v(msb10_x) at = 47.4n
.meas tran code88_msb10_v  find v(msb10_x) at = 52.4n

.meas tran clk_to_out_rise_s trig v(CLK) val = {vdd/2} fall = 4
+ targ v(lsb0_x) val = {vdd/2} rise = 1
.meas tran clk_to_out_fall_s trig v(CLK) val = {vdd/2} fall = 5
+ targ v(lsb0_x) val = {vdd/2} fall = 1

.end
