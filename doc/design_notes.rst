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
