afe tail headroom: drain-source voltage of each extracted baseband tail, no RF, code 0
.include $ROOT/cells/bias.spice

vsupply vdd 0 {vdd}

* reference current from the chip
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p

* power-down released
rpd pd 0 10k
xbias vdd 0 iref pd pdb nb pb bias

* match's series inductor, no carrier
lmatch rfin 0 157.8n

* threshold pins at code 0
rthr0 thr0 0 10k
rthr1 thr1 0 10k
rthr2 thr2 0 10k
rthr3 thr3 0 10k
rthr4 thr4 0 10k
rthr5 thr5 0 10k
rthr6 thr6 0 10k

xafe vdd 0 rfin nb pd thr0 thr1 thr2 thr3 thr4 thr5 thr6 detp detn outp outn afe

.control
set num_threads=1
op
let stage1_tail_vds = v(xafe.xstage1.tail)
let stage2_tail_vds = v(xafe.xstage2.tail)
let bleed_sink_vds = v(xafe.pbl)
if stage1_tail_vds lt stage2_tail_vds
  let tail_headroom_mv = 1000 * stage1_tail_vds
else
  let tail_headroom_mv = 1000 * stage2_tail_vds
end
print stage1_tail_vds stage2_tail_vds bleed_sink_vds
print tail_headroom_mv
.endc
.end
