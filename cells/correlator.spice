.subckt correlator VDD VSS SIG0 SIG1 SIG2 SIG3 SIG4 SIG5 SIG6 SIG7 SIG8 SIG9 SIG10 SIG11
+ SIG12 SIG13 SIG14 SIG15 SIG16 SIG17 SIG18 SIG19 SIG20 SIG21 SIG22 SIG23 SIG24 SIG25
+ SIG26 SIG27 SIG28 SIG29 SIG30 SIG31 SIG32 SIG33 SIG34 SIG35 SIG36 SIG37 SIG38 SIG39
+ LEN40 TOL0 TOL1 TOL2 PD START CLK DATA STOP WAKE

* input load
* 5 fF is about two standard-cell inputs (2.3 to 3 fF each in the kit's typical
* Liberty) until the synthesised netlist gives the real fan-out
csig0 SIG0 VSS 5f
csig1 SIG1 VSS 5f
csig2 SIG2 VSS 5f
csig3 SIG3 VSS 5f
csig4 SIG4 VSS 5f
csig5 SIG5 VSS 5f
csig6 SIG6 VSS 5f
csig7 SIG7 VSS 5f
csig8 SIG8 VSS 5f
csig9 SIG9 VSS 5f
csig10 SIG10 VSS 5f
csig11 SIG11 VSS 5f
csig12 SIG12 VSS 5f
csig13 SIG13 VSS 5f
csig14 SIG14 VSS 5f
csig15 SIG15 VSS 5f
csig16 SIG16 VSS 5f
csig17 SIG17 VSS 5f
csig18 SIG18 VSS 5f
csig19 SIG19 VSS 5f
csig20 SIG20 VSS 5f
csig21 SIG21 VSS 5f
csig22 SIG22 VSS 5f
csig23 SIG23 VSS 5f
csig24 SIG24 VSS 5f
csig25 SIG25 VSS 5f
csig26 SIG26 VSS 5f
csig27 SIG27 VSS 5f
csig28 SIG28 VSS 5f
csig29 SIG29 VSS 5f
csig30 SIG30 VSS 5f
csig31 SIG31 VSS 5f
csig32 SIG32 VSS 5f
csig33 SIG33 VSS 5f
csig34 SIG34 VSS 5f
csig35 SIG35 VSS 5f
csig36 SIG36 VSS 5f
csig37 SIG37 VSS 5f
csig38 SIG38 VSS 5f
csig39 SIG39 VSS 5f
clen40 LEN40 VSS 5f
ctol0 TOL0 VSS 5f
ctol1 TOL1 VSS 5f
ctol2 TOL2 VSS 5f
cpd PD VSS 5f
cstart START VSS 5f
cclk CLK VSS 5f
cdata DATA VSS 5f

* input threshold at half of VDD
bhalf half VSS v=0.5*v(VDD,VSS)
ain [ %vd(SIG39 half) %vd(SIG38 half) %vd(SIG37 half) %vd(SIG36 half) %vd(SIG35 half)
+ %vd(SIG34 half) %vd(SIG33 half) %vd(SIG32 half) %vd(SIG31 half) %vd(SIG30 half)
+ %vd(SIG29 half) %vd(SIG28 half) %vd(SIG27 half) %vd(SIG26 half) %vd(SIG25 half)
+ %vd(SIG24 half) %vd(SIG23 half) %vd(SIG22 half) %vd(SIG21 half) %vd(SIG20 half)
+ %vd(SIG19 half) %vd(SIG18 half) %vd(SIG17 half) %vd(SIG16 half) %vd(SIG15 half)
+ %vd(SIG14 half) %vd(SIG13 half) %vd(SIG12 half) %vd(SIG11 half) %vd(SIG10 half)
+ %vd(SIG9 half) %vd(SIG8 half) %vd(SIG7 half) %vd(SIG6 half) %vd(SIG5 half)
+ %vd(SIG4 half) %vd(SIG3 half) %vd(SIG2 half) %vd(SIG1 half) %vd(SIG0 half)
+ %vd(LEN40 half) %vd(TOL2 half) %vd(TOL1 half) %vd(TOL0 half) %vd(PD half)
+ %vd(START half) %vd(CLK half) %vd(DATA half)]
+ [ d_sig39 d_sig38 d_sig37 d_sig36 d_sig35 d_sig34 d_sig33 d_sig32 d_sig31 d_sig30
+ d_sig29 d_sig28 d_sig27 d_sig26 d_sig25 d_sig24 d_sig23 d_sig22 d_sig21 d_sig20
+ d_sig19 d_sig18 d_sig17 d_sig16 d_sig15 d_sig14 d_sig13 d_sig12 d_sig11 d_sig10 d_sig9
+ d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_len40 d_tol2 d_tol1
+ d_tol0 d_pd d_start d_clk d_data] threshold
.model threshold adc_bridge in_low=-0.02 in_high=0.02

* correlator
acore [ d_sig39 d_sig38 d_sig37 d_sig36 d_sig35 d_sig34 d_sig33 d_sig32 d_sig31 d_sig30
+ d_sig29 d_sig28 d_sig27 d_sig26 d_sig25 d_sig24 d_sig23 d_sig22 d_sig21 d_sig20
+ d_sig19 d_sig18 d_sig17 d_sig16 d_sig15 d_sig14 d_sig13 d_sig12 d_sig11 d_sig10 d_sig9
+ d_sig8 d_sig7 d_sig6 d_sig5 d_sig4 d_sig3 d_sig2 d_sig1 d_sig0 d_len40 d_tol2 d_tol1
+ d_tol0 d_pd d_start d_clk d_data]
+ [d_stop d_wake] correlator_rtl
.model correlator_rtl d_cosim simulation="$ROOT/build/cosim/correlator.so"

* output drivers
* the bridge gives a unit level, scaled to the local supply so that a buffer
* input never sits above its own VDD at 1.32 V
aout [d_stop d_wake] [stop_unit wake_unit] level
.model level dac_bridge out_low=0 out_high=1 out_undef=0.5
bstop stop_in VSS v=v(VDD,VSS)*v(stop_unit)
bwake wake_in VSS v=v(VDD,VSS)*v(wake_unit)
xstop STOP stop_in VDD VSS sg13g2_buf_1
xwake WAKE wake_in VDD VSS sg13g2_buf_1
.ends correlator
