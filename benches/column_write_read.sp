column_write_read: write and read both states in the column's farthest cell
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
.include ../cells/column.spice

* Five operations of 5 ns from 1 ns: write 0, write 1, read, write 0, read.
* In each, the precharge ends at +0.5 ns, wl15 is high from +1 to +3 ns, write_enable
* from +1 to +3.3 ns on writes, and sense_enable from +1.5 to +3.2 ns on reads.
.csparam supply={vdd}
vdd vdd 0 {vdd}
vprecharge precharge_source 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd} 9.5n {vdd} 9.6n 0
+ 11.5n 0 11.6n {vdd} 14.5n {vdd} 14.6n 0 16.5n 0 16.6n {vdd} 19.5n {vdd} 19.6n 0
+ 21.5n 0 21.6n {vdd} 24.5n {vdd} 24.6n 0)
vwordline wordline_source 0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0
+ 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0 17n 0 17.1n {vdd} 19n {vdd} 19.1n 0
+ 22n 0 22.1n {vdd} 24n {vdd} 24.1n 0)
vwrite write_source 0 PWL(0 0 2n 0 2.1n {vdd} 4.3n {vdd} 4.4n 0 7n 0 7.1n {vdd} 9.3n {vdd} 9.4n 0
+ 17n 0 17.1n {vdd} 19.3n {vdd} 19.4n 0)
vdata data_source 0 PWL(0 0 6n 0 6.1n {vdd} 16n {vdd} 16.1n 0)
vsense sense_source 0 PWL(0 0 12.5n 0 12.6n {vdd} 14.2n {vdd} 14.3n 0 22.5n 0 22.6n {vdd} 24.2n {vdd} 24.3n 0)

* control edges through kit buffers
xprecharge_buffer precharge_source 0 0 vdd vdd precharge_n sky130_fd_sc_hd__buf_2
xwordline_buffer wordline_source 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_2
xwrite_buffer write_source 0 0 vdd vdd write_enable sky130_fd_sc_hd__buf_2
xdata_buffer data_source 0 0 vdd vdd data sky130_fd_sc_hd__buf_2
xsense_buffer sense_source 0 0 vdd vdd sense_enable sky130_fd_sc_hd__buf_2

xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 precharge_n sense_enable write_enable data sa_out sa_outb vdd 0 column

.save v(xcol.xcell15.q) v(xcol.xcell15.qb) v(sa_out) v(sa_outb)
.control
tran 10p 26n
let high = 0.8 * $&supply
let low = 0.2 * $&supply

* stored state after each operation, sense outputs near the end of each read
meas tran write0_q find v(xcol.xcell15.q) at=5.5n
meas tran write0_qb find v(xcol.xcell15.qb) at=5.5n
meas tran write1_q find v(xcol.xcell15.q) at=10.5n
meas tran write1_qb find v(xcol.xcell15.qb) at=10.5n
meas tran read1_out find v(sa_out) at=14n
meas tran read1_outb find v(sa_outb) at=14n
meas tran read1_q find v(xcol.xcell15.q) at=15.5n
meas tran read1_qb find v(xcol.xcell15.qb) at=15.5n
meas tran rewrite0_q find v(xcol.xcell15.q) at=20.5n
meas tran rewrite0_qb find v(xcol.xcell15.qb) at=20.5n
meas tran read0_out find v(sa_out) at=24n
meas tran read0_outb find v(sa_outb) at=24n
meas tran read0_q find v(xcol.xcell15.q) at=25.5n
meas tran read0_qb find v(xcol.xcell15.qb) at=25.5n

* Each comparison gives 1 for a failed check. The gt and lt forms are needed because
* ngspice reads < and > as redirection.
let bit_errors = (write0_q gt low) or (write0_qb lt high)
let bit_errors = bit_errors + ((write1_q lt high) or (write1_qb gt low))
let bit_errors = bit_errors + ((read1_out lt high) or (read1_outb gt low))
let bit_errors = bit_errors + ((read1_q lt high) or (read1_qb gt low))
let bit_errors = bit_errors + ((rewrite0_q gt low) or (rewrite0_qb lt high))
let bit_errors = bit_errors + ((read0_out gt low) or (read0_outb lt high))
let bit_errors = bit_errors + ((read0_q gt low) or (read0_qb lt high))
print bit_errors
.endc
.end
