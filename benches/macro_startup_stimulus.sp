* stimulus: 7 cycles, 7 clock edges (written by habsram.stimulus)
vclk_source clk_source 0 PWL(0.0000n {0*vdd} 9.9500n {0*vdd} 10.0500n {1*vdd} 19.9500n {1*vdd} 20.0500n {0*vdd} 29.9500n {0*vdd} 30.0500n {1*vdd} 39.9500n {1*vdd} 40.0500n {0*vdd} 49.9500n {0*vdd} 50.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 69.9500n {0*vdd} 70.0500n {1*vdd} 79.9500n {1*vdd} 80.0500n {0*vdd} 89.9500n {0*vdd} 90.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd} 109.9500n {0*vdd} 110.0500n {1*vdd} 119.9500n {1*vdd} 120.0500n {0*vdd} 129.9500n {0*vdd} 130.0500n {1*vdd} 139.9500n {1*vdd} 140.0500n {0*vdd})
xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
vcs_source cs_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd})
xcs_buffer cs_source 0 0 vdd_bench vdd_bench cs sky130_fd_sc_hd__buf_2
vwe_source we_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 39.9500n {1*vdd} 40.0500n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 79.9500n {1*vdd} 80.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd} 119.9500n {1*vdd} 120.0500n {0*vdd})
xwe_buffer we_source 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
vaddr3_source addr3_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd})
xaddr3_buffer addr3_source 0 0 vdd_bench vdd_bench addr3 sky130_fd_sc_hd__buf_2
vaddr2_source addr2_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd})
xaddr2_buffer addr2_source 0 0 vdd_bench vdd_bench addr2 sky130_fd_sc_hd__buf_2
vaddr1_source addr1_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd})
xaddr1_buffer addr1_source 0 0 vdd_bench vdd_bench addr1 sky130_fd_sc_hd__buf_2
vaddr0_source addr0_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd})
xaddr0_buffer addr0_source 0 0 vdd_bench vdd_bench addr0 sky130_fd_sc_hd__buf_2
vdin15_source din15_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin15_buffer din15_source 0 0 vdd_bench vdd_bench din15 sky130_fd_sc_hd__buf_2
vdin14_source din14_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin14_buffer din14_source 0 0 vdd_bench vdd_bench din14 sky130_fd_sc_hd__buf_2
vdin13_source din13_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin13_buffer din13_source 0 0 vdd_bench vdd_bench din13 sky130_fd_sc_hd__buf_2
vdin12_source din12_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin12_buffer din12_source 0 0 vdd_bench vdd_bench din12 sky130_fd_sc_hd__buf_2
vdin11_source din11_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin11_buffer din11_source 0 0 vdd_bench vdd_bench din11 sky130_fd_sc_hd__buf_2
vdin10_source din10_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin10_buffer din10_source 0 0 vdd_bench vdd_bench din10 sky130_fd_sc_hd__buf_2
vdin9_source din9_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin9_buffer din9_source 0 0 vdd_bench vdd_bench din9 sky130_fd_sc_hd__buf_2
vdin8_source din8_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin8_buffer din8_source 0 0 vdd_bench vdd_bench din8 sky130_fd_sc_hd__buf_2
vdin7_source din7_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin7_buffer din7_source 0 0 vdd_bench vdd_bench din7 sky130_fd_sc_hd__buf_2
vdin6_source din6_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin6_buffer din6_source 0 0 vdd_bench vdd_bench din6 sky130_fd_sc_hd__buf_2
vdin5_source din5_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin5_buffer din5_source 0 0 vdd_bench vdd_bench din5 sky130_fd_sc_hd__buf_2
vdin4_source din4_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin4_buffer din4_source 0 0 vdd_bench vdd_bench din4 sky130_fd_sc_hd__buf_2
vdin3_source din3_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin3_buffer din3_source 0 0 vdd_bench vdd_bench din3 sky130_fd_sc_hd__buf_2
vdin2_source din2_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin2_buffer din2_source 0 0 vdd_bench vdd_bench din2 sky130_fd_sc_hd__buf_2
vdin1_source din1_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 59.9500n {1*vdd} 60.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd})
xdin1_buffer din1_source 0 0 vdd_bench vdd_bench din1 sky130_fd_sc_hd__buf_2
vdin0_source din0_source 0 PWL(0.0000n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 99.9500n {1*vdd} 100.0500n {0*vdd})
xdin0_buffer din0_source 0 0 vdd_bench vdd_bench din0 sky130_fd_sc_hd__buf_2
