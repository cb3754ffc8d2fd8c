Design notes
============

Each entry is a failure met while the receiver was designed, with its cause and fix. Figures before the afe layout existed are from the schematic with estimated wire loads; later ones say whether they come from the schematic or the extracted afe.

Detector and baseband
---------------------

Detector current 0.43 uA instead of 0.25 uA
   The sg13_lv NMOS drain current rises 30 to 50 % per volt of drain voltage in weak inversion, even at L = 16 um, so a mirror from NB to the detector's drain voltage was far off. The detector's gate bias now comes from a local mirror into a diode-connected device of the detector's own length, sized by simulation.

195 fF at RFIN and 28 mV of conversion
   A 4 Mohm gate-bias resistor added its own spread capacitance, and a long M_D added gate capacitance. The bias resistors are now 1 Mohm and M_D is a short, wide 16/2 device in deep weak inversion: 78 fF of detector at RFIN and 40 mV of differential output for 28 mV peak at RFIN.

Stage gain of 7 dB, then 21 to 32 dB across corners
   The tail ran high for the drain-voltage reason above, and tail and bleed devices had unlike geometry, so their ratio moved with process. Tails, bleeds and their bias are now built from one unit device (with m), which gives 11.3 to 11.8 dB a stage at every corner.

Chain gain at the crossing from 11.6 to 94 over mismatch samples
   One 2 um\ :sup:`2` device set the bleed current of both stages. Larger unit devices bring it to 10.9 to 20.1.

Supply rejection margin of 41.7 dB
   The 1 pF on IREF lets reference-current ripple rise above 16 kHz. Filtering PB inside the afe made it worse (the resistor's capacitance to VSS, and lost tracking between tail and bleed). NB alone is filtered near 40 kHz, and the bleed bias is made inside the afe from the filtered NB. The high-frequency supply gain that remained came from DAC switches above their current sources, which followed the supply-referred THR levels and pushed charge into DETP and DETN. The switches now sit below the sources, with a dummy that balances drain area between DETP and DETN. Margin at tt with five samples: 51.1 dB or more (``signoff sim signoff/abbwake.toml psrr --corner tt``).

Power-down current of 460 nA at ff_hot
   The 16/2 low-Vt detector pair leaked 411 nA with its gates at VSS. A thick-oxide PMOS header, driven by PD, now feeds both detector loads, and envdet and afe take PD as a port. The header is shared by both loads, so its small drop is common mode.

Extracted detector carried 40 % less current
   The schematic drew M_D and M_R as single 16 um devices and the layout as two 8 um fingers each. In weak inversion the sg13_lv NMOS current density rises steeply with finger width (at ss, 0 C and the same gate voltage, one 16 um finger gives 200 nA and two 8 um fingers 111 nA), so on the extracted afe the detector ran at 0.16 uA at ss_cold instead of 0.28 uA, and the '1' level fell with it. The schematic now gives the detector pair and both input pairs as two fingers (``ng=2``), as drawn, and the gate-bias diode is resized from 9.4 to 6.6 um for 0.25 uA a device at tt.

RF match detuned by the extracted core
   With afe extracted the core presents 102.7 fF at RFIN (``rfin`` bench) against 78.4 fF for the schematic, and the match tuned for 84 fF lost 1.4 dB at RFIN. The shunt capacitor is now 181 fF, which keeps the 284 fF that resonates with 157.8 nH.

RF match not realisable with 344 fF at RFIN
   A 254 fF tuning capacitor on chip brought RFIN to 344 fF in parallel with 493 kohm. With an inductor Q of 30, the input resistance of the match is then about 21 ohm at resonance, and S11 cannot reach -10 dB. The tuning capacitor was removed. The core presents 84 fF in parallel with 570 kohm at 750 MHz (an AC run of bias and afe made by hand at tt), and the off-chip match is 157.8 nH in series with a 200 fF shunt capacitor: 19.3 dB from the source's open-circuit voltage to RFIN and S11 of -12.5 dB by a calculation on those values, within 0.9 dB over a 15 % change of the core's capacitance. The '1' level rose with the higher RFIN swing, so the DAC's fixed current was raised from 16 to 28 units to keep the design threshold near 0.42 of the '1' level.

Bias settled in about 60 us at ss after power-down release
   At ss with wcs passives, trimmed at 1.2 V and 27 C, DATA rose 9 us after release while the threshold code was at its top, and the trim found no clock: the detector and the DAC carried almost no current for the first 20 us. NBF (3.8 Mohm into the tails' and bleed sink's gates) reached 0.26 V only 18 us after release, the detector's gate bias (1.35 pF plus the two 1.9 pF coupling networks, charged by about 40 nA) followed from 20 to 55 us, and the DAC reference was still rising at 60 us. The trims wait 30 us and the receiver's frame starts 50 us after release, so both failed at ss. At tt the idle level of DETP minus DETN still fell by about 18 mV over the 100 us run, because the DAC reference behind 3.8 Mohm and the DAC's own gate capacitance had not settled either.

   The afe now has a start-up path. A ramp capacitor, cleared in power-down and charged by about 10 nA from the bleed bias, holds BOOST high for 9 to 12 us after release (startup bench, schematic, ff_hot to ss_cold). While BOOST is high, switches bypass the NB filter, the DAC filter and both gate isolation resistors, and four extra sinks give the detector's gate bias and the DAC reference five times their current. No dc current flows in a bypassed resistor, so its nodes are at their final voltages when BOOST falls. The DAC filter resistor was cut from 3.4 Mohm to 0.28 Mohm (kit values at tt), because the DAC's own gate capacitance behind the larger resistor left a 30 us tail after the boost. In the startup bench on the schematic at ss_cold, the threshold is within 6 % of its final value 28 us after release and within 0.3 % after 48 us (it was 15 % of its final value at 48 us before), and the gate bias is within 0.5 mV at 48 us. The nominal supply margin of the psrr bench rose by 2.7 dB at every corner with these devices in place.

Filter bypass switches wired gate to drain
   The first cut of the afe's start-up path wrote the bypass switches with their gate and source swapped (BOOST on a source, the filtered node on the gate). In the startup bench at ss_cold the DAC reference then settled at 0.43 V instead of 0.56 V and the threshold nearly vanished (-0.5 mV instead of -26.7 mV), which an operating point of the old and new afe side by side traced to the switches. Each switch is now drain, BOOST, source, body, as the kit's MOS port order requires.

DATA pulsed at power-down release
   With the start-up path in place, the receiver trimmed at ss_cold but never woke. DATA rose 5 ns after PD fell and started the oscillator before its bias existed, and the oscillator stayed in its run state with no clock, so no later DATA edge could start a frame. The comparator's gain-stage output floats in power-down, and the receiver deck's picoampere shunts let it settle low. At tt sample 1 a DATA edge 1 us after release, while the baseband outputs still sat within 5 mV of each other, stopped the transient with a timestep too small. The comparator then held Y low in power-down and for about 20 us after release: a 1 pF node, charged to a threshold below VDD in power-down and discharged by about 19 nA from NB, drives a pull-down on Y, so the gain stage holds N2 high and DATA low until the afe's bias and threshold have settled. In the same tt sample 1 deck rerun with this comparator, DATA stayed low through the first 25 us and the transient ran on. That hold drew current in power-down and now acts on the output gate instead (next entry).

Start-up hold drew 11 to 25 uA in power-down
   In CI's run of commit 4255c16 the receiver woke in every run that finished, at ss_cold too, but drew 18.8 uA in power-down at tt, 11.7 uA at ss_cold and 24.8 uA at ff_hot, against 5 nA before the hold. An operating point of bias, afe and comparator with PD high, at ss, 1.08 V, 0 C, shows the path: the pull-down on Y holds Y at 0.16 V, so the input pair, whose tail is off, conducts from the mirror diode X through its common source into Y, 11.5 uA in all. The fix leaves Y alone and forces DATA low instead: HOLD is a third input of the output gate, an NMOS from DATA to VSS and a PMOS in series with the pull-up stack. A deck of bias and comparator alone, with the comparator's input 20 mV positive so that N2 is low, released from power-down at 2 us (schematic, run by hand at ss 1.08 V 0 C, tt and ff 1.32 V 70 C): HOLD sits at 0.83, 0.98 and 1.10 V in power-down, the two blocks draw 0.04, 0.4 and 10 nA besides IREF, DATA stays below 8, 29 and 73 mV while HOLD falls, and rises 12.6 to 12.9 us after release. The receiver rerun with this comparator (``signoff sim`` of the receiver bench, nominal, afe extracted) woke at ff_hot and ss_cold at 87.9 and 88.1 us, aborted the false start in both, and drew 89.8 nA in power-down at ff_hot and 0.5 nA at ss_cold.

Threshold settling missed with Y floating in power-down
   In CI's run of commit b8034fb on a clean clone, threshold_settling read 7.19 % at ss_cold sample 2 and 4.86 % at sample 1, against 0.47 % before. With Y no longer pulled low, nothing defined Y, X or CT in power-down, so the whole-circuit operating point failed gmin and source stepping and came from ngspice's transient fallback, which left the DAC reference DGF at 0.02 V in power-down instead of 0.30 V. From there the reference, about 7.6 pF of filter and unit gates charged by 250 nA while BOOST is high and 50 nA after, was at 0.40 V when BOOST fell at 12.2 us and 0.548 V of its final 0.562 V at 40 us. In power-down DGF is set by leakage alone, the off PMOS source against the DAC diode, and the operating point's 0.30 V is that balance; the transient fallback's value is not a state the macro reaches. The comparator now defines Y while HOLD is high with a follower from VDD (NMOS, gate HOLD), which can only source current, while nothing on Y sinks with the tail off. The operating point converges by gmin stepping again, and the startup bench (``signoff sim`` at the three corners, two samples each, schematic comparator) gives 0.47 % worst at ss_cold sample 2; the comparator's supply current in power-down and its hold timing are unchanged (a bench of bias and comparator alone: 10 nA at ff, DATA rising 12.6 us after release). A part whose DGF has been discharged, for example in the first seconds after the supply comes up, would still start with its threshold up to 7 % off at 48 us at ss_cold; this is listed in ``signoff/pending``.

Threshold DAC
-------------

DAC MSB worth twice its weight
   A narrow-width effect between a 0.5 um unit and a 32 um MSB. Each bit is now a number of equal unit cells.

Zero code moved by 6 at ff_hot
   The balancing dummy, with its gate at VSS, leaked 16 nA, and open low-Vt switches leaked 1 to 2 nA each. The dummy's drain is tied to its source, and the switches are thick-oxide devices, which leak picoamperes.

Threshold-to-signal ratio spread of 20 % across corners
   The DAC unit current and the detector current came through unlike mirror chains. The DAC reference is now built the same way as the detector's gate bias, and the ratio moves by 3 % or less from 0 to 70 C at every process corner.

Threshold search reached only 36 codes on one side
   Code 0 carried 28 units of design threshold, so with a seven-bit code the search could cancel offsets down to only -36 units, about 4 sigma. The unit current is doubled (about 1.7 mV a step at the detector output at tt, under a twentieth of the '1' level), the design threshold is 14 units, and 50 codes remain on the smaller side. The offset bench now measures the reach from the code at which the DAC is balanced (-14), which is the reach that the search sees.

Wide low-Vt DAC units sat at 57 mV of gate voltage
   Drawing each bit as one wide finger, so that extraction gives one device a bit instead of one a unit, put the reference diode of sg13_lv devices at 57 mV, below its own saturation, and the step grew from 1.9 to 3.2 mV with the design threshold at -0.5 codes instead of -14. The narrow 0.15 um units had hidden this with their narrow-width threshold shift. The DAC's diode, fixed source, dummy and bits are now thick-oxide devices of 1 um per unit, whose diode sits near 0.5 V, and the ratio of source to diode current is within 2 % at 0.9 V of drain.

Binary weights off by up to 37 %
   The thick-oxide bits are single fingers of 1 to 64 um, and their current per width rises by 37 % from 1 um to 64 um at tt, so bit 6 carries 87.8 units of bit 0 instead of 64 (``sg13_hv_nmos`` at 2 nA a unit). The code stays monotonic, because each bit still exceeds the sum of the lower ones, but single steps range from 1 to about 3 units, so the threshold search can see DATA change twice near a carry. The search takes the first fall on the way up and the first rise on the way back, and the bench reads the step at that code. Sizing each bit's width by simulation would flatten the steps; it is not done yet.

Balancing dummy cost 11 dB of supply rejection
   With wide DAC devices, the dummy on DETN (gate and source tied to VSS) no longer matched the capacitance of the fixed source on DETP, and the nominal margin at tt fell from 48 to 37 dB. A supply decomposition (supply ripple applied to one block's rail at a time) showed the detector rail dominant above 100 kHz. The dummy is now a source like the bits, its gate on the DAC reference and its source behind a switch that is always open, and the worst margin over 15 samples rose to 45.6 dB (ss_cold sample 1, ``signoff sim signoff/abbwake.toml psrr --corner tt,ss_cold,ff_hot``).

Extracted afe held 101 MOS devices
   Extraction gives each finger its own device, and the bleed sources (m = 9), tails (m = 6) and bleed diode (m = 4) of unit 1 um fingers came out as 52 devices, which would have cost every whole-receiver run about a third more CPU. They are now fingers of 3 um: tails of two fingers, bleed sources of three, the bleed diode of four and its sink of one. Making them single wide fingers instead lost the tail-to-sink ratio to the narrow-width effect (chain gain 3.9 instead of 14). The bleed sink now carries half a tail, 0.3 uA more supply current.

Oscillator
----------

Ramp reset too short
   The reset ended as soon as the comparator recovered, after about 8 ns, and left 23 mV on the ramp. A timed pulse now resets it: the comparator output is latched low and released by a 20 ns RC. A shorter pulse left 7.7 mV on 7.2 pF at code 63, so the RC stays and the dump switch is 4 um wide.

Divider toggled twice
   The slow falling edge of the trip pulse let both pass gates of the divider conduct at once. A PMOS pulls the comparator output up at release, which gives the pulse a sharp end.

Period drifted with leakage
   Trim capacitors switched at their bottom plates were kicked below VSS at every reset, so their open switches conducted, and the period moved by about 3 % at ss, 1.32 V, 0 C. The switches now connect the top plates to the ramp.

Run latch metastable at the operating point
   With PD low from the start of a run, the latch settled near 0.55 V. The benches hold PD for the first part of every run, as at a real power-up.

START fired during power-down
   A DATA edge with PD asserted set the latch against the clear, and drew 1.6 uA. A device on PDB in the latch's set stack blocks it.

Comparator output floating in power-down
   PB at VDD turns off the second stage's load, and the trip loop hung at mid-rail drawing 18 uA. A pull-up gated by the run latch holds that node while idle.

Timestep too small at trips
   Long steps into a trip failed Newton and could not recover at tiny steps on the high-impedance IREF node. The oscillator's own benches use gear with a 2 ns maximum step, which agrees with 1 ns steps within 0.01 %.

Race-free oscillator stopped the receiver deck
   The landed oscillator's edges change with the integration step (R16). A static redesign was built: the divider as two static latches in a Gray-code handshake, the ramp dumped while they differ, a defined idle state held by the run latch, and 53 MOS devices. On its own benches it met every oscillator and frequency-trim row at the three corners (error at most 1.2 %, first edge 0.53 UI, steps at most 2.73 %, reach down at least 30.3 %), and its edges agreed within 0.7 ns between trtol 3 and 3/8. In the receiver deck it stopped trap with a timestep too small at rising CLK edges in about half of the runs (trims, false start and frame, at tt, ss_cold and ff_hot), and at ss_cold its clock did not start in the trim at all. Solver aids each moved one failure but not the others: a shunt of 1 pA/V or a femtofarad at every node, a larger gmin, a looser reltol, a shorter maximum step, more Newton iterations, a 74 fF capacitor on the comparator's first stage and a CLK buffer. Damping trap with ``xmu=0.4`` cured it but lowered RFIN by 3.9 dB, far outside R3. With CI's time in view, the landed oscillator is kept, and the carrier runs at xtrtol 1, the setting of the landed receiver runs. R16 stays open in ``signoff/pending``.

Spurious CLK pulse at the end of the last '1' bit
   In CI's run of commit 73a3622 the receiver at tt sample 2 trimmed, aborted the false start and sampled bits 0 to 6 correctly, but did not wake. CLK fell at 87.45 us as the ramp tripped, and at 87.65 us, as the baseband difference crossed the threshold at the end of the last '1' bit and the comparator began to take DATA low (DATA crossed half VDD at 87.67 us), CLK rose for 5 ns and the supply current jumped from 6 to 20 uA. The correlator sampled bit 7 as 1 there, counted a mismatch and asserted STOP. The bench saves no internal node of the oscillator, so which path raised CLK was not found. Between trips the slave's pass gates are off and CLK is held only by its weak keeper (4 um long), so only a trip, whole or partial, can raise it; a supply or coupling disturbance from the comparator's switching at that instant is the likely trigger. It is the oscillator's race of design review R16, seen as a lost wake rather than a stopped transient. In the same run a check transient at ff_hot sample 2 stopped with a timestep too small 59.8 us into the run, during the frame; in the run of b8034fb the check at tt sample 2 had stopped at 77.4 us. The fix, static divider logic whose output is always driven, is open.

Landed oscillator on the short benches
   Two short benches were built before the fix and run on the landed half-bit oscillator (design review R17, R24, R25). ``clock_edges`` (bias and relaxosc alone, FTRIM 32, falling DATA edges of 1 ns, 100 ns and 1 us at three phases and realigning edges swept 250 ns either side of two periods, each under the receiver check's trap at trtol 1, the trims' gear at a 100 ns step and gear at a 2 ns step) gave 80 and 104 wrong CLK rises at tt, 229 and 182 at ss_cold and 49 and 78 at ff_hot (samples 1 and 2). Under trap the divider toggled twice at 3 to 10 trips a run, so CLK fell and rose again 35 to 78 ns later and ran inverted until the next rising edge; under both gear settings a 1 us falling edge moved the next rise; three transients stopped with a timestep too small at or near a trip. ``digital_path`` (the receiver deck with no carrier, the frame pulled from DETN at each corner's '1' level: 68.6, 70.7 and 71.0 nA at tt, ss_cold and ff_hot) with the old signature woke at tt nominal and both tt samples, so it did not reproduce the CLK pulse of CI's tt sample 2. At ss_cold it lost the wake at sample 4 through a 4.8 ns CLK pulse 23 ns before DATA fell at the end of a '1', the same failure, and two samples stopped at a CLK trip; at ff_hot two samples stopped at a trip and sample 4 sent a second START on the false start. The tt replay of design review R24 woke here, and its seed was not compared with the sign-off's beyond the edges near the failure.

Whole-bit ramp with a clock comparator
   The oscillator was rebuilt. The ramp runs a whole bit from VSS to the reference, and a second comparator against half the reference makes CLK, which rises half a ramp after each restart. A rising DATA edge restarts the ramp through a 150 ns align pulse, and a trip restarts it through a dump latch held by a timer, so neither form's first-interval state nor a divider exists and nothing toggles. Realigning edges fall near the trips, at the ends of bits, but a realign and a trip both only hold the ramp at VSS, and the ramp restarts after the later of the two. The run latch is set when the delayed DATA rises, which ends START first, and STOP and PD clear it. Every state node is driven by a static gate, the oscillator takes its current from its own branch of the reference (a switch, a filter and the PB diode in bias), and every node has a defined level in power-down. relaxosc holds 91 MOS devices against the landed 54, of which 10 are capacitors (reference taps, timers and latch nodes), and bias holds 13 against 8. FTRIM is centred on the process spread with 32 fixed units: the oscillator bench chose codes 10, 24 and 48 at ss_cold, tt and ff_hot.

Ramp held at the reference at 70 C
   With the dump switch on the latch's own output, the switch began to discharge the ramp before the latch flipped, and at ff, 70 C the trip comparator and the switch settled at the reference with no trip. The switch is now driven through an inverter from the latch's other output, which moves only once the latch has flipped.

Clock pulse at the start of every frame
   With the clock comparator's output held low while idle, its load came up with the rail before its first stage had settled, and CLK rose 190 ns after START. The output is held high while idle, as the comparator powers up, and a foot switch under its gain device keeps that device from leaking in power-down.

Clock after the start later than after a realign
   The first clock of a frame comes 60 to 80 ns later than the one after a realigning edge, because the oscillator's rail and reference come up with the run latch. A second header switched by DATA equalised the two but moved the period by 7 %, because the sources' currents follow the header's drop, so it was removed. The ``clock_edges`` bench takes its reference from a clean realigning edge, and the start's own first rise sets its latency.

Dump timer stuck at mid-rail
   A timer cleared by the latch's own output undid its expiry: as the latch began to clear, the timer reset, and the latch and timer settled at mid-rail with the ramp held. The timer now charges while CLK is low and is cleared when CLK rises half a ramp later, so it charges to the rail and its expiry stands.

Align pulse from a slow falling edge
   In ``clock_edges`` runs before the input had hysteresis, a 1 us falling DATA edge under trap restarted the ramp in some windows, seen as an extra CLK rise half a ramp after the fall. A Schmitt trigger on DATA now makes every internal edge fast.

Timestep too small at trips
   In ``clock_edges`` the new oscillator stopped trap and gear with a timestep too small, Newton failing with every node out of tolerance, as a latch flipped at a trip. Replacing every cmim with an ideal capacitor in the same decks removed every stop (four decks, three settings each), and so did replacing only the ramp's seven cmims or only the other seven; ideal resistors in the reference string did not. Each cmim model holds a 55 mohm series resistor, whose node trapezoidal integration cannot damp. The small capacitors of relaxosc and bias (reference taps, timers, NB, NO and PB) are now PMOS devices in accumulation, the latches' devices are long, so they flip in a few ns, and the dump switch is smaller (15 ns into 7.2 pF). The ramp and its trim units stay cmim. Stops remain, fewer and in other places: in a sign-off run of commit fdd25f1 on this machine the receiver's check stopped at ff_hot sample 2 (74.96 us, in the frame), ``digital_path`` stopped in 4 of 15 checks (tt samples 2 and 5, ss_cold sample 4, ff_hot sample 3), ``clock_edges`` in 3 of 6 runs, and the planted trim-weight fault's frequency-trim run at tt stopped at a start 50 ns after the DATA edge, as the run latch flipped, so the fault was not seen. Every run that finished gave the right clock: no wrong CLK rise in ``clock_edges``, and a wake with the false start aborted in every receiver and ``digital_path`` run that finished, tt sample 2 included. That 2-second case, the faulted frequency-trim deck at tt, FTRIM 31, ran through when any one of these was changed: ideal capacitors for the cmims, run-latch devices 1 um long, a 2 um header, a 1 ns print step, abstol 1e-11 or 3e-12, or chgtol 1e-16; it stopped with KLU, with gmin 1e-10, with pivtol changed and with 2 pF more on IREF. The stop depends on where the steps fall, so single cases do not locate it. About 40 fF of accumulation capacitance on each node of the run and dump latches (commit 429bd48) let the faulted trim run through at all three corners, and the oscillator and frequency-trim rows held; ``clock_edges`` still stopped in 3 of 6 runs.

Check transients run again after a stop
   In the run of ``.ci/run`` on a clean clone of commit 429bd48 the receiver's check stopped at tt sample 1 (72.65 us, as DATA fell at the end of the '1' in bit 3), the false-wake check at tt (59.56 us), and four of fifteen digital-path checks. A rerun of the same deck stops at the same instant, so the stops are deterministic, but any change in the deck (a save list, a stop time) moves them. The receiver bench now runs a check that stops short once more from power-down release with trap at half the maximum step, and then once more with trap at a quarter of it where the deck carries the carrier, or with gear at half of it where it carries none (digital path, ripple); the runs are counted as ``check_retries`` and the run is accepted only if an attempt finishes. A single trap rerun at 50 ns still stopped at tt sample 5 of ``digital_path``; with the gear rerun all five tt samples woke (two of them after reruns). The reruns work round the stops and do not remove them, and ``clock_edges``, which has none, still fails on them.

A realigning edge just after a trip
   In ``clock_edges`` at ss_cold sample 2 (untrimmed period 8.18 us) a realigning edge that came on a trip, shifted 0 or 50 ns from two periods, gave a clock 54 ns late against the reference, in trap and in the trims' gear but not in gear at 2 ns. A trip just before the edge holds the ramp for the dump timer's 150 ns from CLK's fall, which can outlast the 150 ns align pulse by the clock comparator's delay, so the ramp restarts late. An align pulse longer than the dump hold would hide it. The pulse stretcher that replaced the latch (below) lets an align pulse end a dump in progress; in the run of ``.ci/run`` on a clean clone of commit 45bc27b, trap at ss_cold sample 2 gave no wrong rise in these windows, while the trims' gear stopped before reaching them.

A stopped transient is a NaN from one diverged Newton attempt
   The stop of ``clock_edges`` at tt sample 1 (52.69 us into the trap setting, as CLK rose) was cut to a 12-second deck: the same decks, the trap analysis alone, ended at 52.8 us. With ``set ngdebug`` ngspice reports ``non-convergence, node iref is nan`` from its first failing iteration on: the node it names is only the first in its node list, and every node is NaN. Run under gdb with floating-point traps enabled after the models' set-up, the first invalid operation is a logarithm or a square root of a negative number inside the PSP model's evaluation (psp103.osdi), in a different device each time (the hold source, a clock comparator input, a run-latch device, the bias inverter). The solution that the model was evaluated at, read from ngspice's memory at the trap, held CLK at 977 V, dump_n at -3134 V, expired_n at 2788 V and PB at -178 V. Traced iteration by iteration, the attempt that failed (a step of 8.2 ns after the last accepted point, with CLK at 0.07 V and rising) stayed within a volt of the rails for eight iterations while hold, the hold source and expired_n wandered, and the ninth moved the whole oscillator by hundreds of volts. The PSP model as compiled for ngspice limits no junction or gate voltage between iterations, and ngspice 45, after an attempt fails, cuts the step by 8 and starts the next attempt from the last iterate of the failed one (the OSDI devices read the previous iterate, and no predictor resets it). Once one attempt has diverged into NaN no later one can converge, down to a step of 1.25e-19 s, so a single diverged attempt ends the transient.

   How often this happens was measured on the same deck's trap analysis over the whole clock_edges sequence (about 250 us), rerun at 16 values of reltol from 2.55e-4 to 3.4e-4, which keep the circuit and its events and move the steps. Stopped runs out of 16: 4 as built; 4 with a 10 ns maximum step; 2 under gear; 4 and 4 with itl4 of 4 and 6 (itl4 of 100 stopped the single deck at the same instant); 3 with every accumulation capacitor an ideal one; 2 of 8 with every cmim an ideal capacitor; 5 of 8 with ideal resistors in the reference string; 8 with resistors in place of the bias pass switches; 1 with the header shorted; 4 of 8 with 300 fF on the rail; 4 and 8 with rshunt of 1e12 and 1e9; 5 of 8 with abstol 1e-10; 9, 6 and 5 with a slower hold reset, a slower expired inverter and no hold switch; 2 with 40 fF more on CLK, below, tripped_n, expired_n and data_n; and 5 with the dump latch and hold timer replaced by a pulse stretcher. With about one run in four stopping, 16 runs spread by about 1.7, so no change here moved the rate beyond its spread. The stops are therefore a property of ngspice 45's handling of OSDI devices after a failed Newton attempt, met at the fast edges of any circuit here, rather than of one node of the oscillator. The earlier attribution to the cmims' series resistors (above) came from single decks whose stops moved with any change, and the 16-run rates do not support it. The decks, the floating-point trap and the gdb scripts were scratch tools and are not kept.

Dump latch replaced by a pulse stretcher
   The dump latch (ten devices and two capacitors) and its hold timer (seven devices) are replaced by a pulse stretcher: the trip, through an inverter, pulls a 80 fF MIM node to VSS, one pb unit recharges it in about 170 ns, and two inverters turn its recharge into the dump's end. Nothing in the dump path regenerates, and a source follower on the align pulse lifts the stretcher past its threshold, so an align pulse ends a dump in progress and the ramp restarts with the align pulse, which a realigning edge just after a trip needs (see above). The small capacitors of relaxosc and bias are MIM again (the stops do not depend on them, see above), so relaxosc holds 77 MOS devices and bias 10, and the receiver deck 198. Timed on the same machine and day, each beside seven other receiver simulations, the receiver at tt took 1292 CPU seconds on the deck of commit ce3327f and 1146 s on that of 45bc27b, 11 % less for the same 1.14 million check iterations. In ``signoff sim`` runs of the tree committed as 3230bf6, at tt the oscillator rows gave an error of 1.92 % at most (70 C, 1.32 V), a first edge at 0.536 UI and FTRIM code 23, and frequency trim a step of 2.84 %, 31.7 % down and 91.5 % up. ``clock_edges`` at tt, ss_cold and ff_hot with two samples each gave no wrong CLK rise in any setting that ran to its end (all three settings at tt and ff_hot, gear at 2 ns at both ss_cold samples and the trims' gear at sample 1), and stopped in trap at both ss_cold samples and in the trims' gear at sample 2, before the realigning edges of the shifted windows. In the run of ``.ci/run`` on a clean clone of commit 45bc27b (the same oscillator with 300 fF on the run latch, below), ``clock_edges`` ran every setting to its end at tt sample 1, ss_cold sample 1 and both ff_hot samples with no wrong CLK rise; at ss_cold sample 2 trap and gear at 2 ns ran through with none, trap through the shifted windows that had given clocks 54 ns late, and the trims' gear stopped at 119.4 us; at tt sample 2 trap stopped at 220.5 us and the trims' gear at 113.6 us, and gear at 2 ns ran through with none. The oscillator rows in that run: error at most 2.29 % (ff_hot, 1.08 V, 70 C), first edge 0.535 to 0.555 UI, trim step at most 2.86 %, reach 30.3 % down and 86.3 % up, FTRIM codes 8, 23 and 47 at ss_cold, tt and ff_hot; crossings passed.

Run latch set with no input moving
   In the run of ``.ci/run`` on a clean clone of commit 3230bf6, ``digital_path`` at ff_hot sample 1 woke but gave false_start_aborted = 0: the false start raised no START pulse. The check's deck, rerun by hand with the oscillator's nodes saved, showed the run latch flip in one step of 6.4 ns at 37.26 us, 60 ns before DATA rose, with DATA, delayed, STOP and PD all still low: run went from 0 to 0.93 V and idle from 1.32 to 0.13 V, and the oscillator then ran, so the DATA edge found it running and sent no START. Nothing in the circuit drives that flip: the Newton attempt converged on the latch's other state. The same deck flipped the latch with the accumulation capacitors of commit 5733ef2 in place of the 74 fF MIM ones, and did not with 1 um latch devices or with 300 fF MIM capacitors on idle and run. Longer devices would raise the power-down leakage (see below), so the latch's nodes now carry 300 fF each; its regeneration stays a few ns against the 150 ns start pulse. With it all fifteen ``digital_path`` runs woke and aborted the false start (``signoff sim`` on the tree committed as 45bc27b).

Records of the step check and of ten further draws
   Both ran on commit 45bc27b on this machine, at the lowest priority beside and then after CI's run, as the commands of the two make targets run directly after one ``make all``. ``make step-check`` (the receiver at tt, nominal devices, afe extracted, at the chosen step and at half of it): both runs woke, 88.0932 and 88.0928 us after release, with the false start aborted and no check rerun, in 1147 and 2460 CPU seconds (1.14 and 2.49 million check iterations). Each run gave 34 edges of DATA, START, STOP, CLK and WAKE, the same number of each kind in the same order but for the last two: WAKE and STOP, which the correlator drives from the same CLK edge, crossed half VDD 0.1 ns apart in one order at the chosen step and together in the other at half of it, so ``benches/edges.py``, which compares the order strictly, printed same_sequence = 0. Paired in order within each kind, CLK edges moved by at most 7.6 ns, START by 6.5 ns, DATA's rises by 6.4 ns and its falls by 22.1 ns, and WAKE by 0.45 ns. ``make seeds`` (ten mismatch draws at tt from seed 1001, and the nominal run): all eleven woke, 87.89 to 88.20 us after release, and aborted the false start; the check of sample 2 stopped with a timestep too small and finished on its rerun (1865 CPU seconds against 1106 to 1146 s for the others). ``make wake-40`` was started on commit 3230bf6 at the lowest priority beside CI and stopped unfinished when the run latch's capacitors changed. It ran to its end on commit 6a43ff2 (the receiver at tt, nominal, the 40-bit signature with LEN40 high, afe extracted, 100 ns largest step), at low priority beside other simulations: it woke 248.02 us after release, the check stopped once with a timestep too small at 162.37 us and finished on its rerun, and ngspice took 8015 CPU seconds.

A largest step of 5 ns in trims and check
   The stops of the oscillator alone depend on the largest step, not on the circuit. On the clock_edges deck of tt sample 2 (the deck that ``signoff sim`` wrote for commit 6a43ff2), each setting run alone at 16 values of reltol from 2.55e-4 to 3.4e-4 over the whole 284 us sequence: trap stopped in 3 of 16 runs at a 100 ns largest step and in none at 5 ns or 2 ns; gear at trtol 1 stopped in 2 of 16 at 5 ns and in 2 of 16 at 2 ns. Trap at 5 ns also stopped none of 16 on the decks of ss_cold sample 2 and ff_hot sample 1, and none of 16 at reltol 0.85e-4 to 1.15e-4 on the tt deck, 64 runs in all. An oscillator edge comes with no breakpoint, and the failed attempts began on steps of several nanoseconds as an edge started; trap's companion conductance, 2C/h against gear's 1.5C/h, keeps the Jacobian further from singular while a regenerative stage switches, which fits trap stopping less than gear at the same step. The trims and the check now run at a largest step of 5 ns, the trims under trap at their reltol of 1e-4 (they ran gear at 100 ns, chosen when the landed oscillator stopped trap), and the reruns after a stop at half and a quarter of it; a half-step run halves it too. ``clock_edges`` follows the deck: its receiver and trims settings are trap at 5 ns, at reltol 3e-4 and 1e-4. In ``signoff sim`` of the tree committed as 2c6220e, ``clock_edges`` at tt, ss_cold and ff_hot with two samples each ran every setting to its end with no wrong CLK rise (27.6 CPU minutes for the six runs). Side by side on this machine, the receiver at tt nominal took 1203 CPU seconds at 100 ns (1.140 million check iterations) and 1288 s at 5 ns (1.170 million), 7 % more; it woke 88.093 and 88.095 us after release, and ``benches/edges.py`` gave the same 34 edges, largest shift 2.3 ns.

Whole-deck stops at comparator-driven DATA edges
   In the same ``signoff sim`` of 2c6220e, ``digital_path`` met both rows in all 15 runs, but 3 checks (tt sample 2 at 67.38 us, ss_cold sample 1 at 38.70 us, ff_hot sample 2 at 37.31 us) and one fine trim (ss_cold sample 1) finished on their reruns. The ff_hot sample 2 check, cut to its first 40 us with the trims' codes fixed (THR 3, FTRIM 42), stops in 16 CPU seconds at 37.3071 us, as the comparator's gain stage takes N2 from 1.32 to 0.63 V and DATA, its output, rises through 0.78 V while relaxosc's Schmitt trigger on DATA switches (datanmid from 1.13 to 0.49 V). The same short deck ran through at 16 reltol values from 2.55e-4 to 3.4e-4, both at 5 ns and at 2 ns, so at this edge a stop is rarer than one in 16. In ``clock_edges`` DATA comes from a stiff source through 1 kohm and passes the Schmitt trigger in about a nanosecond; here the comparator drives it, so the Schmitt trigger's feedback pair switches from a soft node. No fix is built; the receiver bench's reruns carry these runs, and the pending list says so.

Threshold ratio read in the check transient
   The receiver bench printed the threshold ratio as the trim's one-code DAC step times the codes between the zero code and the trimmed code, over the corner's '1' level (design review R19). It now reads the trimmed idle DETP - DETN before the frame in the check transient, at the corner's supply and temperature, against the '1' level in the same transient. At tt nominal the two differ by nearly two: 0.198 from the codes and 0.366 measured (``signoff sim`` of the receiver at tt on 2c6220e: idle -25.1 mV, '1' level 68.6 mV). An operating point of bias and the afe schematic at tt, stepping THR, gives DETP - DETN of 0.92 mV at code -14 and -23.38 mV at code 1: 1.62 mV a code on average, while single codes move it by 1.16 mV (bit 0 alone) to 3.79 mV (the carry from -1 to 0). The bits are single fingers whose current per width rises with width (see "Binary weights off by up to 37 %"), and the search's step is read where only bit 0 changes, so the codes understate the threshold. The wider fixed source (14 um) likewise carries more than 14 units of bit 0. This bears on the design threshold for -50 dBm and is listed in ``signoff/pending``.

   In the run of ``.ci/run`` on a clean clone of 2c6220e (exit 0 in 46.4 minutes, abbwake SIGNOFF PASS with all 26 rows met), ``clock_edges`` met its row at every corner and sample with no stopped transient. ``make step-check`` on the same commit (the receiver at tt, nominal, afe extracted, at the 5 ns largest step and at half of it) gave the same 34 edges in the same events, largest shift 22.0 ns.

Edges of one correlator clock taken as one event
   ``benches/edges.py`` compared the two runs' edge orders strictly, so WAKE and STOP, which the correlator drives from one CLK edge, read as a different sequence when they crossed 0.1 ns apart in opposite orders. Edges of START, STOP and WAKE that follow one another with no other edge between them are now one event, compared as a set, and shifts are taken between edges paired by signal, direction and count. A DATA or CLK edge between two correlator edges still orders them, and a missing edge in such a pair is still a different sequence (tests/test_edges.py).

Power-down leakage of the rebuilt oscillator
   Measured by an operating point at ff, bcs, 1.32 V, 70 C with PD high, bias and relaxosc alone: the first cut drew 50.9 nA, 32 nA of it through the comparators' gain devices against their idle pull-ups. Foot switches, narrower gates and longer minimum-size devices brought it to 14.4 nA. The landed oscillator drew 28.7 nA in the same run. The Schmitt trigger and the latches at 0.5 um and 1 um raised it to 26.2 nA, because in this process a 0.5 um or 1 um NMOS leaks about three times a 0.2 um one (reverse short-channel effect). With the run latch and the Schmitt trigger back at 0.2 um it draws 19.0 nA, and 19.1 nA with the latch capacitors of commit 429bd48.

Simulation
----------

Trim operating points failed to converge in some mismatch samples
   In the full receiver deck, the operating points of the threshold search aborted at tt sample 2 and at both ss_cold samples (gmin and source stepping failed on the idle oscillator's floating comparator nodes), and the search read garbage. A shunt of a picoampere per volt at every node (``rshunt=1e12``) helped at tt but not at ss_cold. Both trims are now set as a tester sets them, from transients after power-down release with no RF, deciding on DATA and CLK alone: a coarse sweep of the threshold code in steps of 4, then a fine sweep up and back around the change, each code held 1.5 us and DATA strobed at its end. No operating point is taken anywhere in a trim, and the shunt is gone.

XSPICE decks ran at a truncation tolerance of 1
   ngspice lowers trtol to 1 in any deck that holds XSPICE devices, so the receiver decks' ``.options trtol`` had no effect. ``set xtrtol`` sets it instead, and takes whole numbers only (0.375 became 0, and the transient operating point then failed). The check of R3 is therefore made at half the step by limiting the maximum step to half the mean carrier step of the chosen setting.

Trim benches refused at ss_cold and ff_hot
   The offset and frequency_trim benches ran only at 1.2 V and 27 C, where the parts are trimmed, and the sign-off tool refuses a deck that runs at one temperature other than its corner's. Both benches now also run at the corner's own supply and temperature and report the worse figure: the smaller reach, the larger step.

Ripple bench far slower than planned
   Sixty microseconds of 10 MHz ripple with 1 ns edges ran for over 35 CPU minutes at the carrier's truncation tolerance, because the ``trtol`` of 7 on its options line was lowered to 1 by ngspice (see above). The ripple bench now sets ``xtrtol`` to 7, and its ripple source exists only in the ripple run and is held off by its delay through the trims; a pulse source of zero amplitude had set a breakpoint every 50 ns in every receiver run. In CI's run of commit 4255c16 the ripple check still took 1878 to 2228 CPU seconds (0.80 to 0.87 million iterations), because every ripple edge is a breakpoint and the supply step excites the whole deck. Twelve microseconds of the ff_hot check with the ripple on, rerun by hand from that run's deck: trap at xtrtol 7 took 85,805 iterations, gear 99,237, trap at xtrtol 1 136,684, and trap at xtrtol 7 with reltol 1e-3 37,010, with the peak-to-peak differential baseband ripple at 14.08, 14.29, 14.10 and 14.12 mV. The ripple check, which carries no carrier, now runs at reltol 1e-3.

Trim transients stopped with a timestep too small
   In the fine threshold sweep, DATA crosses slowly near the threshold and each rising edge starts the landed oscillator, whose logic races (design review R16). With trap, the fine sweep of tt sample 1 stopped with a timestep too small 75 us into the run. With gear in the trims it ran through, but in CI's run of commit 4255c16 gear stopped the fine sweeps of the ripple run at tt (at 66.7 us) and of the receiver at ff_hot sample 2 (at 73.9 us). The ripple run's stop was rerun by hand from that run's deck and recurs in every run, 95 CPU seconds in: at the end of a 20 ns trip pulse, 18 ns after a rising CLK edge, while the trip latch regenerates, and the last Newton iterations put several resistors outside their model's voltage range. Each of these changes let the same deck run through: the correlator with no outputs, the correlator with no CLK input, its co-simulation output delay at 0.1 ns or 10 ns instead of 1 ns, its output bridge edges at 2 ns instead of 1 ns, or the co-simulation not declared irreversible. No single element is the cause; the stop depends on where the steps fall. The bench now runs a trim transient that stops short once more with trap and then with gear at half the maximum step, each from power-down release with the same pins, counts the retries in its log and prints them as ``trim_retries``, and accepts an aborted analysis only where a retry accounts for it. With the comparator's power-down fix, the receiver at ff_hot stopped its fine sweep at 53.8 us, and the retry with trap ran through. A check transient that stops is not retried, because a rerun would double a receiver run's time. The cause, the oscillator's race, stays open.

KLU did not speed up the carrier
   The rf_step bench's deck (receiver deck at tt, schematic afe) was run twice side by side, once as it stands and once with ``.options klu``: 587.8 and 588.7 CPU seconds, with identical RFIN figures. The matrix solve is not what costs time; the PSP device evaluations are, so the cost of a run follows the number of MOS devices and timepoints. The deck keeps the default solver.

Trim searches lost their vectors
   Vectors made with ``let`` after an ``op`` or ``tran`` live in that analysis's plot and vanish from view at the next one. The searches create their vectors in the const plot and carry results out of each transient through control variables.

A reset restores the deck's temperature
   ``reset`` reloads the circuit at the temperature of its ``.temp`` line, so a trim at 27 C lost its temperature after the first code. Every reset in the trim searches is followed by ``option temp``.

Comparison operators in control statements
   ``<`` and ``>`` inside a ``let`` are read as file redirection. The control scripts use ``lt``, ``gt``, ``le``, ``ge`` and ``eq``.

Layout of the afe core
----------------------

Every PCell landed mirrored at the origin
   ``pya.DTrans(x, y)`` with whole numbers is read as rotation and mirror codes, not a shift. Placements use ``pya.DTrans(pya.DVector(x, y))``.

Floating top plates on the larger capacitors
   The kit's cmim insets its TopMetal1 plate by 0.4 to 0.55 um on larger sizes, so a tab that overlapped the plate edge by 0.54 um missed it and LVS found the top plates unconnected. Every TopMetal1 tab now reaches 2 um into the plate.

Contact errors at tap corners
   Overlapping ptap1 PCells at the ring corners and over the supply rail put contacts off grid. The vertical ring strips stop 0.3 um short of the corners, and drawn Activ, pSD and Metal1 close the gap.

Detector outputs unbalanced between the bus neighbours
   DETP had seven drain taps across the DAC's gate strap against two for DETN, and ran beside the strap while DETN ran beside the tail row: 2.1 fF more to VSS-side nets on DETN, and DETN took 1.2 fF from the tails' NBF line 7 um away. Both stage-1 input gates now have one contact above and one below the pair, VSS shields run on Metal2 2.1 um outside both tracks, and two short DETN stubs at the DAC balance the ground side.

Estimated wire loads failed LVS
   The schematic's wire-load capacitors are ideal elements that no layout can draw. They were removed once the layout existed, and every row is now judged on the extracted afe.

Headroom bench void under a layout fault
   Under the planted fault the extracted netlist keeps only labelled net names, and the bench's probe of PBL voided the run. The stage tails and PBL are now labelled in the top cell.

Correlator co-simulation
------------------------

A 48-bit input vector arrived corrupted
   The d_cosim shim sets input bits with a shift of an ``int``, so bit 47 arrived as bit 15. The wrapper takes two 24-bit vectors.

The shared library came out as a hidden file
   vlnggen names its output after the first ``.v`` file and finds none among ``.sv`` sources. The make rule renames it and checks the order of the wrapper's inputs.

A model library that fails to load is only a message
   ngspice runs on with the outputs held low. ``make cosim-check`` and the receiver bench search the log for it.

False start made no DATA edge
   The receiver bench sent a 1 us burst 20 us after power-down release. The threshold DAC's reference, filtered at 3.8 Mohm and 1 pF behind a 0.6 pF node, reaches its final current only about 25 us after release, so the burst did not cross the rising threshold. The burst now comes 35 us after release, and the bench prints ``false_start_aborted``, which is 1 only when DATA, START, a single CLK edge and then STOP occur between the burst and the frame.

Records
-------

Operating points at ss_cold (finding R2)
   ``make op-table`` (``signoff sim signoff/abbwake.toml op_table --corner ss_cold``) writes the ladder of afe and comparator at ss, 1.08 V, 0 C, code 0 and no RF; doc/op_ss_cold.txt is its output. Tail drain-source voltages: 0.50 V (first stage), 0.63 V (second stage), 0.35 V (comparator); at the code with the lowest detector common mode the first stage keeps 0.44 V. Every tail keeps more than 100 mV.

Detector output capacitances (finding R11)
   From ``signoff extract signoff/afe.toml afe`` (build/extracted/afe.spice), summing every capacitor with DETP or DETN at one end by the net at the other, and leaving out the 4.01 fF between DETP and DETN: to VDD-side nets (VDD, PBL, MIDP, MIDN) DETP has 2.353 fF and DETN 2.203 fF, a difference of 0.150 fF; to every other net (VSS, DGF, GD, GR, NBF, the tails, DG and the DAC's switch nodes) DETP has 39.130 fF and DETN 39.080 fF, a difference of 0.050 fF. Both are within 0.2 fF. Counting the load resistors' body nets on the VDD side instead gives 0.146 and 0.054 fF.

Integration step of the carrier (finding R3)
   ``make rf-step`` now runs inside the receiver deck itself, with the correlator, bias, the extracted afe, the comparator and the oscillator, at tt with -44 dBm from 0.5 us, and takes RFIN's amplitude from its rms over 1.2 to 1.496 us. At ``xtrtol`` 1 the mean carrier step is 34.0 ps and RFIN is 36.5 mV peak (19.2 dB above the source's open-circuit voltage); halving the step moves RFIN by -0.04 dB, and the transient is 0.07 dB below AC. At ``xtrtol`` 2 (43.5 ps) the figures were -0.14 and -0.22 dB, so 2 misses the AC half of the check by 0.02 dB, and the carrier runs at 1. Earlier, on the schematic afe with the match for the schematic core, ``xtrtol`` 3 gave 50 ps, -0.15 and -0.23 dB, and 2 gave 43 ps, -0.11 and -0.18 dB. Because ``xtrtol`` takes whole numbers only, the carrier's step is now set by reltol at ``xtrtol`` 1. One microsecond of carrier at tt in the receiver deck of CI's run of 4255c16, rerun by hand: reltol 1e-4, 1.5e-4, 2e-4 and 3e-4 gave mean steps of 34.0, 39.2, 43.7 and 50.3 ps, RFIN rms 25.69, 25.63, 25.56 and 25.43 mV against 25.83 mV at a 17 ps maximum step, and 107, 94, 81 and 70 thousand iterations. Reltol spreads the step evenly over the carrier period, where ``xtrtol`` 2 had let it grow at the slow phases. ``make rf-step`` at reltol 3e-4 (run of this design at tt, afe extracted): mean step 50.3 ps, RFIN 35.97 mV peak, halving the step moves it by -0.12 dB, and the transient is 0.17 dB below AC, both within 0.2 dB. The receiver and false-wake checks run at reltol 3e-4; the trims, which carry no carrier, keep 1e-4, and the ripple check runs at 1e-3.

Edge sequence at half the step (finding R16)
   ``make step-check`` was run on commit b8034fb (receiver at tt, nominal, afe extracted). The run at the chosen step woke 87.97 us after release, aborted the false start, and took 2302 CPU seconds of check (1.14 million iterations). The run at half the step (reltol 3.75e-5 in the check) shared the machine with a CI run and was stopped by the bench's 150-minute limit after 70 CPU minutes, so no edge comparison was made. The oscillator's race stays open.

Cost of the receiver deck (findings R4 and R8)
   The receiver deck now holds 152 MOS devices with the afe extracted (bias 8, afe 69, comparator 13, relaxosc 54, two kit buffers 8); with the afe as a schematic it holds 43 afe instances instead of 69. The landed deck held 126. Measured on the same kind of reduced deck, an iteration costs 1.3 ms with the afe extracted and 1.0 ms with its schematic, both under load. The landed receiver, false-wake and ripple benches were rerun at tt side by side on this machine (three at once, with up to five other simulations beside them on 8 cores): 2948, 1549 and 2641 CPU seconds. In CI's run of the new deck (eight to eleven simulations on 8 cores) the false-wake run at tt took 50 s of trims and 1674 s of check, and the ripple run at tt 53 s and 1985 s; the receiver at tt took 50 s and 3563 s (1.75 million iterations in the check). The trims from transients cost about 50 s, where the landed operating points cost several minutes, and the ripple run's own truncation tolerance now takes effect. The carrier's truncation tolerance stays at 1 (see R3), and the extracted afe adds 26 MOS devices, so a receiver run costs about 1.2 times the landed one (3613 against 2948 CPU seconds, under heavier load), not the 60 % asked; this is listed in ``signoff/pending``. ``.ci/run`` on a clean clone took 71 minutes of wall time on 8 cores (4239 s, with two niced simulations of the step check beside it), of which the specification table took 64 minutes. With the start-up path and the comparator's hold the deck holds 173 MOS devices (bias 8, afe extracted 87, comparator 16, relaxosc 54, two kit buffers 8). In CI's run of commit 4255c16 on a clean clone, with two further receiver-deck simulations beside it, the receiver's check at tt took 4203 CPU seconds and 1.75 million iterations, the false-wake check at tt 1696 s and the ripple check at ss_cold 2228 s; the trims took 30 to 56 s each. That CI run took 117 minutes of wall time (exit 0), of which the specification table took 97 minutes and the faults 15 minutes; the model bench and its planted fault add about 45 CPU minutes. One microsecond of carrier in the receiver deck at tt, rerun by hand from that run's deck, took 29,400 timepoints and 107,000 Newton iterations (3.6 a timepoint) at reltol 1e-4; neither reltol 1e-3 at the same step nor abstol 1e-10 or vntol 1e-5 lowered the iterations a timepoint, and ``perf`` put about 70 % of the time in the PSP model's evaluation and its maths library. Outside the carrier the deck is cheap: the first 36 us of the check, with PD release and no burst, took 1,518 iterations. A receiver run therefore costs its 16 us of carrier, times the iterations a microsecond, times the devices. With the carrier at reltol 3e-4 (see the record of R3), CI's run of commit b8034fb on a clean clone gave receiver checks of 2606 to 2737 CPU seconds (1.11 to 1.17 million iterations) and false-wake checks of 1244 to 1250 s, with nine simulations on 8 cores; the ripple check at tt at reltol 1e-3 took 841 s beside five other simulations. The receiver's check is thus about 0.9 of the landed receiver's 2948 s, not the 0.6 asked. In that run the specification table took 64 minutes (3828 s), against 97 minutes in the run of 4255c16. In CI's run of commit 73a3622 on a clean clone, alone on the machine, the receiver checks took 2442 to 2581 CPU seconds (1.12 to 1.17 million iterations), the false-wake checks 1111 to 1203 s and the ripple checks 762 to 814 s; the specification table took 57 minutes (3436 s), the faults 13 minutes, and the whole of .ci/run 73.5 minutes (4407 s).
