habsram16 start-up with the cycle flop set, then a write and read of 0xAAAA and 0x5555
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
.include ../cells/column.spice
.include ../cells/array.spice
.include ../cells/wordline_driver.spice
.include ../cells/row_decoder.spice
.include ../cells/dummy_row.spice
.include ../cells/replica_column.spice
.include ../cells/replica_timer.spice
.include ../cells/control.spice
.include ../cells/habsram16.spice
.include macro_startup_stimulus.sp

* supplies: the macro's own, and the bench's drivers and loads
vdd vdd 0 {vdd}
vdd_bench vdd_bench 0 {vdd}

xdut clk cs we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd 0 habsram16

* dout loads: a flop's D pin and 10 fF of wire each
xload0 clk dout0 0 0 vdd_bench vdd_bench load_q0 sky130_fd_sc_hd__dfxtp_1
cload0 dout0 0 10f
xload1 clk dout1 0 0 vdd_bench vdd_bench load_q1 sky130_fd_sc_hd__dfxtp_1
cload1 dout1 0 10f
xload2 clk dout2 0 0 vdd_bench vdd_bench load_q2 sky130_fd_sc_hd__dfxtp_1
cload2 dout2 0 10f
xload3 clk dout3 0 0 vdd_bench vdd_bench load_q3 sky130_fd_sc_hd__dfxtp_1
cload3 dout3 0 10f
xload4 clk dout4 0 0 vdd_bench vdd_bench load_q4 sky130_fd_sc_hd__dfxtp_1
cload4 dout4 0 10f
xload5 clk dout5 0 0 vdd_bench vdd_bench load_q5 sky130_fd_sc_hd__dfxtp_1
cload5 dout5 0 10f
xload6 clk dout6 0 0 vdd_bench vdd_bench load_q6 sky130_fd_sc_hd__dfxtp_1
cload6 dout6 0 10f
xload7 clk dout7 0 0 vdd_bench vdd_bench load_q7 sky130_fd_sc_hd__dfxtp_1
cload7 dout7 0 10f
xload8 clk dout8 0 0 vdd_bench vdd_bench load_q8 sky130_fd_sc_hd__dfxtp_1
cload8 dout8 0 10f
xload9 clk dout9 0 0 vdd_bench vdd_bench load_q9 sky130_fd_sc_hd__dfxtp_1
cload9 dout9 0 10f
xload10 clk dout10 0 0 vdd_bench vdd_bench load_q10 sky130_fd_sc_hd__dfxtp_1
cload10 dout10 0 10f
xload11 clk dout11 0 0 vdd_bench vdd_bench load_q11 sky130_fd_sc_hd__dfxtp_1
cload11 dout11 0 10f
xload12 clk dout12 0 0 vdd_bench vdd_bench load_q12 sky130_fd_sc_hd__dfxtp_1
cload12 dout12 0 10f
xload13 clk dout13 0 0 vdd_bench vdd_bench load_q13 sky130_fd_sc_hd__dfxtp_1
cload13 dout13 0 10f
xload14 clk dout14 0 0 vdd_bench vdd_bench load_q14 sky130_fd_sc_hd__dfxtp_1
cload14 dout14 0 10f
xload15 clk dout15 0 0 vdd_bench vdd_bench load_q15 sky130_fd_sc_hd__dfxtp_1
cload15 dout15 0 10f

* cycle flop set
* The flop's slave latch starts set (a_1108_47 high, a_1283_21 low, Q high with RESET_B high).
* Its output is held low for the operating point only, so the rest of the macro starts idle and
* precharged, and the transient begins with active rising. The clear must then come from one
* replica cycle through trip, done and done_n.
.ic v(xdut.xcontrol.xcycle.a_1108_47)={vdd} v(xdut.xcontrol.xcycle.a_1283_21)=0 v(xdut.xcontrol.active)=0

* Device bypass skips re-evaluating devices whose terminals have not moved. At tt it moved
* clear_ns from 0.9646 to 0.9617 ns and access_ns from 1.7663 to 1.766 ns (design notes).
.options klu bypass=1
.save v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.dummy_wl) v(xdut.xcontrol.active) v(xdut.sense_enable)
.control
* The step is bounded at 2 ns; at tt the figures equal those with a 200 ps bound (design notes).
tran 100p 150n 0 2n
set wr_singlescale
set wr_vecnames
wrdata startup.dat v(clk) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15) v(xdut.dummy_wl) v(xdut.xcontrol.active) v(xdut.sense_enable)
.endc
.end
