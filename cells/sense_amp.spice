* sense_amp: isolated latch sense amplifier, sa_out follows bl
.subckt sense_amp bl blb sense_enable sa_out sa_outb vdd vss

* isolation
* The bitlines move about 3 mV/ps at the sense point, so the latch nodes must track them closely.
* A latch node cannot follow its bitline below about one PMOS threshold (near 1.0 V at ss_cold),
* so sensing must start while the high bitline is still near vdd.
* width brings the node lag to about 25 ps at ss_cold, wider only adds kickback
xisolate_bl sa_out sense_enable bl vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xisolate_bl
xisolate_blb sa_outb sense_enable blb vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* latch
* holds the common mode up so the latch regenerates at ss_cold, offset share is small
xpull_out sa_out sa_outb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* matched to xpull_out
xpull_outb sa_outb sa_out vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* area sets the offset, about 8.6 mV sigma
xsense_out sa_out sa_outb tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to xsense_out
xsense_outb sa_outb sa_out tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* tail
* resolves two nor2 loads within 0.2 ns at ss_cold
xtail tail sense_enable vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sense_amp
