aging_calibration: pull-up saturation current against its aging shift
.include ../cells/bitcell_half.spice

* each device of the half cell in saturation, |Vgs| = |Vds| = vdd, the others off at Vds = 0
vsupply vdd 0 {vdd}
vpu pu_out 0 0
vpd pd_out 0 {vdd}
vpg pg_bl 0 {vdd}
xpullup 0 0 0 pu_out vdd 0 bitcell_half
xpulldown vdd 0 vdd pd_out vdd 0 bitcell_half
xaccess pg_bl vdd vdd 0 vdd 0 bitcell_half

.control
set num_threads=1

op
let fresh_pu = abs(i(vpu)) * 1e6
let fresh_pd = abs(i(vpd)) * 1e6
let fresh_pg = abs(i(vpg)) * 1e6
set fresh = $curplot

* same device with the stress shift added to the kit's own delvto
let fresh_delvto = @m.xpullup.xpu.msky130_fd_pr__pfet_01v8[delvto]
alter @m.xpullup.xpu.msky130_fd_pr__pfet_01v8[delvto] = fresh_delvto - 0.06
op
let pu_idsat_ua = {$fresh}.fresh_pu
let pd_idsat_ua = {$fresh}.fresh_pd
let pg_idsat_ua = {$fresh}.fresh_pg
let pu_aged_idsat_ua = abs(i(vpu)) * 1e6
let idsat_drop_pct = 100 * (1 - pu_aged_idsat_ua / pu_idsat_ua)
let access_over_pull_up = pg_idsat_ua / pu_idsat_ua
alter @m.xpullup.xpu.msky130_fd_pr__pfet_01v8[delvto] = {$fresh}.fresh_delvto

echo "pu_idsat_ua = $&pu_idsat_ua"
echo "pd_idsat_ua = $&pd_idsat_ua"
echo "pg_idsat_ua = $&pg_idsat_ua"
echo "pu_aged_idsat_ua = $&pu_aged_idsat_ua"
echo "idsat_drop_pct = $&idsat_drop_pct"
echo "access_over_pull_up = $&access_over_pull_up"
.endc
.end
