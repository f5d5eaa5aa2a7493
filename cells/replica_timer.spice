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
* in the dummy row and two in each of the 12 pulling cells, 56 against a real row's 32, and
* the replica precharge gate. Its extracted wire is 21.3 fF in the dummy row, against 22.4 fF
* on a real row, and 25.8 fF in the replica column, mostly the pulling cells' own wordlines.
xdummy_row dummy_wl vdd vss dummy_row
xreplica_column dummy_wl trip vdd vss replica_column
.ends replica_timer
