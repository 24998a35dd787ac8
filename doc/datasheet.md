# lodrivesegdac datasheet

## 1. Description

lodrivesegdac is an 8-bit segmented current-steering DAC core for the modulation current of a VCSEL driver in a 10 Gb/s optical-link transmitter, on IHP SG13G2 lv devices. It sinks up to 255 units of 4 uA (1.02 mA full scale) from two outputs and converts at 200 MS/s. The three LSBs drive 7 unary cells of one unit and the five MSBs drive 31 thermometer cells of 8 units. There is no trim, so every figure below is untrimmed.

All decoding sits in a synthesised decoder outside the array, which registers its 38 lines on the falling CLK edge. With DWA_EN set, the decoder rotates the 31 MSB cells by data-weighted averaging (section 9). Each of the 38 cells has its own master-slave latch on DVDD, clocked on the rising edge through one balanced tree, and a make-before-break driver on AVDD, so every switch line changes on the same edge and no switch pair is ever fully off. The unit array of NMOS sinks is drawn as a 16 by 16 common-centroid grid inside a ring of dummy units, the 38 switch pairs as one row along its top edge with each cell's cascode under its pair, and the two output buses with their shields above the row. The long cell net from the array to the row is thus a sink drain, which stays still while its pair switches, and the common source under each pair is a short net of a few fF. All three are simulated extracted in every bench that holds them.

A code presented at a rising CLK edge is registered at the next falling edge and reaches the output after the rising edge that follows, one clock period later.

## 2. Block diagram

```
CODE[7:0], DWA_EN, RST_N --> decoder (falling edge) --38 lines--> 38 x latch --Q, QB--> 38 x driver --76 gate lines--> switch_row   --76 drains--> output_bus --> IOUTP
CLK --+-------------------------^                                   ^  (DVDD)             (AVDD)                      (38 pairs,      (drawn)                 --> IOUTN
      +--> clock_tree --38 clocks-----------------------------------+                                                   drawn)
IREF --> bias --VBN--> unit_array (16 x 16 common centroid of sinks, drawn) --38 cell nets------------------------------^
              --VBC---------------------------------------------------------------------------------------> (cascodes in the row)
```

## 3. Ports

The ports of the IP are listed in the following table. The transistor-level core is everything below the decoder.

| Port | Direction | Description |
|---|---|---|
| CODE[7:0] | in | Binary code, registered on the falling CLK edge |
| RST_N | in | Decoder reset, active low, asynchronous; clears every line and the DWA pointer |
| DWA_EN | in | Static mode input, registered with CODE. At 1 the MSB cells are rotated by data-weighted averaging (section 9) |
| CLK | in | 200 MHz conversion clock |
| IREF | in | 4 uA reference current, sunk |
| IOUTP, IOUTN | out | Current outputs, each loaded by 100 ohm to AVDD and 1 pF |
| AVDD | supply | Bias, array, drivers and loads |
| DVDD | supply | Latches and clock tree |
| VDD | supply | Decoder standard cells |
| VSS | ground | One ground for the whole core |

Cell k is on when its line is 1, and its current then flows in IOUTP. The output v(IOUTN) - v(IOUTP) runs from -102 mV at code 0 to +102 mV at code 255, so one LSB is 0.8 mV.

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

Every figure below was simulated in ngspice through `signoff`, C6 and C5 on 2026-12-25, C4, C3 and S1 on 2026-12-24 and the others on 2026-12-23. The runs are named as follows:
- C6: `.ci/run` on a clean clone of commit f591562 with an empty HOME, the run of this release, with each cell's cascode moved from the array into the switch row under its pair (design notes, section 8, entries 12 to 14). The README compares each of its figures with C5.
- C7: the same as C6 on commit 52b2abf, after the changes to the array's configuration, the block benches and the documents. Every row gave the same figure as in C6 (README, section 5).
- C5: `.ci/run` on a clean clone of commit 542b8fc with an empty HOME, with the switch row and output buses drawn and extracted in every deck that holds them, and the cascodes still in the array. It also runs signoff/switch_row.toml. The README compares each of its figures with C4.
- C4: `.ci/run` on a clean clone of commit 94fa4f5 with an empty HOME, with the schematic switch pairs and estimated wire loads on the gate lines and outputs. No circuit changed between C3 and C4, and every transistor row below gave the same figure in C4 as in C3 (README, section 3); the rows of the model and of the DWA mode changed with the model and the benches.
- C3: `.ci/run` on a clean clone of commit b2f95e8 with an empty HOME, which builds the co-simulation library, the array layout and the routed decoder from source and runs `signoff run` on signoff/lodrivesegdac.toml and signoff/unit_array.toml. The README compares each of its figures with C2.
- C2: the same on commit 98c6dd9, before the DWA mode, KLU and the wider maximum steps.
- S1: `make sfdr`, 10 seeds at each corner, on the tree of commit b2f95e8 (a docstring of model/model_bench.py was edited while it ran, and nothing else differed).
- M1: `signoff sim signoff/lodrivesegdac.toml model --corner tt --samples 2` at commit e5e4cc4, whose circuits, benches and model equal those of 98c6dd9.
- X2: `make crossings` on the tree of C6 (section 10). X1 was the same at commit 4e3e1d1, with the schematic switch pairs and the cascodes in the array.

The rows of the specification are listed in the following table, with the worst figure over the corners and seeds that each row names. "Extracted" means the unit array, the switch row and the output buses are netlists extracted from their drawn layouts (capacitance only) in C6 and C5, and the unit array alone in C3 and C4, while every other block is its schematic. In C6 the array holds the sinks alone and the row each cell's cascode, so a seed draws other values than in C5 and the static rows moved by their draws (README, section 3). "Model" means the real-number model of section 7, whose cell currents and timing come from transistor runs made inside the same bench.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| function_tt, boundary levels | 0.5 LSB at most | 0.0031 LSB | tt | C6 | Extracted |
| function_corners, boundary levels | 0.5 LSB at most | 0.0033 LSB | ff_hot, fastest decoder lines (ss_cold, slowest lines, 0.0025) | C6 | Extracted |
| inl, endpoint fit | 0.75 LSB at most | 0.283 LSB | ss_cold, 20 seeds | C6 | Extracted |
| dnl | 0.5 LSB at most | 0.168 LSB | ss_cold, 20 seeds | C6 | Extracted |
| monotonic, smallest step | 0 LSB at least | 0.878 LSB | ss_cold, 20 seeds | C6 | Extracted |
| full_scale | 0.9792 to 1.0608 mA | 1.0094 to 1.0306 mA | ss_cold, ff_hot, 20 seeds | C6 | Extracted |
| settling to 0.5 LSB | 3.0 ns at most | 1.604 ns | ss_cold (tt 1.461, ff_hot 1.360) | C6 | Extracted |
| glitch_boundary, 00000111 to 00001000 | 2 pV*s at most | 0.394 pV*s | ff_hot (tt 0.366, ss_cold 0.309) | C6 | Extracted |
| glitch_midscale, 01111111 to 10000000 | 2 pV*s at most | 0.317 pV*s | ff_hot (tt 0.307, ss_cold 0.275) | C6 | Extracted |
| power, alternating full scale | 3.2 mW at most, tt | 2.158 mW | tt (ss_cold 1.834, ff_hot 2.530) | C6 | Extracted |
| headroom_sink | 0 mV at least | 54.4 mV | tt | C6 | Extracted |
| headroom_cascode | 0 mV at least | 120.6 mV | ss_cold | C6 | Extracted |
| headroom_switch | 0 mV at least | 222.0 mV | ff_hot | C6 | Extracted |
| model_agreement | 0.15 LSB at most | 0.0292 LSB (0.0168 on the other seed) | tt, 2 seeds | C6 | Model against extracted |
| decoder_outputs | 0 outputs | 0 | every code, both orders | C6 | RTL in Icarus |
| decoder_reset | 0 outputs | 0 | Icarus | C6 | RTL in Icarus |
| flow_setup | 0 ns at least | 0.387 ns | slow library, 5 % derate | C6 | Routed decoder |
| flow_hold | 0 ns at least | 0.362 ns | fast library, 5 % derate | C6 | Routed decoder |
| flow_violations | 0 at most | 0 | routed database | C6 | Routed decoder |

The stretch rows are printed and gate nothing. They are listed below.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| sfdr, 9.81 MHz at 200 MS/s | 50 dBc at least | 66.8 dBc (best seed 69.0; ss_cold 67.2, ff_hot 68.9 on 2 seeds) | tt, 10 seeds | C6 | Model |
| glitch_boundary_stretch | 1 pV*s at most | 0.394 pV*s | ff_hot | C6 | Extracted |
| glitch_midscale_stretch | 1 pV*s at most | 0.317 pV*s | ff_hot | C6 | Extracted |

The project's own rows hold the stack and the switching slice at every corner and at the crossings. They are listed below.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| headroom_*_dvdd_high (DVDD 1.32 V, AVDD 1.08 V) | 0 mV at least | sink 44.1, cascode 120.6, switch 202.9 mV | ff_hot, ss_cold, ff_hot | C6 | Extracted |
| headroom_*_avdd_high (AVDD 1.32 V, DVDD 1.08 V) | 0 mV at least | sink 58.6, cascode 331.2, switch 222.0 mV | ff_hot, ss_cold, ff_hot | C6 | Extracted |
| headroom_*_hot_low (85 C, both 1.08 V) | 0 mV at least | sink 44.1, cascode 67.8, switch 202.9 mV | ff, ss, ff at 85 C | C6 | Extracted |
| slice_skew | 20 ps at most | 8.15 ps (8.32 at 85 C, 1.08 V) | ss_cold | C6 | Extracted |
| slice_pair_current | 50 % at least | 96.6 % | ss_cold | C6 | Extracted |
| slice_cs_dip | 75 mV at most | 24.0 mV | ff_hot | C6 | Extracted |
| slice_cascode_edge | 0 mV at least | 110.2 mV (57.7 at 85 C, 1.08 V) | ss_cold | C6 | Extracted |
| slice rows at both supply splits | as above | within the rows above | every corner | C6 | Extracted |
| array_sink_margin, array_cascode_margin (array configuration) | 0 mV at least | 54.4 and 120.6 mV | tt and ss_cold | C7 (C6 ran array_cascode_margin alone, 120.6 mV) | Extracted |
| row_tau_match (row configuration) | within +-2 % | 0.093 % | ff_hot | C6 | Extracted row and buses |
| dwa_mismatches | 0 at most | 0 | Icarus, 4,271 DWA edges | C6 | RTL in Icarus |
| dwa_error | 0.15 LSB at most | 0.114 LSB (0.102 on the other seed) | tt, 2 seeds | C6 | Model against extracted |
| dwa_idle_glitch | 2 pV*s at most (stretch 1) | 0.281 pV*s at ss_cold seed 1 (0.198 on seed 2, tt 0.217 and 0.217, ff_hot 0.201 and 0.250) | every corner, 2 seeds | C6 | Extracted |
| msb_skew (open) | within +-3 ps | -1.92 to 4.41 ps | tt, 10 seeds | C6 | Extracted, timing run |
| msb_swap_skew (open) | within +-3 ps | -3.20 to 2.04 ps | tt, 10 seeds | C6 | Extracted, timing run |
| msb_skew_corners (open), msb_swap_skew_corners | within +-3 ps | msb_skew_ps 6.03 and 4.46 ps at ss_cold, 0.76 and 1.18 ps at ff_hot; msb_swap_skew_ps 1.56 and 0.55 ps at ss_cold, 0.04 and 0.33 ps at ff_hot | ss_cold and ff_hot, 2 seeds | C6 | Extracted, timing run |

A 0 to 255 step first moves the output the wrong way, by 38.7 mV at tt, 27.3 mV at ss_cold and 46.6 mV at ff_hot (figure kick_mv of the fullscale bench, run C6; 88.3, 78.1 and 94.0 mV in C5), because the make and break edges of a cell come at different times and their gate charge does not cancel. The step then settles within the settling row. The model of section 7 does not carry the kick, because it is over within 0.5 ns of the edge and every sample of the model is taken later in the period.

The falling CLK edge, at which the latches' set and reset gates return high and the decoder's register changes its lines, moves the settled output by up to 0.079 mV at tt, 0.055 mV at ss_cold and 0.097 mV at ff_hot within 1 ns after it, read at the held cycles of the glitch bench as falling_edge_mv (C6). It lands about 2.5 ns after the latch edge, once the output has settled, and stays inside the 0.4 mV band of the settling row, which watches it at every corner. The model does not carry it, and the dwa bench's period-averaged comparison includes it.

## 6. Typical curves

The curves below were drawn by scripts/plots.py (`make plots`, with PLOT_RUNS set to C6's run folder, and the array GDS of the committed tree) from the run folders of C6, and are generated files. They show the extracted array, switch row and buses with each cell's cascode under its pair. The falling CLK edge shows in the settling curves about 2.5 ns after the latch edge (section 5).

INL and DNL against code for every seed of every corner, against the endpoint line:

![INL and DNL](datasheet_inl_dnl.png)

The full-scale step at the three corners, with the 0.5 LSB band and the 3.0 ns limit:

![Full-scale step](datasheet_fullscale.png)

The two named transitions at the three corners, relative to the final level:

![Glitches](datasheet_glitch.png)

The DWA sequence at tt, the transistors' output of one seed with the model's settled levels, and the model's settled and period-averaged errors on both seeds against the 0.15 LSB of the dwa_error row:

![DWA sequence](datasheet_dwa.png)

The drawn unit array of sinks, 140.7 by 165.3 um:

![Unit array](datasheet_array.png)

The drawn switch row with its cascodes and the output buses over its drains, 143.1 by 31.5 um, drawn by layout/switch_row.py:

![Switch row](switch_row.png)

## 7. Model

The model (model/lodrivesegdac_model.sv) is a real-number SystemVerilog model run in Icarus, and it uses the product decoder RTL, so it takes DWA_EN and rotates the MSB lines exactly as the decoder does. On each rising CLK edge, the cells of each kind (LSB or MSB) whose line changed move their current from one output to the other as a linear ramp, one ramp for the cells turning on and one for those turning off, each centred at that kind's delay for that direction after the edge and as long as the kind's ramp time. Each output is its 100 ohm load with 1.25 pF (the 1 pF test load and an estimate of the switch drains and wiring), solved in closed form across every ramp and between ramps and evaluated only at ramp ends, latch edges and sample instants. The common source of each MSB cell follows the output that its cell is steered to, by about 7 % of that output's voltage (the switch's own output conductance), and its cell net holds about 200 fF, so at every edge each MSB cell draws c_f times its output's voltage after the edge less that before it from the output it is steered to after the edge, where c_f is the charge a volt (msb_source_follow_f). The charge is drawn as a triangle over the MSB ramp, by the cells that move and by those that stay. It makes the step of a cell depend on how many cells are on, and its output capacitance on the code. A 20,000-sample record takes about 4 s. tests/test_model.py holds it against a 1 ps Runge-Kutta solution of the same equations over 200 cycles within 0.01 LSB, with different on and off delays, and against known answers that catch a factor of 2, a swapped edge and a swapped sign. DWA cases hold codes with n = 1, 15, 16 and 30 with one MSB cell at twice its current: over 31 cycles the mean settled level equals that of the extra current spread over all 31 cells, within 1 nV, where the plain mode misses it.

The model, sfdr and dwa benches (model/model_bench.py) first simulate the mismatch circuit, which gives the 38 cell currents, and a timing run of the slice circuit (benches/model_timing.sp on benches/timing_core.inc, which has every latch, driver and pair of the DAC), at the corner and seed of the run. After one period with no cell switching, the timing run turns the 7 LSB cells on and off and then the 31 MSB cells on and off, one clock period each. It then splits the MSB segment into half A (cells 1 to 15) and half B (cells 16 to 30): A turns on alone, the halves swap twice as at a held DWA code, B turns on and off beside A held on, and A turns off alone, 62 ns in all at a 15 ps maximum step. The gate crossing of LSB cell 1 and MSB cell 16 gives each kind's gate delay and its ramp, read while the gate difference passes from -0.1 V to +0.1 V, about sqrt(2) times the switch overdrive. The gate crossing misses what the output sees after it: the gates' charge through each switch's gate-drain capacitance and the cell nets' charge. So each of the four steps is also read by its area at the output, as the time after the edge at which an ideal step would enclose the same area over the period, with the quiet period's area taken off, and the model's delay for that kind and direction is that time less the 0.125 ns load time constant. msb_skew_ps is the full segment's on step less its off step, and msb_swap_skew_ps the mean on-off difference over the 30 cells of the two swaps, whose sum leaves out the halves' mismatch. The half steps alone and beside the other half held on differ only by the common-source charge, so c_f is read from them, and each delay also leaves out the shift that c_f gives its own step in the model. The model bench runs the model and the whole DAC over the boundary sequence, and error_lsb is the worst difference of the settled levels over every code, in the transistor run's own LSB. The sfdr bench runs the model over 20,000 samples with 981 cycles of 9.81 MHz at 200 MS/s and takes each sample as the output averaged over one clock period, so that the timing of the cells counts. The parameters live in the run folder only.

The parameters that the block runs gave and the model's figures are listed below, from the ten tt runs of the sfdr bench in C6 unless a line says otherwise.

| Figure | Value | Corner | Run |
|---|---|---|---|
| LSB and MSB gate delay, CLK to the gate crossing | 0.356 to 0.365 ns, 0.353 to 0.359 ns | tt, 10 seeds | C6 (sfdr) |
| LSB and MSB ramp | 0.030 to 0.032 ns, 0.027 to 0.028 ns | tt, 10 seeds | C6 (sfdr) |
| LSB step by area, on and off (7 cells) | 0.599 to 0.605 ns, 0.601 to 0.618 ns | tt, 10 seeds | C6 (sfdr; C5: 0.704 to 0.774 and 0.757 to 0.821) |
| MSB step by area, on and off (31 cells) | 0.545 to 0.549 ns, 0.543 to 0.547 ns | tt, 10 seeds | C6 (sfdr; C5: 0.681 to 0.688 and 0.676 to 0.681) |
| Half step from none and beside the other half, on (15 cells) | 0.541 to 0.544 ns, 0.544 to 0.550 ns | tt, 10 seeds | C6 (sfdr) |
| Half step beside the other half and to none, off (15 cells) | 0.540 to 0.545 ns, 0.545 to 0.550 ns | tt, 10 seeds | C6 (sfdr) |
| msb_skew_ps, on step less off step of the 31 cells | -1.92 to 4.41 ps | tt, 10 seeds | C6 (sfdr; C5: 1.83 to 12.45) |
| msb_swap_skew_ps, mean on-off difference of the two swaps | -3.20 to 2.04 ps | tt, 10 seeds | C6 (sfdr; C5: -3.38 to 9.43) |
| msb_source_follow_f, common-source charge a volt | 2.3 to 3.8 fF | tt, 10 seeds | C6 (sfdr; C5: 10.9 to 29.4) |
| Model delays, LSB on and off | 0.468 to 0.474 ns, 0.471 to 0.488 ns | tt, 10 seeds | C6 (sfdr) |
| Model delays, MSB on and off | 0.420 to 0.424 ns, 0.417 to 0.422 ns | tt, 10 seeds | C6 (sfdr) |
| error_lsb, settled levels of the boundary sequence | 0.0292 and 0.0168 LSB | tt, 2 seeds | C6 (C5: 0.0117 and 0.0197) |
| span_difference_lsb, codes 7 to 248 | -0.015 and 0.019 LSB | tt, 2 seeds | C6 (C5: 0.007 and 0.027) |
| average_error_lsb, period averages of the boundary sequence | 0.034 and 0.033 LSB | tt, 2 seeds | C6 (C5: 0.145 and 0.179) |
| sfdr_dbc | 66.8 to 69.0 dBc | tt, 10 seeds | C6 (C5: 62.0 to 69.0) |

The common-source charge read from the half steps is 2.3 to 3.8 fF over the seeds, a sixth of C5's, because the net that follows the output is now the 5.6 fF common source under each pair and no longer the long cell net (design notes, section 8, entry 12). The average error of the boundary sequence fell with it from 0.145 and 0.179 LSB to 0.034 and 0.033 LSB. The settled levels' error_lsb rose from 0.0117 and 0.0197 LSB to 0.0292 and 0.0168 LSB, well inside the 0.15 LSB row; since the seeds now draw other values, which part of that comes from the draws was not measured. The model bench's settled levels do not move with the charge (model runs with and without it, 0.0 uV), but its period averages and its SFDR records do. The model bench's whole-DAC run is four segments of the boundary sequence, each from reset and code 0 and then the code before its first step, whose levels differ from those of one uncut run by up to 6.2 uV at tt (design notes, section 4).

With ideal cells the model gives 69.0 dBc, the quantisation limit of the coherent record, so the spread of the seeds comes from the cell currents. A 50 ps skew between LSB and MSB cells leaves its largest line at -80 dBc (model, run by hand before the model took on and off delays). The LSB cells' steps are later, as a fixed charge an edge weighs more against the 4 uA of an LSB cell than against the 32 uA of an MSB cell; their weight in a step is small.

## 8. Decoder timing

The decoder decodes, and in DWA mode rotates, the code ahead of a register of its 38 lines on the falling CLK edge, so every line leaves a flip-flop and changes half a period away from the latch edges. Each line must be stable from the latch's rising edge until its master closes, which flow/decoder.sdc states as output delays against the 5 ns clock. The tree delay is bounded by 0.05 to 0.30 ns (0.084 to 0.179 ns in the tree bench over the corners and crossings), and the latch setup and hold are each taken as 0.15 ns, a bound that no bench characterises. flow/flow.sh runs the decoder through the stock OpenROAD flow on ihp-sg13g2 and writes each line's delay, from the falling CLK edge to the input of its sg13g2_buf_2 output cell, at the slow (1.08 V, 125 C, 5 % late derate), typical (1.2 V, 25 C) and fast (1.32 V, -40 C, 5 % early derate) libraries. The whole-DAC decks take these delays, so the boundary bench runs with the slowest lines at ss_cold and the fastest at ff_hot.

The timing of the routed decoder in C3 is listed below, with C2's beside it. The flow's figures are the same at every run on this machine: `make build` in the working tree and C3 gave byte-identical line delays and timing reports at the three libraries, each run on all 8 cores (before the rotation logic, four runs on two cores had given byte-identical delays).

| Figure | Value | Library |
|---|---|---|
| Worst setup slack, 5 % derate | 0.387 ns (C2: 0.846), from CODE[3] to the register of MSB line 6 | slow, 1.08 V, 125 C |
| Worst hold slack, 5 % derate | 0.362 ns (C2: 2.312) | fast, 1.32 V, -40 C |
| Routing, antenna and unrouted-net violations | 0 | routed database |
| Line delay to the output cell, 1.05 late derate | 0.758 to 0.788 ns (C2: 0.666 to 1.378) | slow |
| Line delay to the output cell, no derate | 0.460 to 0.480 ns (C2: 0.400 to 0.833) | typical |
| Line delay to the output cell, 0.95 early derate | 0.294 to 0.308 ns (C2: 0.256 to 0.478) | fast |
| Die and core | 200 by 200 um die, cells 11.7k um2, 44 % of the core | |

Setup slack fell because the code now passes a comparison and the mode gate after the base decoder, within the same half period. The worst hold path now runs between the decoder's own registers, from the registered mode bit to the pointer register (the flow's final report, build/flow/reports). The line delays are now nearly equal, since each is a flip-flop's clock to output and its wire to the output cell.

## 9. DWA mode

With DWA_EN at 1 the decoder rotates the 31 MSB cells by data-weighted averaging, as in "A Study on the Design of D/A Converter based on Data Weighted Average Technique for enhancement of reliability", section 2. A pointer p, held in the decoder's register, moves on by each code's segment count n = CODE[7:3], and the thermometer code of the MSB cells starts at the pointer, so that over a run of codes each MSB cell is used about equally often. The LSB segment stays a plain thermometer code. DWA_EN is a mode input, not a data input, but it may change at any edge, with the lines of section 9.1.

### 9.1 Function

The lines that a falling CLK edge registers from (DWA_EN, CODE) are given below. The line of MSB cell k is therm_msb[k-1].

| DWA_EN | MSB line k, k = 1 to 31 | Pointer after the edge |
|---|---|---|
| 0 | 1 for k <= n (the plain decoder of section 2) | 0 |
| 1 | 1 when (k - 1 - p) mod 31 < n | (p + n) mod 31 |

- The pointer moves modulo 31, because the segment has 31 cells. With n = 31 every cell is on and the pointer stays, with n = 0 every cell is off and the pointer stays.
- The DWA_EN taken at an edge decides that edge's lines, so from reset (DWA_EN, CODE) = (1, 40) then (0, 40) gives lines 1 to 5 at both edges, and the pointer returns to 0 with DWA_EN at 0.
- RST_N clears every line and the pointer, in either mode.
- From reset with DWA_EN at 1, n = 5, 10, 20, 31, 0 and 7 gives the MSB lines 1 to 5, then 6 to 15, then 16 to 31 with 1 to 4, then all 31, then none, then 5 to 11.
- A code held in DWA mode still moves its n cells each cycle (section 9.4).

tb/decoder_tb.sv checks every line at every edge against a reference written in the bench: every code in both orders in the plain mode, and in DWA mode the known answer above, runs of held codes, n = 0 and 31, mode changes both ways with the code held, a reset in DWA mode and a seeded sequence of 4,000 codes, 4,271 DWA edges in all, over which the pointer wraps 1,674 times. tb/decoder_reset_tb.sv runs the reset test on two decoders, with DWA_EN at 0 and at 1. The project row dwa_mismatches holds the DWA lines at 0, and the planted fault dwa_wrap, a pointer that wraps at 32, fails it (section 12).

### 9.2 Timing

DWA_EN is registered with CODE on the falling edge, and flow/decoder.sdc gives it the same input delay, up to 1.0 ns after the rising edge. The register holds the pointer it last started from and the count it took, so the next pointer (p + n) mod 31 and every line's offset (k - 1 - p_next) mod 31 are formed from registers, with a whole period to settle. The late CODE then passes one 5-bit comparison and the mode gate. Synthesis keeps that logic as a module of its own (flow/config.mk), so that it cannot merge the offsets into the comparisons. Setup and hold, both modes included, are in section 8. The 38 lines all leave flip-flops, so they change within 0.030 ns of each other at each library.

### 9.3 Figures

The dwa bench (model/model_bench.py dwa) runs at tt, ss_cold and ff_hot on the extracted array with 2 seeds at each. It first runs the mismatch circuit and the model's timing run at the run's seed, then the model and the whole DAC in DWA mode over 16 codes: 131, 124, 243, 12, 255, 0, 127 and 240 (n = 16, 15, 30, 1, 31, 0, 15 and 30), then 132 (n = 16) held for 8 cycles. From reset the pointer runs 16, 0, 30, 0, 0, 0, 15 and 14, so it wraps four times. Code 132 is then held for 4 more cycles with DWA_EN low, which swaps the rotated cells back to lines 1 to 16 once and then holds still, 27 cycles from reset in all. The model's own run of the held code goes on for 31 cycles, every pointer position. The sfdr bench runs the model with the same cell currents and timing in both modes, at the 9.81 MHz tone of the sfdr row with spurs read up to Nyquist, and at a low tone of 1.01 MHz (101 cycles in 20,000 samples) with spurs read from DC to 10 MHz only, the band in which first-order shaping is meant to lower the error of the cells' mismatch. It also prints the timing run's msb_skew_ps and msb_swap_skew_ps (section 7).

The figures are listed below, two seeds in seed order and ten seeds as their range. They come from C6 (model against the extracted array, switch row and buses for the dwa bench, model with cell currents and timing from the extracted circuit's mismatch and timing runs for the sfdr bench).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dwa_mismatches, decoder lines in DWA mode | 0 of 4,271 edges by 38 lines, Icarus | | |
| dwa_error_lsb, worst of settled and period-averaged (row at tt, 0.15 LSB at most) | 0.102 and 0.114 LSB | 0.266 and 0.220 LSB | 0.074 and 0.109 LSB |
| dwa_settled_error_lsb | 0.022 and 0.020 LSB | 0.027 and 0.032 LSB | 0.019 and 0.054 LSB |
| idle_ripple_lsb, held code 132 over 8 cycles | 0.205 and 0.125 LSB | 0.256 and 0.157 LSB | 0.172 and 0.104 LSB |
| idle_ripple_model_lsb, the model over all 31 pointer positions | 0.223 and 0.307 LSB | 0.277 and 0.377 LSB | 0.188 and 0.259 LSB |
| idle_pvs, largest glitch area of a held cycle (row, 2 pV*s at most) | 0.217 and 0.217 pV*s | 0.281 and 0.198 pV*s | 0.201 and 0.250 pV*s |
| held_power_dwa_mw, code 132 held in DWA mode | 2.027 and 2.024 mW | 1.733 and 1.730 mW | 2.363 and 2.359 mW |
| held_power_plain_mw, code 132 held in the plain mode | 1.587 and 1.584 mW | 1.391 and 1.388 mW | 1.800 and 1.797 mW |
| sfdr_dbc, 9.81 MHz, plain mode (stretch row) | 66.8 to 69.0 dBc | 67.2 and 67.2 dBc | 69.0 and 68.9 dBc |
| sfdr_dwa_dbc, 9.81 MHz, DWA mode | 66.1 to 69.0 dBc | 65.5 and 67.4 dBc | 65.5 and 64.9 dBc |
| sfdr_low_dbc, 1.01 MHz, spurs from DC to 10 MHz, plain mode | 66.1 to 69.0 dBc | 65.4 and 68.3 dBc | 68.1 and 69.0 dBc |
| sfdr_low_dwa_dbc, the same in DWA mode | 66.0 to 69.0 dBc | 65.6 and 67.9 dBc | 65.1 and 65.4 dBc |
| msb_skew_ps (rows, within +-3 ps) | -1.92 to 4.41 ps | 6.03 and 4.46 ps | 0.76 and 1.18 ps |
| msb_swap_skew_ps (rows, within +-3 ps) | -3.20 to 2.04 ps | 1.56 and 0.55 ps | 0.04 and 0.33 ps |

With each cell's cascode under its pair (C6), the worst DWA seed comes within 0.7 dB of the plain mode's worst at tt (66.1 against 66.8 dBc at 9.81 MHz, 66.0 against 66.1 dBc in the low tone's band), and 1.7 and 4.0 dB below it at 9.81 MHz at ss_cold and ff_hot on two seeds. In the low tone's band it is 0.1 dB above the plain mode's worst at ss_cold (65.6 against 65.4 dBc) and 3.1 dB below at ff_hot (65.1 against 68.1 dBc). In C5 the DWA records gave 49.9 to 58.8 dBc against 62.0 to 69.0 dBc at tt. The rotation moves cells at every code, so the MSB cells' remaining on-off difference (msb_skew_ps) still becomes an error that follows the signal, and at ff_hot, where the skew is smallest, the common-source charge that follows the number of cells that move is largest (msb_source_follow_f 4.4 fF against 2.3 to 3.8 fF at tt). Which of the two sets the ff_hot figure was not measured. The sfdr stretch row of the plain mode holds at 50 dBc on every seed.

dwa_error_lsb is 0.102 and 0.114 LSB at tt against the row's 0.15 LSB, down from 0.143 and 0.337 LSB in C5, most likely because the common-source charge that depended on how many cells stay on and move shrank with the common source itself (msb_source_follow_f fell from 10.9 to 29.4 fF to 2.3 to 3.8 fF) (design notes, section 7, entry 4, and section 8, entry 12). The settled levels agree within 0.054 LSB at every corner. The dwa row is judged at tt only, like model_agreement; at ss_cold the same figure is 0.220 and 0.266 LSB and at ff_hot 0.074 and 0.109 LSB.

### 9.4 Cost at a held code

In the plain mode nothing switches while the code is held. In DWA mode a held code with 0 < n < 31 turns the smaller of n and 31 - n MSB cells on and as many off every cycle, 15 each for the held code 132, which costs the following:
- The settled level moves with the mismatch of the cells that are on: idle_ripple_lsb over the 8 held cycles and idle_ripple_model_lsb over all 31 pointer positions of the model are given in section 9.3.
- Each held cycle carries a glitch at its latch edge, up to 0.28 pV*s (idle_pvs, C6, ss_cold; 2.53 pV*s in C5), where the plain mode has none. It is the sum of the on-off differences of the 15 cells that move each way, so it depends on the seed.
- The supply power at code 132 is 2.024 to 2.027 mW in DWA mode against 1.584 to 1.587 mW in the plain mode at tt over both seeds (held_power_dwa_mw and held_power_plain_mw, AVDD and DVDD over whole held cycles, C6), 1.730 to 1.733 mW against 1.388 to 1.391 mW at ss_cold, and 2.359 to 2.363 mW against 1.797 to 1.800 mW at ff_hot, so the mode costs 0.34 to 0.56 mW at a held code, as in C5. The difference is the clock-edge work of the 30 latches, drivers and switch pairs that move each cycle; the decoder's own power is not counted.
- The MSB cells' on step and off step differ by msb_skew_ps, and the rotation turns that difference into an error that follows the signal, so sfdr_dwa_dbc falls with it (section 9.3).
- The cascode under each pair, which made the mode worth using, costs 7.6 um of row height (4,510 against 3,420 um2) and no power, while the array lost 18 um of height with the cascodes (section 15).

### 9.5 Rows

The specification sets no limit for the DWA mode, so the mode's rows are the project's own. dwa_mismatches (0 at most) holds the decoder, dwa_error (0.15 LSB at most at tt, the limit of model_agreement) the model against the transistors, dwa_idle_glitch (2 pV*s at most at every corner, the specification's glitch limit, which a mode must not exceed at a held code) the held code's glitch, with dwa_idle_glitch_stretch at 1 pV*s printed beside it, and msb_skew and msb_swap_skew (within +-3 ps on the sfdr bench's 10 seeds at every corner) the MSB segment's on and off steps. sfdr_dwa_dbc, the low-tone pair, idle_ripple_lsb and the held power are printed only.

## 10. Crossings

Each block's shortest bench was run outside CI at the crossings of the ranges on the extracted array and switch row with each cell's cascode under its pair (`make crossings`, run X2 on 2026-12-25 on the tree of C6). The latch and driver block benches first failed at every corner, because their row instance still lacked the VBC port, and they were rerun with the same commands once their row was fed from its sink drains (commit 66c9e23, which doc/crossings.md names); no other bench changed between the two. The worst figure over the crossing corners of each bench is given below. The full table is doc/crossings.md.

| Bench | Crossing corners | Figure | Worst | Where | Limit |
|---|---|---|---|---|---|
| headroom | 28 | sink, cascode, switch margin | 44.1, 67.8, 202.9 mV | ff, ss, ff at 85 C and 1.08 V | 0 mV at least |
| slice | 28 | skew | 8.32 ps | ss at 85 C, 1.08 V | 20 ps at most |
| slice | 28 | least pair current | 96.0 % | ss_cold, passives bcs, DVDD 1.32 V | 50 % at least |
| slice | 28 | common-source dip | 24.0 mV | ff_hot, passives wcs | 75 mV at most |
| slice | 28 | cascode margin during an edge | 57.7 mV | ss at 85 C, 1.08 V | 0 mV at least |
| slice | 28 | CLK to gate crossing | 0.555 ns | ss at 85 C, 1.08 V | 0.6 ns (budget) |
| array_block | 15 | full scale, no mismatch | 1.015 to 1.026 mA | fs_cold, ff_hot | 0.9792 to 1.0608 mA |
| bias_block | 15 | bias current from AVDD | 18.53 uA | sf, cold, AVDD high | 20 uA at most |
| latch_block | 15 | wrong captures of 190 | 0 | every corner | 0 |
| latch_block | 15 | CLK to gate crossing | 0.597 ns | ss at 85 C, 1.08 V | 0.6 ns (budget) |
| driver_block | 15 | rising gate below AVDD at the partner's fall | 45.4 mV | ff_hot, passives wcs | 75 mV at most |
| tree_block | 15 | skew over 38 clocks | 0.01 ps | ss_cold, passives bcs | 10 ps at most |

The latch block bench's CLK-to-crossing rose from 0.585 ns in X1 to 0.597 ns, 3 ps inside the budget, and the rising gate's distance below AVDD from 36.2 to 45.4 mV. Both benches now load the row's pair through its own cascode, whose 5.6 fF common source follows the gates, where X1's held a 20 fF estimate at the switches' sources. Which of the two loads the gates more was not measured. The slice bench, which holds the whole row and array, gives 0.555 ns at the same corner.

## 11. Design review

doc/design_review.rst holds every finding of the plan's reviews, of the review of the first cut and of the review of the finished specification and the DWA plan. Each is closed by a fix, or stated, and covered by a row, a fault, a test or a run, as summarised below.

| Findings | Status |
|---|---|
| DR1 to DR7 | Closed. DR5 (the model fault) is covered by the fault gp_gn_swap on model_agreement |
| R2-1 to R2-3 | Closed. R2-1 (the decoder racing the latch tree) is closed by the falling-edge register, the flow's hold and setup windows and the boundary bench at the flow's line delays |
| R3-1 to R3-7 | Closed. R3-7 (the wrong-way kick) is stated in section 5 |
| R4-1 to R4-7 | R4-1, R4-2, R4-4, R4-5 and R4-6 closed; R4-7 (the falling-edge disturbance) stated in section 5 and printed by the glitch bench. R4-3 (the model and the mode's own error) has its benches, and the row dwa_error they feed is met in C6 (section 9.3) |
| R5-1 to R5-5 | R5-1 (the row must not hide the cell currents) is closed by the drains kept as ports of the row and the separate output_bus. R5-2 (cell nets of unequal length) is closed inside the row by identical tiles with equal straps, 2.79 to 2.81 fF of cell net and 5.63 to 5.64 fF of common source on every MSB cell (section 15); the array's own Metal4 straps keep their lengths. R5-3 (the skew row must see the tail of many switching cells) has its swap edges in the timing run and the rows msb_swap_skew and msb_swap_skew_corners. The tail went with the cascode move; msb_swap_skew_corners is met, and msb_swap_skew is open with one seed 0.20 ps outside (section 9.5). R5-4 (CI time) has the four-segment model bench, whose levels differ from the uncut run's by up to 6.2 uV against the plan's 1 uV (section 7), and the run times of section 13. R5-5 (a row that the layout can move) has row_tau_match in the row's configuration and the 2 ohm stop on the buses |

## 12. Planted faults

Each planted fault is a patch applied by signoff to a copy of the project, and each was caught in C6 by the check that it aims at.

| Fault | Slip | Caught by |
|---|---|---|
| vbc_diode | The VBC diode drawn at the cascode's own W/L | headroom_sink |
| cell16_unit | One unit of MSB cell 16 wired to cell 17, in the layout script and the array netlist together | dnl, on the extracted array |
| gp_gn_swap | GP and GN of MSB cell 16 swapped in the top-level wiring | model_agreement |
| do11 | do11 of the base decoder as the reference paper prints it | decoder_outputs |
| drain_track | One unit's drain dropped onto a neighbour's track in the layout | lvs of the array's configuration |
| outn16_bus | The OUTN drain of MSB pair 16 joined to the IOUTP bus in the switch row's script | lvs of switch_row_bus in the row's configuration |
| dwa_wrap | The DWA pointer adder drops its carry, so the pointer wraps at 32 instead of 31 | dwa_mismatches |

## 13. CI time

C6 took 62.7 minutes of wall time on the 8 cores, inside the 70-minute target of the plan's simulation-time table and over the 30-minute aim. Each part's minutes, read from the file times of C6's run folders, are listed below beside C5's and the plan's targets.

| Part | Runs | Minutes a run, C6 | C5 | Target | Minutes of the wall time, C6 |
|---|---|---|---|---|---|
| Build (co-simulation library, layouts and their extraction, routed decoder on 8 cores) and 217 tests | 1 | about 7 | about 7 | 7 | about 7 |
| boundary | 3 | 22.5 to 24.9 | 30.1 to 32.9 | 25 | |
| model (four segments side by side, with the block runs beside them) | 2 | 11.4 to 11.5 | 14.1 to 14.4 | 10 | |
| glitch | 3 | 8.9 to 13.2 | 13.1 to 17.2 | 10 | |
| fullscale | 3 | 6.0 to 7.0 | 9.1 to 10.6 | 8 | |
| dwa, 2 seeds at each corner | 6 | 9.9 to 11.2 | 13.8 to 15.0 | 11 | |
| sfdr, 10 seeds at tt and 2 at ss_cold and ff_hot | 14 | 4.5 to 9.3 | 5.2 to 11.5 | 2.5 | |
| slice, with the crossing rows | 12 | 1.9 to 2.4 | 2.1 to 2.4 | 3 | |
| headroom, mismatch, decoder, flow | 75 | under 0.1 | under 0.1 | | |
| All rows, side by side | | | | 49 | 42.8 (C5 55.6) |
| Fault gp_gn_swap: the model bench at its 2 seeds, one after the other | 2 | 12.5 for both | 15.1 for both | 7 each | 12.5 |
| Faults vbc_diode, cell16_unit, do11 and dwa_wrap, beside it | 4 | up to 2.4 | up to 4.2 | | |
| Unit array and switch row configurations, with their layout faults | 2 | under 1 each | about 1 each | | about 1 |

Every run is a wall time on a machine that signoff keeps full, so each is an upper bound on its CPU time. The model and sfdr runs miss their targets of the plan (11.5 against 10 and 9.3 against 2.5 minutes), and so do the longest glitch and dwa runs (13.2 against 10 and 11.2 against 11), while the boundary and fullscale runs and the sum of the rows meet theirs.

## 14. Open items

signoff/pending lists no row of the specification, so every row of the specification is met in C6. It lists project rows, and signoff/lodrivesegdac.toml therefore ends in SIGNOFF OPEN (C6), while signoff/unit_array.toml ends in SIGNOFF PASS:
- msb_skew, -1.92 to 4.41 ps over the ten tt seeds against +-3 ps, one seed outside, after four recorded attempts. Moving each cell's cascode under its pair removed the cell-net charge that set the spread in C5 (1.83 to 12.45 ps). What is left comes from the latch slave's and the driver's mismatch together (section 9.3; design notes, section 8, entries 12 and 13).
- msb_swap_skew, -3.20 to 2.04 ps over the same seeds, seed 5 outside by 0.20 ps, from the same cause.
- msb_skew_corners, 6.03 and 4.46 ps at ss_cold (0.76 and 1.18 ps at ff_hot), where the slower gates turn the same mismatch into more time.

signoff/switch_row.toml ends in SIGNOFF OPEN with one item, switch_row:lvs:output_bus, whose reason starts with 'tool:'. signoff's lvs refuses a cell whose schematic holds no device, and the output buses are wires only, so the row with the buses drawn over its drains, switch_row_bus, is compared in its place and matches.

The items below are open as design facts rather than rows:
- The model's DWA records give slightly less SFDR than its plain ones on the worst seed (section 9.3): 66.1 against 66.8 dBc at tt over ten seeds, 65.5 against 67.2 dBc at ss_cold and 64.9 against 68.9 dBc at ff_hot on two, because the MSB cells' on and off steps still differ by msb_skew_ps and the rotation moves cells at every code.
- The four-segment model bench's levels differ from those of one uncut run by up to 6.2 uV at tt, over the plan's 1 uV (section 7). This was measured before the cascode move and was not remeasured.
- The latch setup and hold (0.15 ns each in the decoder's constraints) are bounds, not characterised figures.
- The timing budget's total of 1.6 ns is met at tt and ff_hot (settling 1.46 and 1.36 ns) and missed by 0.004 ns at ss_cold (1.604 ns), against the settling row's 3.0 ns.
- The jogs between the array's Metal4 cell-net straps and the row's ports are not drawn, and no deck carries them (section 15). They now join sink drains, which stay still when a pair switches.
- CI meets its 70-minute target and is over its 30-minute aim (section 13).

## 15. Switch row and output buses

The 38 cells' steering pairs and cascodes are drawn by layout/switch_row.py from the kit's nmos PCells as 38 identical tiles of 3.66 um in one line along the array's top edge, 143.1 by 31.5 um. Each device is turned so that its fingers stack upward, which fits the 304 switch and dummy fingers of 1u/0.26u and the cascodes into the array's width without folding the row into sub-rows. Every cell is drawn the same way round. Its cell-net port sits at the bottom of its tile on a strap of the same length and feeds the cascode's source, the cascode's drain joins the two switch sources through a short Metal2 ladder (the common source), its gate lines enter from the top, and its drains rise to TopMetal1 pads under the two buses. The VBC line runs along the row's bottom edge, below the VSS rail and tap, about 8 um from the gate lines. A grounded line runs between the two gate lines of each pair, and each gate line carries a short run beside the other output's riser, so that it couples to both outputs of its pair alike and a switching pair puts no net charge into the outputs through its wiring (design notes, section 9). The buses are 4 um of TopMetal1 each, 143.1 um long, with a 2 um grounded shield on each outer side.

Each switch is 0.26u long: four 1u fingers a side in an MSB pair, and one a side with three dummy fingers of the same size on each gate in an LSB pair, so every gate line carries the same gate area. The first row used 0.13u fingers at twice the width, whose common source followed its drain so strongly that an MSB cell drew 2.31 to 3.04 fF of charge a volt from its output, over the 2.1 fF that keeps the DWA mode's low-band gain (design notes, section 9, entry 6).

The plan placed a cascode in each of the array's units. Each cell's cascode moved into its tile of the row instead, one 2u/0.5u device in an LSB cell and eight fingers in an MSB cell, so that the long cell net from the array is a sink drain and the only net that moves when a pair switches is its short common source (design notes, section 8, entry 12). The stack, and with it every headroom margin, is the same.

The figures below were printed by the script from the row's extraction (`make pex`, capacitance only, Magic through `signoff extract`) on the committed layout.

| Figure | Value |
|---|---|
| Common-source wiring, 31 MSB cells | 3.86 to 3.87 fF |
| Common-source wiring, 7 LSB cells | 1.27 fF |
| Cell-net wiring in the row, 31 MSB cells | 2.79 to 2.81 fF |
| Gate-line wiring, MSB lines | GP 5.73 fF and GN 5.72 fF mean, each within 0.9 % |
| Gate line to its own output less to the other output | 0.019 fF at most over the 62 MSB lines and 0.059 fF over the 14 LSB lines |
| Gate line to its own common source, GP less GN | 0.001 fF at most |
| Gate line to the partner gate line | 0.184 fF |
| Bus resistance, end to end | 0.644 ohm each (0.66 mV at 1.02 mA); the script stops above 2 ohm |
| IOUTP and IOUTN time constants, MSB pair 16 toggled each way | within 0.093 % of each other at the worst of the three corners and 0.097 % at the worst of the eight crossings of ss and ff at -40 and 85 C and 1.08 and 1.32 V (row_tau_match, limit 2 %, `signoff sim signoff/switch_row.toml row_tau` on the committed layout) |
