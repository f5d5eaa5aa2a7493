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

Wordline driver layout
----------------------

The driver is drawn as one cell a row (layout/wordline_driver.tcl), 9.8 um wide and as tall as
the bitcell. Its vss and vdd rails lie on the row's rails at y = 0 and 3.85 um, so the odd rows
take a copy flipped about the shared rail, as the bitcells do. The right edge is placed on the
array's left edge, where wl leaves on metal1 at y = 3.42 um and abuts the row's wordline, and
select_n enters on metal1 at the left edge. The script also checks DRC on two flipped drivers
against two bitcells, which found no error.

The three stages stand side by side, each with its n devices under its p devices. Every device
is drawn by the kit's generator as one multi-finger transistor with no gate contacts, and the
fingers of each stage are joined by a poly bar between the n and p rows with a single contact.
The generator's nwell reaches 0.31 um below a p diffusion, so the n and p rows are 0.65 um
apart. The output stage's 1.4 um p fingers end 0.215 um below a tap on the vdd rail, short of
the 0.27 um that diff/tap.3 asks, so the well taps sit over the first two stages instead. The
schematic lists each finger as a device of its own with its share of the diffusion junctions,
and LVS matches it device for device.

======  ==========  =========================
Device  Total (um)  Fingers
======  ==========  =========================
xp1     1.68        2 x 0.84, L 0.2
xn1     0.42        1
xp2     1.26        2 x 0.63
xn2     2.1         2 x 1.05
xp3     11.2        8 x 1.4, L 0.2
xn3     3.15        3 x 1.05
======  ==========  =========================

The first cut kept the schematic's 8.4/2.1 output stage. Into a row of 16 schematic bitcells
with 22.4 fF of wordline wire from the extracted column, it rose in 0.155 ns at ss_cold on the
extracted driver (0.149 ns on the schematic), which misses the 0.15 ns limit. The output stage
is now 11.2/3.15. An operating-point run of a lone 1/0.2 pfet at ff_hot gives 1.2 nA per um
when off, so the wider xp3 adds about 50 nA to the array's standby leakage. The macro's benches
were not rerun with the wider driver.

The wl edges below are from ``signoff run signoff/wordline_driver.toml`` (bench wordline_edges,
extracted driver with C only, schematic bitcells).

=========  =========  =========
Corner     Rise (ns)  Fall (ns)
=========  =========  =========
tt         0.086      0.099
ss_cold    0.125      0.124
ff_hot     0.071      0.091
fnsp_hot   0.111      0.124
snfp_cold  0.092      0.105
=========  =========  =========

Array layout and column pairing
-------------------------------

The array (layout/array.tcl) places 16 drawn columns at the cell's 4.8 um pitch, each one a copy
of the column with no mirroring. The rows' wordlines, rails and precharge_n run across the whole
cell or block width, so they join where the columns abut. write_enable and sense_enable end
inside each column, so the array carries both across on metal1 0.23 um wide at their column
heights. The array's drawn area is 76.9 x 83.8 um (6444 um^2 in ``signoff run
signoff/array.toml``), and its DRC, LVS and extraction take 15 s.

With repeated columns, the blb of one column runs beside the bl of the next on metal2, 0.28 um
apart over the column's 83.8 um. The extraction (C only, ``signoff extract signoff/array.toml
array``) gives these figures:

===============================================  ===========
Net                                              Wire (fF)
===============================================  ===========
bl7, inner column, in the array                  19.88
blb6 to bl7 coupling, part of the above          8.68
bl7 to blb7, the column's own pair               0.87
bl0, array edge, no neighbour on its left        14.58
bl, the column extracted alone                   14.48
wl7, one row of 16 columns                       21.84
===============================================  ===========

So 8.7 fF of a bitline's wire, about a third of its whole load with the access and periphery
junctions, is to the neighbouring column's bitline. Mirrored columns put bl beside bl and blb
beside blb at the same spacing, which moves the harmful data pattern (opposite states in the
neighbours in place of equal ones) but not the coupling. A grounded metal2 line between the
columns needs 0.14 um of line and 0.14 um of space on each side, 0.42 um in all, where there is
0.28 um, and the via pads of the bitline contacts reach to within 0.15 um of the cell edge. It
would mean a wider or redrawn cell, which every figure of the cell rests on, so the columns
stay repeated and unshielded, and the array's own bench measures what the coupling costs.

array_crosstalk reads row 15 of column 7 twice, once under 0xFFFF (every neighbour holds the
same state, so blb6 falls beside the held-high bl7) and once under 0xAAAA (the neighbours'
falling lines are away from column 7's high one), beside the drawn column alone. Every
control is an ideal source, so sense_enable rises 0.5 ns after the wordline in both, about the
0.48 ns that model_check's self-timed path takes at ss_cold. The split at sense_enable is
given as a fraction of the column's alone:

=========  ============  ============  ==============  ==========
Corner     Alone (mV)    0xFFFF        0xAAAA          Bit errors
=========  ============  ============  ==============  ==========
tt         1770.9        0.825         1.003           0
ss_cold    1596.6        0.806         1.003           0
ff_hot     1954.2        0.893         1.006           0
fnsp_hot   1570.7        0.819         1.006           0
snfp_cold  1591.3        0.807         1.003           0
=========  ============  ============  ==============  ==========

(CI run of 600aea6, signoff/array.toml, extracted array and column; tt and ss_cold first gave
the same in runs xt_tt and xt_ss). By sense_enable the falling bitline is near vss at both corners,
and the held-high bitline beside a falling neighbour has drooped by about 0.3 V. That still
leaves the sense amplifier more than 1.2 V against an offset whose sigma is 9.5 to 11.2 mV
(column_sense), so the coupling costs no margin that a row can see.

Subcircuits of more than 100 ports
----------------------------------

The array was first written with its 32 bitlines among its ports, 101 in all. In run xt_tt every
node of the array sat at 0 V and every bit came back wrong. ngspice drops the ports past a
subcircuit's 100th: in the expanded listing the array's vdd had become the parameter {vdd}, so
no device in the array was supplied, and a test subcircuit of 101 ports drew no current from its
supply where one of 100 did. The bitlines are now nets inside the array, labelled in the layout
for probes but not ports, which leaves 69 ports.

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

Magic drew into the kit's SRAM cells
------------------------------------

The kit's Magic start-up file puts its SRAM macro library on the cell search path, and that
library has cells named write_driver and sense_amp. The first column script loaded those and
drew our devices on top of the kit's, so LVS found devices that the schematic lacks. The layout
scripts now search only the build folder (``path search .``) and empty every cell before
drawing it.

Comparisons in a control block
------------------------------

In column_write_read, ``let fail = q < low`` wrote a file named ``low``, because ngspice takes
``<`` and ``>`` in a control line as redirection. The bench compares with ``lt`` and ``gt``.

Wire loads of the drawn column
------------------------------

The schematic carried an estimate of 7.7 fF of bitline wire (0.39 fF a cell and 1.5 fF through
the periphery) and 7.2 fF of wire on each wordline. The drawn column, extracted at tt, has
15.1 fF on bl and 15.6 fF on blb, and 1.31 fF of wordline a column, so 21 fF on a row of 16
columns. The estimates have left cells/column.spice and cells/wordline_driver.spice, since every
bench now simulates the extracted column, which holds the real wire. The replica bitline carries
15 fF of wire like a drawn bitline, and the dummy wordline 21 fF like a drawn row, so the timer
still tracks a real read. On the extracted column macro_function reads in 2.807 ns at ss_cold
(``signoff sim signoff/habsram16.toml macro_function --corner ss_cold``), against 2.67 ns on
the schematic with the estimates in the CI run of b0f0e24.

The redrawn cell (4.8 x 3.85 um, "Aged ratio of the first cell" below) made the column
shorter, and ``make wire-loads`` now gives 14.5 fF on bl, 14.9 fF on blb and 1.40 fF of
wordline a column at tt. The replica bitline carries 14.5 fF, the dummy wordline 22.4 fF, and
column_sense's other columns 19.0 and 19.4 fF with their access drains and 21.0 fF of row.
With these loads model_check at ss_cold gave 0.178 ns from the dummy wordline to trip, 11%
under its 0.2 ns budget, and every other block 15% or more under its own (CI run of b2bab13),
so the replica keeps its six pulling cells. The comment that put trip 0.14 ns after the
wordline is gone from cells/replica_timer.spice.

Replica timer layout
--------------------

The replica timer is now drawn as two leaf blocks, dummy_row and replica_column, which
cells/replica_timer.spice places behind the kit nand3 row gate and the schematic
wordline_driver. Both leaves are listed in signoff/habsram16.toml, so every macro bench and
model_check simulate their extraction, and signoff/replica_timer.toml checks them on their own.

In array coordinates (cells from x = -2.4 to 74.4, rows from y = 0 to 61.6) they are placed as
follows:

==============  ===========  ==================================================================
Leaf            Origin       Contents
==============  ===========  ==================================================================
dummy_row       (0, 61.6)    16 cells on the array's top vss rail, a 17th row on dummy_wl
replica_column  (77.4, 0)    16 cells at the row pitch, 0.6 um right of the array, with the
                             replica precharge and the trip gate below y = 0 and a vdd rail at
                             y = -5.4
==============  ===========  ==================================================================

The dummy row shares its vss rail with the array's top row, whose bitlines end on that edge,
so layout/dummy_row.tcl flattens the bitcell and cuts its bitlines back to the contacts. Each
contact is tied in metal1 to the storage node on its own side and q is tied to vss. The row
then powers up holding q = 0 and draws no current while dummy_wl is high. The replica column
keeps 0.6 um from the array because every cell's wordline runs to the cell's edges. Each of
its cells has qb tied to vdd in metal2 and blb on vdd, so it holds a zero on replica_bl. The
idle rows tie their wordline to their own vss rail in metal1 beside the cell. dummy_wl enters
the replica column through a metal1 stub that meets the dummy row's wordline at x = 74.4, and a
metal2 line 0.8 um right of the cells takes it down to the pulling cells and the precharge gate.

The drawn loads against the estimates they replaced are below. The drawn capacitances are the
sums of the capacitors on each net in build/extracted/dummy_row.spice and replica_column.spice,
with coupling counted in full.

=========================  ==================================  ================================
Load                       Schematic estimate                  Drawn
=========================  ==================================  ================================
replica_bl                 14.5 fF of wire, and 3 fF for the   11.4 fF of wire, with the
                           junctions of a real column's        foot's own junctions in the
                           periphery                           device models
dummy_wl, dummy row        22.4 fF                             21.3 fF
dummy_wl, replica column   none                                25.8 fF, of which about 16 fF
                                                               is the pulling cells' own
                                                               wordlines (1.36 fF each, from
                                                               the extractions with six and
                                                               twelve)
access gates on dummy_wl   32 (6 pulling, 26                   56 (32 in the dummy row, 2 in
                           stand-ins)                          each pulling cell)
=========================  ==================================  ================================

With the schematic's six pulling cells the extracted leaves gave 0.194 ns from dummy_wl to trip
at ss_cold (``signoff sim signoff/replica_timer.toml replica_timer --corner ss_cold``), over the
0.18 ns that keeps 10% of the 0.2 ns budget. The heavier dummy_wl is the cause. With eight
pulling cells it took 272 ps from 10% to 90% of vdd, against 173 ps for the schematic with the
estimates in the same deck. Seven, eight, ten and twelve pulling cells gave 0.188, 0.184, 0.178
and 0.174 ns, so the column has twelve (rows 4 to 15) and four idle cells. Note that trip itself
moved by less than 10 ps over these runs. The figure falls because each pulling cell adds two
gates to dummy_wl, whose 50% point comes later, while replica_bl falls faster. At ss_cold trip
comes 60 ps later than with the schematic and its estimates in the same deck (3.836 against
3.775 ns from the start), and the read's access time carries that.

The run of ``signoff run signoff/replica_timer.toml -j 2`` on d02ebd7 ended SIGNOFF PASS in 38 s
and 74.5 CPU-s, with DRC, LVS and extraction of both leaves and these figures:

==========  ================  ================  ================
Corner      dummy_wl to trip  dummy_wl fall to  Cycle left after
                              trip fall         dummy_wl falls
==========  ================  ================  ================
tt          0.099 ns          0.334 ns          15.38 ns
ss_cold     0.174 ns          0.531 ns          15.03 ns
ff_hot      0.066 ns          0.262 ns          15.50 ns
fnsp_hot    0.116 ns          0.376 ns          15.27 ns
snfp_cold   0.141 ns          0.428 ns          15.28 ns
==========  ================  ================  ================

In that bench wl_enable falls 4 ns after the clock edge, so trip is back low at least 14.5 ns
before the next edge. ``signoff sim signoff/habsram16.toml model_check --corner ss_cold`` on the
same tree, with all three extracted leaves, met every budget row:

==============================  ========  ========
Budget row                      Figure    Budget
==============================  ========  ========
budget_clk_to_wordline          1.447 ns  2.2 ns
budget_clk_to_dummy_wordline    1.493 ns  2.2 ns
budget_wordline_to_trip         0.170 ns  0.2 ns
budget_trip_to_sense_enable     0.303 ns  0.6 ns
budget_sense_enable_to_output   0.091 ns  0.3 ns
budget_output_to_dout           0.507 ns  0.6 ns
==============================  ========  ========

Its macro read took 2.571 ns, and the model's access was within 0.28% of it. The whole-macro
benches were not run on the drawn leaves.

Device bypass in macro_function
-------------------------------

The extracted column made macro_function the longest bench in CI, at 748 CPU-s for tt alone.
With ``.options bypass=1`` ngspice skips re-evaluating a device whose terminal voltages have not
moved since the last iteration, and most of the 16 columns sit still in any one cycle. The tt
run then took 617 CPU-s and read in 1.703 ns against 1.704 ns, and ss_cold took 605 against 756
CPU-s and read in 2.8067 against 2.807 ns (``signoff sim signoff/habsram16.toml macro_function
--corner tt`` and ``--corner ss_cold``, extracted column, one core each).

Where a macro run spends its time
---------------------------------

A profile of one setup_hold round (344 ns of the whole macro at tt, ngspice ``rusage all``)
took 320 s. Parsing and subcircuit expansion took 20 to 30 s, because the kit's continuous
models expand the deck to about 607,000 lines, and the operating point about 1 s. The transient
took the rest: 1804 timepoints (311 rejected) and 9195 iterations, in which loading the matrix,
that is evaluating the devices, took 245 s, factoring 22 s and solving 6 s. Gear integration in
place of the trapezoidal rule needed 2050 accepted timepoints and took 352 s. So a whole-macro
bench costs in proportion to its clock edges, and its CPU time is cut by running fewer edges,
never by a looser tolerance.

Operating points with held nodes
--------------------------------

The profile above gave the operating point about 1 s. In the rounds that start from held
memory it is much more: ``rusage all`` at the end of setup_hold's first round at tt (the deck of ``signoff sim signoff/habsram16.toml
setup_hold --corner tt``, run again alone, extracted column) gave 221.6 s of analysis, of which
122.7 s was the transient and 98.9 s the operating point: 55 iterations at about 1.8 s each,
against 11 ms for a transient iteration. At fnsp_hot, where the operating point needs dynamic
gmin stepping, it was 295 s of 410 s. The cost is the 544 nodes that the round held with
``.ic`` (q and qb of all 256 cells, and the 16 output latches): ngspice holds such a node by
clearing its matrix row against every node of the deck, at every iteration of the operating
point. ``.nodeset`` is held the same way for fewer iterations (83.8 s at tt, 155.6 s at
fnsp_hot), and the same deck with no held node reached its operating point in 2.2 s. The
column_sense read, with 64 held nodes, spent about 4 s of its 9.7 s of analysis there.

The benches now pull each held node to its level with a behavioural current source, 1 mS times
the node's distance from its level, gated by a window that is 1 in the operating point and let
go between 10 and 100 ps (habsram.hold). After 100 ps every such source carries exactly zero
current. The first round at tt then took 115.7 s of analysis (1293 accepted time points
against 1281), and every saved waveform stayed within 0.5 mV of the ``.ic`` run's. setup_hold
gave the same 16 figures as before at tt and fnsp_hot (runs v2 sh_tt and sh_fnsp_hot,
``signoff sim signoff/habsram16.toml setup_hold --corner tt`` and ``--corner fnsp_hot``), in
7.6 and 6.9 minutes of wall time on a machine running five other simulations, against 14 and
23 minutes in CI. Its judge already fails a round whose memory or dout moved before the first
edge. column_sense's read gave the same waveforms within 24 uV with the cells held by
``.nodeset`` in place of ``.ic`` (tt sample 1, run by hand), and the pulls moved the splits of
tt samples 1 and 2 by -12.8 and +11.9 mV of about 1.55 V, which is the read's time
discretisation at sense_enable (a few ps on a bitline falling at about 1.5 V/ns); the offsets
moved by -0.003 and +0.11 mV. macro_startup holds three nodes of the cycle flop with ``.ic``,
and its operating point takes 3.7 s at tt, so it keeps them.

Step bounds of the power benches
--------------------------------

macro_power and macro_standby give ngspice no step bound, so it takes the print step, 100 ps.
Two cheaper settings were tried at their rows' corners, each against a tenth of its bound, and
neither is used. macro_power with device bypass and a 500 ps bound gave 167.97 uA at tt in
2.9 minutes, against 166.18 uA with a 50 ps bound (1.1% apart, run on copies of the tree with
``signoff sim signoff/habsram16.toml macro_power --corner tt``), and CI's deck gives 166.6 uA.
macro_standby with bypass gave 0.4986 uA at ff_hot with a 1 ns bound and 0.5071 uA with a
100 ps bound (1.7% apart), against CI's 0.491 uA without bypass: bypass leaves idle devices'
currents stale, which is all that a leakage figure is made of.

Critical charge steps in one session
------------------------------------

Each step of a Qcrit bisection was one ngspice process. A qcrit_fresh step at tt (the deck of
step 5 of the q1 search from the CI run of commit d6fe150, run again with ``rusage all``) took
3.76 s, of which 0.80 s was loading, expanding and parsing the column, and 3.05 s the
transient. A qcrit_aging step on the bitcell alone is mostly that start-up. Each search now
runs its steps in one ngspice session (habsram.ngspice.Session): the strike is a
voltage-controlled current source on a pulse of 1 fC, whose gain a step sets to the charge in
fC, and an aged case's thresholds are altered once after the deck is loaded. At tt
qcrit_fresh gave 20.5 fC and qcrit_aging 0.922717, the CI run's figures, in 74 s and 30 s of
wall time, each beside the other and one macro run (runs v5, ``signoff sim signoff/habsram16.toml
qcrit_fresh --corner tt`` and ``qcrit_aging``), against 1.7 and 1.6 minutes in that CI run.

Systematic offset of the drawn sense amplifier
----------------------------------------------

The latch of the drawn sense amplifier favoured sa_out. Fits of the offset along bl - blb over
40 samples gave a fixed part of -8.35 mV at tt (run me_column_sense_tt, ``signoff sim
signoff/habsram16.toml column_sense --corner tt``) and -8.14 mV at ss_cold (run
sense_base_ss_cold, the same command with ``--corner ss_cold``), both on the extracted
column, and none on the schematic (0.00 mV in runs sense_schematic_tt and
sense_schematic_ss_cold).

The cause was the wiring of the sense pair's gates. The two metal1 crossovers from the gates
to the opposite outputs sit one above the other. The upper one belonged to sa_out and ran
0.35 um from the sense_enable strap of the isolation gates for about 0.8 um, and it shielded
the lower one (sa_outb) from the strap. The sa_out gate also carried both drawn poly
extensions, the one of the pull-up over the well and the one of the sense device over the
substrate. With sa_out's coupling to sense_enable and to the supplies set to sa_outb's values
in the extracted netlist, tt sample 1 moved from -11.77 mV to -3.57 mV, close to its offset
without the fixed part (-3.42 mV). The sense_enable coupling alone moved it to -6.10 mV.

In layout/sense_amp.tcl the sense pair's gate contacts are now mirrored against the pull-ups'.
The left sense device carries the drawn poly extension, so each output has one extension, and
the upper crossover is sa_outb's. A sense_enable stub in metal1 is drawn below the lower
crossover, tied to the sense_enable line in metal2 that already runs down to the tail. Its
spacing (centre at y = -6.98 um in the cell) was set from the extraction so that both outputs
see the same coupling to sense_enable. The column's area and port order did not change
(460.69 um2, run sensefix_column, ``signoff run signoff/column.toml --out
build/signoff/sensefix_column``, SIGNOFF PASS).

The capacitances below are from ``signoff extract signoff/column.toml column`` (extracted
column, capacitance only), summed over every capacitor between the two nets. The supplies
are vdd and vss together.

==========================  ===========  ===========  ===========  ===========
Capacitance (fF)            sa_out       sa_outb      sa_out       sa_outb
                            before       before       after        after
==========================  ===========  ===========  ===========  ===========
to sense_enable             0.525        0.444        0.609        0.602
to vdd                      0.833        0.557        0.816        0.570
to vss                      0.468        0.638        0.417        0.677
to the supplies             1.302        1.196        1.234        1.247
total                       3.286        3.106        3.293        3.292
==========================  ===========  ===========  ===========  ===========

The outputs now differ by 1.3% to sense_enable, 1.1% to the supplies and 0.04% in total. The
vdd and vss shares still differ, because the vdd strap in metal3 runs over sa_out and the vss
strap over sa_outb. Both are AC ground for the latch. The stub adds about 0.08 fF of
sense_enable coupling to each output, in common mode.

With this layout and the read from stored cells (below), the fixed part of the offset along
bl - blb is +0.11 mV at tt (run sensefix_tt, ``signoff sim signoff/habsram16.toml column_sense
--corner tt -j 2``) and +0.07 mV at ss_cold (run sensefix_ss_cold, the same command with
``--corner ss_cold``), both on the extracted column.

Read from stored cells
----------------------

The read deck used to ramp the supply from 0 V and let every cell power up into the state that
its own mismatch favoured. At ss_cold some cells were still near mid-rail when the read clock
came. In run sense_ss_cold (extracted column), 34 of the 40 samples had a cell of the column
with a node between 20% and 80% of vdd 100 ps before the clock edge, and in 5 of them it was
the read cell. The read direction of a sample also depended on it, so 36 samples read one way
and 4 the other.

The supplies are now at full value from t = 0, and the operating point holds every cell of
the column and every other column's cell on the read row at a stored state on its q and qb
nodes (first with ``.ic``, now with the pulls of habsram.hold, see "Operating points with held
nodes" below). The nodes are found by name in the listed netlist, as ``xcol.xcellN.q``
on the schematic and ``xcol.xcellN_q`` on the flat extraction, and the deck is not written
when one is missing. Row r of bit b holds bit b of the macro benches' checkerboard word for
address r (0xAAAA on even rows, 0x5555 on odd ones), so the read cell holds 0 and every read
pulls bl low. The output gating latch starts reset (latch low). The rest of the slice takes
the state of its operating point, and check_idle still requires it idle 100 ps before the
clock edge. A read that decides against the stored state now fails the sample, and so does a
held cell or the latch that is more than 10% of vdd from its level 100 ps before the clock
edge (check_stored).

In runs sensefix_tt and sensefix_ss_cold no cell node of the column is between 20% and 80% of
vdd 100 ps before the clock edge. Every cell node is within 0.01 mV of its rail there, and
all 40 samples at each corner read in the stored direction.

Sense offset
------------

The table gives the offsets of the runs on the extracted column after both changes, with the
runs before them. The sigma and worst sample are those of the printed offset, which is taken
along the read. The sense_margin figure is the sigma of the offset over the split.

==================================  ========  ============  ==============  ============
Run                                 Sigma     Worst sample  sense_margin    Fixed part
                                    (mV)      (mV)          figure          (mV)
==================================  ========  ============  ==============  ============
sense_tt, before                    9.10      25.3          0.00591         -8.36
sensefix_tt                         7.80      -17.05 (2)    0.00501         +0.11
sense_ss_cold, before               10.08     26.4          0.00657         -8.16
sensefix_ss_cold                    8.96      -22.86 (2)    0.00581         +0.07
==================================  ========  ============  ==============  ============

The worst sample's number is in parentheses. Taken along bl - blb, the sigma was 8.0 mV at tt
and 9.1 mV at ss_cold before, and it is 7.8 and 9.0 mV now. The printed sigma fell further
because the fixed part no longer shows up as spread through the samples that read the other
way. The fixed part is the intercept of a straight-line fit of the offset along bl - blb on
the threshold differences of the sense, pull-up, isolation and precharge pairs, which leaves
a residual of 0.14 mV in both new runs.

An earlier full run of the previous, deck-based column_sense on the schematic gave an offset
sigma of 18.2 mV at ss_cold (worst sample 55.6 mV) and 7.9 to 11 mV at the other corners. The
present bench does not show it. On the schematic at ss_cold the sigma is 6.94 mV (run
sense_schematic_ss_cold, ``signoff sim signoff/habsram16.toml column_sense --corner ss_cold
--schematic``, worst sample -16.7 mV, sense_margin figure 0.00425, read with the supply
ramp). The old deck was not run again, so we do not know which of its differences made its
ss_cold figure. It stepped at 100 ps with the default truncation error, read the decision
30 ps before sense_enable fell, took an unresolved trial as the flip, and closed its
bisection to 2 mV.

The offset is carried by the sense pair alone. We added 10 mV to the delvto of one device at
a time, on top of the sample's own value, and took the change of the offset along bl - blb
against a run of the same sample without the step. Both corners are on the extracted column
before the layout change (sample 1 of runs me_column_sense_tt and sense_base_ss_cold). The
threshold sigma of each device is that of its 40 draws in those runs, and its share is the
sigma times the change over the step.

==========================  ============  ==========  ==========  ===========  ===========
Device                      Sigma (mV)    tt change   tt share    ss_cold      ss_cold
                                          (mV)        (mV)        change (mV)  share (mV)
==========================  ============  ==========  ==========  ===========  ===========
sense_amp xsense_out        6.4           -9.49       6.1         -10.36       6.6
sense_amp xsense_outb       5.9           +9.53       5.6         +10.41       6.1
sense_amp xpull_out         15.9          -0.06       0.09        -0.02        0.03
sense_amp xisolate_bl       10.1          -0.27       0.27        +0.59        0.60
sense_amp xisolate_blb      9.4           +0.33       0.31        -0.59        0.55
sense_amp xtail (one half)  21.3          -0.03       0.06        0.00         0.00
precharge xpull_bl          15.3          0.00        0.00        0.00         0.00
precharge xequalise         26.2          0.00        0.00        +0.02        0.05
write_driver xbl_enable     15.4          0.00        0.00        0.00         0.00
==========================  ============  ==========  ==========  ===========  ===========

The fits over 40 samples give the gains of the offset along bl - blb on the threshold
difference of each pair (xsense_out less xsense_outb, xisolate_bl less xisolate_blb):

=====================================  ==============  ===============  ==========
Run                                    Sense pair      Isolation pair   Sigma
                                       (mV/mV)         (mV/mV)          (mV)
=====================================  ==============  ===============  ==========
me_column_sense_tt, extracted          -0.97           -0.03            9.10
sense_base_ss_cold, extracted          -1.06           +0.06            10.1
sensefix_tt, extracted                 -0.95           -0.03            7.80
sensefix_ss_cold, extracted            -1.04           +0.07            8.96
sense_schematic_tt, schematic          -0.86           -0.10            6.20
sense_schematic_ss_cold, schematic     -0.97           0.00             6.94
=====================================  ==============  ===============  ==========

The sigma is that of the printed offset. The schematic tt run is ``signoff sim
signoff/habsram16.toml column_sense --corner tt --schematic``. The schematic runs predate the
read from stored cells. At ss_cold the sense pair's gain rises by 9% to 14%, and the isolation
pair's gain moves by about +0.1, so the sigma is 11 to 15% higher than at tt. We read this as
the lower overdrive of a slow, cold corner at 1.62 V. No device pair is sized too small for
its role, so the devices were not changed.

Where the column_sense time goes
--------------------------------

A column_sense sample is one read of the read-path slice and three to five trials of the
column alone. On tt sample 1 of the extracted column (deck of run me_column_sense_tt) the read
took 12.7 s in a direct ngspice run on one core of the lightly loaded machine. About 5.3 s of
that is ngspice's netlist loading and subcircuit expansion, before the first time point. The
expansion grows faster than the device count (one-off decks of 850 and 1,700 kit nfets expand
in 3.8 s and 13.9 s), and the slice has about 1,700 devices, so this part does not shrink
unless the slice does. The read now starts from an operating point at full supply in place of
a power-up ramp of about 360 Newton iterations (1.7 s). On ss_cold sample 1 of run
sense_ss_cold, with the old extracted column and its deck changed by hand to the new start,
the operating point needed dynamic gmin stepping and 217 iterations, about 1.0 s of analysis.
The rest of the read, from the clock edge to its end at 7 ns, takes about 800 iterations. The
tail after the decision costs about 0.5 s at tt.

``trtol=1`` stays. On the same sample, sense_enable lands 3.7 ps from a read bounded at 5 ps
(1,137 time points) with ``trtol=1`` (197 points), 11 ps away with ``trtol=2`` and 49 ps away
with the default of 7. Without ``bypass=1`` the read needed fewer iterations (977 against
1,173) but took longer (14.2 s against 12.7 s).

A trial starts 100 ps before the clock edge, where check_idle has seen the slice idle, from an
operating point with every undriven net of the column and its output gating held at the
read's value there (``.ic``). A trial took about 1.1 s in a process of its own (median wall
time on the loaded machine), against about 1.35 s when each trial replayed the read from
t = 0. Of the 1.16 s of tt sample 1's second trial, 0.91 s was loading (0.30 s), subcircuit
expansion (0.47 s) and parsing (0.14 s) of the trial deck, and 0.37 s the analysis. The
trials of a sample now run in one ngspice session in pipe mode (habsram.ngspice.Session): the
deck is sourced once, each bitline's sink is a voltage-controlled current source on a
unit-shaped window, and a trial alters the sunk bitline's gain and runs the transient again.
The thresholds are printed once and compared with the read's. In run v3_cs_tt (``signoff sim
signoff/habsram16.toml column_sense --corner tt --samples 2 -j 2``, extracted column) both
samples gave the offsets and splits of one process a trial (3.18825 and -16.9457 mV), and the
five trials of sample 2 took 2.1 s of wall time in all. ngspice repeats each command of a
session after its prompt, and a first cut of the session read that repeat as output: a deck
named aborted.sp failed at its own ``source aborted.sp`` line, since "aborted" is a fatal word
in a log. The session now skips the commands it sent when it looks for fatal lines
(habsram.ngspice.check_fatal, tests/test_session.py).

The 40 samples took 797.4 CPU s (user and system), or 19.9 s a sample, at tt (run
sensefix_tt) and 776.7 s, or 19.4 s a sample, at ss_cold (run sensefix_ss_cold), against
851.8 s and 800.7 s in runs sense_tt and sense_ss_cold. All four ran on the extracted column
on a loaded machine, with ``-j 2`` on two cores. Every new sample closed its search in three
to five trials. The read holds the sample near 20 s, which is the budget of the CPU table.
With the start-up pulls and the trial session, sample 2 of run v3_cs_tt took 12.6 s from its
first file to its last (read 9.8 s, trials 2.1 s), and the two samples 28.0 CPU s with their
signoff set-up.

Time step of the macro benches
------------------------------

macro_function bounds its step at 500 ps and leaves the truncation error at ngspice's default
(trtol 7). Run at tt against a tenth of that bound, its access time moved by 1.8%, more than
the 1% that a bound must keep, and a tighter truncation error moved it further. All four runs
are ``signoff sim signoff/habsram16.toml macro_function --corner tt`` on the extracted column
with device bypass, on a copy of the tree with the one line changed, each on one core of a
machine that ran 3 to 8 other simulations:

=====================================  ===========  =========
Setting                                access (ns)  CPU (s)
=====================================  ===========  =========
500 ps bound, default trtol (CI)       1.703        617
200 ps bound, default trtol            1.705        1119
50 ps bound, default trtol             1.672        2146
500 ps bound, trtol 2                  1.6275       1132
500 ps bound, trtol 1                  1.6227       1409
=====================================  ===========  =========

The figure converges with the truncation error, not with the bound: trtol 2 and trtol 1
agree within 0.3%, the same finding as the sense_enable timing of column_sense's read, which
runs at trtol 1. With the default, the self-timed path's slow replica ramp is taken in steps
that are too long, so every access comes out about 80 ps (4.6%) late at tt. The error lies on
the safe side of read_access's 5 ns limit, which every corner meets by more than 2 ns, and
trtol 2 would nearly double the CPU time of the longest bench in CI, which CI cannot carry
within its 30 minutes. So CI keeps the default, and read_access and the access times that the
README gives from CI are about 5% longer than the converged figure. The other macro benches
(macro_startup, macro_power, setup_hold) run at the same tolerance.

Since the figure follows the truncation error and not the bound, macro_function's bound is now
2 ns, which lets the idle stretch of each cycle go in fewer steps. At tt it read in 1.7123 ns
with no bit error (run mf2n, ``signoff sim signoff/habsram16.toml macro_function --corner tt``
on a copy of the tree with the one line changed), against 1.705 ns with a tenth of the bound
(the table above), 0.4% apart, and 1.71204 ns at 500 ps in the CI run of commit d6fe150. At
ss_cold and fnsp_hot it read in 2.8171 and 2.0477 ns with no bit error (runs v6), against
2.80988 and 2.0478 ns in that CI run. The runs kept 6229, 5950 and 5946 time points against
7534, 7107 and 7129 at 500 ps, 17% fewer; they ran beside other simulations, so their times
say nothing of the saving. macro_startup's bound went from 500 ps to 2 ns as well: at tt it
gave a clear time of 0.96171 ns, access 1.766 ns, no extra pulse and no bit error with both a
2 ns and a 200 ps bound (runs v6 st_s2n and st_s200p), in 573 time points against 1075, and
724 at 500 ps.

Setup and hold search
---------------------

setup_hold first closed its 16 searches to 40 ps in five rounds of 17 edges, one whole-macro
run a round, and took 1412 CPU-s at tt (``signoff sim signoff/habsram16.toml setup_hold
--corner tt``, extracted column), which CI could not carry at five corners. A round is now 14
edges: the first test edge also loads every flop, the first read starts from a dout set at
the start (first by ``.ic``, now by the pulls of habsram.hold), and the run stops 100 ps
after the last check's window. Three rounds over brackets of 960 ps close each search to
120 ps, and the bench prints that resolution. A first try with
640 ps brackets, (-440, 200) ps for setup and (-160, 480) ps for hold, failed at ss_cold: a
rising din bit arriving 360 ps after the edge at its source was still captured, so that search
passed at every trial and the bench stopped, as it must when a threshold lies outside its
bracket. The brackets are now (-720, 240) and (-240, 720) ps.

The bench took 840, 917, 764, 1447 and 1413 CPU-s at tt, ss_cold, ff_hot, fnsp_hot and
snfp_cold (one core each, on a machine that ran other simulations). The worst setup is
-0.019 ns (ff_hot) and the worst hold 0.325 ns (ss_cold), from which the README states 0.2 and
0.5 ns. One tt round run at a tenth of its 1 ns step bound gave the same pass or fail in all 16
searches and the same pin offsets within 0.005 ps, but the primer read's dout came 1.2 to 1.5%
later (1707 against 1687 ps), more than the 1% that a bound must keep. A 500 ps bound
reproduced the 1 ns run there to 0.1 ps, so the move is not plain step convergence, and its
cause was not found. No pass or fail depends on it, because the bench only needs dout within
5 ns.

setup_hold then ran as two benches, setup_search and hold_search (``python3 -m
habsram.setup_hold setup`` and ``hold``), each with its own chain of eight edges in place of
one chain of fourteen, because in the CI run of commit d6fe150 setup_hold started 22 minutes
in, after the benches of every locked row, and its corners took 10 to 11 minutes beside seven
other whole-macro runs. The setup chain starts with an edge that samples cs low, which only
loads the flops and fails the run if it accesses anything; the hold chain starts with the
hold of cs rising, as before. Each test still follows an edge that sampled its input at the
other level and that tests another input, and the words written to rows 0 and 15 still differ
from each other and from the start-up words in eight bits or more (tests/test_setup_hold.py).
In runs v4 (``signoff sim signoff/habsram16.toml setup_search --corner tt`` and so on,
extracted column, seven simulations at once) the two benches gave the CI run's figures: setup
-0.023879 ns at tt and -0.019090 ns at ff_hot (against -0.023879 and -0.019082), hold
0.171066 ns at tt and 0.324931 ns at ss_cold (against 0.171129 and 0.32492), and each took
5.5 to 6.4 minutes.

Model access from block decks
-----------------------------

model_check composes the read access from four decks and holds it to a short read of the
whole macro (``signoff sim signoff/habsram16.toml model_check --corner tt``, extracted column).
Its first run at tt composed 1.468 ns against a macro read of 1.7306 ns, 15.2% apart. Three
causes were found by reading the macro read's internal nets at a 20 ps step bound:

* The macro read ran at a 1 ns bound with the default trtol, which puts it about 6% late, as
  "Time step of the macro benches" found for macro_function. The same deck read in 1.633 ns at
  a 20 ps bound (172 s), 1.6775 ns at 50 ps and 1.725 ns at 100 ps, and in 1.6309 ns at a 1 ns
  bound with trtol 1 (56 s). Every model_check deck now runs at trtol 1 and a 1 ns bound.
* The row path deck left the clock pins of the dout load flops off clk, so its clk pin rose
  faster than in the macro benches, whose bench loads are clocked from clk. clk to the cycle
  flop's clock buffer came out 45 ps short (0.106 against 0.151 ns). The row deck now clocks
  them from clk.
* The output stage deck fed the sense outputs 0.3 ns after sense_enable, so the gates'
  sense_enable_n had long fallen. In the macro sense_enable_n fell 0.115 ns after
  sense_enable and 0.075 ns after the falling sense output, and held dout back by that much.
  The output deck now gives sense_enable its macro driver and its load of 16 idle extracted
  columns, and puts each state's falling sense output where the column deck measured it.

With all three the error was 0.68% at tt. The column and output decks place an edge by a
secant on their source's time. The placed delay moves by a few picoseconds from run to run
at the 1 ns bound: at ss_cold a 5 ps band took four runs for both decks, and moving the
sense_enable source by 39 and then 18 ps moved the placed delay by 27 and then 22 ps. The
band is now 10 ps.

The planted fault fault_model_figure gives control a clkinv_2 where the sense_enable driver is
a clkinv_8. In one run of model_check at ss_cold on a patched copy of the tree (``signoff sim
signoff/habsram16.toml model_check --corner ss_cold``), trip to sense_enable took 0.813 ns
against the budget's 0.6 ns and the macro read 3.211 ns, and the composed access was 5.9%
short of it (3.022 ns). The column deck drives sense_enable from its own clkinv_8, a kit cell
that stands for control's driver, so it keeps the steep edge of the intended design and the
slower sense decision behind the faulty driver goes unseen. A clkinv_1 there was tried first:
trip to sense_enable took 1.434 ns, the macro read never moved dout, and the bench stopped
before it printed any figure, so that slip could not show a budget row crossed.

Memory of model_check's decks
-----------------------------

model_check first ran its row path, self-timed path, macro read and Qcrit searches side by
side, four processes a corner. Two corners of it beside macro_function at two corners and a
full signoff run filled the machine's 23 GB, and the kernel stopped macro_function at ff_hot
and the macro read at tt (ngspice exit code -9, and "no waveform table" in model_check). A
deck of 16 extracted columns holds 2.1 GB and the macro read 2.9 GB (``ps`` during the runs),
as much as a whole-macro bench, while a Qcrit search on one column holds 0.13 GB. The large
decks now run one at a time and only the two Qcrit searches run beside them, so a model_check
corner takes no more memory than any other whole-macro bench in CI.

Kit cells of the block decks
----------------------------

The decks place kit cells of their own (the clkinv_8 and buf_8 that stand for control's
sense_enable drivers, a nand3_1 and a buf_6), and took the cell definitions from the list that
the macro's blocks use. On a copy patched for fault_model_figure, control no longer used a
clkinv_8, and ngspice stopped with "unknown subckt" before any figure. model_check now names
the kit cells that its decks place (BENCH_CELLS) among those that its listed netlist must
hold.

Output gates waiting on sense_enable_n
--------------------------------------

model_check at ss_cold gave 0.690 ns from the falling sense output to dout, over the plan's
0.6 ns for the output stage. The gates' enable came from an inv_4 on sense_enable, which
itself is a slow edge into 16 columns, so sense_enable_n fell 0.19 ns after sense_enable,
about 0.1 ns after the sense amplifier had resolved. On the output deck at ss_cold (run
output3 of model_check, changed by hand), a clkinv_8 in place of the inv_4 gave 0.718 ns,
because it loads sense_enable more. Taking the enable from sense_n, the nand2_4 output
that drives sense_enable's clkinv_8, through a buf_4 gave 0.557 ns, and through a buf_8 with
nor2_2 set and reset gates 0.506 ns. Control now makes sense_enable_n with a buf_8 from sense_n,
and the set and reset gates are nor2_2. In model_check at ss_cold the output stage then took
0.527 ns and the whole macro read in 2.546 ns against 2.670 ns before. The gates now open
as sense_enable rises, while a sense output may still sit on its bitline's level, which is
1.1 V at tt (macro read at 20 ps). A side whose bitline fell could then set the latch before
the sense amplifier resolves, always to the right value, because the side that stays high
never falls. The first try named the new buffer xsense_gate, which control already used for
the nand2_4, and ngspice stopped with "device already exists"; it is now xlatch_enable.

Self-test blind to a read that does not fire
--------------------------------------------

The March C- controller wrote one background word to every address, so the reads of an element
expected the same word one after the other. A read that does not fire leaves dout at the word
read before, which is then exactly what the controller expects, and only an element's first
read could show it. Run against the new stuck-open faults (``python3 -m habsram.bist bench`` on
a copy of the tree with the earlier controller), March C- missed stuck_open_w9. Odd words now
take the complement of the background, so consecutive reads expect complementary words, and
the same bench finds all three stuck-open reads and the eight decoder faults. The one listed
miss is still the idempotent coupling between bits 2 and 4 of one word.

The flow under make check
-------------------------

The controller's flow passed three times when run alone (``python3 -m habsram.flow``) and
failed in the CI run of commit 3f3fbdc: ORFS's make stopped with "No rule to make target
2_1_floorplan.sdc" just after its floorplan stage had written that file. The flow's make had
inherited MAKEFLAGS from ``make check``, which runs the configurations with ``-j``, so it
joined that job server and ran its stages side by side. flow/run.sh now clears MAKEFLAGS,
MFLAGS and MAKELEVEL before it calls the flow, and the bench then passed under ``make -j3``
with the same figures (setup slack 11.7685 ns, hold slack 0.1762 ns, no routing violation).

Aged ratio of the first cell
----------------------------

The first cell (pull-up 1.0/0.25, no storage capacitor) met the specification's 0.85 but kept
only 0.904 of its critical charge when aged at ss_cold, worst in case 1a at tau 90 ps. A strike
flips the cell when it takes the struck node past the other inverter's trip point, so the
critical charge is the node's stored charge plus what the pull-up restores while the pulse
lasts. Aging weakens only the second part, and at tau 90 ps with a strong pull-up it was about
half of the 20.9 fC. The cell now stores more charge and restores less of it: each storage
node carries an nfet_01v8 of 1.0/1.6 whose gate is the node and whose source, drain and body are
on vss (Cox, about 13 fF, while the node is high, which is the node a strike pulls down), and
the pull-up is 0.42/0.5.

The trials ran qcrit_aging and aging_calibration (``signoff sim signoff/habsram16.toml
qcrit_aging aging_calibration --corner X``) on copies of the tree with the schematic cell
changed. The fresh charge is the q = 1 state at tau 33 ps, and the ratio is the worst of the
three cases and three tau values, every time case 1a at tau 90 ps.

============  ==========  =========  =====================================  ===========
Pull-up       Capacitor   Corner     Worst ratio                            Fresh, 33 ps
============  ==========  =========  =====================================  ===========
1.0/0.25      none        ss_cold    0.904                                  14.5 fC
0.42/0.5      2.0/0.6     tt         0.959                                  26.0 fC
0.42/0.5      2.0/0.6     ss_cold    0.955                                  21.9 fC
0.42/0.5      2.0/0.8     ss_cold    0.957                                  25.7 fC
0.42/0.35     2.0/0.8     ss_cold    0.956                                  25.7 fC
0.42/0.6      2.0/0.6     ss_cold    0.955                                  22.1 fC
0.42/0.5      1.0/1.2     all five   0.954 (ss_cold) to 0.966 (ff_hot)      21.4 fC
0.42/0.5      1.0/1.6     all five   0.958 (snfp_cold) to 0.968 (ff_hot)    25.3 fC
============  ==========  =========  =====================================  ===========

Once the capacitor is about 1.2 um^2 the ratio moves little with either size, so the
1.6 um^2 capacitor was taken for the margin it leaves above the 0.95 that the project row
aged_ratio_robust asks for. With 40 samples at each corner (``signoff sim
signoff/habsram16.toml cell_snm cell_write --corner X --samples 40``) the schematic cell gave a
read SNM of 152.6 mV at fnsp_hot (206.7 mV before) and a write margin of 588.3 mV at snfp_cold
(472.8 mV before), both more than twice their limits. The weaker pull-up costs read SNM, and
the write margin gains from it. The capacitors fit under the access devices, so the cell is
4.8 x 3.85 um against 4.8 x 4.5 um before, and its width still matches the periphery.

Output stage timed behind the real sense outputs
------------------------------------------------

model_check timed the output stage in a deck of its own, with each sense output falling from a
kit buffer where the column deck had measured it. That deck held 16 idle columns for
sense_enable's load and cost two runs of about 22 s a corner. The column deck already carries
the output stage and the dout loads behind the real sense outputs, so the output stage is now
timed there and its own deck is gone. The real sense outputs fall more slowly than a buffered
edge, and the stage took 0.545 ns from the falling sense output to a rising dout at ss_cold on
the redrawn column (``signoff sim signoff/habsram16.toml model_check --corner ss_cold``),
against 0.527 ns in the old deck, which left 9% of the 0.6 ns budget where the plan keeps 10%.
A rising dout went through both nor2_1 of the latch and the two stages of a buf_2. dout is now
driven from latch_n through an inv_2, so a rising dout waits on one latch gate and a falling
one on two. On a copy of the tree with that change the same run gave 0.322 ns rising and
0.511 ns falling, and the macro read in 2.520 ns against 2.549 ns.

Writing the capacitor cell within the self-timed pulse
------------------------------------------------------

The storage capacitors and the weak pull-up slow the side of a write that must rise. In
macro_startup's write of 0xAAAA over 0x5555 at row 10 (one run a corner of ``signoff sim
signoff/habsram16.toml macro_startup`` on a copy of the tree whose deck also saved and measured
column 0's cell, extracted column), times after wl10 reaches vdd/2 were:

=========  ================  =================  ==============
Corner     q falls to vdd/2  qb rises to vdd/2  wordline pulse
=========  ================  =================  ==============
tt         0.184 ns          0.383 ns           0.735 ns
ss_cold    0.318 ns          0.922 ns           1.055 ns
ff_hot     0.174 ns          0.294 ns           0.595 ns
fnsp_hot   0.260 ns          0.556 ns           0.872 ns
snfp_cold  0.192 ns          0.513 ns           0.837 ns
=========  ================  =================  ==============

The write driver pulls the low side past the other inverter's trip point within a third of
the pulse at every corner, which decides the write. The high side comes up through the access
device only to about vdd minus an nfet threshold, which is close to vdd/2 at ss_cold, and the
0.42/0.5 pull-up brings it the rest of the way, so at ss_cold it crosses vdd/2 0.13 ns before
the wordline falls and settles after it. Both the low side and the pull-down it turns on hold
the new state from then, and every later read of the word in macro_function and macro_startup
returned it.

Pitch of the drawn core
-----------------------

The redrawn cell is 4.8 x 3.85 um, so the 16 rows of a column take 61.6 um of cells and the
column with its periphery is 83.8 um tall (94.2 um before). The width stays 4.8 um, which the
precharge, write driver and sense amplifier already match. For the drawn core this gives an
array of 76.8 x 61.6 um of cells, one wordline driver per 3.85 um row, mirrored like the rows,
and a dummy row of the same 3.85 um above the array, so the plan's floorplan shrinks in height
from 72 um of array to 61.6 um.

Critical charge search undecided with the weak pull-up
-------------------------------------------------------

The first qcrit_aging run of the new cell stopped at ss_cold on a step 0.3% above the
threshold at tau 3 ps: 10 ns after the strike both nodes were still at 0.53 and 0.69 V. A
probe of the same deck showed both nodes pulled to 0.26 V by the strike and then rising
together on the weak pull-ups, 7 mV apart after 8 ns and resolved only after 14 ns, because
the cold nfets barely conduct below 0.6 V. Such a step is run again with 40 ns after the
pulse, and a latch still undecided then is an error as before. Steps that settle within 5 ns,
which are nearly all of them, cost what they did.

Step bound of the strike runs
-----------------------------

The strike runs were bounded at 5 ps, and with the larger charges of the new cell the Qcrit
benches took 8.9 (qcrit_fresh) and 3.9 (qcrit_aging) CPU-minutes in the CI run of commit
b2bab13. The pulse's PWL corners are breakpoints, so the bound only sets the steps of the
settling latch, which the truncation error control already follows. At a 20 ps bound
qcrit_aging at snfp_cold, ss_cold and ff_hot and qcrit_fresh at ss_cold and ff_hot gave every
figure that the 5 ps bound gave, to the last digit (``signoff sim signoff/habsram16.toml
qcrit_aging qcrit_fresh --corner X`` on two copies of the tree), so every step of every search
decided alike. qcrit_aging took 31.5 against 47.6 CPU-s at snfp_cold, and qcrit_fresh 63
against about 82 CPU-s at ff_hot. The strike runs are now bounded at 20 ps.

Memory of the macro benches with the capacitor cell
---------------------------------------------------

The 512 storage capacitors raised a whole-macro run from 2.9 to 3.2 GiB (``ps`` during
macro_function at ss_cold). Seven macro_startup runs at tt started beside that run and two
setup and hold searches filled the machine's 23 GiB, and the kernel stopped three of the runs
(ngspice exit code -9, "Out of memory" in the kernel log). signoff starts as many benches as it
has cores, so ``make check`` now gives the macro's configuration one core for each 3.6 GiB of
memory (6 on this machine) and the column's configuration two.

Macro benches on the drawn core
-------------------------------

The macro's decks now take the extracted array in place of 16 copies of the extracted column,
so every whole-macro bench sees the coupling between neighbouring columns and the 5.4 fF more
wire that an inner column's bitlines carry. The wordline drivers and the replica timer's two
leaves are extracted too, and the kit gates of the decoder, the control and the output stage
stay schematic.

macro_function at tt, both runs on the same machine at the same time
(``signoff sim signoff/habsram16.toml macro_function --corner tt`` under ``/usr/bin/time``):

==================================================  ========  ===========  ==========
Tree                                                CPU (s)   access (ns)  Bit errors
==================================================  ========  ===========  ==========
0b499d1, 16 extracted columns (run mf_before)       932.9     1.5985       0
the extracted array, schematic drivers and replica  992.7     1.5823       0
(run mf_array)
a064189, the array, drivers and replica leaves all  983.0     1.6224       0
extracted (run mf_core, alone on the machine)
==================================================  ========  ===========  ==========

The first two ran side by side, and the array cost 6% a corner there. The drawn drivers (each
stage listed finger by finger) and the replica leaves (twelve pulling cells and a dummy row of
16 cells) add about 330 devices to the macro's 4500. mf_core ran with no other simulation for
most of its time, so its CPU time is not comparable with the pair's. A whole-macro run now holds 3.3 GiB
(macro_standby at ff_hot, 3.58 GB of resident memory), against 3.1 before. With the drawn core
macro_standby gave 0.650 uA at ff_hot (run sb_ff), against 0.502 uA in the CI run of b7e25d8.
The core gained the wider output stage of the wordline drivers and the replica's 32 drawn cells
in place of 42 half cells, and how the rise splits between them was not measured. A 1 ns step
bound in place of ngspice's 100 ps default moved the figure to 0.628 uA (3.4%, run sb1n on a
copy of the tree), so the bench keeps the default.

Huge pages for ngspice
----------------------

A whole-macro run holds 3.3 GiB, all of it taken while the deck and the kit's models are
expanded, before the transient starts (macro_startup at tt, resident size read every 2 s). The
kernel here backs memory with transparent huge pages only where a program asks for them
(``madvise``). ``make`` now exports ``GLIBC_TUNABLES=glibc.malloc.hugetlb=1``, which makes
glibc's malloc ask, for every process that make starts. Only the page size of the heap
changes, so ngspice computes the same numbers. Fewer page faults and TLB misses are the likely
reason for the gain, which was not traced further.

Each pair ran on this machine with and without the setting (``signoff sim
signoff/habsram16.toml BENCH --corner tt``, or ngspice on the bench's own deck):

======================================================  =========  =========  =======
Run                                                     plain (s)  huge (s)   figures
======================================================  =========  =========  =======
macro_function on the drawn core, CPU (mf_core pair)    983.0      861.4      equal
macro_startup's deck cut to 40 ns, wall, side by side   52.8       38.2       equal
column_sense, two samples, CPU (cs pair, see below)     32.3       33.3       equal
======================================================  =========  =========  =======

The whole-macro runs gain 12% over a full bench, and about 15 s of it in their set-up, while
column_sense's 1.3 GiB reads gain nothing. The column_sense pair ran on a copy of the tree
whose read slice had only the read row's wordline driver. That variant took 2% less CPU time
than the product's slice and moved the splits by up to 7 mV, so it was not kept. On a kernel
without transparent huge pages the setting does nothing.

Memory of a kit device in ngspice
---------------------------------

A whole-macro run holds 3.58 GB for its 4905 kit devices, about 730 kB a device, and that is
what limits the macro's configuration to six benches at once. The memory comes with the kit's
transistor subcircuits. We measured it with a deck of 100 and one of 400 nfet_01v8 at
0.84/0.15 µm, each in an operating point (``/usr/bin/time``, peak resident size):

============================================  =============  ===============  ==========
Subcircuit                                    100 devices    400 devices      a device
============================================  =============  ===============  ==========
the kit's, 48 model cards                     98.9 MB        331.9 MB         777 kB
a local copy with only the card that fits     24.7 MB        39.4 MB          49 kB
============================================  =============  ===============  ==========

Both gave the same drain voltages, and the one-card copy expanded in 0.46 s against 0.85 s.
The copy was a measurement only: the benches use the kit's models as signoff's header includes
them.

sky130_fd_pr__nfet_01v8 is a subcircuit that holds 48 binned model cards, but the cards are not
where the memory goes. Under the hsa compatibility mode, which signoff's start-up file sets,
ngspice keeps one card an instance. The expanded listing (``listing expand``) of the 100-device
deck has 100 ``.model`` lines with hsa and 4800 without, and its peak resident size is 97 MB
against 119 MB (ngspice on the deck with signoff's header, run k1). So the cards cost about
0.2 MB a device, and the rest of the 777 kB is held elsewhere in the expanded subcircuit,
which was not traced. An earlier version of this note put all of it down to the 48 cards. The
order of w and l on the instance line, an explicit nf or mult, and ngspice's compatibility
modes did not change the resident size much (hs and hsa 642 MB for 800 devices, no mode
822 MB). The whole macro's deck expands to 765,705 lines, and its resident size reaches
3.49 GB eight seconds into the set-up and stays flat through the transient. With
``glibc.malloc.mmap_threshold=4096``, which returns freed blocks to the kernel at once, it is
the same, so the memory stays referenced and is not waiting to be freed. column_sense's read
slice expands to 322,757 lines and holds 1.52 GB. ngspice's own timers give it 4.6 s of
subcircuit expansion, 1.7 s of parsing and 6.5 s of analysis at tt, in 10.5 s of user time
(``rusage all`` on sample 1's read deck).

The transient does not grow it, so the cost is memory and set-up time, not evaluation. Set-up is about 24 s of a whole-macro run (16.6 s of expansion and 6.9 s of
parsing at tt) and 6 s of each of column_sense's 200 reads, about 28 of the macro
configuration's 170 minutes of run time in CI.

Kit gates without their layouts
-------------------------------

The kit's SPICE of sky130_fd_sc_hd gives its devices no junction areas and its nets no wire,
so every kit gate of the periphery (control, the decoder and the output stage) and of the
benches' drivers and loads switched faster than it will on silicon. model_check built the
model's access from block decks on those gates and compared it with a whole-macro read on the
same gates, so both sides carried the same error and model_access read 0.55% at ss_cold.

signoff/habsram16.toml now lists every kit gate that the project places with
``parasitics = "c"``, and signoff then gives it as Magic extracts it from the kit's own
layout, with its drawn junctions and in-cell wiring. The plain decks take the gates from
there. The command benches (model_check, column_sense and the setup and hold searches) list
them too and take every kit gate from their listed netlist. They stop when one is missing there
or has a device without ad, as, pd and ps (habsram.netlist.require_listed), and
tests/test_kit_gates.py holds the configuration to every gate that cells/, benches/ and
habsram/ place. The configurations of kind analog (column, array, wordline driver, replica
timer) already took their benches' kit gates extracted. The nets between the periphery's
gates keep their estimated wire loads until the periphery is routed.

The project row model_access_drawn_gates holds the model against a macro read on the
extracted gates at ss_cold. With only the macro read on them and the block decks on the kit's
SPICE (commit 98679a6, ``signoff sim signoff/habsram16.toml model_check --corner ss_cold``)
the model composed 2.523 ns against a read of 3.347 ns, 24.6%, and the row failed with
model_access. With every deck on the extracted gates, the read path's blocks at ss_cold moved
as follows (same command, on the tree of 00b621c, whose output stage is described in the next
note):

==========================  ======  ===============  ==================
Block                       Budget  kit SPICE (ns)   extracted (ns)
==========================  ======  ===============  ==================
clk pin to wordline         2.2     1.449            2.021
clk pin to dummy wordline   2.2     1.473            2.068
dummy wordline to trip      0.2     0.158            0.167
trip to sense_enable        0.6     0.303            0.344
sense_enable to output      0.3     0.086            0.088
sense output to dout        0.6     0.503            0.506
composed access                     2.523            3.173
macro read                          2.537            3.198
==========================  ======  ===============  ==================

The kit SPICE column is the run of commit 98679a6 but its macro read, which is model_check's
in the CI run of 15fcfdf. Most of the 0.65 ns lies in the row path, whose clock buffer, flops and gates all
drive their own junctions. The gates cost little simulation time: macro_function at tt took
918 CPU-s on the extracted gates against 870 CPU-s on the kit's SPICE, both runs side by side
on the same machine (``signoff sim signoff/habsram16.toml macro_function --corner tt``), and
read in 2.047 ns against 1.622 ns.

Falling dout behind a nor2_1
----------------------------

On the extracted gates the sense output to dout took 0.690 ns at ss_cold for a falling dout,
against the 0.6 ns budget. A stored 0 pulls sa_out, which raises reset, which drops latch,
which raises latch_n, which drops dout through the inv_2. The rise of latch_n, a nor2_1 with
two hvt pfets in series, into the output inverter and the other latch gate was the slow stage.
Stage times of bit 0 in model_check's column deck at ss_cold on the extracted gates (runs
ostage base and v1 to v5, ngspice on a copy of that deck):

=================================  =======  ========  ========  ========  ==========
Output stage                       reset    latch     latch_n   dout      sense out
                                   rises    falls     rises     falls     to dout
=================================  =======  ========  ========  ========  ==========
latch_n nor2_1 (before)            0.172    0.065     0.313     0.140     0.690
latch_n nor2_2                     0.172    0.081     0.192     0.106     0.552
both latch gates nor2_2            0.203    0.081     0.201     0.115     0.600
latch_n nor2_2, set and reset      0.218    0.068     0.191     0.105     0.582
nor2_4
latch_n nor2_2, output inv_1       0.172    0.081     0.161     0.129     0.543
latch_n nor2_4 (kept)              0.172    0.104     0.141     0.088     0.505
=================================  =======  ========  ========  ========  ==========

latch_n is now a nor2_4. A rising dout then takes 0.496 ns against 0.406 ns, because set drives
the larger gate, so both edges sit near 0.5 ns and keep 16% of the budget. column_sense's
slice carries the same output gating.

Input hold on the drawn gates
-----------------------------

In the first CI run on the extracted gates (commit 00b621c, ``.ci/run`` on a clean clone with
8 cores) macro_function found no dout edge in any read at ss_cold. Every address flop stayed
at 1 and we_q at the level the pin took after its window, so only wl15 ever rose. The clock
buffer (clkbuf_16 into 22 flops and 10 fF) put the flops' clock 0.37 ns after the clk pin,
and the bench's buf_2 on clk, which also drives the 16 dout load flops, put the clk pin
0.35 ns after its source. An input that left 0.5 ns after the edge at its source crossed at
the pin 0.64 ns after it, before the flops clocked. The searches on the same tree
(``signoff sim sweeps/setup_hold.toml setup_search hold_search --corner ss_cold,ff_hot``, run
sh1) gave a hold of 0.393 ns at ss_cold and 0.234 ns at ff_hot and a setup of -0.123 and
-0.019 ns, all taken at the pins, so the flops wanted their data late.

Each input then reached its flop through a buf_2 (cells/control.spice of 417d4bb), about
0.2 ns at ss_cold and 0.09 ns at ff_hot. The same searches (run sh2) then gave a hold of
0.155 ns at ss_cold and 0.137 ns at ff_hot and a setup of 0.125 and 0.106 ns. The failure came
from the bench, whose window was timed at the sources while its clk pin lagged the inputs'
pins by about 0.2 ns, and the buffers were taken out again once the window was placed at the
pins ("Setup lost to the input buffers").

Setup lost to the input buffers
-------------------------------

A buf_2 ahead of each input flop delays D by 0.1 to 0.2 ns, which the setup pays. A reading of
the circuit of 1acdac6 with the window applied at the pins reported bit errors at the fnsp_cold
crossing and on a mismatch sample at ss_cold with 0.197 ns of setup at the pins. macro_function
could not show it: its window was timed at the sources of the bench's buf_2 drivers, and the
clk driver, which also clocks the 16 dout load flops, put the clk pin 0.34 ns after its source
at fnsp_cold and ss_cold against 0.11 to 0.22 ns for the inputs, so the pins saw up to 0.24 ns
more setup and as much less hold than the port table states. It also ran only at the five
corners with nominal devices, and macro_startup, which the crossings run, moves its inputs half
a period after each edge.

The window stimuli now place their sources for the drivers (habsram/stimulus.py). A first
transient to just past the first edge measures every driver's rising and falling delay, and
alterparam and reset move the sources before the full transient: an entry into the window by
the clk driver's delay less the fastest input driver's for its edge, an exit by the clk
driver's delay less the slowest's, so that no pin sees more than the stated window. A shift
for each input gave 6662 time points on a mismatch sample at ss_cold against 1184 with the four
shared shifts, since every distinct source corner is a breakpoint. The table's points lie up
to 150 ps apart at the edges, and pin crossings read from it moved by up to 17 ps, so the
sources aim 20 ps inside the window; the post step reads the widest setup and hold at the pins
(rows window_pin_setup and window_pin_hold). macro_window runs the program in ten cycles for
the fnsp_cold crossing and two mismatch samples at ss_cold, the fewest that signoff takes.

On the circuit with the buffers (runs of ``signoff sim signoff/habsram16.toml macro_window``
on 9f55b5e's benches) macro_window gave no bit error and no wrong row at fnsp_cold (0.179 ns of
setup and 0.486 ns of hold at the pins) and on both mismatch samples at ss_cold (0.177 / 0.479
and 0.174 / 0.486 ns). Copies of the fnsp_cold run with time points forced every 20 ps around
each edge (0.180 / 0.480 ns) and with a 20 ps step bound (0.174 / 0.486 ns) gave none either,
so these benches did not reproduce the reported bit errors. control alone at fnsp_cold, with
its kit gates extracted, a falling addr0 at the pin and a 5 ps step bound, shows the cost of
the buffer: the flop took the 0 with 0.15 ns of setup at the pins and kept its 1 with 0.10 ns,
while without the buffer it took the 0 with none. The buffers were added for the source-timed
window's hold, which the pins no longer see, so they are gone and each pin goes straight to its
flop's D.

Without them macro_window gave no bit error and no wrong row at fnsp_cold (0.175 / 0.489 ns at
the pins), at ss_cold (0.175 / 0.479 ns) and on both ss_cold mismatch samples (0.177 / 0.481
and 0.179 / 0.486 ns), and macro_function at tt read every bit (0.180 / 0.478 ns, access
1.967 ns). The CI run of 259628e and the crossings give the rest (README, "Results").

A whole-macro run now holds 3.46 to 3.53 GiB (``ps`` during that CI run), against 3.33 GiB
before, since the decks also save the input pins, and six such runs beside the array's bench
(2.0 GiB) would fill the 23.5 GiB of an 8-core machine; six beside other simulations here lost
one to the kernel. ``make check`` gives the macro's configuration one core for each 4.0 GiB of
memory (five on such a machine, two on two cores as before).

Sense output settled before sense_enable at ff_hot
--------------------------------------------------

In the same CI run model_check stopped at ff_hot with "sa_out0 does not fall through vdd/2
after 3.559 ns". On the extracted gates the clkinv_8 gives the 16 columns' sense_enable a
slower edge, and the latch settles before sense_enable reaches 50%: sa_out0 dipped at
3.456 ns, came back at 3.497 ns and fell for good at 3.544 ns, with sense_enable crossing at
3.559 ns. The column deck took the first fall after sense_enable, and there was none. It now
takes the last crossing of the read after the wordline, where the net must end (sense
outputs low, dout at the read word), so the sense delay may be negative at the fast corners.
At ss_cold it is unchanged. model_check at ff_hot then read -0.002 ns from sense_enable to the
sense outputs and composed 1.430 ns against the macro's 1.434 ns (run mc_ff, ``signoff sim
signoff/habsram16.toml model_check --corner ff_hot``).

Supply current at the fast corner
---------------------------------

The specification states the supply current at the typical corner, where macro_power draws
220.4 uA on the extracted kit gates (signoff run of 417d4bb). The recorded sweep over every
corner (``make power-corners POWER_CORNERS_JOBS=3`` on the circuits of 417d4bb) gives 261.8 uA
at ff_hot, over the 250 uA that the typical row holds, against 212.1 uA on the kit's SPICE
(commit f85adec). The gates' junctions and in-cell wiring add 40 uA at tt (176.1 uA in the CI
run of 15fcfdf, 216.5 uA in that of 00b621c), and the 22 input buffers about 4 uA more. At
1.98 V each switched capacitance draws 10% more charge than at 1.8 V, which accounts for about
22 uA of the 41 uA between tt and ff_hot. The rest was not split. No row holds the current at
ff_hot, so it is recorded here and in doc/power_corners.csv, not mended. That run's signoff sim ended on the ff_hot miss
before the target copied its table, so doc/power_corners.csv was copied from the run's
values.csv by hand, and the target now copies it whatever the rows say.

Without the input buffers (``make power-corners POWER_CORNERS_JOBS=2`` on the circuits of
79316dc, 33 minutes and 61.4 CPU-minutes beside other simulations) the sweep gives 216.5 uA at
tt and 257.5 uA at ff_hot, 3.8 and 4.3 uA less, and a standby leakage of 0.676 uA at ff_hot.
ff_hot stays over 250 uA, recorded and not mended.

CPU time of CI
--------------

CI may run on a machine with 2 cores, where its 120 minutes hold about 200 CPU-minutes (user
plus system time of ``/usr/bin/time bash .ci/run``). The clean-clone run of commit ec0936b
used 318 CPU-minutes (306 user, 12 system), so the setup and hold searches left CI for
``make setup-hold``, the stated window moved into macro_function's own stimulus, model_check
lost its output stage deck, and ``make check`` runs the macro's configuration on fewer cores
(see "Memory of the macro benches with the capacitor cell").

The table gives each bench's budget over the whole CI run, all corners and samples together,
and what it used. Each run is one ngspice process on one core, so the measured columns are the
wall time of each run folder (first to last file) summed over the bench's runs. model_check's
two Qcrit searches run beside its decks and are not in its column, and the flow uses two
cores for the time given. The last line is ``/usr/bin/time`` around the whole of .ci/run.

=========================  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ========
Bench                      Budget  259628e  6f5c061  00b621c  15fcfdf  600aea6  a064189  1087a06  b7e25d8  b2bab13  ec0936b
=========================  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ========
macro_function             80      133.2    92.2     87.0     91.2     75.5     87.8     67.8     77.2     86.4     89
macro_window               15      12.6     \-       \-       \-       \-       \-       \-       \-       \-       \-
column_sense               50      72.8     53.6     52.3     51.8     43.0     55.9     40.4     43.3     53.9     71
model_check                15      26.8     21.0     14.8     14.8     12.6     15.9     13.4     15.8     16.7     35
macro_startup              8       10.5     9.2      8.0      8.3      6.4      8.6      6.4      7.8      7.7      13
setup_search, hold_search  0       0        0        0        0        0        0        0        0        0        75
qcrit_fresh                6       9.0      7.1      5.8      5.3      5.1      4.8      5.0      5.1      8.9      \-
qcrit_aging                3       4.0      2.7      2.5      2.7      2.6      2.3      2.2      2.4      3.9      \-
cell_snm, cell_write       7       8.5      6.5      5.9      6.3      5.8      5.7      4.8      5.1      7.1      \-
aging_calibration          0.1     <0.1     <0.1     <0.1     <0.1     <0.1     <0.1     <0.1     <0.1     <0.1     \-
macro_power                6       8.3      6.5      5.9      5.8      4.8      5.9      4.4      5.5      5.6      \-
macro_standby              4       4.7      3.8      3.9      3.9      3.5      3.8      3.0      3.6      3.6      \-
bist, bist_reset, flow     4       3.8      3.2      1.9      1.9      1.4      1.6      1.4      1.6      1.8      \-
planted faults             12      5.4      6.3      4.1      11.4     8.8      10.9     8.9      10.5     11.7     \-
array.toml                 7       13.8     20.8     9.4      8.9      6.8      9.6      \-       \-       \-       \-
wordline_driver.toml,      3       9.7      7.5      2.4      2.6      2.4      3.0      1.5      1.5      1.5      \-
replica_timer.toml,         
column.toml, unit tests         
the rest, together         \-      \-       \-       \-       \-       \-       \-       \-       \-       \-       about 35
whole of .ci/run           200     308.6    215.2    207.4    217.4    180.7    218.6    163.8    184.6    215.2    318
=========================  ======  =======  =======  =======  =======  =======  =======  =======  =======  =======  ========

The 259628e column is the two-core run with macro_window's three runs (fnsp_cold and two
mismatch samples at ss_cold) and the placement transient and reset in every window deck,
which came with the window at the pins ("Setup lost to the input buffers"). It ran beside the
setup and hold searches, the crossings and the power sweep on the other six cores, which share
the memory bus, so its times are inflated by an amount that was not measured. The 6f5c061
column is the run under ``taskset -c 0,1``. All configurations share the two
cores there, so each run folder's wall time holds its waits as well, which is why the small
configurations and model_check read higher than on 8 cores. Its whole is ``/usr/bin/time``.

In the run of 00b621c, the first with every kit gate extracted from its layout, macro_function
read no dout at ss_cold ("Input hold on the drawn gates") but ran to its end, and model_check
stopped at ff_hot after its block decks ("Sense output settled before sense_enable at ff_hot"),
so its column lacks that corner's macro read. The planted faults took 4.1 minutes there, with
fault_missing_read on one macro_startup run.

The ec0936b column is the design review's reading of that run's folders, in the same way, which
gives the smaller benches only together, with the whole from ``/usr/bin/time``. In b2bab13
macro_function ran 76 cycles of the window stimulus on the capacitor cell, which took 963 CPU-s
at tt alone (``signoff sim signoff/habsram16.toml macro_function --corner tt`` with ``rusage
all``: 9104 time points, 1525 of them rejected for truncation error, 47036 iterations, 702 s of
it loading the devices), against 617 CPU-s for 66 cycles of the earlier stimulus on the first
cell. With at most six benches at once its five corners cost about what they did beside eight.
The planted faults in b2bab13 were fault_missing_read (macro_startup at five corners, 7.3),
fault_model_figure (model_check at ss_cold, 2.9 and its searches) and fault_logic and
fault_layout (seconds).

Three attempts were made on the CPU time, each checked before CI:

1. The run of b2bab13: searches out of CI, the window in macro_function, the output stage
   timed in model_check's column deck, and the macro's configuration on one core for each
   3.6 GiB. 215.2 CPU-minutes (205.9 user, 9.3 system) and 38.2 minutes of wall time.
2. macro_function at tt with ``itl4=20``, to see whether its rejected time points came from
   Newton failures: the same 9104 time points and 47068 iterations, so they come from the
   truncation error, and the option was not kept. A run without device bypass was stopped
   after 13 minutes, since bypass saved 19% when it was brought in.
3. The run of b7e25d8: the strike runs at a 20 ps bound ("Step bound of the strike runs") and
   model_check's placement runs in one ngspice session. 184.6 CPU-minutes (177.1 user, 7.5
   system) and 33.5 minutes of wall time, with the same figures as b2bab13 but for two block
   delays in their sixth digit. The Qcrit benches and model_check account for 6 CPU-minutes of
   the drop. macro_function and column_sense, which did not change, took 9 and 11 CPU-minutes
   less than in b2bab13. The run of 1087a06, whose circuits and benches are those of b7e25d8
   and whose values.csv is the same line for line, used 163.8 CPU-minutes (156.8 user, 7.0
   system) in 29.8 minutes, so runs of the same tree differ by 10% or more with the machine's
   load.

model_check stays above its budget of 3 CPU-minutes a corner: its decks and its macro read took
15.8 over the five corners in b7e25d8, and its two Qcrit searches run beside them. What is left
is mostly the locked rows' own work: 68 to 86 CPU-minutes of macro_function, whose five corners
each take some 47,000 Newton iterations, and 40 to 54 of column_sense, whose 200 samples each
expand and parse the read slice again (7.8 s of a 15 s read at tt). The margin to 200 is about
the spread between two runs, so the next drawn block must come with a saving. No row, corner,
sample count, stimulus pattern or resolution was cut, and no tolerance was loosened.

The CI runs so far, each ``.ci/run`` on a clean clone with ../shared beside it and an empty
HOME, on 8 cores:

========  ==========  ==============================================================
Commit    make check  Change
========  ==========  ==============================================================
892c368   3139 s      the column drawn and extracted, setup_hold and macro_startup added
1f6a0a2   3124 s      setup_hold's rows first among the project's rows
d6fe150   2231 s      held nodes pulled in place of .ic, a sample's trials in one
                      session, the unit tests beside the signoff runs
eafe767   2050 s      setup and hold as two benches, bypass in macro_power and
                      macro_startup, Qcrit steps in one session, a 2 ns step bound in
                      macro_function and macro_startup
efc6b84   1927 s      a comment in habsram/hold.py; the same figures as eafe767, the
                      last search ending 30.4 minutes in
3f3fbdc   2357 s      model_check, the controller's benches and flow, the output latch
                      change; the flow failed under make check's job server
ef2e236   2270 s      the flow's make off the job server, the datasheet generator;
                      SIGNOFF PASS on both configurations
b2bab13   2280 s      the capacitor cell, the window stimulus, the searches out, the
                      macro's configuration on 6 cores; SIGNOFF PASS on both, 215.2
                      CPU-minutes
b7e25d8   2005 s      strike runs at 20 ps, model_check's placement in one session;
                      SIGNOFF PASS on both, 184.6 CPU-minutes
1087a06   1786 s      the datasheet and documents of b7e25d8's run; the same values.csv,
                      SIGNOFF PASS on both, 163.8 CPU-minutes
97150ee   \-          documents only; the same values.csv, SIGNOFF PASS on both, 30.3
                      minutes in all
0b499d1   1879 s      documents only; the same values.csv, SIGNOFF PASS on both, 31.4
                      minutes in all
a064189   2347 s      the drawn core: the array, the wordline drivers and the replica
                      leaves extracted in every macro bench, three new configurations;
                      SIGNOFF PASS on all five, 218.6 CPU-minutes, 39.1 minutes in all
600aea6   1919 s      glibc's huge-page malloc for every process make starts; the same
                      values.csv as a064189, SIGNOFF PASS on all five, 180.7
                      CPU-minutes, 32.0 minutes in all
af1b11e   2125 s      the small configurations at nice 10; the same values.csv,
                      SIGNOFF PASS on all five, 202.3 CPU-minutes, 35.5 minutes in all,
                      every bench of the macro's configuration about 10% slower
e6710e1   2126 s      documents only; the same values.csv, SIGNOFF PASS on all five,
                      203.3 CPU-minutes, 35.5 minutes in all
15fcfdf   2313 s      the small configurations at normal priority again, documents;
                      the same values.csv, SIGNOFF PASS on all five, 217.4
                      CPU-minutes, 38.6 minutes in all
00b621c   \-          every kit gate extracted from its layout, latch_n a nor2_4;
                      SIGNOFF FAIL on the macro's configuration (macro_function at
                      ss_cold, model_check at ff_hot), the other four PASS, 207.4
                      CPU-minutes, 35.8 minutes in all
6f5c061   6526 s      input hold buffers, model_check's settled edges, documents;
                      two cores (taskset -c 0,1), SIGNOFF PASS on all five, 215.2
                      CPU-minutes, 108.8 minutes in all, 19 over the two-core bar
                      of 90
========  ==========  ==============================================================

With the drawn core, CI's CPU time came within 200 minutes in one run of five, and its wall
time in none. Seven attempts were made on it after the run of a064189, each measured before CI:

1. column_sense's read slice with only the read row's wordline driver: 2% less CPU time and
   splits moved by up to 7 mV (run cs, two samples at tt), not kept.
2. macro_standby with a 1 ns step bound: 0.628 against 0.650 uA, not kept ("Macro benches on
   the drawn core").
3. glibc's huge-page malloc: 12% off a whole-macro run with the same output, kept ("Huge pages
   for ngspice"). The CI run of 600aea6 took 32.0 minutes, 180.7 CPU-minutes, and 292 s of
   system time against 596 s.
4. The four small configurations at nice 10, so that they take the cores the macro's
   configuration leaves idle. The runs of af1b11e and e6710e1 took 35.5 minutes each, and 202.3
   and 203.3 CPU-minutes.
5. Gear integration on macro_function, its deck cut to 300 ns at tt (ngspice on the deck of
   the run folder, ``rusage all``): 2361 time points (479 rejected) and 11,462 iterations in
   233 s of user time, against 1668 (261 rejected), 8641 and 177 s with the trapezoidal rule.
   Not kept.
6. The small configurations at normal priority again, to see whether the priority had slowed
   the macro's benches. The run of 15fcfdf took 38.6 minutes and 217.4 CPU-minutes, with
   macro_function at 91.2 minutes of run time against 75.5 at 600aea6 and 83.0 at af1b11e. So
   the priority is not what moved the runs. The same tree, benches and figures cost 181 to 217
   CPU-minutes on this machine from run to run, and the priority setting was dropped as having
   no measured effect.
7. fault_missing_read reruns the row startup_bit_errors_tt, macro_startup at tt alone, in
   place of startup_bit_errors at five corners. The planted faults took 4.1 minutes of run time
   in the run of 00b621c against 11.4 in that of 15fcfdf, and they run last, so the saving
   comes off the end of CI. The kit gates extracted from their layouts cost about 5% of a
   whole-macro run ("Kit gates without their layouts").

What is left is the macro's configuration itself, and its floor follows from memory. A
whole-macro run holds 3.58 GB, nearly all of it in the kit's expanded transistor subcircuits
("Memory of a kit device in ngspice"), so six run at once on the 23.5 GiB machine and a seventh would not fit beside
the array's bench. The configuration's benches took 170 minutes of run time at 600aea6 and 192
at 15fcfdf, which at six at once is 28 and 32 minutes, and the planted faults add 4 to 5 more
at the end. Even with the faults' tail cut to one round of macro_startup (1.3 minutes), the
fastest run measured would end near 30 minutes. Fewer corners, samples or stimulus cycles
would change what the locked rows test, so CI's 30 minutes and 200 CPU-minutes stay on
signoff/pending with the runs' figures.
