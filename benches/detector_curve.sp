abbwake detector curve: detector '1' level against available RF power, through the off-chip match
.param rf_dbm=-44
.include $ROOT/benches/match.spice

vsupply vdd 0 {vdd}

* reference current from the chip
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p

* power-down released
rpd pd 0 10k
xbias vdd 0 iref pd pdb nb pb bias

* antenna and match
* the carrier starts after 50 ns, so the idle level is read first in the same run
vantenna antenna 0 dc 0 ac 1 sin(0 {sqrt(8 * 50 * 1e-3 * pow(10, rf_dbm / 10))} 750meg 50n)
rantenna antenna source 50
xmatch source rfin lmatch

xafe vdd 0 rfin nb pd thr0 thr1 thr2 thr3 thr4 thr5 thr6 detp detn outp outn afe
xcomparator vdd 0 outp outn nb pd data comparator
cdata data 0 10f

* threshold pins at code 0, the design threshold
vthr thrlevel 0 0
rthr0 thrlevel thr0 10k
rthr1 thrlevel thr1 10k
rthr2 thrlevel thr2 10k
rthr3 thrlevel thr3 10k
rthr4 thrlevel thr4 10k
rthr5 thrlevel thr5 10k
rthr6 thrlevel thr6 10k

* trapezoidal integration at a truncation tolerance of 1, as for the receiver's carrier
* at the default of 7, RFIN came out 0.29 dB lower at -44 dBm
.options method=trap trtol=1
.control
set num_threads=1
set noinit

* match at the carrier, small signal, with the core's own input admittance
ac lin 1 750meg 750meg
let input_impedance = v(source) / ((v(antenna) - v(source)) / 50)
let s11_db = db((input_impedance - 50) / (input_impedance + 50))
let match_gain_db = db(v(rfin) / v(antenna))
print s11_db match_gain_db

* one short transient a power level
* at -44 dBm the level read from 2 to 2.5 us is within 1.5 % of its value at 4 us
foreach power -60 -55 -50 -45 -40 -35 -30
  alterparam rf_dbm=$power
  reset
  save v(detp) v(detn) v(rfin)
  tran 1n 2.5u
  let difference = v(detp) - v(detn)
  meas tran idle avg difference from=0 to=45n
  meas tran one avg difference from=2u to=2.5u
  meas tran rfin_rms rms v(rfin) from=2u to=2.5u
  let detector_mv = 1000 * (one - idle)
  let rfin_mv = 1000 * sqrt(2) * rfin_rms
  echo "rf $power dBm detector $&detector_mv mV rfin $&rfin_mv mV"
  rusage traniter trantime
end
.endc
.end
