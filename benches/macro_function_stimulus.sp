* stimulus: 68 cycles, 68 clock edges (written by habsram.stimulus)
vclk_source clk_source 0 PWL(0.0000n {0*vdd} 19.9500n {0*vdd} 20.0500n {1*vdd} 29.9500n {1*vdd} 30.0500n {0*vdd} 39.9500n {0*vdd} 40.0500n {1*vdd} 49.9500n {1*vdd} 50.0500n {0*vdd} 59.9500n {0*vdd} 60.0500n {1*vdd} 69.9500n {1*vdd} 70.0500n {0*vdd} 79.9500n {0*vdd} 80.0500n {1*vdd} 89.9500n {1*vdd} 90.0500n {0*vdd} 99.9500n {0*vdd} 100.0500n {1*vdd} 109.9500n {1*vdd} 110.0500n {0*vdd} 119.9500n {0*vdd} 120.0500n {1*vdd} 129.9500n {1*vdd} 130.0500n {0*vdd} 139.9500n {0*vdd} 140.0500n {1*vdd} 149.9500n {1*vdd} 150.0500n {0*vdd} 159.9500n {0*vdd} 160.0500n {1*vdd} 169.9500n {1*vdd} 170.0500n {0*vdd} 179.9500n {0*vdd} 180.0500n {1*vdd} 189.9500n {1*vdd} 190.0500n {0*vdd} 199.9500n {0*vdd} 200.0500n {1*vdd} 209.9500n {1*vdd} 210.0500n {0*vdd} 219.9500n {0*vdd} 220.0500n {1*vdd} 229.9500n {1*vdd} 230.0500n {0*vdd} 239.9500n {0*vdd} 240.0500n {1*vdd} 249.9500n {1*vdd} 250.0500n {0*vdd} 259.9500n {0*vdd} 260.0500n {1*vdd} 269.9500n {1*vdd} 270.0500n {0*vdd} 279.9500n {0*vdd} 280.0500n {1*vdd} 289.9500n {1*vdd} 290.0500n {0*vdd} 299.9500n {0*vdd} 300.0500n {1*vdd} 309.9500n {1*vdd} 310.0500n {0*vdd} 319.9500n {0*vdd} 320.0500n {1*vdd} 329.9500n {1*vdd} 330.0500n {0*vdd} 339.9500n {0*vdd} 340.0500n {1*vdd} 349.9500n {1*vdd} 350.0500n {0*vdd} 359.9500n {0*vdd} 360.0500n {1*vdd} 369.9500n {1*vdd} 370.0500n {0*vdd} 379.9500n {0*vdd} 380.0500n {1*vdd} 389.9500n {1*vdd} 390.0500n {0*vdd} 399.9500n {0*vdd} 400.0500n {1*vdd} 409.9500n {1*vdd} 410.0500n {0*vdd} 419.9500n {0*vdd} 420.0500n {1*vdd} 429.9500n {1*vdd} 430.0500n {0*vdd} 439.9500n {0*vdd} 440.0500n {1*vdd} 449.9500n {1*vdd} 450.0500n {0*vdd} 459.9500n {0*vdd} 460.0500n {1*vdd} 469.9500n {1*vdd} 470.0500n {0*vdd} 479.9500n {0*vdd} 480.0500n {1*vdd} 489.9500n {1*vdd} 490.0500n {0*vdd} 499.9500n {0*vdd} 500.0500n {1*vdd} 509.9500n {1*vdd} 510.0500n {0*vdd} 519.9500n {0*vdd} 520.0500n {1*vdd} 529.9500n {1*vdd} 530.0500n {0*vdd} 539.9500n {0*vdd} 540.0500n {1*vdd} 549.9500n {1*vdd} 550.0500n {0*vdd} 559.9500n {0*vdd} 560.0500n {1*vdd} 569.9500n {1*vdd} 570.0500n {0*vdd} 579.9500n {0*vdd} 580.0500n {1*vdd} 589.9500n {1*vdd} 590.0500n {0*vdd} 599.9500n {0*vdd} 600.0500n {1*vdd} 609.9500n {1*vdd} 610.0500n {0*vdd} 619.9500n {0*vdd} 620.0500n {1*vdd} 629.9500n {1*vdd} 630.0500n {0*vdd} 639.9500n {0*vdd} 640.0500n {1*vdd} 649.9500n {1*vdd} 650.0500n {0*vdd} 659.9500n {0*vdd} 660.0500n {1*vdd} 669.9500n {1*vdd} 670.0500n {0*vdd} 679.9500n {0*vdd} 680.0500n {1*vdd} 689.9500n {1*vdd} 690.0500n {0*vdd} 699.9500n {0*vdd} 700.0500n {1*vdd} 709.9500n {1*vdd} 710.0500n {0*vdd} 719.9500n {0*vdd} 720.0500n {1*vdd} 729.9500n {1*vdd} 730.0500n {0*vdd} 739.9500n {0*vdd} 740.0500n {1*vdd} 749.9500n {1*vdd} 750.0500n {0*vdd} 759.9500n {0*vdd} 760.0500n {1*vdd} 769.9500n {1*vdd} 770.0500n {0*vdd} 779.9500n {0*vdd} 780.0500n {1*vdd} 789.9500n {1*vdd} 790.0500n {0*vdd} 799.9500n {0*vdd} 800.0500n {1*vdd} 809.9500n {1*vdd} 810.0500n {0*vdd} 819.9500n {0*vdd} 820.0500n {1*vdd} 829.9500n {1*vdd} 830.0500n {0*vdd} 839.9500n {0*vdd} 840.0500n {1*vdd} 849.9500n {1*vdd} 850.0500n {0*vdd} 859.9500n {0*vdd} 860.0500n {1*vdd} 869.9500n {1*vdd} 870.0500n {0*vdd} 879.9500n {0*vdd} 880.0500n {1*vdd} 889.9500n {1*vdd} 890.0500n {0*vdd} 899.9500n {0*vdd} 900.0500n {1*vdd} 909.9500n {1*vdd} 910.0500n {0*vdd} 919.9500n {0*vdd} 920.0500n {1*vdd} 929.9500n {1*vdd} 930.0500n {0*vdd} 939.9500n {0*vdd} 940.0500n {1*vdd} 949.9500n {1*vdd} 950.0500n {0*vdd} 959.9500n {0*vdd} 960.0500n {1*vdd} 969.9500n {1*vdd} 970.0500n {0*vdd} 979.9500n {0*vdd} 980.0500n {1*vdd} 989.9500n {1*vdd} 990.0500n {0*vdd} 999.9500n {0*vdd} 1000.0500n {1*vdd} 1009.9500n {1*vdd} 1010.0500n {0*vdd} 1019.9500n {0*vdd} 1020.0500n {1*vdd} 1029.9500n {1*vdd} 1030.0500n {0*vdd} 1039.9500n {0*vdd} 1040.0500n {1*vdd} 1049.9500n {1*vdd} 1050.0500n {0*vdd} 1059.9500n {0*vdd} 1060.0500n {1*vdd} 1069.9500n {1*vdd} 1070.0500n {0*vdd} 1079.9500n {0*vdd} 1080.0500n {1*vdd} 1089.9500n {1*vdd} 1090.0500n {0*vdd} 1099.9500n {0*vdd} 1100.0500n {1*vdd} 1109.9500n {1*vdd} 1110.0500n {0*vdd} 1119.9500n {0*vdd} 1120.0500n {1*vdd} 1129.9500n {1*vdd} 1130.0500n {0*vdd} 1139.9500n {0*vdd} 1140.0500n {1*vdd} 1149.9500n {1*vdd} 1150.0500n {0*vdd} 1159.9500n {0*vdd} 1160.0500n {1*vdd} 1169.9500n {1*vdd} 1170.0500n {0*vdd} 1179.9500n {0*vdd} 1180.0500n {1*vdd} 1189.9500n {1*vdd} 1190.0500n {0*vdd} 1199.9500n {0*vdd} 1200.0500n {1*vdd} 1209.9500n {1*vdd} 1210.0500n {0*vdd} 1219.9500n {0*vdd} 1220.0500n {1*vdd} 1229.9500n {1*vdd} 1230.0500n {0*vdd} 1239.9500n {0*vdd} 1240.0500n {1*vdd} 1249.9500n {1*vdd} 1250.0500n {0*vdd} 1259.9500n {0*vdd} 1260.0500n {1*vdd} 1269.9500n {1*vdd} 1270.0500n {0*vdd} 1279.9500n {0*vdd} 1280.0500n {1*vdd} 1289.9500n {1*vdd} 1290.0500n {0*vdd} 1299.9500n {0*vdd} 1300.0500n {1*vdd} 1309.9500n {1*vdd} 1310.0500n {0*vdd} 1319.9500n {0*vdd} 1320.0500n {1*vdd} 1329.9500n {1*vdd} 1330.0500n {0*vdd} 1339.9500n {0*vdd} 1340.0500n {1*vdd} 1349.9500n {1*vdd} 1350.0500n {0*vdd} 1359.9500n {0*vdd} 1360.0500n {1*vdd} 1369.9500n {1*vdd} 1370.0500n {0*vdd})
xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
vcs_source cs_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd})
xcs_buffer cs_source 0 0 vdd_bench vdd_bench cs sky130_fd_sc_hd__buf_2
vwe_source we_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 60.9500n {1*vdd} 61.0500n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 400.9500n {1*vdd} 401.0500n {0*vdd} 720.9500n {0*vdd} 721.0500n {1*vdd} 1040.9500n {1*vdd} 1041.0500n {0*vdd})
xwe_buffer we_source 0 0 vdd_bench vdd_bench we sky130_fd_sc_hd__buf_2
vaddr3_source addr3_source 0 PWL(0.0000n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 400.9500n {1*vdd} 401.0500n {0*vdd} 560.9500n {0*vdd} 561.0500n {1*vdd} 720.9500n {1*vdd} 721.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 1200.9500n {1*vdd} 1201.0500n {0*vdd})
xaddr3_buffer addr3_source 0 0 vdd_bench vdd_bench addr3 sky130_fd_sc_hd__buf_2
vaddr2_source addr2_source 0 PWL(0.0000n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 400.9500n {1*vdd} 401.0500n {0*vdd} 480.9500n {0*vdd} 481.0500n {1*vdd} 560.9500n {1*vdd} 561.0500n {0*vdd} 640.9500n {0*vdd} 641.0500n {1*vdd} 720.9500n {1*vdd} 721.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 1120.9500n {1*vdd} 1121.0500n {0*vdd} 1200.9500n {0*vdd} 1201.0500n {1*vdd} 1280.9500n {1*vdd} 1281.0500n {0*vdd})
xaddr2_buffer addr2_source 0 0 vdd_bench vdd_bench addr2 sky130_fd_sc_hd__buf_2
vaddr1_source addr1_source 0 PWL(0.0000n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 400.9500n {1*vdd} 401.0500n {0*vdd} 440.9500n {0*vdd} 441.0500n {1*vdd} 480.9500n {1*vdd} 481.0500n {0*vdd} 520.9500n {0*vdd} 521.0500n {1*vdd} 560.9500n {1*vdd} 561.0500n {0*vdd} 600.9500n {0*vdd} 601.0500n {1*vdd} 640.9500n {1*vdd} 641.0500n {0*vdd} 680.9500n {0*vdd} 681.0500n {1*vdd} 720.9500n {1*vdd} 721.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1080.9500n {1*vdd} 1081.0500n {0*vdd} 1120.9500n {0*vdd} 1121.0500n {1*vdd} 1160.9500n {1*vdd} 1161.0500n {0*vdd} 1200.9500n {0*vdd} 1201.0500n {1*vdd} 1240.9500n {1*vdd} 1241.0500n {0*vdd} 1280.9500n {0*vdd} 1281.0500n {1*vdd} 1320.9500n {1*vdd} 1321.0500n {0*vdd})
xaddr1_buffer addr1_source 0 0 vdd_bench vdd_bench addr1 sky130_fd_sc_hd__buf_2
vaddr0_source addr0_source 0 PWL(0.0000n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 400.9500n {1*vdd} 401.0500n {0*vdd} 420.9500n {0*vdd} 421.0500n {1*vdd} 440.9500n {1*vdd} 441.0500n {0*vdd} 460.9500n {0*vdd} 461.0500n {1*vdd} 480.9500n {1*vdd} 481.0500n {0*vdd} 500.9500n {0*vdd} 501.0500n {1*vdd} 520.9500n {1*vdd} 521.0500n {0*vdd} 540.9500n {0*vdd} 541.0500n {1*vdd} 560.9500n {1*vdd} 561.0500n {0*vdd} 580.9500n {0*vdd} 581.0500n {1*vdd} 600.9500n {1*vdd} 601.0500n {0*vdd} 620.9500n {0*vdd} 621.0500n {1*vdd} 640.9500n {1*vdd} 641.0500n {0*vdd} 660.9500n {0*vdd} 661.0500n {1*vdd} 680.9500n {1*vdd} 681.0500n {0*vdd} 700.9500n {0*vdd} 701.0500n {1*vdd} 720.9500n {1*vdd} 721.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd} 1060.9500n {1*vdd} 1061.0500n {0*vdd} 1080.9500n {0*vdd} 1081.0500n {1*vdd} 1100.9500n {1*vdd} 1101.0500n {0*vdd} 1120.9500n {0*vdd} 1121.0500n {1*vdd} 1140.9500n {1*vdd} 1141.0500n {0*vdd} 1160.9500n {0*vdd} 1161.0500n {1*vdd} 1180.9500n {1*vdd} 1181.0500n {0*vdd} 1200.9500n {0*vdd} 1201.0500n {1*vdd} 1220.9500n {1*vdd} 1221.0500n {0*vdd} 1240.9500n {0*vdd} 1241.0500n {1*vdd} 1260.9500n {1*vdd} 1261.0500n {0*vdd} 1280.9500n {0*vdd} 1281.0500n {1*vdd} 1300.9500n {1*vdd} 1301.0500n {0*vdd} 1320.9500n {0*vdd} 1321.0500n {1*vdd} 1340.9500n {1*vdd} 1341.0500n {0*vdd})
xaddr0_buffer addr0_source 0 0 vdd_bench vdd_bench addr0 sky130_fd_sc_hd__buf_2
vdin15_source din15_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin15_buffer din15_source 0 0 vdd_bench vdd_bench din15 sky130_fd_sc_hd__buf_2
vdin14_source din14_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin14_buffer din14_source 0 0 vdd_bench vdd_bench din14 sky130_fd_sc_hd__buf_2
vdin13_source din13_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin13_buffer din13_source 0 0 vdd_bench vdd_bench din13 sky130_fd_sc_hd__buf_2
vdin12_source din12_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin12_buffer din12_source 0 0 vdd_bench vdd_bench din12 sky130_fd_sc_hd__buf_2
vdin11_source din11_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin11_buffer din11_source 0 0 vdd_bench vdd_bench din11 sky130_fd_sc_hd__buf_2
vdin10_source din10_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin10_buffer din10_source 0 0 vdd_bench vdd_bench din10 sky130_fd_sc_hd__buf_2
vdin9_source din9_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin9_buffer din9_source 0 0 vdd_bench vdd_bench din9 sky130_fd_sc_hd__buf_2
vdin8_source din8_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin8_buffer din8_source 0 0 vdd_bench vdd_bench din8 sky130_fd_sc_hd__buf_2
vdin7_source din7_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin7_buffer din7_source 0 0 vdd_bench vdd_bench din7 sky130_fd_sc_hd__buf_2
vdin6_source din6_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin6_buffer din6_source 0 0 vdd_bench vdd_bench din6 sky130_fd_sc_hd__buf_2
vdin5_source din5_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin5_buffer din5_source 0 0 vdd_bench vdd_bench din5 sky130_fd_sc_hd__buf_2
vdin4_source din4_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin4_buffer din4_source 0 0 vdd_bench vdd_bench din4 sky130_fd_sc_hd__buf_2
vdin3_source din3_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin3_buffer din3_source 0 0 vdd_bench vdd_bench din3 sky130_fd_sc_hd__buf_2
vdin2_source din2_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin2_buffer din2_source 0 0 vdd_bench vdd_bench din2 sky130_fd_sc_hd__buf_2
vdin1_source din1_source 0 PWL(0.0000n {0*vdd} 80.9500n {0*vdd} 81.0500n {1*vdd} 100.9500n {1*vdd} 101.0500n {0*vdd} 120.9500n {0*vdd} 121.0500n {1*vdd} 140.9500n {1*vdd} 141.0500n {0*vdd} 160.9500n {0*vdd} 161.0500n {1*vdd} 180.9500n {1*vdd} 181.0500n {0*vdd} 200.9500n {0*vdd} 201.0500n {1*vdd} 220.9500n {1*vdd} 221.0500n {0*vdd} 240.9500n {0*vdd} 241.0500n {1*vdd} 260.9500n {1*vdd} 261.0500n {0*vdd} 280.9500n {0*vdd} 281.0500n {1*vdd} 300.9500n {1*vdd} 301.0500n {0*vdd} 320.9500n {0*vdd} 321.0500n {1*vdd} 340.9500n {1*vdd} 341.0500n {0*vdd} 360.9500n {0*vdd} 361.0500n {1*vdd} 380.9500n {1*vdd} 381.0500n {0*vdd} 740.9500n {0*vdd} 741.0500n {1*vdd} 760.9500n {1*vdd} 761.0500n {0*vdd} 780.9500n {0*vdd} 781.0500n {1*vdd} 800.9500n {1*vdd} 801.0500n {0*vdd} 820.9500n {0*vdd} 821.0500n {1*vdd} 840.9500n {1*vdd} 841.0500n {0*vdd} 860.9500n {0*vdd} 861.0500n {1*vdd} 880.9500n {1*vdd} 881.0500n {0*vdd} 900.9500n {0*vdd} 901.0500n {1*vdd} 920.9500n {1*vdd} 921.0500n {0*vdd} 940.9500n {0*vdd} 941.0500n {1*vdd} 960.9500n {1*vdd} 961.0500n {0*vdd} 980.9500n {0*vdd} 981.0500n {1*vdd} 1000.9500n {1*vdd} 1001.0500n {0*vdd} 1020.9500n {0*vdd} 1021.0500n {1*vdd})
xdin1_buffer din1_source 0 0 vdd_bench vdd_bench din1 sky130_fd_sc_hd__buf_2
vdin0_source din0_source 0 PWL(0.0000n {0*vdd} 40.9500n {0*vdd} 41.0500n {1*vdd} 80.9500n {1*vdd} 81.0500n {0*vdd} 100.9500n {0*vdd} 101.0500n {1*vdd} 120.9500n {1*vdd} 121.0500n {0*vdd} 140.9500n {0*vdd} 141.0500n {1*vdd} 160.9500n {1*vdd} 161.0500n {0*vdd} 180.9500n {0*vdd} 181.0500n {1*vdd} 200.9500n {1*vdd} 201.0500n {0*vdd} 220.9500n {0*vdd} 221.0500n {1*vdd} 240.9500n {1*vdd} 241.0500n {0*vdd} 260.9500n {0*vdd} 261.0500n {1*vdd} 280.9500n {1*vdd} 281.0500n {0*vdd} 300.9500n {0*vdd} 301.0500n {1*vdd} 320.9500n {1*vdd} 321.0500n {0*vdd} 340.9500n {0*vdd} 341.0500n {1*vdd} 360.9500n {1*vdd} 361.0500n {0*vdd} 380.9500n {0*vdd} 381.0500n {1*vdd} 740.9500n {1*vdd} 741.0500n {0*vdd} 760.9500n {0*vdd} 761.0500n {1*vdd} 780.9500n {1*vdd} 781.0500n {0*vdd} 800.9500n {0*vdd} 801.0500n {1*vdd} 820.9500n {1*vdd} 821.0500n {0*vdd} 840.9500n {0*vdd} 841.0500n {1*vdd} 860.9500n {1*vdd} 861.0500n {0*vdd} 880.9500n {0*vdd} 881.0500n {1*vdd} 900.9500n {1*vdd} 901.0500n {0*vdd} 920.9500n {0*vdd} 921.0500n {1*vdd} 940.9500n {1*vdd} 941.0500n {0*vdd} 960.9500n {0*vdd} 961.0500n {1*vdd} 980.9500n {1*vdd} 981.0500n {0*vdd} 1000.9500n {0*vdd} 1001.0500n {1*vdd} 1020.9500n {1*vdd} 1021.0500n {0*vdd})
xdin0_buffer din0_source 0 0 vdd_bench vdd_bench din0 sky130_fd_sc_hd__buf_2
