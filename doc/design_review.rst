Design review
=============

The plan was reviewed before any design work by reading the specification and the plan and
working concrete cases by arithmetic from the kit's model and Liberty files. No circuit was
simulated in the review. F1 to F12 were found in a first reading and R1 and R2 in a second one.
The circuits carry every fix listed below. The last column names the bench or test that now
shows the case.

The first landing was then read again as a designer would read it (netlists, benches, CI logs
and read waveforms), together with the plans for the model and the March C- controller. That
reading gave G1 to G6 in the second table, with two repairs of the CI script and the corner
table (C1, C2) that came up in the same pass.

The close of the specification was read a third time, with held-out checks (random words
through the pins with every input valid only inside the stated window, the March controller
against textbook faults, and the kit's own SRAM cell in the same strike and search). That
gave H1 to H4 in the third table, which came with the aging-robust cell.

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
       wordline_once_per_edge, wordline_every_cycle), supply_current; macro_startup starts
       the flop set (G6)
   * - F4
     - After the first checkerboard pass dout holds word 15, which equals the inverse
       pattern's word 0, so a read that never fired passes.
     - major
     - A write and read set dout first, the second pass reads 15 down to 0, and every read must
       move all 16 bits. A missing edge counts as an error and access is timed from each read's
       own edge.
     - macro_function, tests/test_function.py (missing read, wrong bit, slow read);
       macro_startup reads the same way, and the planted fault fault_missing_read, which
       leaves reads without sense_enable, must fail its row startup_bit_errors_tt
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
     - setup_search and hold_search (python3 -m habsram.setup_hold setup or hold) search setup
       and hold of each input group and data edge at every corner on the whole macro. The
       README states 0.2 ns setup and 0.5 ns hold.
     - ``make setup-hold`` at five corners (sweeps/setup_hold.toml, doc/setup_hold.csv); in
       CI, macro_function's window stimulus (rows setup_time and hold_time)

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - CI took 36 to 38 minutes on 8 cores against its 30. column_sense cost 79 s a sample
       over 200 samples, each macro_function corner 13 to 16 minutes, and macro_power and
       macro_standby ran at five corners for rows that hold at one. Faults aimed at
       macro_function would add a whole macro run after every other check.
     - blocking
     - column_sense is a Python search with the column alone in each trial, and a sample's
       trials run in one ngspice session. macro_function, macro_power and macro_startup use
       device bypass, each checked against a run without it, and macro_function and
       macro_startup a 2 ns step bound, checked against a tenth of it. macro_power and
       macro_standby run in CI at their rows' corners, and ``make power-corners`` records the
       others in doc/power_corners.csv. The planted circuit fault aims at the short
       macro_startup bench, and ``make check`` runs the configurations and the unit tests side
       by side. setup_search and hold_search close their searches in three rounds of one macro
       run each, and every bench that held nodes with ``.ic`` in the operating point, which
       cost setup_hold up to 72% of a round, pulls them there and lets go by 100 ps. The Qcrit
       searches run each search in one ngspice session. No row, corner, sample count,
       stimulus or resolution was cut.
     - The CI runs of commits 892c368 and 1f6a0a2 took 52 minutes on 8 cores, that of d6fe150
       37 minutes, that of eafe767 34 minutes and that of efc6b84 32 minutes, so the repair is
       partial: the locked rows'
       benches fill the first 20 minutes, and the setup and hold searches end 32 minutes in.
       The CPU table and the four runs are in the design notes ("CPU time of CI"), and
       ``ci_time`` stays on ``signoff/pending``.
   * - G2
     - qcrit_fresh included ``cells/*.spice`` itself, and column_sense switched the read cell off
       by altering device parameters by name. On the drawn column the first would keep
       simulating the schematic, and the second would fail or miss the cell.
     - blocking
     - qcrit_fresh and column_sense take the column from ``$SIGNOFF_NETLIST`` (cell
       ``column``) and find their nets by name in a flat or hierarchical netlist, failing on a
       missing net. The offset search takes the read cell off the bitlines through its
       wordline port, and each trial checks that the bitline it does not pull stays put.
     - qcrit_fresh and sense_margin on the extracted column at five corners; tests in
       tests/test_netlist.py and tests/test_sense.py
   * - G3
     - wl_enable trails the slowest predecoded line by 70 to 100 ps, so a setup time taken
       from a flop's clock-to-q push-out would let the previous row fire.
     - major
     - setup_search and hold_search search setup and hold of cs, we, addr and din at the
       pins, per data edge, with the decoder, every wordline driver and its row in the bench. An input passes only
       with a correct access, the right word written, the right dout and no other wordline
       above 10% of vdd. The README states the limits with a margin, and rows of
       sweeps/setup_hold.toml hold the searches to them.
     - ``make setup-hold`` at five corners (doc/setup_hold.csv); in CI, macro_function's
       window stimulus (rows setup_time and hold_time)
   * - G4
     - A model fed by a parameter file that another bench writes would leave the March C-
       bench without it in a clean run, and a fault rerun of that bench alone would crash.
     - major
     - The model takes its parameter file's path as the plusarg ``+habsram16_params`` and
       stops when it is missing, unreadable, short of a value or out of range. model_check
       writes its own file in its run folder. The March C- bench reads
       tests/cases/habsram16_params_stated.txt, typed from the README's stated access time and
       critical charge, and the flow's SDC types the stated setup, hold and access once.
     - tests/test_model.py (missing, short and garbled files stop the model); the bist bench
       and its fault rerun (fault_logic) run in their own folders with no other bench's output
   * - G5
     - A model check built from segments of one reference slice adds up to that slice
       whatever the model does, and both states of the cell have the same critical charge, so
       swapped states would pass.
     - major
     - model_check simulates the row path, the self-timed path (dummy wordline to trip to
       sense_enable into 16 extracted columns), the column from a sense_enable placed at the
       composed delay, and the output stage fed at the column's measured times, each in its own
       deck, and compares the composed access with an independent read of the whole macro.
       tests/test_model.py strikes cells with 10 and 20 fC per state in both assignments.
       Project rows hold each block delay to the plan's budget at ss_cold.
     - model_check at five corners (row model_access and the budget rows); tests/test_model.py;
       fault_model_figure
   * - G6
     - No bench forced the cycle flop to power up set, so F3's claim that it clears itself
       through the replica path was never shown.
     - major
     - macro_startup starts the macro with the flop's own state node set, and shows the clear,
       no further wordline pulse, and a correct write and read of 0xAAAA and 0x5555 at two
       addresses. The planted circuit fault fault_missing_read aims at its bit-error row.
     - macro_startup at five corners (rows startup_clears, startup_no_extra_pulse,
       startup_bit_errors); fault_missing_read on startup_bit_errors_tt
   * - C1
     - .ci/run checked for ngspice and signoff and stopped, and installed nothing.
     - major
     - .ci/run installs the Debian packages it uses (make, patch) with apt-get when they are
       missing and the pinned Python packages of requirements.txt, and stops with a clear
       message for what comes with the machine (the kit, signoff, ngspice, Magic, netgen,
       KLayout).
     - the CI run on a clean clone with an empty HOME
   * - C2
     - habsram/kit.py typed the locked corners a second time, so they could drift from the
       lock.
     - minor
     - kit.py reads the corners from signoff/habsram16.limits.toml.
     - tests/test_kit.py


.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - H1
     - CI used 306 CPU-minutes of user time and 12 of system time on 8 cores, so on a 2-core
       machine it would run past CI's 120 minutes and nothing would land.
     - blocking
     - The setup and hold searches left CI for a make target (``make setup-hold``) whose
       figures are recorded in doc/, and the stated window is checked inside macro_function's
       own stimulus. model_check times the output stage in its column deck, behind the real
       sense outputs, in place of a deck of its own. The design notes keep a CPU budget for
       each bench and the measured figures beside it.
     - /usr/bin/time around .ci/run on a clean clone, in the design notes' CPU table
   * - H2
     - A window stimulus in which every cycle is active only ever captures cs high, so a late
       hold on a deselected edge would launch a write that no read sees.
     - major
     - macro_function holds every input at the opposite level outside 0.2 ns before to 0.5 ns
       after its edge, has deselected cycles whose out-of-window inputs form a write to a word
       that a later read checks, and writes and reads 0x0000 and 0xFFFF beside the
       checkerboards. The rows setup_time and hold_time hold its bit errors and its wrong-row
       and deselected wordline pulses.
     - macro_function at five corners (rows setup_time, hold_time, function);
       tests/test_function.py
   * - H3
     - The replica timer carried loads from the first extraction (15 fF of bitline, 21 fF of
       dummy wordline) and a stale comment, so a resized cell would leave the replica off the
       real read.
     - major
     - The loads come from the redrawn column through ``make wire-loads`` (14.5 fF on the
       replica bitline, 22.4 fF on the dummy wordline), as do column_sense's other columns.
       Six pulling cells still keep wordline to trip within the budget at ss_cold.
     - model_check's budget rows at ss_cold; column_sense's split at the real sense_enable;
       tests/test_wire_loads.py
   * - H4
     - With one background word for every address, consecutive reads of an element expect the
       same word, so a read that leaves dout at the last word passes March C- except at an
       element's first address.
     - major
     - Odd words take the complement of the background, so consecutive reads differ. The
       bench adds stuck-open reads and the classic address decoder faults (an address that
       writes and reads another word, an address that also writes a second word).
     - bist (row bist_bench), with the listed miss printed; fault_logic
   * - H5
     - With repeated columns, 0xAAAA and 0x5555 make neighbouring bitlines fall together or
       stay high together, so a crosstalk test with them prints a ratio near 1 whatever the
       coupling.
     - major
     - The columns are repeated, so array_crosstalk reads column 7's farthest cell under
       0xFFFF, which puts a falling blb beside its held-high bl, and prints the harmless 0xAAAA
       beside it. Both splits are given as a fraction of the drawn column's alone.
     - array_crosstalk at five corners in signoff/array.toml (row array_crosstalk, bit
       errors; the two fractions printed)
   * - H6
     - column_sense, qcrit_fresh and model_check's block decks take one isolated extracted
       column, so their figures would stay column figures after the array is drawn.
     - minor
     - The README labels those figures "extracted column" and gives the macro benches, which
       take the extracted array, drivers and replica leaves, in a table of their own beside the
       array's row.
     - the README's tables against the CI run they name

The drawn core was read once more as a designer and a new user would read it (netlists,
configurations, the pending list, the README, and a clean clone's CI held to two cores),
together with the plan for the whole macro and its views. That gave K1 to K12 in the fourth
table. L1 was found later by reading a whole-macro read whose kit gates came from their own
layouts, and L2 by applying the window at the pins. The plan for the whole macro is not built, so K5 and K8 to K12 stand on
signoff/pending with K3 and K4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - K1
     - The design notes and the pending list put a kit device's memory in ngspice down to its
       48 binned model cards. Under hsa, which signoff sets, a 100-device deck keeps 100 cards.
     - minor
     - The text gives the measured split: the cards cost about 0.2 MB of the 777 kB a device,
       and where the rest is held was not traced.
     - ``listing expand`` of a 100-device deck, counted with and without hsa (design notes,
       "Memory of a kit device in ngspice")
   * - K2
     - A clean clone's CI held to two cores took 114.8 minutes, 96% of CI's 120.
     - major
     - CI's bar is the two-core run, 90 minutes. fault_missing_read reruns one macro_startup
       corner in place of five. The bar is not met (108.8 minutes in the two-core run of
       6f5c061), and ci_time stands on signoff/pending.
     - the two-core run under ``/usr/bin/time``, in the design notes' CPU table
   * - K3
     - The read at ss_cold is 0.13 ns slower on the drawn core than on the extracted column,
       and the stage that took it is not known.
     - minor
     - Not done. It stands on signoff/pending.
     - \-
   * - K4
     - The replica timer has no planted fault, so a layout slip in the replica column is
       caught only if it breaks a macro row.
     - minor
     - Not done. It stands on signoff/pending.
     - \-
   * - K5
     - The core's assembly is drawn but not extracted, so the coupling between its blocks is
       simulated nowhere and no LVS covers the joins.
     - major
     - Not done: it comes with the whole macro. It stands on signoff/pending.
     - \-
   * - K6
     - The standby row left out the kit gates' junction leakage, because their SPICE has no
       junction areas.
     - minor
     - The kit gates are simulated as extracted from their own layouts (L1), with their
       junctions. macro_standby prints the array's share beside the whole. The whole extraction
       comes with K5.
     - macro_standby at ff_hot (row standby_leakage and the printed array share)
   * - K7
     - ``make macro`` on a fresh clone stopped at once because the wordline driver's layout
       was not drawn.
     - major
     - Every target that simulates a drawn block draws the layouts first.
     - tests/test_make.py (``make -n`` of each such target)
   * - K8
     - A whole-macro row that writes and reads would add five whole-macro runs and as many
       again for its fault.
     - major
     - Not done: the whole macro is not drawn. It stands on signoff/pending.
     - \-
   * - K9
     - Routed predecoded lines can lose the 70 to 100 ps lead that the selected NAND3 needs over
       wl_enable, and macro_function fails only once the order has reversed.
     - major
     - Not done: the periphery is not placed. It stands on signoff/pending.
     - \-
   * - K10
     - No check sees antenna violations on the macro's routes.
     - major
     - Not done: the macro is not routed. It stands on signoff/pending.
     - \-
   * - K11
     - A routed design with the macro could pass with its vdd and vss unconnected.
     - major
     - Not done: it comes with the routed views. It stands on signoff/pending.
     - \-
   * - K12
     - A Liberty view without a minimum period lets the macro be clocked faster than its
       self-timed cycle.
     - major
     - Not done: the views are not built. It stands on signoff/pending.
     - \-
   * - L1
     - Kit gates simulated from their SPICE lacked junctions and wiring, so model and macro
       read shared the error (3.35 against 2.52 ns at ss_cold on extracted gates).
     - major
     - Every bench takes extracted kit gates. latch_n is a nor2_4.
     - model_access_drawn_gates, tests/test_kit_gates.py
   * - L2
     - macro_function timed its window at the drivers' sources (0.2 ns less hold at the pins);
       the input buffers added for it cost setup.
     - major
     - Sources placed for their drivers; no input buffers.
     - macro_function and macro_window window rows
