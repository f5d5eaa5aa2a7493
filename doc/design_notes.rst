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
