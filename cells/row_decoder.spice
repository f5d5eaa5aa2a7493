* row_decoder: 4-to-16 row select from two 2-to-4 predecoders
.subckt row_decoder addr3 addr2 addr1 addr0 wl_enable select0_n select1_n select2_n select3_n select4_n select5_n select6_n select7_n select8_n select9_n select10_n select11_n select12_n select13_n select14_n select15_n vdd vss

* address complements
xinv0 addr0 vss vss vdd vdd addr0_n sky130_fd_sc_hd__inv_2
xinv1 addr1 vss vss vdd vdd addr1_n sky130_fd_sc_hd__inv_2
xinv2 addr2 vss vss vdd vdd addr2_n sky130_fd_sc_hd__inv_2
xinv3 addr3 vss vss vdd vdd addr3_n sky130_fd_sc_hd__inv_2

* predecoders
* A complement arrives one inverter late, so it goes to B, the faster input of nor2.
xlow0 addr1 addr0 vss vss vdd vdd low0 sky130_fd_sc_hd__nor2_2
xlow1 addr1 addr0_n vss vss vdd vdd low1 sky130_fd_sc_hd__nor2_2
xlow2 addr0 addr1_n vss vss vdd vdd low2 sky130_fd_sc_hd__nor2_2
xlow3 addr1_n addr0_n vss vss vdd vdd low3 sky130_fd_sc_hd__nor2_2
xhigh0 addr3 addr2 vss vss vdd vdd high0 sky130_fd_sc_hd__nor2_2
xhigh1 addr3 addr2_n vss vss vdd vdd high1 sky130_fd_sc_hd__nor2_2
xhigh2 addr2 addr3_n vss vss vdd vdd high2 sky130_fd_sc_hd__nor2_2
xhigh3 addr3_n addr2_n vss vss vdd vdd high3 sky130_fd_sc_hd__nor2_2

* row gates
* wl_enable goes to A, the input next to the output, because it arrives last.
xrow0 wl_enable low0 high0 vss vss vdd vdd select0_n sky130_fd_sc_hd__nand3_1
xrow1 wl_enable low1 high0 vss vss vdd vdd select1_n sky130_fd_sc_hd__nand3_1
xrow2 wl_enable low2 high0 vss vss vdd vdd select2_n sky130_fd_sc_hd__nand3_1
xrow3 wl_enable low3 high0 vss vss vdd vdd select3_n sky130_fd_sc_hd__nand3_1
xrow4 wl_enable low0 high1 vss vss vdd vdd select4_n sky130_fd_sc_hd__nand3_1
xrow5 wl_enable low1 high1 vss vss vdd vdd select5_n sky130_fd_sc_hd__nand3_1
xrow6 wl_enable low2 high1 vss vss vdd vdd select6_n sky130_fd_sc_hd__nand3_1
xrow7 wl_enable low3 high1 vss vss vdd vdd select7_n sky130_fd_sc_hd__nand3_1
xrow8 wl_enable low0 high2 vss vss vdd vdd select8_n sky130_fd_sc_hd__nand3_1
xrow9 wl_enable low1 high2 vss vss vdd vdd select9_n sky130_fd_sc_hd__nand3_1
xrow10 wl_enable low2 high2 vss vss vdd vdd select10_n sky130_fd_sc_hd__nand3_1
xrow11 wl_enable low3 high2 vss vss vdd vdd select11_n sky130_fd_sc_hd__nand3_1
xrow12 wl_enable low0 high3 vss vss vdd vdd select12_n sky130_fd_sc_hd__nand3_1
xrow13 wl_enable low1 high3 vss vss vdd vdd select13_n sky130_fd_sc_hd__nand3_1
xrow14 wl_enable low2 high3 vss vss vdd vdd select14_n sky130_fd_sc_hd__nand3_1
xrow15 wl_enable low3 high3 vss vss vdd vdd select15_n sky130_fd_sc_hd__nand3_1

* estimated wire capacitance until drawn, lines along 16 rows
cwl_enable wl_enable vss 7f
clow0 low0 vss 7f
clow1 low1 vss 7f
clow2 low2 vss 7f
clow3 low3 vss 7f
chigh0 high0 vss 7f
chigh1 high1 vss 7f
chigh2 high2 vss 7f
chigh3 high3 vss 7f
.ends row_decoder
