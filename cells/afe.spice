* afe: drawn core, detector, threshold dac and two baseband stages
.subckt afe VDD VSS RFIN NB PD THR0 THR1 THR2 THR3 THR4 THR5 THR6 DETP DETN OUTP OUTN

* bias filter
* the chip's reference current carries supply ripple that rises above about 16 kHz,
* so NB is filtered near 40 kHz and the bleed bias is made here from the filtered NB
* 3.8 Mohm and 1 pF
xrnb NB NBF VSS rhigh w=0.5u l=60u b=20
xcnb NBF VSS cap_cmim w=26u l=26u

* bleed bias
* half a tail, and four bleed fingers for three in each bleed source
* few wide fingers, since each finger is a device of its own in every extracted run
xpbsink PBL NBF VSS VSS sg13_lv_nmos w=3u l=8u
xpbdiode PBL PBL VDD VDD sg13_lv_pmos w=3u l=4u m=4
* 150 fF, holds PBL to VDD at high frequency
xcpbl PBL VDD cap_cmim w=10u l=10u

* start-up timer
* RAMP is cleared in power-down and charged by about 10 nA from the bleed bias after release,
* so BOOST stays high for 9 to 12 us while the filters are bypassed and the gate biases charge faster
xrampsource RAMP PBL VDD VDD sg13_lv_pmos w=0.5u l=8u
xrampclear RAMP PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 0.3 pF
xcramp RAMP VSS cap_cmim w=14u l=14u
* long, so the slow ramp through the trip point draws little crowbar current
xtripp BOOST RAMP VDD VDD sg13_lv_pmos w=0.3u l=2u
xtripn BOOST RAMP VSS VSS sg13_lv_nmos w=0.3u l=2u

* filter bypass while BOOST is high
* no dc current flows in either resistor, so the nodes are already at their final voltages when it opens
xbypassnb NB BOOST NBF VSS sg13_lv_nmos w=0.5u l=0.13u
xbypassdac DG BOOST DGF VSS sg13_lv_nmos w=0.5u l=0.13u

xdet VDD VSS RFIN NBF PD BOOST DETP DETN envdet
xstage1 VDD VSS DETP DETN NBF PBL MIDP MIDN bbamp
xstage2 VDD VSS MIDP MIDN NBF PBL OUTP OUTN bbamp

* dac reference
* built like the detector's gate bias, so the unit tracks the detector current over process and temperature
* about 50 nA from NB
xdacsink DM NB VSS VSS sg13_lv_nmos w=0.5u l=16u
* 1:1 mirror, 4 um2 each
xdacpdiode DM DM VDD VDD sg13_lv_pmos w=1u l=4u
xdacpsource DG DM VDD VDD sg13_lv_pmos w=1u l=4u
* 150 fF, holds DM to VDD at high frequency
xdaccapm DM VDD cap_cmim w=10u l=10u
* four more sinks while BOOST is high, so the reference slews five times faster after release
xdacsinkboost DM NB DBS VSS sg13_lv_nmos w=0.5u l=16u m=4
xdacboost DBS BOOST VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* 28 units of 1/16 um, about 2 nA per unit
* thick oxide, so the diode sits near 0.5 V and its units match it at 0.9 V of drain
xdacdiode DG DG VSS VSS sg13_hv_nmos w=28u l=16u
* 0.6 pF, then 0.28 Mohm and 1 pF, filter reference-current ripple together with the units' gates
xdaccap DG VSS cap_cmim w=20u l=20u
xdacres DG DGF VSS rhigh w=0.5u l=15u b=5
xdaccapf DGF VSS cap_cmim w=26u l=26u

* design threshold
* 14 units into DETP, about 0.42 of the typical one level
xfixed DETP DGF VSS VSS sg13_hv_nmos w=14u l=16u
* idle source on DETN behind an open switch, built like the bits so both outputs carry the same capacitance
* a balance with its gate at VSS left 7 dB of the supply rejection on the table
xbalance DETN DGF SB VSS sg13_hv_nmos w=13u l=16u
xswb SB VSS VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* code bits
* one wide finger a bit, so no unit is narrow enough for its width to change its current
* the sign bit sinks from DETN, so its weight is -64
xsrc0 DETP DGF S0 VSS sg13_hv_nmos w=1u l=16u
xsrc1 DETP DGF S1 VSS sg13_hv_nmos w=2u l=16u
xsrc2 DETP DGF S2 VSS sg13_hv_nmos w=4u l=16u
xsrc3 DETP DGF S3 VSS sg13_hv_nmos w=8u l=16u
xsrc4 DETP DGF S4 VSS sg13_hv_nmos w=16u l=16u
xsrc5 DETP DGF S5 VSS sg13_hv_nmos w=32u l=16u
xsrc6 DETN DGF S6 VSS sg13_hv_nmos w=64u l=16u
* switches below the sources, thick oxide so an open bit leaks picoamperes at ff_hot
* the sources' drains stay on the detector outputs whatever the code, and no switched node follows the supply
xsw0 S0 THR0 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw1 S1 THR1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw2 S2 THR2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xsw3 S3 THR3 VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xsw4 S4 THR4 VSS VSS sg13_hv_nmos w=1u l=0.45u
xsw5 S5 THR5 VSS VSS sg13_hv_nmos w=2u l=0.45u
xsw6 S6 THR6 VSS VSS sg13_hv_nmos w=4u l=0.45u
.ends afe

.subckt envdet VDD VSS RF NB PD BOOST DETP DETN

* gate bias
* about 50 nA, long so the share from NB stays small
xsink PM NB VSS VSS sg13_lv_nmos w=0.5u l=16u
* 1:1 mirror, 4 um2 each
xpdiode PM PM VDD VDD sg13_lv_pmos w=1u l=4u
xpsource GB PM VDD VDD sg13_lv_pmos w=1u l=4u
* sized for 0.25 uA in each detector device at tt; the ratio is set by simulation because
* the subthreshold current density of sg13_lv_nmos rises steeply with finger width
xndiode GB GB VSS VSS sg13_lv_nmos w=6.6u l=2u
* 0.6 pF, filters reference-current ripple
xcpm PM VDD cap_cmim w=20u l=20u
* 1.35 pF, filters reference-current ripple
xcgb GB VSS cap_cmim w=30u l=30u
* four more sinks while BOOST is high, so the gate bias slews five times faster after release
xsinkboost PM NB GBS VSS sg13_lv_nmos w=0.5u l=16u m=4
xgateboost GBS BOOST VSS VSS sg13_hv_nmos w=0.3u l=0.45u

* coupling
* 1.9 pF, keeps 95 % of the RF swing on the gate
xcdet RF GD cap_cmim w=36u l=36u
* same as the detector, top plate on VSS where the detector's takes RF
xcrep VSS GR cap_cmim w=36u l=36u
* 1 Mohm, gate isolation
xrbdet GB GD VSS rhigh w=0.5u l=30u b=10
xrbrep GB GR VSS rhigh w=0.5u l=30u b=10
* isolation bypassed while BOOST is high, one switch on each gate so both carry the same load
xbypassdet GB BOOST GD VSS sg13_lv_nmos w=0.3u l=0.13u
xbypassrep GB BOOST GR VSS sg13_lv_nmos w=0.3u l=0.13u

* detector and replica
* 0.25 uA, 32 um2 for offset, short and wide for low gate capacitance
* two fingers each, as drawn common-centroid
xmdet DETN GD VSS VSS sg13_lv_nmos w=16u l=2u ng=2
xmrep DETP GR VSS VSS sg13_lv_nmos w=16u l=2u ng=2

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

.subckt bbamp VDD VSS INP INN NB PB OUTP OUTN

* input pair
* 0.47 uA each, 32 um2 for offset
xinp OUTN INP TAIL VSS sg13_lv_nmos w=8u l=4u ng=2
xinn OUTP INN TAIL VSS sg13_lv_nmos w=8u l=4u ng=2

* diode loads
* about 0.1 uA, wide for weak inversion
xloadn OUTN OUTN VDD VDD sg13_lv_pmos w=4u l=1u
xloadp OUTP OUTP VDD VDD sg13_lv_pmos w=4u l=1u

* bleed sources
* 0.36 uA, three quarters of the branch
xbleedn OUTN PB VDD VDD sg13_lv_pmos w=3u l=4u m=3
xbleedp OUTP PB VDD VDD sg13_lv_pmos w=3u l=4u m=3

* tail
* 0.94 uA
xtail TAIL NB VSS VSS sg13_lv_nmos w=3u l=8u m=2
.ends bbamp
