array_crosstalk: column 7's farthest cell read beside falling and quiet neighbours
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
.include ../cells/column.spice
.include ../cells/array.spice

* Four operations of 5 ns from 1 ns: write 0xFFFF into row 15, read it, write 0xAAAA, read it.
* The columns are repeated, so under a solid word every held-high bl runs beside the falling blb
* of the column to its left, which is the harmful case, and 0xAAAA is the harmless one. The drawn
* column on its own holds a one and reads beside them as the reference. Every control comes from
* an ideal source with 100 ps edges, so the array and the column see the same timing: precharge
* ends at +0.5 ns, wl15 is high from +1 to +3 ns, write_enable from +1 to +3.3 ns on writes and
* sense_enable from +1.5 to +3.2 ns on reads.
.csparam supply={vdd}
vdd vdd 0 {vdd}
vprecharge precharge_n 0 PWL(0 0 1.5n 0 1.6n {vdd} 4.5n {vdd} 4.6n 0 6.5n 0 6.6n {vdd} 9.5n {vdd} 9.6n 0
+ 11.5n 0 11.6n {vdd} 14.5n {vdd} 14.6n 0 16.5n 0 16.6n {vdd} 19.5n {vdd} 19.6n 0)
vwordline wl15 0 PWL(0 0 2n 0 2.1n {vdd} 4n {vdd} 4.1n 0 7n 0 7.1n {vdd} 9n {vdd} 9.1n 0
+ 12n 0 12.1n {vdd} 14n {vdd} 14.1n 0 17n 0 17.1n {vdd} 19n {vdd} 19.1n 0)
vwrite write_enable 0 PWL(0 0 2n 0 2.1n {vdd} 4.3n {vdd} 4.4n 0 12n 0 12.1n {vdd} 14.3n {vdd} 14.4n 0)
vsense sense_enable 0 PWL(0 0 7.5n 0 7.6n {vdd} 9.2n {vdd} 9.3n 0 17.5n 0 17.6n {vdd} 19.2n {vdd} 19.3n 0)

* data: ones on every column, then on the odd columns only
vdata_one data_one 0 {vdd}
vdata_odd data_odd 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)

xarray 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15
+ precharge_n sense_enable write_enable
+ data_odd data_one data_odd data_one data_odd data_one data_odd data_one data_odd data_one data_odd data_one data_odd data_one data_odd data_one
+ sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7 sa_out8 sa_out9 sa_out10 sa_out11 sa_out12 sa_out13 sa_out14 sa_out15
+ sa_outb0 sa_outb1 sa_outb2 sa_outb3 sa_outb4 sa_outb5 sa_outb6 sa_outb7 sa_outb8 sa_outb9 sa_outb10 sa_outb11 sa_outb12 sa_outb13 sa_outb14 sa_outb15 vdd 0 array
xalone bl_alone blb_alone 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 wl15 precharge_n sense_enable write_enable
+ data_one sa_out_alone sa_outb_alone vdd 0 column

.save v(sense_enable) v(xarray.bl7) v(xarray.blb7) v(bl_alone) v(blb_alone) v(sa_out_alone) v(sa_outb_alone)
+ v(xarray.xcolumn6.xcell15.q) v(xarray.xcolumn7.xcell15.q) v(xarray.xcolumn8.xcell15.q)
+ v(sa_out0) v(sa_out1) v(sa_out2) v(sa_out3) v(sa_out4) v(sa_out5) v(sa_out6) v(sa_out7) v(sa_out8) v(sa_out9) v(sa_out10) v(sa_out11) v(sa_out12) v(sa_out13) v(sa_out14) v(sa_out15)
+ v(sa_outb0) v(sa_outb1) v(sa_outb2) v(sa_outb3) v(sa_outb4) v(sa_outb5) v(sa_outb6) v(sa_outb7) v(sa_outb8) v(sa_outb9) v(sa_outb10) v(sa_outb11) v(sa_outb12) v(sa_outb13) v(sa_outb14) v(sa_outb15)
.control
tran 10p 21n 0 100p
let high = 0.8 * $&supply
let low = 0.2 * $&supply
let middle = 0.5 * $&supply

* split at sense_enable's rise in each read, column 7 of the array and the column alone
meas tran solid_sense when v(sense_enable)=$&middle rise=1
meas tran solid_bl find v(xarray.bl7) when v(sense_enable)=$&middle rise=1
meas tran solid_blb find v(xarray.blb7) when v(sense_enable)=$&middle rise=1
meas tran solid_bl_alone find v(bl_alone) when v(sense_enable)=$&middle rise=1
meas tran solid_blb_alone find v(blb_alone) when v(sense_enable)=$&middle rise=1
meas tran checker_bl find v(xarray.bl7) when v(sense_enable)=$&middle rise=2
meas tran checker_blb find v(xarray.blb7) when v(sense_enable)=$&middle rise=2
meas tran checker_bl_alone find v(bl_alone) when v(sense_enable)=$&middle rise=2
meas tran checker_blb_alone find v(blb_alone) when v(sense_enable)=$&middle rise=2
let split_alone_mv = (solid_bl_alone - solid_blb_alone) * 1000
let solid_split_fraction = (solid_bl - solid_blb) / (solid_bl_alone - solid_blb_alone)
let checker_split_fraction = (checker_bl - checker_blb) / (checker_bl_alone - checker_blb_alone)

* Each comparison gives 1 for a failed check. The gt and lt forms are needed because
* ngspice reads < and > as redirection.
meas tran solid_q6 find v(xarray.xcolumn6.xcell15.q) at=5.5n
meas tran solid_q7 find v(xarray.xcolumn7.xcell15.q) at=5.5n
meas tran solid_q8 find v(xarray.xcolumn8.xcell15.q) at=5.5n
meas tran checker_q6 find v(xarray.xcolumn6.xcell15.q) at=15.5n
meas tran checker_q7 find v(xarray.xcolumn7.xcell15.q) at=15.5n
meas tran checker_q8 find v(xarray.xcolumn8.xcell15.q) at=15.5n
let bit_errors = (solid_q6 lt high) + (solid_q7 lt high) + (solid_q8 lt high)
let bit_errors = bit_errors + (checker_q6 gt low) + (checker_q7 lt high) + (checker_q8 gt low)

* sense outputs near the end of each read: every column reads a one, then the even ones a zero
meas tran solid_out_alone find v(sa_out_alone) at=9n
meas tran solid_outb_alone find v(sa_outb_alone) at=9n
meas tran checker_out_alone find v(sa_out_alone) at=19n
meas tran checker_outb_alone find v(sa_outb_alone) at=19n
let bit_errors = bit_errors + ((solid_out_alone lt high) or (solid_outb_alone gt low))
let bit_errors = bit_errors + ((checker_out_alone lt high) or (checker_outb_alone gt low))
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran out find v(sa_out$column) at=9n
  meas tran outb find v(sa_outb$column) at=9n
  let bit_errors = bit_errors + ((out lt high) or (outb gt low))
end
foreach column 1 3 5 7 9 11 13 15
  meas tran out find v(sa_out$column) at=19n
  meas tran outb find v(sa_outb$column) at=19n
  let bit_errors = bit_errors + ((out lt high) or (outb gt low))
end
foreach column 0 2 4 6 8 10 12 14
  meas tran out find v(sa_out$column) at=19n
  meas tran outb find v(sa_outb$column) at=19n
  let bit_errors = bit_errors + ((out gt low) or (outb lt high))
end

let sense_ns = solid_sense * 1e9
print sense_ns split_alone_mv solid_split_fraction checker_split_fraction bit_errors
.endc
.end
