* bbamp: baseband gain stage
.subckt bbamp VDD VSS INP INN NB PB OUTP OUTN

* input pair
* 0.47 uA each, 32 um2 for offset
xinp OUTN INP TAIL VSS sg13_lv_nmos w=8u l=4u
xinn OUTP INN TAIL VSS sg13_lv_nmos w=8u l=4u

* diode loads
* about 0.1 uA, wide for weak inversion
xloadn OUTN OUTN VDD VDD sg13_lv_pmos w=4u l=1u
xloadp OUTP OUTP VDD VDD sg13_lv_pmos w=4u l=1u

* bleed sources
* 0.36 uA, three quarters of the branch
xbleedn OUTN PB VDD VDD sg13_lv_pmos w=1u l=4u m=9
xbleedp OUTP PB VDD VDD sg13_lv_pmos w=1u l=4u m=9

* tail
* 0.94 uA
xtail TAIL NB VSS VSS sg13_lv_nmos w=1u l=8u m=6
.ends bbamp
