* replica_column: replica bitline of 16 bitcells with its precharge and the trip gate
* (decks also include bitcell_half.spice)
.subckt replica_column dummy_wl trip vdd vss

* Every cell has qb tied to vdd and blb on vdd, as in layout/replica_column.tcl, so it holds
* a zero on the replica bitline side and its blb side never conducts.

* pulling cells, rows 4 to 15, which discharge replica_bl through access and pull-down in
* series as a read of a stored zero does
xcell15_bl replica_bl dummy_wl vdd q15 vdd vss bitcell_half
xcell15_blb vdd dummy_wl q15 vdd vdd vss bitcell_half
xcell14_bl replica_bl dummy_wl vdd q14 vdd vss bitcell_half
xcell14_blb vdd dummy_wl q14 vdd vdd vss bitcell_half
xcell13_bl replica_bl dummy_wl vdd q13 vdd vss bitcell_half
xcell13_blb vdd dummy_wl q13 vdd vdd vss bitcell_half
xcell12_bl replica_bl dummy_wl vdd q12 vdd vss bitcell_half
xcell12_blb vdd dummy_wl q12 vdd vdd vss bitcell_half
xcell11_bl replica_bl dummy_wl vdd q11 vdd vss bitcell_half
xcell11_blb vdd dummy_wl q11 vdd vdd vss bitcell_half
xcell10_bl replica_bl dummy_wl vdd q10 vdd vss bitcell_half
xcell10_blb vdd dummy_wl q10 vdd vdd vss bitcell_half
xcell9_bl replica_bl dummy_wl vdd q9 vdd vss bitcell_half
xcell9_blb vdd dummy_wl q9 vdd vdd vss bitcell_half
xcell8_bl replica_bl dummy_wl vdd q8 vdd vss bitcell_half
xcell8_blb vdd dummy_wl q8 vdd vdd vss bitcell_half
xcell7_bl replica_bl dummy_wl vdd q7 vdd vss bitcell_half
xcell7_blb vdd dummy_wl q7 vdd vdd vss bitcell_half
xcell6_bl replica_bl dummy_wl vdd q6 vdd vss bitcell_half
xcell6_blb vdd dummy_wl q6 vdd vdd vss bitcell_half
xcell5_bl replica_bl dummy_wl vdd q5 vdd vss bitcell_half
xcell5_blb vdd dummy_wl q5 vdd vdd vss bitcell_half
xcell4_bl replica_bl dummy_wl vdd q4 vdd vss bitcell_half
xcell4_blb vdd dummy_wl q4 vdd vdd vss bitcell_half

* idle cells, wordline on vss, leaking onto replica_bl
xcell3_bl replica_bl vss vdd q3 vdd vss bitcell_half
xcell3_blb vdd vss q3 vdd vdd vss bitcell_half
xcell2_bl replica_bl vss vdd q2 vdd vss bitcell_half
xcell2_blb vdd vss q2 vdd vdd vss bitcell_half
xcell1_bl replica_bl vss vdd q1 vdd vss bitcell_half
xcell1_blb vdd vss q1 vdd vdd vss bitcell_half
xcell0_bl replica_bl vss vdd q0 vdd vss bitcell_half
xcell0_blb vdd vss q0 vdd vdd vss bitcell_half

* replica precharge, off while dummy_wl is high
* as the column's bitline pull-up; restores replica_bl to 90% 0.53 ns after dummy_wl falls at ss_cold
* (replica_timer bench, extracted leaves), well inside the cycle; on in standby, so minimum length
xprecharge replica_bl dummy_wl vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* trip gate
* strong pull-up against a minimum pull-down raises the threshold so trip rises early; l=0.2 for standby leakage
xtrip_p trip replica_bl vdd vdd sky130_fd_pr__pfet_01v8 w=2.1 l=0.2 ad=0.609 as=0.609 pd=4.78 ps=4.78
* minimum, it only returns trip low after the replica bitline is restored
xtrip_n trip replica_bl vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends replica_column
