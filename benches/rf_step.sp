abbwake rf_step: RFIN amplitude against the integration step, and against AC
.include $ROOT/cells/afe.spice
.include $ROOT/benches/match.spice

* supply and reference
vsupply vdd 0 {vdd}
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p
rpd pd 0 10k
xbias vdd 0 iref pd pdb nb pb bias

* antenna, -44 dBm available, carrier from 0.5 us
venvelope envelope 0 pwl(0 0 0.5u 0 0.51u 1)
brf antenna carrier v=3.99m * sin(4.71238898e9 * time) * v(envelope)
vac carrier 0 dc 0 ac 3.99m
rantenna antenna source 50
xmatch source rfin lmatch

xafe vdd 0 rfin nb pd detp detn outp outn afe
xcomparator vdd 0 outp outn detp detn nb pb pd 0 0 0 0 0 0 0 data comparator
cdata data 0 10f
.options method=trap

.control
set num_threads=1
save v(rfin)

* the setting used by the receiver benches, then its step halved
* trap's local error grows as the cube of the step, so an eighth of the tolerance halves the step
option trtol=1
tran 10n 1.5u 0 100n
meas tran setting_pp pp v(rfin) from=1.2u to=1.5u
let inside = (time ge 1.2u) and (time le 1.5u)
let setting_step_ps = 0.3u / (mean(inside) * length(time)) * 1e12
set setting_pp = $&setting_pp
set setting_step = $&setting_step_ps
option trtol=0.125
tran 10n 1.5u 0 100n
meas tran half_pp pp v(rfin) from=1.2u to=1.5u
let inside = (time ge 1.2u) and (time le 1.5u)
let half_step_ps = 0.3u / (mean(inside) * length(time)) * 1e12
set half_pp = $&half_pp
set half_step = $&half_step_ps

* small-signal amplitude at the carrier
ac lin 1 750e6 750e6
let ac_peak = abs(v(rfin))
set ac_peak = $&ac_peak

setplot const
let step_ps = $setting_step
let half_step_ps = $half_step
let rfin_peak_mv = $setting_pp / 2 * 1000
let halving_db = 20 * log10($setting_pp / $half_pp)
let ac_db = 20 * log10($setting_pp / 2 / $ac_peak)
let gain_db = 20 * log10($setting_pp / 2 / 3.99m)
print step_ps half_step_ps rfin_peak_mv gain_db halving_db ac_db
.endc
.end
