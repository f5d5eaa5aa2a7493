* bitcell_half: one side of the 6T cell
.subckt bitcell_half bl wl in out vdd vss
* pull-up: L 0.25 cuts its off current at ff_hot from 15 nA (0.42/0.15) to 0.04 nA; W 1.0 keeps Idsat above 0.42/0.15 at every corner
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down: wide for low threshold mismatch, which sets the read SNM spread
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* access: twice minimum width keeps its threshold sigma near 24 mV; over 3x the pull-up current at every corner for writing
xpg bl wl out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends bitcell_half
