* envdet: square-law detector and its replica
.subckt envdet VDD VSS RF NB PD DETP DETN

* gate bias
* about 50 nA, long so the share from NB stays small
xsink PM NB VSS VSS sg13_lv_nmos w=0.5u l=16u
* 1:1 mirror, 4 um2 each
xpdiode PM PM VDD VDD sg13_lv_pmos w=1u l=4u
xpsource GB PM VDD VDD sg13_lv_pmos w=1u l=4u
* sized for 0.25 uA in each detector device
xndiode GB GB VSS VSS sg13_lv_nmos w=9.4u l=2u
* 0.6 pF, filters reference-current ripple
xcpm PM VDD cap_cmim w=20u l=20u
* 1.35 pF, filters reference-current ripple
xcgb GB VSS cap_cmim w=30u l=30u

* coupling
* 1.9 pF, keeps 95 % of the RF swing on the gate
xcdet RF GD cap_cmim w=36u l=36u
* same as the detector, returned to VSS
xcrep GR VSS cap_cmim w=36u l=36u
* 1 Mohm, gate isolation
xrbdet GB GD VSS rhigh w=0.5u l=30u b=10
xrbrep GB GR VSS rhigh w=0.5u l=30u b=10

* detector and replica
* 0.25 uA, 32 um2 for offset, short and wide for low gate capacitance
xmdet DETN GD VSS VSS sg13_lv_nmos w=16u l=2u
xmrep DETP GR VSS VSS sg13_lv_nmos w=16u l=2u

* load header
* thick oxide, so the pair's leakage stops in power-down; shared by both loads, so its drop is common mode
xheader LOADS PD VDD VDD sg13_hv_pmos w=4u l=0.45u

* loads
* 1 Mohm, 0.25 V drop
xrldet LOADS DETN VSS rhigh w=0.5u l=30u b=10
xrlrep LOADS DETP VSS rhigh w=0.5u l=30u b=10
* 150 fF, pole near 1 MHz, returned to VDD with the loads
xcfdet DETN VDD cap_cmim w=10u l=10u
xcfrep DETP VDD cap_cmim w=10u l=10u
.ends envdet
