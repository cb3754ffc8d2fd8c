* comparator: data slicer
.subckt comparator VDD VSS INP INN NB PD DATA

* input stage
* 0.25 uA tail
xtail CT NB VSS VSS sg13_lv_nmos w=1u l=4u
* its offset is divided by the baseband gain
xinp X INP CT VSS sg13_lv_nmos w=2u l=1u
xinn Y INN CT VSS sg13_lv_nmos w=2u l=1u
* mirror load, output at Y
xmirrorx X X VDD VDD sg13_lv_pmos w=1u l=2u
xmirrory Y X VDD VDD sg13_lv_pmos w=1u l=2u

* start-up hold
* HOLD sits a threshold below VDD in power-down and about 19 nA from NB discharges it after release,
* so the output gate keeps DATA low for about 13 us while the afe's bias and threshold settle.
* it acts on the output gate alone: a switch that held Y low drew 12 to 25 uA through the
* unbiased input pair in power-down
xholdset VDD PD HOLD VSS sg13_lv_nmos w=0.3u l=0.13u
xholdsink HOLD NB VSS VSS sg13_lv_nmos w=0.3u l=16u
* 1 pF
xcaphold HOLD VSS cap_cmim w=26u l=26u
* follower that defines Y while HOLD is high; it can only source, and nothing on Y sinks
* with the tail off, so it draws no current in power-down
xyhold VDD HOLD Y VSS sg13_lv_nmos w=0.3u l=0.5u

* hysteresis
* 15 % of the mirror current added to Y while DATA is high, about 5 mV
xhyst H X VDD VDD sg13_lv_pmos w=0.3u l=4u
xhystsw Y N2 H VDD sg13_lv_pmos w=0.3u l=0.5u

* gain stage
* strong pull-up against a 90 nA sink
xgainp N2 Y VDD VDD sg13_lv_pmos w=1u l=0.5u
xgainn N2 NB VSS VSS sg13_lv_nmos w=0.5u l=8u

* output nor of N2, PD and HOLD
* minimum length, DATA is low while PD or HOLD is high
xnorp1 NO PD VDD VDD sg13_lv_pmos w=1u l=0.13u
xnorp3 NH HOLD NO VDD sg13_lv_pmos w=1u l=0.13u
xnorp2 DATA N2 NH VDD sg13_lv_pmos w=1u l=0.13u
xnorn1 DATA N2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnorn2 DATA PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
xnorn3 DATA HOLD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ends comparator
