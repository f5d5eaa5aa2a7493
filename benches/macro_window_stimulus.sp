* stimulus: 10 cycles, 10 clock edges, inputs valid at the pins only from 0.18 ns before to 0.48 ns after each clk pin edge (written by habsram.stimulus)
* source placement: the drivers' delays from a transient to just past the first edge
.param entry_rise_skew=0 entry_fall_skew=0 exit_rise_skew=0 exit_fall_skew=0
.csparam window_half={vdd/2}
* the deck saves clk and the input pins
.save v(clk_source) v(cs_source) v(we_source) v(addr3_source) v(addr2_source) v(addr1_source) v(addr0_source) v(din15_source) v(din14_source) v(din13_source) v(din12_source) v(din11_source) v(din10_source) v(din9_source) v(din8_source) v(din7_source) v(din6_source) v(din5_source) v(din4_source) v(din3_source) v(din2_source) v(din1_source) v(din0_source)
.control
tran 100p 21.5n 0 2n
meas tran clk_driver_delay trig v(clk_source) val=$&window_half rise=1 td=15n targ v(clk) val=$&window_half rise=1 td=15n
meas tran cs_rise_delay trig v(cs_source) val=$&window_half rise=1 td=15n targ v(cs) val=$&window_half rise=1 td=15n
meas tran we_rise_delay trig v(we_source) val=$&window_half rise=1 td=15n targ v(we) val=$&window_half rise=1 td=15n
meas tran addr3_rise_delay trig v(addr3_source) val=$&window_half rise=1 td=15n targ v(addr3) val=$&window_half rise=1 td=15n
meas tran addr2_rise_delay trig v(addr2_source) val=$&window_half rise=1 td=15n targ v(addr2) val=$&window_half rise=1 td=15n
meas tran addr1_rise_delay trig v(addr1_source) val=$&window_half rise=1 td=15n targ v(addr1) val=$&window_half rise=1 td=15n
meas tran addr0_rise_delay trig v(addr0_source) val=$&window_half rise=1 td=15n targ v(addr0) val=$&window_half rise=1 td=15n
meas tran din15_rise_delay trig v(din15_source) val=$&window_half rise=1 td=15n targ v(din15) val=$&window_half rise=1 td=15n
meas tran din14_rise_delay trig v(din14_source) val=$&window_half rise=1 td=15n targ v(din14) val=$&window_half rise=1 td=15n
meas tran din13_rise_delay trig v(din13_source) val=$&window_half rise=1 td=15n targ v(din13) val=$&window_half rise=1 td=15n
meas tran din12_rise_delay trig v(din12_source) val=$&window_half rise=1 td=15n targ v(din12) val=$&window_half rise=1 td=15n
meas tran din11_rise_delay trig v(din11_source) val=$&window_half rise=1 td=15n targ v(din11) val=$&window_half rise=1 td=15n
meas tran din10_rise_delay trig v(din10_source) val=$&window_half rise=1 td=15n targ v(din10) val=$&window_half rise=1 td=15n
meas tran din9_rise_delay trig v(din9_source) val=$&window_half rise=1 td=15n targ v(din9) val=$&window_half rise=1 td=15n
meas tran din8_rise_delay trig v(din8_source) val=$&window_half rise=1 td=15n targ v(din8) val=$&window_half rise=1 td=15n
meas tran din7_rise_delay trig v(din7_source) val=$&window_half rise=1 td=15n targ v(din7) val=$&window_half rise=1 td=15n
meas tran din6_rise_delay trig v(din6_source) val=$&window_half rise=1 td=15n targ v(din6) val=$&window_half rise=1 td=15n
meas tran din5_rise_delay trig v(din5_source) val=$&window_half rise=1 td=15n targ v(din5) val=$&window_half rise=1 td=15n
meas tran din4_rise_delay trig v(din4_source) val=$&window_half rise=1 td=15n targ v(din4) val=$&window_half rise=1 td=15n
meas tran din3_rise_delay trig v(din3_source) val=$&window_half rise=1 td=15n targ v(din3) val=$&window_half rise=1 td=15n
meas tran din2_rise_delay trig v(din2_source) val=$&window_half rise=1 td=15n targ v(din2) val=$&window_half rise=1 td=15n
meas tran din1_rise_delay trig v(din1_source) val=$&window_half rise=1 td=15n targ v(din1) val=$&window_half rise=1 td=15n
meas tran din0_rise_delay trig v(din0_source) val=$&window_half rise=1 td=15n targ v(din0) val=$&window_half rise=1 td=15n
compose rise_delays values $&cs_rise_delay $&we_rise_delay $&addr3_rise_delay $&addr2_rise_delay $&addr1_rise_delay $&addr0_rise_delay $&din15_rise_delay $&din14_rise_delay $&din13_rise_delay $&din12_rise_delay $&din11_rise_delay $&din10_rise_delay $&din9_rise_delay $&din8_rise_delay $&din7_rise_delay $&din6_rise_delay $&din5_rise_delay $&din4_rise_delay $&din3_rise_delay $&din2_rise_delay $&din1_rise_delay $&din0_rise_delay
let entry_rise_skew = clk_driver_delay - vecmin(rise_delays)
let exit_rise_skew = clk_driver_delay - vecmax(rise_delays)
alterparam entry_rise_skew = $&entry_rise_skew
alterparam exit_rise_skew = $&exit_rise_skew
meas tran cs_fall_delay trig v(cs_source) val=$&window_half fall=1 td=15n targ v(cs) val=$&window_half fall=1 td=15n
meas tran we_fall_delay trig v(we_source) val=$&window_half fall=1 td=15n targ v(we) val=$&window_half fall=1 td=15n
meas tran addr3_fall_delay trig v(addr3_source) val=$&window_half fall=1 td=15n targ v(addr3) val=$&window_half fall=1 td=15n
meas tran addr2_fall_delay trig v(addr2_source) val=$&window_half fall=1 td=15n targ v(addr2) val=$&window_half fall=1 td=15n
meas tran addr1_fall_delay trig v(addr1_source) val=$&window_half fall=1 td=15n targ v(addr1) val=$&window_half fall=1 td=15n
meas tran addr0_fall_delay trig v(addr0_source) val=$&window_half fall=1 td=15n targ v(addr0) val=$&window_half fall=1 td=15n
meas tran din15_fall_delay trig v(din15_source) val=$&window_half fall=1 td=15n targ v(din15) val=$&window_half fall=1 td=15n
meas tran din14_fall_delay trig v(din14_source) val=$&window_half fall=1 td=15n targ v(din14) val=$&window_half fall=1 td=15n
meas tran din13_fall_delay trig v(din13_source) val=$&window_half fall=1 td=15n targ v(din13) val=$&window_half fall=1 td=15n
meas tran din12_fall_delay trig v(din12_source) val=$&window_half fall=1 td=15n targ v(din12) val=$&window_half fall=1 td=15n
meas tran din11_fall_delay trig v(din11_source) val=$&window_half fall=1 td=15n targ v(din11) val=$&window_half fall=1 td=15n
meas tran din10_fall_delay trig v(din10_source) val=$&window_half fall=1 td=15n targ v(din10) val=$&window_half fall=1 td=15n
meas tran din9_fall_delay trig v(din9_source) val=$&window_half fall=1 td=15n targ v(din9) val=$&window_half fall=1 td=15n
meas tran din8_fall_delay trig v(din8_source) val=$&window_half fall=1 td=15n targ v(din8) val=$&window_half fall=1 td=15n
meas tran din7_fall_delay trig v(din7_source) val=$&window_half fall=1 td=15n targ v(din7) val=$&window_half fall=1 td=15n
meas tran din6_fall_delay trig v(din6_source) val=$&window_half fall=1 td=15n targ v(din6) val=$&window_half fall=1 td=15n
meas tran din5_fall_delay trig v(din5_source) val=$&window_half fall=1 td=15n targ v(din5) val=$&window_half fall=1 td=15n
meas tran din4_fall_delay trig v(din4_source) val=$&window_half fall=1 td=15n targ v(din4) val=$&window_half fall=1 td=15n
meas tran din3_fall_delay trig v(din3_source) val=$&window_half fall=1 td=15n targ v(din3) val=$&window_half fall=1 td=15n
meas tran din2_fall_delay trig v(din2_source) val=$&window_half fall=1 td=15n targ v(din2) val=$&window_half fall=1 td=15n
meas tran din1_fall_delay trig v(din1_source) val=$&window_half fall=1 td=15n targ v(din1) val=$&window_half fall=1 td=15n
meas tran din0_fall_delay trig v(din0_source) val=$&window_half fall=1 td=15n targ v(din0) val=$&window_half fall=1 td=15n
compose fall_delays values $&cs_fall_delay $&we_fall_delay $&addr3_fall_delay $&addr2_fall_delay $&addr1_fall_delay $&addr0_fall_delay $&din15_fall_delay $&din14_fall_delay $&din13_fall_delay $&din12_fall_delay $&din11_fall_delay $&din10_fall_delay $&din9_fall_delay $&din8_fall_delay $&din7_fall_delay $&din6_fall_delay $&din5_fall_delay $&din4_fall_delay $&din3_fall_delay $&din2_fall_delay $&din1_fall_delay $&din0_fall_delay
let entry_fall_skew = clk_driver_delay - vecmin(fall_delays)
let exit_fall_skew = clk_driver_delay - vecmax(fall_delays)
alterparam entry_fall_skew = $&entry_fall_skew
alterparam exit_fall_skew = $&exit_fall_skew
reset
.endc
vclk_source clk_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 29.9500n {1*vdd} 30.0500n {0*vdd} 39.9500n {0*vdd} 40.0500n {1*vdd} 49.9500n {1*vdd} 50.0500n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} 79.9500n {0*vdd} 80.0500n {1*vdd} 89.9500n {1*vdd} 90.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} 119.9500n {0*vdd} 120.0500n {1*vdd} 129.9500n {1*vdd} 130.0500n {0*vdd} 139.9500n {0*vdd} 140.0500n {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} 159.9500n {0*vdd} 160.0500n {1*vdd} 169.9500n {1*vdd} 170.0500n {0*vdd} 179.9500n {0*vdd} 180.0500n {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} 199.9500n {0*vdd} 200.0500n {1*vdd} 209.9500n {1*vdd} 210.0500n {0*vdd})
xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
vcs_source cs_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} 49.9500n {1*vdd} 50.0500n {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} 169.9500n {0*vdd} 170.0500n {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xcs_buffer cs_source 0 0 vdd_bench vdd_bench cs sky130_fd_sc_hd__buf_2
vwe_source we_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} 49.9500n {1*vdd} 50.0500n {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} 129.9500n {0*vdd} 130.0500n {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xwe_buffer we_source 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
vaddr3_source addr3_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} 49.9500n {0*vdd} 50.0500n {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} 89.9500n {0*vdd} 90.0500n {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} 129.9500n {0*vdd} 130.0500n {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xaddr3_buffer addr3_source 0 0 vdd_bench vdd_bench addr3 sky130_fd_sc_hd__buf_2
vaddr2_source addr2_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} 49.9500n {0*vdd} 50.0500n {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} 89.9500n {0*vdd} 90.0500n {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} 129.9500n {0*vdd} 130.0500n {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xaddr2_buffer addr2_source 0 0 vdd_bench vdd_bench addr2 sky130_fd_sc_hd__buf_2
vaddr1_source addr1_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} 49.9500n {0*vdd} 50.0500n {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} 89.9500n {0*vdd} 90.0500n {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} 129.9500n {0*vdd} 130.0500n {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xaddr1_buffer addr1_source 0 0 vdd_bench vdd_bench addr1 sky130_fd_sc_hd__buf_2
vaddr0_source addr0_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} 49.9500n {0*vdd} 50.0500n {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} 89.9500n {0*vdd} 90.0500n {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} 129.9500n {0*vdd} 130.0500n {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xaddr0_buffer addr0_source 0 0 vdd_bench vdd_bench addr0 sky130_fd_sc_hd__buf_2
vdin15_source din15_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin15_buffer din15_source 0 0 vdd_bench vdd_bench din15 sky130_fd_sc_hd__buf_2
vdin14_source din14_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin14_buffer din14_source 0 0 vdd_bench vdd_bench din14 sky130_fd_sc_hd__buf_2
vdin13_source din13_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin13_buffer din13_source 0 0 vdd_bench vdd_bench din13 sky130_fd_sc_hd__buf_2
vdin12_source din12_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin12_buffer din12_source 0 0 vdd_bench vdd_bench din12 sky130_fd_sc_hd__buf_2
vdin11_source din11_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin11_buffer din11_source 0 0 vdd_bench vdd_bench din11 sky130_fd_sc_hd__buf_2
vdin10_source din10_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin10_buffer din10_source 0 0 vdd_bench vdd_bench din10 sky130_fd_sc_hd__buf_2
vdin9_source din9_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin9_buffer din9_source 0 0 vdd_bench vdd_bench din9 sky130_fd_sc_hd__buf_2
vdin8_source din8_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin8_buffer din8_source 0 0 vdd_bench vdd_bench din8 sky130_fd_sc_hd__buf_2
vdin7_source din7_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin7_buffer din7_source 0 0 vdd_bench vdd_bench din7 sky130_fd_sc_hd__buf_2
vdin6_source din6_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin6_buffer din6_source 0 0 vdd_bench vdd_bench din6 sky130_fd_sc_hd__buf_2
vdin5_source din5_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin5_buffer din5_source 0 0 vdd_bench vdd_bench din5 sky130_fd_sc_hd__buf_2
vdin4_source din4_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin4_buffer din4_source 0 0 vdd_bench vdd_bench din4 sky130_fd_sc_hd__buf_2
vdin3_source din3_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin3_buffer din3_source 0 0 vdd_bench vdd_bench din3 sky130_fd_sc_hd__buf_2
vdin2_source din2_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin2_buffer din2_source 0 0 vdd_bench vdd_bench din2 sky130_fd_sc_hd__buf_2
vdin1_source din1_source 0 PWL(0.0000n {1*vdd} {19.7700n+entry_fall_skew} {1*vdd} {19.8700n+entry_fall_skew} {0*vdd} {20.4300n+exit_rise_skew} {0*vdd} {20.5300n+exit_rise_skew} {1*vdd} {39.7700n+entry_fall_skew} {1*vdd} {39.8700n+entry_fall_skew} {0*vdd} {40.4300n+exit_rise_skew} {0*vdd} {40.5300n+exit_rise_skew} {1*vdd} {59.7700n+entry_fall_skew} {1*vdd} {59.8700n+entry_fall_skew} {0*vdd} {60.4300n+exit_rise_skew} {0*vdd} {60.5300n+exit_rise_skew} {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} {79.7700n+entry_rise_skew} {0*vdd} {79.8700n+entry_rise_skew} {1*vdd} {80.4300n+exit_fall_skew} {1*vdd} {80.5300n+exit_fall_skew} {0*vdd} {99.7700n+entry_rise_skew} {0*vdd} {99.8700n+entry_rise_skew} {1*vdd} {100.4300n+exit_fall_skew} {1*vdd} {100.5300n+exit_fall_skew} {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} {119.7700n+entry_fall_skew} {1*vdd} {119.8700n+entry_fall_skew} {0*vdd} {120.4300n+exit_rise_skew} {0*vdd} {120.5300n+exit_rise_skew} {1*vdd} {139.7700n+entry_fall_skew} {1*vdd} {139.8700n+entry_fall_skew} {0*vdd} {140.4300n+exit_rise_skew} {0*vdd} {140.5300n+exit_rise_skew} {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} {159.7700n+entry_rise_skew} {0*vdd} {159.8700n+entry_rise_skew} {1*vdd} {160.4300n+exit_fall_skew} {1*vdd} {160.5300n+exit_fall_skew} {0*vdd} {179.7700n+entry_rise_skew} {0*vdd} {179.8700n+entry_rise_skew} {1*vdd} {180.4300n+exit_fall_skew} {1*vdd} {180.5300n+exit_fall_skew} {0*vdd} 189.9500n {0*vdd} 190.0500n {1*vdd} {199.7700n+entry_fall_skew} {1*vdd} {199.8700n+entry_fall_skew} {0*vdd} {200.4300n+exit_rise_skew} {0*vdd} {200.5300n+exit_rise_skew} {1*vdd})
xdin1_buffer din1_source 0 0 vdd_bench vdd_bench din1 sky130_fd_sc_hd__buf_2
vdin0_source din0_source 0 PWL(0.0000n {0*vdd} {19.7700n+entry_rise_skew} {0*vdd} {19.8700n+entry_rise_skew} {1*vdd} {20.4300n+exit_fall_skew} {1*vdd} {20.5300n+exit_fall_skew} {0*vdd} {39.7700n+entry_rise_skew} {0*vdd} {39.8700n+entry_rise_skew} {1*vdd} {40.4300n+exit_fall_skew} {1*vdd} {40.5300n+exit_fall_skew} {0*vdd} {59.7700n+entry_rise_skew} {0*vdd} {59.8700n+entry_rise_skew} {1*vdd} {60.4300n+exit_fall_skew} {1*vdd} {60.5300n+exit_fall_skew} {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} {79.7700n+entry_fall_skew} {1*vdd} {79.8700n+entry_fall_skew} {0*vdd} {80.4300n+exit_rise_skew} {0*vdd} {80.5300n+exit_rise_skew} {1*vdd} {99.7700n+entry_fall_skew} {1*vdd} {99.8700n+entry_fall_skew} {0*vdd} {100.4300n+exit_rise_skew} {0*vdd} {100.5300n+exit_rise_skew} {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} {119.7700n+entry_rise_skew} {0*vdd} {119.8700n+entry_rise_skew} {1*vdd} {120.4300n+exit_fall_skew} {1*vdd} {120.5300n+exit_fall_skew} {0*vdd} {139.7700n+entry_rise_skew} {0*vdd} {139.8700n+entry_rise_skew} {1*vdd} {140.4300n+exit_fall_skew} {1*vdd} {140.5300n+exit_fall_skew} {0*vdd} 149.9500n {0*vdd} 150.0500n {1*vdd} {159.7700n+entry_fall_skew} {1*vdd} {159.8700n+entry_fall_skew} {0*vdd} {160.4300n+exit_rise_skew} {0*vdd} {160.5300n+exit_rise_skew} {1*vdd} {179.7700n+entry_fall_skew} {1*vdd} {179.8700n+entry_fall_skew} {0*vdd} {180.4300n+exit_rise_skew} {0*vdd} {180.5300n+exit_rise_skew} {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} {199.7700n+entry_rise_skew} {0*vdd} {199.8700n+entry_rise_skew} {1*vdd} {200.4300n+exit_fall_skew} {1*vdd} {200.5300n+exit_fall_skew} {0*vdd})
xdin0_buffer din0_source 0 0 vdd_bench vdd_bench din0 sky130_fd_sc_hd__buf_2
