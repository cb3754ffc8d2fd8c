* relaxosc: data-locked relaxation oscillator
.subckt relaxosc VDD VSS DATA STOP PD PDB NB PB FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 START CLK

* switched rail
* 2.3 uA at 5 mV drop, common to every source; long for low idle leakage
xheader rail run_n VDD VDD sg13_lv_pmos w=2u l=0.3u

* reference and ramp currents
* 1 uA, four pb units
xsourceref reference PB rail VDD sg13_lv_pmos w=16u l=2u
* 0.5 uA, two pb units
xsourceramp ramp PB rail VDD sg13_lv_pmos w=8u l=2u

* reference resistor
* 110 kohm rsil in 100 legs, about 8 mm of poly, as the tempco balance needs
xrsil reference split VSS rsil w=0.5u l=80.3u b=99
* 150 kohm rhigh, 0.23 V reference at 0.9 uA
xrhigh split VSS VSS rhigh w=0.5u l=46.1u b=0

* ramp capacitor
* 35 units of 7 x 7 um
xcfix ramp VSS cap_cmim w=41.4u l=41.4u
* binary trim units
xc0 trim0 VSS cap_cmim w=7u l=7u
* 2 units
xc1 trim1 VSS cap_cmim w=7u l=14u
* 4 units
xc2 trim2 VSS cap_cmim w=14u l=14u
* 8 units
xc3 trim3 VSS cap_cmim w=14u l=28u
* 16 units
xc4 trim4 VSS cap_cmim w=28u l=28u
* 32 units
xc5 trim5 VSS cap_cmim w=28u l=56u

* trim switches
* they switch the top plates, because an open bottom plate is kicked below VSS at every dump
* and its switch then conducts, which made the period drift with leakage
xs0 ramp FTRIM0 trim0 VSS sg13_lv_nmos w=0.5u l=0.13u
xs1 ramp FTRIM1 trim1 VSS sg13_lv_nmos w=0.5u l=0.13u
xs2 ramp FTRIM2 trim2 VSS sg13_lv_nmos w=0.5u l=0.13u
* scaled with its capacitor
xs3 ramp FTRIM3 trim3 VSS sg13_lv_nmos w=1u l=0.13u
xs4 ramp FTRIM4 trim4 VSS sg13_lv_nmos w=2u l=0.13u
xs5 ramp FTRIM5 trim5 VSS sg13_lv_nmos w=4u l=0.13u

* comparator input pair
* 1 uA tail, four pb units
xtail tail PB rail VDD sg13_lv_pmos w=16u l=2u
* 4 um^2 for offset, body tied to tail for headroom at 1.08 V
xinramp mirror ramp tail tail sg13_lv_pmos w=4u l=1u
xinref stage reference tail tail sg13_lv_pmos w=4u l=1u

* mirror load
xdiode mirror mirror VSS VSS sg13_lv_nmos w=2u l=2u
xmirror stage mirror VSS VSS sg13_lv_nmos w=2u l=2u
* 74 fF slows the regenerative trip enough for trap to follow it; without it the
* receiver runs stopped with a timestep too small at the first trip of a frame
xcstage stage VSS cap_cmim w=7u l=7u

* second stage
* detect falls when the ramp reaches the reference
xgain detect stage VSS VSS sg13_lv_nmos w=2u l=0.5u
* 0.25 uA, one pb unit, so detect rises slowly and the dump lasts about 40 ns
xload detect PB rail VDD sg13_lv_pmos w=4u l=2u
* holds the trip once detect falls, until the dump has taken the ramp well below the reference
* a third of the ramp side once the ramp is dumped, so the pair still overrides it
xlatch stage detect tail tail sg13_lv_pmos w=1u l=0.5u
* trip state while idle
xidle detect run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* divider master
* bit takes the inverse of b while stage is high; the master needs stage well above the level
* at which the second stage pulls detect low, so master and slave never write together
xclkp bit clk_n VDD VDD sg13_lv_pmos w=0.15u l=1u
xclkn bit clk_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xclknp clk_n bit VDD VDD sg13_lv_pmos w=0.15u l=1u
xclknn clk_n bit VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xmaster masterwrite stage VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xmasterclear bit b masterwrite VSS sg13_lv_nmos w=0.6u l=0.13u
xmasterset clk_n b_n masterwrite VSS sg13_lv_nmos w=0.6u l=0.13u
* bit low while idle
xidleclk bit run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* divider slave
* b copies bit while detect is high; b_n is supplied from run, so b rests at 1 while idle
xbp b b_n VDD VDD sg13_lv_pmos w=0.15u l=1u
xbn b b_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xbnp b_n b run VDD sg13_lv_pmos w=0.15u l=4u
xbnn b_n b VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xslave slavewrite detect VSS VSS sg13_lv_nmos w=0.5u l=0.5u
xslaveset b_n bit slavewrite VSS sg13_lv_nmos w=0.6u l=0.13u
xslaveclear b clk_n slavewrite VSS sg13_lv_nmos w=0.6u l=0.13u

* ramp reset
* on while bit and b differ, from the trip until the comparator has recovered
xdumprise ramp bit dumprise VSS sg13_lv_nmos w=2u l=0.13u
xdumprise2 dumprise b_n VSS VSS sg13_lv_nmos w=2u l=0.13u
xdumpfall ramp clk_n dumpfall VSS sg13_lv_nmos w=2u l=0.13u
xdumpfall2 dumpfall b VSS VSS sg13_lv_nmos w=2u l=0.13u

* data edge
xdatap data_n DATA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xdatan data_n DATA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 80 ns time constant with the 290 fF below
xrdelay DATA late VSS rhigh w=0.5u l=101u b=0
xcdelay late VSS cap_cmim w=14u l=14u

* realignment
* holds the trip state while data is high and late is low: stage high, b high
* weak, so stage stops near the tail once the input device conducts backwards
xalignstage alignstage data_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u
xalignstage2 stage late alignstage VDD sg13_lv_pmos w=0.3u l=0.5u
xalignb alignb data_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xalignb2 b late alignb VDD sg13_lv_pmos w=0.6u l=0.13u

* run latch
xrunp run run_n VDD VDD sg13_lv_pmos w=0.6u l=0.5u
xrunn run run_n VSS VSS sg13_lv_nmos w=0.15u l=0.5u
xholdp run_n run VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* returned to pd, so power-down lets run_n rise and clears the latch; a supply from pdb
* coupled every trip into the bias and stopped the solver at iref
xholdn run_n run PD VSS sg13_lv_nmos w=0.3u l=0.3u
* set stack, stronger than stop, so a start holds run high against stop
xsetrun setrun data_n VDD VDD sg13_lv_pmos w=2u l=0.13u
xsetrun2 run late setrun VDD sg13_lv_pmos w=2u l=0.13u
* about three times the keeper
xstop run STOP VSS VSS sg13_lv_nmos w=0.3u l=0.3u

* start pulse
* 32 ns time constant, so start lasts about 30 ns
xrslow run run_slow VSS rhigh w=0.5u l=150u b=0
xcslow run_slow VSS cap_cmim w=7u l=7u
xstartp START run_slow run VDD sg13_lv_pmos w=0.6u l=0.13u
xstartn START run_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xstartidle START run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* clock buffer
* the divider's weak pull-up gives a slow edge, and at the correlator's input bridge it
* stopped trap with a timestep too small; two inverters hand on a sharp one
xbufn1 bit_n bit VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbufp1 bit_n bit VDD VDD sg13_lv_pmos w=0.6u l=0.13u
xbufn2 CLK bit_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xbufp2 CLK bit_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
.ends relaxosc
