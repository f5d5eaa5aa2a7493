habsram16 standby leakage, clock stopped with cs low
* Two writes after the vdd ramp, then the clock stops low and cs stays low. The leakage is
* the macro's own supply current averaged from 150 ns to 200 ns, after the last cycle has
* ended. The array's share is 256 times the leakage of one bitcell at the same bias (bitlines
* precharged, wordline low), taken on a separate cell with its own supply.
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
.include macro_standby_stimulus.sp

vdd vdd 0 PWL(0 0 10n {vdd})
vdd_bench vdd_bench 0 PWL(0 0 10n {vdd})
vdd_cell vdd_cell 0 PWL(0 0 10n {vdd})

xdut clk cs we addr3 addr2 addr1 addr0 din15 din14 din13 din12 din11 din10 din9 din8 din7 din6 din5 din4 din3 din2 din1 din0 dout15 dout14 dout13 dout12 dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 vdd 0 habsram16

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

* one array cell, storing q = 1 from the ramp
xcell vdd_cell vdd_cell 0 vdd_cell 0 bitcell
.ic v(xcell.q)=0

.options klu
.save i(vdd) i(vdd_cell)
.control
tran 100p 200n
meas tran idd_average avg i(vdd) from=150n to=200n
meas tran cell_average avg i(vdd_cell) from=150n to=200n
let leakage = -idd_average * 1e6
let array = -cell_average * 256e6
echo "leakage_ua = $&leakage"
echo "array_leakage_ua = $&array"
.endc
.end
