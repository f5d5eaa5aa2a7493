* habsram16 top level (written by cells/make_habsram16.py; edit that script)
.subckt habsram16 clk cs we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd vss

* control, decoder, replica
xcontrol clk cs we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 trip dummy_wl wl_enable precharge_n write_enable sense_enable sense_enable_n data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 row_addr3 row_addr2 row_addr1 row_addr0 vdd vss control
xdecoder row_addr3 row_addr2 row_addr1 row_addr0 wl_enable select0_n select1_n select2_n select3_n select4_n select5_n select6_n select7_n select8_n select9_n select10_n select11_n select12_n select13_n select14_n select15_n vdd vss row_decoder
xreplica wl_enable trip dummy_wl vdd vss replica_timer

* wordline drivers
xdriver0 select0_n wl0 vdd vss wordline_driver
xdriver1 select1_n wl1 vdd vss wordline_driver
xdriver2 select2_n wl2 vdd vss wordline_driver
xdriver3 select3_n wl3 vdd vss wordline_driver
xdriver4 select4_n wl4 vdd vss wordline_driver
xdriver5 select5_n wl5 vdd vss wordline_driver
xdriver6 select6_n wl6 vdd vss wordline_driver
xdriver7 select7_n wl7 vdd vss wordline_driver
xdriver8 select8_n wl8 vdd vss wordline_driver
xdriver9 select9_n wl9 vdd vss wordline_driver
xdriver10 select10_n wl10 vdd vss wordline_driver
xdriver11 select11_n wl11 vdd vss wordline_driver
xdriver12 select12_n wl12 vdd vss wordline_driver
xdriver13 select13_n wl13 vdd vss wordline_driver
xdriver14 select14_n wl14 vdd vss wordline_driver
xdriver15 select15_n wl15 vdd vss wordline_driver

* array
xarray wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7 sa_out8 sa_out9 sa_out10 sa_out11 sa_out12 sa_out13 sa_out14 sa_out15 sa_outb0 sa_outb1 sa_outb2 sa_outb3 sa_outb4 sa_outb5 sa_outb6 sa_outb7 sa_outb8 sa_outb9 sa_outb10 sa_outb11 sa_outb12 sa_outb13 sa_outb14 sa_outb15 vdd vss array

* output gating and latches
* The sense outputs sit near vdd before sensing and follow a written bitline down to
* about |Vtp| during writes, so each side sets the latch only in a read's sensing window
* and when its own sense output has fallen (set = not sense_enable_n and not sa_outb).
* sense_enable_n comes from control; nor2_2 gives set and reset a faster rising edge.
* dout is driven from latch_n, so a rising dout waits on one gate of the latch, not
* two: from latch through a buf_2 it took 0.545 ns from the sense output at ss_cold.
* latch_n is a nor2_4 because its rise into the output inverter is the slow stage of a
* falling dout: with a nor2_1 it took 0.31 ns at ss_cold on the extracted kit gates.
xset0 sense_enable_n sa_outb0 vss vss vdd vdd set0 sky130_fd_sc_hd__nor2_2
xreset0 sense_enable_n sa_out0 vss vss vdd vdd reset0 sky130_fd_sc_hd__nor2_2
xlatch0 reset0 latch_n0 vss vss vdd vdd latch0 sky130_fd_sc_hd__nor2_1
xlatch_n0 set0 latch0 vss vss vdd vdd latch_n0 sky130_fd_sc_hd__nor2_4
xout0 latch_n0 vss vss vdd vdd dout0 sky130_fd_sc_hd__inv_2
xset1 sense_enable_n sa_outb1 vss vss vdd vdd set1 sky130_fd_sc_hd__nor2_2
xreset1 sense_enable_n sa_out1 vss vss vdd vdd reset1 sky130_fd_sc_hd__nor2_2
xlatch1 reset1 latch_n1 vss vss vdd vdd latch1 sky130_fd_sc_hd__nor2_1
xlatch_n1 set1 latch1 vss vss vdd vdd latch_n1 sky130_fd_sc_hd__nor2_4
xout1 latch_n1 vss vss vdd vdd dout1 sky130_fd_sc_hd__inv_2
xset2 sense_enable_n sa_outb2 vss vss vdd vdd set2 sky130_fd_sc_hd__nor2_2
xreset2 sense_enable_n sa_out2 vss vss vdd vdd reset2 sky130_fd_sc_hd__nor2_2
xlatch2 reset2 latch_n2 vss vss vdd vdd latch2 sky130_fd_sc_hd__nor2_1
xlatch_n2 set2 latch2 vss vss vdd vdd latch_n2 sky130_fd_sc_hd__nor2_4
xout2 latch_n2 vss vss vdd vdd dout2 sky130_fd_sc_hd__inv_2
xset3 sense_enable_n sa_outb3 vss vss vdd vdd set3 sky130_fd_sc_hd__nor2_2
xreset3 sense_enable_n sa_out3 vss vss vdd vdd reset3 sky130_fd_sc_hd__nor2_2
xlatch3 reset3 latch_n3 vss vss vdd vdd latch3 sky130_fd_sc_hd__nor2_1
xlatch_n3 set3 latch3 vss vss vdd vdd latch_n3 sky130_fd_sc_hd__nor2_4
xout3 latch_n3 vss vss vdd vdd dout3 sky130_fd_sc_hd__inv_2
xset4 sense_enable_n sa_outb4 vss vss vdd vdd set4 sky130_fd_sc_hd__nor2_2
xreset4 sense_enable_n sa_out4 vss vss vdd vdd reset4 sky130_fd_sc_hd__nor2_2
xlatch4 reset4 latch_n4 vss vss vdd vdd latch4 sky130_fd_sc_hd__nor2_1
xlatch_n4 set4 latch4 vss vss vdd vdd latch_n4 sky130_fd_sc_hd__nor2_4
xout4 latch_n4 vss vss vdd vdd dout4 sky130_fd_sc_hd__inv_2
xset5 sense_enable_n sa_outb5 vss vss vdd vdd set5 sky130_fd_sc_hd__nor2_2
xreset5 sense_enable_n sa_out5 vss vss vdd vdd reset5 sky130_fd_sc_hd__nor2_2
xlatch5 reset5 latch_n5 vss vss vdd vdd latch5 sky130_fd_sc_hd__nor2_1
xlatch_n5 set5 latch5 vss vss vdd vdd latch_n5 sky130_fd_sc_hd__nor2_4
xout5 latch_n5 vss vss vdd vdd dout5 sky130_fd_sc_hd__inv_2
xset6 sense_enable_n sa_outb6 vss vss vdd vdd set6 sky130_fd_sc_hd__nor2_2
xreset6 sense_enable_n sa_out6 vss vss vdd vdd reset6 sky130_fd_sc_hd__nor2_2
xlatch6 reset6 latch_n6 vss vss vdd vdd latch6 sky130_fd_sc_hd__nor2_1
xlatch_n6 set6 latch6 vss vss vdd vdd latch_n6 sky130_fd_sc_hd__nor2_4
xout6 latch_n6 vss vss vdd vdd dout6 sky130_fd_sc_hd__inv_2
xset7 sense_enable_n sa_outb7 vss vss vdd vdd set7 sky130_fd_sc_hd__nor2_2
xreset7 sense_enable_n sa_out7 vss vss vdd vdd reset7 sky130_fd_sc_hd__nor2_2
xlatch7 reset7 latch_n7 vss vss vdd vdd latch7 sky130_fd_sc_hd__nor2_1
xlatch_n7 set7 latch7 vss vss vdd vdd latch_n7 sky130_fd_sc_hd__nor2_4
xout7 latch_n7 vss vss vdd vdd dout7 sky130_fd_sc_hd__inv_2
xset8 sense_enable_n sa_outb8 vss vss vdd vdd set8 sky130_fd_sc_hd__nor2_2
xreset8 sense_enable_n sa_out8 vss vss vdd vdd reset8 sky130_fd_sc_hd__nor2_2
xlatch8 reset8 latch_n8 vss vss vdd vdd latch8 sky130_fd_sc_hd__nor2_1
xlatch_n8 set8 latch8 vss vss vdd vdd latch_n8 sky130_fd_sc_hd__nor2_4
xout8 latch_n8 vss vss vdd vdd dout8 sky130_fd_sc_hd__inv_2
xset9 sense_enable_n sa_outb9 vss vss vdd vdd set9 sky130_fd_sc_hd__nor2_2
xreset9 sense_enable_n sa_out9 vss vss vdd vdd reset9 sky130_fd_sc_hd__nor2_2
xlatch9 reset9 latch_n9 vss vss vdd vdd latch9 sky130_fd_sc_hd__nor2_1
xlatch_n9 set9 latch9 vss vss vdd vdd latch_n9 sky130_fd_sc_hd__nor2_4
xout9 latch_n9 vss vss vdd vdd dout9 sky130_fd_sc_hd__inv_2
xset10 sense_enable_n sa_outb10 vss vss vdd vdd set10 sky130_fd_sc_hd__nor2_2
xreset10 sense_enable_n sa_out10 vss vss vdd vdd reset10 sky130_fd_sc_hd__nor2_2
xlatch10 reset10 latch_n10 vss vss vdd vdd latch10 sky130_fd_sc_hd__nor2_1
xlatch_n10 set10 latch10 vss vss vdd vdd latch_n10 sky130_fd_sc_hd__nor2_4
xout10 latch_n10 vss vss vdd vdd dout10 sky130_fd_sc_hd__inv_2
xset11 sense_enable_n sa_outb11 vss vss vdd vdd set11 sky130_fd_sc_hd__nor2_2
xreset11 sense_enable_n sa_out11 vss vss vdd vdd reset11 sky130_fd_sc_hd__nor2_2
xlatch11 reset11 latch_n11 vss vss vdd vdd latch11 sky130_fd_sc_hd__nor2_1
xlatch_n11 set11 latch11 vss vss vdd vdd latch_n11 sky130_fd_sc_hd__nor2_4
xout11 latch_n11 vss vss vdd vdd dout11 sky130_fd_sc_hd__inv_2
xset12 sense_enable_n sa_outb12 vss vss vdd vdd set12 sky130_fd_sc_hd__nor2_2
xreset12 sense_enable_n sa_out12 vss vss vdd vdd reset12 sky130_fd_sc_hd__nor2_2
xlatch12 reset12 latch_n12 vss vss vdd vdd latch12 sky130_fd_sc_hd__nor2_1
xlatch_n12 set12 latch12 vss vss vdd vdd latch_n12 sky130_fd_sc_hd__nor2_4
xout12 latch_n12 vss vss vdd vdd dout12 sky130_fd_sc_hd__inv_2
xset13 sense_enable_n sa_outb13 vss vss vdd vdd set13 sky130_fd_sc_hd__nor2_2
xreset13 sense_enable_n sa_out13 vss vss vdd vdd reset13 sky130_fd_sc_hd__nor2_2
xlatch13 reset13 latch_n13 vss vss vdd vdd latch13 sky130_fd_sc_hd__nor2_1
xlatch_n13 set13 latch13 vss vss vdd vdd latch_n13 sky130_fd_sc_hd__nor2_4
xout13 latch_n13 vss vss vdd vdd dout13 sky130_fd_sc_hd__inv_2
xset14 sense_enable_n sa_outb14 vss vss vdd vdd set14 sky130_fd_sc_hd__nor2_2
xreset14 sense_enable_n sa_out14 vss vss vdd vdd reset14 sky130_fd_sc_hd__nor2_2
xlatch14 reset14 latch_n14 vss vss vdd vdd latch14 sky130_fd_sc_hd__nor2_1
xlatch_n14 set14 latch14 vss vss vdd vdd latch_n14 sky130_fd_sc_hd__nor2_4
xout14 latch_n14 vss vss vdd vdd dout14 sky130_fd_sc_hd__inv_2
xset15 sense_enable_n sa_outb15 vss vss vdd vdd set15 sky130_fd_sc_hd__nor2_2
xreset15 sense_enable_n sa_out15 vss vss vdd vdd reset15 sky130_fd_sc_hd__nor2_2
xlatch15 reset15 latch_n15 vss vss vdd vdd latch15 sky130_fd_sc_hd__nor2_1
xlatch_n15 set15 latch15 vss vss vdd vdd latch_n15 sky130_fd_sc_hd__nor2_4
xout15 latch_n15 vss vss vdd vdd dout15 sky130_fd_sc_hd__inv_2
.ends habsram16
