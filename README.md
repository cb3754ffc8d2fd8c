# abbwake

abbwake is a wake-up receiver hard macro for IHP SG13G2. It watches a 750 MHz on-off-keyed channel at 200 kb/s from a 50 ohm antenna and asserts WAKE for a battery-powered sensor chip when an 8-bit or 40-bit signature arrives with no more bit errors than a pin-set tolerance. It shares the chip's 1.2 V logic supply (1.08 to 1.32 V, 0 to 70 C), so every analog block is differential or referred to its own replica, and the supply is treated as a noise source.

```
 50 ohm  +-----------+  RFIN  +--------+ DETP/DETN +-------+     +-------+ BBP/BBN +------------+ DATA
 source--| L-match   |--------| envdet |-----------| bbamp |-----| bbamp |---------| comparator |----+-----------+
 (bench) | (outside) |        | + rep. |<--+       +-------+     +-------+         +------------+    |           |
         +-----------+        +--------+   |      threshold current (THR[6:0])           |          v           v
                                           +---------------------------------------------+    +----------+ START +------------+
 IREF --> bias (feeds every block; PD turns it off)                                            | relaxosc |------>| correlator |--> WAKE
 PD ----> bias, comparator, relaxosc, correlator                                        STOP ->| FTRIM    |  CLK  | SIG LEN40  |
                                                                                               +----------+------>| TOL PD     |
                                                                                                                  +------------+
```

The always-on path is a subthreshold NMOS square-law envelope detector with a matched replica, two weak-inversion baseband stages with diode-connected PMOS loads and bleed sources, and a continuous-time comparator. The comparator's threshold DAC injects an IREF-derived current at the detector loads, so threshold and signal are referred to the same node and the baseband gain drops out of their ratio. A relaxation oscillator starts on the first rising DATA edge and realigns on every later one, so the bit clock runs only while a signature is checked. The signature correlator is SystemVerilog, co-simulated in ngspice through Verilator.

## Results

RESULTS_TABLE

## Set-up and use

The machine needs ngspice 45, Verilator 5, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off tool `signoff` on the PATH. `signoff` judges the design against the specification's limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows not yet met are listed in `signoff/pending`.

```
make receiver          # builds the correlator model and runs the receiver bench at typical
make test              # the project's own tests (pytest)
```

`make signoff` runs every check of `signoff/abbwake.toml`, as CI does in `.ci/run`. Python packages are listed in `requirements.txt`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, shared with the sensor chip's logic |
| RFIN | input | RF from the off-core L-match; DC-blocked on chip |
| IREF | input | 1 uA reference current sunk by the macro |
| PD | input | power-down, active high; stops every block, clears the oscillator and resets the correlator |
| THR[6:0] | input | threshold trim, static, two's complement; code 0 is the untrimmed design threshold and a positive code raises it |
| FTRIM[5:0] | input | oscillator frequency trim, static; code 32 is untrimmed and a higher code lowers the frequency |
| SIG[39:0] | input | signature, static; SIG[0] is compared with the first received bit, and the 8-bit mode uses SIG[7:0] |
| LEN40 | input | 0 selects the 8-bit signature, 1 the 40-bit one |
| TOL[2:0] | input | tolerated bit errors, 0 to 7 |
| WAKE | output | asserted on a match, held until PD is asserted |
| DATA, CLK | output | comparator output and bit clock, for test |

A valid signature starts with '1' and has a rising edge at least every three bits. The benches use 10010010 (first bit first), that is SIG[7:0] = 8'b01001001.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block; `afe` and `abbwake` are the levels above the leaf blocks |
| `rtl/` | the correlator and its co-simulation wrapper |
| `benches/` | ngspice decks and their Python drivers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the project's own measurements; inputs in `tests/cases/` |
| `doc/` | design review, design notes and datasheet |
