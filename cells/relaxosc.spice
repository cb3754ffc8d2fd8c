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
* on-resistance times unit capacitance well under 1 ns
xs0 ramp FTRIM0 trim0 VSS sg13_lv_nmos w=0.5u l=0.13u
* as bit 0
xs1 ramp FTRIM1 trim1 VSS sg13_lv_nmos w=0.5u l=0.13u
* as bit 0
xs2 ramp FTRIM2 trim2 VSS sg13_lv_nmos w=0.5u l=0.13u
* scaled with its capacitor
xs3 ramp FTRIM3 trim3 VSS sg13_lv_nmos w=1u l=0.13u
* scaled with its capacitor
xs4 ramp FTRIM4 trim4 VSS sg13_lv_nmos w=2u l=0.13u
* scaled with its capacitor
xs5 ramp FTRIM5 trim5 VSS sg13_lv_nmos w=4u l=0.13u

* comparator input pair
* 1 uA tail, four pb units, for a short decision
xtail tail PB rail VDD sg13_lv_pmos w=16u l=2u
* 4 um^2 for offset, body tied to tail for headroom at 1.08 V
xinramp mirror ramp tail tail sg13_lv_pmos w=4u l=1u
* matched to the ramp side
xinref stage reference tail tail sg13_lv_pmos w=4u l=1u

* mirror load
* long for gain
xdiode mirror mirror VSS VSS sg13_lv_nmos w=2u l=2u
* matched to the diode
xmirror stage mirror VSS VSS sg13_lv_nmos w=2u l=2u

* second stage
* four times the mirror's density, so it trips just short of balance and loads stage lightly
xgain detect stage VSS VSS sg13_lv_nmos w=2u l=0.5u
* 0.25 uA, one pb unit
xload detect PB VDD VDD sg13_lv_pmos w=4u l=2u
* holds stage low while idle, so the second stage draws nothing
xclamp stage run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* holds detect high while idle, where pb may sit at VDD, so no trip reaches the divider
xidle detect run VDD VDD sg13_lv_pmos w=0.3u l=0.13u

* trip pulse
* latches detect low once trip rises
xholdtrip detect trip holdmid VSS sg13_lv_nmos w=0.3u l=0.13u
* releases the latch when the delayed trip_n falls
xholdend holdmid trip_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* ends the pulse with a sharp edge, so the divider's pass gates never overlap
xrelease detect trip_slow VDD VDD sg13_lv_pmos w=0.3u l=0.13u
* 20 ns time constant sets the dump pulse
xrtrip trip_n trip_slow VSS rhigh w=0.5u l=92u b=0
* 7 x 7 um
xctrip trip_slow VSS cap_cmim w=7u l=7u

* trip buffers
* minimum inverter
xtripp trip detect VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* minimum inverter
xtripn trip detect VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* minimum inverter
xtripbp trip_n trip VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* minimum inverter
xtripbn trip_n trip VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* ramp reset
* 1.5 ns with 7.2 pF at code 63, and 2.5 nA leakage at ff and 70 C
xdump ramp trip VSS VSS sg13_lv_nmos w=4u l=0.13u
* realignment stack, held about 100 ns, longer than a trip already under way
xalignramp ramp DATA alignramp VSS sg13_lv_nmos w=2u l=0.13u
* as above
xalignramp2 alignramp delay_n VSS VSS sg13_lv_nmos w=2u l=0.13u

* data edge delay
* minimum inverter
xdatap data_n DATA VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* minimum inverter
xdatan data_n DATA VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* 90 ns time constant with the 290 fF below
xrdelay data_n delay_n VSS rhigh w=0.5u l=101u b=0
* 14 x 14 um
xcdelay delay_n VSS cap_cmim w=14u l=14u

* divider master
* sampling pass gate
xmastern clk_n trip_n master VSS sg13_lv_nmos w=0.3u l=0.13u
* sampling pass gate
xmasterp clk_n trip master VDD sg13_lv_pmos w=0.3u l=0.13u
* holds the sample while the slave copies it, ten times the slave node
xcmaster master VSS cap_cmim w=7u l=7u

* divider slave
* copy pass gate
xslaven master trip CLK VSS sg13_lv_nmos w=0.3u l=0.13u
* copy pass gate
xslavep master trip_n CLK VDD sg13_lv_pmos w=0.3u l=0.13u
* minimum inverter
xinvp clk_n CLK VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* minimum inverter
xinvn clk_n CLK VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* weak keeper, overridden by the master capacitor
xkeepp CLK clk_n VDD VDD sg13_lv_pmos w=0.15u l=4u
* weak keeper
xkeepn CLK clk_n VSS VSS sg13_lv_nmos w=0.15u l=4u

* divider reset
* realignment stack, beats the keeper
xalignclk CLK DATA alignclk VSS sg13_lv_nmos w=0.6u l=0.13u
* as above
xalignclk2 alignclk delay_n VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* idle clear, so clk stays low between frames
xidleclk CLK run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* run latch
* weak, so stop overrides it
xrunp run run_n VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* minimum
xrunn run run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* weak keeper
xholdp run_n run VDD VDD sg13_lv_pmos w=0.3u l=0.5u
* minimum
xholdn run_n run VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* set stack, beats the keeper
xsetrun run_n DATA alignrun VSS sg13_lv_nmos w=0.6u l=0.13u
* as above
xsetrun2 alignrun delay_n setpd VSS sg13_lv_nmos w=0.6u l=0.13u
* blocks a start during power-down, so stop and pd never fight the set
xsetrun3 setpd PDB VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* clear from the correlator
xstop run STOP VSS VSS sg13_lv_nmos w=0.6u l=0.13u
* clear on power-down
xpd run PD VSS VSS sg13_lv_nmos w=0.3u l=0.13u

* start pulse
* 32 ns time constant, so start lasts about 30 ns
xrslow run run_slow VSS rhigh w=0.5u l=150u b=0
* 7 x 7 um
xcslow run_slow VSS cap_cmim w=7u l=7u
* series pull-up
xstartp1 startmid run_n VDD VDD sg13_lv_pmos w=0.6u l=0.13u
* series pull-up
xstartp2 START run_slow startmid VDD sg13_lv_pmos w=0.6u l=0.13u
* pull-down
xstartn1 START run_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u
* pull-down
xstartn2 START run_slow VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends relaxosc
