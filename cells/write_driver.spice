* write_driver: gated bitline pull-downs with a cross-coupled pull-up pair
.subckt write_driver bl blb data write_enable vdd vss

* local inversions
* minimum inverter, drives one gate
xdata_n_up data_n data vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, drives one gate
xdata_n_down data_n data vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, drives only the header
xenable_n_up enable_n write_enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum inverter, drives only the header
xenable_n_down enable_n write_enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pull-downs
* The enable device sits on the bitline side. With the data device there instead, data changing
* while write_enable is low would share charge between the bitline and the stack node.
* stack of two pulls the bitline low in about 0.1 ns at ss_cold, well over the cell pull-up
xbl_enable bl write_enable bl_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* same width as xbl_enable
xbl_data bl_stack data_n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* matched to xbl_enable
xblb_enable blb write_enable blb_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* matched to xbl_data
xblb_data blb_stack data vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* pull-ups
* keeps the high bitline at vdd against the cell's 0 side, which draws only a read current
xheader head enable_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* in series with the header, same width
xcross_bl bl blb head vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched to xcross_bl
xcross_blb blb bl head vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends write_driver
