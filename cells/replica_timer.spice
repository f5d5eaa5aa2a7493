* replica_timer: dummy row and replica bitline that time the read
* (decks also include bitcell_half.spice, dummy_row.spice and replica_column.spice)
.subckt replica_timer wl_enable trip dummy_wl vdd vss

* dummy row driver
* The address inputs of the row gate are tied high, so the dummy row fires with every access.
xgate wl_enable vdd vdd vss vss vdd vdd dummy_select_n sky130_fd_sc_hd__nand3_1
xdriver dummy_select_n dummy_wl vdd vss wordline_driver

* drawn leaves, whose extraction carries the wire
* dummy_wl crosses the dummy row's 16 cells as a real wordline crosses its row, then runs down
* the replica column to its pulling cells and the precharge gate. It carries 32 access gates
* in the dummy row and two in each of the six pulling cells, 44 against a real row's 32, plus
* the replica precharge gate and about 70 um of metal2 beside the replica column.
xdummy_row dummy_wl vdd vss dummy_row
xreplica_column dummy_wl trip vdd vss replica_column
.ends replica_timer
