abbwake op_table: operating points of afe and comparator, no RF, code 0 and the lowest detector common mode
.param thr_code=0
.func bit(c, k) {floor((c + 128) / pow(2, k)) - 2 * floor((c + 128) / pow(2, k + 1))}

vsupply vdd 0 {vdd}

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

* threshold pins
vthr0 thrlevel0 0 {vdd * bit(thr_code, 0)}
vthr1 thrlevel1 0 {vdd * bit(thr_code, 1)}
vthr2 thrlevel2 0 {vdd * bit(thr_code, 2)}
vthr3 thrlevel3 0 {vdd * bit(thr_code, 3)}
vthr4 thrlevel4 0 {vdd * bit(thr_code, 4)}
vthr5 thrlevel5 0 {vdd * bit(thr_code, 5)}
vthr6 thrlevel6 0 {vdd * bit(thr_code, 6)}
rthr0 thrlevel0 thr0 10k
rthr1 thrlevel1 thr1 10k
rthr2 thrlevel2 thr2 10k
rthr3 thrlevel3 thr3 10k
rthr4 thrlevel4 thr4 10k
rthr5 thrlevel5 thr5 10k
rthr6 thrlevel6 thr6 10k

.control
set num_threads=1

* ladder at code 0
op
let supply = v(vdd)
let bias_nb = v(nb)
let bias_pb = v(pb)
let filtered_nb = v(xafe.nbf)
let bleed_bias = v(xafe.pbl)
let detector_gate = v(xafe.xdet.gb)
let detector_mirror = v(xafe.xdet.pm)
let detp_v = v(detp)
let detn_v = v(detn)
let stage1_tail_vds = v(xafe.xstage1.tail)
let midp_v = v(xafe.midp)
let midn_v = v(xafe.midn)
let stage2_tail_vds = v(xafe.xstage2.tail)
let outp_v = v(outp)
let outn_v = v(outn)
let comparator_tail_vds = v(xcomparator.ct)
let comparator_x = v(xcomparator.x)
let comparator_y = v(xcomparator.y)
let comparator_gain_out = v(xcomparator.n2)
let data_v = v(data)
let dac_gate = v(xafe.dgf)
let current_ua = -1e6 * i(vsupply)
print supply bias_nb bias_pb filtered_nb bleed_bias detector_gate detector_mirror
print detp_v detn_v stage1_tail_vds midp_v midn_v stage2_tail_vds outp_v outn_v
print comparator_tail_vds comparator_x comparator_y comparator_gain_out data_v dac_gate current_ua

* code -1 sinks 141 units, the largest detector common-mode drop
alterparam thr_code=-1
reset
op
let low_cm_detp = v(detp)
let low_cm_detn = v(detn)
let low_cm_stage1_tail_vds = v(xafe.xstage1.tail)
let low_cm_stage2_tail_vds = v(xafe.xstage2.tail)
let low_cm_comparator_tail_vds = v(xcomparator.ct)
print low_cm_detp low_cm_detn low_cm_stage1_tail_vds low_cm_stage2_tail_vds low_cm_comparator_tail_vds
.endc
.end
