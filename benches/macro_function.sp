habsram16 macro function, 76 cycles at 50 MHz (checkerboard and solid words, stated input window)
* Inputs reach the pins through sky130_fd_sc_hd__buf_2. Each one holds the level that an
* edge samples only from 0.2 ns before to 0.5 ns after that edge at the pins (each less 3 ps,
* with each source placed for its own driver's delay by the stimulus's first transient), and
* the opposite level everywhere else, so an input captured outside the stated window shows as
* a bit error or a wrong wordline. The post step measures the window that the pins saw. vdd
* ramps from 0 and two cycles idle with cs low before the test, so the cycle flop must clear
* itself from power-up. Two deselected cycles would write if cs were captured outside the
* window.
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
.include macro_function_stimulus.sp

* supplies: the macro's own, and the bench's drivers and loads
vdd vdd 0 PWL(0 0 10n {vdd})
vdd_bench vdd_bench 0 PWL(0 0 10n {vdd})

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

* Device bypass skips re-evaluating devices whose terminals have not moved. It saved 19% of
* the run and moved access_ns by less than 0.1% at tt and ss_cold (design notes).
.options klu bypass=1
.save v(clk) v(cs) v(we) v(addr3) v(addr2) v(addr1) v(addr0) v(din15) v(din14) v(din13) v(din12) v(din11) v(din10) v(din9) v(din8) v(din7) v(din6) v(din5) v(din4) v(din3) v(din2) v(din1) v(din0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.control
* After the stimulus's first transient, which places the sources. The internal step is
* bounded at 2 ns, and the truncation error control takes small steps at every edge. At tt
* access_ns was 1.7123 ns against 1.705 ns with a tenth of the bound (design notes, time step
* of the macro benches). The table is written at the simulator's own time points.
tran 100p 1542n 0 2n
set wr_singlescale
set wr_vecnames
wrdata macro.dat v(clk) v(cs) v(we) v(addr3) v(addr2) v(addr1) v(addr0) v(din15) v(din14) v(din13) v(din12) v(din11) v(din10) v(din9) v(din8) v(din7) v(din6) v(din5) v(din4) v(din3) v(din2) v(din1) v(din0) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13) v(dout14) v(dout15) v(xdut.wl0) v(xdut.wl1) v(xdut.wl2) v(xdut.wl3) v(xdut.wl4) v(xdut.wl5) v(xdut.wl6) v(xdut.wl7) v(xdut.wl8) v(xdut.wl9) v(xdut.wl10) v(xdut.wl11) v(xdut.wl12) v(xdut.wl13) v(xdut.wl14) v(xdut.wl15)
.endc
.end
