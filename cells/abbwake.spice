* abbwake: wake-up receiver macro
.subckt abbwake VDD VSS RFIN IREF PD THR0 THR1 THR2 THR3 THR4 THR5 THR6 FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5
+ SIG0 SIG1 SIG2 SIG3 SIG4 SIG5 SIG6 SIG7 SIG8 SIG9 SIG10 SIG11 SIG12 SIG13 SIG14 SIG15 SIG16 SIG17 SIG18 SIG19 SIG20 SIG21 SIG22 SIG23 SIG24 SIG25 SIG26 SIG27 SIG28 SIG29 SIG30 SIG31 SIG32 SIG33 SIG34 SIG35 SIG36 SIG37 SIG38 SIG39
+ LEN40 TOL0 TOL1 TOL2 WAKE DATA CLK

* reference and power-down
xbias VDD VSS IREF PD PDB NB PB bias

* detector, threshold and baseband
xafe VDD VSS RFIN NB PD THR0 THR1 THR2 THR3 THR4 THR5 THR6 DETP DETN BBP BBN afe

* data slicer
xcomparator VDD VSS BBP BBN NB PD DATA comparator

* bit clock
xosc VDD VSS DATA STOP PD PDB NB PB FTRIM0 FTRIM1 FTRIM2 FTRIM3 FTRIM4 FTRIM5 START CLK relaxosc

* signature check
xcorrelator VDD VSS SIG0 SIG1 SIG2 SIG3 SIG4 SIG5 SIG6 SIG7 SIG8 SIG9 SIG10 SIG11 SIG12 SIG13 SIG14 SIG15 SIG16 SIG17 SIG18 SIG19 SIG20 SIG21 SIG22 SIG23 SIG24 SIG25 SIG26 SIG27 SIG28 SIG29 SIG30 SIG31 SIG32 SIG33 SIG34 SIG35 SIG36 SIG37 SIG38 SIG39
+ LEN40 TOL0 TOL1 TOL2 PD START CLK DATA STOP WAKE correlator
.ends abbwake
