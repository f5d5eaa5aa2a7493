* wordline_driver: three-stage wordline buffer for one row
* Each device is listed finger by finger as layout/wordline_driver.tcl draws it, with the
* junction areas of its share of the diffusion strips.
.subckt wordline_driver select_n wl vdd vss

* first stage
* wide pull-up for the rising edge, 1.68 in two fingers; l=0.2 because the l=0.15 pfet leaks about 0.2 uA/um at ff_hot and this one is off in standby
xp1a first select_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
xp1b first select_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.2 ad=0.1218 as=0.2436 pd=1.13 ps=2.26
* minimum, only the falling wordline uses it
xn1 first select_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage
* on in standby, so minimum length; 1.26 in two fingers, sized for the falling wordline
xp2a second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.10395 as=0.1953 pd=0.96 ps=1.88
xp2b second first vdd vdd sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.10395 as=0.1953 pd=0.96 ps=1.88
* fanout of about 5 into the output stage on the rising edge, 2.1 in two fingers
xn2a second first vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.17325 as=0.3255 pd=1.38 ps=2.72
xn2b second first vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.17325 as=0.3255 pd=1.38 ps=2.72

* output stage
* 0.12 ns rise into the row at ss_cold on the extracted driver, 11.2 in eight fingers to fit the row; l=0.2 for standby leakage as in xp1
xp3a wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.406 pd=1.69 ps=3.38
xp3b wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.203 pd=1.69 ps=1.69
xp3c wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.203 pd=1.69 ps=1.69
xp3d wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.203 pd=1.69 ps=1.69
xp3e wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.203 pd=1.69 ps=1.69
xp3f wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.203 pd=1.69 ps=1.69
xp3g wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.203 pd=1.69 ps=1.69
xp3h wl second vdd vdd sky130_fd_pr__pfet_01v8 w=1.4 l=0.2 ad=0.203 as=0.406 pd=1.69 ps=3.38
* 0.12 ns fall at ss_cold and fnsp_hot on the extracted driver, which ends the access before the precharge returns; 3.15 in three fingers
xn3a wl second vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.17325 as=0.3255 pd=1.38 ps=2.72
xn3b wl second vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.17325 as=0.17325 pd=1.38 ps=1.38
xn3c wl second vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3255 as=0.17325 pd=2.72 ps=1.38
.ends wordline_driver
