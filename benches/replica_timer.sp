replica_timer: dummy wordline to trip, and trip back low before the next clock edge
.include ../cells/bitcell_half.spice
.include ../cells/wordline_driver.spice
.include ../cells/dummy_row.spice
.include ../cells/replica_column.spice
.include ../cells/replica_timer.spice

* One 20 ns cycle from a clock edge at 2 ns. wl_enable rises 1 ns after the edge and falls 4 ns
* after it, the latest that a clocked cycle ends its wordline pulse (the bound of startup_clears),
* so dummy_wl falls as late as it can and trip has the least of the cycle left to return in.
.csparam supply={vdd}
.csparam next_edge=22n
vdd vdd 0 {vdd}
vwl_enable wl_enable_source 0 PWL(0 0 2.95n 0 3.05n {vdd} 5.95n {vdd} 6.05n 0)

* wl_enable through buf_2 and buf_6, as at control's output
xwl_enable_input wl_enable_source 0 0 vdd vdd wl_enable_input sky130_fd_sc_hd__buf_2
xwl_enable_buffer wl_enable_input 0 0 vdd vdd wl_enable sky130_fd_sc_hd__buf_6

xreplica wl_enable trip dummy_wl vdd 0 replica_timer

* trip's load in control: the sense gate, with we_n high in a read, and the done buffer
xsense_gate trip vdd 0 0 vdd vdd sense_n sky130_fd_sc_hd__nand2_4
xdone_buffer trip 0 0 vdd vdd done sky130_fd_sc_hd__buf_2

.save v(dummy_wl) v(trip)
.control
tran 5p 24n 0 5p
let half = 0.5 * $&supply

* trip is looked for only after each dummy_wl edge. A measure that finds no crossing fails the
* run, so a trip that moves early, never rises or never returns is an error, not a figure.
meas tran dummy_rise when v(dummy_wl)=$&half rise=1
meas tran trip_rise when v(trip)=$&half rise=1 td=$&dummy_rise
meas tran dummy_fall when v(dummy_wl)=$&half fall=1
meas tran trip_fall when v(trip)=$&half fall=1 td=$&dummy_fall

let wordline_to_trip_ns = (trip_rise - dummy_rise) * 1e9
let trip_reset_ns = (trip_fall - dummy_fall) * 1e9
let cycle_left_ns = ($&next_edge - dummy_fall) * 1e9
let trip_reset_margin_ns = cycle_left_ns - trip_reset_ns
print wordline_to_trip_ns
print trip_reset_ns
print cycle_left_ns
print trip_reset_margin_ns
.endc
.end
