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

Every figure below was simulated in ngspice through `signoff`, C8, S2, X3, C6 and C5 on 2026-12-25, C4, C3 and S1 on 2026-12-24 and the others on 2026-12-23. The runs are named as follows:
- C8: `.ci/run` on a clean clone of commit 7866250 with an empty HOME, the run of this release, with the latch slave's stack nodes held at VSS and the switch pairs lengthened to 4u/0.26u (design notes, sections 9 and 10). The README compares each of its figures with C6.
- S2: `make sfdr`, 10 seeds at each corner, on the circuits and model of commit 65fd999, which C8 shares (section 9.3).
- X3: `make crossings` on the circuits of commit 7866250 (section 10).
- C6: `.ci/run` on a clean clone of commit f591562 with an empty HOME, with each cell's cascode moved from the array into the switch row under its pair (design notes, section 8, entries 12 to 14). The README compared each of its figures with C5.
- C7: the same as C6 on commit 52b2abf, after the changes to the array's configuration, the block benches and the documents. Every row gave the same figure as in C6 (README, section 5).
- C5: `.ci/run` on a clean clone of commit 542b8fc with an empty HOME, with the switch row and output buses drawn and extracted in every deck that holds them, and the cascodes still in the array. It also runs signoff/switch_row.toml. The README compares each of its figures with C4.
- C4: `.ci/run` on a clean clone of commit 94fa4f5 with an empty HOME, with the schematic switch pairs and estimated wire loads on the gate lines and outputs. No circuit changed between C3 and C4, and every transistor row below gave the same figure in C4 as in C3 (README, section 3); the rows of the model and of the DWA mode changed with the model and the benches.
- C3: `.ci/run` on a clean clone of commit b2f95e8 with an empty HOME, which builds the co-simulation library, the array layout and the routed decoder from source and runs `signoff run` on signoff/lodrivesegdac.toml and signoff/unit_array.toml. The README compares each of its figures with C2.
- C2: the same on commit 98c6dd9, before the DWA mode, KLU and the wider maximum steps.
- S1: `make sfdr`, 10 seeds at each corner, on the tree of commit b2f95e8 (a docstring of model/model_bench.py was edited while it ran, and nothing else differed).
- M1: `signoff sim signoff/lodrivesegdac.toml model --corner tt --samples 2` at commit e5e4cc4, whose circuits, benches and model equal those of 98c6dd9.
- X2: `make crossings` on the tree of C6 (section 10). X1 was the same at commit 4e3e1d1, with the schematic switch pairs and the cascodes in the array.

The rows of the specification are listed in the following table, with the worst figure over the corners and seeds that each row names. "Extracted" means the unit array, the switch row and the output buses are netlists extracted from their drawn layouts (capacitance only), while every other block is its schematic. In C8 the switch row holds 4u/0.26u pairs, so a seed draws other values for the row's devices than in C6, while the array, which comes first, draws the same. "Model" means the real-number model of section 7, whose cell currents and timing come from transistor runs made inside the same bench.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| function_tt, boundary levels | 0.5 LSB at most | 0.0051 LSB | tt | C8 | Extracted |
| function_corners, boundary levels | 0.5 LSB at most | 0.0051 LSB | tt (ss_cold, slowest decoder lines, 0.0051; ff_hot, fastest, 0.0049) | C8 | Extracted |
| inl, endpoint fit | 0.75 LSB at most | 0.282 LSB | ss_cold, 20 seeds | C8 | Extracted |
| dnl | 0.5 LSB at most | 0.164 LSB | ss_cold, 20 seeds | C8 | Extracted |
| monotonic, smallest step | 0 LSB at least | 0.874 LSB | ss_cold, 20 seeds | C8 | Extracted |
| full_scale | 0.9792 to 1.0608 mA | 1.0100 to 1.0308 mA | ss_cold, ff_hot, 20 seeds | C8 | Extracted |
| settling to 0.5 LSB | 3.0 ns at most | 1.577 ns | ss_cold (tt 1.365, ff_hot 1.217) | C8 | Extracted |
| glitch_boundary, 00000111 to 00001000 | 2 pV*s at most | 0.458 pV*s | ff_hot (tt 0.391, ss_cold 0.305) | C8 | Extracted |
| glitch_midscale, 01111111 to 10000000 | 2 pV*s at most | 0.433 pV*s | ff_hot (tt 0.388, ss_cold 0.314) | C8 | Extracted |
| power, alternating full scale | 3.2 mW at most, tt | 2.168 mW | tt (ss_cold 1.846, ff_hot 2.538) | C8 | Extracted |
| headroom_sink | 0 mV at least | 55.5 mV | tt | C8 | Extracted |
| headroom_cascode | 0 mV at least | 154.1 mV | ss_cold | C8 | Extracted |
| headroom_switch | 0 mV at least | 159.4 mV | ff_hot | C8 | Extracted |
| model_agreement | 0.15 LSB at most | 0.0381 LSB (0.0174 on the other seed) | tt, 2 seeds | C8 | Model against extracted |
| decoder_outputs | 0 outputs | 0 | every code, both orders | C8 | RTL in Icarus |
| decoder_reset | 0 outputs | 0 | Icarus | C8 | RTL in Icarus |
| flow_setup | 0 ns at least | 0.387 ns | slow library, 5 % derate | C8 | Routed decoder |
| flow_hold | 0 ns at least | 0.362 ns | fast library, 5 % derate | C8 | Routed decoder |
| flow_violations | 0 at most | 0 | routed database | C8 | Routed decoder |

The stretch rows are printed and gate nothing. They are listed below.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| sfdr, 9.81 MHz at 200 MS/s | 50 dBc at least | 67.1 dBc (best seed 69.0; ss_cold 66.1 and ff_hot 68.8 on 2 seeds) | tt, 10 seeds | C8 | Model |
| glitch_boundary_stretch | 1 pV*s at most | 0.458 pV*s | ff_hot | C8 | Extracted |
| glitch_midscale_stretch | 1 pV*s at most | 0.433 pV*s | ff_hot | C8 | Extracted |

The project's own rows hold the stack and the switching slice at every corner and at the crossings. They are listed below.

| Row | Limit | Worst figure | Corner | Run | Source |
|---|---|---|---|---|---|
| headroom_*_dvdd_high (DVDD 1.32 V, AVDD 1.08 V) | 0 mV at least | sink 45.1, cascode 154.1, switch 138.1 mV | ff_hot, ss_cold, ff_hot | C8 | Extracted |
| headroom_*_avdd_high (AVDD 1.32 V, DVDD 1.08 V) | 0 mV at least | sink 59.2, cascode 362.1, switch 159.4 mV | ff_hot, ss_cold, ff_hot | C8 | Extracted |
| headroom_*_hot_low (85 C, both 1.08 V) | 0 mV at least | sink 45.1, cascode 88.5, switch 138.1 mV | ff, ss, ff at 85 C | C8 | Extracted |
| slice_skew | 20 ps at most | 11.72 ps (12.04 at 85 C, 1.08 V) | ss_cold | C8 | Extracted |
| slice_pair_current | 50 % at least | 97.3 % (96.6 with DVDD at 1.32 V) | ss_cold | C8 | Extracted |
| slice_cs_dip | 75 mV at most | 19.9 mV | ff_hot | C8 | Extracted |
| slice_cascode_edge | 0 mV at least | 146.7 mV (81.2 at 85 C, 1.08 V) | ss_cold | C8 | Extracted |
| slice rows at both supply splits | as above | within the rows above | every corner | C8 | Extracted |
| array_sink_margin, array_cascode_margin (array configuration) | 0 mV at least | 55.5 and 154.1 mV | tt and ss_cold | C8 | Extracted |
| row_tau_match (row configuration) | within +-2 % | 0.119 % | ff_hot | C8 | Extracted row and buses |
| dwa_mismatches | 0 at most | 0 | Icarus, 4,271 DWA edges | C8 | RTL in Icarus |
| dwa_error | 0.15 LSB at most | 0.104 LSB (0.098 on the other seed) | tt, 2 seeds | C8 | Model against extracted |
| dwa_idle_glitch | 2 pV*s at most (stretch 1) | 0.370 pV*s at ss_cold seed 1 (0.119 on seed 2, tt 0.242 and 0.230, ff_hot 0.192 and 0.241) | every corner, 2 seeds | C8 | Extracted |
| msb_skew | within +-3 ps | -2.85 to 2.73 ps | tt, 10 seeds | C8 | Extracted, timing run |
| msb_swap_skew | within +-3 ps | -2.16 to 2.49 ps | tt, 10 seeds | C8 | Extracted, timing run |
| msb_skew_corners, msb_swap_skew_corners | within +-3 ps | msb_skew_ps 2.23 and 1.20 ps at ss_cold, 0.58 and 0.37 ps at ff_hot; msb_swap_skew_ps 2.46 and 0.86 ps at ss_cold, 0.28 and 0.10 ps at ff_hot (S2 finds ss_cold seeds 5 and 7 outside, section 9.3) | ss_cold and ff_hot, 2 seeds | C8 | Extracted, timing run |
| dwa_avg_inl (open) | 0.1 LSB at most | 0.058 to 0.105 LSB | tt, 10 seeds | C8 | Model with the extracted circuit's block runs |
| dwa_avg_inl_corners (open) | 0.1 LSB at most | 0.109 and 0.077 LSB at ss_cold, 0.090 and 0.077 LSB at ff_hot | ss_cold and ff_hot, 2 seeds | C8 | Model with the extracted circuit's block runs |

A 0 to 255 step first moves the output the wrong way, by 27.9 mV at tt, 20.9 mV at ss_cold and 32.2 mV at ff_hot (figure kick_mv of the fullscale bench, run C8; 38.7, 27.3 and 46.6 mV in C6), because the make and break edges of a cell come at different times and their gate charge does not cancel. The step then settles within the settling row. The model of section 7 does not carry the kick, because it is over within 0.5 ns of the edge and every sample of the model is taken later in the period.

The falling CLK edge, at which the latches' set and reset gates return high and the decoder's register changes its lines, moves the settled output by up to 0.034 mV at tt, 0.036 mV at ss_cold and 0.035 mV at ff_hot within 1 ns after it, read at the held cycles of the glitch bench as falling_edge_mv (C8; up to 0.097 mV in C6). It lands about 2.5 ns after the latch edge, once the output has settled, and stays inside the 0.4 mV band of the settling row, which watches it at every corner. The model does not carry it, and the dwa bench's period-averaged comparison includes it.

## 6. Typical curves

The curves below were drawn by scripts/plots.py (`make plots`, with PLOT_RUNS set to C8's run folder, and the array GDS of the committed tree) from the run folders of C8, and are generated files. They show the extracted array, switch row and buses with each cell's cascode under its pair and the 4u/0.26u switch pairs. The falling CLK edge shows in the settling curves about 2.5 ns after the latch edge (section 5).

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

The model (model/lodrivesegdac_model.sv) is a real-number SystemVerilog model run in Icarus, and it uses the product decoder RTL, so it takes DWA_EN and rotates the MSB lines exactly as the decoder does. On each rising CLK edge, the cells of each kind (LSB or MSB) whose line changed move their current from one output to the other as a linear ramp, one ramp for the cells turning on and one for those turning off, each centred at that kind's delay for that direction after the edge and as long as the kind's ramp time. Each output is its 100 ohm load with 1.25 pF (the 1 pF test load and an estimate of the switch drains and wiring), solved in closed form across every ramp and between ramps and evaluated only at ramp ends, latch edges and sample instants. The common source of each MSB cell follows the output that its cell is steered to, by about 5 % of that output's voltage (the switch's own output conductance), so at every edge each MSB cell draws c_f times its output's voltage after the edge less that before it from the output it is steered to after the edge, where c_f is the charge a volt (msb_source_follow_f). The charge is drawn as a triangle over the MSB ramp, by the cells that move and by those that stay. It makes the step of a cell depend on how many cells are on, and its output capacitance on the code. A 20,000-sample record takes about 4 s. tests/test_model.py holds it against a 1 ps Runge-Kutta solution of the same equations over 200 cycles within 0.01 LSB, with different on and off delays, and against known answers that catch a factor of 2, a swapped edge and a swapped sign. DWA cases hold codes with n = 1, 15, 16 and 30 with one MSB cell at twice its current: over 31 cycles the mean settled level equals that of the extra current spread over all 31 cells, within 1 nV, where the plain mode misses it.

The model, sfdr and dwa benches (model/model_bench.py) first simulate the mismatch circuit, which gives the 38 cell currents, and a timing run of the slice circuit (benches/model_timing.sp on benches/timing_core.inc, which has every latch, driver and pair of the DAC), at the corner and seed of the run. After one period with no cell switching, the timing run turns the 7 LSB cells on and off and then the 31 MSB cells on and off, one clock period each. It then splits the MSB segment into half A (cells 1 to 15) and half B (cells 16 to 30): A turns on alone, the halves swap twice as at a held DWA code, B turns on and off beside A held on, and A turns off alone, 62 ns in all at a 15 ps maximum step. The gate crossing of LSB cell 1 and MSB cell 16 gives each kind's gate delay and its ramp, read while the gate difference passes from -0.1 V to +0.1 V, about sqrt(2) times the switch overdrive. The gate crossing misses what the output sees after it: the gates' charge through each switch's gate-drain capacitance and the cell nets' charge. So each of the four steps is also read by its area at the output, as the time after the edge at which an ideal step would enclose the same area over the period, with the quiet period's area taken off, and the model's delay for that kind and direction is that time less the 0.125 ns load time constant. msb_skew_ps is the full segment's on step less its off step, and msb_swap_skew_ps the mean on-off difference over the 30 cells of the two swaps, whose sum leaves out the halves' mismatch. c_f is measured on the circuit that makes it, by benches/source_follow.sp on the static bias, extracted array and extracted row at the run's corner and seed: the charge that an output draws in one period after a step over its range, per volt and MSB cell, with every pair on in it less with every pair on in the other output. Each delay leaves out the shift that c_f gives its own step in the model. The half steps alone and beside the other half held on differ by the same charge, and the c_f fitted to them is printed beside the measured one as msb_source_follow_fit_f. The model bench runs the model and the whole DAC over the boundary sequence, and error_lsb is the worst difference of the settled levels over every code, in the transistor run's own LSB. The sfdr bench runs the model over 20,000 samples with 981 cycles of 9.81 MHz at 200 MS/s and takes each sample as the output averaged over one clock period, so that the timing of the cells counts. The parameters live in the run folder only.

The parameters that the block runs gave and the model's figures are listed below, from the ten tt runs of the sfdr bench in C8 unless a line says otherwise. The sfdr bench's figures of C8 equal those of S2 at tt (section 9.3).

| Figure | Value | Corner | Run |
|---|---|---|---|
| LSB and MSB gate delay, CLK to the gate crossing | 0.355 to 0.364 ns, 0.349 to 0.355 ns | tt, 10 seeds | C8 (sfdr) |
| LSB and MSB ramp | 0.031 to 0.033 ns, 0.028 to 0.029 ns | tt, 10 seeds | C8 (sfdr) |
| LSB step by area, on and off (7 cells) | 0.573 to 0.577 ns, 0.580 to 0.593 ns | tt, 10 seeds | C8 (sfdr; C6: 0.599 to 0.605 and 0.601 to 0.618) |
| MSB step by area, on and off (31 cells) | 0.516 to 0.519 ns, 0.515 to 0.519 ns | tt, 10 seeds | C8 (sfdr; C6: 0.545 to 0.549 and 0.543 to 0.547) |
| msb_skew_ps, on step less off step of the 31 cells | -2.85 to 2.73 ps | tt, 10 seeds | C8 (sfdr; C6: -1.92 to 4.41) |
| msb_swap_skew_ps, mean on-off difference of the two swaps | -2.16 to 2.49 ps | tt, 10 seeds | C8 (sfdr; C6: -3.20 to 2.04) |
| msb_source_follow_f, common-source charge a volt, measured | 1.98 to 2.00 fF | tt, 10 seeds | C8 (sfdr; 2.31 and 2.33 fF with the 0.13u pairs on 2 seeds) |
| msb_source_follow_fit_f, the same fitted to the half steps | 1.58 to 2.35 fF | tt, 10 seeds | C8 (sfdr; C6: 2.3 to 3.8) |
| msb_follow_k and the common source's capacitance | 0.052 to 0.053, 29.8 to 30.1 fF | tt, 10 seeds | C8 (sfdr) |
| Model delays, LSB on and off | 0.445 to 0.449 ns, 0.452 to 0.465 ns | tt, 10 seeds | C8 (sfdr) |
| Model delays, MSB on and off | 0.391 to 0.394 ns, 0.390 to 0.394 ns | tt, 10 seeds | C8 (sfdr) |
| error_lsb, settled levels of the boundary sequence | 0.0381 and 0.0174 LSB | tt, 2 seeds | C8 (C6: 0.0292 and 0.0168) |
| span_difference_lsb, codes 7 to 248 | 0.003 and 0.021 LSB | tt, 2 seeds | C8 (C6: -0.015 and 0.019) |
| average_error_lsb, period averages of the boundary sequence | 0.047 and 0.029 LSB | tt, 2 seeds | C8 (C6: 0.034 and 0.033) |
| sfdr_dbc | 67.1 to 69.0 dBc | tt, 10 seeds | C8 (C6: 66.8 to 69.0) |

The measured term moves by less than 0.02 fF between seeds, while the half steps' fit scatters around it by up to 0.4 fF, most likely because its two halves each carry their own switch pairs' on-off difference (design notes, section 7, entries 6 and 8). With the 0.13u pairs the fit had also held a second term of 1.2 to 1.7 fF that was there without mismatch. The model bench's whole-DAC run is four segments of the boundary sequence, each from reset and code 0 and then the code before its first step, whose levels differ from those of one uncut run by up to 2.4 uV at tt without mismatch, over the plan's 1 uV, because the cascode gate line VBC keeps a memory of the switching activity with a time constant of about 29 ns (design notes, section 4, entry 6).

With ideal cells the model gives 69.0 dBc, the quantisation limit of the coherent record, so the spread of the seeds comes from the cell currents. A 50 ps skew between LSB and MSB cells leaves its largest line at -80 dBc (model, run by hand before the model took on and off delays). The LSB cells' steps are later, as a fixed charge an edge weighs more against the 4 uA of an LSB cell than against the 32 uA of an MSB cell; their weight in a step is small.

## 8. Decoder timing

The decoder decodes, and in DWA mode rotates, the code ahead of a register of its 38 lines on the falling CLK edge, so every line leaves a flip-flop and changes half a period away from the latch edges. Each line must be stable from the latch's rising edge until its master closes, which flow/decoder.sdc states as output delays against the 5 ns clock. The tree delay is bounded by 0.05 to 0.30 ns (0.084 to 0.179 ns in the tree bench over the corners and crossings), the latch setup is taken as 0.19 ns and its hold as 0.15 ns, each covering the measured window below. flow/flow.sh runs the decoder through the stock OpenROAD flow on ihp-sg13g2 and writes each line's delay, from the falling CLK edge to the input of its sg13g2_buf_2 output cell, at the slow (1.08 V, 125 C, 5 % late derate), typical (1.2 V, 25 C) and fast (1.32 V, -40 C, 5 % early derate) libraries. The whole-DAC decks take these delays, so the boundary bench runs with the slowest lines at ss_cold and the fastest at ff_hot.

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

The latch's own window was measured by benches/blocks/latch_window_tb.sp (`signoff sim signoff/lodrivesegdac.toml latch_window_block`, on the latch of commit 65fd999, 2026-12-25). One latch and its driver sit on a leaf of the clock tree, whose other 37 leaves carry latches, with D from the kit's sg13g2_buf_2. For each data edge, bisection to 3 ps finds the latest data edge before the clock (setup) and the earliest after it (hold) at which the pair still ends on the side that D held at the edge and its gate crossing comes within 10 % of the crossing with the data 2 ns clear. Each window is read from the crossing at the latch's D pin to that of its own clock leaf. The results are listed below.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Setup, D rising | 0.073 ns | 0.123 ns | 0.048 ns |
| Setup, D falling | 0.114 ns | 0.181 ns | 0.082 ns |
| Hold, D rising | 0.000 ns | 0.024 ns | -0.005 ns |
| Hold, D falling | 0.013 ns | 0.029 ns | 0.008 ns |

The setup of 0.181 ns at ss_cold is over the 0.15 ns that the constraints first assumed, so flow/decoder.sdc now takes 0.19 ns. Its worst output path still has more slack than the register path above, and the line delays did not change (`make crossings` rebuilt the flow on the new constraints).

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

The sfdr bench also runs the model with every code from 0 to 255 held for 32 cycles in DWA mode, through the product decoder, and takes the mean of each code's last 31 period averages, over which every MSB cell is on exactly n times. dwa_avg_inl_lsb and dwa_avg_dnl_lsb are the INL and DNL of those 256 averages against their own endpoint line, and dwa_static_inl_lsb is the same with ideal timing, the bound that the cells' mismatch alone sets (the mean MSB cell against eight mean LSB units, and the LSB cells). The low-band error is the low-tone record less the ideal 8-bit record delayed by the model's mean step delay and fitted in gain and offset, read as its largest component from DC to 10 MHz against the tone (sfdr_err_low_dbc in the plain mode, sfdr_err_low_dwa_dbc in DWA mode).

The dwa bench's figures are listed below, two seeds in seed order, from C8 (model against the extracted array, switch row and buses).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| dwa_mismatches, decoder lines in DWA mode | 0 of 4,271 edges by 38 lines, Icarus | | |
| dwa_error_lsb, worst of settled and period-averaged (row at tt, 0.15 LSB at most) | 0.098 and 0.104 LSB | 0.116 and 0.141 LSB | 0.098 and 0.102 LSB |
| dwa_settled_error_lsb | 0.024 and 0.021 LSB | 0.028 and 0.078 LSB | 0.020 and 0.018 LSB |
| idle_ripple_lsb, held code 132 over 8 cycles | 0.205 and 0.125 LSB | 0.256 and 0.156 LSB | 0.172 and 0.104 LSB |
| idle_ripple_model_lsb, the model over all 31 pointer positions | 0.225 and 0.307 LSB | 0.278 and 0.378 LSB | 0.189 and 0.260 LSB |
| idle_pvs, largest glitch area of a held cycle (row, 2 pV*s at most) | 0.242 and 0.230 pV*s | 0.370 and 0.119 pV*s | 0.192 and 0.241 pV*s |
| held_power_dwa_mw, code 132 held in DWA mode | 2.037 and 2.034 mW | 1.744 and 1.741 mW | 2.371 and 2.368 mW |
| held_power_plain_mw, code 132 held in the plain mode | 1.600 and 1.597 mW | 1.399 and 1.396 mW | 1.822 and 1.819 mW |

dwa_error_lsb is 0.098 and 0.104 LSB at tt against the row's 0.15 LSB, and the settled levels agree within 0.078 LSB at every corner. The row judges tt alone, like model_agreement; at ss_cold the same figure is 0.116 and 0.141 LSB and at ff_hot 0.098 and 0.102 LSB.

The sfdr bench's figures are listed below as the range over ten seeds, from S2 (`make sfdr`, 10 seeds at each corner, on the circuits and model of commit 65fd999), whose tt seeds and the first two seeds at ss_cold and ff_hot C8 repeats. They are model figures, with cell currents, timing and the common-source term from the extracted circuit's block runs at each seed.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| sfdr_dbc, 9.81 MHz, plain mode (stretch row) | 67.1 to 69.0 dBc | 65.5 to 69.0 dBc | 68.4 to 69.0 dBc |
| sfdr_dwa_dbc, 9.81 MHz, DWA mode | 68.9 to 69.0 dBc | 68.5 to 69.0 dBc | 68.5 to 69.0 dBc |
| sfdr_low_dbc, 1.01 MHz, spurs from DC to 10 MHz, plain mode | 66.0 to 69.0 dBc | 64.4 to 69.0 dBc | 67.3 to 69.0 dBc |
| sfdr_low_dwa_dbc, the same in DWA mode | 69.0 to 69.0 dBc | 68.7 to 69.0 dBc | 68.9 to 69.0 dBc |
| sfdr_err_low_dbc, low-band error, plain mode | -75.1 to -65.9 dBc | -72.4 to -64.2 dBc | -76.8 to -67.1 dBc |
| sfdr_err_low_dwa_dbc, low-band error, DWA mode | -74.4 to -72.3 dBc | -77.3 to -69.0 dBc | -72.2 to -70.8 dBc |
| inl_lsb of the same cells, plain mode | 0.112 to 0.231 LSB | 0.131 to 0.282 LSB | 0.099 to 0.197 LSB |
| dwa_static_inl_lsb, 31-cycle average, ideal timing | 0.015 to 0.057 LSB | 0.018 to 0.069 LSB | 0.013 to 0.049 LSB |
| dwa_avg_inl_lsb, 31-cycle average, model timing (rows, 0.1 LSB at most) | 0.058 to 0.105 LSB | 0.053 to 0.123 LSB | 0.061 to 0.104 LSB |
| dwa_avg_dnl_lsb | 0.016 to 0.054 LSB | 0.019 to 0.066 LSB | 0.014 to 0.046 LSB |
| msb_skew_ps (rows, within +-3 ps) | -2.85 to 2.73 ps | -3.25 to 4.38 ps | -2.53 to 1.87 ps |
| msb_swap_skew_ps (rows, within +-3 ps) | -2.16 to 2.49 ps | -2.27 to 4.52 ps | -2.01 to 1.68 ps |
| msb_source_follow_f, measured | 1.98 to 2.00 fF | 1.50 to 1.51 fF | 2.46 to 2.48 fF |

The DWA mode now gives at least the plain mode's SFDR on the worst seed at every corner, at 9.81 MHz (68.9 against 67.1 dBc at tt, 68.5 against 65.5 dBc at ss_cold, 68.5 against 68.4 dBc at ff_hot) and at the low tone, where the 8-bit quantisation caps both near 69 dBc. The low-band error shows what the mode gains: on the worst seed it is 6.4 dB below the plain mode's at tt, 4.8 dB at ss_cold and 3.7 dB at ff_hot, against the plan's 6 dB, and the 31-cycle average's INL is 0.105, 0.123 and 0.104 LSB on the worst seed against the plain INL of 0.231, 0.282 and 0.197 LSB of the same cells. The average's INL is twice its static bound, because the rotation moves 2 min(n, 31 - n) cells at every held cycle, and each moved cell adds its on-off difference and its common-source charge as a tent in the code. At ss_cold the on-off difference is largest (msb_skew_ps up to 4.38 ps on seed 7) and at ff_hot the common-source term (2.47 fF). The rows dwa_avg_inl and dwa_avg_inl_corners are open (section 14).

### 9.4 Cost at a held code

In the plain mode nothing switches while the code is held. In DWA mode a held code with 0 < n < 31 turns the smaller of n and 31 - n MSB cells on and as many off every cycle, 15 each for the held code 132, which costs the following:
- The settled level moves with the mismatch of the cells that are on: idle_ripple_lsb over the 8 held cycles and idle_ripple_model_lsb over all 31 pointer positions of the model are given in section 9.3.
- Each held cycle carries a glitch at its latch edge, up to 0.37 pV*s (idle_pvs, C8, ss_cold; 0.28 pV*s in C6), where the plain mode has none. It is the sum of the on-off differences of the 15 cells that move each way, so it depends on the seed.
- The supply power at code 132 is 2.034 to 2.037 mW in DWA mode against 1.597 to 1.600 mW in the plain mode at tt over both seeds (held_power_dwa_mw and held_power_plain_mw, AVDD and DVDD over whole held cycles, C8), 1.741 to 1.744 mW against 1.396 to 1.399 mW at ss_cold, and 2.368 to 2.371 mW against 1.819 to 1.822 mW at ff_hot, so the mode costs 0.34 to 0.55 mW at a held code, as in C6. The difference is the clock-edge work of the 30 latches, drivers and switch pairs that move each cycle; the decoder's own power is not counted.
- The MSB cells' on step and off step differ by msb_skew_ps, and each moved cell also draws its common-source charge, so the rotation turns both into an error that follows the code as a tent, which the 31-cycle average's INL shows (section 9.3).
- The cascode under each pair, which made the mode worth using, costs 7.6 um of row height (4,510 against 3,420 um2) and no power, while the array lost 18 um of height with the cascodes (section 15).

### 9.5 Rows

The specification sets no limit for the DWA mode, so the mode's rows are the project's own. dwa_mismatches (0 at most) holds the decoder, dwa_error (0.15 LSB at most at tt, the limit of model_agreement) the model against the transistors, dwa_idle_glitch (2 pV*s at most at every corner, the specification's glitch limit, which a mode must not exceed at a held code) the held code's glitch, with dwa_idle_glitch_stretch at 1 pV*s printed beside it, msb_skew and msb_swap_skew (within +-3 ps on the sfdr bench's 10 seeds at tt and 2 at ss_cold and ff_hot, with `make sfdr` running 10 at every corner) the MSB segment's on and off steps, and dwa_avg_inl (0.1 LSB at most, the same seeds) the INL of the 31-cycle average. sfdr_dwa_dbc, the low-tone pair, the low-band error, dwa_avg_dnl_lsb, dwa_static_inl_lsb, idle_ripple_lsb and the held power are printed only.

## 10. Crossings

Each block's shortest bench was run outside CI at the crossings of the ranges on the extracted array and switch row, with the slave's stack nodes held at VSS and the 4u/0.26u switch pairs (X3, `make crossings` on the circuits of commit 7866250, 2026-12-25). The headroom and slice benches ran through the make target, and the five block benches with its own commands, side by side to save time. The worst figure over the crossing corners of each bench is given below, with X2's (the tree of C6) beside it. The full table is doc/crossings.md, in which no figure lies outside its limit. Its array_block section holds full scale alone, because the bench's margin lines read device probes that the extracted array does not keep, in X2 as in X3. The margins were read afterwards with the schematic array, which `make crossings` now uses for that bench (design notes, section 4, entry 9).

| Bench | Crossing corners | Figure | Worst, X3 | Where | X2 | Limit |
|---|---|---|---|---|---|---|
| headroom | 28 | sink, cascode, switch margin | 45.1, 88.5, 138.1 mV | ff, ss, ff at 85 C and 1.08 V | 44.1, 67.8, 202.9 mV | 0 mV at least |
| slice | 28 | skew | 12.04 ps | ss at 85 C, 1.08 V | 8.32 ps | 20 ps at most |
| slice | 28 | least pair current | 96.6 % | ss_cold, passives bcs, DVDD 1.32 V | 96.0 % | 50 % at least |
| slice | 28 | common-source dip | 19.9 mV | ff_hot, passives wcs | 24.0 mV | 75 mV at most |
| slice | 28 | cascode margin during an edge | 81.2 mV | ss at 85 C, 1.08 V | 57.7 mV | 0 mV at least |
| slice | 28 | CLK to gate crossing | 0.549 ns | ss at 85 C, 1.08 V | 0.555 ns | 0.6 ns (budget) |
| array_block | 15 | full scale, no mismatch | 1.016 to 1.026 mA | fs_cold, ff_hot | 1.015 to 1.026 mA | 0.9792 to 1.0608 mA |
| array_block, schematic array, run after X3 | 15 | sink, cascode, switch margin | 45.1, 88.5, 138.1 mV | ff, ss, ff at the DVDD-high and 85 C corners | not read | 0 mV at least |
| bias_block | 15 | bias current from AVDD | 18.53 uA | sf, cold, AVDD high | 18.53 uA | 20 uA at most |
| latch_block | 15 | wrong captures of 190 | 0 | every corner | 0 | 0 |
| latch_block | 15 | CLK to gate crossing | 0.594 ns | ss at 85 C, 1.08 V | 0.597 ns | 0.6 ns (budget) |
| driver_block | 15 | rising gate below AVDD at the partner's fall | 37.0 mV | ff_hot, passives wcs | 45.4 mV | 75 mV at most |
| tree_block | 15 | skew over 38 clocks | 0 ps | every corner | 0.01 ps | 10 ps at most |

The switch margin fell and the cascode margin rose because the longer switch needs more gate-source voltage, which lowers the common source. The slice skew grew from 8.3 to 12.0 ps, most likely because an LSB pair's dummy fingers, whose channels form from about 0.4 V, weigh more against the longer switch fingers than before (design notes, section 2, entry 4); this was not measured. The latch block bench's CLK-to-crossing stays 6 ps inside the budget.

## 11. Design review

doc/design_review.rst holds every finding of the plan's reviews, of the review of the first cut, of the review of the finished specification and the DWA plan, and of the reviews of the DWA mode's dynamic errors and of its gain. Each is closed by a fix, or stated, and covered by a row, a fault, a test or a run, as summarised below.

| Findings | Status |
|---|---|
| DR1 to DR7 | Closed. DR5 (the model fault) is covered by the fault gp_gn_swap on model_agreement |
| R2-1 to R2-3 | Closed. R2-1 (the decoder racing the latch tree) is closed by the falling-edge register, the flow's hold and setup windows and the boundary bench at the flow's line delays |
| R3-1 to R3-7 | Closed. R3-7 (the wrong-way kick) is stated in section 5 |
| R4-1 to R4-7 | R4-1, R4-2, R4-4, R4-5 and R4-6 closed; R4-7 (the falling-edge disturbance) stated in section 5 and printed by the glitch bench. R4-3 (the model and the mode's own error) has its benches, and the row dwa_error they feed is met in C8 (section 9.3) |
| R5-1 to R5-5 | R5-1 (the row must not hide the cell currents) is closed by the drains kept as ports of the row and the separate output_bus. R5-2 (cell nets of unequal length) is closed inside the row by identical tiles with equal straps, 2.79 to 2.81 fF of cell net and 3.86 to 3.87 fF of common source on every MSB cell (section 15); the array's own Metal4 straps keep their lengths. R5-3 (the skew row must see the tail of many switching cells) has its swap edges in the timing run and the rows msb_swap_skew and msb_swap_skew_corners. The tail went with the cascode move, and msb_swap_skew and msb_swap_skew_corners are met in C8 (section 9.3). R5-4 (CI time) has the four-segment model bench, whose levels differ from the uncut run's by up to 2.4 uV without mismatch against the plan's 1 uV (section 7), and the run times of section 13. R5-5 (a row that the layout can move) has row_tau_match in the row's configuration and the 2 ohm stop on the buses |
| R6-1 to R6-5 | R6-1 and R6-2 belong to the timing row, which is not drawn yet. R6-3 (the common-source term) has the term measured on the static circuit and carried by the model, and the switch pairs lengthened to 0.26u, which brought it to 1.98, 1.50 and 2.47 fF at tt, ss_cold and ff_hot, still over the 2.1 fF budget at ff_hot. R6-4 (the offered options) is answered by a change outside them, the slave's stack nodes held at VSS, which costs no device, with power at tt 0.010 mW above C6's. R6-5 (the average's INL from static currents) has the model's 31-cycle average in the sfdr bench and the rows dwa_avg_inl and dwa_avg_inl_corners, which are open (section 14) |

## 12. Planted faults

Each planted fault is a patch applied by signoff to a copy of the project, and each was caught in C8 by the check that it aims at: vbc_diode with a sink margin of -102.4 mV at ff_hot, cell16_unit with a DNL of 1.073 LSB, gp_gn_swap with a model error of 8.58 LSB, do11 with 102 wrong outputs and dwa_wrap with 15,744.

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

C8 took 64.1 minutes of wall time on the 8 cores, inside the 70-minute target of the plan's simulation-time table and over the 30-minute aim. For its first 11 minutes the last block benches of X3 ran on the same machine. Each part's minutes, read from the file times of C8's run folders, are listed below beside C6's and the plan's targets.

| Part | Runs | Minutes a run, C8 | C6 | Target | Minutes of the wall time, C8 |
|---|---|---|---|---|---|
| Build (co-simulation library, layouts and their extraction, routed decoder on 8 cores) and 286 tests | 1 | about 7 | about 7 | 7 | about 7 |
| boundary | 3 | 22.0 to 23.6 | 22.5 to 24.9 | 25 | |
| model (four segments side by side, with the block runs beside them) | 2 | 9.9 to 10.3 | 11.4 to 11.5 | 10 | |
| glitch | 3 | 9.1 to 12.0 | 8.9 to 13.2 | 10 | |
| fullscale | 3 | 6.6 to 7.5 | 6.0 to 7.0 | 8 | |
| dwa, 2 seeds at each corner | 6 | 9.7 to 10.6 | 9.9 to 11.2 | 11 | |
| sfdr, 10 seeds at tt and 2 at ss_cold and ff_hot | 14 | 4.5 to 8.4 | 4.5 to 9.3 | 2.5 | |
| slice, with the crossing rows | 12 | 1.7 to 2.1 | 1.9 to 2.4 | 3 | |
| headroom, mismatch, decoder, flow | 75 | under 0.2 | under 0.1 | | |
| All rows, side by side | | | | 49 | 41.9 (C6 42.8) |
| Fault gp_gn_swap: the model bench at its 2 seeds, one after the other | 2 | 13.4 for both | 12.5 for both | 7 each | 13.4 |
| Faults vbc_diode, cell16_unit, do11 and dwa_wrap, beside it | 4 | up to 2.6 | up to 2.4 | | |
| Unit array and switch row configurations, with their layout faults | 2 | under 1 each | under 1 each | | about 1 |

Every run is a wall time on a machine that signoff keeps full, so each is an upper bound on its CPU time. The sfdr runs miss their target of the plan (8.4 against 2.5 minutes), and so do the longest glitch run (12.0 against 10) and the model runs by 0.3 minutes, while the boundary, fullscale and dwa runs and the sum of the rows meet theirs. The follow deck that the model, sfdr and dwa benches now run takes seconds, and the sfdr bench's held-code record in DWA mode (8,192 cycles of the model) about 5 seconds.

## 14. Open items

signoff/pending lists no row of the specification, so every row of the specification is met in C8. It lists project rows and items, and signoff/lodrivesegdac.toml therefore ends in SIGNOFF OPEN (C8), while signoff/unit_array.toml ends in SIGNOFF PASS:
- dwa_avg_inl, 0.058 to 0.105 LSB over the ten tt seeds against 0.1 LSB, seeds 4 and 5 outside, and dwa_avg_inl_corners, 0.109 and 0.077 LSB at ss_cold and 0.090 and 0.077 LSB at ff_hot on two seeds (section 9.3). What is left is the switch pairs' mismatch in the MSB on-off difference and the common-source term.
- msb_skew_sweep: `make sfdr` (S2) gives msb_skew_ps of -3.25 and +4.38 ps at ss_cold seeds 5 and 7, and msb_swap_skew_ps of +4.52 ps at seed 7, outside +-3 ps, while the rows' own seeds in CI hold at every corner. The latch and driver no longer shift the mean, and the spread comes from the switch pairs' mismatch (design notes, section 10, entries 9 and 11).
- source_follow_budget: the measured common-source term is 2.46 to 2.48 fF at ff_hot against the 2.1 fF that keeps the DWA mode's low-band gain, after the switch pairs were lengthened (1.98 to 2.00 fF at tt and 1.50 to 1.51 fF at ss_cold).
- dwa_low_band_gain: the DWA mode's low-band error is 6.4 dB below the plain mode's on the worst seed at tt, but 4.8 dB at ss_cold and 3.7 dB at ff_hot, against the plan's 6 dB.

signoff/switch_row.toml ends in SIGNOFF OPEN with one item, switch_row:lvs:output_bus, whose reason starts with 'tool:'. signoff's lvs refuses a cell whose schematic holds no device, and the output buses are wires only, so the row with the buses drawn over its drains, switch_row_bus, is compared in its place and matches.

The items below are open as design facts rather than rows:
- The four-segment model bench's levels differ from those of one uncut run by up to 2.4 uV at tt without mismatch, over the plan's 1 uV, because VBC keeps a memory of the switching activity (section 7).
- The latch window was measured at the three corners only, not at the crossings (section 8).
- The gate lines of the LSB pairs couple to their own output 0.04 to 0.06 fF less than to the other since the switches were lengthened (section 15), which the glitch rows hold.
- The jogs between the array's Metal4 cell-net straps and the row's ports are not drawn, and no deck carries them (section 15). They join sink drains, which stay still when a pair switches.
- CI is over its 30-minute aim (section 13).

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
| IOUTP and IOUTN time constants, MSB pair 16 toggled each way | within 0.119 % of each other at the worst of the three corners and 0.121 % at the worst of the eight crossings of ss and ff at -40 and 85 C and 1.08 and 1.32 V (row_tau_match, limit 2 %, `signoff run signoff/switch_row.toml` and `signoff sim signoff/switch_row.toml row_tau` on the committed layout) |
