* column: 16 bitcells on one bitline pair with precharge, sense amplifier and write driver
.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data sa_out sa_outb vdd vss

* cells, xcell0 nearest the periphery
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb wl2 vdd vss bitcell
xcell3 bl blb wl3 vdd vss bitcell
xcell4 bl blb wl4 vdd vss bitcell
xcell5 bl blb wl5 vdd vss bitcell
xcell6 bl blb wl6 vdd vss bitcell
xcell7 bl blb wl7 vdd vss bitcell
xcell8 bl blb wl8 vdd vss bitcell
xcell9 bl blb wl9 vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell

* estimated wire capacitance until drawn, 2.6 um of metal at 0.15 fF/um a cell
cbl0 bl vss 0.39f
cblb0 blb vss 0.39f
cbl1 bl vss 0.39f
cblb1 blb vss 0.39f
cbl2 bl vss 0.39f
cblb2 blb vss 0.39f
cbl3 bl vss 0.39f
cblb3 blb vss 0.39f
cbl4 bl vss 0.39f
cblb4 blb vss 0.39f
cbl5 bl vss 0.39f
cblb5 blb vss 0.39f
cbl6 bl vss 0.39f
cblb6 blb vss 0.39f
cbl7 bl vss 0.39f
cblb7 blb vss 0.39f
cbl8 bl vss 0.39f
cblb8 blb vss 0.39f
cbl9 bl vss 0.39f
cblb9 blb vss 0.39f
cbl10 bl vss 0.39f
cblb10 blb vss 0.39f
cbl11 bl vss 0.39f
cblb11 blb vss 0.39f
cbl12 bl vss 0.39f
cblb12 blb vss 0.39f
cbl13 bl vss 0.39f
cblb13 blb vss 0.39f
cbl14 bl vss 0.39f
cblb14 blb vss 0.39f
cbl15 bl vss 0.39f
cblb15 blb vss 0.39f
* estimated wire capacitance through the periphery, about 10 um
cbl_periphery bl vss 1.5f
cblb_periphery blb vss 1.5f

* periphery
xprecharge bl blb precharge_n vdd precharge
xsense bl blb sense_enable sa_out sa_outb vdd vss sense_amp
xwrite bl blb data write_enable vdd vss write_driver
.ends column
