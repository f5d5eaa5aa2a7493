* array: 16 columns abutted at the cell's pitch (written by cells/make_habsram16.py;
* edit that script)
.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11 data12 data13 data14 data15 sa_out0 sa_out1 sa_out2 sa_out3 sa_out4 sa_out5 sa_out6 sa_out7 sa_out8 sa_out9 sa_out10 sa_out11 sa_out12 sa_out13 sa_out14 sa_out15 sa_outb0 sa_outb1 sa_outb2 sa_outb3 sa_outb4 sa_outb5 sa_outb6 sa_outb7 sa_outb8 sa_outb9 sa_outb10 sa_outb11 sa_outb12 sa_outb13 sa_outb14 sa_outb15 vdd vss
xcolumn0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data0 sa_out0 sa_outb0 vdd vss column
xcolumn1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data1 sa_out1 sa_outb1 vdd vss column
xcolumn2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data2 sa_out2 sa_outb2 vdd vss column
xcolumn3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data3 sa_out3 sa_outb3 vdd vss column
xcolumn4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data4 sa_out4 sa_outb4 vdd vss column
xcolumn5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data5 sa_out5 sa_outb5 vdd vss column
xcolumn6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data6 sa_out6 sa_outb6 vdd vss column
xcolumn7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data7 sa_out7 sa_outb7 vdd vss column
xcolumn8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data8 sa_out8 sa_outb8 vdd vss column
xcolumn9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data9 sa_out9 sa_outb9 vdd vss column
xcolumn10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data10 sa_out10 sa_outb10 vdd vss column
xcolumn11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data11 sa_out11 sa_outb11 vdd vss column
xcolumn12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data12 sa_out12 sa_outb12 vdd vss column
xcolumn13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data13 sa_out13 sa_outb13 vdd vss column
xcolumn14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data14 sa_out14 sa_outb14 vdd vss column
xcolumn15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data15 sa_out15 sa_outb15 vdd vss column
.ends array
