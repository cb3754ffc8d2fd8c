# abbwake

abbwake is a wake-up receiver hard macro for IHP SG13G2. It watches a 750 MHz on-off-keyed channel at 200 kb/s from a 50 ohm antenna and asserts WAKE for a battery-powered sensor chip when an 8-bit or 40-bit signature arrives with no more bit errors than a pin-set tolerance. It shares the chip's 1.2 V logic supply (1.08 to 1.32 V, 0 to 70 C), so every analog block is differential or referred to its own replica, and the supply is treated as a noise source.

```
          +---------------------------- afe (drawn) ----------------------------+
 50 ohm   |  +--------+ DETP/DETN +-------+ MIDP/N +-------+                     | BBP/BBN +------------+ DATA
 source --+--| envdet |-----------| bbamp |--------| bbamp |---------------------+---------| comparator |----+------------+
 L-match  |  | + rep. |<--+       +-------+        +-------+                     |         +------------+    |            |
 (bench)  |  +--------+   |  threshold DAC <-- THR[6:0]                          |                           v            v
          +---------------+------------------------------------------------------+                     +----------+ START +------------+
 IREF --> bias (feeds every block; PD turns it off)                                                    | relaxosc |------>| correlator |--> WAKE
 PD ----> bias, afe, comparator, relaxosc, correlator                                           STOP ->| FTRIM    |  CLK  | SIG LEN40  |
                                                                                                       +----------+------>| TOL PD     |
                                                                                                                          +------------+
```

The always-on path is a subthreshold NMOS square-law envelope detector with a matched replica, two weak-inversion baseband stages with diode-connected PMOS loads and bleed sources, and a continuous-time comparator. The threshold DAC sits in the drawn core beside the detector loads and injects an IREF-derived current there, so threshold and signal are referred to the same node and the baseband gain drops out of their ratio. A relaxation oscillator starts on the first rising DATA edge and realigns on every later one, so the bit clock runs only while a signature is checked; its logic is static, with a defined idle state. The signature correlator is SystemVerilog, co-simulated in ngspice through Verilator. The detector, the DAC and both baseband stages form the drawn cell `afe` (layout/afe.py), which passes the kit's DRC and LVS and is simulated from its extraction in every row; the comparator, bias, oscillator and match stay schematic.

## Results

Every figure below is from the CI run of `.ci/run` on a clean clone on 2026-12-21 (`signoff run` of `signoff/abbwake.toml`, `signoff/afe.toml` and `signoff/crossings.toml`), with the afe core extracted from its layout and the comparator, bias and oscillator as schematics. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives at wcs) and ff_hot (ff, 1.32 V, 70 C, passives at bcs); mismatch samples use fixed seeds. Each figure is the worst over the corners and samples that gave one.

| Row | Limit | Result (afe extracted) | Status |
|---|---|---|---|
| wake_typical | wake at -44 dBm, tt | woke, 87.9 us after PD release | met |
| wake_every_corner | wake at every corner, 2 samples each | woke at tt and both ff_hot samples (87.8 to 87.9 us); no figure at both ss_cold samples and tt sample 1 (the threshold trim failed while the bias was still settling) and at tt sample 2 (the oscillator ran in the idle-current window) | open |
| wake_latency | 100 us or less | 87.8 to 87.9 us in the three runs that gave a figure | open |
| powerdown_current | 100 nA or less | 4.3 nA (tt) to 78 nA (ff_hot sample 2) in the three runs that gave a figure | open |
| always_on_current | 6 uA or less, tt | 4.00 uA | met |
| no_false_wake | no wake, two bits wrong at -30 dBm, TOL = 0 | no wake at tt and ff_hot; at ss_cold the trim found no clock edges and gave no figure | open |
| ripple_no_wake | no wake and no DATA edge with 30 mV, 10 MHz ripple | no wake and no DATA edge at tt and ff_hot; at ss_cold the trim found no clock edges and gave no figure | open |
| baseband_psrr | 40 dB or more, 1 kHz to 1 MHz, 5 samples | 44.9 dB worst over 15 samples | met |
| oscillator_error | 8 % or less, 1.08 to 1.32 V, 0 to 70 C | 1.56 % worst | met |
| oscillator_start | 0.25 to 0.75 UI | 0.523 to 0.526 UI | met |
| frequency_trim_step | 4 % or less | 2.80 % worst | met |
| frequency_trim_down | 30 % or more | 31.0 % worst | met |
| frequency_trim_up | 30 % or more | 85.9 % worst | met |
| offset_sigma (stretch) | none | 112 mV at the comparator input, 30 samples at tt | printed |
| threshold_reach (stretch) | none | 1186 mV at the comparator input, smaller side, worst corner | printed |
| threshold_trim_sigmas (goal) | 4 or more | 10.6 (reach over sigma) | met |
| logic_bench | no failure | 0 | met |
| logic_reset | no unknown output | 0 | met |
| model_agreement and stretch model rows | 1.5 dB | the model is not built | open |
| flow rows | routed, no negative slack, 5 % derate | the flow script is not written | open |

The drawn core (`signoff/afe.toml`): SIGNOFF PASS, with zero DRC errors, an LVS match, 69 extracted MOS devices, every baseband tail keeping at least 580 mV (ss_cold), and the planted layout fault caught by LVS. The crossings (`signoff/crossings.toml`, ff at 1.08 V and 70 C, ss with bcs passives, ff with wcs passives): every row met (`make crossings`, SIGNOFF PASS). The slow corner's failures all come from the afe's bias settling in about 60 us after power-down release at ss, which the trims' 30 us wait does not cover (design notes). Open rows and unbuilt parts are listed in `signoff/pending`.

## Set-up and use

The machine needs ngspice 45, Verilator 5, Icarus Verilog, KLayout, Yosys and OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME`, and the sign-off tool `signoff` on the PATH. `signoff` judges the design against the specification's limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows not yet met are listed in `signoff/pending`.

```
make receiver          # installs the Python packages, builds the correlator model and the layout, runs the nominal receiver at tt
make test              # installs the Python packages and runs the project's own tests (pytest)
```

`make signoff` runs every configuration in `signoff/`, as CI does in `.ci/run`: `abbwake.toml` (the specification's rows), `afe.toml` (DRC, LVS and extraction of the drawn core, and its headroom row) and `crossings.toml` (each block's short benches at the crossings of supply, temperature and passive corners). Records too long for CI are make targets: `make rf-step` (the carrier's integration step in the receiver deck), `make step-check` (the receiver's edges at the chosen step and at half of it), `make seeds` (ten further mismatch draws of the receiver at tt) and `make op-table`. Python packages are listed in `requirements.txt`.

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
| `cells/` | one SPICE file per block; `afe.spice` holds the drawn core with its detector and stage subcircuits, and `abbwake.spice` is the top level |
| `layout/` | the KLayout script that draws `afe` |
| `rtl/` | the correlator and its co-simulation wrapper |
| `flow/` | the stock OpenROAD flow's settings, SDC and run script for the correlator |
| `model/` | the Python model of detection and false-alarm probability |
| `benches/` | ngspice decks and their Python drivers |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests of the project's own measurements; inputs in `tests/cases/` |
| `doc/` | design review, design notes, datasheet and the layout picture |
