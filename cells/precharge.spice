* precharge: bitline pull-ups and equaliser
.subckt precharge bl blb precharge_n vdd
* restores a bitline from 0 V within 1.5 ns at ss_cold, SA node charge included
xpull_bl bl precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* matched to xpull_bl
xpull_blb blb precharge_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* only trims the last millivolts of split, so minimum width
xequalise bl precharge_n blb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends precharge
