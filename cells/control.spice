* control: input registers, cycle flop and the enables of one access
.subckt control clk cs we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 trip dummy_wl wl_enable precharge_n write_enable sense_enable sense_enable_n data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 row_addr3 row_addr2 row_addr1 row_addr0 vdd vss

* clock buffer
xclock clk vss vss vdd vdd clk_buf sky130_fd_sc_hd__clkbuf_16
* estimated wire capacitance until drawn, clock to 22 flops
cclk_buf clk_buf vss 10f

* input flops
* Each pin goes straight to its flop's D. The flops clock 0.17 to 0.37 ns after the clk pin through
* the clock buffer, which the hold at the pins pays, and a gate ahead of D would add its delay to
* the setup: with a buf_2 there a flop needed 0.10 to 0.15 ns of setup at fnsp_cold, without it none.
* The address flops are the _2 size because their outputs feed the predecoders on the critical path.
xwe_flop clk_buf we vss vss vdd vdd we_q sky130_fd_sc_hd__dfxtp_1
xaddr3_flop clk_buf addr3 vss vss vdd vdd row_addr3 sky130_fd_sc_hd__dfxtp_2
xaddr2_flop clk_buf addr2 vss vss vdd vdd row_addr2 sky130_fd_sc_hd__dfxtp_2
xaddr1_flop clk_buf addr1 vss vss vdd vdd row_addr1 sky130_fd_sc_hd__dfxtp_2
xaddr0_flop clk_buf addr0 vss vss vdd vdd row_addr0 sky130_fd_sc_hd__dfxtp_2
xdin15_flop clk_buf din15 vss vss vdd vdd data15 sky130_fd_sc_hd__dfxtp_1
xdin14_flop clk_buf din14 vss vss vdd vdd data14 sky130_fd_sc_hd__dfxtp_1
xdin13_flop clk_buf din13 vss vss vdd vdd data13 sky130_fd_sc_hd__dfxtp_1
xdin12_flop clk_buf din12 vss vss vdd vdd data12 sky130_fd_sc_hd__dfxtp_1
xdin11_flop clk_buf din11 vss vss vdd vdd data11 sky130_fd_sc_hd__dfxtp_1
xdin10_flop clk_buf din10 vss vss vdd vdd data10 sky130_fd_sc_hd__dfxtp_1
xdin9_flop clk_buf din9 vss vss vdd vdd data9 sky130_fd_sc_hd__dfxtp_1
xdin8_flop clk_buf din8 vss vss vdd vdd data8 sky130_fd_sc_hd__dfxtp_1
xdin7_flop clk_buf din7 vss vss vdd vdd data7 sky130_fd_sc_hd__dfxtp_1
xdin6_flop clk_buf din6 vss vss vdd vdd data6 sky130_fd_sc_hd__dfxtp_1
xdin5_flop clk_buf din5 vss vss vdd vdd data5 sky130_fd_sc_hd__dfxtp_1
xdin4_flop clk_buf din4 vss vss vdd vdd data4 sky130_fd_sc_hd__dfxtp_1
xdin3_flop clk_buf din3 vss vss vdd vdd data3 sky130_fd_sc_hd__dfxtp_1
xdin2_flop clk_buf din2 vss vss vdd vdd data2 sky130_fd_sc_hd__dfxtp_1
xdin1_flop clk_buf din1 vss vss vdd vdd data1 sky130_fd_sc_hd__dfxtp_1
xdin0_flop clk_buf din0 vss vss vdd vdd data0 sky130_fd_sc_hd__dfxtp_1

* cycle flop
* Set by a clock edge with cs high and cleared by done, so an edge starts at most one access
* and a flop that powers up set clears itself through the replica.
xcycle clk_buf cs done_n vss vss vdd vdd active sky130_fd_sc_hd__dfrtp_1

* wordline enable
* inv_2 and nor2_1 follow the inverter and nor2 of the predecoder, and the buffer puts wl_enable
* one gate behind the slowest predecoded line. done also enters the nor2, which drops the wordlines
* without waiting for the flop to clear.
xactive_inv active vss vss vdd vdd active_n sky130_fd_sc_hd__inv_2
xactive_gate done active_n vss vss vdd vdd active_late sky130_fd_sc_hd__nor2_1
xenable_buf active_late vss vss vdd vdd wl_enable sky130_fd_sc_hd__buf_6

* precharge
* Held off until the dummy wordline and the write drivers are both off, so the precharge never
* meets an open row or a pulling write driver.
xprecharge_gate active write_enable dummy_wl vss vss vdd vdd precharge_hold_n sky130_fd_sc_hd__nor3_2
xprecharge_inv precharge_hold_n vss vss vdd vdd precharge_n sky130_fd_sc_hd__inv_6

* write enable
* Opens from its own copy of active_late, which rises well after we_q has settled, so a read that
* follows a write cannot glitch write_enable. The copy keeps this load off the wordline path. Two
* stages put write_enable about 0.15 ns ahead of the wordline, so the write drivers pull the
* bitline before the cell starts to discharge the other one.
xwrite_late done active_n vss vss vdd vdd write_late sky130_fd_sc_hd__nor2_1
xwrite_gate write_late dummy_wl we_q vss vss vdd vdd write_enable_n sky130_fd_sc_hd__o21ai_2
xwrite_inv write_enable_n vss vss vdd vdd write_enable sky130_fd_sc_hd__inv_6
xwe_inv we_q vss vss vdd vdd we_n sky130_fd_sc_hd__inv_1

* sense enable, reads only
xsense_gate trip we_n vss vss vdd vdd sense_n sky130_fd_sc_hd__nand2_4
xsense_inv sense_n vss vss vdd vdd sense_enable sky130_fd_sc_hd__clkinv_8
* Output latch gate enable. It is taken from sense_n, so it opens as sense_enable rises and not one
* gate after that 16-column edge, which held dout back 0.1 ns at ss_cold. buf_8 for 32 nor2_2 inputs.
xlatch_enable sense_n vss vss vdd vdd sense_enable_n sky130_fd_sc_hd__buf_8

* done
xdone_buf trip vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xdone_inv done vss vss vdd vdd done_n sky130_fd_sc_hd__inv_1
.ends control
