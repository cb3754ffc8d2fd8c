abbwake datasheet
=================

abbwake is a wake-up receiver hard macro for IHP SG13G2. It receives a 750 MHz on-off-keyed signal at 200 kb/s from a 50 ohm antenna through an off-chip L-match and asserts WAKE when an 8-bit or 40-bit signature arrives with no more than TOL bit errors. Its main figure is a correct wake at -44 dBm of available power from the 50 ohm source. It shares the sensor chip's 1.2 V logic supply, and each analog block is differential or referred to a replica.

The always-on path is a subthreshold NMOS square-law envelope detector with a matched replica, two weak-inversion baseband stages with diode-connected PMOS loads, and a continuous-time comparator. A 7-bit threshold DAC injects an IREF-derived current at the detector outputs, which refers threshold, offset and signal to one node and takes the baseband gain out of their ratio. A relaxation oscillator makes the bit clock. It starts on the first rising DATA edge of a frame and realigns on every later one, so it runs only while a signature is checked. The signature correlator is SystemVerilog. One reference current (IREF) biases all blocks.

The detector, the threshold DAC, both baseband stages and their bias filters form the drawn core ``afe``. The comparator, the bias cell and the oscillator are schematics, and the correlator is synthesised logic. The RF match is outside the macro.

.. code-block:: text

              +------------------------- afe (drawn) --------------------------+
    50 ohm    |  +--------+ DETP/DETN +-------+ MIDP/N +-------+               | BBP/BBN +------------+ DATA
    source ---+--| envdet |-----------| bbamp |--------| bbamp |---------------+---------| comparator |----+-----------+
    L-match   |  | + rep. |<--+       +-------+        +-------+               |         +------------+    |           |
    (off chip)|  +--------+   |  threshold DAC <-- THR[6:0]    start-up timer  |                           v           v
              +---------------+------------------------------------------------+                     +----------+ START +------------+
    IREF ---> bias (feeds all blocks, PD turns off its mirrors)                                       | relaxosc |------>| correlator |--> WAKE
    PD -----> bias, afe, comparator, relaxosc, correlator                                      STOP ->| FTRIM    |  CLK  | SIG LEN40  |
                                                                                                      +----------+------>| TOL PD     |
                                                                                                                         +------------+

Ports
-----

The ports of the ``abbwake`` subcircuit are listed below. Static inputs are logic levels of the VDD domain. The testbenches drive each of them from a logic level through 10 kohm, and change THR and FTRIM only during the trims.

.. list-table::
   :header-rows: 1
   :widths: 14 9 16 61

   * - Port
     - Direction
     - Domain
     - Function
   * - VDD
     - supply
     - 1.2 V
     - Supply of all blocks, shared with the sensor chip's logic.
   * - VSS
     - supply
     - ground
     - Ground and substrate tie.
   * - RFIN
     - input
     - RF, 750 MHz
     - Signal from the off-chip L-match. It reaches the detector's gate through an on-chip coupling capacitor and has no DC path inside the macro.
   * - IREF
     - input
     - analog current
     - Reference current of 1 uA, sunk by the macro into a diode-connected NMOS that stays on in power-down.
   * - PD
     - input
     - VDD logic
     - Power-down, active high. It turns off the bias mirrors, holds DATA low, clears the oscillator and resets the correlator asynchronously.
   * - THR[6:0]
     - input
     - VDD logic, static
     - Threshold trim in two's complement, -64 to 63. Code 0 is the design threshold, and a positive code raises the threshold.
   * - FTRIM[5:0]
     - input
     - VDD logic, static
     - Oscillator frequency trim, 0 to 63. Code 32 is untrimmed, and a higher code lowers the frequency.
   * - SIG[39:0]
     - input
     - VDD logic, static
     - Signature. SIG[0] is compared with the first received bit. The 8-bit mode uses SIG[7:0].
   * - LEN40
     - input
     - VDD logic, static
     - Signature length, 0 for 8 bits and 1 for 40 bits.
   * - TOL[2:0]
     - input
     - VDD logic, static
     - Number of bit errors tolerated in a frame, 0 to 7.
   * - WAKE
     - output
     - VDD logic
     - Asserted on a matching frame and held until PD is asserted.
   * - DATA
     - output
     - VDD logic
     - Comparator output, for test. It also starts and realigns the oscillator and feeds the correlator.
   * - CLK
     - output
     - VDD logic
     - Bit clock, for test. Its rising edge samples DATA near the middle of each bit.

WAKE was simulated with 10 fF of load. DATA and CLK were simulated with only the oscillator and the correlator as load, and a chip-level load on either needs a buffer.

Supply and reference current
----------------------------

VDD is 1.08 to 1.32 V and the junction temperature 0 to 70 C. The receiver testbenches feed VDD through 1 ohm, and the ripple testbench adds the specification's ripple (a 30 mV, 10 MHz square wave with 1 ns edges).

IREF is a 1 uA current that the chip's reference drives into the pin and the macro sinks to VSS. The testbenches model its source as 1 uA in parallel with 10 Mohm and 1 pF to VDD, and no other source impedance or current was simulated. Current ripple on IREF above about 40 kHz is filtered inside the afe.

The supply, always-on and power-down currents in this datasheet are VDD currents. The macro sinks IREF in power-down too (Ports), so the reference current (1 uA) keeps flowing while PD is high unless the chip turns it off.

PD must be asserted while VDD ramps up. The oscillator's run latch has no defined state at a bare power-up, and PD clears it.

Operation
---------

Power-down release
^^^^^^^^^^^^^^^^^^

PD is released with the static pins already set. The bias mirrors turn on at once. A start-up timer in the afe then holds its BOOST node high for 8.9 to 12.1 us after release (run S below). A ramp capacitor, cleared in power-down and charged from an IREF-derived current, sets that time. While BOOST is high, switches bypass the bias filter on NB, the DAC reference filter and both detector gate-isolation resistors, and extra sinks give the detector's gate bias and the DAC reference five times their current. No DC current flows through a bypassed resistor, and the filtered nodes are at their final voltages when BOOST falls. The comparator holds DATA low in power-down and for a time after release that a 1 pF node, discharged by an IREF-derived current, sets.

The threshold at the detector outputs is within 0.25 % of its final value 48 us after release at each corner, without mismatch (row threshold_settling, run S). A frame that starts 50 us or more after release is received. The receiver testbench sends its frame at 50 us, and WAKE follows 88.0 us after release at tt (run R). With the start-up path, this is shown at tt only. Run CI showed it at tt and ff_hot for the design before the start-up path.

The comparator holds DATA low in power-down and for about 13 us after release (12.6 to 12.9 us at ss_cold, tt and ff_hot in a bench of bias and comparator alone, schematic), so settling does not start a frame; the hold acts on its output gate and draws no current in power-down. A DATA pulse that does start one, such as a short burst, starts the oscillator, and the correlator aborts that frame at its first sample, which is 0. The receiver testbench exercises this path with a 1 us burst 35 us after release, and in run C5 every receiver run (tt, two samples at each corner) reported false_start_aborted = 1, as did all fifteen runs of the digital-path testbench.

Frame reception
^^^^^^^^^^^^^^^

A frame is the signature sent first bit first, each '1' as one bit (5 us) of carrier. A valid signature starts with '1' and has a rising edge at least every three bits, which realigns the oscillator often enough. The testbenches use 10010100, that is SIG[7:0] = 8'b00101001, which does not repeat at the three bits between the false start and the frame.

The first rising DATA edge of a frame starts the oscillator, which sends a START pulse of about 150 ns to the correlator. START clears the correlator's bit index, its mismatch count and STOP. Each rising CLK edge samples DATA and compares it with the next signature bit, from SIG[0] on. The correlator asserts STOP when the first sample is 0, when the mismatch count exceeds TOL, or when the last bit (8 or 40) has been sampled. WAKE is asserted at the last bit's sampling edge if the count is then within TOL, and it stays high until PD is asserted. STOP halts the oscillator until the next rising DATA edge, which starts a new frame.

Bit clock
^^^^^^^^^

The oscillator draws no bias current while idle. Its DATA input is a Schmitt trigger, and a rising DATA edge makes an align pulse of about 150 ns, timed by an IREF-derived current into a small capacitor, which holds the ramp at VSS. At the end of the first align pulse of a frame the run latch is set, and START ends. A copy of IREF then charges a MIM ramp capacitor from VSS over one bit, against a reference voltage that another copy of IREF makes across a series string of rsil and rhigh resistors whose temperature coefficients cancel. A second comparator watches the string's midpoint, and CLK is its output, so CLK rises half a bit after each restart of the ramp, in the middle of the bit. When the ramp reaches the reference, a pulse stretcher dumps it for about 170 ns and the ramp starts the next bit. Every later rising DATA edge restarts the ramp through an align pulse, which also ends a dump in progress and realigns the sampling instant to the data. A falling DATA edge changes nothing. The first rising CLK edge of a frame comes 0.52 to 0.54 UI after the starting DATA edge (row oscillator_start). STOP clears the run latch, and PD clears it and holds every node of the oscillator at a defined level. Every state node is driven by a static gate.

Trims
-----

THR and FTRIM are set once per part at 1.2 V and 27 C, with PD released and no RF input. The procedure below changes only the trim pins and decides on DATA and CLK alone. The receiver testbench follows it in transients of the whole receiver, and each of its two passes starts from a fresh power-down release.

1. Release PD with FTRIM = 32, TOL = 0 and THR = 63, which holds DATA low. Wait 30 us.
2. Set THR to -64, which makes DATA rise. The oscillator starts, and the correlator stops it at the first signature bit that is 0, within three bits. Measure the period T between the first two rising CLK edges, which must come within 16 us.
3. Compute FTRIM = round((33 + 32) x 5 us / T - 33), limited to 0 to 63. The ramp capacitance is proportional to 33 units plus the code, of which 32 are the fixed capacitor and one is the ramp node's own.
4. Raise THR from -64 in steps of 4 codes, each held 1.5 us, and strobe DATA 50 ns before the end of each step. Note the first code at which DATA is low.
5. Assert PD, release it again with the computed FTRIM, and repeat steps 1 and 2. The period measured there checks the prediction.
6. Starting 10 codes below the code noted in step 4, raise THR one code every 1.5 us for 14 codes, then lower it one code at a time, strobing DATA as before. Note the first code at which DATA is low on the way up and the first code at which DATA is high again on the way down.
7. Set THR to the mean of those two codes plus 14, rounded and limited to -64 to 63.

The mean of the two codes cancels the comparator's hysteresis and is the code at which the threshold cancels the offset with no RF. The 14 codes added restore the design threshold, which code 0 carries as 14 DAC units into DETP. In run R at tt the search gave THR = 1 and FTRIM = 32, and the period at FTRIM 32 was 0.67 % from 5 us.

.. list-table::
   :header-rows: 1
   :widths: 10 20 35 35

   * - Trim
     - Codes
     - Step
     - Range
   * - THR
     - -64 to 63, two's complement, 0 is the design threshold
     - 1.16 mV at the detector output at the crossing code, where bit 0 alone changes; schematic afe, tt (P)
     - 1186 mV or more at the comparator input on the smaller side, 10.6 times the offset's sigma (CI)
   * - FTRIM
     - 0 to 63, 32 is untrimmed; the oscillator testbench chose 8, 23 and 47 at ss_cold, tt and ff_hot (C5)
     - 2.86 % or less against the next lower code (C5)
     - 30.3 % or more down and 86.3 % or more up from code 32 (C5)

RF match
--------

The match is an L-match outside the macro: a series inductor from the 50 ohm antenna to RFIN and a shunt capacitor from RFIN to ground. It was tuned at tt for the 102.7 fF that the extracted core presented at RFIN before its start-up path was added, and the same values are used at all corners. The losses are modelled as series resistors set by each component's Q at 750 MHz.

.. list-table::
   :header-rows: 1

   * - Element
     - Value
     - Q at 750 MHz
     - Series loss
   * - inductor, antenna to RFIN
     - 157.8 nH
     - 30
     - 24.8 ohm
   * - capacitor, RFIN to ground
     - 181 fF
     - 100
     - 11.7 ohm

The core now presents 105.5 fF in parallel with 533 kohm at RFIN at tt, and 103.6 to 109.9 fF over the corners (run I). With these values at tt, an AC run gives 19.3 dB of voltage gain from the source's open-circuit voltage to RFIN and an S11 of -12.2 dB at 750 MHz (run D). In the transients of run D, RFIN reaches 32.4 mV peak at -45 dBm, 19.2 dB above the source's open-circuit voltage of 3.56 mV, and 156 mV at -30 dBm, 17.8 dB above 20 mV.

To retune the match for another core, the rfin testbench (``signoff sim signoff/abbwake.toml rfin --corner tt``) gives the capacitance and parallel resistance at RFIN. The inductor is kept, and the shunt capacitor is made about 284 fF minus the core's capacitance, so that the total at RFIN still resonates with 157.8 nH at 750 MHz. The new value goes into the match model that the testbenches include, and the AC lines of the detector_curve testbench then give the new gain and S11. For the present core this rule gives 178.5 fF.

Electrical characteristics
--------------------------

Each figure below names the run that made it. Minimum and maximum are taken over the corners and mismatch samples that the run holds, and typical is at tt. Corners are tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, 0 C, passives at wcs) and ff_hot (ff, 1.32 V, 70 C, passives at bcs). Every run that holds the afe has it extracted from its layout, except P, which holds its schematic. The comparator, bias and oscillator are schematics, and the receiver runs co-simulate the correlator from its RTL.

.. list-table::
   :header-rows: 1
   :widths: 6 94

   * - Run
     - Command and design
   * - CI
     - The CI run of commit d7ad78c, ``signoff run`` of the configurations ``abbwake``, ``afe`` and ``crossings``, with up to 30 mismatch samples a row. This design predates the afe's start-up path and the comparator's start-up hold.
   * - C2
     - The CI run of commit 4255c16, ``signoff run signoff/abbwake.toml`` on a clean clone, with the afe's start-up path and the comparator's first start-up hold, which pulled Y low.
   * - C3
     - The CI run of commit 73a3622, ``signoff run signoff/abbwake.toml`` on a clean clone, with the comparator's start-up hold on its output gate and its follower on Y, and the landed half-bit oscillator.
   * - C4
     - The run of ``.ci/run`` on a clean clone of commit 5733ef2: the rebuilt whole-bit oscillator with its own bias branch and a dump latch, the receiver benches' signature 10010100 and their reruns of a stopped check.
   * - C5
     - The run of ``.ci/run`` on a clean clone of commit 45bc27b: the oscillator's dump held by a pulse stretcher, MIM capacitors in relaxosc and bias, 300 fF on the run latch; the present design.
   * - P
     - An operating point of the present design's bias and afe schematic at tt, stepping THR (design notes, Threshold ratio read in the check transient).
   * - R
     - ``make curves-receiver`` (receiver testbench at tt, no mismatch sample) on commit 9e903e8, which has the afe's start-up path but not the comparator's start-up hold.
   * - D
     - ``make curves-detector`` (detector_curve testbench at tt, threshold code 0) on commit ec2456b.
   * - S
     - ``signoff sim signoff/abbwake.toml startup --corner tt,ss_cold,ff_hot --samples 0`` on commit ec2456b.
   * - I
     - ``signoff sim signoff/abbwake.toml rfin --corner tt,ss_cold,ff_hot`` on commit ec2456b.
   * - O
     - ``make curves-clock`` (oscillator testbench at tt, 1.08, 1.2 and 1.32 V, 0, 27 and 70 C) on commit ec2456b, with the landed half-bit oscillator.
   * - F
     - ``make curves-trim`` (frequency_trim testbench at tt) on commit ec2456b, with the landed half-bit oscillator.

.. list-table::
   :header-rows: 1
   :widths: 30 28 8 8 8 6 12

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Run
   * - Always-on supply current
     - VDD alone, PD released, no RF, oscillator idle
     -
     - 4.00
     -
     - uA
     - CI
   * - Always-on supply current
     - VDD alone, PD released, no RF, oscillator idle
     -
     - 4.05
     -
     - uA
     - R
   * - Power-down current
     - VDD alone, PD high, tt and both ff_hot samples
     - 4.3
     - 4.3
     - 78
     - nA
     - CI
   * - Power-down current
     - VDD alone, PD high
     -
     - 5.2
     -
     - nA
     - R
   * - Power-down current
     - VDD alone, PD high, tt, both tt and ss_cold samples, ff_hot sample 1
     - 0.50
     - 5.2
     - 89.3
     - nA
     - C3
   * - Power-down current
     - VDD alone, PD high, tt and two samples at each corner
     - 0.48
     - 4.6
     - 82.9
     - nA
     - C5
   * - Always-on supply current
     - VDD alone, PD released, no RF, oscillator idle, tt and both tt samples
     - 4.56
     - 4.61
     - 4.62
     - uA
     - C5
   * - Wake time after PD release
     - frame from 50 us at -44 dBm, tt and two samples at each corner
     - 88.0
     - 88.1
     - 88.5
     - us
     - C5
   * - Wake time after PD release
     - frame from 50 us at -44 dBm, tt, tt sample 1, both ss_cold samples, ff_hot sample 1
     - 87.9
     - 88.0
     - 88.2
     - us
     - C3
   * - BOOST time after PD release
     - no RF, code 0
     - 8.9
     - 10.6
     - 12.1
     - us
     - S
   * - Threshold error 48 us after PD release
     - against its final value, no RF, code 0
     - 0.11
     - 0.21
     - 0.25
     - %
     - S
   * - Wake time after PD release
     - frame from 50 us at -44 dBm, tt and both ff_hot samples
     - 87.8
     - 87.9
     - 87.9
     - us
     - CI
   * - Wake time after PD release
     - as above
     -
     - 88.0
     -
     - us
     - R
   * - RFIN capacitance
     - 750 MHz, PD released
     - 103.6
     - 105.5
     - 109.9
     - fF
     - I
   * - RFIN parallel resistance
     - 750 MHz, PD released
     - 449
     - 533
     - 582
     - kohm
     - I
   * - Match gain, source open-circuit voltage to RFIN
     - 750 MHz, AC
     -
     - 19.3
     -
     - dB
     - D
   * - S11 at the antenna
     - 750 MHz, AC
     -
     - -12.2
     -
     - dB
     - D
   * - Detector '1' level (DETP - DETN)
     - -45 dBm, code 0
     -
     - 53.1
     -
     - mV
     - D
   * - Detector '1' level (DETP - DETN)
     - -44 dBm, in the frame after trim
     -
     - 68.2
     -
     - mV
     - R
   * - Threshold to '1' level ratio
     - -44 dBm, after trim, as the testbench estimates it
     -
     - 0.20
     -
     -
     - R
   * - Baseband supply rejection margin
     - 1 kHz to 1 MHz, 5 samples a corner
     - 44.9
     -
     -
     - dB
     - CI
   * - Offset before trim, one sigma
     - at the comparator input, 30 samples at tt
     -
     - 112
     -
     - mV
     - CI
   * - Baseband tail headroom
     - drain-source voltage of each tail, no RF
     - 580
     -
     -
     - mV
     - CI
   * - Bit clock error after trim
     - 1.08 to 1.32 V, 0 to 70 C
     -
     -
     - 2.29
     - %
     - C5
   * - Bit clock frequency after trim
     - 1.08 to 1.32 V, 0 to 70 C
     - 197.9
     - 198.8
     - 198.8
     - kHz
     - O
   * - First CLK edge after the starting DATA edge
     - three corners
     - 0.535
     -
     - 0.555
     - UI
     - C5
   * - FTRIM step
     - largest, 1.2 V, 27 C and the corner's own conditions
     -
     -
     - 2.86
     - %
     - C5
   * - FTRIM reach below code 32
     - as above
     - 30.3
     -
     -
     - %
     - C5
   * - FTRIM reach above code 32
     - as above
     - 86.3
     -
     -
     - %
     - C5

The threshold ratio is the testbench's estimate: the 14.5 codes between the balance point and the trimmed code, times the single step at the crossing code, over the '1' level. The DAC's binary weights are uneven (design notes, section Threshold DAC), and the step at the crossing code of run R is smaller than the mean step, which makes the estimate low. From commit 2c6220e the receiver bench reads the ratio in the check transient instead (the trimmed idle DETP - DETN against the '1' level): 0.366 at tt nominal, where the codes gave 0.198 (design notes, Threshold ratio read in the check transient).

In run C5 the receiver woke in all seven receiver runs, at every corner and sample, 88.0 to 88.5 us after release, gave no false wake at any corner and no wake or DATA edge under the supply ripple at any corner, and drew at most 82.9 nA from VDD in power-down (ff_hot sample 1). No receiver, false-wake or ripple check stopped in that run; three of the fifteen digital-path checks stopped with a timestep too small and finished when run again. Such a stop is one Newton attempt of ngspice that diverged into NaN inside the PSP model, and it can come at any fast edge (design notes). The threshold settles within 0.21 % by 48 us after release from the leakage balance of the DAC reference in power-down; a part whose reference has been discharged, as in the first seconds after the supply comes up, may start with its threshold up to 7 % off at ss_cold. The running supply current of the oscillator and correlator is not yet measured.

Curves
------

.. figure:: detector_tt.png

   Detector '1' level (DETP minus DETN, the level with carrier less the idle level) against available power at the antenna, at tt with threshold code 0, through the match. The dashed line is the square law through the lowest point, and the vertical line marks -44 dBm. Each level is the mean over 2 to 2.5 us after the carrier starts. Run D, afe extracted.

.. figure:: detection_model.png

   Frame detection probability against available power with TOL = 0, for the 40-bit (solid) and 8-bit (dashed) signature at each corner. The lines mark -50 dBm and 0.99. Model, from ``make sweep`` with its block runs of the extracted afe at each corner, plotted by ``make curves-model``.

.. figure:: bit_clock_tt.png

   Bit clock frequency after trim at 1.2 V and 27 C, against supply at 0, 27 and 70 C, at tt. The trim chose FTRIM 32, the code nearest 200 kHz at 1.2 V and 27 C. Run O, schematic oscillator and bias, made on the landed half-bit oscillator before its rebuild and not yet rerun.

.. figure:: frequency_trim_tt.png

   Bit clock frequency against FTRIM code at tt, 1.2 V, 27 C, at the codes where each bit first turns on, their neighbours and both ends. Run F, schematic oscillator and bias, made on the landed half-bit oscillator before its rebuild and not yet rerun.

.. figure:: receiver_tt.png

   Receiver at tt after trim. The 1 us false start 35 us after PD release starts a frame that the correlator aborts at its first sample, and the frame 10010010 at -44 dBm from 50 us wakes the part 88.0 us after release. The idle level of DETP minus DETN is within 1.2 mV of its final value from 30 us after release and within 0.2 mV from 45 us. Run R, afe extracted.

Stability and start-up
----------------------

No block contains a feedback amplifier. All bias currents are mirrors of IREF, each baseband stage sets its output common mode with diode-connected loads, and the comparator is an open-loop stage whose only feedback is the local positive feedback of its hysteresis. No block is self-biased, and nothing can settle in a zero-current state while IREF flows. The one start-up that must be shown is the oscillator's start on the first rising DATA edge (row oscillator_start), and no other stability or start-up row applies.

The afe's start-up timer is a timed bypass, not a self-biased start-up. Its ramp capacitor is cleared in power-down and charged from the IREF-derived bleed bias, so BOOST falls a set time after release and has no second stable state. The comparator's start-up hold works the same way, with its node charged in power-down and discharged from NB after release.

Layout
------

The drawn core ``afe`` measures 312.53 x 135.65 um. ``make layout`` draws it with a KLayout script that places the kit's PCells at fixed coordinates and draws the wires as rectangles and vias. The GDS is built into build/gds/afe.gds and is not committed. The comparator, the bias cell and the oscillator have no layout yet, the correlator goes through the kit's stock OpenROAD flow, and the macro's top level is not drawn.

Signal flows from RFIN at the left edge through the coupling capacitors and the detector pair to the two baseband stages along the top and to OUTP and OUTN at the right edge. The threshold DAC's bit sources fill the lower right, with their switches and THR pins along the bottom edge. The detector pair and each stage's input pair are common-centroid with dummies, the load and gate-bias resistors are side-by-side pairs, and DETP and DETN run as a symmetric pair between VSS shields. A substrate ring surrounds the detector and each stage.

.. list-table::
   :header-rows: 1

   * - Pin
     - Layer
     - Label at (um)
     - Place
   * - RFIN
     - TopMetal1
     - 1.0, 114.0
     - left edge
   * - VSS
     - Metal1
     - 150.0, 0.9
     - rail along the bottom edge
   * - VDD
     - Metal2
     - 150.0, 135.0
     - rail along the top edge
   * - NB
     - Metal2
     - 32.34, 0.5
     - bottom edge
   * - THR0 to THR5
     - Metal2
     - 195.72 to 289.12 in steps of 18.68, 0.5
     - bottom edge
   * - THR6
     - Metal2
     - 139.68, 0.5
     - bottom edge
   * - PD
     - Metal2
     - 69.0, 126.1
     - inside, below the VDD rail
   * - DETP, DETN
     - Metal2
     - 75.0, 79.6 and 75.0, 84.4
     - inside, for probing
   * - OUTP, OUTN
     - Metal2
     - 311.5, 101.7 and 311.5, 102.5
     - right edge

Extraction is of capacitance only. The extracted afe of run D holds 87 MOS devices. In run CI the afe, before its start-up path was drawn, had zero DRC errors, an LVS match and 69 extracted MOS devices, and each baseband tail kept at least 580 mV at ss_cold.

.. figure:: afe_layout.png

   The afe core, drawn from build/gds/afe.gds by ``make curves-layout``.
