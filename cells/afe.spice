* afe: drawn core, detector and two baseband stages
.subckt afe VDD VSS RFIN NB PD DETP DETN OUTP OUTN

* bias filter
* the chip's reference current carries supply ripple that rises above about 16 kHz,
* so NB is filtered near 40 kHz and the bleed bias is made here from the filtered NB
* 3.8 Mohm and 1 pF
xrnb NB NBF VSS rhigh w=0.5u l=60u b=20
xcnb NBF VSS cap_cmim w=26u l=26u

* bleed bias
* 0.16 uA, same unit as the tails so both track the supply alike
xpbsink PBL NBF VSS VSS sg13_lv_nmos w=1u l=8u m=1
xpbdiode PBL PBL VDD VDD sg13_lv_pmos w=1u l=4u m=4
* 150 fF, holds PBL to VDD at high frequency
xcpbl PBL VDD cap_cmim w=10u l=10u

xdet VDD VSS RFIN NBF PD DETP DETN envdet
xstage1 VDD VSS DETP DETN NBF PBL MIDP MIDN bbamp
xstage2 VDD VSS MIDP MIDN NBF PBL OUTP OUTN bbamp

* estimated wire loads
cwrfin RFIN VSS 10f
cwdetp DETP VSS 5f
cwdetn DETN VSS 5f
cwmidp MIDP VSS 4f
cwmidn MIDN VSS 4f
cwoutp OUTP VSS 6f
cwoutn OUTN VSS 6f
.ends afe
