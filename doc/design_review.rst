Design review
=============

The plan was reviewed before any design work by reading the specification and the plan and
working concrete cases by arithmetic from the kit's model and Liberty files. No circuit was
simulated in the review. F1 to F12 were found in a first reading and R1 and R2 in a second one.
The circuits carry every fix listed below, but the setup and hold search of R2 is not built. The last column names the bench or test that now shows the case, and says
so plainly where that bench does not exist yet (those items are on ``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - The replica wordline was driven from ``active`` and fired about 1 ns before the real
       wordline at ss_cold, so sense_enable came with 0 to 25 mV of split. The same signal
       released precharge and write_enable before the wordline fell.
     - blocking
     - A dummy row (hd NAND3 and a wordline_driver with a real row's load) drives the replica
       wordline. precharge_n and write_enable are held by active or the dummy wordline.
     - column_sense (split at the real sense_enable), macro_function at every corner
   * - F2
     - A column-only bench times sense_enable itself and never samples the replica's mismatch.
     - blocking
     - column_sense is a read-path slice with control, decoder, the selected and dummy rows,
       the replica timer and the column. It takes the split at the real sense_enable and then
       the offset of the same sample.
     - row sense_margin, 40 samples at five corners
   * - F3
     - A cycle latch set by the cs level fires again when ``done`` falls, two or three cycles
       a clock with cs held high.
     - blocking
     - The cycle flop is a dfrtp clocked by clk with D = cs and reset from ``done``, so an edge
       sets it once.
     - macro_function holds cs high for 66 edges and counts wordline pulses a cycle (rows
       wordline_once_per_edge, wordline_every_cycle), supply_current
   * - F4
     - After the first checkerboard pass dout holds word 15, which equals the inverse
       pattern's word 0, so a read that never fired passes.
     - major
     - A write and read set dout first, the second pass reads 15 down to 0, and every read must
       move all 16 bits. A missing edge counts as an error and access is timed from each read's
       own edge.
     - macro_function, tests/test_function.py (missing read, wrong bit, slow read)
   * - F5
     - With sense_enable low a sense output follows a written bitline down to about
       ``|Vtp|``, near the threshold of an output latch fed directly.
     - major
     - The output latch is set only through gates that need sense_enable high and the sense
       output low.
     - macro_function counts a dout bit that moves during a write as an error
   * - F6
     - Altering an aged device's delvto to -60 mV overwrites the kit's own corner and mismatch
       value, giving net shifts from +109 to -229 mV.
     - blocking
     - ``habsram.aging.age_lines`` reads each aged device's delvto after parsing and alters it
       to that value minus the shift.
     - tests/test_aging.py at fnsp_hot and snfp_cold on a mismatched sample; qcrit_aging and
       cell_snm apply the shift this way
   * - F7
     - The kit's sf section is fast N and slow P and fs the reverse, so the plan's sf_cold and
       fs_hot missed the worst cell corners.
     - major
     - The corners are named by what they are: fnsp_hot takes sf, snfp_cold takes fs.
     - aging_calibration prints each corner's cell nfet and pfet currents (row
       access_over_pull_up)
   * - F8
     - A bisection that never checks its bracket saturates at the top of the bracket, so
       fresh and aged both read the cap and the ratio is 1.000. An abort read as a hold drifts
       the same way.
     - blocking
     - Both ends are simulated first (the high end doubles up to a cap), a flip is read from a
       required final measure, an undecided or aborted run is an error, and the step count
       reaches 0.5% of the result.
     - tests/test_search.py (threshold above the bracket, aborted run, RC latch threshold)
   * - F9
     - Ratio-based sizing of a minimum cell ignores the nfet mismatch (55 mV sigma at
       0.42/0.15), which needs a read SNM mean of 160 to 200 mV.
     - major
     - The cell is sized from the kit's mismatch, with access and pull-down devices well above
       minimum.
     - rows read_snm and write_margin, 40 samples at five corners
   * - F10
     - The access budget left out the clock buffer and the flop's clock-to-q of about 0.9 ns
       at ss_n40C_1v60, so the row path takes about 2.2 ns.
     - minor
     - The budget table was corrected to 3.9 ns, a 22% margin.
     - read_access at every corner (macro_function.access_ns)
   * - F11
     - The CI time left out the planted faults and the column's DRC, LVS and extraction.
     - minor
     - The CPU table counts them, and faults aim at short benches.
     - the wall time of each CI run
   * - F12
     - The standby leakage stretch row is out of reach: the periphery alone leaks about
       0.9 uA at 100 C, and 256 pull-ups add 0.8 uA or more.
     - minor
     - None. Critical charge and pull-up strength are not traded for leakage.
     - macro_standby prints the leakage and the array's share (stretch row)
   * - R1
     - Control registered the address but did not pass it on, so a decoder fed from the pins
       sees an address that user logic moves within 1 ns of the same edge, while the
       ss_cold wordline opens at 2.2 ns. The benches moved inputs at the falling edge and
       hid it.
     - blocking
     - Control drives the decoder from its registered address (row_addr3..0). macro_function
       moves every input 1 ns after each rising edge, the stated hold time.
     - macro_function at every corner (rows function, no_wrong_row)
   * - R2
     - Setup and hold of cs, we, addr and din are neither stated nor measured, so neither a
       user nor the March C- controller's constraints can time the macro.
     - major
     - The hold time is stated as 1 ns and every function run moves the inputs exactly then.
       A bench that searches setup and hold of each input at every corner is not built yet.
     - macro_function (hold at 1 ns only); the setup and hold search is on signoff/pending
