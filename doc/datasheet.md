# lodrivesegdac datasheet

## 1. Description

lodrivesegdac is an 8-bit segmented current-steering DAC core for the modulation current of a VCSEL driver in a 10 Gb/s optical-link transmitter, on IHP SG13G2 lv devices. It sinks up to 255 units of 4 uA (1.02 mA full scale) from two outputs and converts at 200 MS/s. The three LSBs drive 7 unary cells of one unit and the five MSBs drive 31 thermometer cells of 8 units. There is no trim, so every figure below is untrimmed.

All decoding sits in a synthesised decoder outside the array, which registers the code on the falling CLK edge. Each of the 38 cells has its own master-slave latch on DVDD, clocked on the rising edge through one balanced tree, and a make-before-break driver on AVDD, so every switch line changes on the same edge and no switch pair is ever fully off. The unit array of cascoded NMOS sinks is drawn as a 16 by 16 common-centroid grid inside a ring of dummy units and is simulated extracted in every bench that holds it.

A code presented at a rising CLK edge is registered at the next falling edge and reaches the output after the rising edge that follows, one clock period later.

## 2. Block diagram

```
CODE[7:0], RST_N --> decoder (falling edge) --38 lines--> 38 x latch --Q, QB--> 38 x driver --76 gate lines--> 7 switch_lsb  --> IOUTP
CLK --+-----------------^                                   ^  (DVDD)             (AVDD)                      31 switch_msb --> IOUTN
      +--> clock_tree --38 clocks---------------------------+                                                        ^ 38 cell nets
IREF --> bias --VBN, VBC--> unit_array (16 x 16 common centroid, drawn) ---------------------------------------------+
```

## 3. Ports

The ports of the IP are listed in the following table. The transistor-level core is everything below the decoder.

| Port | Direction | Description |
|---|---|---|
| CODE[7:0] | in | Binary code, registered on the falling CLK edge |
| RST_N | in | Decoder reset, active low, asynchronous |
| CLK | in | 200 MHz conversion clock |
| IREF | in | 4 uA reference current, sunk |
| IOUTP, IOUTN | out | Current outputs, each loaded by 100 ohm to AVDD and 1 pF |
| AVDD | supply | Bias, array, drivers and loads |
| DVDD | supply | Latches and clock tree |
| VDD | supply | Decoder standard cells |
| VSS | ground | One ground for the whole core |

Cell k is on when its thermometer line is 1, and its current then flows in IOUTP. The output v(IOUTN) - v(IOUTP) runs from -102 mV at code 0 to +102 mV at code 255, so one LSB is 0.8 mV.

## 4. Operating conditions

The conditions under which every figure holds are given below.

| Parameter | Range |
|---|---|
| AVDD | 1.08 to 1.32 V |
| DVDD | 1.08 to 1.32 V, independent of AVDD |
| VDD (decoder) | 1.08 to 1.32 V, at the level of AVDD in every bench |
| Temperature | -40 to 85 C |
| Conversion rate | 200 MS/s |
| IREF | 4 uA, from a source of at least 50 Mohm parallel 0.5 pF |
| Load | 100 ohm to AVDD and 1 pF on each output |

The named corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, passives wcs) and ff_hot (1.32 V, 85 C, passives bcs), with DVDD equal to AVDD. The project's crossing rows set the two supplies 0.24 V apart both ways, and 85 C with both at 1.08 V, at each of the three corners.

## 5. Characteristics

Every figure below was simulated in ngspice through `signoff` on 2026-12-23. The runs are named as follows:
- C2: `.ci/run` on a clean clone of commit 98c6dd9 with an empty HOME, which builds the co-simulation library, the array layout and the routed decoder from source and runs `signoff run` on signoff/lodrivesegdac.toml and signoff/unit_array.toml.
- M1: `signoff sim signoff/lodrivesegdac.toml model --corner tt --samples 2` at commit e5e4cc4, whose circuits, benches and model equal those of 98c6dd9.
- X1: `make crossings` at commit 4e3e1d1 (section 9).

The rows of the specification are listed in the following table, with the worst figure over the corners and seeds that each row names. "Extracted" means the unit array is the netlist extracted from its drawn layout (capacitance only) while every other block is its schematic. "Model" means the real-number model of section 7, whose cell currents and timing come from transistor runs made inside the same bench.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| function_tt, boundary levels | 0.5 LSB at most | 0.0097 LSB | tt | C2 | Extracted |
| function_corners, boundary levels | 0.5 LSB at most | 0.0107 LSB | ff_hot, fastest decoder lines (ss_cold, slowest lines, 0.0078) | C2 | Extracted |
| inl, endpoint fit | 0.75 LSB at most | 0.312 LSB | ss_cold, 20 seeds | C2 | Extracted |
| dnl | 0.5 LSB at most | 0.205 LSB | ss_cold, 20 seeds | C2 | Extracted |
| monotonic, smallest step | 0 LSB at least | 0.795 LSB | ss_cold, 20 seeds | C2 | Extracted |
| full_scale | 0.9792 to 1.0608 mA | 1.0093 to 1.0304 mA | ss_cold, ff_hot, 20 seeds | C2 | Extracted |
| settling to 0.5 LSB | 3.0 ns at most | 2.117 ns | tt (ss_cold 1.928, ff_hot 2.092) | C2 | Extracted |
| glitch_boundary, 00000111 to 00001000 | 2 pV*s at most | 0.679 pV*s | ff_hot (tt 0.573, ss_cold 0.463) | C2 | Extracted |
| glitch_midscale, 01111111 to 10000000 | 2 pV*s at most | 0.278 pV*s | ff_hot (tt 0.257, ss_cold 0.229) | C2 | Extracted |
| power, alternating full scale | 3.2 mW at most, tt | 2.208 mW | tt (ss_cold 1.880, ff_hot 2.583) | C2 | Extracted |
| headroom_sink | 0 mV at least | 54.4 mV | tt | C2 | Extracted |
| headroom_cascode | 0 mV at least | 120.6 mV | ss_cold | C2 | Extracted |
| headroom_switch | 0 mV at least | 222.0 mV | ff_hot | C2 | Extracted |
| model_agreement | 0.15 LSB at most | 0.0196 LSB (span difference 0.027 LSB) | tt, 2 seeds | C2 | Model against extracted |
| decoder_outputs | 0 outputs | 0 | every code, both orders | C2 | RTL in Icarus |
| decoder_reset | 0 outputs | 0 | Icarus | C2 | RTL in Icarus |
| flow_setup | 0 ns at least | 0.846 ns | slow library, 5 % derate | C2 | Routed decoder |
| flow_hold | 0 ns at least | 2.312 ns | fast library, 5 % derate | C2 | Routed decoder |
| flow_violations | 0 at most | 0 | routed database | C2 | Routed decoder |

The stretch rows are printed and gate nothing. They are listed below.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| sfdr, 9.81 MHz at 200 MS/s | 50 dBc at least | 64.7 dBc (best seed 69.0) | tt, 10 seeds | C2 | Model |
| glitch_boundary_stretch | 1 pV*s at most | 0.679 pV*s | ff_hot | C2 | Extracted |
| glitch_midscale_stretch | 1 pV*s at most | 0.278 pV*s | ff_hot | C2 | Extracted |

The project's own rows hold the stack and the switching slice at every corner and at the crossings. They are listed below.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| headroom_*_dvdd_high (DVDD 1.32 V, AVDD 1.08 V) | 0 mV at least | sink 44.1, cascode 120.6, switch 202.9 mV | ff_hot, ss_cold, ff_hot | C2 | Extracted |
| headroom_*_avdd_high (AVDD 1.32 V, DVDD 1.08 V) | 0 mV at least | sink 58.6, cascode 331.2, switch 222.0 mV | ff_hot, ss_cold, ff_hot | C2 | Extracted |
| headroom_*_hot_low (85 C, both 1.08 V) | 0 mV at least | sink 44.1, cascode 67.8, switch 202.9 mV | ff, ss, ff at 85 C | C2 | Extracted |
| slice_skew | 20 ps at most | 9.65 ps (10.5 at 85 C, 1.08 V) | ss_cold | C2 | Extracted |
| slice_pair_current | 50 % at least | 93.9 % | ff_hot | C2 | Extracted |
| slice_cs_dip | 75 mV at most | 0.20 mV | ss_cold | C2 | Extracted |
| slice_cascode_edge | 0 mV at least | 123.7 mV (72.1 at 85 C, 1.08 V) | ss_cold | C2 | Extracted |
| slice rows at both supply splits | as above | within the rows above | every corner | C2 | Extracted |
| array_cascode_margin (array configuration) | 0 mV at least | 120.6 mV | ss_cold | C1, the clean-clone CI run of cd7059b, whose array equals this one | Extracted |

A 0 to 255 step first moves the output the wrong way, by 94.0 mV at tt, 78.2 mV at ss_cold and 104.3 mV at ff_hot (figure kick_mv of the fullscale bench, run C2), because the make and break edges of a cell come at different times and their gate charge does not cancel. The step then settles within the settling row. The model of section 7 does not carry the kick, because it is over within 0.5 ns of the edge and every sample of the model is taken later in the period.

## 6. Typical curves

The curves below were drawn by scripts/plots.py (`make plots`) from the run folders of C2, and are generated files.

INL and DNL against code for every seed of every corner, against the endpoint line:

![INL and DNL](datasheet_inl_dnl.png)

The full-scale step at the three corners, with the 0.5 LSB band and the 3.0 ns limit:

![Full-scale step](datasheet_fullscale.png)

The two named transitions at the three corners, relative to the final level:

![Glitches](datasheet_glitch.png)

The drawn unit array, 142.1 by 183.3 um:

![Unit array](datasheet_array.png)

## 7. Model

The model (model/lodrivesegdac_model.sv) is a real-number SystemVerilog model run in Icarus, and it uses the product decoder RTL. On each rising CLK edge every cell whose line changed moves its current from one output to the other as a linear ramp, centred at the delay of its kind (LSB or MSB) after the edge and as long as its ramp time. Each output is its 100 ohm load with 1.25 pF (the 1 pF test load and an estimate of the switch drains and wiring), solved in closed form across every ramp and between ramps and evaluated only at ramp ends, latch edges and sample instants. A 20,000-sample record takes about 4 s. tests/test_model.py holds it against a 1 ps Runge-Kutta solution of the same equations over 200 cycles within 0.01 LSB, and against known answers that catch a factor of 2, a swapped edge and a swapped sign.

The model and sfdr benches (scripts/model_bench.py) first simulate the mismatch circuit, which gives the 38 cell currents, and the slice circuit, which gives the delay and ramp of each kind, at the corner and seed of the run. The delay is read at the crossing of the pair's gate lines and the ramp while their difference passes from -0.1 V to +0.1 V, about sqrt(2) times the switch overdrive, because gate feedthrough swamps the 4 uA of an LSB cell in the drain current during the edge. The model bench then runs the model and the whole DAC over the boundary sequence, and error_lsb is the worst difference of the settled levels over every code, in the transistor run's own LSB. The sfdr bench runs the model over 20,000 samples with 981 cycles of 9.81 MHz at 200 MS/s and takes each sample as the output averaged over one clock period, so that the timing of the cells counts. The parameters live in the run folder only.

The parameters that the block runs gave and the model's figures are listed below.

| Figure | Value | Corner | Run |
|---|---|---|---|
| LSB cell delay, CLK to steering midpoint | 0.366 to 0.371 ns | tt, 10 seeds | C2 (sfdr) |
| MSB cell delay | 0.360 to 0.367 ns | tt, 10 seeds | C2 (sfdr) |
| LSB and MSB ramp | 0.033 to 0.036 ns, 0.031 to 0.033 ns | tt, 10 seeds | C2 (sfdr) |
| error_lsb, settled levels of the boundary sequence | 0.0157 and 0.0196 LSB | tt, 2 seeds | C2 (M1 gave the same) |
| span_difference_lsb, codes 7 to 248 | 0.011 and 0.027 LSB | tt, 2 seeds | C2 (M1 gave the same) |
| sfdr_dbc | 64.7 to 69.0 dBc | tt, 10 seeds | C2 |

With ideal cells the model gives 69.0 dBc, the quantisation limit of the coherent record, so the spread of the seeds comes from the cell currents. A 50 ps skew between LSB and MSB cells leaves its largest line at -80 dBc (model, run by hand).

## 8. Decoder timing

The decoder registers the code on the falling CLK edge, so its lines change half a period away from the latch edges. Each line must be stable from the latch's rising edge until its master closes, which flow/decoder.sdc states as output delays against the 5 ns clock. The tree delay is bounded by 0.05 to 0.30 ns (0.084 to 0.179 ns in the tree bench over the corners and crossings), and the latch setup and hold are each taken as 0.15 ns, a bound that no bench characterises. scripts/flow.sh runs the decoder through the stock OpenROAD flow on ihp-sg13g2 and writes each line's delay, from the falling CLK edge to the input of its sg13g2_buf_2 output cell, at the slow (1.08 V, 125 C, 5 % late derate), typical (1.2 V, 25 C) and fast (1.32 V, -40 C, 5 % early derate) libraries. The whole-DAC decks take these delays, so the boundary bench runs with the slowest lines at ss_cold and the fastest at ff_hot.

The timing of the routed decoder is listed below. The flow's figures are the same at every run, because the flow is deterministic on this machine (four runs from scratch gave byte-identical delays).

| Figure | Value | Library |
|---|---|---|
| Worst setup slack, 5 % derate | 0.846 ns | slow, 1.08 V, 125 C |
| Worst hold slack, 5 % derate | 2.312 ns | fast, 1.32 V, -40 C |
| Routing, antenna and unrouted-net violations | 0 | routed database |
| Line delay to the output cell, 1.05 late derate | 0.666 to 1.378 ns | slow |
| Line delay to the output cell, no derate | 0.400 to 0.833 ns | typical |
| Line delay to the output cell, 0.95 early derate | 0.256 to 0.478 ns | fast |

## 9. Crossings

Each block's shortest bench was run outside CI at the crossings of the ranges (`make crossings`, run X1 at commit 4e3e1d1, whose circuits and array layout are those of this release). No bench of the sweep holds the decoder, whose register then still took the rising edge, and the slice circuit's data edge then came 0.8 ns earlier in the latch's open half period. The worst figure over the crossing corners of each bench is given below. The full table is doc/crossings.md.

| Bench | Crossing corners | Figure | Worst | Where | Limit |
|---|---|---|---|---|---|
| headroom | 28 | sink, cascode, switch margin | 44.1, 67.8, 202.9 mV | ff, ss, ff at 85 C and 1.08 V | 0 mV at least |
| slice | 28 | skew | 10.56 ps | ss at 85 C, 1.08 V | 20 ps at most |
| slice | 28 | least pair current | 94.1 % | ss, 1.32 V, -40 C | 50 % at least |
| slice | 28 | common-source dip | 0.21 mV | ss_cold, passives bcs | 75 mV at most |
| slice | 28 | cascode margin during an edge | 72.1 mV | ss at 85 C, 1.08 V | 0 mV at least |
| array_block | 15 | full scale, no mismatch | 1.015 to 1.026 mA | fs_cold, ff_hot | 0.9792 to 1.0608 mA |
| bias_block | 15 | bias current from AVDD | 18.53 uA | sf, cold, AVDD high | 20 uA at most |
| latch_block | 15 | wrong captures of 190 | 0 | every corner | 0 |
| latch_block | 15 | CLK to gate crossing | 0.585 ns | ss at 85 C, 1.08 V | 0.6 ns (budget) |
| driver_block | 15 | rising gate below AVDD at the partner's fall | 36.2 mV | ff_hot, passives wcs | 75 mV at most |
| tree_block | 15 | skew over 38 clocks | 0.01 ps | ss_cold, passives bcs | 10 ps at most |

## 10. Design review

doc/design_review.rst holds every finding of the plan's reviews and of the review of the first cut. Each is closed by a fix and covered by a row, a fault or a test, as summarised below.

| Findings | Status |
|---|---|
| DR1 to DR7 | Closed. DR5 (the model fault) is covered by the fault gp_gn_swap on model_agreement |
| R2-1 to R2-3 | Closed. R2-1 (the decoder racing the latch tree) is closed by the falling-edge register, the flow's hold and setup windows and the boundary bench at the flow's line delays |
| R3-1 to R3-7 | Closed. R3-7 (the wrong-way kick) is stated in section 5 |

## 11. Planted faults

Each planted fault is a patch applied by signoff to a copy of the project, and each was caught in C2 by the check that it aims at.

| Fault | Slip | Caught by |
|---|---|---|
| vbc_diode | The VBC diode drawn at the cascode's own W/L | headroom_sink |
| cell16_unit | One unit of MSB cell 16 wired to cell 17, in the layout script and the array netlist together | dnl, on the extracted array |
| gp_gn_swap | GP and GN of MSB cell 16 swapped in the top-level wiring | model_agreement |
| do11 | do11 of the base decoder as the reference paper prints it | decoder_outputs |
| drain_track | One unit's drain dropped onto a neighbour's track in the layout | lvs of the array's configuration |

## 12. Open items

signoff/pending lists nothing of the specification. C2 ended in SIGNOFF PASS for both configurations, with 44 of 44 spec items and every planted fault caught. The items below are open as design facts rather than rows:
- The latch setup and hold (0.15 ns each in the decoder's constraints) are bounds, not characterised figures.
- The timing budget's total of 1.6 ns is exceeded by 0.5 ns, because the shielded array's cell nets slow the settling to 1.9 to 2.1 ns. Settling still keeps 0.9 ns inside its 3.0 ns limit.
- CI is over its 30-minute aim. C2 took 87.9 minutes of wall time. The boundary runs took 32 to 48 minutes each with the flow's per-line decoder delays, and the model bench's whole-DAC run repeats that work at tt, once more under the planted model fault.
