abbwake offset: offset before trim and threshold reach, referred to the comparator input
.param thr_code=0 vtrim=1.2
.func bit(c, k) {floor((c + 128) / pow(2, k)) - 2 * floor((c + 128) / pow(2, k + 1))}

* trim conditions, 1.2 V and 27 C, at the corner's process
vsupply vdd 0 {vtrim}

* corner supply and temperature, read by the control block
vcorner cornersupply 0 {vdd}
rcorner cornersupply 0 1meg
btemp temperature 0 v=temper

* reference current from the chip
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p

* power-down released
rpd pd 0 10k
xbias vdd 0 iref pd pdb nb pb bias

* antenna through the match's series inductor, no carrier
rantenna antenna 0 50
lmatch antenna rfin 158n

xafe vdd 0 rfin nb pd thr0 thr1 thr2 thr3 thr4 thr5 thr6 detp detn outp outn afe
xcomparator vdd 0 outp outn nb pd data comparator
cdata data 0 10f

* threshold pins
vthr0 thrlevel0 0 {vtrim * bit(thr_code, 0)}
vthr1 thrlevel1 0 {vtrim * bit(thr_code, 1)}
vthr2 thrlevel2 0 {vtrim * bit(thr_code, 2)}
vthr3 thrlevel3 0 {vtrim * bit(thr_code, 3)}
vthr4 thrlevel4 0 {vtrim * bit(thr_code, 4)}
vthr5 thrlevel5 0 {vtrim * bit(thr_code, 5)}
vthr6 thrlevel6 0 {vtrim * bit(thr_code, 6)}
rthr0 thrlevel0 thr0 10k
rthr1 thrlevel1 thr1 10k
rthr2 thrlevel2 thr2 10k
rthr3 thrlevel3 thr3 10k
rthr4 thrlevel4 thr4 10k
rthr5 thrlevel5 thr5 10k
rthr6 thrlevel6 thr6 10k

.control
set num_threads=1

* the corner's own conditions, before the trim temperature is set
op
let corner_vdd = v(cornersupply)
let corner_temp = v(temperature)
set vcorner = $&corner_vdd
set tcorner = $&corner_temp

set thr_temp = 27
option temp=$thr_temp
set thr_outp = outp
set thr_outn = outn
set thr_detp = detp
set thr_detn = detn

* zero crossing with no RF, and the chain's gain there
.include $ROOT/benches/trim_threshold.inc

* detector outputs where the dac is balanced and at both ends
* the search cancels offsets from the balanced code to either end, so the reach is measured from there
setplot const
let det_zero = 0
let det_top = 0
let det_bottom = 0
let balanced_code = -thr_design
set balanced_code = $&balanced_code
alterparam thr_code=$balanced_code
reset
option temp=$thr_temp
op
let det_zero = v(detp) - v(detn)
alterparam thr_code=63
reset
option temp=$thr_temp
op
let det_top = v(detp) - v(detn)
alterparam thr_code=-64
reset
option temp=$thr_temp
op
let det_bottom = v(detp) - v(detn)

* offset: shift of the comparator input at code 0 from the design, through the gain at the crossing
* reach: the smaller swing of the threshold from the balanced code to either end, referred the same way
let offset_det_mv = (thr_zero + thr_design) * thr_step_mv
let reach_det_mv = 1000 * min(det_zero - det_top, det_bottom - det_zero)

* the reach again at the corner's own supply and temperature, where they differ; the smaller counts
let corner_differs = abs($vcorner - 1.2) gt 1m or abs($tcorner - 27) gt 0.01
if corner_differs
  set offset_trim = $&offset_det_mv
  set reach_trim = $&reach_det_mv
  alterparam vtrim=$vcorner
  alterparam thr_code=$balanced_code
  reset
  option temp=$tcorner
  op
  let corner_level = v(detp) - v(detn)
  set corner_zero = $&corner_level
  alterparam thr_code=63
  reset
  option temp=$tcorner
  op
  let corner_level = v(detp) - v(detn)
  set corner_top = $&corner_level
  alterparam thr_code=-64
  reset
  option temp=$tcorner
  op
  let corner_level = v(detp) - v(detn)
  set corner_bottom = $&corner_level
  setplot const
  let reach_corner_mv = 1000 * min($corner_zero - $corner_top, $corner_bottom - $corner_zero)
  let offset_det_mv = $offset_trim
  let reach_det_mv = min($reach_trim, reach_corner_mv)
end
let offset_mv = offset_det_mv * thr_gain
let reach_mv = reach_det_mv * thr_gain
let zero_code = thr_zero
let step_mv = thr_step_mv
let gain = thr_gain
print zero_code step_mv gain offset_det_mv reach_det_mv
if thr_clamped = 0
  print offset_mv reach_mv
else
  echo the zero crossing lies outside the code range
end
.endc
.end
