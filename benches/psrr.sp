abbwake psrr: baseband signal gain over supply gain, 1 kHz to 1 MHz
.param thr_code=0
.func bit(c, k) {floor((c + 128) / pow(2, k)) - 2 * floor((c + 128) / pow(2, k + 1))}

* supply, carries the supply-gain stimulus
vsupply vdd 0 dc {vdd} ac 0

* reference current from the chip
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p

* power-down released
rpd pd 0 10k
xbias vdd 0 iref pd pdb nb pb bias

* antenna through the match's series inductor, no carrier
rantenna antenna 0 50
lmatch antenna rfin 250n

xafe vdd 0 rfin nb pd thr0 thr1 thr2 thr3 thr4 thr5 thr6 detp detn outp outn afe
xcomparator vdd 0 outp outn nb pd data comparator
cdata data 0 10f

* threshold pins at logic levels that follow the supply
ethr0 thrlevel0 0 vdd 0 {bit(thr_code, 0)}
ethr1 thrlevel1 0 vdd 0 {bit(thr_code, 1)}
ethr2 thrlevel2 0 vdd 0 {bit(thr_code, 2)}
ethr3 thrlevel3 0 vdd 0 {bit(thr_code, 3)}
ethr4 thrlevel4 0 vdd 0 {bit(thr_code, 4)}
ethr5 thrlevel5 0 vdd 0 {bit(thr_code, 5)}
ethr6 thrlevel6 0 vdd 0 {bit(thr_code, 6)}
rthr0 thrlevel0 thr0 10k
rthr1 thrlevel1 thr1 10k
rthr2 thrlevel2 thr2 10k
rthr3 thrlevel3 thr3 10k
rthr4 thrlevel4 thr4 10k
rthr5 thrlevel5 thr5 10k
rthr6 thrlevel6 thr6 10k

* differential signal current at the detector outputs, through the detector's own loads
isignalp 0 detp dc 0 ac 0
isignaln detn 0 dc 0 ac 0

.control
set num_threads=1
set thr_outp = outp
set thr_outn = outn
set thr_detp = detp
set thr_detn = detn

* balance the chain at its zero crossing, where both gains are largest
.include $ROOT/benches/trim_threshold.inc
let thr_balance = floor(thr_zero + 0.5)
alterparam thr_code=$&thr_balance
reset

* signal gain, detector outputs to comparator input
alter @isignalp[acmag]=1n
alter @isignaln[acmag]=1n
ac dec 20 1k 1meg
let signal_db = db((v(outp) - v(outn)) / (v(detp) - v(detn)))
set signal_plot = $curplot

* supply gain
alter @isignalp[acmag]=0
alter @isignaln[acmag]=0
alter @vsupply[acmag]=1
ac dec 20 1k 1meg
let supply_db = db(v(outp) - v(outn))
let margin = {$signal_plot}.signal_db - supply_db

let gain_db = {$signal_plot}.signal_db[0]
let supply_max_db = vecmax(supply_db)
let margin_db = vecmin(margin)
print gain_db supply_max_db
if thr_clamped = 0
  print margin_db
else
  echo the zero crossing lies outside the code range
end
.endc
.end
