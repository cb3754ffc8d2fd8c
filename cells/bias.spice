* bias: reference mirror and power-down gating
.subckt bias VDD VSS IREF PD PDB NB PB

* power-down inverter
xinvp PDB PD VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xinvn PDB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* reference diode
* stays on in power-down, so IREF keeps a path to VSS and its usual voltage
xref IREF IREF VSS VSS sg13_lv_nmos w=4u l=4u

* gate switch and clamp
xpass NB PDB IREF VSS sg13_lv_nmos w=0.5u l=0.13u
xclampn NB PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* oscillator branch
* its own switch and filter from IREF, so the comparator's kicks on NB never reach the ramp current
xpassosc NO PDB IREF VSS sg13_lv_nmos w=0.5u l=0.13u
xclamposc NO PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* about 150 fF
xcaposc NO VSS cap_cmim w=10u l=10u

* pmos reference for the oscillator, 0.25 uA
xsinkp PB NO VSS VSS sg13_lv_nmos w=1u l=4u
xdiodep PB PB VDD VDD sg13_lv_pmos w=4u l=2u
xclampp PB PDB VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* gate decoupling
* nb is held to VSS and pb to VDD, so mirror currents stay put while VDD ripples
xcapn NB VSS cap_cmim w=10u l=10u
xcapp PB VDD cap_cmim w=10u l=10u
.ends bias
