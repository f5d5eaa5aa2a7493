wordline_edges: wl rise and fall into a schematic row of 16 bitcells with the extracted column's wordline wire
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice
.include ../cells/wordline_driver.spice

* wl_enable rises at 0.5 ns and falls at 2 ns, through a kit buffer into the decoder's row gate
.csparam supply={vdd}
vdd vdd 0 {vdd}
venable enable_source 0 PWL(0 0 0.5n 0 0.6n {vdd} 2n {vdd} 2.1n 0)
xenable_buffer enable_source 0 0 vdd vdd wl_enable sky130_fd_sc_hd__buf_2
xrow_gate wl_enable vdd vdd 0 0 vdd vdd select_n sky130_fd_sc_hd__nand3_1

xdriver select_n wl vdd 0 wordline_driver

* The row: 16 cells on precharged bitlines, and 1.40 fF of wordline wire for each column,
* which `make wire-loads` measured on the extracted column.
xcell0 vdd vdd wl vdd 0 bitcell
xcell1 vdd vdd wl vdd 0 bitcell
xcell2 vdd vdd wl vdd 0 bitcell
xcell3 vdd vdd wl vdd 0 bitcell
xcell4 vdd vdd wl vdd 0 bitcell
xcell5 vdd vdd wl vdd 0 bitcell
xcell6 vdd vdd wl vdd 0 bitcell
xcell7 vdd vdd wl vdd 0 bitcell
xcell8 vdd vdd wl vdd 0 bitcell
xcell9 vdd vdd wl vdd 0 bitcell
xcell10 vdd vdd wl vdd 0 bitcell
xcell11 vdd vdd wl vdd 0 bitcell
xcell12 vdd vdd wl vdd 0 bitcell
xcell13 vdd vdd wl vdd 0 bitcell
xcell14 vdd vdd wl vdd 0 bitcell
xcell15 vdd vdd wl vdd 0 bitcell
cwire wl 0 22.4f

.save v(wl)
.control
tran 5p 3.5n
let low = 0.1 * $&supply
let high = 0.9 * $&supply
meas tran rise_time trig v(wl) val=$&low rise=1 targ v(wl) val=$&high rise=1
meas tran fall_time trig v(wl) val=$&high fall=1 targ v(wl) val=$&low fall=1
let wl_rise = rise_time * 1e9
let wl_fall = fall_time * 1e9
print wl_rise
print wl_fall
.endc
.end
