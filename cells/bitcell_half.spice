* bitcell_half: one side of the 6T cell, with its storage capacitor
.subckt bitcell_half bl wl in out vdd vss
* pull-up: weak and long, so that restoring current is a small share of the critical charge and
* aging moves it little; L 0.5 also keeps its off current at ff_hot far below the 0.04 nA of 1.0/0.25
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: wide for low threshold mismatch, which sets the read SNM spread
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* access: twice minimum width keeps its threshold sigma near 24 mV; over 3x the pull-up current at every corner for writing
xpg bl wl out vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* storage capacitor: gate on out, the rest on vss, so it is Cox (about 13 fF) while out is high,
* which is the node a strike pulls down; 1.6 um^2 holds the aged ratio at 0.958 or more
xcap vss out vss vss sky130_fd_pr__nfet_01v8 w=1 l=1.6 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bitcell_half
