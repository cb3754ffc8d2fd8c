# abbwake

abbwake is a wake-up receiver hard macro for IHP SG13G2. It watches a 750 MHz on-off-keyed channel at 200 kb/s from a 50 ohm antenna and asserts WAKE for a battery-powered sensor chip when an 8-bit or 40-bit signature arrives with no more bit errors than a pin-set tolerance. It shares the chip's 1.2 V logic supply (1.08 to 1.32 V, 0 to 70 C), so every analog block is differential or referred to its own replica, and the supply is treated as a noise source.

```
          +---------------------------- afe (drawn) ----------------------------+
 50 ohm   |  +--------+ DETP/DETN +-------+ MIDP/N +-------+                     | BBP/BBN +------------+ DATA
 source --+--| envdet |-----------| bbamp |--------| bbamp |---------------------+---------| comparator |----+------------+
 L-match  |  | + rep. |<--+       +-------+        +-------+                     |         +------------+    |            |
 (bench)  |  +--------+   |  threshold DAC <-- THR[6:0]                          |                           v            v
          +---------------+------------------------------------------------------+                     +----------+ START +------------+
 IREF --> bias (feeds every block; PD turns off its mirrors)                                           | relaxosc |------>| correlator |--> WAKE
 PD ----> bias, afe, comparator, relaxosc, correlator                                           STOP ->| FTRIM    |  CLK  | SIG LEN40  |
                                                                                                       +----------+------>| TOL PD     |
                                                                                                                          +------------+
```

The always-on path is a subthreshold NMOS square-law envelope detector with a matched replica, two weak-inversion baseband stages with diode-connected PMOS loads and bleed sources, and a continuous-time comparator. The threshold DAC sits in the drawn core beside the detector loads and injects an IREF-derived current there, so threshold and signal are referred to the same node and the baseband gain drops out of their ratio. A relaxation oscillator starts on the first rising DATA edge and realigns on every later one, so the bit clock runs only while a signature is checked. Its ramp runs a whole bit, a second comparator at half the reference makes CLK in the middle of each bit, and every state node is driven by a static gate, so a falling DATA edge of any slope changes nothing. The signature correlator is SystemVerilog, co-simulated in ngspice through Verilator. The detector, the DAC and both baseband stages form the drawn cell `afe` (layout/afe.py), which passes the kit's DRC and LVS and is simulated from its extraction in every row; the comparator, bias, oscillator and match stay schematic.

## Results

Every figure below is from the run of `.ci/run` on a clean clone of commit 45bc27b on 2026-12-22 (`signoff run` of `signoff/abbwake.toml`), with the afe core extracted from its layout and the comparator, bias and oscillator as schematics. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives at wcs) and ff_hot (ff, 1.32 V, 70 C, passives at bcs); mismatch samples use fixed seeds. Each figure is the worst over the corners and samples that gave one. The model rows come from the Python model fed by block runs of the extracted afe.

| Row | Limit | Result | Status |
|---|---|---|---|
| wake_typical | wake at -44 dBm, tt | woke, 88.1 us after PD release | met |
| wake_every_corner | wake at every corner, 2 samples each | woke in all 6 runs, 88.0 to 88.5 us, with no rerun of a check | met |
| wake_latency | 100 us or less | 88.5 us (ss_cold sample 2) | met |
| powerdown_current | 100 nA or less | 82.9 nA (ff_hot sample 1) from VDD; IREF (1 uA) not included, and it flows in power-down too | met |
| always_on_current | 6 uA or less, tt | 4.61 uA from VDD; IREF (1 uA) not included, and it flows in power-down too | met |
| no_false_wake | no wake, two bits wrong at -30 dBm, TOL = 0 | no wake at tt, ss_cold and ff_hot | met |
| ripple_no_wake | no wake and no DATA edge with 30 mV, 10 MHz ripple | no wake and no DATA edge at tt, ss_cold and ff_hot | met |
| baseband_psrr | 40 dB or more, 5 samples a corner | 47.1 dB (ss_cold sample 5) | met |
| oscillator_error | 8 % or less, 1.08 to 1.32 V, 0 to 70 C | 2.29 % (ff_hot, 1.08 V, 70 C) | met |
| oscillator_start | 0.25 to 0.75 UI | 0.535 to 0.555 UI | met |
| frequency_trim_step | 4 % or less | 2.86 % | met |
| frequency_trim_down | 30 % or more | 30.3 % (ff_hot) | met |
| frequency_trim_up | 30 % or more | 86.3 % | met |
| offset_sigma (stretch) | none | 106 mV at the comparator input, 30 samples at tt | printed |
| threshold_reach (stretch) | none | 891 to 1388 mV at the comparator input, smaller side | printed |
| threshold_trim_sigmas (goal) | 4 or more | 11.1 (reach over sigma) | met |
| model_agreement | 1.5 dB or less | 1.17 dB (ff_hot), model against the extracted afe | met |
| detection_probability (stretch) | 0.99 or more at -50 dBm, 40 bits | 0, because the design threshold lies above the model's '1' level at -50 dBm | missed |
| false_alarm_probability (stretch) | 1e-4 or less | 0 at every corner | met |
| sampling_window (stretch) | 0.25 UI or less | 0.087 UI (ff_hot), model | met |
| logic_bench, logic_reset | no failure, no unknown output | 0 and 0 | met |
| flow_routing | no violation | 0 | met |
| flow_setup_slack, flow_hold_slack | 0 ns or more | 137.1 ns and 0.171 ns, worst of slow and fast | met |
| flow_derate | 5 % or more | 5 % | met |
| threshold_settling (project) | 5 % or less, 48 us after release | 0.21 % (tt sample 2) | met |
| detector_level_agreement (project) | 1 dB or less | 0.49 dB (ff_hot), model against the extracted afe | met |
| false_start_aborted (project) | 1, every corner, 2 samples | 1 in all 6 runs | met |
| digital_path_wake, digital_path_false_start (project) | 1, every corner, 5 samples | woke and aborted the false start in all 15 runs, 87.9 to 88.5 us; three checks ran again after a stop | met |
| clock_edges (project) | no wrong CLK rise | 0 in every run and setting at tt, ss_cold and ff_hot, two samples each, with no stopped transient (CI run of commit 2c6220e on a clean clone, schematic oscillator) | met |

The short benches `clock_edges` (bias and the oscillator alone, under falling DATA edges of 1 ns to 1 us and swept realigning edges, in the receiver check's and the trims' trapezoidal settings at the deck's 5 ns largest step, and gear at 2 ns) and `digital_path` (the receiver deck with no carrier, the frame pulled from DETN at each corner's '1' level) carry the bit clock's failures into benches of seconds; their results on the landed and the rebuilt oscillator are in doc/design_notes.rst. A check transient of the receiver deck that stops with a timestep too small is run again, at most twice, and each rerun is counted in the bench's figures.

The datasheet (doc/datasheet.rst) is the reference manual for integrating the macro. In the run of `.ci/run` on a clean clone of commit 2c6220e beside the project (`CI=true` and an empty HOME, 8 cores, with `make step-check` beside it at the lowest priority), `signoff/abbwake.toml` passed all 26 specification rows, the lock and the three planted faults, and gave SIGNOFF PASS; the stretch row detection_probability stays missed and is listed in `signoff/pending`. The drawn core (`signoff/afe.toml`) and the crossings (`signoff/crossings.toml`) gave SIGNOFF PASS, `make test` passed 199 tests, and `.ci/run` exited 0 in 46.4 minutes of wall time (2784 s); the longest receiver run took 1726 CPU seconds. The trims and checks now run trap at a largest step of 5 ns, which costs a receiver run about 7 % more than the 100 ns step (design notes). `make step-check` on the same commit gave the same 34 edges at the chosen step and at half of it, largest shift 22.0 ns. A later run of `.ci/run` on a clean clone of commit ea1162f (the same design, with only documents changed) again gave SIGNOFF PASS for all three configurations and 199 passed tests and exited 0, but took 98.9 minutes of wall time on the same 8-core machine; its receiver runs took 2707 to 4034 CPU seconds, the longest at ss_cold sample 2, which reran one trim and one check. Where CI itself runs, commit 98a79eb, which holds this design, passed in 45.1 minutes; the margin under 75 minutes is listed in `signoff/pending`. Rows still open, and every part not built yet, are listed in `signoff/pending`.

## Set-up and use

The machine needs ngspice 45, Verilator 5, Icarus Verilog, KLayout, Yosys and OpenROAD, the IHP SG13G2 kit under `$PDK_ROOT`, the stock OpenROAD flow under `$FLOW_HOME`, and the sign-off tool `signoff` on the PATH. `signoff` judges the design against the specification's limits; its last line is the verdict, and only `SIGNOFF PASS` is signed off. Rows not yet met are listed in `signoff/pending`.

```
make receiver          # installs the Python packages, builds the correlator model and the layout, runs the nominal receiver at tt
make test              # installs the Python packages and runs the project's own tests (pytest)
```

`make signoff` runs every configuration in `signoff/` one after another; `.ci/run` runs the same three, with `afe.toml` and `crossings.toml` on two cores each beside the specification table: `abbwake.toml` (the specification's rows), `afe.toml` (DRC, LVS and extraction of the drawn core, and its headroom row) and `crossings.toml` (each block's short benches at the crossings of supply, temperature and passive corners). The correlator's flow runs inside the flow bench; `make flow` runs it alone. Records too long for CI are make targets: `make rf-step` (the carrier's integration step in the receiver deck), `make step-check` (the receiver's edges at the chosen step and at half of it), `make seeds` (ten further mismatch draws of the receiver at tt), `make wake-40` (the receiver at tt on a 40-bit signature, about three CPU hours), `make op-table`, `make sweep` (the model's detection probability against RF power) and `make curves` (the datasheet's curves). Python packages are listed in `requirements.txt`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V, shared with the sensor chip's logic |
| RFIN | input | RF from the off-core L-match; DC-blocked on chip |
| IREF | input | 1 uA reference current sunk by the macro, in power-down too |
| PD | input | power-down, active high; stops every block, clears the oscillator and resets the correlator |
| THR[6:0] | input | threshold trim, static, two's complement; code 0 is the untrimmed design threshold and a positive code raises it |
| FTRIM[5:0] | input | oscillator frequency trim, static; code 32 is untrimmed and a higher code lowers the frequency |
| SIG[39:0] | input | signature, static; SIG[0] is compared with the first received bit, and the 8-bit mode uses SIG[7:0] |
| LEN40 | input | 0 selects the 8-bit signature, 1 the 40-bit one |
| TOL[2:0] | input | tolerated bit errors, 0 to 7 |
| WAKE | output | asserted on a match, held until PD is asserted |
| DATA, CLK | output | comparator output and bit clock, for test |

A valid signature starts with '1' and has a rising edge at least every three bits. The receiver benches use 10010100 (first bit first), that is SIG[7:0] = 8'b00101001, which does not repeat at the three bits between their false start and their frame (design review R26). The correlator's own benches use 10010010, that is SIG[7:0] = 8'b01001001.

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
