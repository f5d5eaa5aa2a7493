cell_write: bit line write margin of the bitcell
.include ../cells/bitcell_half.spice
.include ../cells/bitcell.spice

* word line on, bit lines at the supply until one is swept down
* The nodeset picks the stored state. A sweep that starts in the other state finds no crossing,
* and the failed measure then voids the run.
.param stored=1
vsupply vdd 0 {vdd}
vwl wl 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
xcell bl blb wl vdd 0 bitcell
.nodeset v(xcell.q)={stored*vdd} v(xcell.qb)={(1-stored)*vdd}
.csparam supply={vdd}

.control
set num_threads=1
let sweep_step = 0.002

* write 0 from q = 1 with bl
dc vbl $&supply 0 -$&sweep_step
meas dc bl_flip_v when v(xcell.q)=v(xcell.qb) fall=1
set bl_side = $curplot

* write 1 from q = 0 with blb
* The reset is needed for the new nodeset to take effect, and it keeps the sample's mismatch.
alterparam stored=0
reset
dc vblb $&supply 0 -$&sweep_step
meas dc blb_flip_v when v(xcell.qb)=v(xcell.q) fall=1

* figures, write_margin_mv being the worse side
let write_margin_bl_mv = 1000 * {$bl_side}.bl_flip_v
let write_margin_blb_mv = 1000 * blb_flip_v
let write_margin_mv = (write_margin_bl_mv lt write_margin_blb_mv) * write_margin_bl_mv + (write_margin_bl_mv ge write_margin_blb_mv) * write_margin_blb_mv
echo "write_margin_bl_mv = $&write_margin_bl_mv"
echo "write_margin_blb_mv = $&write_margin_blb_mv"
echo "write_margin_mv = $&write_margin_mv"
.endc
.end
