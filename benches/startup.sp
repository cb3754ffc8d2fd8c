abbwake startup: afe bias and threshold after power-down release, no RF, design threshold code
.param release=2u
.func bit(c, k) {floor((c + 128) / pow(2, k)) - 2 * floor((c + 128) / pow(2, k + 1))}

vsupply vdd 0 {vdd}

* reference current from the chip
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p

* power-down, released after two microseconds
vpd pddrive 0 pwl(0 {vdd} {release} {vdd} {release + 10n} 0)
rpd pddrive pd 10k
xbias vdd 0 iref pd pdb nb pb bias

* antenna through the match's series inductor, no carrier
rantenna antenna 0 50
lmatch antenna rfin 250n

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

.options method=gear
.control
set num_threads=1
tran 50n 152u 0 200n

* threshold against its final value when a frame may start, 48 us after release
let threshold = v(detp) - v(detn)
meas tran threshold_final find threshold at=150u
meas tran threshold_frame find threshold at=50u
meas tran gate_final find v(xafe.xdet.gb) at=150u
meas tran gate_frame find v(xafe.xdet.gb) at=50u
meas tran boost_fall when v(xafe.boost)=0.5 fall=1
let threshold_error_pct = 100 * abs(threshold_frame / threshold_final - 1)
let gate_error_mv = 1000 * abs(gate_frame - gate_final)
let boost_us = 1e6 * (boost_fall - 2e-6)
print threshold_error_pct gate_error_mv boost_us
wrdata startup.txt threshold v(xafe.xdet.gb) v(xafe.dgf) v(xafe.nbf) v(xafe.boost) i(vsupply)
.endc
.end
