column_sense: bitline split at the real sense_enable, then the same sample's sense offset
* Read-path slice: control, decoder, all 16 wordline drivers, the replica timer, the column
* under test reading row 0, and on the selected row the cell, precharge, sense amplifier and
* write driver of each of the other 15 columns, whose other 15 cells and wire are lumped into
* bitline_load. Row 0 is read in whatever state the cell took at power-up.
*
* The first run reads with both bitline sinks at zero and gives split_mv at sense_enable.
* Then, in the same sample, the selected cell's access devices are switched off, and a
* current sink on one bitline, between the precharge release and just before sense_enable,
* sets a small settled split near the precharge level. A search finds the split at sense_enable at which the
* decision flips: that is the offset. offset_per_split is the offset over the read split,
* positive when it works against the read.
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice
.include ../cells/precharge.spice
.include ../cells/sense_amp.spice
.include ../cells/write_driver.spice
.include ../cells/column.spice
.include ../cells/wordline_driver.spice
.include ../cells/row_decoder.spice
.include ../cells/replica_timer.spice
.include ../cells/control.spice

* 15 access drains (about 0.3 fF each, from the kit's junction model at the cell's ad and pd)
* and 41.6 um of bitline wire at 0.15 fF/um
.param bitline_load=11f
.param sink_bl=0 sink_blb=0 sink_on=7n sink_off=30n

vdd vdd 0 PWL(0 0 1n {vdd})
vdd_bench vdd_bench 0 PWL(0 0 1n {vdd})

* bench inputs through buf_2: cs high, we, addr and din low, one clk edge at 7 ns, after
* the cycle flop has cleared itself from power-up
vclk_source clk_source 0 PWL(0 0 6.95n 0 7.05n {vdd})
xclk_buffer clk_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
xcs_buffer vdd_bench 0 0 vdd_bench vdd_bench cs sky130_fd_sc_hd__buf_2
xlow_buffer 0 0 0 vdd_bench vdd_bench low sky130_fd_sc_hd__buf_2

* read path
xcontrol clk cs low low low low low low low low low low low low low low low low low low low low low trip dummy_wl wl_enable precharge_n write_enable sense_enable data15 data14 data13 data12 data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 row_addr3 row_addr2 row_addr1 row_addr0 vdd 0 control
xdecoder row_addr3 row_addr2 row_addr1 row_addr0 wl_enable select0_n select1_n select2_n select3_n select4_n select5_n select6_n select7_n select8_n select9_n select10_n select11_n select12_n select13_n select14_n select15_n vdd 0 row_decoder
xdriver0 select0_n wl0 vdd 0 wordline_driver
xdriver1 select1_n wl1 vdd 0 wordline_driver
xdriver2 select2_n wl2 vdd 0 wordline_driver
xdriver3 select3_n wl3 vdd 0 wordline_driver
xdriver4 select4_n wl4 vdd 0 wordline_driver
xdriver5 select5_n wl5 vdd 0 wordline_driver
xdriver6 select6_n wl6 vdd 0 wordline_driver
xdriver7 select7_n wl7 vdd 0 wordline_driver
xdriver8 select8_n wl8 vdd 0 wordline_driver
xdriver9 select9_n wl9 vdd 0 wordline_driver
xdriver10 select10_n wl10 vdd 0 wordline_driver
xdriver11 select11_n wl11 vdd 0 wordline_driver
xdriver12 select12_n wl12 vdd 0 wordline_driver
xdriver13 select13_n wl13 vdd 0 wordline_driver
xdriver14 select14_n wl14 vdd 0 wordline_driver
xdriver15 select15_n wl15 vdd 0 wordline_driver
xreplica wl_enable trip dummy_wl vdd 0 replica_timer
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 precharge_n sense_enable write_enable data0 sa_out sa_outb vdd 0 column

* output gating of the column under test, as in the macro
xsense_invert sense_enable 0 0 vdd vdd sense_enable_n sky130_fd_sc_hd__inv_4
xset sense_enable_n sa_outb 0 0 vdd vdd set sky130_fd_sc_hd__nor2_1
xreset sense_enable_n sa_out 0 0 vdd vdd reset sky130_fd_sc_hd__nor2_1
xlatch reset latch_n 0 0 vdd vdd latch sky130_fd_sc_hd__nor2_1
xlatch_n set latch 0 0 vdd vdd latch_n sky130_fd_sc_hd__nor2_1

* the other 15 columns on the selected row and the enable lines
xrow1 bl1 blb1 wl0 vdd 0 bitcell
xprecharge1 bl1 blb1 precharge_n vdd precharge
xsense1 bl1 blb1 sense_enable sa_out1 sa_outb1 vdd 0 sense_amp
xwrite1 bl1 blb1 data1 write_enable vdd 0 write_driver
cbl1 bl1 0 {bitline_load}
cblb1 blb1 0 {bitline_load}
xrow2 bl2 blb2 wl0 vdd 0 bitcell
xprecharge2 bl2 blb2 precharge_n vdd precharge
xsense2 bl2 blb2 sense_enable sa_out2 sa_outb2 vdd 0 sense_amp
xwrite2 bl2 blb2 data2 write_enable vdd 0 write_driver
cbl2 bl2 0 {bitline_load}
cblb2 blb2 0 {bitline_load}
xrow3 bl3 blb3 wl0 vdd 0 bitcell
xprecharge3 bl3 blb3 precharge_n vdd precharge
xsense3 bl3 blb3 sense_enable sa_out3 sa_outb3 vdd 0 sense_amp
xwrite3 bl3 blb3 data3 write_enable vdd 0 write_driver
cbl3 bl3 0 {bitline_load}
cblb3 blb3 0 {bitline_load}
xrow4 bl4 blb4 wl0 vdd 0 bitcell
xprecharge4 bl4 blb4 precharge_n vdd precharge
xsense4 bl4 blb4 sense_enable sa_out4 sa_outb4 vdd 0 sense_amp
xwrite4 bl4 blb4 data4 write_enable vdd 0 write_driver
cbl4 bl4 0 {bitline_load}
cblb4 blb4 0 {bitline_load}
xrow5 bl5 blb5 wl0 vdd 0 bitcell
xprecharge5 bl5 blb5 precharge_n vdd precharge
xsense5 bl5 blb5 sense_enable sa_out5 sa_outb5 vdd 0 sense_amp
xwrite5 bl5 blb5 data5 write_enable vdd 0 write_driver
cbl5 bl5 0 {bitline_load}
cblb5 blb5 0 {bitline_load}
xrow6 bl6 blb6 wl0 vdd 0 bitcell
xprecharge6 bl6 blb6 precharge_n vdd precharge
xsense6 bl6 blb6 sense_enable sa_out6 sa_outb6 vdd 0 sense_amp
xwrite6 bl6 blb6 data6 write_enable vdd 0 write_driver
cbl6 bl6 0 {bitline_load}
cblb6 blb6 0 {bitline_load}
xrow7 bl7 blb7 wl0 vdd 0 bitcell
xprecharge7 bl7 blb7 precharge_n vdd precharge
xsense7 bl7 blb7 sense_enable sa_out7 sa_outb7 vdd 0 sense_amp
xwrite7 bl7 blb7 data7 write_enable vdd 0 write_driver
cbl7 bl7 0 {bitline_load}
cblb7 blb7 0 {bitline_load}
xrow8 bl8 blb8 wl0 vdd 0 bitcell
xprecharge8 bl8 blb8 precharge_n vdd precharge
xsense8 bl8 blb8 sense_enable sa_out8 sa_outb8 vdd 0 sense_amp
xwrite8 bl8 blb8 data8 write_enable vdd 0 write_driver
cbl8 bl8 0 {bitline_load}
cblb8 blb8 0 {bitline_load}
xrow9 bl9 blb9 wl0 vdd 0 bitcell
xprecharge9 bl9 blb9 precharge_n vdd precharge
xsense9 bl9 blb9 sense_enable sa_out9 sa_outb9 vdd 0 sense_amp
xwrite9 bl9 blb9 data9 write_enable vdd 0 write_driver
cbl9 bl9 0 {bitline_load}
cblb9 blb9 0 {bitline_load}
xrow10 bl10 blb10 wl0 vdd 0 bitcell
xprecharge10 bl10 blb10 precharge_n vdd precharge
xsense10 bl10 blb10 sense_enable sa_out10 sa_outb10 vdd 0 sense_amp
xwrite10 bl10 blb10 data10 write_enable vdd 0 write_driver
cbl10 bl10 0 {bitline_load}
cblb10 blb10 0 {bitline_load}
xrow11 bl11 blb11 wl0 vdd 0 bitcell
xprecharge11 bl11 blb11 precharge_n vdd precharge
xsense11 bl11 blb11 sense_enable sa_out11 sa_outb11 vdd 0 sense_amp
xwrite11 bl11 blb11 data11 write_enable vdd 0 write_driver
cbl11 bl11 0 {bitline_load}
cblb11 blb11 0 {bitline_load}
xrow12 bl12 blb12 wl0 vdd 0 bitcell
xprecharge12 bl12 blb12 precharge_n vdd precharge
xsense12 bl12 blb12 sense_enable sa_out12 sa_outb12 vdd 0 sense_amp
xwrite12 bl12 blb12 data12 write_enable vdd 0 write_driver
cbl12 bl12 0 {bitline_load}
cblb12 blb12 0 {bitline_load}
xrow13 bl13 blb13 wl0 vdd 0 bitcell
xprecharge13 bl13 blb13 precharge_n vdd precharge
xsense13 bl13 blb13 sense_enable sa_out13 sa_outb13 vdd 0 sense_amp
xwrite13 bl13 blb13 data13 write_enable vdd 0 write_driver
cbl13 bl13 0 {bitline_load}
cblb13 blb13 0 {bitline_load}
xrow14 bl14 blb14 wl0 vdd 0 bitcell
xprecharge14 bl14 blb14 precharge_n vdd precharge
xsense14 bl14 blb14 sense_enable sa_out14 sa_outb14 vdd 0 sense_amp
xwrite14 bl14 blb14 data14 write_enable vdd 0 write_driver
cbl14 bl14 0 {bitline_load}
cblb14 blb14 0 {bitline_load}
xrow15 bl15 blb15 wl0 vdd 0 bitcell
xprecharge15 bl15 blb15 precharge_n vdd precharge
xsense15 bl15 blb15 sense_enable sa_out15 sa_outb15 vdd 0 sense_amp
xwrite15 bl15 blb15 data15 write_enable vdd 0 write_driver
cbl15 bl15 0 {bitline_load}
cblb15 blb15 0 {bitline_load}

* bitline sinks, zero during the read; in the search they act between the precharge release
* and just before sense_enable, so the split is settled when the latch samples it
isink_bl bl 0 PWL(0 0 {sink_on} 0 {sink_on+10p} {sink_bl} {sink_off} {sink_bl} {sink_off+10p} 0)
isink_blb blb 0 PWL(0 0 {sink_on} 0 {sink_on+10p} {sink_blb} {sink_off} {sink_blb} {sink_off+10p} 0)

.save v(bl) v(blb) v(sa_out) v(sa_outb) v(sense_enable) v(precharge_n) v(vdd)
.control
set start = 7n

* read
tran 100p 14n
meas tran vdd_level find v(vdd) at=6n
let half = vdd_level / 2
set half_value = $&half
set vdd_value = $&vdd_level
meas tran se_time when v(sense_enable)=$half_value rise=1 td=$start
set se_at = $&se_time
meas tran se_fall when v(sense_enable)=$half_value fall=1 td=$se_at
let decide = se_fall - 30p
set decide_at = $&decide
meas tran bl_at_se find v(bl) at=$se_at
meas tran blb_at_se find v(blb) at=$se_at
meas tran out_late find v(sa_out) at=$decide_at
meas tran outb_late find v(sa_outb) at=$decide_at
meas tran enable_late find v(sense_enable) at=$decide_at
if enable_late < half
  echo "column_sense: sense_enable fell before the decision was read"
  quit 1
end
let split = bl_at_se - blb_at_se
let decision = (out_late - outb_late) / abs(out_late - outb_late)
let resolved = abs(out_late - outb_late) / vdd_level
if resolved < 0.5
  echo "column_sense: the read did not resolve"
  quit 1
end
set split0 = $&split
set sign0 = $&decision

* sink window, from the read's own timing
meas tran release when v(precharge_n)=half rise=1 td=$start
let window_on = release + 50p
let window_off = se_time - 80p
if window_off < window_on + 50p
  echo "column_sense: no room for the sink between precharge release and sense_enable"
  quit 1
end
set window_on_value = $&window_on
set window_off_value = $&window_off
alterparam sink_on = $window_on_value
alterparam sink_off = $window_off_value


* Search. Both access devices of the selected cell are switched off, so the bitlines stay
* near the precharge level whatever state the cell took, which is where a marginal read would
* be sensed. Note that the precharge release couples them about 0.1 V above vdd. A sink x on
* the side that the read pulls low (a source where x < 0) sets a settled split before
* sense_enable, and the decision is read just before sense_enable falls. The bracket grows
* from 2 uA until its two ends decide differently, then bisection closes on the flip to 2 mV.
let stop_time = se_fall + 0.1n
set stop = $&stop_time

set trial_x = 0
if $sign0 > 0
  alterparam sink_blb = $trial_x
else
  alterparam sink_bl = $trial_x
end
reset
alter @m.xcol.xcell0.xleft.xpg.msky130_fd_pr__nfet_01v8[delvto] = 3
alter @m.xcol.xcell0.xright.xpg.msky130_fd_pr__nfet_01v8[delvto] = 3
tran 100p $stop
meas tran se_time when v(sense_enable)=$half_value rise=1 td=$start
set se_at = $&se_time
meas tran se_fall when v(sense_enable)=$half_value fall=1 td=$se_at
let decide = se_fall - 30p
set decide_at = $&decide
meas tran bl_at_se find v(bl) at=$se_at
meas tran blb_at_se find v(blb) at=$se_at
meas tran out_late find v(sa_out) at=$decide_at
meas tran outb_late find v(sa_outb) at=$decide_at
meas tran enable_late find v(sense_enable) at=$decide_at
if enable_late < $half_value
  echo "column_sense: sense_enable fell before the decision was read"
  quit 1
end
let resolved = abs(out_late - outb_late) / $vdd_value
set at_flip = 0
if resolved < 0.5
  set at_flip = 1
end
let split_now = bl_at_se - blb_at_se
let sign_now = (out_late - outb_late) / (abs(out_late - outb_late) + 1e-12)
set trial_split = $&split_now
set trial_sign = $&sign_now
* against: decides against the read; along: decides with it; a trial that leaves the latch
* unresolved when sense_enable falls lies at the flip
set found = 0
if $at_flip = 1
  set along_x = 0
  set against_x = 0
  set along_split = $trial_split
  set against_split = $trial_split
  set found = 1
end
if $trial_sign = $sign0
  set along_x = 0
  set along_split = $trial_split
  set direction = -1
else
  set against_x = 0
  set against_split = $trial_split
  set direction = 1
end

set step = 2e-6
while $found = 0
  let next_x = $direction * $step
  set trial_x = $&next_x
  if $sign0 > 0
    alterparam sink_blb = $trial_x
  else
    alterparam sink_bl = $trial_x
  end
  reset
  alter @m.xcol.xcell0.xleft.xpg.msky130_fd_pr__nfet_01v8[delvto] = 3
  alter @m.xcol.xcell0.xright.xpg.msky130_fd_pr__nfet_01v8[delvto] = 3
  tran 100p $stop
  meas tran se_time when v(sense_enable)=$half_value rise=1 td=$start
  set se_at = $&se_time
  meas tran se_fall when v(sense_enable)=$half_value fall=1 td=$se_at
  let decide = se_fall - 30p
  set decide_at = $&decide
  meas tran bl_at_se find v(bl) at=$se_at
  meas tran blb_at_se find v(blb) at=$se_at
  meas tran out_late find v(sa_out) at=$decide_at
  meas tran outb_late find v(sa_outb) at=$decide_at
  meas tran enable_late find v(sense_enable) at=$decide_at
  if enable_late < $half_value
    echo "column_sense: sense_enable fell before the decision was read"
    quit 1
  end
  let resolved = abs(out_late - outb_late) / $vdd_value
  set at_flip = 0
  if resolved < 0.5
    set at_flip = 1
  end
  let split_now = bl_at_se - blb_at_se
  let sign_now = (out_late - outb_late) / (abs(out_late - outb_late) + 1e-12)
  set trial_split = $&split_now
  set trial_sign = $&sign_now
  if $at_flip = 1
    set along_split = $trial_split
    set against_split = $trial_split
    set found = 1
  end
  if $direction > 0
    if $trial_sign = $sign0
      set along_x = $trial_x
      set along_split = $trial_split
      set found = 1
    else
      set against_x = $trial_x
      set against_split = $trial_split
    end
  else
    if $trial_sign = $sign0
      set along_x = $trial_x
      set along_split = $trial_split
    else
      set against_x = $trial_x
      set against_split = $trial_split
      set found = 1
    end
  end
  let wider = $step * 2
  set step = $&wider
  if wider > 130e-6
    if $found = 0
      echo "column_sense: no decision change within 64 uA of sink"
      quit 1
    end
  end
end

set steps = 0
let width = abs($along_split - $against_split)
set width_value = $&width
while $width_value > 2e-3
  let count = $steps + 1
  set steps = $&count
  if count > 12
    echo "column_sense: bisection did not close within 12 steps"
    quit 1
  end
  let middle = ($along_x + $against_x) / 2
  set trial_x = $&middle
  if $sign0 > 0
    alterparam sink_blb = $trial_x
  else
    alterparam sink_bl = $trial_x
  end
  reset
  alter @m.xcol.xcell0.xleft.xpg.msky130_fd_pr__nfet_01v8[delvto] = 3
  alter @m.xcol.xcell0.xright.xpg.msky130_fd_pr__nfet_01v8[delvto] = 3
  tran 100p $stop
  meas tran se_time when v(sense_enable)=$half_value rise=1 td=$start
  set se_at = $&se_time
  meas tran se_fall when v(sense_enable)=$half_value fall=1 td=$se_at
  let decide = se_fall - 30p
  set decide_at = $&decide
  meas tran bl_at_se find v(bl) at=$se_at
  meas tran blb_at_se find v(blb) at=$se_at
  meas tran out_late find v(sa_out) at=$decide_at
  meas tran outb_late find v(sa_outb) at=$decide_at
  meas tran enable_late find v(sense_enable) at=$decide_at
  if enable_late < $half_value
    echo "column_sense: sense_enable fell before the decision was read"
    quit 1
  end
  let resolved = abs(out_late - outb_late) / $vdd_value
  set at_flip = 0
  if resolved < 0.5
    set at_flip = 1
  end
  let split_now = bl_at_se - blb_at_se
  let sign_now = (out_late - outb_late) / (abs(out_late - outb_late) + 1e-12)
  set trial_split = $&split_now
  set trial_sign = $&sign_now
  if $trial_sign = $sign0
    set along_x = $trial_x
    set along_split = $trial_split
  else
    set against_x = $trial_x
    set against_split = $trial_split
  end
  if $at_flip = 1
    set along_split = $trial_split
    set against_split = $trial_split
  end
  let width = abs($along_split - $against_split)
  set width_value = $&width
end

let offset = ($along_split + $against_split) / 2
let split_mv = abs($split0) * 1000
let offset_mv = offset * 1000 * $sign0
let offset_per_split = offset_mv / split_mv
echo "split_mv = $&split_mv"
echo "offset_mv = $&offset_mv"
echo "offset_per_split = $&offset_per_split"
.endc
.end
