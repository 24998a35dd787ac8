# lodrivesegdac design notes

Each entry is a design failure met during the first cut or while closing the corners, with its cause and fix. Every figure here was simulated on 2026-12-23, or on 2026-12-24 or 2026-12-25 where an entry or section says so, in the bench named in its entry, either through `signoff sim` or as a block bench of benches/blocks run by hand before it was added to the configuration. Figures of section 1 to 4 come from the schematic with estimated wire loads on the array, unless an entry says the array was extracted.

## 1. Bias and array

1. **VBC too low with a quarter-size diode at unit current.** The sink Vdsat (0.16 to 0.23 V) is far above the cascode Vov (about 0.05 V), and the cascode has body effect, so a quarter-size diode at 4 uA left the sinks in triode. Fix: the VBC diode runs at four unit currents (16 uA) through a 1:16 PMOS mirror (bench array_block).
2. **Cascode Vov over the limit.** A 1u/0.5u cascode had a Vov of 0.10 to 0.12 V. Fix: the cascode was widened to 2u/0.5u and the VBC diode to 0.5u/0.5u (bench array_block).
3. **Full scale 1.26 % high at ff_hot.** The reference cascode had about 90 mV of Vds and ran in triode, so the array's sink drains sat 26 to 29 mV above the reference's. Fix: the reference cascode is drawn at twice the unit's width, which brings full scale to -0.43 % to +0.56 % over the corners without mismatch (bench array_block). A longer cascode did not help.
4. **Zero-current state in the VBC branch.** A cascode on VBC above the copy sink lets the branch rest with VBC at VSS. Fix: the copy sink has no cascode.
5. **Start-up overshoot at ss_cold.** The always-on NMOS that joins IREF and VBN is weak at ss_cold (about 20 kOhm), and VBN overshoots by 21 mV during the supply ramp before it settles without ringing. It was first left as it was, because the overshoot settles within 1.5 us (bench bias_block), and item 6 later removed the device.
6. **A transistor where no resistance is meant.** The NMOS of item 5 stood between two pins of the bias generator only because a subcircuit cannot short its own pins, and its resistance ran from 1 to 21 kOhm over the corners. No current flows between IREF and VBN, so no resistance is needed there. Fix: the device is gone, and the level above joins IREF and VBN as one net, the mirror's diode connection. The start-up overshoot at ss_cold fell from 21 mV to 0 (bench bias_block).
7. **Switch margin lost at the supply split.** The drivers ran from DVDD, so the on-side gate, and with it the common source, followed DVDD while the output followed AVDD. The switch margin was 0.4 mV at ff, 85 C, AVDD 1.08 V and DVDD 1.32 V (bench headroom). Fix: the drivers are a block of their own on AVDD, and the headroom and mismatch benches hold the on-side gates at AVDD. The same case gives 202.9 mV (bench headroom with at = {vdd = 1.08, dvdd = 1.32} at ff_hot).

## 2. Latch, driver and clock tree

1. **Unequal rise and fall paths.** A transmission-gate slave delivered one data edge an inverter later than the other (0.63 ns against 0.88 ns from CLK to crossing at tt), which skews an MSB cell turning on against LSB cells turning off. Fix: the slave is a NAND set-reset latch driven by NAND(CK, M) and NAND(CK, MB), and both edges then took 0.286 ns (bench latch_block).
2. **Slow four-level clock tree.** Each stage saw the slow slope of the one before it, so the tree took 0.43 ns at ss_cold. Fix: two levels, with the branch drivers on the pin, take 0.17 ns (bench tree_block).
3. **Cell current reverses at the cell net during an edge.** Make-before-break separates the two gate edges in time, so their charge no longer cancels. The rising gate pumps the common source up through the switch's gate-source capacitance, and the current read at the cell net reverses for about 20 ps. That current is mostly gate charge, not cell current. Fix: the slice bench reads the cell current from a unit-size cascode replica held at the terminal voltages of unit 1 of MSB cell 16. It dips to 69 to 85 % of its resting value over the corners, and never near zero (bench slice).
4. **LSB dummy fingers load the gate more than the MSB fingers.** With drain and source on VSS the dummies invert from about 0.4 V, the MSB fingers only above the common source plus Vth, so the LSB pair crosses about 10 ps later at tt (bench latch_block). The 3u pull-up holds this within the 20 ps budget.
5. **Gate lines bumped on every falling clock edge.** The set-reset slave drove the driver NANDs directly, so SETB and RSTB returned high on every falling CK edge and pushed every high gate 40 mV above DVDD through the 3u pull-up's gate-drain capacitance. Each on-side common source followed, and the output moved by up to 13 mV for 2 ns at codes near 0 and 255. Settling read 4.09 ns and the boundary glitch area 10.2 pV*s at tt (benches fullscale and glitch). Fix: a NAND set-reset latch (Q, QB) sits between the set and reset gates and the drivers, so the drivers' inputs change only with the data. Settling fell to 1.35 ns and the glitch area to 0.47 pV*s, and CLK to crossing rose from 0.29 to 0.43 ns at tt (benches fullscale, glitch and slice).
6. **Operating point fails with 38 bistable latches.** With the set-reset slave, ngspice's gmin and source stepping found no operating point and the transient fallback failed too. Fix: every whole-DAC and slice deck gives each latch a starting state with .nodeset on GP and GN (cell off). Reset and three cycles of code 0 come before any measurement.
7. **Master latch does not take a 1 at fs and cold, or with DVDD above the decoder supply.** The master's ratioed keeper (0.15u/0.5u) fought the 0.30u transmission gate and won. It held M at 0.50 V against D = 1.08 V at ss, -40 C with DVDD at 1.32 V (bench latch_block, all 38 latches), and at 0.46 V at fs, 1.08 V, -40 C, where D also sagged to 1.01 V because the decoder cell fed the keeper NMOS through the gate (bench slice, no gate crossing found). Fix: a clocked keeper that lets go of M while the transmission gate conducts, so the write never depends on a ratio. The latch then made no wrong capture in 190 at each of tt, ss_cold, ff_hot and the 15 crossing corners of sweeps/crossings.toml (bench latch_block).
8. **CLK to crossing over its budget.** The first cut took 0.70 ns from the CLK pin to the gate crossing at ss_cold, against the 0.6 ns of the timing budget (bench latch_block). Fix: wider slave NAND stacks and set and reset gates, and a faster sense stage in the driver, which took it to 0.585 ns. The rising gate is then at most 39 mV below AVDD when its partner starts to fall, inside the 75 mV allowance (bench driver_block, every corner).
9. **Driver current at the supply split.** The driver's inputs swing to DVDD, so with AVDD at 1.32 V and DVDD at 1.08 V the 3u make PMOS is left with -0.24 V on its gate. At ff, 85 C it draws 1.83 uA a driver, 69.5 uA for 38, and the low gate sits 4.9 mV above VSS. It is accepted, since it adds 0.09 mW at a corner where power is not judged, and the other split draws 0.011 uA a driver (bench driver_block, transient).

## 3. Decoder co-simulation

1. **Output bits above 31 lost.** The stock d_cosim Verilator shim shifts an int (1 << i), so therm_msb[30:25] copied bits [5:0]. Fix: scripts/build_cosim.sh compiles a copy of the shim with 64-bit shifts.
2. **Hidden library name.** vlnggen names its library after a .v source, and with .sv sources alone it writes a file called ".so". Fix: the build script renames it.
3. **Lower-cased paths.** Unquoted paths, and the simulation path once sim_args is added, are lower-cased by ngspice. Fix: quoted paths and no sim_args.

## 4. Benches

1. **Transient run time.** The whole DAC holds about 2,400 PSP devices and each time point costs about 30 ms. Without a maximum step, ngspice thrashed on rejected steps and ran 1.7 times slower than with one (50 ns of the fullscale deck at tt, run by hand). Fix: the boundary deck uses a 100 ps maximum step, the fullscale and glitch decks 20 ps and 10 ps. The boundary deck, which reads only settled levels, runs at reltol 3e-4. Its levels matched the reltol 1e-4 run to four digits at tt and ss_cold, and a run took 23 to 24 minutes instead of 28 to 32.
2. **Co-simulation time behind the analog time.** At each rising CLK edge ngspice can reject a time step after the decoder has already taken the edge, and d_cosim then logs 'XSPICE time is behind vtime' with a difference under 1 ps. Verilator cannot step back, so the register takes the edge up to 1 ps early. The clock input is already high when the edge is solved again, so no second edge reaches the register. This is accepted, and the boundary levels at every corner confirm that each code arrives once.
3. **Where a whole-DAC run spends its time.** The first 40 ns of the fullscale deck at tt (code 0 from reset until one 0 to 255 step at 37 ns) were run side by side through `signoff sim` with a scratch configuration, each run on one thread, on 2026-12-24 with the decoder line delays of the rotation decoder at placement-estimated parasitics. CPU time was read inside ngspice at the end of the run, and the accepted points were sorted by their phase after the rising CLK edge. The results are listed below.

    | Variant | CPU s | Accepted / rejected points | Newton iterations |
    |---|---|---|---|
    | Default solver, 20 ps maximum step | 253 | 3,060 / 401 | 9,655 |
    | KLU, 20 ps | 218 | 3,106 / 436 | 9,900 |
    | KLU, 20 ps, all 38 lines at one common delay (no per-line edges) | 221 | 3,016 / 432 | 9,650 |
    | KLU, 20 ps, line delays rounded to a 10 ps grid | 231 | 3,039 / 433 | 9,728 |
    | KLU, 50 ps | 180 | 2,159 / 444 | 8,039 |
    | KLU, 100 ps | 181 | 1,836 / 464 | 7,462 |

    With KLU and a 20 ps step, 733 of the 3,106 points fall within 0.5 ns after a rising CLK edge and 507 within 0.3 ns after a falling one, where the clock tree, the 38 latches and the drivers switch, and 463 in the 0.9 ns in which the decoder lines change. The per-line edges add only 92 points (3 %) and no measurable time, so the 33.7-minute boundary run of item 6.2 was not caused by them. Above 50 ps the points in the quiet parts of the period fall from 1,402 to 349, but each point takes more iterations, so a 100 ps step gains nothing over 50 ps. KLU took 14 % off the CPU time, with settled levels within 1.1 uV of the default solver's. Fix: every transient deck solves with KLU. On the whole decks at tt, the glitch deck at a 20 ps step instead of 10 ps took 679 CPU-s instead of 956, with glitch areas 0.5727 and 0.2557 against 0.5717 and 0.2554 pV*s and the same 0.579 ns delay; the fullscale deck at 50 ps instead of 20 ps took 559 instead of 679, with settling 2.109 against 2.113 ns, kick 94.061 against 94.039 mV and the same power; and the boundary deck at 200 ps instead of 100 ps took 1,598 instead of 1,680, with every level within 0.05 uV. Each deck now runs at the wider step. In the clean-clone CI run of commit b2f95e8 (2026-12-24) a boundary run took 22.8 to 26.5 minutes, a glitch run 9.6 to 10.2 and a fullscale run 7.4 to 8.4, against 32.2 to 47.8, 17.1 to 22.9 and 14.9 to 20.5 in that of 98c6dd9.
4. **CI over its 70-minute target.** The clean-clone CI run of commit b2f95e8 (2026-12-24) took 92.3 minutes: 7.3 for the build and tests, 40.4 for the rows (54.2 before KLU and the wider steps) and 44.4 for the planted faults. signoff runs a fault with one job, so the model fault gp_gn_swap runs the model bench at its two seeds one after the other, 21.6 and 22.8 minutes, each with a whole-DAC boundary run of about 20 minutes. Not fixed: the fault and the row's two seeds are the specification's, and each run already uses the wider step; a shorter whole-DAC sequence for the model bench would be the next step. The README, section 4, and the datasheet, section 13, give each bench's minutes. Fix: the model bench's whole-DAC run is four segments side by side with the block runs beside them (item 6). In the clean-clone CI run of commit 94fa4f5 (2026-12-24) the fault took 15.3 minutes and CI 77.5 minutes, still 7.5 over the target, since the rows grew from 40.4 to 54.1 minutes with the dwa bench at three corners and the 62 ns timing run of every sfdr and dwa sample (items 5 and 7).
5. **Timing run twice as long with the swap edges.** The timing run gained six periods in which the halves of the MSB segment (cells 1 to 15 and 16 to 30) step alone, swap twice and step beside each other, so it runs 62 ns instead of 32 ns. The flattened deck of tt seed 1 was run by hand on 2026-12-24 in ngspice at three maximum steps, with `rusage` counting iterations, which the machine's load does not change. At 10 ps, 4,948 of its 6,670 accepted points fall outside the 0.7 ns after each rising CLK edge and the 0.5 ns after each falling one, so the maximum step sets three quarters of the points. At 15 ps the run took 14,460 transient iterations against 18,319 (21 % fewer), and at 20 ps 12,778 (30 % fewer). Against the 10 ps run, the LSB and MSB steps by area moved by at most 0.11 ps at 15 ps and 0.20 ps at 20 ps, msb_skew_ps and msb_swap_skew_ps by 0.07 ps and 0.10 ps, and the half steps by 0.26 ps and 0.34 ps. A reltol of 3e-4 at 20 ps moved msb_off_step_ns by 1.9 ps and was dropped. Fix: the timing run uses a 15 ps maximum step at reltol 1e-4. The half steps miss the 0.2 ps aim by 0.06 ps; they are read from a step of 15 cells, half the size of the full segment's, so the same error of the area is twice as large in time.
6. **Cut boundary run not equal to the uncut one.** The model bench runs the boundary sequence as four segments side by side (18, 17, 17 and 17 codes, each after reset, three cycles of code 0 and the code before its first step, 25 cycles each), so that the planted model fault, which reruns both seeds one after the other, no longer runs two 24-minute whole-DAC runs. On 2026-12-24 at tt the cut levels were compared with those of an uncut run on the same seeds (`signoff sim signoff/lodrivesegdac.toml model --corner tt`, before and after the cut, extracted array). They differ by at most 0.0017 and 0.0040 uV in the first segment, and by up to 6.20 uV (0.008 LSB, seed 1) and 1.72 uV (seed 2) at the first codes of the later segments, against the plan's 1 uV. The difference fades over the following MSB steps. The plain-mode DAC therefore keeps a slow memory of its switching history beyond its latches, most likely the bias lines VBN and VBC, which every switching cell kicks through its sink and cascode and which recover through the decoupled reference branch. Running the MSB codes 8 to 176 ahead of the last segment's lead-in (22 more cycles) brought its difference to 1.05 to 1.11 uV, still over 1 uV, at almost twice the cycles. Not fixed: the cut stays, and error_lsb moved from 0.0157 to 0.0115 LSB (seed 1) and stayed at 0.0197 LSB (seed 2) against the 0.15 LSB limit. The 1 uV equality of the plan is not met. The node that holds the memory was not measured.

    Remeasured on 2026-12-25 on the tree of d532be1 (extracted array, switch row and buses, every other block its schematic), without mismatch at tt, with one deck that saves VBN and VBC beside the output: the uncut boundary sequence and segments 2 to 4 of the cut, each a copy of benches/boundary.sp with its segment's vector file and stop time, run side by side through `signoff sim` with a scratch configuration. The levels of a segment's own codes differ from the uncut run's by up to 0.96 uV in segment 2, 0.35 uV in segment 3 and 2.38 uV in segment 4 (code 184), still over the plan's 1 uV in segment 4. At the same instants VBC differs by 57, 153 and 158 uV at each segment's first code and decays by about 16 % a cycle (a time constant of about 29 ns), while VBN differs by at most 3.9 uV. The memory is therefore held on VBC, the cascode gate line. Every cell's cascode kicks it through its gate capacitance at each edge, and the 16 uA diode branch behind its 2.4 pF recovers slowly, so its level follows the recent switching activity. It was left as it is, because error_lsb stays at 0.017 to 0.038 LSB against 0.15 LSB (C6 and the clean-clone CI run of 7866250).
7. **Rows with samples ran at typical only.** The first clean-clone CI run of this stage (commit db2197e, 2026-12-24) ran the dwa bench and the sfdr bench at tt alone, because signoff runs a row's samples at the typical corner unless the row names its corners, and the rows dwa_idle_glitch, msb_skew and msb_swap_skew named none. It was stopped after 50 minutes. Fix: dwa_idle_glitch and its stretch row name all three corners with two seeds, and msb_skew_corners and msb_swap_skew_corners hold the slow and fast corners with two seeds of the sfdr bench beside the ten tt seeds of msb_skew and msb_swap_skew. Ten seeds at all three corners would add about 200 run minutes, about 25 minutes of CI, so they stay in `make sfdr`.
8. **Draw-order test off by the solver's own tolerance.** After the cascode move, tests/test_draw_order.py found the cell currents of its deck with an idle kit device after the design 3e-5 away from those of the plain deck (2026-12-25), where a device ahead of the design moves them by 1.8 %. Adding a node changes the operating point's Newton path, and the default tolerances let it end 3e-5 away. Fix: the test's decks solve at reltol 1e-9, abstol 1e-18 and vntol 1e-12, which gives equal currents again; the test's own comparison is unchanged.
9. **Array block bench's margins lost at the crossings.** benches/blocks/array_tb.sp reads each sink's, cascode's and switch's Vdsat through device probes, which the extracted array and row do not keep, so at every crossing corner of `make crossings` ngspice stopped the margin lines with "no such device or model name n.xarray.xsink_lsb1.nsg13_lv_nmos" (257 in all), and doc/crossings.md held only full_scale_ma for array_block in X2 and X3 while counting no figure missing. Fix: `make crossings` runs array_block with `--schematic`, because its figures are an operating point, which the extracted capacitors do not move, and the extracted headroom bench holds the same margins. Run that way on 2026-12-25 at the 15 crossing corners on the circuits of 7866250 (`signoff sim sweeps/crossings.toml array_block --schematic`, separately from X3), it gave full scale 1.016 to 1.026 mA and the least sink, cascode and switch margins 45.1 mV (ff_hot, DVDD 1.32 V), 88.5 mV (ss, 85 C, 1.08 V) and 138.1 mV (ff_hot, DVDD 1.32 V), the figures of the extracted headroom bench at the same conditions. doc/crossings.md was not rewritten, since its other benches' run logs were not kept.

## 5. Array layout

1. **Cell nets coupled through their column tracks.** The first drawn array ran its cell-net tracks on Metal3 at 0.46 um pitch, so neighbouring cell nets coupled by up to 88 fF, 2.49 pF in all against 0.17 pF from cell nets to VSS. When a cell switched, its common source kicked the idle cells beside it through that coupling, and the boundary glitch area at ss_cold rose from 0.26 pV*s with the schematic array, which carries no wire loads, to 1.06 pV*s with the extracted one (bench glitch), over the 1 pV*s stretch limit. A short deck that toggles only the 7 to 8 transition showed the same, 0.20 against 0.82 pV*s (run by hand through `signoff sim`, ss_cold). Fix: every track runs between two grounded Metal3 shields tied to each rail, and the buses above the array are 1 um apart instead of 0.6 um. Cell-to-cell coupling fell to 0.20 pF, the array grew from 92.8 by 167.7 um to 142.1 by 183.3 um, and the short deck gave 0.35 pV*s for both edges at ss_cold. The glitch bench figures after the fix are in the README.
2. **Settling slower with the shields.** The shields turn the cell nets' coupling into capacitance to VSS, 145 to 254 fF on an MSB net, and every common source now moves that charge at a full-scale step. Settling rose from 1.02 to 1.54 ns to 1.93 to 2.12 ns over the three corners, and the wrong-way kick of a 0 to 255 step from 39 to 70 mV to 78 to 104 mV (bench fullscale on the extracted array, before the shields in a `signoff sim` run at the three corners and after them in the clean-clone CI run of cd7059b). It is accepted, because settling keeps 0.88 ns inside the 3.0 ns limit while the boundary glitch area fell to 0.68 pV*s at its worst corner. The timing budget's total of 1.6 ns is exceeded by 0.5 ns.

## 6. Decoder timing and the model

1. **Decoder output cell counted twice.** The first per-line delays that scripts/flow.sh wrote ran from the falling CLK edge to the decoder's output port, so they held the flow's own sg13g2_buf_2 port cell (0.05 to 0.20 ns over the libraries), and every whole-DAC deck then added a transistor-level sg13g2_buf_2 after each delay. Each line reached its latch up to 0.2 ns late, which overstates the hold margin at the fast corner. Fix: each delay ends at the input of the port cell, which the timing script checks to be sg13g2_buf_2. The line delays went from 0.833 to 1.554 ns to 0.666 to 1.378 ns at the slow library and from 0.317 to 0.528 ns to 0.256 to 0.478 ns at the fast one (summaries printed by scripts/flow.sh).
2. **Boundary run over its time limit.** With each decoder line at its own delay from the flow, the boundary run took 33.7 minutes at tt and 29.5 at ff_hot, against 23 to 29 minutes with one fixed 0.8 ns delay, and the run at ss_cold passed the bench's 40-minute limit and was stopped (the clean-clone CI run of e5e4cc4, which was then abandoned). The 38 lines now change at up to 38 instants a cycle, each with its own 80 ps bridge edge, which is the likely cause, but the split was not measured. Fix: the boundary and model benches have 90 minutes a run.
3. **Latch setup over the constraints' bound (2026-12-25).** flow/decoder.sdc took the latch's setup and hold as 0.15 ns each, a bound that no bench had measured. benches/blocks/latch_window_tb.sp, which bisects the data edge against the latch's own clock leaf until the gate crossing comes 10 % late or the wrong side is taken, gave a setup of up to 0.181 ns at ss_cold with D falling (0.114 ns at tt, 0.082 ns at ff_hot) and a hold of at most 0.029 ns, on the latch with its stack nodes held at VSS (`signoff sim signoff/lodrivesegdac.toml latch_window_block` at the three corners). Fix: the output delay takes a setup of 0.19 ns, and the hold keeps its 0.15 ns. The worst setup path stays the register path from CODE[3] with 0.387 ns of slack, and the line delays did not change (`make crossings` and the clean-clone CI run of 7866250 rebuilt the flow).

## 7. DWA mode

Figures of this section were simulated or run on 2026-12-24. The decoder figures come from `make flow` (flow/flow.sh) and the decoder benches of signoff's decoder group, the dwa figures from `signoff sim signoff/lodrivesegdac.toml dwa --corner tt` on the extracted array, each run named in its entry.

1. **Placer refused the rotation logic on the old die.** With the pointer adder, the 31 offset subtractors and the 31 comparators, the synthesised decoder holds 11.7k um2 of cells, and global placement stopped at 377 % utilisation of the 100 by 100 um die. Fix: a 200 by 200 um die, whose core is then 44 % full after repair (flow/config.mk).
2. **Setup slack negative with the decoder flattened.** ABC treats every input as arriving at once, so with the rotation flattened it merged the offset subtractors into the comparators and left the late code up to 9 levels deep. The slow library gave a setup slack of -0.093 ns. Fix: the next pointer and the 31 offsets are a module of their own that synthesis keeps whole (SYNTH_KEEP_MODULES), so they are formed from registers a whole period ahead and the code passes one comparison and the mode gate, about 5 levels. Setup slack is 0.387 ns at the slow library and hold slack 0.362 ns at the fast one, with 0 violations, and the 38 line delays are 0.758 to 0.788 ns (slow), 0.460 to 0.480 ns (typical) and 0.294 to 0.308 ns (fast), against 0.666 to 1.378, 0.400 to 0.833 and 0.256 to 0.478 ns before (summaries printed by flow/flow.sh).
3. **Flow time.** The larger die and the rotation logic took detailed routing from under a minute to about 9 minutes on two threads, with 795 violations left after the first pass. Fix: the flow runs on every core of the machine (NUM_CORES), which gave the same line delays as the two-thread run and 7.7 minutes for `make build` on a machine shared with four simulations.
4. **Model's period-averaged output off by 2.9 LSB in DWA mode, attempts 1 to 5.** The dwa bench compares the model with the transistors over 16 codes with large steps (up to 255 codes) at 200 MS/s, where 0.15 LSB of a period average is 0.6 pV*s, so the model's effective step time must match within about 3 ps on a 255-code step. Every figure below is from `signoff sim signoff/lodrivesegdac.toml dwa --corner tt` (2 seeds, extracted array) on 2026-12-24, and the worst figure is over both seeds. The settled levels agreed within 0.033 LSB throughout.
    - First cut. The model took each kind's delay at its gates' crossing in the slice circuit, 0.364 to 0.371 ns. The transistors' output reached the same period-averaged level as an ideal step only 0.68 to 0.72 ns after the edge, because the gates' charge through each switch's gate-drain capacitance and the cell nets' charge come after the crossing, so dwa_error_lsb was 9.79 LSB (cycle 5, the 255 to 0 step).
    - Attempt 1. The slice run also read its output step by its area, and both kinds' delays moved by one offset so that the model's step of the slice's two cells enclosed the same area. The slice's one LSB and one MSB cell gave an area delay of 0.732 to 0.738 ns, 0.05 ns later than the whole DAC's large steps, and dwa_error_lsb was 2.94 LSB (cycle 5).
    - Attempt 2. A timing run of its own (benches/model_timing.sp on benches/timing_core.inc) stepped LSB cell 1 alone and MSB cell 16 alone, and the model took a delay for each kind and each direction from those areas. One MSB cell still gave 0.72 to 0.74 ns, and the seeds differed by up to 23 ps, since a step of 8 units is too small to read its area to a few ps. dwa_error_lsb was 2.99 LSB (cycle 5), and the held cycles' worst rose from 0.31 to 0.51 LSB.
    - Attempt 3. The timing run steps all 7 LSB cells and then all 31 MSB cells, each on and off, after a period with no cell switching whose area (within 0.0024 pV*s of none) is taken off each step's. The MSB cells then gave 0.680 to 0.684 ns on both seeds, the 0 to 255 steps agreed within 0.15 LSB and the held cycles within 0.23 LSB, and dwa_error_lsb was 0.88 LSB (0.75 on the other seed), in cycles 2 and 7. Both steps turn 16 MSB cells on while 14 stay on and one turns off, and there the transistors' area delay is 0.708 to 0.715 ns, against 0.680 to 0.687 ns for the steps of cycles 3 to 5 to and from code 255 and 0.691 to 0.695 ns for the steps up from code 0 in cycles 0 and 6 (read from the waveforms of both seeds). The effective time of a cell's step thus depends on how many cells stay on and move around it, which a model with one delay for each kind and direction cannot carry.
    - Cause of the held-on dependence. A short deck of the timing circuit that saved every MSB common source (tt, seed 1, extracted array, run by hand) showed each common source following the output its cell is steered to, by k = 0.071 to 0.073 for cells held on in IOUTP and off in IOUTN alike, and an operating-point deck of the static pairs gave 0.075 to 0.077. Each cell that moves from one output to the other, and each cell that stays while its output moves, therefore draws C_cs·k times the change from its own output, with C_cs the cell net (129 to 270 fF extracted, shields included). A half that turns on beside 15 held cells lowers IOUTP by 48 mV under the held cells, whose common sources return charge to IOUTP, and the step reads late.
    - Attempt 4. The model draws from each output the change of its MSB cells' common-source charge at every edge, c_f times the cell's output voltage after the edge less that before it, as a triangle over the MSB ramp, and c_f is read from the timing run's four half steps (two differences of a held and a bare step, in which the step's own delay drops out). The timing run gave c_f = 15.8 and 14.2 fF, which is C_cs = 220 and 197 fF at the probe's k of 0.072, against 224 fF for the mean extracted cell net. The settled levels of the boundary sequence did not move (model runs with and without the term, 0.0 uV), and dwa_error_lsb fell to 0.296 LSB (cycle 0, 0 to 131) and 0.342 LSB (cycle 7, 127 to 240) on the two seeds. The term also lowered the model's SFDR at tt from 65.8 to 68.9 dBc to 63.3 to 64.0 dBc in plain mode and from 67.1 to 68.9 dBc to 55.2 to 55.9 dBc in DWA mode (the same block runs of `signoff sim signoff/lodrivesegdac.toml sfdr --corner tt`, model run with and without the term), because the charge follows the output level and, in DWA mode, the number of cells that move.
    - Attempt 5. A deck of the timing circuit with the segment stepped from none in groups (8, 15, 23 and 31 cells, tt, seed 1, run by hand) gave on steps of 0.7019, 0.6904, 0.6864 and 0.6823 ns and off steps of 0.7188, 0.7111, 0.6977 and 0.6797 ns. The common-source term accounts for the off steps within 3 to 6 ps, but it gives no change in the on steps from none, which are 19.6, 8.1 and 4.1 ps later than the full step. A fixed charge for each edge and direction, read from the half steps against the full ones (13 to 17 fC), was tried in the model and gave 0.49 and 0.60 LSB (cycles 3 and 7, model rerun on the transistor records of attempt 4), because an edge that turns a single cell off then carries the whole charge. It was not kept.
    - Open. The row stays in signoff/pending with 0.34 LSB. The remaining errors are the on steps of 15 and 16 cells (0.15 to 0.34 LSB, both seeds) and, on seed 2, a held-cycle error that alternates by about 0.2 LSB as the rotation swaps the cells that move. The switches' own mismatch moves each common source between its two sides by 4.6 to 6.0 mV rms at equal drain voltage, and the whole DAC draws the same switches as the timing circuit, but these offsets did not fit the alternation with one sign on both seeds.
    - Closed on 2026-12-25 by the cascode under each pair (section 8, entry 12), which leaves the long cell net still, so the common-source charge that follows the output and the number of cells that move shrank with it. dwa_error_lsb gave 0.102 and 0.114 LSB at tt (`signoff sim signoff/lodrivesegdac.toml dwa --corner tt`), against the 0.15 LSB of the row; at ss_cold, where the row does not judge, it gave 0.220 and 0.266 LSB.
5. **DWA mode lowers the model's SFDR.** With the on and off delays of attempt 3, the sfdr bench's DWA records (S1: `make sfdr` on the tree of commit b2f95e8, 10 seeds at each corner) gave 57.7 to 69.0 dBc at 9.81 MHz against 62.9 to 69.0 dBc in the plain mode, and the low tone read from DC to 10 MHz fared the same. The loss follows the MSB cells' on step less their off step, 0.02 to 15.3 ps over the 30 runs: the rotation moves cells at every code, so that difference becomes an error that follows the signal. The worst tt seed gave 59.5 dBc in DWA mode, 68.98 dBc with its on and off delays set to their mean, and 59.5 dBc with ideal cell currents and its own timing (model runs by hand with that seed's parameters). Open: no circuit change has been made; the datasheet states the cost (section 9.4).
6. **Common-source charge scatters from seed to seed.** In the clean-clone CI run C4 (commit 94fa4f5, README section 3) the timing run's half steps gave msb_source_follow_f of 10.9 to 29.1 fF over the ten tt seeds, against 14 to 16 fF expected from k = 0.072 and the extracted cell nets. The four half steps are read from two different halves of the segment, and each half carries its own switch-pair term (section 8, entry 8), which the fit takes for common-source charge. Not fixed. The model's plain-mode SFDR at tt fell from 64.8 to 69.0 dBc (C3) to 62.0 to 69.0 dBc with the term, and the DWA records to 49.9 to 58.7 dBc, lowest on the seed with the largest fit (seed 10, 29.1 fF). The term is physical, since the output capacitance of a current-steering DAC that follows its code distorts, but its size on each seed rests on that fit.
7. **Held-code glitch over 2 pV*s at ss_cold.** The dwa bench's held code 132 gave idle_pvs of 2.27 pV*s on seed 2 at ss_cold, against 1.05 pV*s on seed 1 and 0.96 to 1.33 pV*s at tt and ff_hot (`signoff sim signoff/lodrivesegdac.toml dwa`, two seeds at each corner, before the clean-clone run). Every held cycle moves 15 MSB cells each way, and its glitch is the sum of their on-off differences, which the switch pairs' mismatch sets (section 8). The row dwa_idle_glitch stood in signoff/pending until the cascode moved under each pair (section 8, entry 12), after which idle_pvs gave 0.217 pV*s at tt, 0.198 and 0.281 pV*s at ss_cold and 0.201 and 0.250 pV*s at ff_hot, inside the 1 pV*s stretch limit (`signoff sim signoff/lodrivesegdac.toml dwa` at the three corners, 2026-12-25).

8. **Common-source term measured directly.** The half steps' fit of entry 6 gave msb_source_follow_f of 2.29 to 3.81 fF over the ten tt seeds, 2.83 and 3.06 fF at ss_cold and 4.32 and 4.41 fF at ff_hot (sfdr bench, clean-clone CI run of commit d532be1), a spread that a capacitance times a follow factor cannot give. Since 2026-12-25 the term is measured on the static circuit of the headroom and mismatch benches, the bias generator, the extracted array and the extracted row, by benches/source_follow.sp on benches/follow_core.inc (generated by scripts/gen_benches.py). In that circuit one source drives every GP line and one every GN line, and the drains of each kind join on an IOUTP and an IOUTN bus through their own ammeters. The deck steps the IOUTP bus from AVDD - 102 mV to AVDD in 0.1 ns, once with every pair on in IOUTP and once with every pair on in IOUTN, each from its own operating point, and reads the charge that the MSB drains draw in the 5 ns after the step, less the step of the cells' current through their output conductance. The difference of the two states per MSB cell and volt is the model's term. The deck also gives the follow factor k of MSB cell 16's common source (xrow.csm16) from a DC sweep of the bus over the same range, with the pair on, and the common source's total capacitance from an AC current probe at 10 MHz. An AC reading of the term itself depends on its frequency (2.27 fF at 10 MHz and 1.85 fF at 111 MHz at mid-range, tt, seed 1), because part of the charge arrives over tens of ns, so the deck reads the charge of one clock period instead.

    The results of the block runs of `signoff sim build/scratch_b.toml sfdr --corner tt --samples 2 -j 2` and `--corner ss_cold,ff_hot --samples 2 -j 2` (extracted array and row, seeds 1 and 2) are listed below. The residual is the half steps' summed difference of entry 4, attempt 4, less what the measured term gives it in the model.

    | Corner | k | Common source | k times it | Measured term | Fit | Residual |
    |---|---|---|---|---|---|---|
    | tt | 0.0711, 0.0703 | 33.9 fF | 2.41, 2.38 fF | 2.31, 2.33 fF | 3.81, 3.56 fF | 4.50, 3.71 ps |
    | ss_cold | 0.0492, 0.0487 | 35.5 fF | 1.75, 1.73 fF | 1.35, 1.36 fF | 3.06, 2.83 fF | 5.13, 4.40 ps |
    | ff_hot | 0.0890, 0.0881 | 32.2 fF | 2.86, 2.83 fF | 3.04, 3.06 fF | 4.41, 4.32 fF | 4.09, 3.76 ps |

    The common source holds the row's 5.6 fF of wiring and about 28 fF of device capacitance, and k falls from 0.075 at full scale to 0.068 at AVDD (tt, seed 1). k times the common source's capacitance agrees with the measured term within 0.4 fF, the rest being the difference between the drain capacitance of an on and an off switch. The measured term moves by less than 0.02 fF between seeds, while the fit exceeds it by 1.23 to 1.71 fF on every seed at every corner, which is 3.7 to 5.1 ps of the half steps with the same sign everywhere. The fit has therefore taken in a second term of the half steps. A copy of the ff_hot sample's timing and follow decks without mismatch (build/hand/nominal) gave a fit of 3.95 fF against 3.04 fF measured, a residual of 2.74 ps, so most of that term is there without any mismatch draw. Its cause was not identified in this change.

    Fix: model/model_bench.py runs the deck as block_follow at each sample's corner and seed, and the model carries the measured term as msb_source_follow_f. Each step delay is corrected by the shift that the measured term gives it in the model. The fit stays printed beside it as msb_source_follow_fit_f, with msb_half_residual_ps, msb_follow_k, msb_cs_total_f and msb_follow_cs_f, in every model, sfdr and dwa run. With the measured term the model's sfdr_dbc was 68.14 and 68.91 dBc at tt, 67.11 and 67.21 dBc at ss_cold and 68.98 and 68.92 dBc at ff_hot, and sfdr_dwa_dbc 68.99 and 68.78, 65.68 and 68.18, and 68.23 and 67.21 dBc (the same runs). The dwa bench's dwa_error_lsb was 0.095 and 0.108 LSB at tt against 0.102 and 0.114 LSB with the fit (entry 4), so the model agrees with the transistors at least as well without the fit's second term (`signoff sim build/scratch_b.toml dwa --corner tt --samples 2 -j 2`). The model bench (model_agreement) was not run, and the dwa bench ran at tt only.

    The measured term exceeds the 2.1 fF budget of the DWA mode's low-band gain at tt and at ff_hot. k falls only slowly with the switch's length, because the common source's capacitance is mostly the overlap and junction capacitance of the two switches and the cascode, which scale with width. Candidate pairs were therefore tried in copies of the decks only, with every MSB and LSB switch and gate-load dummy of the extracted row resized and the row's wiring capacitors kept (build/hand/pair, seed 1). The results are listed below.

    | MSB switch (per side) | Term, tt | Term, ss_cold | Term, ff_hot |
    |---|---|---|---|
    | 8u/0.13u, 8 fingers (present) | 2.31 fF | 1.35 fF | 3.04 fF |
    | 8u/0.18u, 8 fingers | 2.13 fF | 1.30 fF | 2.86 fF |
    | 8u/0.26u, 8 fingers | 1.98 fF | 1.29 fF | 2.64 fF |
    | 4u/0.13u, 4 fingers | 1.63 fF | 0.82 fF | 2.28 fF |
    | 4u/0.26u, 4 fingers | 1.21 fF | 0.72 fF | 1.70 fF |

    Only the 4u/0.26u pair, which keeps the present gate area and so about the same gate load and Vgs mismatch, stays within 2.1 fF at every corner. Its LSB pair is 1u/0.26u with three gate-load dummy fingers of 1u/0.26u on each gate. The longer switch has the lower threshold (section 8, entry 10), so the common source sits higher (483.7 against 449.4 mV at ss_cold), which gives the cascode more margin and the switch less. Its headroom and slice figures come from copies of every run deck of `signoff sim build/scratch_b.toml headroom --corner tt,ss_cold,ff_hot` and `signoff sim build/scratch_b.toml slice --corner tt,ss_cold,ff_hot` (each corner and the three supply and temperature crossings of its rows), with the present pair's figures from the same runs. The worst figure over those 12 runs of each is listed below.

    | Figure | Limit | Present pair | 4u/0.26u pair | Where (4u/0.26u) |
    |---|---|---|---|---|
    | Measured term, seed 1 | 2.1 fF (budget) | 3.04 fF | 1.70 fF | ff_hot |
    | Sink margin | 0 mV at least | 44.1 mV | 45.1 mV | ff_hot, AVDD 1.08 V |
    | Cascode margin | 0 mV at least | 67.8 mV | 88.5 mV | ss, 85 C, 1.08 V |
    | Switch margin | 0 mV at least | 202.9 mV | 138.1 mV | ff_hot, AVDD 1.08 V |
    | slice_skew | 20 ps at most | 8.32 ps | 12.39 ps | ss, 85 C, 1.08 V |
    | slice_pair_current | 50 % at least | 96.0 % | 96.8 % | ss_cold, DVDD 1.32 V, AVDD 1.08 V |
    | slice_cs_dip | 75 mV at most | 24.0 mV | 19.3 mV | ff_hot |
    | slice_cascode_edge | 0 mV at least | 57.7 mV | 81.4 mV | ss, 85 C, 1.08 V |
    | CLK to gate crossing | 0.6 ns (budget) | 0.557 ns | 0.553 ns | ss_cold |

    A copy of the sfdr bench's timing run with the 4u/0.26u pair (tt, seed 1, build/hand/pair/timing) gave msb_skew_ps of +3.13 ps, over the row's 3 ps, and msb_swap_skew_ps of +0.74 ps, against +2.82 and +0.44 ps with the present pair, and an MSB on step 21 ps earlier (0.527 against 0.548 ns). Its half steps give a fit of 2.58 fF against the measured 1.21 fF, a residual of 4.10 ps against the present pair's 4.50 ps, so the fit's second term does not scale with the common source. The pair's msb_skew_ps at the other seeds and corners, and the model and whole-DAC benches with it, were not run.

    Not changed here: scripts/gen_switch_row.py and the layout still draw the 8u/0.13u pair, and a redrawn row changes the wiring capacitors that the copies kept. The row's dummies and the headroom bench's replica (lswitch) would change with it.

## 8. MSB on and off steps

Figures of this section were simulated on 2026-12-24 on the extracted array, by hand with `ngspice -b`, in a copy of the timing run that the sfdr bench writes (block_timing at tt, sample 1). The copy runs at the named corner and seed, or without mismatch where an entry says nominal, and it gains two CLK edges that swap the halves of the MSB segment (cells 1 to 15 off and 16 to 30 on, then back), read by area as in the held DWA code. Its data lines come from three decoder output cells (cells 1 to 15, 16 to 30 and 31) instead of one. The on-off figure is the timing run's on step less its off step, and the swap figure is the mean on-off difference of the two swap edges. Role swaps exchange the two sides of a block in every MSB cell while every device keeps its mismatch draw, so the share of each block in one seed's figure is half the change.

1. **Nominal circuit symmetric.** Without mismatch the on-off figure is -0.07 ps at ss_cold, -1.14 ps at tt and -0.99 ps at ff_hot. With the latch's roles swapped (data inverted, Q and QB exchanged, so the on step comes through RSTB and the inverter-driven MB) it is -0.38 ps at ss_cold. The difference between the M and MB sides of the master therefore adds 0.16 ps, and the +8 ps at ss_cold comes from mismatch.
2. **Share of each block at ss_cold, seed 1.** The on-off figure is +7.46 ps. Swapping the latch's roles gives +4.61 ps, the driver's +5.83 ps, the switch pair's +1.82 ps, and all three at once -3.68 ps. The latch contributes 1.4 ps, the driver 0.8 ps and the switch pair 2.8 ps, and 1.9 ps stays under the full swap. Mismatch in the array and bias generator alone leaves the nominal -0.07 ps, so the sinks, cascodes and cell nets add nothing by themselves. Seed 2 gives +7.46 ps as well.
3. **Switch pair, charge of the cell net.** The two switches of a cell differ in Vgs by delta, so the cell net sits delta higher in one state than in the other (MSB cell 16 at ss_cold, mismatch in the switches alone, seed 1: -4.1 mV at the on step and +4.1 mV at the off step). Each step moves C times delta of cell-net charge through the switch that has just turned on, and the difference between the two steps builds up while the cell net settles, 0.6 to 2 ns after the edge. With mismatch in the MSB switches alone the on-off figure is +11.26, -3.50 and -1.82 ps at seeds 1 to 3, and -11.40 ps at seed 1 with the pair's roles swapped, so the term is linear in the draws and has no mean. A DC deck of 31 pairs at 32 uA (10 seeds, ss_cold) gives delta a sigma of 4.7 mV per cell and 0.80 mV for the mean of 31 cells. Four times the gate area (16u/0.26u) halves delta to 2.3 mV and took seed 1 from +7.46 to +6.28 ps, but CLK to gate crossing rose by 52 ps with the present driver.
4. **Latch slave, second output.** Without mismatch MSB cell 16 at ss_cold crosses 1.3 ps later at the on step than at the off step. With mismatch SETB and RSTB still fall within 0.1 ps (seed 1) and 1.6 ps (seed 2) of each other, but the slave's second output (QB falling at the on step, Q falling at the off step) comes 10.7 and 10.3 ps later at the on step, and the gates cross 8.9 and 9.9 ps later. Each make edge starts from the second output of the cross-coupled NAND pair, so every cell adds the mismatch of both NANDs, and the 31 cells' mean keeps a few ps.
5. **Set gate on a soft node.** SETB is gated by M, which only the transmission gate and the keeper hold, and RSTB by MB, which an inverter drives. At the CK edge the set gate's kick reaches M, and through the transmission gate, which is still on for one stage, the data line. With one decoder output cell for all 31 MSB latches, as the timing run had before it gained the swap edges, the on-off figure at tt, seed 1, is +4.96 ps, against +2.65 ps with three cells and the same draws. Cell 16 crosses 2.0 ps later at the on step and 0.1 ps later at the off step. Without mismatch and with three cells the M and MB sides differ by only 0.16 ps (entry 1).
6. **Driver.** The make and break edges of the two sides see equal loads without mismatch (GP and GN of cell 16 rise 470.3 and 468.9 ps after CLK at ss_cold). Its share of seed 1 is 0.8 ps (entry 2).
7. **Tail after a swap edge.** During the overlap both switches of a switching cell are on, each at half current, and the cell net rises by 26 mV at ss_cold (24 mV at tt). It settles back with a time constant of about 0.4 ns after the break edge, and the charge it moves lies in the new side's current, which is most of the 0.3 ns between the gate crossing and the area step. In a full-scale step every cell carries this charge one way, so on and off steps see the same. In a swap, 15 cells carry it each way, and the two halves' cell nets (145 to 254 fF) differ, so without mismatch the first swap edge reads +4.87 ps and the second -8.63 ps at ss_cold (+1.05 and -7.38 ps at tt), with the tail between 1 and 2 ns after the edge. The mean of the two edges is -1.88 ps at ss_cold, -3.17 ps at tt and -3.99 ps at ff_hot, and the charge term of entry 3 adds to it with mismatch.
8. **What sets the figure from seed to seed.** Reading every MSB cell of the same deck at tt shows that the on-off figure follows the mean over 31 cells of the cell-net level difference between the on and off states, with about -7.5 ps for each mV, on top of the cells' mean gate-crossing difference. Seed 3 gives +12.34 ps with a mean level difference of -1.27 mV and a crossing difference of +1.68 ps. With an inverter copy of M on the set gate (entry 9) the same seed draws other values and gives -10.96 ps from +1.68 mV and +3.22 ps, and seed 5 +9.27 ps from -1.20 mV and +2.00 ps. The extracted cell nets carry 224 fF of wiring on average (129 to 270 fF), against 2C/I of about 14 ps per mV, so about half of the cell net's charge difference reaches the output as a difference between the steps. With sigma(delta) of 4.7 mV per cell the mean of 31 cells has a sigma of 0.8 mV, and the switch pairs alone spread the figure by about 6 ps at one sigma at tt, whatever the latch and driver do. Holding every seed within +-3 ps would need that sigma under about 1.2 ps, which is about 25 times the switch area at the same Vov, or a cell net several times smaller.
9. **Inverter copy of M on the set gate, tried and not kept.** SETB was gated by MD, first an inverter of MB and then the second of two inverters on M, so that both set and reset gates had an inverter behind them. Without mismatch the on-off figure rose to +5.83 and +6.05 ps at ss_cold against -0.07 ps, and to +1.16 ps at tt against -1.14 ps (second version). Both slave outputs that lead still rose together, but the second output fell 6.5 ps later at the on step than at the off step, against 2.0 ps before. The kick of the set gate on the soft M node had been offsetting most of that difference of the slave's second output. With mismatch the first version gave +2.48, -6.80, -10.95, -0.69, +9.24 and +4.16 ps over sfdr seeds 1 to 6 at tt (swap figure +0.13, -8.44, -15.14, -5.46, +4.71 and +1.85 ps), the spread of entry 8 (`signoff sim signoff/lodrivesegdac.toml sfdr --corner tt --samples 10 -j 3`, stopped after 6 samples).
10. **Switch pairs at four times the area, measured and not kept.** With the MSB pair at 16u/0.26u, the LSB pair at 2u/0.26u with 14u/0.26u dummies, and the driver's make PMOS at 6u and break stack at 1.2u, delta falls to a sigma of 2.3 mV, and seed 3 at tt gives +4.53 ps and a swap figure of +2.94 ps against +12.34 and +9.17 ps (copy of the timing run). The slice bench then gave a CLK-to-crossing of 0.604 ns at ss_cold, over the 0.6 ns budget, because the slave's second output carries the doubled driver input, and an LSB-to-MSB skew of 20.2 to 31.5 ps over the three corners, the supply splits and 85 C at 1.08 V, over the 20 ps budget. The longer switch also has a lower threshold, so the cell net rose to 0.561 V at ss_cold and the switch margin fell to 324 mV at ss_cold and 108 mV at ff_hot with AVDD at 1.08 V and DVDD at 1.32 V (headroom bench), while the cascode margin grew to 230 mV and the slice's common-source dip fell to 0.26 mV. Wider slave NAND stacks (3u) to win the time back made the on-off figure +9.87 ps without mismatch at ss_cold, the effect of entry 9 (`signoff sim signoff/lodrivesegdac.toml slice headroom --corner tt,ss_cold,ff_hot -j 3`).
11. **Open.** No change of the latch, driver or switch pair within the timing budget brings every seed within +-3 ps. The switch pairs' Vgs mismatch through the cell-net charge (entry 8) sets a spread of about 6 ps at one sigma, and a slave whose second output is timed alike for both data edges must come first, so that the latch and driver can then be sized for a larger switch. A smaller cell net, by a shorter track or a shield farther away, cuts the same term without touching the timing.
12. **Cascode moved under the pair (2026-12-25).** The cell-net charge of entry 8 needs the long net to move when its pair switches, and it moves because it is the switches' common source. Each cell's cascode now sits in the switch row under its pair, and the array holds the sinks alone, so the long net (202 fF on average for an MSB cell, 114 to 245 fF, extracted) is a sink drain. It moves by the switches' Vgs difference divided by the cascode's gain, and the common source is a 5.6 fF net in the row. The stack and every headroom margin are unchanged (headroom bench, `signoff sim signoff/lodrivesegdac.toml array_block bias_block headroom --corner tt,ss_cold,ff_hot --schematic`: 120.6 mV cascode margin at ss_cold and 202.9 mV switch margin at ff_hot with DVDD at 1.32 V, as before). Before the layout was changed, a copy of the timing run (sfdr bench, tt sample 1, extracted array and row, run by hand) was edited to match: the array's 255 cascodes removed with each sink drain joined to its cell net, and one cascode of the cell's unit fingers added under each pair. The removed devices change what each seed draws, so its seeds are not the CI run's seeds. The results are listed below.

    | Case | msb_skew_ps | msb_swap_skew_ps | MSB on step |
    |---|---|---|---|
    | Cascodes in the array, tt, no mismatch | -1.29 | -3.27 | 0.682 ns |
    | Cascodes in the row, tt, no mismatch | +0.10 | -0.21 | 0.551 ns |
    | Cascodes in the row, tt, seeds 1 to 6 | +2.61, +3.82, +2.99, +0.64, +3.79, +0.22 | +0.15, +1.47, +0.84, -0.94, +0.75, -0.89 | 0.549 to 0.554 ns |
    | Cascodes in the row, ss_cold, no mismatch and seeds 1, 2 | +1.22, +4.75, +7.09 | +0.52, +0.84, +2.19 | 0.741 ns |
    | Cascodes in the row, ff_hot, no mismatch and seeds 1, 2 | +0.07, +0.62, +1.98 | -0.45, -0.21, +1.11 | 0.466 ns |

    The swap edges' tail of entry 7 is gone, and the spread at tt fell from 1.8 to 12.5 ps over ten seeds to 0.2 to 3.8 ps over six. The MSB step became 0.13 ns faster because the cell current no longer waits for the long net to settle.

    Fix: the netlists and both layouts were changed to match (scripts/gen_unit_array.py, scripts/gen_switch_row.py, layout/unit_array.py and layout/switch_row.py), and the benches read the sink drains at the cell nets and the common sources at the row's labelled nets. On the drawn and extracted blocks, with the benches of the configuration (`signoff sim signoff/lodrivesegdac.toml` with fullscale, glitch, slice, sfdr and dwa at the three corners on 2026-12-25, before the clean-clone CI run), msb_skew_ps gave -1.92 to 4.41 ps over the ten tt seeds and msb_swap_skew_ps -3.20 to 2.04 ps, against 1.83 to 12.45 and -3.38 to 9.43 ps in C5. Settling fell from 2.43 to 1.46 ns at tt and from 2.50 to 1.60 ns at ss_cold, the wrong-way kick from 88.3 to 38.7 mV at tt, and the boundary glitch from 0.716 to 0.394 pV*s at its worst corner, because the common source that every cell moves at an edge is 5.6 fF instead of about 224 fF. The held DWA code's glitch fell from 2.53 to 0.28 pV*s at its worst corner and dwa_error_lsb at tt from 0.337 to 0.114 LSB, and the half steps' common-source charge fit (msb_source_follow_f) from 10.9 to 29.1 fF to 2.3 to 3.8 fF at tt. The cost is area in the row, which grew from 23.9 to 31.5 um in height, while the array shrank from 142.1 by 183.3 um to 140.7 by 165.3 um. Power at full scale did not move (2.158 mW at tt). The clean-clone CI run C6 of f591562 gave every one of these figures again.
13. **What is left after the cascode move.** With the cascode in the row every seed still gives a positive figure, which a term linear in the draws cannot give. Reading the gate crossing of all 31 MSB cells in the same copies shows a mean on-less-off crossing difference of +2.72 and +1.93 ps at tt seeds 2 and 5 (per-cell sigma 3.7 and 3.2 ps) and +4.53 and +5.52 ps at ss_cold seeds 1 and 2 (5.8 and 7.3 ps), so the remainder lies in the latch and driver ahead of the switches. Turning off the mismatch of one block in every cell (the kit's mm_ok=0 on each of its devices) gave msb_skew_ps of +0.67 (latch off) and +0.23 ps (driver off) at tt seed 2, +0.76 and +2.39 ps at tt seed 5, and -0.81 and +2.35 ps at ss_cold seed 2, against +3.82, +3.79 and +7.09 ps with both. Either block alone thus leaves little, and the rest comes from the two together. Within the latch, turning off the master and local clock gave +1.84 and +4.07 ps (tt seed 2, ss_cold seed 2), the set and reset gates +0.80 and +2.97 ps, and the slave +0.20 and +0.10 ps, so the slave's set-reset pair is the latch's share. Whether mm_ok=0 leaves the later devices' draws as they were was not checked. Not fixed in this change: the next step is the slave's sizes together with the driver's, which entries 9 and 10 show also move the nominal figure.
14. **Cell current read through the replica's capacitances.** With the cascode in the row, the slice bench's least cell current during an edge read -14.8 % of its resting value at ff_hot and 1.9 % with AVDD at 1.32 V and DVDD at 1.08 V, against the row's 50 % (`signoff sim signoff/lodrivesegdac.toml fullscale glitch slice headroom --corner tt,ss_cold,ff_hot`). The replica cascode sits at the terminal voltages of MSB cell 16's cascode, and its drain is now the 5.6 fF common source, which moves by 24 mV within some 20 ps, so the replica's terminal current carried the charge of its own drain capacitances (-0.59 uA at ff_hot, in a copy of the slice deck run by hand). Its channel current (the PSP device's ids) stayed at 97.5 % of its resting 4.02 uA in the same deck. Fix: the slice bench reads the replica's channel current.
15. **Block benches left on the old row ports.** After the cascode move, `make crossings` ran the latch and driver block benches at all 15 of their corners without a result: "Too few parameters for subcircuit type switch_row", because their hand-written row instance lacked VBC and still fed the row's cell-net ports from a cascode of their own. CI runs neither bench, so C6 passed without them. Fix: each feeds the row from its sink drain, with the mean extracted cell-net wiring (202 fF for MSB, 29 fF for LSB) in place of the 20 fF and 5 fF estimates at the switches' sources, and passes VBC. The latch bench's CLK to gate crossing then read 0.597 ns at ss, 85 C, 1.08 V against 0.585 ns in X1, inside the 0.6 ns budget (datasheet, section 10).

## 9. Switch row and output buses

Figures of this section were simulated on 2026-12-24 and 2026-12-25 at tt, unless an entry names another corner, with the fullscale and glitch decks of the whole DAC, by hand with `ngspice -b` in copies of a `signoff sim signoff/lodrivesegdac.toml fullscale` (or glitch) run folder, each copy with one change to the extracted row's capacitors named in its entry. The reference is the same deck with the schematic pairs and the estimated wire loads (8 fF on each gate line, 100 fF on each output), as in the clean-clone CI run of 94fa4f5: kick_mv 94.0 and settle_ns 2.109 at tt.

1. **One device a finger.** Magic extracts every gate finger of the row as a device of its own, 608 against the schematic's 90, and the fullscale deck then took 11.5 minutes at tt against 10.3 with the schematic pairs, with five runs side by side. Each finger would also draw its own mismatch. Fix: scripts/merge_fingers.py sums the fingers of each schematic device, which share its gate and diffusion nets, into one instance with the schematic's name, w and ng, in the schematic's order, and keeps every wiring capacitor. The summed diffusion areas and perimeters equal the kit's formula for the schematic device (ad 1.52 and as 1.82 um2 on an MSB switch). signoff simulates that netlist through the cell's extracted key, which it checks against the schematic, and the fullscale deck took 10.2 minutes.
2. **Gate lines of a pair coupled to each other.** With the first extracted row the wrong-way kick rose to 137.8 mV and settling to 2.82 ns, and the glitch areas to 1.12 and 0.75 pV*s, over the 1 pV*s stretch limit. The extracted devices alone, with the estimated loads and no row capacitors, give 82.2 mV and 2.255 ns, because an extracted device leaves out the kit's estimated gate fringe (pre_layout=0). Adding the row's capacitors class by class on top of that: the outputs' own 81.0 mV and 2.265 ns, the cell nets' 80.2 mV and 2.281 ns, and the 1.75 fF between the GP and GN lines of each pair, which ran 0.9 um apart through the tile, 114.7 mV and 2.536 ns. The extracted gate load by itself (3.4 fF a line in place of the estimated 8 fF) gives 88.4 mV and 2.332 ns. Fix: a grounded Metal2 line between the two gate lines of each pair, with the drains rising two metal levels above them. The partner coupling fell to 0.197 fF and the kick to 91.7 mV, and settling to 2.433 ns.
3. **Gate lines coupled to their own drains.** After the shield the boundary glitch area was still 1.044 pV*s at ff_hot, over the 1 pV*s stretch limit, against 0.679 in C4. Moving each class of the row's gate-line capacitors to VSS in turn (glitch deck at ff_hot): all gate couplings 0.686 pV*s, the gate-to-drain couplings alone 0.713, the gate-to-gate ones alone 1.009, the gate-to-cell ones alone 1.053, an extra 2.65 fF on each gate line 1.041, and the kit's estimated fringe put back (pre_layout=1) 1.037. A switching pair puts (a - b) times the gate swing into each output through its wiring, where a is a gate line's coupling to its own drain (0.186 fF) and b to the other drain of its pair (0.051 fF). Fix: each gate line gets a short Metal4 run beside the neighbouring tile's riser of the other output, so that a and b are equal within 0.014 fF on every line (the row ends get a drain stub in place of the missing neighbour). The glitch areas became 0.624, 0.716 and 0.541 pV*s (boundary) and 0.312, 0.318 and 0.302 pV*s (midscale) at tt, ff_hot and ss_cold, settling 2.432, 2.358 and 2.501 ns, and the kick 88.3, 94.0 and 78.1 mV (`signoff sim signoff/lodrivesegdac.toml glitch fullscale --corner tt,ff_hot,ss_cold` on the committed layout). Each gate line now carries 5.81 fF of wiring.
4. **Extracted areas change the mismatch draws.** The timing run at tt, seed 1, gave msb_skew_ps -18.7 ps with the first merged row against +2.58 ps with the schematic pairs. The same deck with the row's capacitors removed and the estimated loads back gave -18.4 ps, and with the diffusion areas also left off the instances +2.585 ps. The kit's device takes another branch when ad and as are given, and ngspice then draws other mismatch values for the same seed. The distribution is the same, but a before-and-after comparison at a fixed seed is lost. Fix: scripts/merge_fingers.py leaves the areas for the kit to compute wherever they equal its formula within 1 %, which every switch does, and on the gate-load dummies, whose drain, source and bulk are one net. msb_skew_ps then read 4.94 and 3.45 ps at seeds 1 and 2 with the shielded row, against 2.58 and 3.87 ps (sfdr bench, `signoff sim ... sfdr --corner tt --samples 2`).
5. **Settling slower with the drawn row.** Settling rose from 2.109 to 2.432 ns at tt and from 1.915 to 2.501 ns at ss_cold. Of the 0.32 ns at tt, the extracted devices without the kit's fringe estimate give 0.15 ns (entry 2), and the rest comes from the gate lines' remaining couplings (0.184 fF to the partner and 0.3 fF to the neighbouring pair's gate). It is accepted, because settling keeps 0.5 ns inside the 3.0 ns limit at every corner.
6. **Common-source charge over the DWA mode's budget (2026-12-25).** The charge that an output draws per volt from an MSB cell that is on in it, less that from a cell that is off in it, measured directly on the static circuit (section 7, entry 8), was 2.31, 1.35 and 3.04 fF at tt, ss_cold and ff_hot with the 8u/0.13u pair, against the 2.1 fF that keeps the DWA mode's low-band gain. The common source follows the on-side drain by k = 0.071 at tt and 0.089 at ff_hot, through the short switch's drain-induced barrier lowering, and carries 32 to 36 fF, of which 5.6 fF is wiring. Fix: each switch is twice as long at half the width, 4u/0.26u in four fingers for an MSB pair and 1u/0.26u with three dummy fingers of the same size on each LSB gate, so every gate keeps the old gate area and load. In copies of the follow deck with the extracted row's switches resized (section 7, entry 8) k fell to 0.053, 0.041 and 0.064 and the term to 1.21, 0.72 and 1.70 fF. On the drawn and extracted row the deck gave k of 0.052 and a common source of 29.9 fF at tt, but a term of 1.98 to 2.00 fF over the ten tt seeds, 1.50 to 1.51 fF at ss_cold and 2.46 to 2.48 fF at ff_hot (block_follow of `make sfdr`, run S2 of section 10, entry 11), against k times the common source of 1.56, 1.27 and 1.83 fF. The copies' figure was not reproduced, and why was not found. The term is therefore inside its 2.1 fF budget at tt and ss_cold and over it at ff_hot. layout/switch_row.py draws the new fingers in the same tiles (finger pitch 0.64 um against 0.51 um), so the row keeps its 143.1 by 31.5 um, and the common source's wiring fell from 5.63 to 3.87 fF. DRC and LVS pass and row_tau_match gave 0.119 % at its worst corner (`signoff run signoff/switch_row.toml`). The lowest headroom margins over the corners and their crossing rows moved from 44.1, 67.8 and 202.9 mV to 45.1 mV (sink), 88.5 mV (cascode, ss_cold at 85 C and 1.08 V) and 138.1 mV (switch, ff_hot with AVDD at 1.08 V and DVDD at 1.32 V), because the longer switch needs more Vgs (`signoff sim` of the headroom bench at the three corners and at the three crossing conditions). The gate lines' coupling to their own and the other output now differs by up to 0.059 fF on an LSB line (0.017 fF before), since the shorter devices moved the drain stripes under the unchanged gate stubs.

## 10. Cause of the on-off shift

Figures of this section were simulated on 2026-12-25 by hand with `ngspice -b`, in a cut copy of the timing run that the sfdr bench writes (block_timing at ss_cold, extracted array and row, schematic latch, driver, clock tree and decoder output cells). The copy stops at 32.1 ns, after the MSB on step at 22 ns and the off step at 27 ns, saves every node of the 31 MSB latches and drivers, and reads msb_skew_ps by area as the timing run does. It gave 6.13 and 4.41 ps at seeds 1 and 2, against 6.03 and 4.46 ps from the uncut run (`signoff sim build/scratch_a.toml sfdr --corner ss_cold --samples 2`). A stage's own on-off difference is the 50 % crossing of its edge at the on step less that of the edge before it, taken again at the off step, and the difference of the two is averaged over the 31 cells. Each MSB cell's on step passes SETB, Q, QB, GP, GPI, GPS and GN, and its off step RSTB, QB, Q, GN, GNI, GNS and GP.

1. **Mismatch sizes set after the kit's include take effect.** The kit draws each device's mismatch with agauss from the global parameters sg13g2_lv_nmos_delvto_mm, _factuo_mm, _dw_mm and _dl_mm and their pmos twins. A `.param` line after the `.lib` line replaces them, and every size scaled by s keeps the same normal draws. In a deck of four devices at ss, -40 C, seed 1, a 0.3u/0.13u NMOS carried 1.4547 uA at s = 0 and 1.1916, 0.9649 and 0.6074 uA at s = 0.5, 1 and 2.
2. **mm_ok=0 moves every later draw.** With mm_ok=0 on the first of the four devices, the second device drew the values of the first (0.9649 uA in both decks) and each later device moved on by one. A mismatch size of zero does the same, because ngspice then skips the draw, while a size of 1e-6 of the kit's keeps every later draw. The runs of section 8, entry 13, therefore compared other draws of every later block, and their shares do not measure the blocks. The runs below that hold one block's mismatch give the other blocks renamed copies of the kit's lv MOS subcircuits whose sizes are scaled by 1e-6.
3. **The slave's second output moves the mean.** The mean own on-off difference of each stage at ss_cold, seed 1, is listed below.

    | Case | SETB | first output | second output | make gate | sense 1 | sense 2 | crossing | msb_skew_ps |
    |---|---|---|---|---|---|---|---|---|
    | s = 0 | +0.27 | +1.19 | +0.41 | -0.37 | +0.11 | -0.60 | +1.32 | +1.09 |
    | s = 1 | +0.42 | +0.82 | +4.04 | -0.15 | +0.89 | +0.15 | +5.91 | +6.13 |
    | slave alone, s = 1 | +0.21 | +0.78 | +3.03 | -0.08 | -0.19 | +0.17 | +3.84 | +3.36 |
    | local clock, master and set and reset gates alone | +0.54 | +1.13 | +3.08 | -0.07 | -0.03 | -0.08 | +4.56 | +4.03 |
    | decoder output cells alone | +0.24 | +1.27 | +0.29 | -0.36 | +0.15 | -0.47 | +1.32 | +1.02 |

    The crossing column is the mean on-less-off difference of the gate crossings (ps, sigma over the cells 5.84 ps at s = 1). Of its 4.6 ps shift, 3.6 ps arises at the slave's second output (QB falling after Q at the on step, Q falling after QB at the off step). Every other stage stays within 0.8 ps of its nominal figure, so neither the slope of an earlier edge nor the break gate's wait for its partner moves the mean. The decoder output cells, shared by 15 latches each, leave the nominal figure, and the set gate's kick on M (the data line of half A rose 38 mV above the decoder supply at the CK edge in every case) shows only in the SETB and first-output stages, which do not move.
4. **Growth with the size of the mismatch.** The figures at seeds 1 and 2 for every size scaled by s are listed below (second-output stage, mean crossing difference and msb_skew_ps, in ps).

    | s | Seed 1 | Seed 2 |
    |---|---|---|
    | 0 | +0.41, +1.32, +1.09 | +0.41, +1.32, +1.09 |
    | 0.5 | +3.12, +4.44, +4.24 | +2.35, +3.21, +3.72 |
    | 1 | +4.04, +5.91, +6.13 | +2.44, +3.06, +4.41 |
    | 1.5 | +3.45, +5.29, +5.94 | +2.48, +2.41, +4.55 |
    | 2 | +3.32, +5.70, +6.82 | +2.53, +2.22, +5.44 |

    The shift is neither linear nor quadratic in s. It appears whole at half the kit's mismatch and then stays, while the spread of the second-output stage over the cells grows in proportion (3.3 to 5.2 ps at seed 1). A step of that kind follows a state that the draws switch, not the size of a delay.
5. **Cause: a floating node in the slave's pull-down stack.** QB = NAND(RSTB, Q) had RSTB on the NMOS next to QB and Q on the NMOS next to VSS, and Q = NAND(SETB, QB) the mirror image. While a cell is off, Q is low and the stack node QBX is cut off from VSS, and it rests where the leakage of the two devices leaves it. At the on step, QB cannot fall until the Q device has discharged QBX as well. Before the on step QBX sat at 0.651 V in every cell without mismatch, and with mismatch at 0.64 to 0.65 V in some cells and 0.89 to 0.92 V in the others: 14, 16, 17 and 20 of 31 at s = 0.5, 1, 1.5 and 2 (seed 2), and 16 of 31 at seed 1 with the mismatch of the local clock, master and set and reset gates alone. Which level a cell takes is set by currents of a few pA and changes with draws anywhere in the latch. The cells at 0.9 V took 83 to 88 ps from Q to QB, those at 0.65 V 76 to 81 ps (seed 1). The mirror node QX before the off step had been charged only 2.5 ns earlier, when SETB returned high, and sat at 0.60 to 0.63 V in every cell. The timing run holds the MSB cells off from power-up to the on step, so every on step starts from the leakage level and every off step from a fresh one. With one on and off cycle of the MSB segment 5 ns before the measured steps, which leaves QBX at 0.62 V in every cell, the second-output stage gave -0.60 ps against -0.34 ps without mismatch, the crossing +0.98 ps against +0.63 ps, and msb_skew_ps +1.41 ps against +0.43 ps (seed 1). The same memory acts in the whole DAC, where a cell's on step comes later the longer it has been held off.
6. **Attempt 1, kept: the partner output next to the output.** In both NANDs of the slave the NMOS driven by the partner output now sits next to the output, and the one driven by SETB or RSTB next to VSS. The set or reset input is high whenever the latch holds, so the stack node is tied to VSS in every held state and every step starts from the same charge. The devices, their sizes and the area are unchanged: 28 devices and 3.198 um2 of gate in the latch, 16 and 2.028 um2 in the driver. In the cut deck at ss_cold, msb_skew_ps became 1.93 and 1.46 ps at seeds 1 and 2, against 6.13 and 4.41 ps, and 1.24 ps without mismatch, the second-output stage -0.35 and -1.07 ps, and the mean crossing difference +1.50 and -0.05 ps. The gates cross 10 ps earlier (381.6 against 391.3 ps after CK, seed 1). The figures of the configuration's benches with this latch (`signoff sim build/scratch_a.toml`, extracted array, row and buses) are listed below.

    | Bench and corner | Figure |
    |---|---|
    | sfdr, tt, seeds 1 to 10 | msb_skew_ps +0.71, +0.78, -0.80, -2.37, -3.51, +0.25, +2.29, +0.48, +0.97, +1.24; msb_swap_skew_ps +0.54, +0.46, -0.14, -2.27, -2.80, +0.09, +2.26, +0.15, +0.79, +1.06 |
    | sfdr, ss_cold, seeds 1 and 2 | msb_skew_ps +1.84, +1.50; msb_swap_skew_ps +2.18, +1.06 |
    | sfdr, ff_hot, seeds 1 and 2 | msb_skew_ps +0.25, +0.49; msb_swap_skew_ps +0.01, +0.25 |
    | fullscale, tt, ss_cold, ff_hot | settle_ns 1.440, 1.588, 1.344; kick_mv 38.9, 28.6, 46.4; power_mw 2.182 at tt |
    | glitch, tt, ss_cold, ff_hot | boundary_pvs 0.344, 0.284, 0.377; midscale_pvs 0.302, 0.269, 0.314 |
    | slice, tt, ss_cold, ff_hot, each also at the two supply splits and at 85 C with 1.08 V | skew_ps 4.63 to 8.02, pair_current_min_pct 95.9 to 97.8, cs_dip_mv 12.8 to 24.1, cascode_edge_margin_mv 57.7 to 373.6, CLK to crossing 0.552 ns at ss_cold |

    Every row of these benches is met except msb_skew at tt seed 5. Power rose by 0.024 mW, the charge of the stack node that the first output now carries at each step.
7. **Attempt 2, not kept: a faster break edge.** With the driver's break stacks at 1.5u instead of 0.6u the break gate fell in 49 ps instead of 125 ps (20 to 80 %, tt), and msb_skew_ps became -3.75 ps at tt seed 5, against -3.48 ps (cut deck at tt), and 1.58 ps at ss_cold seed 1, against 1.93 ps. The gates crossed 9 ps later at tt and 16 ps later at ss_cold, because the wider break stack loads Q, QB and the sense outputs. The overlap of the two gates is therefore not what sets the spread of entry 9.
8. **Attempt 3, not kept: an inverter copy of M on the set gate.** Without mismatch the cut deck's figure at ss_cold is +1.24 ps, and it comes from the first output (+1.24 ps for Q rising against QB rising), since SETB is gated by the soft node M and RSTB by the inverter output MB. With SETB gated by MD, an inverter of MB (two 0.3u devices added at the end of the latch), the figure became -0.99 ps at ss_cold and -0.46 ps at tt without mismatch, against +1.24 and -0.21 ps, and -2.34 ps at ss_cold seed 1, whose draws differ because of the added devices. It moves every seed down, and the tt seed that misses the limit is already at -3.5 ps.
9. **What is left: the switch pairs.** At tt seed 5 the cut deck gives -3.48 ps with the latch of attempt 1 and -1.88 ps with the old one, which carried the shift of entry 5. With only the 76 switches of the row drawing their mismatch it gives -3.46 ps, with only the latch and driver -0.32 ps, and -0.21 ps without mismatch. The switches leave the gate crossings where they were (mean on-less-off difference +0.45 ps, against +0.43 ps without mismatch). Their difference in the output builds up from 0.4 to 2 ns after the edge, after the crossing and while the cell nets settle, and it has one sign at both steps, so the on step reads 1.7 ps early and the off step 1.8 ps late. This is the switch-pair term of section 8, entries 3 and 8, at a smaller size since the cascode moved under the pair. The latch and driver do not reach it, and it alone puts tt seed 5 outside -3 ps.
10. **Latch bench counted a settled low gate as a wrong capture.** With the latch of attempt 1, `signoff sim sweeps/crossings.toml latch_block` at the 15 crossing corners first reported 5 or 10 wrong captures at fs_cold, ss_cold_high, sf_cold_dhi, fs_cold_dhi and ss_cold_dhi, all of them the gate lines of cells 1 and 38, which read -16 to -65 nV at the capture time. The bench presets each read to -1 and took any value below 0 as a failed find. Fix: only a value below -0.5 V counts as a failed find, and the thresholds at half the supply still judge every capture. The rerun gave no wrong capture at any of the 15 corners, CLK to crossing 0.279 to 0.594 ns (0.594 ns at ss, 85 C, 1.08 V, against 0.597 ns before), MSB less LSB -4.5 to -8.1 ps and late-data slack of at least 2.04 ns. The driver bench at the same corners gave the rising gate 8.2 to 44.4 mV below AVDD when its partner starts to fall, against the 75 mV allowance.
11. **The latch of attempt 1 with the lengthened switch pairs (S2).** The latch of entry 6 and the 4u/0.26u pairs of section 9, entry 6, were run together by `make sfdr` (run S2, 10 seeds at each corner, on the circuits and model of commit 65fd999, extracted array, switch row and buses). The figures are listed below, seeds 1 to 10 in order.

    | Figure | tt | ss_cold | ff_hot |
    |---|---|---|---|
    | msb_skew_ps | +1.02, +0.46, -0.67, -2.46, -2.85, +0.12, +2.73, +0.11, +0.67, +1.08 | +2.23, +1.20, +0.82, -2.17, -3.25, +1.34, +4.38, +0.93, +1.96, +2.94 | +0.58, +0.37, -1.13, -2.16, -2.53, -0.38, +1.87, -0.18, +0.53, +0.59 |
    | msb_swap_skew_ps | +0.82, +0.30, +0.16, -2.06, -2.16, +0.13, +2.49, +0.07, +0.71, +1.18 | +2.46, +0.86, +1.27, -2.16, -2.27, +1.31, +4.52, +0.80, +2.04, +2.81 | +0.28, +0.10, -0.31, -1.95, -2.01, -0.29, +1.68, -0.22, +0.28, +0.62 |
    | dwa_avg_inl_lsb (model) | 0.093, 0.072, 0.082, 0.105, 0.104, 0.064, 0.091, 0.063, 0.074, 0.058 | 0.109, 0.077, 0.065, 0.099, 0.109, 0.077, 0.123, 0.053, 0.091, 0.082 | 0.090, 0.077, 0.092, 0.104, 0.103, 0.064, 0.084, 0.072, 0.077, 0.061 |

    The lengthened pairs took tt seed 5 from -3.51 to -2.85 ps, and every tt and ff_hot seed lies within +-3 ps. At ss_cold seeds 5 and 7 do not, and the same seeds lead at every corner with one sign, which the switch pairs' draws give (entry 9). The mean over the 31 MSB cells of the common source's level with the P switch on less that with the N switch on, from an operating point of each state on the static circuit with both outputs at AVDD - 51 mV (copies of the follow deck, tt), was -1.04, -0.45 and +0.43 mV at seeds 4, 5 and 7, against msb_skew_ps of -2.46, -2.85 and +2.73 ps. Twice the common source's 30 fF times that level difference over a cell's 32 uA gives -1.9, -0.8 and +0.8 ps, so the charge of the common source explains the sign but not the whole size, and the rest was not traced. The aim of 1.7 ps is not reached at any corner.
