Design notes
============

Each design failure met while building the slice is kept here with its cause and fix. Every figure on this page is from the schematic, except under the drawn pulse receiver, where each note says whether it comes from the extracted layout. Each one came from a run of the block's own bench deck (``receiver``, ``delay_line``, the sampler aperture run, the channel bench) or the lane, at the corner that the note names. These runs were made in scratch folders while the block was designed, so they are not kept. The figures of the present design are in the README and in ``doc/bench_results.rst``.

Channel
-------

Impedance and loss at 1 GHz
   A line with 3.0 dB of loss over 20 mm at 1 GHz has a series resistance about equal to its external reactance. In any causal skin-effect model the internal reactance equals the skin resistance, so the line cannot be 50 ohm at 1 GHz as well, and forcing it there needed a negative external inductance. The model is 50 ohm in its external inductance over its capacitance, which is what a TDR step shows, and its characteristic impedance is 71 ohm at 1 GHz, 64 ohm at 2 GHz and 54 ohm at 10 GHz. The reflections that follow are part of the noise that the channel bench measures.

Noise split at half height
   The first wrong-polarity noise figure read 87 mV because the window before the victim's edge ended at half height, so the pulse's own rising flank counted as noise. The split now lies where the pulse falls below 10 % of its peak.

Noise read at the victim's own edge
   The wrong-polarity noise took the largest value before the point where the victim's pulse passes 10 % of its peak, and that maximum was the victim's own rising flank one time step earlier: 18.7 mV at ff, 1.26 V, -40 C with worst-case passives and 15.4 mV at slow, about 7 % of the peak, while the largest crosstalk in the same runs was 13.9 and 12.2 mV. A larger crosstalk would have read the same. ``noise_mv`` is now the run with PRBS7 neighbours less the same victim pattern with quiet neighbours, so the victim's pulse cancels, split at the victim's peak. ``noise_worst_mv`` is the worst bit pattern by peak distortion: each neighbour's single-edge response at the victim's pad gives its bit response, the positive parts of the bit response summed over every UI shift give the worst excursion of either sign on an AC-coupled line, both neighbours are added at the same phase of the UI, and the victim's own undershoot after its peak is added. At fast they read 13.1 and 18.0 mV and at slow 11.7 and 14.0 mV (``make channel`` at each corner, schematic blocks), against 14.8 and 15.4 mV from the old window (recorded in c633dd7).

Crosstalk at 0 Hz
   The loss deck stopped with "argument out of range for db", because the far-end crosstalk is exactly zero at DC. The sweep starts at 5 MHz, and the FFT sweep, which uses real and imaginary parts, still starts at 0 Hz.

Neighbours without a driver
   The channel and termination benches drove their neighbours from sources straight into a coupling capacitor, while the lane used real drivers. The three benches now share one builder with real ``tx_driver`` neighbours. The wrong-polarity noise at the RX pad is 12.9, 15.4 and 14.8 mV at typical, slow and fast (``make channel``, schematic), against 13.6, 13.7 and 15.6 mV before.

TX die
------

Serializer outputs late
   The serializer's outputs switched 240 to 330 ps after the falling clock_1g at typical, too close to the mux select edge, because the divider took 190 ps from clock to output through three stages after its slave. Clocked-NOR masters now give the complement straight from the slave, and larger slave and output stages bring it to 140 ps.

Data-dependent mux delay
   The data mux took 81 or 112 ps after the rising clock depending on the data, because in each pass gate only one device was driven by clock_1g itself and the other waited for the inverted clock. A phase splitter matched in delay, with pass gates of equal strength, cut the spread to 10.7 ps.

Forwarded clock duty cycle
   The forwarded clock's duty-cycle error at the pad was 12.8 ps at typical, 7.8 ps from the mux and 5 ps from the driver. The matched mux and a trim of the driver's predriver brought it to 3.6 ps.

Reset too close to a clock edge
   A bench reset released 225 ps before a rising clock_1g edge was missed by the quarter flop at slow, so clock_250m started 2 ns late and a word launch landed on a latch's closing edge (one error in 136 bits). The reset must reach mid-rail at least 250 ps before a rising edge at slow, so the lane releases it midway between two edges and launches words from the measured clock_250m edge.

Clock from the bench source
   clock_1g reached the muxes and the divider straight from the bench source. The TX die's clock drives seventeen muxes, the divider and the tree, about 680 fF, so ``tx_clock_buffer`` was added. A two-stage buffer gave a 190 ps edge at slow and the slow lane failed with 46 errors in 160 bits. Four stages that end at a fanout under two give a 73 ps edge and no error. The forwarded clock's duty error at the clock driver's output inverter is -2.2, -6.1 and -4.6 ps at typical, slow and fast, against -3.5, -7.3 and -5.3 ps without the buffer (a TX-only deck, schematic).

Odd bits early at slow
   The model's block runs find the data's odd bits 14.6 ps early at the TX pad at slow (20.4 ps on rising edges, 8.9 ps on falling), against 5.4 ps at typical, because the mux's match of its pass-gate clock to its inverted clock does not hold at slow. It is not fixed. The link model carries it as ``tx_duty_error_ps``.

Pulse receiver
--------------

Keeper stronger than the driver
   The first latch was a keeper fighting a driver inverter, and its full-rail keeper overpowered the driver, so the receiver never set within 300 mV. It became a Schmitt stage whose hysteresis legs are switched by the state node, so the threshold is a ratio of matched devices.

Gain that followed gm
   With the gain set by gm times the feedback resistor (3 at slow, 5 at fast), the thresholds spread by a factor of 3 over corners (110 and 36 mV). A diode-connected inverter load now sets the gain by a width ratio.

Bench state lost between runs
   ngspice vectors made with ``let`` vanish when ``tran`` opens a new plot, and ``step`` is a reserved name, so the bisection lost its bounds. Loop state now passes through ``set`` variables.

Sensitivity at slow under mismatch
   The first receiver needed 74 to 77 mV at slow and 99.7 mV in the worst of 30 mismatch samples, against the 80 mV limit, because its input and Schmitt stages were too slow for a 150 ps pulse and its offset referred to the input was large. Six recorded attempts are in the table below. Resistor feedback in place of the hysteresis legs was too weak at slow (77 to 141 mV). Widening the input stage as one finger moved its trip point out of the hysteresis window, so it is scaled by fingers. Wider minimum-length devices barely cut the offset, because the kit's mismatch model spreads every device's length by about 2 nm whatever its width, so the input stage, its replica and the Schmitt stage moved to l = 0.18 um. Small rppd source resistors on the Schmitt drive pair take a larger share at fast than at slow and narrow the spread of thresholds over corners.

   ============  =================  ===============  ==========================  ================
   Candidate     slow set/reset mV  slow worst, mV   worst immunity slow/fast    current, uA
   ============  =================  ===============  ==========================  ================
   first         74.5 / 77.1        99.7             45.0 / 22.2                 125
   input x2      64.8 / 62.7        77.6             50.2 / 21.9                 260
   input x4      63.3 / 66.2        86.4             48.1 / 25.1                 478
   l = 0.18 um   62.3 / 60.0        73.4             49.4 / 23.3                 490
   six fingers   62.1 / 59.8        70.9             50.8 / 27.3                 740
   final         58.6 / 53.4        68.2             41.2 / 28.5                 748
   ============  =================  ===============  ==========================  ================

   Worst values are over 30 untrimmed mismatch samples (seeds 1 to 30) of the ``receiver`` deck, schematic. The current is the receiver's quiescent current at typical.

Receiver starts in the metastable middle
   The DC operating point leaves the latch at mid-rail, and at the fast corner it settles high and misses the first rising pulse. The sensitivity bench puts it into a known state with a large opposite pre-pulse, and the lane discards its first words.

Schmitt stage in place of the latch
   The second stage was a Schmitt stage rather than the cross-coupled latch of the specification. Its drive pair on ``first`` conducted in both states, the state was held by a ratio of conducting devices, and its operating point rested at mid-rail. It became two cross-coupled inverters that a ratioed set and reset pair, gated by ``first``, overpowers past a threshold, as in the latch stage of "A 3Gb/s AC Coupled Chip-to-Chip Communication using a Low Swing Pulse Receiver" (section Latch stage). Unlike the first keeper, the latch inverter that the pair fights is weak (0.35 and 0.8 um), and the hysteresis is the ratio of the pair to it.

Threshold spread of the latch
   The plain ratioed latch read 70.3 and 59.2 mV at slow and 43.9 and 37.3 mV at fast, a spread between corners that left little room for mismatch. rppd source resistors (w = 0.75 um, l = 1 um) on the pair take a larger share of its drive at fast than at slow. With the pair at 3.5 and 6.5 um and the keeper at 0.35 and 0.8 um the thresholds are 59.8 and 58.9 mV at slow and 41.9 and 45.7 mV at fast. The attempts are below, from ``signoff sim signoff/lane.toml receiver`` (schematic) where the worst of 30 samples is given.

   ==============================  ================  ===========  ==================  ============
   Candidate                       slow set/reset    slow worst   worst immunity      current, uA
                                   mV                of 30, mV    slow/fast, mV       (typical)
   ==============================  ================  ===========  ==================  ============
   ratioed latch, pair 2.5/4.5     70.3 / 59.2       not run      not run             858
   latch skewed for a DC state     never set / 35.9  not run      not run             767
   keeper 0.3/2.0, pair 5/2.5      122.0 / 43.5      not run      not run             857
   pair 2.5/5.5                    57.7 / 61.8       not run      not run             772
   keeper 0.4/1.0                  58.9 / 58.9       64.4         50.4 / 30.6         759
   pair 2.5/5.5, keeper 0.4/0.8    48.1 / 53.1       not run      not run             772
   degeneration alone              103.4 / 88.9      not run      not run             747
   degeneration, pair 3.5/6.5      80.5 / 71.1       not run      not run             764
   same, keeper 0.4/0.8            65.9 / 59.2       not run      not run             764
   final, keeper 0.35/0.8          59.8 / 58.9       66.7         53.4 / 36.6         764
   ==============================  ================  ===========  ==================  ============

   The keeper 0.4/1.0 figures of 30 samples come from a script with the kit's mismatch libraries and seeds 1 to 30, not from sign-off. For the final design it agrees with sign-off at slow (66.7 mV) and reads 36.0 against 36.6 mV at fast.

Metastable operating point of the latch
   A bistable latch has a third DC solution at mid-rail, and the operating point converged to it from the solver's symmetric start (q at 0.62 V, q_b at 0.60 V at typical). Skewing the latch moved the result between high, low and mid-rail with the corner and the mismatch sample. A ``.nodeset`` in the block starts the solution from q low, and the operating point lands with the output low at every corner and in each of 30 samples. The nodeset guides only the simulator, so an extracted receiver must carry it too.

Bench counted a late or inverted set
   The sensitivity bench counted a set if the output had moved by the end of the run, 1.2 ns after the pulse, so a slow set passed, and a receiver that ended in the pulse's state with no pulse read 0 mV, which passes the 80 mV row. A set now counts only if the output crosses mid-rail within one UI of the pad peak and holds to the end. The bench prints no figure if the output ends in the pulse's state with no pulse, or is not within 20 % of the opposite rail before the pulse. The bound raised the Schmitt receiver's slow figure from 58.6 to 59.8 mV. The bench's tests no longer skip where ngspice is missing.

Drawn pulse receiver
--------------------

Salicide blocks of the feedback resistor
   The 38 um feedback resistor is drawn as four straight rppd pieces of 9.5 um in series, so that it fits the height of the pmos row, and lvs merges them into the schematic's one device. At a 1.2 um pitch the kit's deck found the pieces' salicide blocks 0.3 um apart (Sal.b, 0.42 um) and their EXTBlock shapes too close (EXTB.b, 0.31 um). The pitch is now 1.4 um.

Contact bars at the guard ring's corners
   The four sides of the p+ guard ring were drawn as full-length tap strips, so their contacts overlapped at the corners and the deck read them as contact bars (CntB.a, CntB.b2 and five more). The sides now stop short of the corners, and the corner squares carry diffusion and metal1 with no contact.

Operating point with the extracted receiver
   With the extracted receiver in both paths, the lane's prerun and lane decks at slow failed every fallback of ngspice's operating point at some codes and not at others (code 25 failed and code 0 passed in one run, the reverse after the route capacitors were added). The extraction drops the schematic's nodeset on the latch, and a nodeset on q and q_b in the deck made code 0 fail as well. A transient operating point of 200 ns at 1 ns steps finished, but short of the DC solution (q at 47 mV against 74.8 mV), and at 10 ns steps it failed on the clock source node. A 1 Gohm shunt from every node to ground (``rshunt``) lets dynamic gmin stepping finish at codes 0, 25 and 34 at slow, and at codes 0 and 35 at typical and 0 and 31 at fast. It adds about 1 nA a node, far below the supply currents that the lane measures.

Word clock's first rise after the reset release
   After the shunt was added, the TX word clock at slow rose 0.92 ns after the reset release, fell 1.09 ns later and then ran on a grid 2 ns away from the one of earlier runs (rises at 3.665 and 6.675 ns, against 4.681 and 8.681 ns). The prerun took the first rise as the word edge, so the lane launched its words against it while the serializer latched them on the grid, and the lane found no data edge where it expected one. The prerun now takes the first rise after the release that lies on the grid of its last rise. The short first high phase of the divider is not mended: the logic resets its gearbox and the training aligns the words whatever the phase.

Model edges earlier on the extracted receiver
   With the extracted receiver in both the lane and the model's block runs, the 4 fF output routes in the slice, the node shunt and the word launch on the steady grid, the model's latch-output edges at slow came 17.9 ps before the transistor lane's (mean absolute and mean signed, largest 26.2 ps, 64 edges), against 12.8 ps on the schematic receiver and the project row's 15 ps (run: the CI run of the drawn receiver). The PRBS compare still found 0 errors in 128 bits. A slow lane run with the pad, bias and TX pad probed split the error in two. The lane's driver input, the mux output, has 20 to 80 % edges of 46 ps rising and 48 ps falling at slow, while the edge deck fed the driver from the bench source through 100 ohm at 29 and 33 ps, so the driver and the pad came later in the lane than in the model by about 9 ps. From the pad's threshold crossing to the latch output, the lane's receiver took 3.7 ps longer than the model's table on rising and 14.3 ps on falling latch edges (30 edges each, overdrive about 160 mV). The edge deck now feeds the victim's driver from a mux_2to1 tied 1, 0, which forwards the source as the data mux forwards its bit, so the responses start from the lane's own driver-input edges; the neighbours keep the bench source, as in the lane. At slow the edge error fell to 6.9 ps (mean signed -6.6 ps, largest -15.0 ps), the eye error to 1.1 % and the margin moved from 0.742 to 0.736 UI, at the same code. The receiver's part, mostly on falling edges, is not explained yet.

Mux held node in the edge deck at fast
   The first CI run with the mux-fed driver failed at fast: the edge deck found no rising edge at the victim's driver input. The mux tied 1, 0 retimes its odd input in a latch that is open only while its clock input is high, and the edge pattern holds that input low for its first 12.5 ns, so the held node kept whatever the operating point gave it. At fast it came up high, the mux output was high from the start and the first rise never came. An initial condition holds the node at vss_tx. At typical and slow the responses are unchanged to 0.1 mV.

Floating pieces of the resistor heads
   Magic writes a few wiring nets of the rppd pieces that reach only capacitors, and sign-off ties each to ground through 1e15 ohm (``Rfloat``). The lane's deck check refused those elements, which no drawn block had carried before. It now accepts, in a drawn block only, wiring capacitors and a tie of at least 1e12 ohm to ground.

Threshold at the cold end of the slow corner
   At ss, 1.14 V and -40 C the extracted receiver needed 81.9 mV with no mismatch and 91 mV in the worst of 30 samples, against 80 mV. A review run found receiver and replica drawing 0.43 mA there against 1.46 mA at typical. With the pulse stretched from 150 to 850 ps the same schematic receiver set at 38.0 mV at that crossing, 27.8 mV at typical and 30.4 mV at fast, so the 150 ps threshold is set by the speed of the input stage rather than by the latch's balance. The stage's gain-bandwidth falls with its class-A current. Every change tried moved the thresholds of all corners nearly together, so the cold threshold stayed 1.9 to 2.1 times the fast one, and the immunity at fast bounds how far the whole window can move down. The attempts are below (schematic, one nominal run each of the ``receiver`` deck).

   ===================================================  ===========  ===========  ==========
   Candidate                                            cold, mV     fast, mV     typical,
                                                        set / reset  set / reset  mV
   ===================================================  ===========  ===========  ==========
   previous receiver                                    82.5 / 82.0  41.9 / 45.7  49.6 / 49.7
   input stage and loads 1.3 times wider                77.7 / 80.6  39.8 / 46.0  46.9 / 49.6
   set and reset pair 1.23 times wider                  77.3 / 74.1  38.7 / 41.3  45.9 / 44.4
   half the degeneration                                71.7 / 68.2  35.2 / 36.7  42.4 / 40.7
   keepers in series with devices gated by first        58.5 / 55.3  30.2 / 32.6  37.1 / 38.1
   keepers in series with 3 kohm rppd                   78.1 / 71.2  33.7 / 33.2  44.1 / 41.5
   diode loads 2.4 and 4.8 um                           65.6 / 63.0  32.7 / 35.3  39.0 / 38.4
   same, set pmos 6 um                                  68.5 / 61.8  34.4 / 34.5  41.3 / 37.6
   same, diode loads 2.46 and 4.92 um (final)           69.4 / 62.7  35.0 / 35.1  41.9 / 38.1
   ===================================================  ===========  ===========  ==========

   Keepers that track the drive pair's bias (a device gated by ``first`` in series with each) narrowed the spread only to 1.94, at the cost of two devices, and keepers limited by a resistor widened it. Diode loads at about a tenth of the input width raise the stage's gain, which lowers the whole window, and a 6 um set pmos balances the two polarities at fast, where the set side was the weaker. The last step chose the loads between the two edges of the window on the extracted layout over 30 samples (``signoff sim`` of the receiver bench in ``signoff/lane.toml``, ``signoff/rx.toml`` and ``benches/crossed.toml``), with the wrong-polarity noise of 19.2 mV at ff, 1.26 V, -40 C and wcs passives (``make crossed``) in view:

   ==============  ===============  ===============  ================
   Diode loads,    slow, -40 C,     fast, weaker     fast with wcs
   um              worst, mV        threshold, mV    passives, mV
   ==============  ===============  ===============  ================
   2.4 / 4.8       71.7             26.6             28.6
   2.46 / 4.92     72.6             28.9             30.9
   2.52 / 5.04     78.7             not run          32.1
   ==============  ===============  ===============  ================

   At 2.4 um the fast-wcs crossing kept 1.49 times its own noise, under the 1.5 of the immunity budget, and at 2.52 um the cold crossing kept 1.3 mV of margin. A load width of 2.5 um gave fingers of 0.417 um, which the kit's PCell draws without contacts, and the extracted receiver's pad gain then failed the bench's check. With 2.46 um (0.41 um fingers) the receiver needs at most 52.8 mV at slow and 72.6 mV at slow and -40 C, and its weaker threshold is at least 28.9 mV at fast and 29.0 mV at ff, 105 C and 1.14 V, against 23.4 mV (``signoff run signoff/rx.toml``, and ``signoff sim`` of the receiver bench of ``signoff/lane.toml`` at fast). The immunity margin at fast is smaller than before (36.3 mV), which the ``rx_immunity`` row still holds.

Threshold against the pulse's width
   The worst crosstalk at the RX pad arrives as a pulse about 300 ps wide at half height, and the receiver's thresholds fall as the pulse widens, because the input stage and the ratioed latch both integrate. At ff, 1.26 V, -40 C with worst-case passives the schematic receiver's set and reset thresholds were 37.6 and 38.2 mV for 150 ps, 26.8 and 28.3 mV for 300 ps and 23.5 and 25.5 mV for 1 ns, and at ss, 1.14 V and -40 C 69.4 and 62.7, 43.4 and 39.3, and 35.9 and 32.5 mV. A 21 mV pad step moved ``first`` to 63 % of its final swing 44 ps after the pad's half height at that fast crossing and 97 ps after it at the cold one. The extracted receiver's weaker threshold for 300 ps was 21.8 mV in the worst of 30 samples at the fast crossing (26.2 mV nominal), against the 25.1 mV that 1.5 times the worst-pattern noise asks, while the cold 150 ps threshold held 80 mV with 7.4 mV to spare. Any change that scales both thresholds alike trades one row against the other, so the ratio of the weaker 300 ps threshold at the fast crossing to the stronger 150 ps threshold at the cold one had to rise above about 0.40 from 0.386.

   ===============================================================  ==============  ==============  =====
   Attempt                                                          cold 150 ps     fast 300 ps     ratio
   ===============================================================  ==============  ==============  =====
   present receiver                                                 69.4 / 62.7     26.8 / 28.3     0.386
   1. keeper nmos 0.4 um                                            76.1 / 63.0     30.3 / 28.3     0.372
   1. set pmos 10 um, set resistor 2 um long                        72.9 / 71.7     28.5 / 30.6     0.391
   1. same, keeper nmos 0.4 um                                      80.8 / 71.7     32.9 / 30.6     0.379
   2. thick-oxide keepers, 1.5 and 3 um at l = 0.45 um              62.7 / 31.4     24.2 / 10.2     0.163
   2. set nmos on q_b behind an inverting stage of gain one         70.5 / 61.8     25.9 / 25.1     0.356
   2. keepers as two stacked devices, 0.78 and 2.1 um               78.0 / 70.9     30.2 / 33.5     0.387
   3. 12 um gate resistor on the diode loads, keepers 0.48/1.15 um  73.6 / 69.7     32.5 / 35.2     0.442
   3. same, keeper nmos 0.46 um (final)                             71.2 / 69.7     30.7 / 35.2     0.431
   ===============================================================  ==============  ==============  =====

   Each pair is the set and reset threshold in mV from one nominal schematic run of the ``receiver`` (cold crossing, 150 ps pulse) or ``receiver_wide`` deck (fast crossing with worst-case passives, 300 ps pulse), and the ratio is the weaker threshold at the fast crossing over the stronger at the cold one. The first attempt resized the latch alone over 18 combinations of keeper width (0.35 and 0.4 um), set pmos width (6, 8 and 10 um) and set resistor length (1.5, 2 and 3 um), and the ratio stayed between 0.20 and 0.39, because whatever lifted the weaker polarity at the fast crossing lifted the stronger one at the cold crossing as much or more. The second changed the latch's form. Thick-oxide keepers, whose strength should rise steeply with supply and process, were far too weak at fast. A set nmos behind an inverting stage, so that both sides are an nmos against a pmos keeper, and stacked keepers, which quarter the keepers' mismatch area, both gave a lower ratio, because the short single keepers' strength rises about twofold from the cold to the fast crossing and that rise is what lifts the hysteresis at fast. The third made the input stage faster where it is slowest. A rppd between ``first`` and the gates of the diode loads turns them into active inductors: their impedance rises from 1/gm toward the resistor above a few GHz, so a 150 ps pulse gets more gain than a long one and the thresholds depend less on width. 12 um of rppd (about 7 kohm) raised the ratio to 0.44. 16 um raised it to 0.45, but at ss and -40 C ``first`` then rang into the pad through the input devices' gate-drain capacitance, and 20 um failed the bench's pad calibration there outright. Stronger keepers then lifted the window until the cold row and the wide row had about equal room.

   The receiver now carries the 12 um gate resistor and keepers of 0.46 and 1.15 um, drawn below the feedback resistor as two 6 um pieces. On the extracted layout the worst of 30 samples is 27.2 mV for the 300 ps pulse at the fast crossing, against 25.1 mV, and 77.1 mV for the 150 ps pulse at ss, 1.14 V and -40 C, against 80 mV (``signoff run signoff/rx.toml``). The mismatch spread is set mostly by the keepers, whose ratio to the set and reset pair moves each threshold by about 6 % per sigma. The transistor lane at typical, slow and fast still crosses 128 bits with no error, with eyes of 0.945, 0.913 and 0.959 UI (``signoff sim`` of the lane bench at each corner).

Pad amplitude of a small pulse
   With the gate resistor in place the receiver bench failed at ss and -40 C on four of 30 samples: a 37.5 mV target reached the pad at 36.5 mV, 2.6 % low. The bench scales the source by a pad gain measured with a 0.6 V pulse, but while ``first`` swings the input devices' gate-drain capacitance draws current from the pad, and a small pulse, which leaves the stage out of saturation for its whole width, loses more of its height than the large one (pad gain 0.512 at 72 mV of source against 0.525 at 0.6 V). The bench now scales the source by the shortfall and runs again, up to three times, before it holds the pad to 2 % of the target. The threshold it prints is still the pad's measured peak.

Delay line and clock buffer
---------------------------

PMOS loads alone collapse the clock
   The first delay line loaded each stage with a PMOS gate behind an NMOS series switch. The switch passes only up to vdd less a threshold, so the load slowed rising edges three to five times more than falling ones, every other node's high phase shrank, and the clock collapsed at slow code 63. A grounded NMOS gate was added to balance the edges.

Series switches at slow
   With an NMOS series switch in front of each load gate, the switch passes only up to vdd less a threshold raised by body effect, which at slow is about mid-swing, so the load hung on a weak switch at the trip point and the span at slow ran 3.4 times that at fast. The load gates now sit directly on the stage node, with their source and drain driven by the select line and its complement, so no node floats.

Floating load nodes
   Load nodes behind open switches drifted, and the code-0 delay moved 11 ps over three pulses at slow. Driving the loads from the select lines fixed it.

Select lines that bounced
   With one small driver per select line, the channel charge of every clock edge moved the heavily loaded lines, and the delay went non-monotonic at code 7 to 8 at fast (819.7 ps to 811.3 ps). The drivers are now sized per load unit.

Binary loads beside each other
   The binary loads on two adjacent middle stages gained delay from each other, which shrank every step from 8k+7 to 8k+8 to 5.6 ps at fast. They now sit on the first and last stage (8.6 ps smallest step).

Duty cycle at slow
   The first delay line and clock buffer moved the falling edge against the rising one by 40 ps at code 0 and 116 ps at code 63 at slow, against 25 ps for the whole clock path, because the PMOS loads dominated at slow and the buffer's driver carried far more load than the stage before it. The balanced loads, a pass gate in the true path matching the complement's inverter, and a buffer sized for fanout 4 bring it to 5.6 ps at slow.

Wide single-finger PMOS
   A single-finger sg13_lv_pmos of w = 32 um gave 104 uA/um at typical against 206 uA/um for fingers of 14 um or less, so the buffer rose 40 to 50 ps late. Every PMOS finger is now 9 um or less.

Bench time
   The first delay line had 652 devices and its bench took about 25 minutes a corner. The redesign has 148 devices, times each code on its second pulse, and runs in 3.3 to 5.7 CPU minutes a corner.

False step from an unsettled pulse
   On a long line the first pulse after the operating point comes out short and switched-off load nodes take several periods to settle, so timing each code on a different pulse gave a false 10 ps step at slow. Every code is now timed on the same settled pulse, and later codes search for their edge from the previous code's delay.

Floating divider nodes
   The ``delay_line`` bench's operating point needed source stepping at typical and fell back to transient operating point in 5 of 72 runs. With clock_b stopped high, the RX divider's precharge node b0 had no DC path and sat at 0.61 V. Keepers steered by a neighbouring node discharged a0 at the start of evaluation at slow and stopped the count. Each dynamic node now has a weak latch of its own, and all 72 operating points at each corner converge at ngspice's dynamic gmin stepping, which a chain of eight kit inverters already needs from the solver's zero start.

Stand-in lines between time points
   The ideal lines of the bench's test stand-in interpolate between time points, and the bench's 20 ps step read code 5 as 345.4 ps instead of 352 ps. A 40 ps tick in the stand-in makes every delay exact to 0.01 ps.

Supply change after training
   Every bench held both supplies at the corner's value from the operating point on, so none showed that the clock path, 1.2 to 2.9 ns of CMOS on ``vdd`` with no twin in the data path, moves against the data when ``vdd`` moves after training. The datasheet gave a retraining rule for temperature alone and listed supply changes as not run. On the transistor lane with the code held as trained and ``vdd`` moved over 30 ns, slow at code 25 from 1.14 to 1.26 V received the data a whole bit off, and fast at code 31 from 1.26 to 1.14 V gave bit errors. The link model's block runs at 1.14, 1.2 and 1.26 V (``make supply-drift``) put the drift at 1.87 to 3.77 ps a millivolt, against 0.68 to 0.94 ps a degree, and a transistor lane with a moving supply (``make supply-step``) shows it on the slice. The client's rule now holds both: re-centre after 40 C or 10 mV, whichever comes first, and train again after any larger move of ``vdd``. The bench holds the two rules together at every corner. The circuit was not changed, and a clock path that tracks the supply would be an architecture change.

Sampler and word path
---------------------

Sampler aperture too wide
   The first sampler was a true single-phase flop with a 140 ps window at slow, because its first stage charges through two series PMOS that the clock cuts off early in its ramp. It became a sense-amplifier flop.

Floating sense node
   The sense amplifier's low side floated near 0.3 V once the data input turned its own side off, which pushed the clock-to-Q out. An always-on NMOS bridge between the pair drains holds it, at 1.0 um, since 0.3 um still left 80 ps of hold push-out.

Slow set-reset latch
   The NAND set-reset latch after the sense amplifier gave 220 to 320 ps of clock-to-Q at slow. A direct pull-up and an inverted pull-down from the sense nodes, with a long-channel keeper, replaced it.

Kickback on the data complement
   The inverter that makes the data complement was held back by kickback from both tails and took about 95 ps at slow. It was widened to 3 and 1.5 um, and a pass gate on the true input matches its delay.

Decisions biased toward zero
   With equal input devices, decisions near the data edge leaned toward 0, giving a 40 ps rise window and a -30 ps fall window at slow. The true input is now 2.5 um and the complement 1.0 um, which centres both and gives an aperture of 16.8 ps.

Time step at source breakpoints
   ngspice stopped with "Timestep too small" at PULSE and PWL breakpoints when ``tran`` had no maximum step. Every bench now gives one.

Divider too slow for sixteen deserializers
   With fifteen more deserializers' input capacitance and 150 fF of tree wire on phase0, phase1 and the word clock, the divider's edges came 821 to 978 ps after clock_b at slow, and every capture fell after the sampler's next launching edge, with a worst slack of -491 ps (``make capture CORNER=slow``, schematic). Its buffers had been sized for one deserializer. Four-stage tapers at fanout 3 still left -139 ps. Each output is now three stages from its flop, skewed toward the capturing edge, with flop slaves twice as wide, and the worst slack at slow is +69 ps against the launching edge. The three inversions make the outputs the complements of the counts, which frames the word two clock_b edges later and keeps the capture order.

Lane
----

Time step as maximum step
   The first lane deck ran ``.tran 2p``, which in ngspice also caps the time step at 2 ps. The whole slice then took 16.5 CPU seconds per simulated ns, 8.3 s a bit at typical, with 90 % of it in device evaluation. A 10 ps step, whose delays lie within 0.2 ps of the 2 ps step in the delay-line bench, brought the first transistor lane to about 3.5 s a bit. The 148-device delay line then brought it to about 1.7 s a bit.

Maximum step of 20 ps
   With ``.tran 10p STOP 0 20p`` in place of the 10 ps cap, the typical lane's latch-output edges moved by 1.0 ps on average and by up to 2.5 ps, against 0.6 ps for the victim's first edge at the driver input, so the edge error against the model grew from 6.09 to 6.45 ps and the eye error from 0.87 to 0.93 %. The longer steps change the integration error of the pad pulse that trips the receiver, as a 20 ps step raised the edge response's peak in the block runs (see Time step of the block runs, under Link model). Many of them were also rejected at the next edge. Accepted time points fell by 4.5 % while rejected ones rose from 1,805 to 3,022, so the deck took 4 % more time points and 4.5 % more Newton iterations. The lane keeps the 10 ps cap (run ``typical_tmax20`` in Bench results, Transistor lane simulator settings).

Reset source with equal time points
   The short run that times the RX reset held the reset with a release time of 1 s. At six significant digits the PWL's two points at 1 s and 1 s plus the edge printed alike, and ngspice warned of non-increasing time points. The release in that run now lies at twice its stop time.

Relative run folders
   ``make channel`` and ``make termination`` wrote their corner header into a folder given relative to the project root, but ngspice runs inside that folder, so the include was not found. The header and cell files are now written and named by absolute path.

Code at the end of the range
   With the new delay line the phase rule at typical chose code 0 (4.3 ps off) over code 37 (7.1 ps off), which leaves no room to move the clock earlier. Every code within half a step of the best is now a candidate, and the one nearest the middle of the range is chosen.

Deck check passed planted decks
   The lane deck check accepted both channels removed with the RX words driven by PWL sources through 1 mohm, an ideal pulse on data_pad_rx, a source from data_pad_rx to vdd, the data channel's RX ports rotated, and a ``.lib`` line that defined a behavioural pulse_receiver ahead of the real one. A top-level element passed when one of its nodes was a bench net, a missing channel went unnoticed, ``.lib`` lines were skipped, and ngspice keeps the first definition of a subcircuit and only warns. The check now compares the top level with the exact list of the lane's elements and nodes, takes libraries only from the kit and includes only from the kit, the blocks, the channel and the run's own header and cells, and voids a run on a redefinition warning.

Compare matched the neighbours
   The neighbours ran PRBS7 with other seeds, which are shifts of the victim's stream, so the compare found data_left's stream with no error at offset 81, data_right's at 80, clock_left's at 115 and clock_right's at 113. The neighbours now run PRBS9 and PRBS15, which differ from every shift of the victim's pattern in at least 48 of 144 bits, and the alignment must fall in a window worked out from the launch, the reset release and the block latencies.

Neighbours not aligned with the victim
   The neighbours were timed by a fixed 60 ps estimate of the mux delay. The measured delay from the clock source is 112.2, 150.4 and 86.1 ps at typical, slow and fast, so the neighbours led the victim by 27 to 93 ps. The prerun now measures the clock mux's delay at each corner and the neighbours start with the victim at the driver inputs.

Environment only in CI
   ``make check`` stopped at "No module named pytest" on a fresh machine, because only ``.ci/run`` built the Python environment. The Makefile builds ``build/venv`` from ``requirements.txt``.

Logic
-----

Reset never applied in the benches
   A testbench reset that starts low at time zero gives Icarus no falling edge, so the asynchronous resets never fired and the flops stayed unknown. The benches drive the resets high and then low.

Wrong stimulus in the watchdog bench
   The watchdog bench first fed each byte from a 16-bit PRBS step, which is not PRBS7, so every code failed. It now sends a 127-byte PRBS7 table.

Size of the per-bit paths
   ``rx_top`` synthesises to 14,396 generic cells in Yosys, most of them in the sixteen per-bit paths of about 660 cells each. The PRBS7 checker's runs of eight, built from shared pairs of equal neighbours, cut its cells per bit from 179 to 124 and were kept. A marker detector built from shared terms (192 to 195 cells) and an indexed read multiplexer in ``rx_registers`` (1,715 to 1,785) were larger and were reverted. One 64-bit AND map of the live bits with an ever-passed flag per bit takes 80 flops in place of 1,024.

Icarus 13 limits
   Icarus 13 rejects unpacked-array parameters, ``inout`` function arguments, writes to package variables and constant part-selects inside ``always_comb``, takes ``before`` as a keyword and warns on ``unique case``. The RTL avoids each.

Idle status without RESET after a core reset
   A poll just after a three-clock reset of the RX logic read status 0, idle with no ``RESET``, for a few APB clocks (case ``rx_core_reset_during_sweep``). The core reset had cleared the status crossing's request, so the APB side took the crossing's hold, which reset to all zeros, as a bundle. The holds of the RX status and TX pattern returns now reset to the logic's own reset state, idle with ``RESET`` and PRBS7 with ``RESET``.

Written pattern from a stale return
   Taking the TX's written pattern from the first return after an APB reset can take a return sent before the take that the reset interrupted, and ``PENDING`` would then stay set for good, with every pattern write refused. The written pattern is taken from each return until two have arrived since the pattern crossing turned idle.

Slip multiplexer of 48 positions
   Written as a part-select of the 64-bit window, the slip multiplexer took 318 cells a bit (``bit_slip`` alone through ``synth``, ``dfflibmap`` and ``abc`` on the typical Liberty file), against 141 for the 32 positions before. Six shift stages of 32 down to 1, each only as wide as the stages after it still need, take 163.

Spread rule on full starts
   The first spread rule kept the earliest and latest starts in two comparison trees, which took 1,136 cells of the flattened ``rx_top`` even on 4-bit places within the word. Since two starts can be 32 UI apart only when one lies in 0 to 15 and the other in 32 to 47 at the same place in its word or later, one tree of 4-bit places finds the earliest of the first group, and each start of the second group is compared with it, 646 cells fewer.

Field write before the status after a reset
   With the spread rule rebuilt from sets, ``code_crossing`` failed one case with nothing wrong in the logic: its first ``RX_MANUAL_CODE`` write, 20 APB clocks after both resets, was refused because ``PENDING`` was still set, one status bundle of two having arrived. The bench replaces the synchronisers by a model that resolves a changing bit a clock early or late at random and draws again while it is late; with the changed sequencer the draws came out otherwise (how Icarus moved them was not traced): the word-clock reset synchroniser released 8 ns earlier and the logic-clock one stayed late for six clocks in a row, so the bundles came 30 ns later than before. The register map already says that the command fields are refused until two bundles have arrived after a reset, and the training code waits for ``PENDING`` to clear before it writes them; the RX harness's reset now does the same, and fails the bench if ``PENDING`` is still set 1,000 polls later.

Dead flag of a repaired line cleared by the slip search
   With one line repaired, ``RX_DEAD`` read zero after a good training, although the sweep had flagged the line (firmware cases ``firmware_dead_line_0``, ``_8`` and ``_15`` and the model's ``open_line``). The slip search cleared the flags of its live mask, which is logical, from the physical dead flags, and its time-out set flags by logical bit, one line too low above the repair. Both now map the logical bits onto the lines that carry them under the repair, so the flags stay physical in every phase.

Re-centring's time only on success
   A re-centring that ended in ``FAILURE`` or ``TIMEOUT`` left ``RX_TRAINING_CLOCKS`` at the last training's count, so the client could not read how long it had run. Every end of a re-centring now loads its own count.

Spread bench last in CI
   The slip search's spread bench, one Icarus process of about ten minutes alone and 42 minutes at niceness 10 in CI, ended last of every run. It takes its spreads from plusargs and runs as four benches side by side (``spread_low``, ``spread_middle``, ``spread_high`` and ``spread_edges``), 3.6 minutes of wall time on four cores for the same 35 cases.

Layout flow
-----------

Generated clock on the output port
   The traffic ports' budgets were first given against a generated clock on the ``logic_clock`` output port, so that they would count from the clock that the client sees. The tree builder stopped with CTS-0114 (the port's clock overlaps a previous clock), since the port is a sink of the logic clock's own tree. The budgets now name ``logic_clock`` with ``-reference_pin`` on that port, which counts from the port's arrival once the tree is built.

Ideal clocks after the tree
   The repair after the tree reads the SDC again, and its ``create_clock`` commands made every clock ideal once more. The logic clock then reached its flops 1.19 ns late at fast with no tree delay at the ports, the traffic inputs of ``tx_top`` missed hold by 0.87 ns, and the repair stopped at its buffer limit (RSZ-0060) after 726 hold buffers. The SDC now sets propagated clocks when ``::clock_tree_built`` is set, and the same paths pass hold before repair at fast (+0.08 ns) and miss it by 0.09 ns at slow, where the timer takes the fast corner's latency up to the divider for the launch.

False hold from the RX gearboxes
   After the tree, ``rx_top`` missed hold by up to 1.81 ns on every path from a gearbox word into the logic clock (``lanes[N].selector.previous``, for example), and the repair began to buffer each word bit. The timer checked hold against a gearbox load on the rising edge of ``logic_clock``, but the gearbox loads only where ``logic_clock`` falls. A hold multicycle of one word clock, from the launch side, moves the check to the next real load, 4 ns away.

Half-period path into the training sequencer
   ``rx_top`` missed setup at the kit's slow Liberty (1.08 V, 125 C) on the paths from the gearbox words into ``sequencer.slips`` and ``sequencer.candidate``, by 5.1 ns after placement and 4.5 ns after the tree before repair. The gearbox word is loaded where ``logic_clock`` falls, so the slip window, the marker detector and the sequencer's compare of all sixteen markers had to settle in half a logic period (4 ns), and the path took about 8.9 ns. The marker detector now registers its result, so the half period ends at the detector's flops, and the slips found on the window of the clock before are the same slips, since the slip is a fixed delay. With the 64 UI window and the spread rule the path from those flops through the spread rule and the enable of the 96 slip flops still missed by 0.45 ns after the tree's repair, so the spread rule and the comparison with the slips are registered too, and the slips take every clock's starts until a set of them is found, a clock later, to qualify. Before placement, with the 5 % derate, the worst logic-clock path is then the detector's half period, +1.5 ns.

Live mask into the spread rule
   With the decision registered, the routed ``rx_top`` still missed setup at slow by 0.23 ns into ``sequencer.qualified`` (run ``build/flow_try2``). The path started at the sequencer's live mask, which gates every leaf of the spread rule's comparison tree and was buffered to a fanout of sixteen lanes. The mask is loaded by a command and read by the search only after the settle at the present code, so its paths into the search's registers are given two logic clocks in the SDC, with the reason beside the exception. The next run (``build/flow_try3``) missed by 0.255 ns on the same endpoint from a detector's start (``lanes[5].detector.position[5]``): the spread rule itself, the leaves' gating, the 15-node tree of earliest starts, sixteen comparisons against it and the AND with every bit's found flag, takes about 7.5 ns at the slow Liberty with the 5 % derate, so the mask was not the only long input.

Spread rule as a comparison tree
   Three changes were made and routed against the miss into the slip search (setup at slow, worst of ``rx_top``): the marker detector's registered result (from -2.05 ns after the tree, and -4.76 ns after routing in the run before), the search's registered decision (-0.23 ns routed, ``build/flow_try2``), and two logic clocks from the live mask (-0.255 ns routed, ``build/flow_try3``). What remained was the rule itself: a 15-node tree of the earliest start in 0 to 15, sixteen comparisons of the starts in 32 to 47 against it, and the AND with every found flag, twenty-odd gate levels. The rule now marks the in-word places of the early starts and of the late starts in two 16-bit sets, ORed over the bits from one-hot decodes, takes a prefix OR of the early set (a wide OR for each place), and ANDs it with the late set: a late start at or after an early start's place is too late, the same rule in about eleven levels, for 371 more cells. Routed (``build/flow_try4``, sources of 1344c21), ``rx_top``'s setup at slow is +0.114 ns, on the gearbox stage, and the logic-clock group, which holds the spread rule, +0.474 ns. The logic bench gave 0 failures in 170 cases on the new rule.

Stock flow under make check
   The first clean-clone CI run with the flow bench failed at once in both tops: the stock flow's make found no rule for ``2_1_floorplan.sdc``. The bench ran under ``make check``, whose ``-j3`` jobserver and ``--output-sync`` reached the stock flow's make through ``MAKEFLAGS``, while every run by hand had none. ``flow/run.sh`` now clears ``MAKEFLAGS``, ``MFLAGS``, ``MAKELEVEL`` and ``MAKEOVERRIDES`` before it calls the stock flow, and ``make -j3 --output-sync=target flow`` then goes through floorplan, placement and the tree as the runs by hand do.

Repair time after the tree
   With ``TNS_END_PERCENT`` at 100 the repair of ``rx_top`` after the tree worked through all 218 failing endpoints at about 10 iterations in 30 s, so it would have taken longer than the whole flow's budget. The repair now covers 5 % of the failing endpoints, setup in at most 100 iterations and hold to its end, and the repair after global routing is skipped.

Detailed routing time
   On one core the detailed router took 4 min 38 s for its first iteration on ``tx_top`` (2,753 cells after synthesis and about 470 ports) and left 1,266 violations, most of them shorts and spacing on Metal2, with 167 mm of wire. It needed five iterations (1,266, 592, 352, 2 and 0 violations) and 898 CPU s in all, and the whole flow of ``tx_top`` took 1,066 s. ``rx_top`` has about six times the cells, so on two cores the flow of both tops does not fit the 20 minutes that CI leaves for it. Pin access, which ran once in global routing and again in the router, spent about 40 % of its time in the C library's ``malloc`` and ``free``, and three quarters of it on the groups of abutting cells whose access patterns it checks together. jemalloc and one site of padding beside every cell cut it from 195 to about 20 CPU s for both passes, and jemalloc cut the first iteration by a fifth. The routing iterations still take about 850 CPU s of the 929 s that the flow of ``tx_top`` now takes (Logic, Layout flow, Run time).

Supply via stack beside an edge pin
   With one site of padding, the I/O placer of ``tx_top`` put the ``pclk`` pin on Metal3 at the die's left edge 0.1 um below a VDD rail, where the TopMetal1 stripe along the core's edge drops a via stack to every rail. The router left one Metal3 spacing fault between the pin's wire and the stack's Metal3 pad from iteration 4 to iteration 10 and cleared it in iteration 11, a stubborn-tiles pass, so iterations 6 and 11 cost 194 CPU s for that fault alone. The pins' places follow the placement, so any placement change can move a pin onto a rail in the same way, and the iteration limit of 20 leaves room for it.

Second routing pass without access points
   With ``-no_pin_access`` in ``DETAILED_ROUTE_ARGS`` the router took the access points that global routing had stored, and ``tx_top`` routed as before. On ``rx_top`` the first pass ended with no violation after 17 min on three threads, the antenna check found three violations and inserted three diodes, and the second pass, which takes the same arguments, stopped with signal 6 in ``GuideProcessor::coverPins``, because the new diodes had no access points. The flow dropped ``-no_pin_access``, since the padding had already cut pin access to a few CPU seconds.

Static reads missed under their net names
   With the sweep's record and the re-centring's walls added to the RX SDC's static reads by their register names, ``rx_top`` ended at -7.15 ns on ``prdata`` in the first flow run with the seventeenth bit. Synthesis had left the walls' and the training clocks' flops unnamed and named the nets they drive, so the patterns matched no flop and the paths stayed timed. The SDC now takes each static-read flop by its own name or as the driver of a net of that name, and a flop that neither matches stays timed.

Setup repair that stopped short after the tree
   With the exceptions right, the setup repair after the clock tree gave up after six iterations and left ``rx_top`` at -0.315 ns on the sequencer's paths, and the routed design would not have closed. The repair now aims at 0.2 ns of slack with its final sizing pass, which alone reached +0.02 ns on the same database (``build/flow24/analysis``). Hold repair keeps the stock setup margin of zero.

Link model
----------

Duty deck without an operating point at ss and -40 C
   The clock-path drift runs the model bench's block runs at -40 C as well as at the locked corners. At ss and -40 C the TX duty deck found no operating point: gmin and source stepping failed and every TX node read nan, so no parameter file could be made. The drift target's configuration puts a 1 Gohm shunt on every node at both temperatures of both corners; at slow and 105 C the sampling offsets moved by less than 0.1 ps and the trained code stayed 25, while the TX edge offsets moved by up to 4.3 ps and the trained margin by 0.008 UI (bench results, Clock path drift with temperature and supply). The model bench's own decks at the locked corners keep no shunt.

Latch crossing one step late
   When the previous sample sat exactly on the threshold, the interpolation took the crossing at the next sample, 5 ps late. The triangle-pulse test caught it (265 ps against 260). The crossing is now interpolated from the last sample at or below the threshold.

Bias step inside the edge's own pulse
   With the termination bias step applied at the response's peak, an edge's own step raised its peak and shortened its receiver delay by 5 ps. The step is applied one UI after the edge, where ``bias_step_mv`` is measured.

Training-clock count at a retrain
   After a second sweep command the first status read still showed the old phase, so the model counted 10 clocks against 17,645. The count ends at the first status read with PENDING and BUSY clear.

Model speed
   At -O2 the superposition loop stayed scalar and took 73 % of the time. GCC vector types and single-precision samples halved the run time, and keeping the bias steps as an event list halved it again at a 1 ps step (1.39e-5 to 8.6e-6 CPU s per bit).

Time step of the block runs
   At a 20 ps maximum step and reltol 1e-3 the edge response peaked at 223.8 mV against 218.4 mV at 2 ps. Reltol 1e-4 at 20 ps gives 218.8 mV with about a tenth of the time points. In the aperture deck a 20 ps step moved the setup bound by more than 2 ps, and 10 ps keeps the decisions of a 2 ps search.

Receiver resolution near its threshold
   A pulse 0.07 mV above the reset threshold left the output at a third of vdd 1.6 ns after the pulse started at slow. The threshold runs last 2.4 ns, and an output not within 20 % of the new rail by then counts as not toggled.

Bias read inside its rise
   One UI after the driver-input edge the bias is still rising (9.5 of 15.4 mV at typical). The parameter file carries the value at one UI of an exponential fitted from 5 to 12 ns after the edge, with a time constant of 119 ns at typical, and each edge response is referenced to the level at its own edge so that the tail is not counted twice.

Delay table cost
   ``benches/delay_line.sp`` times each of the 64 codes from its own operating point, which costs 360 to 480 CPU s a corner for the table alone, several times all the other block runs together (70 to 90 s). The model's block runs take the table alone (``code_step`` = 0) in a second ngspice process beside the others. The table held the lane's start back by five to seven minutes under CI's load, ahead of a deck of 10 to 14 minutes, so the deck now takes ``first_code`` and ``last_code``, and the block runs time the codes in four parts of sixteen, each in its own ngspice process. A part's first code is timed from the operating point, as code 0 always was, so the joined table equals the whole deck's: at typical every one of the 128 delays matched to the printed 0.1 ps (run: ``model.py --params-only`` beside the sign-off run's model bench). Each part costs about a quarter of the table plus one code.

CI time over its target
   ``.ci/run`` on a clean clone took 2,261 s on the CI machine and 1,839 s here, against 30 minutes. The fast lane's deck (158 bits at 5.4 CPU s a bit) started 563 s after sign-off began, because the lane's block runs and prerun shared the cores with the model, logic, receiver and delay-line benches and the tests, and ran for 846 s. The lane's start was moved earlier in three ways. The prerun now runs at code 0 beside the block runs, and its RX divider edges are moved to the trained code by the delay table's clock_b difference: at slow the reset release moved by 1 ps against the prerun at the trained code (5.466 against 5.465 ns), with a shift of 429.6 ps. The model and logic benches and the tests run at niceness 10, so that the lane's block runs and decks take the cores first. The logic bench's model cases run six at once, longest first. In a single-bench run at slow, the deck started 133 s after the bench. The next ``.ci/run`` on a clean clone took 1,273 s, with the decks starting about 300 s into sign-off and the fast deck at 4.35 CPU s a bit.

Test time-outs under load
   The delay-line and receiver bench tests ran their stand-in decks under a 120 s wall-clock time-out. With the tests beside sign-off at a lower priority, the delay-line stand-in passed that time in a ``.ci/run`` and the test failed with no fault in the bench. The stand-in decks are bounded by their own time steps, so the tests now run them without a wall-clock limit.

Model and logic benches starved by the receiver's configuration
   With every receiver row in ``signoff/rx.toml`` (six rows of 30 samples and the replica fault, 4,120 CPU s at niceness 5 on all cores), the clean-clone ``.ci/run`` of 3d9060a failed the lane's configuration. The model bench at typical ran its block runs for 28 minutes beside the lane decks, the flow and the receiver samples, and sign-off stopped it at its 30 minutes while the model trained. The logic bench's spread bench, which needs 480 CPU s alone in Icarus, had not finished after its 1,200 s wall-clock time-out, because at niceness 10 it got less than 0.4 of a core. The margin, training-time and logic rows then had no value, and both lane faults could catch nothing. The receiver's configuration now runs at niceness 10 on at most three cores, the logic bench's tools each have a limit of CPU seconds (``prlimit``, 1,200 s, with five times that on the wall clock only against a hang), and the model and logic benches may take 45 and 50 minutes.

Training trace against the wrong clock
   The model wrote one trace row for each 250 MHz gearbox clock and the plot labelled the count as 125 MHz word clocks, so the slow trace ran to 35,600 against a training time of 17,594. The trace now carries both counts, and the plot uses the logic's word clock.

Clock launched ahead of the data in the model
   With the forwarded clock moved earlier than the data (a negative ``--clock-skew-ps``), the model stopped with "an edge arrived after its samples were final", because its start-up lead counted only the data skews. The lead now takes the clock skew too.

Dead flags after a second sweep
   A sweep cleared every dead flag, so the training code's second sweep, which leaves out the bits that the first found dead, cleared their flags, and ``RX_DEAD`` read 0 after a training that had left a bit out; only ``pl_result.dead_mask`` kept it. A sweep now clears and sets only the flags of the bits it sweeps, and the model cases ``stuck_bit`` and ``dead_lane`` read ``RX_DEAD`` after training.

Operating point of the whole slice at slow
   With the cross-coupled latches, the RX divider's latched dynamic nodes and the TX clock buffer together, the lane's prerun at slow failed every fallback of ngspice's operating point (dynamic and true gmin stepping, source stepping and transient operating point). Each block alone converged. A gmin of 1e-10 S with 1,000 iterations, or skipping the first plain Newton solve, both let the operating point finish. The lane decks take the gmin of 1e-10 S, a 10 Gohm shunt across each junction, which is far below any current the lane measures.

Latch-output edges early against the transistor lane
   The model's latch-output edges came before the transistor lane's by 23.1 ps at slow and 14.2 ps at typical (mean absolute over 72 edges of the lane pattern, every model edge early), against the project row's 15 ps. The model placed every edge on the bit grid at the driver input and moved odd bits alone, by a shift measured at the TX pad. It now takes four offsets of the data edges at the mux output (even rising, even falling, odd rising, odd falling) from the duty run, 0, 14.8, 2.0 and 3.2 ps at slow and 0, 11.3, 1.4 and 3.1 ps at typical, and the forwarded clock's falling-edge shift at the clock mux output (3.1 and 3.0 ps, against -3.2 ps at the pad). Against lane waveforms from before the TX clock buffer, compared offline with the lane's own agreement functions, the error falls to 11.9 ps at slow (largest -19.8 ps) and 8.1 ps at typical (largest -13.2 ps). Loading the receiver's block runs with a sampler's data input in place of 20 fF shortened its delay by about 8 ps and raised the slow error to 19.5 ps, so that change was not kept. The rest of the error, every edge still early, lies between the driver input and the latch output, and its cause is not yet known.

Alignment window after the divider change
   With the RX divider's outputs made the complements of its counts, the compare found 8 bits at typical and 7 at slow, each four bits above the window that the lane worked out (4 to 6 and 3 to 5), so the lane failed with no bit error. The word clock now rises two clock_b edges after the count's own rising edge, which the window's derivation had not taken in. ``WORD_CLOCK_PHASE`` of two clock periods in the derivation gives 8 to 10 and 7 to 9.

TX mux delay past half a UI
   The prerun measured the TX mux delay from the clock source folded into plus or minus half a UI. With the TX clock buffer ahead of the mux, the delay is 271 ps at typical and 378 ps at slow, which folded to a negative value, and the prerun refused it. It is now folded into one UI. The prerun also runs 9.5 ns, so that two TX word-clock edges fall inside it behind the buffer's delay.

Driver fault that stopped the model bench
   The first clean-clone CI run with the narrower receiver loads failed on the planted driver fault (the TX driver's nmos at a tenth of its width). At slow its falling pulse peaks at -48.3 mV against a reset threshold of 21.5 mV in the model's block runs, so the sweep found a passing code, but the traffic at that code then had 475 errors on bit 0, and the model stopped with a non-zero exit. The margin row was then not measured, which sign-off does not count as a catch. With the earlier, higher thresholds the same fault had trained an error-free link with too little margin. Bit errors in the traffic after training now read as a zero margin with the training figures and ``traffic_errors``, as a sweep with no passing code already did. Any other failed traffic check still stops the run. The fault's slow parameter file is kept as ``tests/cases/weak_fall_slow.par`` for the model's test.

Envelope against the skews on the triangle line
   With ``margin_ui`` taken as the envelope of the bits' bathtubs at the trained instant, the triangle-pulse test (no ISI, crosstalk or bias) expected the envelope to be narrower than each bit by the spread of the skews' fractions of a UI, 28.49 ps with the default seed, and found 27.15 ps (``margin_ui`` 0.7117 against 0.7091 expected). Every bit's own width was the hand-worked 399.81 ps. The receiver delay takes the pulse's peak from the 5 ps response grid, and on the triangle's sharp peak the grid misses it by up to 5 mV, which the line's delay table (0.5 ps/mV) turns into up to 2.5 ps on each wall, set by the phase of each bit's skew against the grid. The test now checks each bit against the hand-worked width, ``margin_ui`` against the intersection of the walls that the run prints, and the narrowing against the skew spread within one response step. The check to 1 ps stays in as a listed miss (``test_envelope_narrows_by_the_skew_spread_to_a_picosecond``, expected to fail). How far the grid moves the walls on the block runs' smoother pulses was not measured.

TX clock divider for sixteen serializers
----------------------------------------

Divider sized for one serializer
   The divider's outputs drove one serializer, about 40 fF on clock_500m and 50 fF on the word clock, while sixteen hang on them. With fifteen more serializers' clock inputs (38 and 48 fF each at typical, counted from the block's devices with random words), 150 fF of tree wire on each net and 50 fF of word clock wire to the logic, the old divider's edges took 745 ps on clock_500m and 1,133 ps on the word clock (10 to 90 %) at slow, its quarter flop read the slow clock_500m in its next-state logic and miscounted (a first high phase of 3.16 ns), and 50 of 118 bits at the data mux output were wrong (``benches/tx_timing.py`` at slow on the old divider, with the new loads). ``blocks/slice.sp`` now carries the loads, and the divider's outputs are driven by output inverters sized for them, with the next-state logic on a local copy of the half-rate clock. The bench target ``make tx-timing`` times every capture and select of the serializer and the data mux with that load. In the lane at typical (``signoff sim``, extracted receiver) the TX supply power rose from 6.02 to 7.71 mW and the energy from 6.82 to 7.66 pJ a bit, most of it the clock load of the fifteen serializers and the tree, which the slice did not carry before.

Output taper after the slave
   Three inverters at fanout 4 after the half-rate slave put clock_500m 374 ps after the falling clock at slow, against 198 ps for the old divider with one serializer. The serializer's even output then reached the data mux 67 ps after its select opened, so even bits left the mux late. The masters are now clocked nand gates whose output is buffered ahead of the slave, and the slave drives the output inverter directly, so only two stages follow the clock edge. clock_500m comes 236 ps after the clock at slow and the even select's setup is 88.5 ps. An output stage a fifth wider gained 8 ps and was not kept. The divider's clock input rises from 20 to 93 fF at typical, which the TX clock buffer now carries (750 fF in all).

Short first high phase of the word clock
   The old divider took the reset release straight into both nor masters. A release late in the clock's high phase half set the half master (0.47 V at the falling clock), so clock_500m's first rise came 425 ps after the clock against 252 ps, the quarter flop's next-state logic still saw it low, and the quarter flop toggled on two clocks in a row. At slow, reset edges starting from 2.768 to 2.790 ns gave a first high phase of 0.98 to 1.10 ns, or a 63 ps runt, where 2 ns was due (TX-only deck, schematic, 2 ps steps). The release now passes two flops of its own, so it reaches the masters just after a falling clock edge. The quarter master sees it first with clock_500m still low, and the half master sees it steady for its whole open phase. One retiming flop still left a window of about 4 ps of release times at slow with a first high phase of 1.75 ns or a second rise off the word grid. With two, releases over a whole clock period in 50 ps steps, and across the instant that the first flop catches in 2 ps and 0.1 ps steps, gave a first high phase of 2.03 to 2.09 ns at slow, and 50 ps and 2 ps steps gave 2.04 ns at fast. The lane's prerun now takes the first rise as the word edge and fails when the first high phase is more than half a UI from half a word period or the second rise is off the grid. The retiming delays the first rise to 4.5 to 4.7 ns, so the prerun runs 10.5 ns, and a release caught one clock later still leaves it two rises.

Pad pulses past the duty run's window
   With the new divider on the duty run's clock source (93 fF against 20 fF), the mux delay at slow grew from 153 to 164 ps, and the model bench printed a data duty error at the pad of -93.9 ps and a clock duty error at the pad of 130.7 ps, against -14.6 and -3.2 ps before, while the offsets at the mux output moved by less than 2 ps. Each pad pulse peaks about 440 ps after its bit start, beyond the 0.8 UI window in which its leading edge was sought, so the half height came from a cut pulse, and on a pulse that follows one of the other sign the crossing fell on the earlier pulse's tail. The window is now one UI. On the same waveforms the pad figures read -14.9 and -7.9 ps with the new divider and -13.3 and -7.4 ps with the old one, so the earlier figures also held part of the cut: with the old divider the data's rising edges read -14.6 ps where -20.4 ps was printed. The pad figures are printed only, and the parameter file takes the offsets at the mux output.

Word interfaces
---------------

Deserializer outputs into the route to the logic
   The deserializer's word outputs were its retiming flops' own output stages, a 0.5 um pmos and a pull-down through two 0.25 um nmos in series, one of them clocked. The flops' outputs were loaded with 20 fF in the run behind the first RX input delays. With the route to the logic (870 um of Metal2 and Metal3, 153 fF and 1.8 kohm, the length of the clock tree's wire) and the logic's 5.7 fF of input, ``make word-timing`` found the bits stalled between 0.31 and 0.92 V at every corner, and through 435 um still at slow; 200 um was the longest route that every corner drove. Each word bit now leaves through a two-inverter driver (1 and 0.5 um, then 4 and 2 um), and the lane's slice loads each word output with the route and the logic's input, 159 fF.

Serializer words through the stock port buffers
   With 0.156 pF of route and pin on every ``serializer_word`` port, ``tx_top`` missed setup at slow by 0.265 ns (``build/flow_try5``): the stock flow buffers each output port with ``sg13g2_buf_1``, which took 0.81 ns into that load with a 0.99 ns slew, and the repair after the clock tree reached 6 of the 128 failing ports and left the buffer in place. ``flow/tx_top/config.mk`` now asks for ``sg13g2_buf_8`` port buffers (``BUFFER_PORTS_ARGS``), and the same paths meet setup by +0.139 ns.

Every run of the lane's configuration at once
   Started together, the lane's fourteen runs, the receiver's configuration and the tests held the machine at 40 to 46 runnable threads for the first half hour of CI. The flow no longer waited ten minutes, and the run ended 9.3 minutes sooner (42.2 against 51.5 minutes), but the same lane deck took 7.23 CPU s a bit at typical against 3.82, for the same 94.6 time points a bit, so the whole run's CPU time fell only from 20,088 to 19,046 s. The logic bench's spread test, one Icarus process at niceness 10, and the receiver's configuration, whose DRC alone took 876 s at niceness 10, ended last (README, CI time).

