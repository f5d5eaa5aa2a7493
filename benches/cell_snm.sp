cell_snm: read static noise margin of the bitcell, fresh and aged
.include ../cells/bitcell_half.spice

* both halves at read bias, loop opened at the storage nodes
vsupply vdd 0 {vdd}
vdrive drive 0 0
xa vdd vdd drive outa vdd 0 bitcell_half
xb vdd vdd drive outb vdd 0 bitcell_half
.csparam supply={vdd}

.control
set num_threads=1

* These are made before the first analysis, so they stay in the const plot where every sweep sees them.
let fresh_delvto_left = @m.xa.xpu.msky130_fd_pr__pfet_01v8[delvto]
let fresh_delvto_right = @m.xb.xpu.msky130_fd_pr__pfet_01v8[delvto]
let aging_shift = 0.06
let sweep_step = 0.002
let case_snm = vector(4)

* cases: 0 fresh, 1 left pull-up aged (1a), 2 right pull-up aged (1b), 3 both at half the shift (2a)
foreach case 0 1 2 3
  let shift_left = 0
  let shift_right = 0
  if $case = 1
    let shift_left = aging_shift
  end
  if $case = 2
    let shift_right = aging_shift
  end
  if $case = 3
    let shift_left = aging_shift / 2
    let shift_right = aging_shift / 2
  end
  alter @m.xa.xpu.msky130_fd_pr__pfet_01v8[delvto] = fresh_delvto_left - shift_left
  alter @m.xb.xpu.msky130_fd_pr__pfet_01v8[delvto] = fresh_delvto_right - shift_right

  dc vdrive 0 $&supply $&sweep_step
  set rising = $curplot
  dc vdrive $&supply 0 -$&sweep_step
  set falling = $curplot

* butterfly: curve a is (drive, outa), curve b is (outb, drive)
* Rotated axes: p = x - y runs across the lobes, s = x + y along a square's diagonal.
* Curve b is taken from the falling sweep so that p rises along both curves, as interpolate needs.
  setplot new
  let p = {$rising}.v(drive) - {$rising}.v(outa)
  let s = {$rising}.v(drive) + {$rising}.v(outa)
  setscale p
  set curve_a = $curplot
  setplot new
  let p = {$falling}.v(outb) - {$falling}.v(drive)
  let s = {$falling}.v(outb) + {$falling}.v(drive)
  setscale p
  set curve_b = $curplot

* span that both curves cover
  let low_a = vecmin({$curve_a}.p)
  let high_a = vecmax({$curve_a}.p)
  let low = (low_a gt vecmin(p)) * low_a + (low_a le vecmin(p)) * vecmin(p)
  let high = (high_a lt vecmax(p)) * high_a + (high_a ge vecmax(p)) * vecmax(p)

* diagonal gap s_a - s_b, at the points of each curve
* In the lobe at p > 0 curve b lies beyond curve a along the diagonal, in the lobe at p < 0 short of it.
* Points outside the common span are pushed to -10 V so that vecmax passes over them.
  let gap = interpolate({$curve_a}.s) - s
  let in_pos = (p gt 0) * (p le high)
  let in_neg = (p lt 0) * (p ge low)
  let pos_b = vecmax(-gap * in_pos - 10 * (1 - in_pos))
  let neg_b = vecmax(gap * in_neg - 10 * (1 - in_neg))
  setplot $curve_a
  let gap = s - interpolate({$curve_b}.s)
  let in_pos = (p gt 0) * (p le {$curve_b}.high)
  let in_neg = (p lt 0) * (p ge {$curve_b}.low)
  let pos_a = vecmax(-gap * in_pos - 10 * (1 - in_pos))
  let neg_a = vecmax(gap * in_neg - 10 * (1 - in_neg))

* square side is half the diagonal; a lobe that has vanished comes out negative
  let pos_b = {$curve_b}.pos_b
  let neg_b = {$curve_b}.neg_b
  let lobe_pos = 500 * ((pos_a gt pos_b) * pos_a + (pos_a le pos_b) * pos_b)
  let lobe_neg = 500 * ((neg_a gt neg_b) * neg_a + (neg_a le neg_b) * neg_b)
  let case_snm[$case] = (lobe_pos lt lobe_neg) * lobe_pos + (lobe_pos ge lobe_neg) * lobe_neg

* butterfly of each aged case for the datasheet, butterfly_aged1a.txt, _aged1b and _aged2a in the run's folder
* Every fifth point of each sweep, on a scale that runs the way its sweep ran (interpolate
* needs that), keeps the files near 8 kB. Columns: drive, outa (rising), drive, outb (falling).
  if $case > 0
    set case_name = aged1a
    if $case = 2
      set case_name = aged1b
    end
    if $case = 3
      set case_name = aged2a
    end
    setplot new
    let drive = 5 * sweep_step * vector(floor(supply / (5 * sweep_step) + 0.5) + 1)
    setscale drive
    let outa = interpolate({$rising}.v(outa))
    set butterfly_a = $curplot
    setplot new
    let drive = supply - 5 * sweep_step * vector(floor(supply / (5 * sweep_step) + 0.5) + 1)
    setscale drive
    let outb = interpolate({$falling}.v(outb))
    set wr_vecnames
    set numdgt = 4
    wrdata butterfly_{$case_name}.txt {$butterfly_a}.outa outb
    unset wr_vecnames
    unset numdgt
  end
end

alter @m.xa.xpu.msky130_fd_pr__pfet_01v8[delvto] = fresh_delvto_left
alter @m.xb.xpu.msky130_fd_pr__pfet_01v8[delvto] = fresh_delvto_right

* figures, read_snm_mv being the worst aged case
let fresh_snm_mv = case_snm[0]
let snm_1a_mv = case_snm[1]
let snm_1b_mv = case_snm[2]
let snm_2a_mv = case_snm[3]
let aged_snm = vector(3)
let aged_snm[0] = snm_1a_mv
let aged_snm[1] = snm_1b_mv
let aged_snm[2] = snm_2a_mv
let read_snm_mv = vecmin(aged_snm)
echo "fresh_snm_mv = $&fresh_snm_mv"
echo "snm_1a_mv = $&snm_1a_mv"
echo "snm_1b_mv = $&snm_1b_mv"
echo "snm_2a_mv = $&snm_2a_mv"
echo "read_snm_mv = $&read_snm_mv"
.endc
.end
