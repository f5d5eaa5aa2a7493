* dummy_row: the dummy wordline's 16 tied bitcells (decks also include bitcell_half.spice)
.subckt dummy_row dummy_wl vdd vss

* Each cell is the array's bitcell with q tied to vss and each bitline contact tied to the
* node on its own side, as in layout/dummy_row.tcl. The cell then holds q = 0 from power-up,
* and neither access device carries current while dummy_wl is high. The bl side's access device
* is on with both ends at 0 V and the blb side's is off with both ends at vdd, which is the gate
* load of a cell in a row being read.
xcell0_bl vss dummy_wl qb0 vss vdd vss bitcell_half
xcell0_blb qb0 dummy_wl vss qb0 vdd vss bitcell_half
xcell1_bl vss dummy_wl qb1 vss vdd vss bitcell_half
xcell1_blb qb1 dummy_wl vss qb1 vdd vss bitcell_half
xcell2_bl vss dummy_wl qb2 vss vdd vss bitcell_half
xcell2_blb qb2 dummy_wl vss qb2 vdd vss bitcell_half
xcell3_bl vss dummy_wl qb3 vss vdd vss bitcell_half
xcell3_blb qb3 dummy_wl vss qb3 vdd vss bitcell_half
xcell4_bl vss dummy_wl qb4 vss vdd vss bitcell_half
xcell4_blb qb4 dummy_wl vss qb4 vdd vss bitcell_half
xcell5_bl vss dummy_wl qb5 vss vdd vss bitcell_half
xcell5_blb qb5 dummy_wl vss qb5 vdd vss bitcell_half
xcell6_bl vss dummy_wl qb6 vss vdd vss bitcell_half
xcell6_blb qb6 dummy_wl vss qb6 vdd vss bitcell_half
xcell7_bl vss dummy_wl qb7 vss vdd vss bitcell_half
xcell7_blb qb7 dummy_wl vss qb7 vdd vss bitcell_half
xcell8_bl vss dummy_wl qb8 vss vdd vss bitcell_half
xcell8_blb qb8 dummy_wl vss qb8 vdd vss bitcell_half
xcell9_bl vss dummy_wl qb9 vss vdd vss bitcell_half
xcell9_blb qb9 dummy_wl vss qb9 vdd vss bitcell_half
xcell10_bl vss dummy_wl qb10 vss vdd vss bitcell_half
xcell10_blb qb10 dummy_wl vss qb10 vdd vss bitcell_half
xcell11_bl vss dummy_wl qb11 vss vdd vss bitcell_half
xcell11_blb qb11 dummy_wl vss qb11 vdd vss bitcell_half
xcell12_bl vss dummy_wl qb12 vss vdd vss bitcell_half
xcell12_blb qb12 dummy_wl vss qb12 vdd vss bitcell_half
xcell13_bl vss dummy_wl qb13 vss vdd vss bitcell_half
xcell13_blb qb13 dummy_wl vss qb13 vdd vss bitcell_half
xcell14_bl vss dummy_wl qb14 vss vdd vss bitcell_half
xcell14_blb qb14 dummy_wl vss qb14 vdd vss bitcell_half
xcell15_bl vss dummy_wl qb15 vss vdd vss bitcell_half
xcell15_blb qb15 dummy_wl vss qb15 vdd vss bitcell_half
.ends dummy_row
