* wordline_driver: three-stage wordline buffer for one row
.subckt wordline_driver select_n wl vdd vss

* first stage
* wide pull-up for the rising edge; l=0.2 because the l=0.15 pfet leaks about 0.2 uA/um at ff_hot and this one is off in standby
xp1 first select_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum, only the falling wordline uses it
xn1 first select_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* on in standby, so minimum length; sized for the falling wordline
xp2 second first vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* fanout of about 4 into the output stage on the rising edge
xn2 second first vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78

* output stage
* about 0.1 ns rise into the row at ss_cold; l=0.2 for standby leakage as in xp1
xp3 wl second vdd vdd sky130_fd_pr__pfet_01v8 w=8.4 l=0.2 ad=2.436 as=2.436 pd=17.38 ps=17.38
* 0.1 ns fall, which ends the access before the precharge returns
xn3 wl second vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends wordline_driver
