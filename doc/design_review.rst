===========================================
lodrivesegdac design review record
===========================================

1. Findings
===========

The plan was reviewed before design work started, and a second review of the
plan followed. The first cut was then run at the crossings of the
specification's ranges, and the changed plan was read once more. Each finding
below gives the failing case, its severity, the fix or the reason for none,
and the test or run that covers it. DR1 to DR7 are the first review's
findings, R2-1 to R2-3 the second review's cases, R3-1 to R3-7 the cases of
the review of the first cut, R4-1 to R4-7 the cases of the review of the
finished specification and of the DWA plan, R5-1 to R5-5 the cases of
the review of the DWA mode's dynamic errors, of CI time and of the drawn
switch row, and R6-1 to R6-5 the cases of the review of equal on and off
steps, of the DWA mode's gain and of the drawn timing row. R6-1 and R6-2
belong to the timing row, which is not drawn yet, so they have no test or
run yet.

.. list-table:: Review findings
   :header-rows: 1
   :widths: 8 34 8 30 20

   * - Finding
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - DR1
     - Gates crossing at 0.75 DVDD leave the pair off, so the common source
       falls about 0.2 V at ss_cold and the cascode leaves saturation at
       every edge. The static headroom bench cannot see it.
     - High
     - Make-before-break drivers in the latch. A gate falls only after its
       partner has passed two sense inverters whose first stage trips near
       DVDD, so the gates cross within 20 mV of DVDD on the schematic (bench
       latch_block).
     - Bench slice, with the project rows slice_skew, slice_pair_current,
       slice_cs_dip and slice_cascode_edge at every corner
   * - DR2
     - The model's block runs and the whole DAC place different devices
       ahead of the array, so the same seed draws a different array.
     - High
     - The top level, the static core and the slice fixture instantiate the
       bias generator first and the unit array second, ahead of every other
       device, and every deck instantiates the design under test first.
     - tests/test_draw_order.py with the cases draw_order_plain,
       draw_order_ahead and draw_order_after in tests/cases
   * - DR3
     - Headroom read through device probes gives no value once the array is
       extracted, so the headroom rows and the VBC fault go blind.
     - Medium
     - Vds comes from node voltages (SDL1, SDM16_1, CL1, CM16) and Vdsat
       from unit-size kit replicas held at the same voltages in the deck.
     - Bench headroom on the extracted array, fault vbc_diode
   * - DR4
     - An inverted DAC lies on its own endpoint line, so the level error
       stays near zero and function_tt passes.
     - Medium
     - level_error_lsb is printed only when the line through codes 7 and
       248 rises 0.8 mV a code within 10 %.
     - tests/test_dacwave.py (inverted and half-gain outputs give no value)
   * - DR5
     - The array fault is shared by the block runs and the whole DAC, so it
       moves no model figure.
     - Medium
     - The model fault swaps GP and GN of MSB cell 16 in the top level,
       which the mismatch and slice circuits of the block runs do not
       share, so the whole DAC misses the model by 8 LSB a code.
     - Fault gp_gn_swap on row model_agreement in CI,
       tests/test_model_bench.py (test_cell_on_the_wrong_side_gives_eight_lsb)
   * - DR6
     - The plan's run times exceed the 30-minute CI aim.
     - Medium
     - The mismatch bench is one operating point printing 38 currents. Run
       times are measured and recorded in the README.
     - README, section 4
   * - DR7
     - Full-scale matching budgeted at the best end of its range leaves no
       margin over 20 seeds at ss_cold.
     - Medium
     - Reference sink of 16 units in 4 series by 4 parallel, and a sink Vov
       of 0.166 V at ss_cold on the schematic (bench array_block).
     - Bench mismatch, row full_scale at every corner, 20 seeds
   * - R2-1
     - The latches see CLK through the tree, later than the decoder
       register. A decoder output faster than the tree delay plus the latch
       hold races through, and code 128 shows 135 for a cycle. The benches
       delay every output by one fixed 0.8 ns, so they cannot show it.
     - High
     - The decoder registers the code on the falling CLK edge, so its lines
       change half a period away from the latch edges. The SDC holds every
       line between the latch setup and hold windows as output delays, and
       the flow's slow and fast timing checks them with a 5 % derate. The
       whole-DAC decks take each line's delay from the routed decoder, the
       slowest at ss_cold and the fastest at ff_hot.
     - Rows flow_setup and flow_hold, bench boundary at ss_cold and ff_hot
       (function_corners), tb/decoder_reset_tb.sv on the falling edge
   * - R2-2
     - No whole-DAC code ends in anything but 000 or 111, so an LSB latch
       wired to the wrong thermometer line passes every row.
     - Medium
     - The boundary sequence starts with codes 0 to 6, held to the same
       level error limit.
     - Bench boundary, tests/test_dacwave.py
       (test_boundary_lsb_wiring_slip_is_seen)
   * - R2-3
     - The settling and glitch rows are specified on the extracted array,
       but nothing puts the extracted array into the whole-DAC decks.
     - Medium
     - The array is drawn, and the models configuration gives unit_array its
       layout with parasitics = "c", so signoff extracts it in the same run
       and every deck that holds it (boundary, glitch, fullscale, headroom,
       mismatch, slice) simulates it extracted at every corner. Its
       estimated wire loads are gone from the array netlist.
     - Every whole-DAC row in CI, which the run reports as extracted for
       unit_array
   * - R3-1
     - In the slice bench at fs, 1.08 V, -40 C, and at ss, -40 C with DVDD
       at 1.32 V and AVDD and the decoder supply at 1.08 V, the latch never
       captures a 1, so the whole DAC would rest at code 0.
     - High
     - The master's ratioed keeper, which D had to overpower, became a
       clocked keeper that lets go of M while the transmission gate
       conducts. No wrong capture in 190 at each of 18 corners, sf and fs
       and both supply splits among them (bench latch_block, schematic).
     - Rows slice_*_dvdd_high and slice_*_avdd_high at every corner;
       make crossings (latch_block, driver_block and slice at sf and fs),
       table in doc/crossings.md
   * - R3-2
     - The switch gate's high level was DVDD, so at ff, 85 C, AVDD 1.08 V
       and DVDD 1.32 V the switch margin fell to 0.4 mV.
     - High
     - The drivers are a block of their own on AVDD, and the headroom and
       mismatch benches hold the on-side gates at AVDD. The switch margin at
       that case is 202.9 mV (bench headroom, extracted array).
     - Rows headroom_*_dvdd_high and headroom_*_avdd_high, slice_*_dvdd_high
       and slice_*_avdd_high at every corner; driver static current at the
       split from bench driver_block (README, section 3)
   * - R3-3
     - Once the array has its layout key, the dnl fault that patches only the
       array netlist no longer reaches the simulation.
     - Medium
     - The fault patches the layout script and the array netlist together,
       and its entry rebuilds the layout, so LVS still matches and the
       extracted array carries the slip.
     - Fault cell16_unit (build make layout, fails dnl) in CI
   * - R3-4
     - A row of the array alone on ideal bias and held cell nets shows
       cascode margins near 0.6 V where the circuit has 50 to 120 mV.
     - Medium
     - The array's configuration judges its row on the headroom circuit:
       the schematic bias generator first, the extracted array, then the 38
       switch pairs with their drains at AVDD - 102 mV.
     - Row array_cascode_margin of signoff/unit_array.toml
   * - R3-5
     - The cascode margin is lowest at ss, 1.08 V, 85 C, which no locked
       corner reaches, and sf and fs are reached by none.
     - Medium
     - Rows with at = {temp = 85, vdd = 1.08, dvdd = 1.08} reach ss and ff
       at 85 C from the locked corners. sf and fs, ss at 1.32 V and -40 C
       and the passives against the transistors run in make crossings.
     - Rows headroom_*_hot_low and slice_*_hot_low; make crossings, with its
       table in doc/crossings.md
   * - R3-6
     - An always-on NMOS joined IREF to VBN, 1 to 21 kohm over the corners,
       where no resistance is needed.
     - Low
     - The pins are joined as one net in the level above, since no current
       flows between them. The VBN start-up overshoot at ss_cold fell from
       21 mV to 0 (bench bias_block, schematic).
     - Bench bias_block at the three corners and in make crossings
   * - R3-7
     - A 0 to 255 step kicks the output 75 to 90 mV the wrong way for about
       0.3 ns, because the make and break edges of a cell come at different
       times.
     - Low
     - None for the rows, since settling holds with margin. The fullscale
       bench prints the kick as kick_mv, and the datasheet states it
       (doc/datasheet.md, section 5).
     - Bench fullscale (figure kick_mv), tests/test_dacwave.py
   * - R4-1
     - CODE arrives up to 1.0 ns after the rising edge, and a barrel rotator
       after the base decoder would need about 3.1 ns at the slow library
       against the 2.75 ns left to the falling-edge register, so flow_setup
       would fail by about 0.35 ns.
     - High
     - The register holds the pointer it started from and the count it
       took, so the next pointer and every line's offset come from registers
       with a whole period, and the late code passes one comparison and the
       mode gate. Synthesis keeps that logic as one module. Setup slack
       0.387 ns at the slow library, hold slack 0.362 ns at the fast one
       (design notes, section 7).
     - Rows flow_setup, flow_hold and flow_violations in CI, with DWA_EN
       among the SDC's inputs
   * - R4-2
     - The first CI-time targets had no room for a dwa bench of 45 cycles
       with up to 30 lines moving a cycle.
     - Medium
     - The dwa stimulus is 16 codes, 23 cycles from reset, at tt, with 2
       seeds run side by side as in model_agreement. A run took 10.2 to
       10.5 minutes in the clean-clone CI run of b2f95e8 (README, section 4).
     - Bench dwa in CI (row dwa_error), with its time in the README
   * - R4-3
     - A held code with n = 16 swaps 15 cells on and 15 off each cycle. A
       model with one delay a kind moves only the net current, and settled
       levels never see a 10 ps offset between the two groups. A spur read
       up to Nyquist cannot show first-order shaping.
     - Medium
     - The dwa bench compares the period-averaged level as well as the
       settled one. The model now has an on and an off delay for each kind,
       taken from the output areas of a timing run that steps every LSB and
       then every MSB cell, so a held code's swap carries the cells' on-off
       difference. The low tone's spurs are read from DC to 10 MHz. The
       model's lack of per-cell delay is stated (datasheet, section 9).
       dwa_error was 0.88 LSB against its 0.15 here. With the
       common-source charge in the model and each cell's cascode under its
       pair it is 0.102 and 0.114 LSB in the CI run of f591562, and met.
     - Bench dwa (row dwa_error), bench sfdr
       (sfdr_dwa_dbc, sfdr_low_dbc, sfdr_low_dwa_dbc),
       tests/test_dwa_figures.py, tests/test_sfdr.py, tests/test_model.py
       (test_against_time_stepped_reference with unequal on and off delays)
   * - R4-4
     - Eight held cycles see 8 of the 31 cell sets, n = 0 or 31 shows none,
       and idle_pvs borrowed a step that the dwa sequence does not have.
     - Low
     - The held code is 132 (n = 16). The model's spread over all 31
       pointer positions is printed beside the 8 transistor cycles, and
       idle_pvs is taken against a step between each held cycle's own
       settled levels, placed at the timing run's MSB gate delay.
     - Bench dwa (idle_ripple_lsb, idle_ripple_model_lsb, idle_pvs),
       tests/test_dwa_figures.py
   * - R4-5
     - (DWA_EN, CODE) = (1, 40) then (0, 40) gave lines 6 to 10 at the
       second edge in a rotator driven by the registered pointer, against
       lines 1 to 5 in the function table.
     - Low
     - The incoming DWA_EN chooses between the rotated and the plain lines
       in the last gate, and the pointer returns to 0 with it clear.
     - tb/decoder_tb.sv (mode changes both ways with the code held, row
       dwa_mismatches), fault dwa_wrap
   * - R4-6
     - CI took 87.9 and 80.6 minutes against a plan of 20, since a
       whole-DAC time point costs 30 to 90 ms and the decks take 10,000 to
       35,000 points.
     - Medium
     - KLU in every transient deck, and the glitch, fullscale and boundary
       decks at 20, 50 and 200 ps maximum steps, each where its figures
       stayed within 0.2 % or 0.004 ns. The per-line decoder edges were
       measured at 3 % of the points (design notes, section 4).
     - The clean-clone CI run, with each bench's minutes in the README,
       section 4
   * - R4-7
     - The settled output moves 0.10 to 0.15 mV 0.1 to 0.5 ns after the
       falling CLK edge, while the latches' set and reset gates return and
       the decoder lines change.
     - Low
     - None needed for the rows: the datasheet states it (section 5), the
       glitch bench prints it as falling_edge_mv from its held cycles, the
       settling row watches it at every corner, and the dwa bench's
       period-averaged comparison includes it.
     - Bench glitch (figure falling_edge_mv) at every corner,
       tests/test_dacwave.py
   * - R5-1
     - With both output buses inside switch_row, the 38 on-side drains would
       become one extracted net, so the mismatch bench could read only the
       1.02 mA sum and the headroom bench could not hold each drain.
     - High
     - Each pair keeps its drains as ports of the row (OUTP1 to OUTP38,
       OUTN1 to OUTN38), and the buses with their shields are the leaf
       block output_bus, joined to the drains in the top level. The static
       and slice fixtures hold or join every drain themselves.
     - Rows inl, dnl, monotonic and full_scale (mismatch bench) and the
       headroom rows, on the extracted row; lvs of switch_row and
       switch_row_bus in the row's configuration
   * - R5-2
     - The cell nets leave the array in more than one place and 608 gate
       fingers in one line are about 310 um against the array's 142 um, so
       straps of 10 to 130 um would make each cell-net capacitance depend on
       its position.
     - Medium
     - Each device is turned so that its fingers stack upward, so the 38
       pairs fit the array's width in one line of identical 3.66 um tiles,
       each cell-net port at the bottom of its tile with a strap of the
       same length. Each cell's cascode sits in its tile under the pair,
       so the cell net is a sink drain and the common source a short net
       of the tile. The script prints both extracted capacitances: 2.79 to
       2.81 fF of cell net and 5.63 to 5.64 fF of common source on the MSB
       cells. The array's own Metal4
       straps above its top edge are part of the drawn array and keep their
       lengths, and the jogs of up to 6.7 um from them to the row's ports
       are not drawn, because no layout joins the two blocks.
     - `make pex` (the script's report), rows msb_skew and msb_swap_skew
   * - R5-5
     - With capacitance-only extraction and LVS matched, a switch margin row
       could not move with the layout, so a pair drawn the other way round
       or a thin bus would pass.
     - Low
     - The row's configuration holds row_tau_match, the difference between
       the IOUTP and IOUTN time constants with MSB pair 16 toggled each way,
       within 2 %, at the three corners. The script prints each bus's
       resistance from its drawn width (0.644 ohm on 4 um of TopMetal1)
       and stops above 2 ohm. The planted fault outn16_bus joins the OUTN
       drain of MSB pair 16 to the IOUTP bus.
     - Row row_tau_match and fault outn16_bus (lvs of switch_row_bus) in
       signoff/switch_row.toml
   * - R5-3
     - At a held DWA code 15 cells turn on while 15 turn off, and the 0.4 ns
       tail seen there does not appear when all 31 MSB cells step one way,
       so a skew read from the full-segment steps alone misses it.
     - Medium
     - The timing run gained six periods in which the halves of the MSB
       segment (cells 1 to 15 and 16 to 30) step alone, swap twice and step
       beside each other. msb_swap_skew_ps, the mean on-off difference of
       the two swaps over 30 cells, is printed beside msb_skew_ps and held
       by a row of its own at +-3 ps. The tail was traced to the cell net's
       rise while both switches of a cell conduct, and it went when each
       cell's cascode moved under its pair, which leaves the long cell net
       still (design notes, section 8).
     - Rows msb_skew and msb_swap_skew on the sfdr bench (10 seeds at tt,
       2 at ss_cold and ff_hot in CI, 10 at every corner in `make sfdr`),
       tests/test_model_bench.py
   * - R5-4
     - The plan's CI targets summed to 67 minutes against 65, the four
       segments of the model bench hold more cycles than the uncut run, and
       the review's clean-clone run of 3961171 took 98.9 minutes.
     - Medium
     - The model bench runs the boundary sequence as four segments of 25
       cycles side by side, with its block runs and model beside them, so
       the planted model fault's two seeds no longer run two 24-minute
       runs in a row. The cut levels differ from the uncut run's by up to
       6.2 uV at tt (design notes, section 4), over the plan's 1 uV, which
       is stated. The new timing-run edges are edges of the existing run,
       at a 15 ps maximum step. The clean-clone CI run of f591562 took
       62.7 minutes, inside the 70-minute target, with no sample, row or
       corner dropped.
     - The clean-clone CI run, with each bench's minutes in the README,
       section 4; tests/test_model_bench.py (segment split and joining)
   * - R6-3
     - The DWA mode's low-band gain of 6 dB fails at ff_hot whatever the
       latch does, because the common-source charge that the model draws
       for every moved cell follows the tent 2 min(n, 31 - n), a third
       harmonic of -66.7 dBc at the fitted 4.4 fF.
     - High
     - The term is measured on the circuit that makes it,
       benches/source_follow.sp on the static bias, extracted array and
       extracted row, as the charge an output draws per volt from an MSB
       cell on in it less one off in it. The 8u/0.13u pair gave 2.31, 1.35
       and 3.04 fF at tt, ss_cold and ff_hot, over the 2.1 fF budget, and
       the half steps' fit had taken in a second term of 1.2 to 1.7 fF.
       The model now carries the measured term, with the fit printed beside
       it. Each switch became 4u/0.26u (1u/0.26u with three dummy fingers
       in an LSB cell), drawn in the same tiles, which brought the term to
       1.98 to 2.00, 1.50 to 1.51 and 2.46 to 2.48 fF over ten seeds (make
       sfdr, S2), still over the budget at ff_hot. The DWA mode's low-band
       error is 6.4, 4.8 and 3.7 dB below the plain mode's on the worst
       seed, against the 6 dB of the plan, and both items stay in
       signoff/pending.
     - block_follow in every model, sfdr and dwa run (msb_source_follow_f
       against msb_source_follow_fit_f), row_tau_match and `make pex` for
       the redrawn row, the sfdr bench's sfdr_err_low_dbc and
       sfdr_err_low_dwa_dbc, tests/test_model_bench.py and
       tests/test_dwa_average.py
   * - R6-4
     - Larger latch and driver devices cost about 0.26 (k - 1) mW, so they
       reach only about 3 ps on the worst ss_cold seed, and a buffer that
       crosses high by its rates alone loses the 75 mV crossing at the
       supply split.
     - Medium
     - Neither option was used. A cut copy of the timing run at ss_cold,
       with every mismatch size scaled, found the shift of the mean at the
       slave's second output, where the node inside each NAND's pull-down
       stack floated at 0.65 or 0.90 V by the cell's draws while the cell
       was held off. The partner output now drives the NMOS next to the
       output and the set or reset input the one next to VSS, so that node
       is held at VSS, with no device or size changed. Two further attempts
       (a faster break stack, an inverter copy of M on the set gate) were
       measured and not kept. With the lengthened switch pairs (R6-3) the
       skew rows hold on every seed that CI runs, while `make sfdr` (S2)
       finds ss_cold seeds 5 and 7 outside +-3 ps, from the switch pairs'
       own mismatch, which stays in signoff/pending. Power at tt is
       2.168 mW, and the driver's crossing stays within 37.0 mV of
       AVDD at the 15 crossing corners (X3).
     - Rows msb_skew, msb_swap_skew and their corner rows on the sfdr
       bench, the slice rows with the supply splits, fullscale (settling
       and power), latch_block and driver_block at the crossing corners
       (`make crossings`, X3); design notes, section 10
   * - R6-5
     - An average INL formed from the mismatch bench's static currents
       cannot see the on-off difference or the common-source charge, so it
       reads 0.06 to 0.08 LSB whatever the latch and driver do.
     - Medium
     - The sfdr bench runs the model with every code held for 32 cycles
       in DWA mode through the product decoder, with the sample's currents
       and timing run, and prints dwa_avg_inl_lsb and dwa_avg_dnl_lsb from
       the last 31 period averages of each code. The static bound
       dwa_static_inl_lsb is printed beside them and by `make inl`. The
       planted pointer fault moves the model's average above twice the
       bound in a test.
     - Rows dwa_avg_inl (10 seeds at tt) and dwa_avg_inl_corners (2 seeds
       at ss_cold and ff_hot), `make sfdr` (10 seeds at every corner),
       tests/test_dwa_average.py and tests/test_inl.py
