* off-chip L-match, tuned at tt with the core's own input capacitance
* 84 fF || 570 kohm at RFIN gives 19.3 dB to RFIN and S11 of -12.5 dB
.param match_l=157.8n match_c=200f
.subckt lmatch SOURCE RFIN
* series inductor, Q = 30 at 750 MHz
lseries SOURCE inner {match_l}
rseries inner RFIN {4.712389e9 * match_l / 30}
* shunt capacitor, Q = 100 at 750 MHz
cshunt RFIN lossy {match_c}
rshunt lossy 0 {1 / (4.712389e9 * match_c * 100)}
.ends lmatch
