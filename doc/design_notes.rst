Design notes
============

Each entry is a failure met while building the macro, with its cause and the fix. Figures
are from schematic runs unless an entry says otherwise.

Bitcell pull-up leakage
-----------------------

The first cell had a 0.42/0.15 pull-up. At ff_hot it leaked 15.4 nA when off, about 4 uA for
the array, four times the whole standby stretch limit. The kit's pfet_01v8 at 0.15 um is
leaky when fast and hot. The pull-up is now 1.0/0.25: it leaks 0.035 nA there and still
drives more saturation current than the first cut at every corner (aging_calibration), so
the critical charge did not pay for it.

SNM curves read back as zeros
-----------------------------

``interpolate`` in ngspice silently returns zeros when the two sweeps' scales run in
opposite directions. cell_snm now takes the second half cell from a falling sweep, so both
scales rise, and its result was compared once with a brute-force largest-square search in
Python (within 0.2 mV).

Vectors lost between analyses
-----------------------------

Each new analysis in a control block makes a new current plot, and a ``let`` vector of the
previous plot is no longer found by name. cell_snm creates its result vector before the
first analysis (in the const plot), aging_calibration copies values into the current plot,
and column_sense carries its search state in control variables (``set``).

Write bench initial state
-------------------------

A nodeset cannot be changed from the control block, so cell_write could not start its second
side from the other stored state. The nodeset is now driven by a parameter that
``alterparam`` changes before ``reset``, which keeps the sample's mismatch draw.

A control block that never ran
------------------------------

A ``foreach`` without its ``end`` makes ngspice skip the whole control block, and it says only
"incomplete or empty netlist". Every bench must print its figures, and a run that prints
none fails in signoff, so such a deck cannot pass silently.

Test latch with a race
----------------------

The first RC test latch for the bisection test pulled both of its nodes toward each other's
state at the same rate when it decided, so the struck node won the race back and the latch
flipped only at twice the intended charge. The test caught it (14.4 fC against 7.2 fC). The
latch now settles its second node a hundred times faster than the struck one.

Transient step bound
--------------------

``tran 10p`` also bounds ngspice's internal step at 10 ps, so a 15 ns read of the sense slice
took 1,523 time points and about a minute. With ``tran 100p`` the truncation error control
still refines every edge, and the same read took 207 points. The macro decks use 100 ps.

Sense latch stalled at mid-rail
-------------------------------

With 0.84/0.3 latch pull-ups, both sense outputs sat near 0.8 V for over 0.5 ns at ss_cold.
The common mode fell to where both the sense pair and the pull-ups were near threshold. The
pull-ups are now 1.0/0.15, which keep the common mode up so the latch regenerates.

Latch nodes lagging the bitlines
--------------------------------

With 0.84 um isolation devices at ss_cold, a 92 mV bitline split left only about 6 mV on the
latch nodes, because the bitlines move about 3 mV/ps near the sense point and the isolation
closes around the 50% point of sense_enable. The isolation devices are now 2.0 um wide. The
latch still samples about 35 ps before sense_enable reaches 50%, so the bitline split that
column_sense reads at sense_enable is larger than what the latch sees. The offset search
measures the offset on the same bitline split at the same instant, so the ratio stays
consistent.

Slow bitline restore
--------------------

In the read-path slice at ss_cold the bitlines took 1.89 ns to restore with 0.84 um precharge
devices, because sense_enable falls about 0.6 ns after the wordline and the latch node at 0 V
dumps its charge back into the bitline through the opening isolation device. The precharge
devices are now 1.26 um, which restores in 1.25 ns in the column bench.

Wordline driver leakage
-----------------------

A pfet_01v8 at 0.15 um leaks about 0.2 uA per um of width at ff_hot, so wordline drivers sized
at that length would have leaked about 17 uA in standby. The pfets that are off in standby
now have L = 0.2 um, at a cost of about 50 ps at ss.

Slow 0 to 1 write
-----------------

write_enable first rose together with the wordline, so the cell discharged the bitline that
had to stay high before the write driver acted, and at ss_cold q reached 50% only 53 ps
before the wordline fell. write_enable now comes through an o21ai_2 and an inv_6 that lead the
wordline by about 0.15 ns.

Write gate on the wordline path
-------------------------------

Hanging the write gate on the same nor2 that makes wl_enable raised the Liberty clock to
wordline estimate at ss_n40C_1v60 to 2.23 ns, over the 2.2 ns budget. The write path now has
its own nor2_1 copy of that gate.

wl_enable close behind the predecoder
-------------------------------------

With a nor2_2 ahead of the wl_enable buffer, wl_enable led the slowest predecoded line by only
about 30 ps at ss_cold, and a real row lagged the dummy row by 60 ps. A nor2_1 there puts
wl_enable 70 to 100 ps behind the predecoder at every corner, but it uses up the Liberty
margin of the row path (2.20 ns against 2.2 ns). The simulated clk to wordline time is 1.30 ns
at ss_cold, because the kit's gate netlists carry no junction areas.

Full-swing bitlines at sense_enable
-----------------------------------

The plan aimed at about 100 mV of split when sense_enable fires. The cell's access and
pull-down devices, sized for mismatch, pull a bitline 100 mV in 22 to 43 ps after the
wordline reaches 50%, while trip to sense_enable alone takes 0.15 to 0.29 ns. So the bitlines
are fully split (1.65 to 1.98 V) at sense_enable at every corner, and k = 6 was chosen for the
timing budget instead. The split is far above six sigma of the offset, and the supply current
at tt (138 uA) still meets its row. The first offset search in column_sense put its sink on
the bitline that the read keeps high, which dragged both bitlines below 1 V, where the PMOS
isolation devices no longer follow them, so it measured clipping (700 mV) instead of the
latch. The search now switches the selected cell's access devices off and works at the
precharge level.

Offset search above vdd
-----------------------

With the selected cell's access devices switched off, the bitlines float after the precharge
releases, and the gate overlap of the precharge devices couples them to about 1.91 V at tt,
0.11 V above vdd. In a read the high bitline stays at vdd, because the sense latch's pull-up
on that side turns on as the other side falls, but in a marginal read both bitlines would sit
at that coupled level. Sensed there, some samples show offsets near 70 to 90 mV (sample 30 at
tt), far beyond the 8 to 9 mV sigma that the column bench found with settled bitlines at vdd.
One sample's decision also changed sign twice along the split when both sides were swept at
once. The search now keeps the side that the read holds high untouched and moves only the
other bitline, and its decisions were monotonic on that sample. The large dynamic offset is
not explained yet. It does not threaten a read, because every read splits the bitlines by
1.6 V or more before sense_enable.

Offset search defects
---------------------

Moving the search's sinks to a window that ends before sense_enable made the split settled
when the latch samples it. Two defects were then seen in a CI run of all 200 samples:

* The cell under test is read in whatever state it takes at power-up, and switching one of
  its access devices off changed that state in some samples. The side that the read kept high
  was then pulled low by the cell in every search run, and the search ended at a split of
  -420 to -660 mV (about half the ff_hot samples). Both access devices are now switched off,
  so the search does not depend on the cell's state.
* Near the flip the latch was still unresolved 0.25 ns after sense_enable, and the run
  stopped (every fnsp_hot sample and part of tt, ss_cold and snfp_cold). The decision is now
  read 30 ps before sense_enable falls, and a trial that is still unresolved then is taken as
  the flip, within the search's resolution.

With both changes a two-sample run at each corner found offsets from -15 to +9 mV, in line
with the 8 to 9 mV sigma of the column bench's static search.

Critical charge search left undecided
-------------------------------------

In the first full signoff run, qcrit_aging stopped at ss_cold and snfp_cold because a strike
within 0.5% of the threshold at tau 3 ps left the cell near its metastable point 1.5 ns after
the pulse (0.69 V against 0.61 V). Such a run is an error by design, never a hold. The strike
runs now last 5 ns after the pulse with a 5 ps step bound (the PWL corners are breakpoints, so
the pulse is still resolved), and both corners settle. The tt figures did not move.

Sense decision read too late at ff_hot
--------------------------------------

column_sense first read the sense decision 1 ns after sense_enable rose. At ff_hot the sense
pulse is shorter than that, so the latch had already been released and every read was
reported as unresolved. The decision is now read 30 ps before sense_enable falls, and the
bench fails if sense_enable is already low then.

Function table one edge short
-----------------------------

The first macro_function post step rejected its own table: the checker wanted the waveform to
reach a full period after the last edge, but the buffered clock arrives about 0.1 ns after the
source edge and the run stopped at 1380 ns. The checker now needs the table only up to where
it samples dout (1 ns before each cycle ends), and the run goes to 1382 ns.
