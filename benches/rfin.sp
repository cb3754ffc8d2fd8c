abbwake rfin: input admittance of the core at the carrier, for tuning the match
vsupply vdd 0 {vdd}

* reference current from the chip
iref vdd iref 1u
rref vdd iref 10meg
cref vdd iref 1p

* power-down released
rpd pd 0 10k
xbias vdd 0 iref pd pdb nb pb bias

xafe vdd 0 rfin nb pd 0 0 0 0 0 0 0 detp detn outp outn afe
xcomparator vdd 0 outp outn nb pd data comparator
cdata data 0 10f

* test current into RFIN, with a DC path the coupling capacitor lacks
itest 0 rfin dc 0 ac 1
rdc rfin 0 1g

.control
set num_threads=1
ac lin 1 750meg 750meg
let admittance = 1 / v(rfin)
let cin_ff = 1e15 * imag(admittance) / (2 * pi * 750e6)
let rin_kohm = 1e-3 / real(admittance)
print cin_ff rin_kohm
.endc
.end
