* threshold trim search, pulled into a .control section by .include
* the deck drives THR[6:0] from one parameter, thr_code (two's complement, -64 to 63)
* nets are taken from the variables thr_outp, thr_outn, thr_detp and thr_detn when set,
* else from the receiver's xdut.bbp, xdut.bbn, xdut.detp and xdut.detn
* results: thr_zero (fractional code where the comparator input crosses zero with no RF),
* thr_trim (the code to apply), thr_step_mv (detector step per code), thr_gain (chain gain at the crossing)
* and thr_clamped (1 when the crossing lies outside the code range)
* a reset restores the deck's own temperature, so the variable thr_temp, when set, is applied after each one

* net names
if $?thr_outp
else
  set thr_outp = xdut.bbp
end
if $?thr_outn
else
  set thr_outn = xdut.bbn
end
if $?thr_detp
else
  set thr_detp = xdut.detp
end
if $?thr_detn
else
  set thr_detn = xdut.detn
end

* vectors live in the const plot, because each op opens a plot of its own
setplot const
let thr_design = 14
let thr_lo = -64
let thr_hi = 63
let thr_mid = 0
let thr_out = 0
let thr_out_lo = 0
let thr_out_hi = 0
let thr_det_lo = 0
let thr_det_hi = 0
let thr_zero = 0
let thr_trim = 0
let thr_step_mv = 0
let thr_gain = 0
let thr_clamped = 0

* ends of the range
alterparam thr_code=-64
reset
if $?thr_temp
  option temp=$thr_temp
end
op
let thr_out_lo = v($thr_outp) - v($thr_outn)
let thr_det_lo = v($thr_detp) - v($thr_detn)
alterparam thr_code=63
reset
if $?thr_temp
  option temp=$thr_temp
end
op
let thr_out_hi = v($thr_outp) - v($thr_outn)
let thr_det_hi = v($thr_detp) - v($thr_detn)
let thr_step_mv = 1000 * (thr_det_lo - thr_det_hi) / 127
if thr_out_lo <= 0
  let thr_clamped = 1
  let thr_hi = -64
end
if thr_out_hi >= 0
  let thr_clamped = 1
  let thr_lo = 63
end

* bisection
* a higher code lowers DETP - DETN, so the comparator input falls as the code rises
while thr_hi - thr_lo > 1
  let thr_mid = floor((thr_lo + thr_hi) / 2)
  alterparam thr_code=$&thr_mid
  reset
  if $?thr_temp
    option temp=$thr_temp
  end
  op
  let thr_out = v($thr_outp) - v($thr_outn)
  if thr_out > 0
    let thr_lo = thr_mid
    let thr_out_lo = thr_out
    let thr_det_lo = v($thr_detp) - v($thr_detn)
  else
    let thr_hi = thr_mid
    let thr_out_hi = thr_out
    let thr_det_hi = v($thr_detp) - v($thr_detn)
  end
end

* crossing and trimmed code
if thr_clamped = 0
  let thr_zero = thr_lo + thr_out_lo / (thr_out_lo - thr_out_hi)
  let thr_gain = (thr_out_lo - thr_out_hi) / (thr_det_lo - thr_det_hi)
else
  let thr_zero = thr_lo
end
let thr_trim = floor(thr_zero + thr_design + 0.5)
if thr_trim > 63
  let thr_trim = 63
end
if thr_trim < -64
  let thr_trim = -64
end
alterparam thr_code=$&thr_trim
reset
if $?thr_temp
  option temp=$thr_temp
end
setplot const
