===========================================
lodrivesegdac design review record
===========================================

1. Findings
===========

The plan was reviewed before design work started, and a second review of the
plan followed. Each finding below gives the failing case, its severity, the
fix or the reason for none, and the test or run that covers it. DR1 to DR7
are the first review's findings, R2-1 to R2-3 the second review's cases.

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
     - Bench headroom, fault vbc_diode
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
     - The model fault swaps GP and GN of MSB cell 16 in the top level. The
       model is not built yet.
     - Not built yet, listed in signoff/pending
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
     - The decoder's outputs must carry a minimum-delay constraint above
       the latch clock delay plus hold, with margin, at every corner, and
       the boundary bench must run with the flow's fastest per-line delays.
       The flow is not built yet.
     - Not built yet, listed in signoff/pending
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
     - Once the array is drawn, the glitch and fullscale decks must include
       the unit_array netlist extracted in the same run at every corner.
       Until then the schematic array keeps its estimated wire loads.
     - Not built yet, listed in signoff/pending
