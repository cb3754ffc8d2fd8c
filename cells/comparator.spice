* comparator: data slicer and threshold DAC
.subckt comparator VDD VSS INP INN DETP DETN NB PB PD THR0 THR1 THR2 THR3 THR4 THR5 THR6 DATA

* input stage
* 0.25 uA tail
xtail CT NB VSS VSS sg13_lv_nmos w=1u l=4u
* its offset is divided by the baseband gain
xinp X INP CT VSS sg13_lv_nmos w=2u l=1u
xinn Y INN CT VSS sg13_lv_nmos w=2u l=1u
* mirror load, output at Y
xmirrorx X X VDD VDD sg13_lv_pmos w=1u l=2u
xmirrory Y X VDD VDD sg13_lv_pmos w=1u l=2u

* hysteresis
* 15 % of the mirror current added to Y while DATA is high, about 5 mV
xhyst H X VDD VDD sg13_lv_pmos w=0.3u l=4u
xhystsw Y N2 H VDD sg13_lv_pmos w=0.3u l=0.5u

* gain stage
* strong pull-up against a 90 nA sink
xgainp N2 Y VDD VDD sg13_lv_pmos w=1u l=0.5u
xgainn N2 NB VSS VSS sg13_lv_nmos w=0.5u l=8u

* output nor
* minimum length, DATA is low while PD is high
xnorp1 NO PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xnorp2 DATA N2 NO VDD sg13_lv_pmos w=1u l=0.13u
xnorn1 DATA N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnorn2 DATA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* dac reference
* built like the detector's gate bias, so the unit tracks the detector current over process and temperature
* about 50 nA from NB
xdacsink DM NB VSS VSS sg13_lv_nmos w=0.5u l=16u
* 1:1 mirror, 4 um2 each
xdacpdiode DM DM VDD VDD sg13_lv_pmos w=1u l=4u
xdacpsource DG DM VDD VDD sg13_lv_pmos w=1u l=4u
* 150 fF, holds DM to VDD at high frequency
xdaccapm DM VDD cap_cmim w=10u l=10u
* 55 units, about 1 nA per unit at 0.9 V of drain
xdacdiode DG DG VSS VSS sg13_lv_nmos w=0.15u l=16u m=55
* 0.6 pF, then 3.8 Mohm and 1 pF, filter reference-current ripple
xdaccap DG VSS cap_cmim w=20u l=20u
xdacres DG DGF VSS rhigh w=0.5u l=60u b=20
xdaccapf DGF VSS cap_cmim w=26u l=26u

* design threshold
* 28 units into DETP, about 0.42 of the typical one level
xfixed DETP DGF VSS VSS sg13_lv_nmos w=0.15u l=16u m=28
* idle drains on DETN, so both detector outputs carry the same junction area
xbalance DETN VSS DETN VSS sg13_lv_nmos w=0.15u l=16u m=27

* code bits
* units of 2.4 um2, long and narrow for a higher gate voltage, binary weighted
* the sign bit sinks from DETN, so its weight is -64
xsrc0 DETP DGF S0 VSS sg13_lv_nmos w=0.15u l=16u m=1
xsrc1 DETP DGF S1 VSS sg13_lv_nmos w=0.15u l=16u m=2
xsrc2 DETP DGF S2 VSS sg13_lv_nmos w=0.15u l=16u m=4
xsrc3 DETP DGF S3 VSS sg13_lv_nmos w=0.15u l=16u m=8
xsrc4 DETP DGF S4 VSS sg13_lv_nmos w=0.15u l=16u m=16
xsrc5 DETP DGF S5 VSS sg13_lv_nmos w=0.15u l=16u m=32
xsrc6 DETN DGF S6 VSS sg13_lv_nmos w=0.15u l=16u m=64
* switches below the sources, thick oxide so an open bit leaks picoamperes at ff_hot
* the sources' drains stay on the detector outputs whatever the code, and no switched node follows the supply
* under 0.25 mV across each at ss_cold
xsw0 S0 THR0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw1 S1 THR1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw2 S2 THR2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw3 S3 THR3 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw4 S4 THR4 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsw5 S5 THR5 VSS VSS sg13_hv_nmos w=1u l=0.45u
xsw6 S6 THR6 VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends comparator
