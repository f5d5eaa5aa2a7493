* precharge: bitline pull-ups and equaliser
.subckt precharge bl blb precharge_n vdd
* restores a bitline from 0 V, with the latch node's charge, 1.3 ns after the wordline falls at ss_cold
xpull_bl bl precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* matched to xpull_bl
xpull_blb blb precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* only trims the last millivolts of split, so minimum width
xequalise bl precharge_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
