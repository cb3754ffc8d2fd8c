* off-chip L-match, tuned at tt with the extracted core's own input admittance
* 102.7 fF || 554 kohm at RFIN (rfin bench, extracted afe) resonates with 157.8 nH and 181 fF
.param match_l=157.8n match_c=181f
.subckt lmatch SOURCE RFIN
* series inductor, Q = 30 at 750 MHz
lseries SOURCE inner {match_l}
rseries inner RFIN {4.712389e9 * match_l / 30}
* shunt capacitor, Q = 100 at 750 MHz
cshunt RFIN lossy {match_c}
rshunt lossy 0 {1 / (4.712389e9 * match_c * 100)}
.ends lmatch
