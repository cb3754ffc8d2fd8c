* relaxosc: data-locked relaxation oscillator
.subckt relaxosc VDD VSS DATA STOP PD PDB NB PB FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 START CLK

* switched rail
* wide, because the sources' gates are referred to VDD and every millivolt across it moves their currents
xheader rail run_n VDD VDD sg13_lv_pmos w=8u l=0.3u

* reference and ramp currents
* 1 uA, four pb units
xsourceref reference PB rail VDD sg13_lv_pmos w=16u l=2u
* about 0.2 uA, so a whole bit ends near ftrim 24 at tt and the code range covers the process spread
xsourceramp ramp PB rail VDD sg13_lv_pmos w=3.2u l=2u

* reference string, tapped at half
* each half holds half the rsil and half the rhigh of the pair, so the tap sits at half at every temperature
xrsilupper reference upper VSS rsil w=0.5u l=80.3u b=49
xrhighupper upper half VSS rhigh w=0.5u l=23.05u b=0
xrsillower half lower VSS rsil w=0.5u l=80.3u b=49
xrhighlower lower VSS VSS rhigh w=0.5u l=23.05u b=0
* about 150 fF on each tap, so the dump's kick through the comparators' gates moves neither
xcreference reference VSS cap_cmim w=10u l=10u
xchalf half VSS cap_cmim w=10u l=10u

* ramp capacitor
* 32 units of 7 x 7 um
xcfix ramp VSS cap_cmim w=39.6u l=39.6u
xc0 trim0 VSS cap_cmim w=7u l=7u
xc1 trim1 VSS cap_cmim w=7u l=14u
xc2 trim2 VSS cap_cmim w=14u l=14u
xc3 trim3 VSS cap_cmim w=14u l=28u
xc4 trim4 VSS cap_cmim w=28u l=28u
xc5 trim5 VSS cap_cmim w=28u l=56u

* trim switches
* they switch the top plates, because an open bottom plate is kicked below VSS at every dump
xs0 ramp FTRIM0 trim0 VSS sg13_lv_nmos w=0.5u l=0.2u
xs1 ramp FTRIM1 trim1 VSS sg13_lv_nmos w=0.5u l=0.2u
xs2 ramp FTRIM2 trim2 VSS sg13_lv_nmos w=0.5u l=0.2u
xs3 ramp FTRIM3 trim3 VSS sg13_lv_nmos w=1u l=0.2u
xs4 ramp FTRIM4 trim4 VSS sg13_lv_nmos w=2u l=0.2u
xs5 ramp FTRIM5 trim5 VSS sg13_lv_nmos w=4u l=0.2u

* trip comparator, ramp against the reference
* 0.5 uA tail
xtailtrip tailtrip PB rail VDD sg13_lv_pmos w=8u l=2u
xtripramp tripmirror ramp tailtrip tailtrip sg13_lv_pmos w=4u l=1u
xtripref tripamp reference tailtrip tailtrip sg13_lv_pmos w=4u l=1u
xtripdiode tripmirror tripmirror VSS VSS sg13_lv_nmos w=2u l=2u
xtripmirror tripamp tripmirror VSS VSS sg13_lv_nmos w=2u l=2u
* second stage, tripped_n falls once the ramp passes the reference
xtripgain tripped_n tripamp tripfoot VSS sg13_lv_nmos w=2u l=0.5u
xtripload tripped_n PB rail VDD sg13_lv_pmos w=4u l=2u
* idle levels
* the foot opens while idle, so the gain device leaks nothing from the idle pull-up
xtripfoot tripfoot run VSS VSS sg13_lv_nmos w=1u l=0.2u
xtripclamp tripamp run_n VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xtripidle tripped_n run VDD VDD sg13_lv_pmos w=0.3u l=0.2u

* clock comparator, ramp against half the reference
xtailhalf tailhalf PB rail VDD sg13_lv_pmos w=8u l=2u
xhalframp halfmirror ramp tailhalf tailhalf sg13_lv_pmos w=4u l=1u
xhalfref halfamp half tailhalf tailhalf sg13_lv_pmos w=4u l=1u
xhalfdiode halfmirror halfmirror VSS VSS sg13_lv_nmos w=2u l=2u
xhalfmirror halfamp halfmirror VSS VSS sg13_lv_nmos w=2u l=2u
* below stays high while the ramp is under half the reference, and powers up high
xhalfgain below halfamp halffoot VSS sg13_lv_nmos w=2u l=0.5u
xhalfload below PB rail VDD sg13_lv_pmos w=4u l=2u
* the foot opens while idle, so the gain device leaks nothing from the idle pull-up
xhalffoot halffoot run VSS VSS sg13_lv_nmos w=1u l=0.2u
xhalfclamp halfamp run_n VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xhalfidle below run VDD VDD sg13_lv_pmos w=0.3u l=0.2u

* bit clock
* it rises when the ramp passes half, half a bit after each restart
xclkp CLK below VDD VDD sg13_lv_pmos w=1u l=0.2u
xclkn CLK below VSS VSS sg13_lv_nmos w=0.5u l=0.2u

* dump stretcher
* the trip pulls stretch low at once and one pb unit recharges its 80 fF in about 170 ns, so the ramp
* restarts from VSS whatever the comparators' delays; no latch holds the dump, so nothing in the loop
* regenerates, and an align pulse ends a dump in progress, so the ramp restarts with the align pulse
xtripinvp tripped tripped_n VDD VDD sg13_lv_pmos w=0.4u l=0.2u
xtripinvn tripped tripped_n VSS VSS sg13_lv_nmos w=0.3u l=0.2u
* about 50 uA, so stretch is at VSS long before the trip comparator recovers
xstretchdown stretch tripped VSS VSS sg13_lv_nmos w=1u l=0.2u
xstretchsource stretch PB rail VDD sg13_lv_pmos w=4u l=2u
xcstretch stretch VSS cap_cmim w=7.3u l=7.3u
* idle and align levels
xstretchidle stretch run VDD VDD sg13_lv_pmos w=0.3u l=0.2u
* a source follower, so stretch passes the inverter's threshold while align is high
xstretchalign stretch align VDD VSS sg13_lv_nmos w=0.5u l=0.2u
* two inverters sharpen the slow recharge of stretch
xdumpp dump stretch VDD VDD sg13_lv_pmos w=0.4u l=0.2u
xdumpn dump stretch VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xdumpnp dump_n dump VDD VDD sg13_lv_pmos w=0.4u l=0.2u
xdumpnn dump_n dump VSS VSS sg13_lv_nmos w=0.3u l=0.2u

* ramp reset
xdumpbp dumpgate dump_n VDD VDD sg13_lv_pmos w=1u l=0.2u
xdumpbn dumpgate dump_n VSS VSS sg13_lv_nmos w=0.5u l=0.2u
* 15 ns into 7.2 pF at code 63; a faster dump kicked the bias hard enough to stop the solver at trips
xdump ramp dumpgate VSS VSS sg13_lv_nmos w=1u l=0.13u
* realignment, held for the whole align pulse
xdumpalign ramp align VSS VSS sg13_lv_nmos w=1u l=0.13u
* idle hold
xdumpidle ramp run_n VSS VSS sg13_lv_nmos w=0.5u l=0.13u

* data input
* schmitt trigger, so a slow falling edge crosses the align and start gates once and fast
xdatap1 datapmid DATA VDD VDD sg13_lv_pmos w=0.4u l=0.2u
xdatap2 data_n DATA datapmid VDD sg13_lv_pmos w=0.4u l=0.2u
xdatapf datapmid data_n VSS VDD sg13_lv_pmos w=0.4u l=0.2u
xdatan1 datanmid DATA VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xdatan2 data_n DATA datanmid VSS sg13_lv_nmos w=0.3u l=0.2u
xdatanf datanmid data_n VDD VSS sg13_lv_nmos w=0.3u l=0.2u

* data edge delay
* one pb unit into about 80 fF, so delayed reaches the gates' threshold about 150 ns after a rising edge
xdelaysource delaymid PB VDD VDD sg13_lv_pmos w=4u l=2u
xdelayswitch delayed data_n delaymid VDD sg13_lv_pmos w=0.6u l=0.2u
* slow discharge, so delayed falls only once data_n is fully high and a falling edge of any slope
* leaves align low
xdelayreset delayed data_n VSS VSS sg13_lv_nmos w=0.3u l=1u
xcdelay delayed VSS cap_cmim w=7.3u l=7.3u

* align pulse on each rising data edge
xalignp1 alignmid data_n VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xalignp2 align delayed alignmid VDD sg13_lv_pmos w=0.6u l=0.2u
xalignn1 align data_n VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xalignn2 align delayed VSS VSS sg13_lv_nmos w=0.3u l=0.2u

* start pulse, the align pulse of an idle oscillator
xstartp1 startmid1 data_n VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xstartp2 startmid2 delayed startmid1 VDD sg13_lv_pmos w=0.6u l=0.2u
xstartp3 START run startmid2 VDD sg13_lv_pmos w=0.6u l=0.2u
xstartn1 START data_n VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xstartn2 START delayed VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xstartn3 START run VSS VSS sg13_lv_nmos w=0.3u l=0.2u

* run latch
* set once delayed rises, which ends the start pulse first; stop and power-down win
xidlep1 idlemid delayed VDD VDD sg13_lv_pmos w=0.4u l=0.2u
xidlep2 idle run idlemid VDD sg13_lv_pmos w=0.4u l=0.2u
xidlen1 idle delayed VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xidlen2 idle run VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xrunp1 runmid1 STOP VDD VDD sg13_lv_pmos w=0.6u l=0.2u
xrunp2 runmid2 PD runmid1 VDD sg13_lv_pmos w=0.6u l=0.2u
xrunp3 run idle runmid2 VDD sg13_lv_pmos w=0.6u l=0.2u
xrunn1 run STOP VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xrunn2 run PD VSS VSS sg13_lv_nmos w=0.3u l=0.2u
xrunn3 run idle VSS VSS sg13_lv_nmos w=0.3u l=0.2u
* about 300 fF on each latch node: with 74 fF a Newton attempt at ff, 70 C converged on the latch's
* other state with no input moving (design notes), and the larger capacitance holds each node near its
* last value within an attempt
xcidle idle VSS cap_cmim w=14u l=14u
xcrun run VSS cap_cmim w=14u l=14u
xrunbp run_n run VDD VDD sg13_lv_pmos w=0.4u l=0.2u
xrunbn run_n run VSS VSS sg13_lv_nmos w=0.3u l=0.2u
.ends relaxosc
