Design review
=============

The plan was reviewed before design work began, against the specification alone, and again after the logic plan changed. Each row gives the failing case that the review showed, its severity, the fix taken into the plan and the test or run that covers it. A covering run that comes with a part not yet built is named by its key in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The RX divider starts on the first delayed edge after its reset release, so a model trained from code 0 and a transistor deck started at the trained code frame words differently, and the model's slip makes half the bits wrong.
     - high
     - The lane's compare searches the whole-UI alignment itself and prints it. The lane deck releases the divider's reset midway between two delayed clock edges. Equal latency of model and transistors is no longer claimed.
     - ``lane`` prints ``alignment_bits``. ``make lane-reset-shift`` runs the typical lane with the release moved by 0.5 ns. The model's predicted offset waits for ``link_model``.
   * - R2
     - The termination holds the receiver input at the replica's trip point, so receiver-to-replica mismatch is input offset and splits the two thresholds. A 40 mV offset on a 40 mV hysteresis reads 80 mV on one polarity and 0 mV on the other.
     - high
     - Each polarity is budgeted as a window: the weaker at least 1.5 times the wrong-polarity noise, the stronger at most 80 mV, worst of 30 samples. NMOS W x L of at least 0.5 um2 in receiver and replica, side by side.
     - ``receiver`` prints ``set_mv``, ``reset_mv``, ``min_pulse_mv`` and ``immunity_mv``. The project row ``rx_immunity`` holds immunity at slow and fast over 30 samples. The model run with the worst clock-receiver sample waits for ``link_model``.
   * - R3
     - Every edge pushes vdd_tx x Cc of charge into the bias node, which a 10 pF decap turns into an 89 mV step at slow, half of a 180 mV pulse.
     - high
     - At least 60 pF of thin-oxide MOS decoupling on each termination's bias. Pulse responses are taken with the real termination.
     - ``make termination`` prints the bias excursion and the smallest pulse for 1010 and PRBS7 at each corner.
   * - R4
     - The delay span exceeds one UI, so the pass map repeats or is cut. The midpoint of the first and last passing codes lands on a failing code for most skews.
     - high
     - The code is the centre of the longest bounded passing run, with an estimated centre for a cut eye (see the logic plan).
     - Forced pass-map cases in the logic bench and the model at fast with the skew swept, under ``logic`` and ``link_model``.
   * - R5
     - A delay-code write from 31 to 32 flips six bits that can resolve on different RX edges and apply code 0 for a word clock, leaving a runt clock phase. A dead forwarded clock stops every RX time-out.
     - high
     - Multi-bit fields cross with a hold-and-toggle handshake, the applied code steps one LSB per word clock, counters return as snapshots and an APB-clock watchdog flags a training without progress.
     - ``delay_line`` with the code stepped while the clock runs prints the shortest clock phase. The synchroniser and dead-clock cases wait for ``logic``.
   * - R6
     - A slip that rotates one word passes a repeating alignment word and fails PRBS traffic. The PRBS checker passes a bit stuck at 0.
     - high
     - The slip selects bits from previous and current words, the checker sits after the slip and counts a run of 8 equal bits as an error, and the alignment pattern does not repeat every word.
     - Slip and stuck-bit cases in the logic bench, under ``logic``.
   * - R7
     - Kit flops as samplers have 96 to 136 ps of setup plus hold at slow, against 40 ps budgeted.
     - high
     - A custom sense-amplifier sampler with one aperture criterion in bench and model.
     - ``make aperture`` sweeps data against clock at slow for both edges and both polarities.
   * - R8
     - The plan's driver, Cc, pads and 3 dB line give about 200 mV and 200 ps at the RX pad, not 250 mV and 120 to 150 ps.
     - medium
     - The signal budget is read from the channel bench, and the receiver's delay is measured with the channel's pulse shape. The 150 ps pulse serves the sensitivity row only.
     - ``make channel`` prints peak, half-height width and the tail one UI later with the real driver and termination.
   * - R9
     - About 1,500 PSP devices with six coupled ladders may need 3 to 6 CPU seconds a bit.
     - medium
     - The lane simulates about 200 bits, uses compact flops, and loads the clock buffer with one real sampler and a capacitor for the other fifteen.
     - ``lane`` prints the simulated bits, time points per bit and CPU seconds per bit from ngspice's own statistics.
   * - R10
     - The clock's transition density is twice the data's, so its mux and driver need about 3.2 mW, not 2.5 mW.
     - low
     - The energy table is corrected and the lane reports the TX and RX supplies apart.
     - ``lane`` prints ``tx_power_mw`` and ``rx_power_mw``.

Logic plan review
-----------------

The second review read the plan and the specification and found the first three rows. The logic plan was changed for them, and the changed plan was reviewed again with concrete cases worked through small models of the slip window, the marker and the code choice, which gave the remaining rows. The logic is not built, so every row is covered by a case under the ``logic`` key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The compute die sends and the chiplet receives, with only data lines and the clock between them. With one logic top the pattern changes on cue in the model, but on two dies nothing tells the TX to leave PRBS7, so the slip search times out.
     - high
     - Two tops, ``tx_top`` and ``rx_top``, each with its own registers and joined only by the modelled lines. Firmware steps both ends and switches the TX pattern between the sweep and the slip search.
     - ``logic_case_two_dies``
   * - L2
     - With slip 0 to 15 over one previous word, a bit whose frame starts at position 15 and a bit one UI later at position 0 of the next word both look aligned but leave in different word clocks.
     - high
     - A 48-bit window of two previous words and the current one, slip 0 to 31, slips set from one common snapshot. Skewed bits are tested at all sixteen divider start phases.
     - ``logic_case_slip_window``
   * - L3
     - The applied code moves one LSB per word clock but settles for 16, so retraining from code 40 counts code 0 at code 24 and picks the centre of a false run.
     - high
     - The settle count starts only when the applied code equals its target, in the sweep and before the slip search. A retraining case starts from code 63.
     - ``logic_case_settle``
   * - L4
     - A whole marker fits at window start 32 as well, so a first snapshot with every marker at 32 flags every bit as misaligned (about 4 % of skew and phase cases).
     - medium
     - A snapshot qualifies only when every live marker starts within 0 to 31.
     - ``logic_case_slip_window``
   * - L5
     - A pattern that repeats every 32 UI lets a lagging bit take its previous marker and arrive 32 UI early with no flag.
     - medium
     - Fill, marker, fill: the pattern repeats every 48 UI exactly, with the marker unique among its cyclic shifts.
     - ``logic_case_slip_window``
   * - L6
     - A marker that PRBS7 can contain lets a TX that never switches give a silent wrong slip when few bits are live.
     - medium
     - The marker holds a run of eight equal bits, which PRBS7 never has.
     - ``logic_case_two_dies``
   * - L7
     - One bit error in a fill word can place a false marker.
     - low
     - At least three bits of distance between the marker and every other shift, and the slips are confirmed one period later.
     - ``logic_case_slip_window``
   * - L8
     - The plan's second code rule (half a UI from the failing run) can never fire, because two edges of the same kind always enclose a bounded run, so every cut eye fell to the end-run rule, 105 ps from the eye edge in the worst phase at fast.
     - medium
     - The second rule is dropped. A cut eye's code is placed in the longer end run at the mean of its two bounds from the failing run, and a status bit marks the estimate.
     - ``logic_case_code_choice``
   * - L9
     - The maps of several bits and the empty cases were undefined: two live bits with no common passing code, or no live bit at all, finished training without a failure.
     - low
     - The code is chosen on the AND of the live bits' maps. An empty map or no live bit is a training failure with its own status bit.
     - ``logic_case_code_choice``
   * - L10
     - One live bit that never shows a marker makes the whole search time out with no bit named.
     - low
     - At the time-out every live bit whose marker was never seen is flagged.
     - ``logic_case_slip_window``
   * - L11
     - The watchdog's limit and progress signal were not given, and a healthy sweep completes no phase for 17,598 word clocks.
     - low
     - A heartbeat toggled at each code step and slip snapshot, with a limit register on the APB clock.
     - ``logic_case_dead_clock``
   * - L12
     - A dead data bit with a live clock is only flagged at the end of the sweep and never times out, which the dead-lane case asks for.
     - low
     - The bench's dead-lane cases end on a time-out: a dead forwarded clock by the watchdog and a TX stuck in PRBS7 by the slip time-out.
     - ``logic_case_dead_clock``
