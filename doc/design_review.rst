Design review
=============

The plan was reviewed before design work began, against the specification alone, and again after the logic plan changed. Each row gives the failing case that the review showed, its severity, the fix taken into the plan and the test or run that covers it. A covering run that comes with a part not yet built is named by its key in ``signoff/pending``, and one not yet made is said to be not run.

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
     - ``lane`` prints ``alignment_bits``. ``make lane-reset-shift`` runs the typical lane with the release moved by 0.5 ns. The lane holds the alignment to a window worked out from the launch, the reset release and the block latencies, and fails outside it. Beside it, the lane prints the alignment that the model predicts from its own data delay, driver input to latch output, in the same sum.
   * - R2
     - The termination holds the receiver input at the replica's trip point, so receiver-to-replica mismatch is input offset and splits the two thresholds. A 40 mV offset on a 40 mV hysteresis reads 80 mV on one polarity and 0 mV on the other.
     - high
     - Each polarity is budgeted as a window: the weaker at least 1.5 times the wrong-polarity noise, the stronger at most 80 mV, worst of 30 samples. NMOS W x L of at least 0.5 um2 in receiver and replica, side by side.
     - ``receiver`` prints ``set_mv``, ``reset_mv``, ``min_pulse_mv`` and ``immunity_mv``. The project row ``rx_immunity`` holds immunity at slow and fast over 30 samples. ``make review-clock-receiver`` trains the slow model with the clock receiver at the widest set-reset split of each sign among the 30 slow samples: margin 0.750 UI (sample 3) and 0.731 UI (sample 22) against 0.742 UI with the parameter file's thresholds (model estimate, see the bench results). On the drawn receiver, ``signoff/rx.toml`` holds the sensitivity over 30 samples at slow on the extracted netlist (64.6 mV, run ``signoff``). The receiver's input inverter is drawn as one column of six fingers in one orientation. The replica in ``rx_termination`` is not drawn, and the datasheet's floorplan places it across the pad from the receiver, a few tens of micrometres away.
   * - R3
     - Every edge pushes vdd_tx x Cc of charge into the bias node, which a 10 pF decap turns into an 89 mV step at slow, half of a 180 mV pulse.
     - high
     - At least 60 pF of thin-oxide MOS decoupling on each termination's bias. Pulse responses are taken with the real termination.
     - ``make termination`` prints the bias excursion and the smallest pulse for 1010 and PRBS7 at each corner.
   * - R4
     - The delay span exceeds one UI, so the pass map repeats or is cut. The midpoint of the first and last passing codes lands on a failing code for most skews.
     - high
     - The code is the centre of the longest bounded passing run, with an estimated centre for a cut eye (see the logic plan).
     - ``logic`` bench: the ``code_choice`` cases on forced maps (split at both ends, two full eyes, a run touching 63 only, three eyes, no common passing code) and the model case ``eye_position`` on the hand-written line, with the data moved against the clock in tenths of a UI. ``make review-skew`` trains the fast model with the forwarded clock moved 0 to 450 ps against the data in 50 ps steps. Every step passes with 0.791 to 0.805 UI of margin, five of them on an estimated centre (model estimate, see the bench results).
   * - R5
     - A delay-code write from 31 to 32 flips six bits that can resolve on different RX edges and apply code 0 for a word clock, leaving a runt clock phase. A dead forwarded clock stops every RX time-out.
     - high
     - Multi-bit fields cross with a hold-and-toggle handshake, the applied code steps one LSB per word clock, counters return as snapshots and an APB-clock watchdog flags a training without progress.
     - ``delay_line`` with the code stepped while the clock runs prints the shortest clock phase. ``logic`` bench: the ``code_crossing`` cases with a synchroniser that resolves each bit a cycle early or late at random (no code move larger than one LSB), the ``watchdog`` cases and the model cases ``synchroniser`` and ``dead_clock``.
   * - R6
     - A slip that rotates one word passes a repeating alignment word and fails PRBS traffic. The PRBS checker passes a bit stuck at 0.
     - high
     - The slip selects bits from previous and current words, the checker sits after the slip and counts a run of 8 equal bits as an error, and the alignment pattern does not repeat every word.
     - ``logic`` bench: the ``bit_slip`` cases for every slip 0 to 31 with PRBS after the slip, the checker on stuck-low and stuck-high bits, and the model case ``stuck_bit``.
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

The second review read the plan and the specification and found the first three rows. The logic plan was changed for them, and the changed plan was reviewed again with concrete cases worked through small models of the slip window, the marker and the code choice, which gave the remaining rows. Each row is covered by cases of the ``logic`` bench, which runs the Icarus and Verilator benches of ``tests/logic`` and the link model's closed-loop cases.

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
     - ``logic`` bench: the link cases over ideal lines, the training-code cases and the model case ``two_dies``, in which firmware writes PRBS7, the alignment pattern and traffic to the TX port.
   * - L2
     - With slip 0 to 15 over one previous word, a bit whose frame starts at position 15 and a bit one UI later at position 0 of the next word both look aligned but leave in different word clocks.
     - high
     - A 48-bit window of two previous words and the current one, slip 0 to 31, slips set from one common snapshot. Skewed bits are tested at all sixteen divider start phases.
     - ``logic`` bench: ``link_slip_window_all_phases`` (48 skew and start-phase cases) and the model case ``slip_window`` (all sixteen frame positions).
   * - L3
     - The applied code moves one LSB per word clock but settles for 16, so retraining from code 40 counts code 0 at code 24 and picks the centre of a false run.
     - high
     - The settle count starts only when the applied code equals its target, in the sweep and before the slip search. A retraining case starts from code 63.
     - ``logic`` bench: ``sequencer_settle_from_63``, ``sequencer_settle_at_target`` and the model case ``settle``, which retrains from code 63.
   * - L4
     - A whole marker fits at window start 32 as well, so a first snapshot with every marker at 32 flags every bit as misaligned (about 4 % of skew and phase cases).
     - medium
     - A snapshot qualifies only when every live marker starts within 0 to 31.
     - ``logic`` bench: ``link_slip_window_all_phases`` and the model case ``slip_window``.
   * - L5
     - A pattern that repeats every 32 UI lets a lagging bit take its previous marker and arrive 32 UI early with no flag.
     - medium
     - Fill, marker, fill: the pattern repeats every 48 UI exactly, with the marker unique among its cyclic shifts.
     - ``logic`` bench: ``link_slip_window_all_phases`` and the model case ``slip_window``.
   * - L6
     - A marker that PRBS7 can contain lets a TX that never switches give a silent wrong slip when few bits are live.
     - medium
     - The marker holds a run of eight equal bits, which PRBS7 never has.
     - ``logic`` bench: ``link_tx_stuck_in_prbs7``, ``link_one_live_bit_on_prbs7`` and the model case ``two_dies``.
   * - L7
     - One bit error in a fill word can place a false marker.
     - low
     - At least three bits of distance between the marker and every other shift, and the slips are confirmed one period later.
     - ``logic`` bench: ``link_bit_errors_during_search``.
   * - L8
     - The plan's second code rule (half a UI from the failing run) can never fire, because two edges of the same kind always enclose a bounded run, so every cut eye fell to the end-run rule, 105 ps from the eye edge in the worst phase at fast.
     - medium
     - The second rule is dropped. A cut eye's code is placed in the longer end run at the mean of its two bounds from the failing run, and a status bit marks the estimate.
     - ``logic`` bench: the ``code_choice`` cases on forced maps, the sequencer's estimated-centre case and the model case ``eye_position``.
   * - L9
     - The maps of several bits and the empty cases were undefined: two live bits with no common passing code, or no live bit at all, finished training without a failure.
     - low
     - The code is chosen on the AND of the live bits' maps. An empty map or no live bit is a training failure with its own status bit.
     - ``logic`` bench: ``code_choice_no_passing_code`` and the sequencer's no-common-code, no-live-bit and dead-bit cases.
   * - L10
     - One live bit that never shows a marker makes the whole search time out with no bit named.
     - low
     - At the time-out every live bit whose marker was never seen is flagged.
     - ``logic`` bench: ``link_one_bit_without_marker``.
   * - L11
     - The watchdog's limit and progress signal were not given, and a healthy sweep completes no phase for 17,598 word clocks.
     - low
     - A heartbeat toggled at each code step and slip snapshot, with a limit register on the APB clock.
     - ``logic`` bench: the ``watchdog`` cases and the model case ``dead_clock``.
   * - L12
     - A dead data bit with a live clock is only flagged at the end of the sweep and never times out, which the dead-lane case asks for.
     - low
     - The bench's dead-lane cases end on a time-out: a dead forwarded clock by the watchdog and a TX stuck in PRBS7 by the slip time-out.
     - ``logic`` bench: ``link_tx_stuck_in_prbs7``, ``firmware_dead_clock`` and the model cases ``dead_clock`` and ``two_dies``, which both must read their flag back for ``dead_lane_flag`` to be 1.

Review of the first lane
------------------------

The first transistor lane was read against the specification and the plan once it passed PRBS7 at every corner. Each row below is a gap that the reading showed, with its repair.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The receiver's second stage is a Schmitt stage, not the specified cross-coupled latch. Its drive pair conducts in both states and its operating point rests at mid-rail, so the lane discards its first words.
     - high
     - Two cross-coupled inverters, set and reset by a ratioed pair gated by the input stage with rppd source degeneration, sized to overpower the latch. A nodeset in the block starts the operating point with the output low.
     - ``receiver`` with 30 samples at slow (worst 66.7 mV, immunity 53.4 mV), fast (immunity 36.6 mV) and typical. The lane at every corner in ``signoff run``.
   * - C2
     - The RX divider drives one deserializer, but sixteen hang on it. With their load at slow every capture lands after the sampler's next launching edge (worst slack -491 ps).
     - high
     - Three-stage outputs skewed toward the capturing edge and wider flop slaves. ``blocks/slice.sp`` loads phase0, phase1 and the word clock with fifteen more deserializers and the tree wire.
     - ``make capture`` at three corners (worst slack at slow +69 ps against the launching edge). The lane at every corner.
   * - C3
     - The TX die has no clock buffer. The bench source drove the muxes and the divider, and the energy row left out the TX clock tree.
     - high
     - ``tx_clock_buffer``, four stages for seventeen muxes, the divider and the tree wire, counted in the TX supply.
     - The lane at every corner, whose energy now holds the buffer. Duty error at the clock driver -2.2, -6.1 and -4.6 ps at typical, slow and fast (TX-only deck, schematic).
   * - C4
     - The phase rule ignores the sampler's aperture centre and the falling edge that times the odd sampler and the divider, and that edge's steps are never held to a figure.
     - medium
     - The falling edge's smallest and largest steps are printed and held by project rows. The code comes from training on the model, which reads the measured aperture centre and both edges of the delay line.
     - ``delay_line`` rows ``delay_fall_monotonic`` and ``delay_fall_step``. The ``model`` and ``lane`` benches.
   * - C5
     - The receiver bench counts a set that arrives up to 1.2 ns after the pulse, and reads 0 mV for a latch that ends in the pulse's state with no pulse, which passes the 80 mV row. Its tests skip without ngspice.
     - high
     - A set must cross mid-rail within one UI of the pad peak and hold. An output in the pulse's state with no pulse fails the bench with no figure. A missing ngspice fails the tests.
     - ``tests/test_receiver_bench.py`` on behavioural stand-ins: a set 300 ps after the pulse counts at its known threshold, one 700 ps after does not, and an inverted, a stuck-low and an always-set receiver each fail the bench.
   * - C6
     - The ``delay_line`` bench's operating point converged only by ngspice's transient fallback.
     - medium
     - The RX divider's dynamic nodes, which floated with clock_b stopped, each have a weak latch.
     - ``delay_line`` at three corners: every operating point converges at dynamic gmin stepping, with no source stepping or transient operating point.
   * - T1
     - The lane deck check accepts ideal sources on IP nets, a missing channel, rotated channel ports and a behavioural receiver defined ahead of the real one by a ``.lib`` line.
     - high
     - The top level is checked against the exact list of elements and ports, each bench source only onto its own slice input, libraries only from the kit, and a redefinition warning voids the run. The prerun deck is checked too.
     - ``tests/test_lane_deck.py`` with the five planted decks in ``tests/cases/deck``, and ``tests/check_lane_deck.py`` on the decks that sign-off simulated.
   * - T2
     - The compare accepts any phase of PRBS7, and the neighbours' streams are shifts of the victim's.
     - high
     - The neighbours run PRBS9 and PRBS15, and the alignment must lie within a window worked out from the launch, the reset release and the block latencies. The lane prints the model's predicted alignment beside it (R1).
     - ``tests/test_prbs.py``, ``tests/test_agreement.py`` for the model's data delay, and the lane, which fails outside its window.
   * - T3
     - ``lane.analyse`` has no known-answer test: the eye read on the clock, a doubled bit rate or a missing RX supply pass the suite.
     - high
     - A synthetic ``lane.dat`` with known jitter, unequal supplies and one flipped bit.
     - ``tests/test_lane_figures.py``.
   * - T4
     - The ``delay_line`` bench's figures and the receiver bench's set-time bound have no known-answer test.
     - medium
     - The real decks on stand-ins with known delays and thresholds, and planted bugs (half span, flipped step sign, falling edge timed as rising).
     - ``tests/test_delay_line_bench.py`` and ``tests/test_receiver_bench.py``.
   * - T5
     - ``make check`` and ``make plots`` do no set-up on a fresh machine.
     - medium
     - The Makefile builds ``build/venv`` from ``requirements.txt``, and ``.ci/run`` installs only system packages.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - T6
     - The receiver bench's tests skip where ngspice is missing.
     - medium
     - They fail.
     - ``tests/test_receiver_bench.py``.
   * - T7
     - CI time: the lane's delay table ran the code-step transients it never reads, the lane simulated more words than the compare needs, and two benches built their own aggressors.
     - medium
     - The delay table runs alone (``code_step`` = 0) inside the block runs, in four parts of sixteen codes side by side. The lane simulates 158 to 159 bits for 128 compared, one more than a PRBS7 period. One builder serves the lane, channel and termination benches. The lane's prerun runs at code 0 beside the block runs, and the delay table moves its RX divider edges to the trained code. The model and logic benches and the tests run at a lower priority than the lane bench, the logic bench builds the model beside its Icarus benches and runs its model cases six at once, and ``make check`` runs the tests beside sign-off.
     - CI time in the README.
   * - T8
     - The aggressors were aligned to the victim by a fixed 60 ps estimate, 27 to 93 ps off the measured mux delay.
     - low
     - The lane measures the mux delay and starts the neighbours with the victim at the driver inputs. The model sweeps the aggressor phase.
     - ``pulselane_model train --sweep-aggressor 10``, run ``model_sweep``: on the hand-written line the worst alignment is the neighbours 350 ps late, with a lane eye of 0.941 UI and a traffic margin of 0.705 UI against 0.950 and 0.722 UI in step (margin of the sixteen bits' envelope, Link model, Margin).

Logic and model implementation
------------------------------

These rows were found while the logic and the link model were built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The divided logic clock sampled a word-clock register launched on the same edge, which simulation and silicon after hold fixing resolve differently.
     - high
     - The gearbox loads on the falling edge of the logic clock, half a period from every logic-clock edge.
     - The ``link`` and ``firmware`` cases of the ``logic`` bench. The flow's hold check is not built.
   * - M2
     - A status read just after a command was taken could show the previous phase as done.
     - high
     - The tag of the last accepted command travels in the status bundle, and PENDING stays set until it matches the last command written.
     - Every command poll in the ``logic`` bench.
   * - M3
     - A heartbeat that toggles faster than the APB clock can alias to a constant at an exact clock ratio.
     - medium
     - Progress events are merged into one toggle a status bundle.
     - ``watchdog_quiet_on_healthy_sweep``.
   * - M4
     - A reset of one die's side alone could run a command a second time.
     - low
     - A crossing ignores requests for four clocks after its own reset.
     - None. Not tested.
   * - M5
     - With one AND map of the live bits, a dead bit empties the map and the sweep fails.
     - low
     - The training code sweeps again without the flagged bits, about 35,000 word clocks in all, within the 50,000 limit.
     - ``sequencer_dead_bit``, ``firmware_dead_bit_left_out`` and the model cases ``stuck_bit`` and ``dead_lane``.
   * - M6
     - The training code's second sweep clears ``RX_DEAD``, so a dead bit left out reads 0 there after training.
     - medium
     - A sweep clears and sets only the flags of the bits it sweeps, so a bit left out of the second sweep keeps its flag.
     - Model cases ``stuck_bit`` and ``dead_lane`` read ``RX_DEAD`` after training and require the dead bit there.
   * - M7
     - With the eye cut at both ends of the code range, the estimated centre sits 133 ps from one wall of a 412 ps eye.
     - information
     - None. The estimate keeps at least a quarter of the eye on each side.
     - Model case ``eye_position``.

Review of the slice with the drawn receiver
-------------------------------------------

The slice was read again once the pulse receiver was drawn and extracted in both paths, with the blocks' loads counted from their devices and the receiver run at crossings of the specification's ranges. Each row is a circuit that passed only because a load or a corner was missing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C7
     - The TX divider drives one serializer, but sixteen hang on clock_500m and the word clock. With fifteen more serializers and the tree wire (about 0.9 pF a net) its edges stretch to 0.75 to 1.1 ns at slow, the quarter flop miscounts and 50 of 118 bits leave the mux wrong. A reset release late in the clock's high phase also gives the word clock a 1.1 ns first high phase, which only the lane bench stepped round.
     - high
     - ``blocks/slice.sp`` carries fifteen more serializers' clock inputs (38 fF on clock_500m and 48 fF on the word clock each, counted from the serializer's devices at typical), 150 fF of tree wire on each net and 50 fF of word-clock wire to the logic. The divider's output stages are sized for that load, each master's output is buffered ahead of its slave, and the reset release is retimed through two flops, so the first high phase is a full one. The lane's prerun takes the first rise as the word edge and fails on a short first phase.
     - ``make tx-timing`` at three corners prints every serializer and mux slack, the divider's edges and first high phase, and the bits at the mux output (worst slack +24.5 ps at fast and +42.0 ps at slow, 0 of 118 bits wrong, schematic). ``tests/test_tx_timing.py`` and ``tests/test_lane_prerun.py``. The lane at every corner in ``signoff run``.
   * - C8
     - At ss, 1.14 V and -40 C the extracted receiver needs 81.9 mV for a 150 ps pulse with no mismatch and 91 mV in the worst of 30 samples, against 80 mV. Its class-A bias current falls about threefold from typical there, and with it the input stage's gain-bandwidth, which sets the 150 ps threshold.
     - high
     - Diode loads at about a tenth of the input width raise the input stage's gain and lower the whole threshold window, and a 6 um set pmos balances the polarities at fast. The replica's loads follow. Redrawn, with DRC clean and LVS matched.
     - The locked row ``rx_sensitivity_cold`` in ``signoff/rx.toml`` (30 samples on the extracted receiver) and the project row ``rx_immunity_hot`` there, which holds the weaker threshold at ff, 1.14 V and 105 C. ``rx_sensitivity`` and ``rx_immunity`` stand as before. ``make crossed`` runs every block's shortest bench at six crossings (see the bench results).
   * - C9
     - The clock path's delay line and buffer (0.9 to 1.8 ns at code 0) have no twin in the data path. At slow and code 25 the delay moves 124 ps between 105 and -40 C, and a lane deck at ss and -40 C put the sampling edges 169 ps ahead of the eye centre against 43 ps at 105 C.
     - high
     - The drift is measured and the retraining rule stated. ``make drift`` runs the model bench's block runs at slow and at fast, each at -40 and 105 C, takes the change of the clock path's delay less the data path's at the trained code from both ends' parameter files, and runs the model at the trained code with the sampling clock moved by that drift after training (``--clock-drift-ps``). At slow the full range leaves 0.146 UI (trained at 105 C, run at -40 C) and 0.083 UI (trained at -40 C, run at 105 C), below 0.3 UI, and training must be repeated within a change of 88 C; at fast 0.336 and 0.309 UI remain. The re-centring mode (``RECENTRE``, ``pl_recentre``) holds the whole range: ``make drift`` re-centres after the drift and leaves at least 0.61 UI at slow both ways (row P5 and the re-centring cases below).
     - ``make drift``, runs ``drift_slow`` and ``drift_fast`` (bench results, Clock path drift with temperature and supply). ``tests/test_drift.py``: a known pair of path delays, the sign of a slower clock path and of a slower data path, a common receiver change that cancels, the worst change and the least margin left in both orders, and missing or garbled block runs, walls and model output; ``test_model_drift_moves_the_decisions_after_training`` on the model.
   * - M8
     - The margin row took the worst single bit's bathtub width, each bit around its own instant, while the sixteen bits share one sampling clock and are skewed against each other. At slow the envelope of the sixteen bathtubs opens 0.721 UI, about 0.687 UI less the aperture, against the reported 0.736 UI.
     - medium
     - ``margin_ui`` is the opening of the envelope of the live bits' 1e-12 bathtubs at the trained instant, from the latest left wall to the earliest right wall, less the aperture. It is zero when a bit is above 1e-12 at the instant, and never negative. Each bit's width and walls are printed beside it with ``opening_ui``. Both eyes of ``eye_error_pct`` are taken over the same matched edges of the compared span, and the lane fails if the transistor eye over them differs from its ``eye_ui``.
     - ``tests/test_model_analysis.py``: ``test_opposite_skews_narrow_the_envelope`` (skews of +30 and -50 ps in both orders, an opening of 260.31 ps worked by hand against 340.31 ps for either bit), ``test_instant_outside_the_common_opening_gives_zero`` and ``test_common_opening_away_from_the_instant_is_no_best_case``. ``tests/test_lane_agreement.py``: ``test_both_eyes_come_from_the_same_edges`` and ``test_transistor_eye_of_another_span_fails``. The margin row in ``signoff run``.
   * - F1
     - In the stock flow the 125 MHz logic clock leaves a divider register and also feeds the gearboxes as data, so it is buffered as data and the tree builder skips it (CTS-0105). About 2,500 sinks get no tree, the flow reads setup -16.4 ns and hold -21.7 ns, and global routing stops in the timing repair with ODB-0445.
     - high
     - The gearboxes take their half-word from a ``phase`` register of their own, so the logic clock drives clock pins and its port only. The divider register is followed by ``clock_root``, a kit buffer at synthesis, and the generated clock is defined on that buffer's output, where the tree builder accepts it. The SDC is read again after the tree with propagated clocks, and the repair follows.
     - The flow bench ``flow`` (``benches/flow.py``, both tops through ``flow/run.sh``) prints the worst setup and hold slack of both tops at slow and at fast and the violations left after detailed routing; the rows ``setup_slow``, ``hold_slow``, ``setup_fast``, ``hold_fast`` and ``route_violations`` hold them. ``tests/test_flow_bench.py`` tests its report readers. Both tops get a tree on all three clocks, route with no violation and meet setup and hold at both corners; the worst is ``rx_top``'s setup at slow, +0.114 ns on the gearbox stage (run ``build/flow_try4``, logic description, Layout flow).
   * - L13
     - With bit 1 lagging bit 0 by 20 UI, 4 of 16 divider start phases ended training with ``DONE``, slips 28 and 0 and bit 1 three words late, and 15 of 16 at 31 UI. The alignment pattern repeated every 48 UI in a 48-bit window, so a spread above 16 UI had an alias, and the per-bit PRBS7 checker cannot see a word skew between bits.
     - high
     - A 64-bit window with slips 0 to 47 and a pattern of a marker and three fill words (64 UI). A snapshot qualifies only when its starts lie within 31 UI of each other, and a spread that never fits ends on ``SPREAD``. A cross-bit check (``CHECK``) compares every bit's checker state with the lowest live bit's on PRBS7 and reports ``SKEW`` and ``RX_SKEW``. The training code runs it before traffic and returns ``PL_ERROR_SKEW`` or ``PL_ERROR_SPREAD``.
     - ``logic`` bench: ``spread_0_all_phases`` to ``spread_31_all_phases`` (either group leading, 32 runs each), ``spread_32_sets_spread``, ``check_skew_one_ui``, ``check_skew_one_word``, ``check_clean_dead_bit_0``, ``firmware_bit_40_ui_late`` and ``firmware_spread_32_ui``. The model's trained case draws each bit's skew from 0 to 31 UI (skew seed 1) and trains.
   * - L14
     - A sweep started after an odd number of commands, then the RX core reset pulsed for 3 word clocks with the APB reset high, gave status 0x41 (``PENDING`` and ``WATCHDOG``) after 2,000 polls, and every later command was refused. ``PENDING`` compared a command tag that the core reset had cleared.
     - high
     - ``PENDING`` carries no tag: it is set by a command write and clears once the command crossing is idle and two status bundles have arrived since, and after an APB reset once two bundles have arrived. The command fields are the crossing's hold and are refused to writes while ``PENDING``, and the core keeps its own copy. ``RESET`` (status bit 10) is set by the core reset and cleared only by a sweep without ``CONTINUE``.
     - ``logic`` bench: ``rx_core_reset_during_sweep``, ``rx_core_reset_during_slip_search``, ``rx_core_reset_during_traffic``, ``rx_apb_reset_during_sweep``, ``rx_apb_reset_during_slip_search``, ``rx_apb_reset_during_traffic``, ``rx_core_reset_between_steps``, ``pending_fast_apb_clock``, ``abort_during_sweep`` and ``firmware_rx_core_reset_during_sweep``.
   * - L15
     - With traffic selected, a pulse of the TX core reset left the logic sending PRBS7 while ``TX_PATTERN`` read traffic and ``PENDING`` was clear.
     - high
     - The pattern in use returns to the APB side, and ``TX_PATTERN`` reads it. ``PENDING`` holds until two returns after the crossing is idle and while the pattern in use differs from the one written. After a core reset, which sets ``RESET`` in ``TX_STATUS``, the APB side sends the written pattern again by itself. ``RESET`` clears only with a pattern write carrying ``CLEAR_RESET``, and the training code trains again when it finds it set.
     - ``logic`` bench: ``tx_core_reset_during_traffic``, ``tx_apb_reset_during_traffic``, ``firmware_tx_core_reset_during_check`` and ``firmware_pattern_read_back``.
   * - F2
     - ``rx_top`` was 12,516 cells and 2,692 flops after ``synth -flatten``, ``dfflibmap`` and ``abc`` on the kit's typical Liberty file (``tx_top`` 1,945 and 645), measured on f5144b3 with Yosys 0.69 and ``read_slang``, against the RX top going through the kit's stock flow in CI beside the lane decks.
     - medium
     - The slips serve as the slip search's candidate, the command fields as the command crossing's hold with no destination copy, one marker match with its age as the detector's memory, and one cross-bit checker serves all sixteen bits. The 48-way slip multiplexer is written as narrowing shift stages, and the spread rule keeps two 16-bit sets of places and no comparison tree.
     - The counts before and after, by the same method, in the logic's description (section Size): ``rx_top`` 15,923 cells and 2,824 flops, ``tx_top`` 2,022 and 665, after the repairs; with the registers and the spread rule that the flow's timing needed, ``rx_top`` 16,602 and 2,939 and ``tx_top`` 2,018 and 665 (1344c21). The repairs' window, spread rule and check outweigh the measures: the RX cell area rises 7.5 %, and the RX top's size stays open. Through the flow ``rx_top`` takes 85 to 110 CPU minutes, nine tenths in routing, and ``tx_top`` about 10 (logic description, Layout flow; CI's stage times in the README).
   * - T9, T10, T12
     - The deck check accepted any kit device placed in the slice on any nodes (an rppd from the TX pad to the RX pad, a cap_cmim from the mux output to the receiver output), a negative cparasitic, a behavioural value in the channel (``r={V(in) > 0.05 ? 0.15 : 1e6}``), and top-level ``.param``, ``.temp``, ``.options`` and supply values other than the corner's, where a later ``.param`` silently wins in ngspice.
     - high
     - The slice may hold only the listed blocks' instances, with their own port counts and no parameters, and positive cparasitic loads from one net to a ground. A channel element holds two nodes and one value, a number or arithmetic on numbers and parameters in scope, and is positive. No capacitor in any block, channel or extraction is negative. Every ``.param``, ``.temp`` and ``.option`` line and every supply source must equal the corner's values, and a second ``.param`` with another value is refused. The check takes the corner from the bench or from the sign-off folder.
     - ``tests/test_lane_deck.py``: 21 planted decks in ``tests/cases/deck/``, one for each class of refusal (``slice_rppd_between_pads``, ``slice_cmim_mux_to_receiver``, ``slice_negative_load``, ``channel_behavioural_resistor``, ``channel_negative_capacitor``, ``param_later_supply``, ``temp_changed``, ``options_changed``, ``supply_value`` and others), ``test_real_lane_decks_of_every_corner_pass`` and ``test_deck_of_another_corner_fails``. ``tests/check_lane_deck.py`` on every sign-off lane deck in CI.
   * - T11
     - Three one-line breaks passed every test: capture's worst slack taken as the best (the test waveform is periodic), the termination bench's pulse minimum taken as the maximum, and the lane's alignment window widened to the whole PRBS period.
     - medium
     - Tests with unequal values in both orders for each path, and ``lane_run`` itself tested on stand-ins for the model, the prerun and ngspice.
     - ``tests/test_capture_timing.py``: ``test_worst_slack_is_the_late_word_in_either_order``. ``tests/test_channel_bench.py``: ``test_pattern_pulse_is_the_smallest_in_either_order``. ``tests/test_lane_prerun.py``: ``test_lane_run_fails_an_alignment_below_or_above_its_window`` and ``test_lane_run_passes_an_alignment_at_either_end_of_its_window``. Each break was applied by hand to a scratch copy and failed its test.
   * - T13
     - Document figures differed from their named runs: the wrong-polarity noise, the link model manual's 1.7 CPU s a bit, the immunity figure of the fast corner in the slow column, and runs named without their commit.
     - low
     - Every README figure names its run and the commit of that run, or of the commit that recorded it where the run's own sources are not recorded. The link model manual's cost and results name their runs. The immunity of the fast corner stands in the fast column.
     - Read against the bench results' tables and the git history of each table; listed in the README's Results.
   * - T14
     - With PDK_ROOT unset, 32 deck tests failed with a message from deep inside a test and the Makefile went on. The README had no set-up section and did not name ``make test``, and ``make lane`` printed nothing for 12 minutes.
     - low
     - Every make target but ``clean`` stops at once when ``PDK_ROOT`` is unset or holds no ihp-sg13g2 kit, with a message naming ``PDK_ROOT``, and so does ``pytest``. The README has a set-up section. ``make lane`` names its log and figures and follows the bench's log, which prints each step and the deck's CPU time each minute.
     - ``tests/test_setup.py`` (make and pytest without ``PDK_ROOT`` and with no kit under it, ``make clean`` without it), ``tests/test_spice_read.py`` (the CPU time read from ``/proc`` on known lines, garbled lines and a run that reports while it lasts).
   * - C10
     - The worst-case wrong-polarity noise at the RX pad, by peak distortion of the victim's and both neighbours' single-edge responses on real drivers, is 16.7 mV at ff, 1.26 V, -40 C with worst-case passives and 14.3 mV at slow, in a pulse about 300 ps wide at half height. The immunity rows were judged with a 150 ps pulse, where the weaker threshold at that crossing is 30.9 mV in the worst of 30 samples. With 300 ps it was 21.8 mV (26.2 mV nominal), 1.31 times the noise against the budget's 1.5.
     - high
     - ``signoff/rx.toml`` gains the corner ``fast_wcs`` and the locked row ``rx_immunity_wide``, which holds the weaker threshold for a 300 ps pad pulse (``benches/receiver_wide.sp``, the receiver deck with a wider pulse) to 25.1 mV over 30 samples. The receiver's diode loads see ``first`` through a 12 um rppd, which makes them inductive, so a short pulse gets more gain than a long one, and its keepers are 0.46 and 1.15 um. Redrawn, with DRC clean and LVS matched. The sensitivity row is judged once, on the extracted receiver, in ``signoff/rx.toml``, with the fault ``replica_pmos_width`` and the project row ``rx_immunity``. The crossed-corner table holds each crossing's nominal wide-pulse immunity to 1.5 times that crossing's own worst-pattern noise.
     - ``signoff run signoff/rx.toml``: 27.2 mV at ``fast_wcs`` for 300 ps and 77.1 mV at ss, 1.14 V and -40 C for 150 ps, worst of 30 samples on the extracted receiver. ``make crossed`` (its ratio row). ``tests/test_receiver_bench.py``: ``test_pulse_width_of_each_deck`` (an integrating stand-in reads 40 mV on the 150 ps deck and 20 mV on the 300 ps deck). The attempts are in the design notes (Threshold against the pulse's width).
   * - T17
     - The channel bench's ``noise_mv`` took the largest wrong-polarity value before the victim's pulse passed 10 % of its peak, so its maximum was the victim's own rising flank one sample earlier (18.7 mV at ff, 1.26 V, -40 C with worst-case passives and 15.4 mV at slow, moving with the time step). The largest crosstalk in the same runs was 13.9 and 12.2 mV, and the figure would read the same if the crosstalk grew past it.
     - medium
     - ``noise_mv`` is the PRBS7 run less the same victim pattern with quiet neighbours, split at the victim's peak. ``noise_worst_mv`` is the peak-distortion sum of both neighbours' bit responses, from single-edge runs of each, at the worst phase of the UI, plus the victim's own undershoot, and ``crosstalk_worst_mv`` is the neighbours' part alone.
     - ``tests/test_channel_bench.py``: a 13.9 mV crosstalk pulse after a 250 mV victim is read as 13.9 mV, where the old window reads the victim's flank; crosstalk before the peak and of the right polarity; the peak-distortion sum on hand-worked bit responses, a response of twice the size and unequal neighbours in both orders; garbled and mismatched grids. ``make channel`` at fast and slow: ``noise_mv`` 13.1 and 11.7 mV, ``noise_worst_mv`` 18.0 and 14.0 mV (schematic blocks, bench results).

Review of the logic's repairs
-----------------------------

The plan for the slip window of 64 UI, the cross-bit check, the resets of one side, the training time and the smaller RX top was read against the specification alone before it was built, by working spreads of 0 to 47 UI at all sixteen divider start phases, single bit errors, the check's arithmetic and one-sided resets at each moment of a command's life through it. Every row below changed the plan. Cases that showed no fault: spreads 0 to 31 UI always align every bit to the same word, 32 UI never qualifies, larger spreads either never qualify or qualify on the alias 64 UI away, which the check catches; 59,616 runs with one bit error each all ended aligned; no lasting deadlock in either crossing after a one-sided reset.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - ``RESET`` cleared at the next take. A TX core reset during traffic is hidden within a few crossings by the pattern's resend, and one between the slip search and the check leaves every bit 8 UI off (the check compares bits only with each other). An RX core reset between the slip search and the check zeroes every slip, and ``CHECK`` clears ``RESET`` and passes.
     - high
     - ``RESET`` is sticky on both dies: on the RX cleared only by a sweep without ``CONTINUE``, on the TX only by a pattern write with ``CLEAR_RESET``. The training code reads both after the check and trains again if either is set.
     - Logic cases ``rx_core_reset_between_steps`` and ``tx_core_reset_during_traffic``.
   * - G2
     - A reset of the TX APB side alone during traffic puts PRBS7 on the line, through the resend and through a take of the pattern crossing's reset hold, with no ``RESET`` on either die.
     - high
     - After its reset the APB side takes the written pattern from the first return, the resend runs only when a return carries ``RESET``, and the crossing's hold resets to code 3, which the core ignores.
     - Logic case ``tx_apb_reset_during_traffic``.
   * - G3
     - The cross-bit check's reference, loaded once and advanced 24 steps a clock for 64 clocks, slips one step a round (16 x 8 = 128, one more than the period of 127), so every clean training fails on the lowest bit, and a bit early by 1 to 3 UI is missed. Started at bit 0's slot, a dead bit 0 flags every live bit.
     - medium
     - The reference is loaded in every round when the visit reaches the lowest live bit, advanced through bit 15 only, and compared with the live bits above it.
     - Logic cases ``check_clean_dead_bit_0``, ``check_skew_one_ui`` and ``check_skew_one_word``.
   * - G4
     - With no copy of the command fields in the core, an RX APB reset during a sweep changes the live mask under it: a bit left out comes back, and a wrong code is chosen with ``DONE`` and no flag. A time-out register lowered under a running count can stop it from firing.
     - medium
     - The core copies the fields when it takes a valid command, and the APB registers are the crossing's only other copy, refused to writes while ``PENDING``.
     - Logic case ``rx_apb_reset_during_sweep``.
   * - G5
     - ``PENDING`` counted its two status bundles from the command write. With an APB clock faster than 125 MHz it cleared on a bundle sent before the take, showing ``BUSY`` clear while the sweep ran (28 to 241 of 918 modelled runs at 3 to 7.5 ns).
     - medium
     - The two bundles are counted from the clock in which the command crossing turns idle.
     - Logic case ``pending_fast_apb_clock``.
   * - G6
     - The training code selected traffic straight after ``CHECK`` without waiting for its end. With all-zero traffic a bit four words late differed only in the first round and went unreported.
     - medium
     - The check starts once the TX reports PRBS7 in use, traffic waits for the check's end, and an all-zero checker state counts as a difference.
     - Training-code case with a bit 40 UI late (``PL_ERROR_SKEW``).
   * - G7
     - With command fields refused while ``BUSY``, ``ABORT`` could never reach a running phase.
     - low
     - Writes are refused only while ``PENDING``, so a command or ``ABORT`` reaches a running phase as before.
     - Logic case ``abort_during_sweep``.
   * - G8
     - An RX core reset zeroes the training count, and a retry with ``CONTINUE`` never restarts it. A training with one retraining sweep exceeds 50,000 clocks at windows above 363.
     - low
     - After ``RESET`` the training code starts again without ``CONTINUE``. The budget of a retraining is stated in the training code's documentation, and ``RX_WINDOW`` keeps its cap of 512.
     - Logic case ``training_time_with_dead_bit``.
   * - G9
     - A bit whose passing codes do not overlap the others' empties the AND map while its own flag reads passed, so the sweep names no bit.
     - low
     - None in the logic: a shared clock cannot serve such a bit, and a first and last passing code for each bit would cost 192 flops. The training code reports ``PL_ERROR_SWEEP_FAILURE``, and the client trains subsets of the live mask to find the bit.
     - The training code's documentation.

Review of the circuit repairs, the flow and the checks
------------------------------------------------------

The circuit repairs, the flow, the drift and the checks were read again on the slice with the receiver's new diode loads, together with the plan for the spare bit and the CI budget. The rows below are those that changed the slice or its checks; the plan's own rows for the spare bit and re-centring belong to that work.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The RX SDC's input delays on ``deserializer_word`` (0.6 and 0.1 ns) came from a run with ideal 60 ps clock edges and 20 fF of load, and rx_top's hold at fast (+0.096 ns) rested on the 0.1 ns. The TX SDC loaded every ``serializer_word`` output with 10 fF, while the route to the serializers carries about 150 fF. Measured on the slice's own clocks with the route, the deserializer's flop outputs could not drive it at all (bits stalled between 0.31 and 0.92 V through 870 um at every corner).
     - high
     - ``make word-timing`` measures both word interfaces at three corners on the slice's own clock blocks, with 870 um of route (153 fF, 1.8 kohm) and the logic's input. The deserializer drives each word bit through a two-inverter driver, and the lane's slice loads each word output with 159 fF. Both SDCs take their word ports' delays and loads from the table.
     - ``make word-timing`` (Bench results, Word port timing), ``tests/test_word_timing.py``, and the flow's rows in ``signoff run signoff/lane.toml`` with the new SDCs.
   * - F3
     - CI took 64.7 minutes on the sources of 5a32aa7 and 51.5 on those of 646f433. The flow of ``rx_top`` started about ten minutes in, after sign-off's other runs, and its routing on four threads ran on alone; the faults started only after it and reran a whole bench each (the model bench at three corners and the whole logic bench, 8 minutes).
     - medium
     - One marker detector on a 17-slot round and error counters that freeze on ``SNAPSHOT`` (``rx_top`` from 14,539 to 12,763 cells in ``make logic-size``). Every run of the lane's configuration starts at once, so that the flow is not queued last, and ``rx_top`` routes on eight threads. The driver fault is caught by the pulse symmetry row, a block run of about 10 CPU s a corner, and the settle fault by the sequencer's own bench, in about a second. The receiver's configuration takes every core that the lane leaves at the end.
     - The README's CI stage table of the clean-clone run of 2e433c7, with each lever's measured figure: 42.2 minutes against 51.5, and 12.2 minutes over the target, which stays open. The faults took 21 s against 488 s.
   * - T15
     - The pending row ``netlist_label`` called a tool fault what is the configuration's own labelling: sign-off labels a bench by its cells, and the lane bench holds eleven schematic blocks beside the extracted receiver.
     - low
     - The row is gone. The datasheet's origins name the decks that hold the extracted receiver and those that hold schematic blocks alone.
     - ``signoff/pending`` and the datasheet, section Origin of the figures.
   * - L16
     - Spreads of 33 and 48 UI between two groups of bits end the slip search in ``DONE`` with one group four words off, and the check then reports a skew error. Only a spread of 32 UI ends in ``SPREAD``, so the logic review's row and the register manual overstated it.
     - low
     - The register manual states which spreads end in ``SPREAD`` and which in ``DONE`` with a skew error, and the datasheet with it.
     - Logic cases ``spread_33_skew_error`` and ``spread_48_skew_error`` (two groups at all sixteen phases, both leads, each ending in ``DONE`` and ``SKEW``).
   * - L17
     - A reset of the RX APB side alone restores the window, the time-outs and the live mask to their defaults, and the training code wrote them once a training, so later commands ran silently with the defaults.
     - medium
     - The training code writes the watchdog limit, the live mask, the window and both time-outs with every sweep, slip search and check.
     - Firmware cases ``firmware_rx_apb_reset_between_sweeps`` and ``firmware_rx_apb_reset_before_check``, each failing on the training code before the fix.
   * - L18
     - The error read-out did not test ``RESET``, so a snapshot dropped within four clocks of a reset of the RX logic returned zero counts as success.
     - medium
     - ``pl_read_errors`` tests ``RESET`` after the snapshot and after the clear and returns ``PL_ERROR_RX_RESET``. Every read-out returns the counts since the previous one or since training, as the counters hold from a snapshot until the clear.
     - Firmware cases ``firmware_rx_core_reset_at_snapshot``, ``firmware_rx_core_reset_during_error_read`` and ``firmware_error_read_out``; logic case ``link_error_counts_held``.
   * - T16
     - The deck check accepted a ``.nodeset`` at the top level of a lane deck, which can choose the latches' start state.
     - low
     - A ``.nodeset`` is accepted only inside the pulse receiver's own subcircuit; at the top level or in the slice it is refused.
     - ``tests/test_lane_deck.py`` with the planted decks ``nodeset_top.patch`` and ``nodeset_in_slice.patch``.
   * - P3
     - One marker detector visiting a bit a clock on a 16-clock round sees each bit at the same phase of the four-clock alignment pattern, so a quarter of the bits are never found.
     - high
     - The round has 17 slots (sixteen bits and one idle slot), each start is carried to the bit's own clock and confirmed a round later.
     - Logic bench ``marker``: every bit found at both divider start phases and at skews of 0 to 63 UI, 128 slip searches a phase. With a 16-slot round, tried once by hand on a copy, all 256 searches time out with bits 1, 5, 9 and 13 dead.

Review of the spare bit and re-centring
---------------------------------------

The plan for the spare bit, the lane repair and the re-centring mode was reviewed before it was built. Rows P1, P2, P4 and P5 are its faults, and rows P6 to P10 the smaller items that the review put to the designers; P3 is in the previous section. Each row is covered by a case that fails without its fix.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - P1
     - A retraining of a repaired link started with the old repair applied, so a bundle whose repaired line had recovered and whose other line was now open became unrepairable.
     - high
     - Every training starts from no repair on both dies: the training code writes ``TX_REPAIR`` = none once the TX pattern has left traffic and reads it back, and the sweep carries no repair.
     - Firmware case ``firmware_retrain_repaired_link`` (the sweep's repair field is checked to be none); model case ``retrain_repaired``.
   * - P2
     - A repair held in an APB register is undone by a reset of that APB side alone during traffic, and eight bits go wrong with no flag.
     - high
     - The repair in use lives in each die's logic, reset only by ``reset_n``, which sets ``RESET``. ``TX_REPAIR`` and ``RX_REPAIR`` are holds whose reset code the logic ignores, and they read the repair in use back through the return bundle.
     - Logic cases ``repair_tx_apb_reset_in_traffic``, ``repair_rx_apb_reset_in_traffic``, ``repair_tx_core_reset``, ``repair_rx_core_reset`` and ``sequencer_core_reset_repair``; model case ``apb_reset_repaired`` (0 errors in 239,104 bits across both resets, the repair read back on both dies).
   * - P4
     - The plan's CI table did not close on its own figures and left out the seventeenth bit.
     - medium
     - The levers count only as measured, and the seventeenth bit's cost is a row of the README's CI stage table. The logic bench's spread bench, the last run to end in CI, runs in four parts side by side.
     - The README's CI stage table of the clean-clone run of 8de4007: 47.6 minutes and 20,713 CPU s, 1,667 CPU s more than the run of 2e433c7, which stays open in the pending list. ``make logic-size`` (run ``build/flow24/logic_size_run4``, working tree on top of bf1fc9e): ``rx_top`` 15,546 cells and 3,136 flops against 12,763 and 2,727.
   * - P5
     - A weak-bit rule on a fixed run of 6 codes misses a bit with 10 codes at 13 ps (0.16 UI) at slow, and a bit offset by half a UI that empties the AND map.
     - high
     - The sweep keeps, at each code, whether every live bit passed or which single bit failed (five bits a code), so the AND map without any one bit comes from one sweep. The training code repairs the bit whose removal gives the longest run when that run is more than ``repair_gain`` codes (3) longer than the run with no repair; a gain of exactly 3 keeps no repair, as "within 3 codes" reads.
     - Logic cases ``sequencer_record_narrow_bit``, ``sequencer_record_half_ui_bit``, ``firmware_repair_half_ui_bit``, ``firmware_repair_narrow_bit`` (10 codes against a 41-code run), ``firmware_no_repair_within_gain`` and ``firmware_repair_beyond_gain``; model cases ``skewed_bit`` and ``long_trace``.
   * - P6
     - The idle spare, left in the code choice, would move the code of the sixteen bits in use for a line that carries none of them.
     - low
     - The sequencer's AND map, its code choice and ``FAILURE`` use the map without channel 16, and the training code's map with no repair is the map without physical bit 16.
     - Logic case ``sequencer_record_narrow_bit`` (entry 16 counts as a pass); model case ``open_line`` at physical 16 (no repair, ``PL_OK_DEAD_BITS``).
   * - P7
     - A bit identity in the alignment marker would halve the marker's distance from every other 16-bit window of the pattern.
     - low
     - No identity is put in the marker. A swapped pair of lines passes the sweep, since every PRBS7 checker synchronises to any PRBS7, and fails the cross-bit check on both bits, which no single repair mends. A repair taken before the check is undone on both dies.
     - Logic cases ``firmware_swapped_lines`` and ``firmware_swapped_lines_repair_undone``; model case ``swapped_lines``.
   * - P8
     - The RX register map of sixteen bits had no room for a seventeenth, and ``RX_SLIP(16)`` would have landed on ``RX_ERRORS(0)``.
     - medium
     - The map is laid out again: slips at 0x080 for the sixteen logical bits, error counts at 0x100 for seventeen channels, the sweep's record at 0x180, and the unused addresses between them give ``pslverr``.
     - Logic cases ``repair_register_map`` and ``repair_spare_error_count`` (0x0C0 and 0x144 give ``pslverr``).
   * - P9
     - A re-centring from a present code that fails would centre on whatever run it finds, or on none, and a die reset during it would go unseen.
     - medium
     - ``RECENTRE`` ends in ``FAILURE`` with the code unchanged when the present code fails, returns to its first code at its own time-out, and marks a side cut by code 0 or 63 or by the span as estimated. ``pl_recentre`` reads both dies' ``RESET`` flags at its end.
     - Logic cases ``recentre_present_code_fails``, ``recentre_timeout_back_to_origin``, ``recentre_cut_at_0``, ``recentre_cut_at_63``, ``recentre_stopped_by_span``, ``firmware_recentre_rx_reset`` and ``firmware_recentre_tx_reset``; ``make drift`` (bench results, Clock path drift with temperature and supply).
   * - P10
     - The spare's gearbox adds load to the phase net behind ``rx_top``'s worst setup slack at slow.
     - medium
     - The flow's setup repair after the tree aims at 0.2 ns of slack with its final sizing pass, and the RX SDC takes the new static reads (the record, the walls) by flop or by the net that a flop drives, so none is left timed by a missed name.
     - The flow's rows in the sign-off run of 8de4007: ``rx_top`` +0.547 ns of setup at slow (the sequencer's state into its dead flags), the phase register into the gearboxes no longer the worst path.

Review of the spare bit, re-centring and the CI levers
------------------------------------------------------

The slice with the spare bit and re-centring was reviewed on the sources of bdb08e8 from the clean-clone CI run's logs, the receiver's sample logs, an RC ladder of the clock trees, and logic and firmware cases run on a copy. The rows below are its findings. A row whose fix is not built names its key in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C11
     - At the fast corner with best-case passives the worst-pattern wrong-polarity noise at the RX pad is 18.05 mV by peak distortion (18.0 mV by the channel bench's own figure), and the receiver's weaker threshold for a 300 ps pulse is 26.0 mV in the worst of 30 samples, 1.44 times the noise against 1.5. The locked wide-pulse row sat only at fast with worst-case passives, and the crossed table leaves out the locked corners.
     - high
     - The locked limits gain the row ``rx_immunity_wide_fast`` (at least 27.1 mV at fast over 30 samples). The receiver must raise its weaker threshold at fast without giving up the cold sensitivity row. Open.
     - ``signoff run signoff/rx.toml``; 26.0 mV (sample 13) in ``signoff sim signoff/rx.toml receiver_wide --corner fast --samples 30``. Pending row ``rx:spec:rx_immunity_wide_fast``.
   * - C12
     - In the sample logs of the same CI run the cold row's threshold is 69.98 mV mean with a sigma of 3.28 mV (the 80 mV limit at +3.05 sigma), and the wide row at fast with worst-case passives 29.98 mV mean with 1.54 mV (25.1 mV at -3.17 sigma). With eighteen receivers on the IP a Gaussian estimate puts about 2 % of IPs past the cold limit and 1.4 % past the wide one. The keepers' mismatch dominates.
     - medium
     - Larger keepers at the same ratio and an input-stage bias that varies less over process and temperature, with project rows on the mean plus or minus four sigma beside the locked worst-of-30 rows. Open.
     - Pending row ``receiver_sigma``.
   * - C13
     - ``blocks/slice.sp`` lumps each clock tree's wire (160 fF for 928 um, about 1.9 kohm) on its driver's node. An RC ladder of those values driven by the real buffers gives 197 ps of skew from the nearest to the farthest RX sampler at slow, and the TX 1 GHz mux clock at the farthest mux swings only 0.37 to 0.76 V. The lane has its one sampler and mux on the driver's node and the model samples every bit at one instant, so neither shows it.
     - high
     - Balanced, buffered trees from the centre on both dies as blocks with RC segments, the drawn bit at the latest leaf, and every bit's launch and sampling offset in the model. Open.
     - Pending row ``clock_trees``.
   * - F4
     - The driver fault fails ``spec:pulse_symmetry`` and the replica fault ``spec:rx_sensitivity``. Neither moves a row of the model, which the specification asks of one circuit fault.
     - medium
     - A named fault with the driver patch and ``fails = "spec:margin"``. Open.
     - Pending row ``model_fault``.
   * - F5
     - The clean-clone CI of bdb08e8 took 51.5 minutes and 22,595 CPU s, with ``rx_top``'s routing 6,914 CPU s and ``tx_top``'s 1,228 CPU s on one thread.
     - medium
     - Hardened bit macros for ``rx_top``, ``tx_top`` off the tail, the tests first and fewer block runs. Open.
     - Pending row ``ci_time``.
   * - L19
     - With the link repaired at 7 and in traffic, ``RX_REPAIR`` = 31 is taken without an error, and the next ``APPLY_CODE`` at the code in use moves the RX repair to 31 while the TX stays at 7: 2,600 errors in 77,520 bits and no flag.
     - high
     - Only a command with a take-repair field takes the held repair. Open.
     - Pending row ``logic_review``.
   * - L20
     - An RX APB reset right after the ``CHECK`` write drops the command in the crossing. The status then reads ``DONE`` with no skew while a bit of a swapped pair is 50 UI off, and ``pl_recentre`` returns ``PL_OK`` on a stale ``CENTRED`` status after a 150 ps drift, leaving 0.141 UI.
     - high
     - The RX logic counts the commands it takes, and the training code checks the count after each phase. Open.
     - Pending row ``logic_review``.
   * - L21
     - A re-centring at fast from code 2 with the eye at the low end returns ``PL_OK`` with an estimated centre at code 3 and 0.087 UI left, while a bounded eye spans codes 18 to 55.
     - medium
     - A run cut at code 0 or 63 asks for a training, and the training's choice of an end run keeps room from the delay line's ends. Open.
     - Pending row ``logic_review``.
   * - L22
     - After a TX APB reset alone, ``TX_STATUS`` shows ``RESET`` for a few reads, so unguarded reads in the training and at the end of ``pl_recentre`` cause a spurious retraining or reset error. The ``RECENTRE`` time-out defaults to 8,000 clocks against the 4,000-clock budget, and swapped lines return ``PL_ERROR_SKEW``, which the client cannot tell from a slip alias.
     - medium
     - Guarded reads, a default time-out within the budget and a status of its own for swapped lines. Open.
     - Pending row ``logic_review``.
   * - D3
     - The datasheet's sign-off rows cite the run of 2e433c7, before the seventeenth bit, it gives three training times, its drift table contradicted the bench results, and the README's diagram shows sixteen words and no repair.
     - medium
     - Every figure from one named clean-clone run and one drift table. The datasheet's drift table now sums up the bench results' tables of the same runs, temperature and supply together. Open for the sign-off rows.
     - Pending row ``datasheet``.
   * - T18
     - ``tests/test_delay_line_bench.py`` skips without ngspice; ``measure.slowest_transition`` and ``wordtiming.transition`` have no case with a missing or garbled input; a netlist comment places the load gate resistor's peaking at ss and -40 C, where it is largest at ff and -40 C; no bench has a pad pulse followed by a wrong-polarity pulse; ``blocks/deserializer_2to8.sp`` still cites 870 um and 150 fF, and ``benches/capture.py`` leaves the word outputs unloaded.
     - low
     - Each item mended in its file. Open.
     - Pending row ``checks_review``.
