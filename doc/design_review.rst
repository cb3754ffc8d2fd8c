Design review
=============

The plan was reviewed before design by reading and calculation, against the specification and the plan alone. Each finding below is a case that fails the plan as first written, with its fix and the run that covers it. A second set of cases (S1 to S3) came from a later reading of the plan and the specification. Cases R8 to R16 came from reading the first landed receiver, rerunning its benches, and a reading of the revised plan, and cases R17 to R26 from the drawn receiver and the plan revised after it. Case S4 came from the receiver runs at ss_cold on the extracted afe.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A settling glitch after power-down release starts a frame, the first mismatch asserts STOP, and nothing but PD clears it, so the frame at 50 us is never checked.
     - high
     - The oscillator sends START on a rising DATA edge while idle; START clears the correlator's index, count and STOP, and the run latch is set-dominant while START lasts.
     - Logic bench case ``aborted_then_valid``; in the receiver bench, the 1 us false start 35 us after release starts a frame that the first-sample rule aborts, and the frame at 50 us still wakes the part (figure ``false_start_aborted``). The comparator now holds DATA low for about 20 us after release, so settling no longer pulses DATA (design notes).
   * - R2
     - Cascaded NMOS pairs with moderately inverted PMOS diode loads leave the second tail below 0 V at ss, 1.08 V, 0 C.
     - high
     - rhigh detector loads with a 0.25 V drop; PMOS bleed sources carry three quarters of each baseband branch so the diodes stay in weak inversion.
     - Operating-point table at ss_cold (design notes); every receiver row at ss_cold.
   * - R3
     - Gear integration, or trapezoidal integration at a coarse step, detunes the L-match by 1.3 to 8.8 dB.
     - high
     - Trapezoidal integration in every deck that carries the carrier, with the step set by truncation-error control at a tolerance where halving the step moves RFIN by at most 0.2 dB.
     - Step-halving and transient-against-AC runs of RFIN at tt (design notes).
   * - R4
     - The receiver runs did not fit the time budget of CI.
     - high
     - Budget from the counted deck; RF steps only while the carrier is on; the CI signature 10010010; seven receiver runs in one wave.
     - Device count and CPU time of the receiver bench (design notes).
   * - R5
     - A six-bit threshold trim in the comparator could not reach 4 sigma of the offset.
     - high
     - THR[6:0] in two's complement, current injected at the detector outputs, 32 um\ :sup:`2` detector and first-stage pairs.
     - ``offset`` bench and the goal ``threshold_trim_sigmas``.
   * - R6
     - A threshold made in the comparator rose with temperature while the square-law '1' level fell.
     - medium
     - A threshold current from IREF at the detector loads, flat with temperature, at about 0.42 of the typical '1' level.
     - Threshold ratio printed by the receiver bench at every corner and sample.
   * - R7
     - The frequency trim's range and step contradicted each other.
     - low
     - A fixed capacitor of 34 to 38 units plus six binary-weighted units.
     - ``frequency_trim`` bench; ``oscillator_error`` at ff_hot.
   * - S1
     - With TOL of 1 or more, a DATA glitch shorter than half a bit before a valid frame is sampled as 0 but does not stop the check, so the frame's bits are compared with the wrong signature bits and WAKE never comes.
     - high
     - STOP is asserted whenever the first sample of a frame is 0, whatever TOL is.
     - Logic bench cases ``glitch_tol1`` and ``glitch_tol7`` (signature 10110100).
   * - S2
     - The ripple bench reported only WAKE, so supply ripple that made DATA chatter, or a single DATA pulse that only a larger TOL would turn into a wake, passed unseen.
     - medium
     - The ripple bench reports a wake for any rising DATA edge once the receiver has settled with the ripple applied.
     - ``ripple`` bench (figures ``wake`` and ``data_edges``).
   * - S3
     - The order of the signature pins was not defined, so a user could tie SIG in the reverse of the RTL's order and never wake.
     - high
     - SIG[0] is compared with the first received bit in both modes; the benches use the signature 10010010, which is not a palindrome.
     - Logic bench cases ``valid_8`` (SIG[7:0] = 8'b01001001), ``reversed_8`` and ``reversed_40``; the port table in the README.
   * - R8
     - Every receiver deck holds XSPICE devices, so ngspice ran it at a truncation tolerance of 1 whatever ``.options`` said; a zero-amplitude ripple source set a breakpoint every 50 ns; CI used about 100 of its 120 minutes.
     - high
     - ``set xtrtol`` 1 and the carrier's checks at reltol 3e-4, the loosest setting that passes the check of R3 in the receiver deck itself (``xtrtol`` takes whole numbers only); the ripple source exists only in the ripple run and is held off through the trims, and the ripple check, which carries no carrier, runs at reltol 1e-3.
     - ``make rf-step`` (figures in the design notes); CPU time of the receiver, false-wake and ripple runs against the landed ones, and CI's wall time, in the design notes.
   * - R9
     - Trim searches on operating points of the whole receiver failed or landed in a false state on the idle oscillator's latch at ss_cold and in some mismatch draws, and gave no figure.
     - high
     - Both trims are set from transients after power-down release with no RF, deciding on DATA and CLK alone, as a tester does.
     - Every receiver-deck row at every corner and sample; ``make seeds`` (ten further draws at tt, design notes).
   * - R10
     - The false start at 20 us came before the threshold had settled, so it made no DATA edge and the frame-abort path rested on a settling glitch.
     - medium
     - The false start is sent 35 us after release, once the threshold has settled.
     - The receiver bench's figure ``false_start_aborted``: DATA, START, one CLK edge and STOP between the false start and the frame.
   * - R11
     - PSRR margin of 0.5 dB before wiring, and the wires from DETP and DETN to the threshold DAC were never extracted.
     - high
     - The DAC is drawn inside afe beside the detector loads; its balancing dummy is built like the code bits (see the design notes), which raised the schematic's worst margin to 45.6 dB; DETP and DETN capacitances to VDD-side and VSS-side nets matched within 0.2 fF.
     - ``baseband_psrr`` on the extracted afe; the extracted capacitances in the design notes.
   * - R12
     - With seven bits and the design threshold at 28 codes, the search could cancel offsets of only 36 codes on one side, about 4 sigma, while the offset bench reported 6.4 sigma.
     - high
     - The DAC step is doubled, so the design threshold is 14 codes and 50 codes remain on the smaller side; the offset bench measures the reach from the code where the DAC is balanced.
     - ``offset`` bench and the goal ``threshold_trim_sigmas``.
   * - R13
     - A search on DATA alone gives an integer crossing and no step in millivolts, and adds the comparator's hysteresis.
     - medium
     - THR is the mean of the code at which DATA falls as the code climbs and the code at which it rises as the code falls back, plus 14; DETP minus DETN is read at the codes either side of the change in the same transient.
     - Figures ``thr_step_mv`` and ``threshold_ratio`` of the receiver bench at every corner and sample.
   * - R14
     - Model agreement in the limiter cannot see a wrong conversion gain, and noise and signal were compared at two nodes.
     - medium
     - Noise referred to the detector output through the chain's gain at the crossing; a project row compares the model's detector '1' level with the transistors'.
     - The model bench: the row ``model_agreement`` and the project row ``detector_level_agreement``.
   * - R15
     - ``make receiver`` ran three simulations where the README promised one.
     - low
     - ``make receiver`` runs the nominal receiver at tt alone (``--samples 0``).
     - The Makefile and the README.
   * - R16
     - At a truncation tolerance of 3 the landed oscillator sent a CLK edge 40 ns after START, and at 5 its run latch dropped during the valid frame: its logic raced.
     - high
     - The oscillator is rebuilt with static logic and a defined idle state: a whole-bit ramp whose clock is a second comparator at half the reference, a run latch set by the delayed DATA edge, and a pulse stretcher that holds the dump with no latch (design notes). Stopped transients are each one Newton attempt that diverged into NaN in the PSP model, from which ngspice 45 does not recover (design notes); trims and check run trap at a largest step of 5 ns, at which the oscillator alone stopped in none of 64 runs, while the whole receiver deck still stops at some comparator-driven DATA edges (listed in ``signoff/pending``). The receiver bench runs a trim or check transient that stops short once more, and twice for a check.
     - The project rows ``clock_edges``, ``digital_path_wake`` and ``digital_path_false_start``; ``make step-check``, run on commit 45bc27b (design notes); ``benches/edges.py`` now takes the correlator's edges from one CLK edge as one event, and ``make step-check`` on commit 2c6220e, at the 5 ns step, gave the same 34 edges at half the step (largest shift 22.0 ns).
   * - R17
     - The landed oscillator realigned on falling DATA edges of 200 ns to 1 us and changed its clock with the integration method; its divider's master was a capacitor and CLK was held by a weak keeper.
     - high
     - A Schmitt trigger on DATA, an align pulse from the rising edge and a bias-charged delay, and every state node driven by a static gate.
     - The project row ``clock_edges`` (falling edges of 1 ns, 100 ns and 1 us at three phases, three integration settings, tt, ss_cold and ff_hot with two samples each).
   * - R18
     - A 5 ns CLK pulse during the comparator's switching lost the wake at tt sample 2.
     - high
     - The oscillator has its own branch of the reference in bias (switch, filter and PMOS diode), and its clock is a comparator output that no other state drives.
     - The project rows ``digital_path_wake`` and ``digital_path_false_start`` (five samples a corner); every wake row.
   * - R19
     - The printed threshold ratio mixes the trim's DAC step with the corner's '1' level.
     - medium
     - The receiver bench reads the trimmed idle DETP - DETN before the frame in the check transient, at the corner's supply and temperature, against the '1' level in the same transient. At tt it reads 0.366 where the codes gave 0.198, because the DAC's bits carry more current per width the wider they are (design notes); that defect is listed in ``signoff/pending``.
     - The receiver bench's ``threshold_ratio`` at every corner and sample; tests/test_receiver.py (a known idle level, and a ratio that differs from the codes').
   * - R20
     - -50 dBm lies below the design threshold, and the missed stretch row was not on the pending list.
     - medium
     - The design threshold set for -50 dBm belongs to the threshold's rework; the missed stretch row is listed with its figure.
     - ``signoff/pending`` (``detection_probability``).
   * - R21
     - CI took 73.5 minutes on the machine that ran it against 15 on a faster one.
     - medium
     - CI's wall time is recorded with each run; the short benches are sized by count of events and samples.
     - The README's results section.
   * - R22
     - After a 27 C trim the detector pair's offset returns with temperature and eats a low threshold.
     - high
     - Belongs to the threshold's rework for -50 dBm; today's threshold of 14 units is unaffected.
     - Not built; listed in ``signoff/pending``.
   * - R23
     - At -30 dBm a stretched '1' against a low threshold reads the next '0' as '1'.
     - high
     - Belongs to the threshold's rework for -50 dBm, with the second false-wake pair.
     - Not built; listed in ``signoff/pending``.
   * - R24
     - A digital-path bench driven by ideal sources at the comparator's inputs hid R18.
     - high
     - The ``digital_path`` bench keeps the extracted afe and pulls the frame from DETN as a current with the carrier's own envelope, at each corner's '1' level.
     - The project rows ``digital_path_wake`` and ``digital_path_false_start``.
   * - R25
     - In the half-bit form every realigning edge lands on a trip, and a clock bench without XSPICE runs at another trtol.
     - high
     - The whole-bit ramp with a clock comparator: realigning edges still fall near the trips, at the ends of bits, but a trip and a realign both only dump the ramp and nothing toggles, and an align pulse ends a dump in progress (the pulse stretcher of the design notes). The clock bench sets trtol 1 itself and prints it.
     - The project row ``clock_edges``: realigning edges swept 250 ns either side of two periods in 50 ns steps.
   * - R26
     - A frame slipped by the false start still wakes, because 10010010 repeats every three bits.
     - medium
     - The receiver and digital-path benches send 10010100, and ``false_start_aborted`` is a row of the project's own configuration.
     - The project rows ``false_start_aborted`` and ``digital_path_false_start``; a test that the signature does not repeat at three bits.
   * - S4
     - At ss, 1.08 V, 0 C, the afe's bias filters and gate-bias networks, charged by about 50 nA, took about 60 us to settle after power-down release, so the trims found no clock after their 30 us wait and a frame 50 us after release met an unsettled threshold.
     - high
     - A timer in afe holds BOOST for 9 to 12 us after release, bypassing the bias filters and giving the detector's gate bias and the DAC reference five times their current; the DAC filter resistor is cut to 0.28 Mohm (design notes).
     - The project row ``threshold_settling`` (``startup`` bench, threshold within 5 % of its final value 48 us after release at every corner); every receiver-deck row at ss_cold.
