Bench results
=============

These figures come from the make targets that are too long for CI or that no row judges. Every figure is from the schematic (transistor subcircuits in ``blocks/`` with the kit's corner models), not from an extracted layout, except those of the design review runs, which come from the link model, those of the clock path drift with temperature and supply, which come from the link model on block runs that hold the extracted pulse receiver, those of the supply step, which come from the transistor lane with the extracted pulse receiver, and those of the crossed corners, whose benches hold the extracted pulse receiver. Each table names the target and the run folder under ``build/runs`` that made it, and the commit that recorded its figures ("recorded in"); a table names the commit whose sources its run used only where that is recorded. The blocks are those of the commit that holds this page, except where a section says that its run came before a change of its blocks.

Channel
-------

``make channel CORNER=typical`` (and ``slow``, ``fast``), runs ``channel_typical``, ``channel_slow`` and ``channel_fast`` on the sources of b12bdd3. The loss is that of the trace alone between 50 ohm ports, from ``.ac``. The pulse figures are taken at the RX pad, as pad minus bias, for one isolated rising edge from the real ``tx_driver`` into the channel and the real ``rx_termination`` with the ``pulse_receiver`` on the pad. The crosstalk is the run with both neighbours on their own PRBS7 less the same victim pattern with quiet neighbours, and its wrong-polarity part is split at the victim's peak. The worst-pattern figures come from single-edge runs of each neighbour by peak distortion: each neighbour's bit response at the victim's pad, its positive parts summed over every shift of a UI, both neighbours at the same phase, and for the noise the victim's own undershoot after its peak added.

====================================  ========  ========  ========
Figure                                typical   slow      fast
====================================  ========  ========  ========
Loss at 1 GHz, dB                     3.004     3.004     3.004
Pulse against FFT of S21, %           0.151     0.151     0.151
Pulse peak, mV                        219.0     212.9     219.9
Pulse width at half height, ps        238.6     275.9     206.3
Tail one UI after the peak, mV        14.6      23.6      6.3
Wrong-polarity crosstalk, PRBS7, mV   12.5      11.7      13.1
Worst-pattern crosstalk, mV           12.9      12.1      13.5
Worst-pattern noise, mV               15.8      14.0      18.0
====================================  ========  ========  ========

The pulse is wider than the signal budget's 200, 240 and 180 ps at every corner, so the receiver's delay against overdrive must be taken with this pulse shape. The channel has no corners of its own, so its loss and FFT error repeat. The ``rx_immunity`` row's 23.4 mV is 1.5 times the largest noise of an earlier run whose neighbours had no driver (15.6 mV at fast, recorded in 5b4eb18). The ``rx_immunity_wide`` row's 25.1 mV is 1.5 times 16.7 mV, the worst-pattern noise at ff, 1.26 V, -40 C with worst-case passives that the specification's limits give, and the crossed corners below hold each crossing's own worst-pattern noise against its wide-pulse immunity.

Termination
-----------

``make termination``, run ``termination``, recorded in c633dd7, before the receiver took its load gate resistor and its present keepers: the real driver, coupling capacitor, channel, ``rx_termination`` and ``pulse_receiver``, with both neighbours on PRBS7. The bias excursion is the largest deviation of the bias node from its operating point. The smallest pulse is the smallest pad-minus-bias peak of any edge, and the fixed figure measures the pad against the bias node's DC value, so it also holds the baseline wander. The overdrive is the smaller pulse less a nominal 60 mV threshold.

=========================  ===============  ==============  ==================  ================
Corner, pattern            Bias excursion   Smallest pulse  Smallest, fixed     Overdrive
=========================  ===============  ==============  ==================  ================
typical, 1010 (64 bits)    15.1 mV          189.9 mV        180.3 mV            120.3 mV
typical, PRBS7 (127 bits)  16.0 mV          199.7 mV        189.8 mV            129.8 mV
slow, 1010                 16.0 mV          176.1 mV        165.5 mV            105.5 mV
slow, PRBS7                17.7 mV          185.1 mV        173.3 mV            113.3 mV
fast, 1010                 14.0 mV          196.3 mV        187.3 mV            127.3 mV
fast, PRBS7                14.4 mV          206.5 mV        197.4 mV            137.4 mV
=========================  ===============  ==============  ==================  ================

The bias excursion stays within the 20 mV budget at every corner with the 60 pF of decoupling.

Sampler aperture
----------------

``make aperture``, run ``aperture_slow``, recorded in 5b4eb18: the sampler at the slow corner, loaded by the deserializer's input, with data and clock edges of about 60 ps through 100 ohm. For each flop and data polarity the offset of the data edge against the clock edge is bisected to 0.5 ps for setup (latest arrival still captured with clock-to-Q within 350 ps) and hold (earliest change that does not disturb it). A negative setup means that data arriving after the clock edge is still captured.

=========  ========  ========  =========  ===========
Flop       Data      Setup     Hold       Aperture
=========  ========  ========  =========  ===========
even       rise      -21.1 ps  37.9 ps    16.8 ps
even       fall      -32.0 ps  24.2 ps    -7.8 ps
odd        rise      -26.2 ps  31.6 ps    5.5 ps
odd        fall      -29.3 ps  27.7 ps    -1.6 ps
=========  ========  ========  =========  ===========

The worst case, 16.8 ps, is within the 40 ps budget. The 350 ps clock-to-Q limit came from the deserializer, which sampled the sampler's outputs 640 to 783 ps after the launching clock edge when this run was made. With the RX divider sized for sixteen deserializers the captures come about 900 to 930 ps after it at slow (``make capture``), so the limit is conservative. The run was not repeated after that change.

Reset release
-------------

``make lane-reset-shift``, runs ``lane_reset_0`` and ``lane_reset_500ps``, recorded in 0e83243: the typical transistor lane twice at the same delay code, once with the RX divider's reset released midway between two delayed clock edges and once 500 ps later, on a clock edge. Both runs compare 160 bits of the 223 simulated. These runs were made with the first lane, whose code came from a phase rule and which simulated 223 bits. They were not repeated with the trimmed lane at the trained code.

====================  ==========  =============  ==================  ===========
Run                   Delay code  Bit errors     Alignment, bits     Eye, UI
====================  ==========  =============  ==================  ===========
``lane_reset_0``      37          0 of 160       38                  0.935
``lane_reset_500ps``  37          0 of 160       40                  0.935
====================  ==========  =============  ==================  ===========

The later release moves the word framing by two bits, one 1 GHz clock cycle, and the compare's search finds it, so neither run has an error. This is the framing difference that the model's predicted alignment must allow for. Both runs came before the TX divider was sized for sixteen serializers and before the receiver's diode loads were narrowed, and were not repeated since.

Link model parameters
---------------------

``make model-parameters CORNER=typical`` (and ``slow``, ``fast``), runs ``model_typical``, ``model_slow`` and ``model_fast``: the block runs of the model bench, ``benches/model.py --params-only``, which write ``parameters.txt`` for the link model in the run folder. Every figure is from the schematic blocks at the corner. The table below, recorded in 87da25d, was made before the receiver's cross-coupled latch and the TX clock buffer were merged, so its thresholds, receiver delays and duty errors are those of the Schmitt receiver and of the pad-side duty run. The model and lane benches print the present values in every sign-off run (in a sign-off run recorded in aef044c, on the schematic receiver before its diode loads were narrowed, the set and reset thresholds at typical read 40.9 and 41.6 mV, and the receiver delay at 10 mV of overdrive 269.5 ps rising and 260.6 ps falling).

The edge responses are pad minus bias at the victim's RX pad. The table's runs fed the victim's real ``tx_driver`` by a 40 ps ramp through 100 ohm (the lane's neighbour source); the block runs now feed it from a ``mux_2to1`` tied 1, 0, as the lane's driver is fed, and the neighbours' drivers keep the ramp. The channel has both neighbours driven by real drivers, and ``rx_termination`` and ``pulse_receiver`` sit on all three pads. Time zero is the 50 % crossing at the driver input, and each response is 10 UI long on a 5 ps step. The bias step and its time constant come from an exponential fitted to the bias node from 5 ns to 12 ns after an isolated rising edge, and the step is that exponential's value one UI after the edge. The duty errors are taken at the TX pad of ``mux_2to1`` and ``tx_driver`` loaded by 50 ohm and 200 fF, with ``tx_clock_divider`` on the 1 GHz clock, as the half-height time of each pad pulse. The data figure averages rising and falling edges, so the driver's own rise-fall difference, which the edge responses hold, is not counted twice.

The receiver is driven from a source between pad and bias that repeats the measured edge response, scaled, after a full pulse of the other polarity that sets the latch the other way. The thresholds are the smallest scaled pulse peak that leaves the output within 20 % of the new rail 2.4 ns after the pulse starts, to 0.25 mV. The delays run from the pad's crossing of the threshold to the output's 50 % crossing. The delay line figures come from ``benches/delay_line.sp`` as it stands, and the fall column is moved to clock_b's rising edge by the clock to clock_b spacing that the deck prints at codes 0 and 63. The aperture is the even flop alone, both data edges, bisected to 2 ps with the search of ``benches/sampler_aperture.py``, and its centre is the midpoint of the latest setup and hold bounds after the clock edge.

================================================  =========  =========  =========
Figure                                            typical    slow       fast
================================================  =========  =========  =========
Edge response peak, rising / falling, mV          218.8 /    212.8 /    219.6 /
                                                  -219.7     -214.0     -217.6
Edge response peak time, rising, ps               375        450        325
Width at half height, rising, ps                  238.6      275.9      207.0
Largest wrong-polarity value, rising / falling    -2.8 /     -3.3 /     -4.5 /
response, mV                                      4.1        5.4        4.5
Neighbour response lobes, rising edge, mV         5.0 /      4.9 /      5.2 /
                                                  -4.7       -3.2       -6.0
Bias step, mV                                     15.36      17.20      13.60
Bias read one UI after the edge, mV               9.51       6.55       10.64
Bias recovery time constant, ns                   119.3      127.3      113.6
Mux delay from the clock source, ps               113.7      153.3      87.1
TX data duty error (odd against even bits), ps    -5.42      -14.65     -3.71
Forwarded clock duty error (falling edges), ps    -3.33      -3.20      -5.13
Set / reset threshold, mV                         29.3 /     31.8 /     29.0 /
                                                  28.5       30.1       28.7
Receiver delay at 10 mV overdrive, rise / fall    310.0 /    423.2 /    227.3 /
ps                                                314.8      427.0      231.9
Receiver delay, full pulse, rise / fall, ps       206.4 /    275.2 /    158.4 /
                                                  190.8      257.7      144.3
Delay line and clock buffer, code 0, rise, ps     1254.3     1779.1     908.5
Delay line and clock buffer, code 63, rise, ps    2093.2     2865.0     1564.2
Sampler aperture centre / width, ps               24 / 12    29 / 18    19 / 10
================================================  =========  =========  =========

The wrong-polarity values are a precursor at the driver's switching (the rising response's at slow, the falling response's at typical and slow) or the undershoot after the pulse. The slow corner's data duty error comes mostly from rising edges (-20.4 ps against -8.9 ps on falling edges): odd bits start early at the pad where the mux selects them on the clock's fall.

The parameter file holds the lane pattern exactly as the transistor lane sends it: 192 victim bits and as many bits of each neighbour, with the neighbours' edges in step with the victim's at the driver inputs (``lane_aggressor_delay_ps`` = 0), because the lane places its neighbours from the victim's first bit as its prerun measures it.

In the lane bench's runs through sign-off recorded in 7d646db, the block runs took 577.5 CPU seconds at slow (498.9 s of them in the delay line) and 870.7 s at typical (789.0 s in the delay line). In the run at slow recorded in 87da25d the block runs took 68 CPU seconds without the delay line (edge run 9.7 s, five threshold runs 21.9 s, overdrive run 5.5 s, duty run 6.9 s, seven aperture runs 24.1 s), and ``benches/delay_line.sp`` takes 484 CPU seconds, most of it in the 64-code table. The bench runs the delay line in a second ngspice process beside the others.

Capture timing
--------------

``make capture CORNER=slow`` (and ``typical``, ``fast``), runs ``capture_slow``, ``capture_typical`` and ``capture_fast``, recorded in 93b8874: the real ``clock_buffer`` fed from a 1 GHz source with 75 ps edges through 200 ohm, the ``sampler`` on a 1100 pattern, the ``rx_clock_divider`` and one ``deserializer_2to8``, with the clock, phase and word clock loads that ``blocks/slice.sp`` gives for seventeen data bits (sixteen more samplers and deserializers as their input capacitance, and 160 fF of tree wire on each net). Delays run from the rising clock_b edge that causes the edge. A capture's slack is the time from its clock edge at the flop to the sampler's next launching edge (the next rising clock), and its data slack the time to the first change of even or odd after that edge. Each figure is the worst over 10 ns.

====================================  ========  ========  ========
Figure, ps                            typical   slow      fast
====================================  ========  ========  ========
phase0 fall after clock_b             237.9     334.7     171.4
phase0 rise after clock_b             418.6     601.3     302.4
phase1 rise after clock_b             294.6     418.7     212.8
phase1 fall after clock_b             245.3     344.7     177.8
Word clock rise after clock_b         273.9     393.0     198.1
Word clock rise time, 10 to 90 %      91.5      135.2     63.0
phase1 rising capture, slack          196.6     68.4      282.7
phase0 falling capture, slack         204.6     81.9      289.3
phase1 falling capture, slack         192.1     64.3      279.0
Word clock capture, slack             217.3     94.2      297.4
phase1 rising capture, data slack     321.9     250.5     370.5
phase0 falling capture, data slack    346.9     286.1     390.0
phase1 falling capture, data slack    317.4     248.1     366.8
Word clock capture, data slack        359.6     298.3     398.0
====================================  ========  ========  ========

The phase0 and phase1 falling captures are timed at the deserializer's local inverter outputs, which clock those flops. The rising edge of phase0 and the falling edge of the word clock clock nothing, so their buffers are skewed toward the other edge.

Design review runs on the link model
------------------------------------

Both runs below come from the link model (``pulselane_model train``), not from the transistor lane. Their parameter files came from the blocks before the TX divider was sized for sixteen serializers and before the receiver's diode loads were narrowed, and the runs were not repeated since. Each training is followed by 24,000 UI of traffic a bit, and every run simulated between 4.95 and 4.96 million data bits over the sixteen bits. The model assumes 3 ps rms of random jitter on every clock edge and every data edge, with the default seeds, so ``margin_ui`` is an estimate at an error rate of 1e-12 with that jitter. In these runs ``margin_ui`` was the narrowest bit's own margin. The model now takes it as the opening of the envelope of the sixteen bits' bathtubs at the trained instant less the aperture (Link model, Margin), which is never larger, and these runs were not repeated with it. A run fails, and its target exits non-zero, when the training fails, when ``margin_ui`` is below the specification's 0.3 UI or when ``training_clocks`` exceeds the training-time row's 50,000.

Clock receiver mismatch
~~~~~~~~~~~~~~~~~~~~~~~

``make review-clock-receiver``, run ``review_clock_receiver``, recorded in fc6f73c: the model at slow with the parameter file of ``make model-parameters CORNER=slow`` (run ``model_slow``, schematic blocks at slow), trained once as it stands and then with the forwarded clock's receiver given its own thresholds (``--clock-set-mv`` and ``--clock-reset-mv``). The data receivers keep the parameter file's thresholds.

The thresholds come from the 30 slow mismatch samples of the ``receiver`` bench (seeds 1 to 30). Their logs were made in the sign-off run of 2026-12-20 at commit b379a76, by the clean specification run of its fault checks (``signoff run signoff/lane.toml --only =spec --seed 0``, folder ``faults/clean-spec``). They were copied to ``build/runs/receiver_samples_slow`` and read with ``RECEIVER_SAMPLES=build/runs/receiver_samples_slow``. By default the target reads them from ``build/signoff/rx/spec/receiver``, where ``signoff/rx.toml`` now runs the slow samples.

The sample that moves the clock's duty cycle most is the one with the largest difference between its set and reset thresholds, because that difference delays one edge of ``clock_nrz`` against the other. Its sign decides which half-period shortens, so the widest split of each sign is run: sample 3 (set 53.4 mV, reset 65.2 mV) and sample 22 (set 65.0 mV, reset 54.2 mV). The bench measures with a 150 ps pulse, and its sample means lie 17 to 19 mV above the parameter file, whose thresholds (41.3 and 42.0 mV) are taken with the channel's pulse shape. Each sample is therefore run twice, once with its thresholds as printed and once with the parameter file's thresholds moved by the sample's distance from the means of the 30 samples (60.62 mV set, 59.33 mV reset).

======================  ================  ====  ==========  =======  ===============
Clock receiver          Set / reset, mV   Code  Margin, UI  Eye, UI  Training clocks
======================  ================  ====  ==========  =======  ===============
parameter file          41.26 / 42.03     25    0.742       0.933    17,594
sample 3 as printed     53.4 / 65.2       24    0.750       0.933    17,594
sample 3, offsets       34.04 / 47.89     25    0.754       0.933    17,594
sample 22 as printed    65.0 / 54.2       25    0.731       0.933    17,594
sample 22, offsets      45.64 / 36.89     25    0.734       0.933    17,594
======================  ================  ====  ==========  =======  ===============

Every run passes. A set threshold above the reset threshold costs up to 0.011 UI of margin, and the opposite sign gains up to 0.012 UI. No code is marked estimated. The eye is that of the lane pattern on a data line, so it does not change.

Clock skew
~~~~~~~~~~

``make review-skew``, run ``review_skew``, recorded in fc6f73c: the model at fast with the parameter file of ``make model-parameters CORNER=fast`` (run ``model_fast``, schematic blocks at fast), trained ten times with every forwarded-clock edge launched later than the data bits by 0 to 450 ps in 50 ps steps (``--clock-skew-ps``). At fast the delay line spans 908 to 1564 ps, 10.4 ps a code, so one UI covers 48 codes and the eye is cut by an end of the code range at some steps.

==========  ====  ===================  ==========  ===============
Skew, ps    Code  Estimated centre     Margin, UI  Training clocks
==========  ====  ===================  ==========  ===============
0           31    no                   0.805       17,587
50          26    no                   0.799       17,594
100         21    no                   0.795       17,599
150         14    yes                  0.803       17,611
200         10    yes                  0.803       17,611
250         56    yes                  0.791       17,561
300         52    yes                  0.794       17,572
350         49    yes                  0.792       17,572
400         40    no                   0.798       17,581
450         36    no                   0.795       17,581
==========  ====  ===================  ==========  ===============

Every step passes, with at least 0.791 UI of margin. The code falls by about five codes for every 50 ps and wraps to the upper end of the range between 200 and 250 ps. From 150 to 350 ps the longest passing run touches an end of the range and the code is an estimated centre. These steps keep 0.791 to 0.803 UI, against 0.795 to 0.805 UI for the bounded runs. The lane-pattern eye is 0.965 UI at every step.

Clock path drift with temperature and supply
--------------------------------------------

``make drift`` (corners slow and fast), runs ``drift_slow`` and ``drift_fast``, and ``make supply-drift`` (every corner), runs ``supply_drift_typical``, ``supply_drift_slow`` and ``supply_drift_fast`` (folders of those names under ``build/runs``), both on the sources of cd49b91 for the blocks, the bench, the model, the logic and the training code (the block runs made on the working tree just before it, whose blocks and block benches it holds unchanged). The figures come from the link model on block runs of the schematic blocks with the extracted pulse receiver. The forwarded clock passes the receiver, the delay line and the clock buffer before it clocks the samplers, and the data passes the receiver alone, so a change of temperature or of the RX supply ``vdd`` after training moves the decision instants against the data eye at the trained code. ``pl_recentre`` (Training code, section Re-centring) moves the code back to the centre of the eye at the new point, and the bench judges the link after it.

Block runs. At each corner the model bench's block runs (``benches/model.py --params-only``: edge responses, receiver thresholds and delays, TX duty, sampler aperture and the 64-code delay table) run through ``signoff sim benches/drift.toml blocks --corner CORNER --at temp=T`` at -40 C and at 105 C, or ``--at vdd=V`` at 1.14, 1.2 and 1.26 V. They hold the extracted pulse receiver with its wiring capacitance and the schematic of every other block, at the locked corner's process, supplies, ground shift, passives and temperature, with the swept entry alone changed, so ``vdd_tx`` stays at the corner's value in the supply sweep. ``tests/test_drift.py`` holds the configuration's corners equal to the locked table. Every deck of every point has a 1 Gohm shunt on every node (``rshunt=1e9``), which the model bench's decks do not have. Without it the duty deck has no operating point at ss and -40 C (gmin and source stepping fail and every TX node reads nan, folder ``drift_control/slow_m40C_noshunt``), so the model bench cannot make a parameter file there. The shunt's effect was measured in control runs recorded in 63eb756, on blocks from before the receiver took its load gate resistor and its present keepers, and was not measured again on the present blocks. The same block runs at slow and 105 C without the shunt (``-D spice_options=``, folder ``drift_control/slow_105C_noshunt``) gave sampling offsets within 0.1 ps of those with it at codes 25 and 33 and the same trained code 25. The shunt moved the duty deck's TX edge offsets (0, 15.9, 0.7 and 4.0 ps without it, 0, 12.1, 0.1 and -0.3 ps with it), so the narrowest bit's own margin at slow and 105 C read 0.711 UI with the shunt against 0.719 UI without it, and the margin left at the trained decision 0.637 against 0.638 UI.

Measurement (``python/pulselane/drift.py``). From each point's parameter file, the clock path's delay to the even sampler's decision is the receiver's delay at the full pulse (rising output), the delay line and clock buffer at the code (``delay_rise_ps``) and the aperture centre; to the odd sampler's it is the receiver's falling delay, ``delay_fall_ps`` at the code (clock_b's rise) and the aperture centre. The data path's delay is the receiver's delay at the full pulse for each data edge. The drift is the change, from the trained point to the other point, of the clock path less the data path, for each sampler against each data edge, and the largest of the four either way is applied; a positive drift moves the decisions later against the data. The receiver's delay enters both paths, so only the difference of its rising and falling delays stays in the drift.

Model runs. The model trains on the trained point's parameter file with the default seeds, once with ``--clock-drift-ps 0`` and, for each other point of the sweep, once with that point's drift and ``--recentre-window 64`` (see the link model, sections Clock skew and clock receiver thresholds and Re-centring after drift). The drift moves every sampler clock edge after training and keeps the trained code. ``margin_ui`` is the envelope margin at the trained point. The margin left is, for each line in use, twice the distance from its decision to the nearer 1e-12 wall, less the aperture, worst line (``margin_left_ui``). The bench also predicts it from the walls of the run without the drift, and the two must agree within 2 ps. The drift allowed is how far every decision may move in the drift's direction before a line keeps less than 0.3 UI, and the change that keeps 0.3 UI at the trained code is where the drift reaches that allowance, the drift taken as linear between the points run (over the 145 C of the temperature sweep, and over each 60 mV of the supply sweep). The drifted run then calls ``pl_recentre`` at a window of 64 logic clocks, span 24 and time-out 8,000, and runs the traffic again at the new code with the drift still applied. A drift of more than half a UI puts the decisions in the neighbouring bit, and the model is not run with it.

Rules. The client re-centres whenever the die temperature has moved 40 C or ``vdd`` has moved 10 mV since the last training or re-centring (Datasheet, section Clock path drift with temperature and supply). Both can move the clock the same way before either calls for a re-centring, so the bench holds them together: at 40 C or 10 mV along the case's drift, with the other rule's largest drift added in the same direction, every line must keep at least 0.3 UI. The other rule's share is 10 mV at 3.77 ps/mV (37.7 ps, the largest drift per millivolt, slow from 1.2 to 1.14 V) in the temperature sweep, and 40 C at 0.943 ps/C (37.7 ps, the largest drift per degree, slow from -40 to 105 C) in the supply sweep.

A temperature case holds when the rules hold and the margin left after re-centring is at least 0.3 UI, the specification's total margin, within 4,000 logic clocks at the window of 64. A supply case holds the same way, or, where the trained code fails at the new point (bit errors in the model's traffic there, a drift of more than half a UI, or ``PL_ERROR_RECENTRE_FAILURE``), it is a case for a new training and holds when the rules hold and the training at every point keeps at least 0.3 UI. The design target for the margin left after re-centring is 0.45 UI. Every training in these runs took no repair, and every traffic run, before and after re-centring, compared 384,000 bits (16 bits of 24,000 UI) with no error, except where the drift closed the eye, which proves no low error rate. Every margin is a model estimate with 3 ps rms random jitter on clock and data.

Temperature
~~~~~~~~~~~

====================  ===========  ====  ===================  ===================  ==================  =========  =========  ===========
Case                  Worst pair   Code  Delay line, buffer   Clock path change    Data path change    Drift, ps  Drift, UI  Drift, ps/C
====================  ===========  ====  ===================  ===================  ==================  =========  =========  ===========
slow, 105 C to -40 C  odd, fall    25    -126.75 ps           -123.27 ps           -0.53 ps            -122.75    -0.2455    0.847
slow, -40 C to 105 C  odd, fall    32    +140.79 ps           +137.32 ps           +0.53 ps            +136.79    +0.2736    0.943
fast, 105 C to -40 C  odd, rise    22    -98.54 ps            -102.53 ps           -3.85 ps            -98.68     -0.1974    0.681
fast, -40 C to 105 C  odd, rise    30    +105.04 ps           +109.04 ps           +3.85 ps            +105.19    +0.2104    0.725
====================  ===========  ====  ===================  ===================  ==================  =========  =========  ===========

The case names the corner, the temperature of training and the temperature of the traffic. The worst pair names the sampler and the data edge, and the code is the one trained at the first temperature. The delay line and buffer column is the change of that sampler's table at the code (``delay_fall_ps``, read from the two ends' parameter files). The other columns are the bench's. The clock path change adds the receiver's change for that sampler's clock edge (-1.08 ps rising and -0.53 ps falling from 105 to -40 C at slow, -3.85 and -5.99 ps at fast) and the aperture centre's (29 ps at 105 C and 33 ps at -40 C at slow, 17 and 19 ps at fast).

====================  ==================  ============================  ==================  ===========================  ======================
Case                  Trained margin, UI  Margin left, trained, UI      Drift allowed, ps   Change keeping 0.3 UI        Margin left at the
                                                                                                                         rules, UI
====================  ==================  ============================  ==================  ===========================  ======================
slow, 105 C to -40 C  0.6567              0.6437                        85.94               101.5 C (105 to 3.5 C)       0.3575
slow, -40 C to 105 C  0.6236              0.5586                        97.14               103.0 C (-40 to 63.0 C)      0.3868
fast, 105 C to -40 C  0.7429              0.7346                        108.66              the whole 145 C              0.4749
fast, -40 C to 105 C  0.7262              0.6852                        116.83              the whole 145 C              0.5005
====================  ==================  ============================  ==================  ===========================  ======================

The trained margin is ``margin_ui`` at the trained end, and the margin left at the trained decision is that run's ``margin_left_ui`` without the drift. The drift allowed and the change keeping 0.3 UI apply to the trained code, before any re-centring. The margin left at the rules is that at 40 C of the case's drift with 37.7 ps more the same way.

====================  ==============  ========  ================  ===========  ==============  ==============  =======
Case                  Margin left     Codes     Walls, codes      Re-centring  Margin after    Margin left     Result
                      before                                      clocks       re-centring,    after
                      re-centring,                                             UI              re-centring,
                      UI                                                                       UI
====================  ==============  ========  ================  ===========  ==============  ==============  =======
slow, 105 C to -40 C  0.1527          25 to 32  22 to 42          1,907        0.6467          0.6345          holds
slow, -40 C to 105 C  0.1415          32 to 24  14 to 35          1,974        0.6332          0.6122          holds
fast, 105 C to -40 C  0.3400          22 to 30  14 to 46,         2,810        0.7431          0.7090          holds
                                                estimated
fast, -40 C to 105 C  0.3466          30 to 23  6 to 40,          2,959        0.7256          0.6508          holds
                                                estimated
====================  ==============  ========  ================  ===========  ==============  ==============  =======

The codes run from the trained code to the re-centred one. The walls are the lowest and highest passing codes that the re-centring found (``RX_RECENTRE_WALLS``), and the clocks are its own time from the command to its end. The margin after re-centring is ``margin_ui`` at the new code, and the margin left after re-centring is the figure that the rule judges.

Every case holds. At slow the trained code keeps 0.1527 UI at -40 C after a training at 105 C and 0.1415 UI at 105 C after a training at -40 C, and re-centring restores 0.6345 and 0.6122 UI, above both the 0.3 UI rule and the 0.45 UI target. Without a re-centring the trained code keeps 0.3 UI at slow over a change of 101.5 C downward from 105 C and 103.0 C upward from -40 C. At fast the trained code keeps 0.3400 and 0.3466 UI over the whole range, and re-centring raises these to 0.7090 and 0.6508 UI. At fast the eye holds more than the span of 24 passing codes on one side of the code that the re-centring starts from, so that side ends at the span and the centre is an estimate. The re-centrings take 1,907 to 2,959 logic clocks, within the 4,000 of the rule. The margin left at the trained decision is below ``margin_ui`` because the trained code centres the run of passing codes, which moves in steps of 6 to 22 ps, and not the 1e-12 envelope, so no decision sits exactly midway between the envelope's walls. These figures equal those of the same target on the working tree on top of bf1fc9e, whose blocks are those of bdb08e8.

Supply
~~~~~~

====================  ====  ==================  =================  ====================
Corner, ``vdd`` V     Code  Trained margin, UI  Corner, ``vdd`` V  Code, trained margin
====================  ====  ==================  =================  ====================
typical, 1.14         22    0.6885              slow, 1.26         17, 0.6755
typical, 1.2          35    0.7021              fast, 1.14         56, 0.7096
typical, 1.26         46    0.7207              fast, 1.2          21, 0.7137
slow, 1.14            25    0.6567              fast, 1.26         30, 0.7262
slow, 1.2             38    0.6729
====================  ====  ==================  =================  ====================

Each point's training is the model trained on that point's block runs: a new training after a move of ``vdd`` keeps at least 0.6567 UI at each of the three supplies, at the three corners' process and temperature. At fast and 1.14 V the code is 56, near the delay line's end, since the eye's late wall lies beyond code 63.

========================  ====  =================  ================  ================  ===========
Case: corner, trained at  Code  Clock path change  Data path change  Drift, ps (UI)    Drift, ps/mV
``vdd``, run at
========================  ====  =================  ================  ================  ===========
typical, 1.14 to 1.2 V    22    -184.7             -13.7             -170.9 (-0.342)   -2.85
typical, 1.14 to 1.26 V   22    -329.7             -25.0             -304.7 (-0.609)   -2.54
typical, 1.2 to 1.14 V    35    +195.5             +13.7             +181.8 (+0.364)   +3.03
typical, 1.2 to 1.26 V    35    -156.2             -11.3             -145.0 (-0.290)   -2.42
typical, 1.26 to 1.14 V   46    +375.9             +25.0             +350.9 (+0.702)   +2.92
typical, 1.26 to 1.2 V    46    +168.5             +11.3             +157.2 (+0.314)   +2.62
slow, 1.14 to 1.2 V       25    -224.5             -17.0             -207.5 (-0.415)   -3.46
slow, 1.14 to 1.26 V      25    -407.3             -30.9             -376.3 (-0.753)   -3.14
slow, 1.2 to 1.14 V       38    +243.0             +17.0             +226.0 (+0.452)   +3.77
slow, 1.2 to 1.26 V       38    -196.1             -13.9             -182.2 (-0.364)   -3.04
slow, 1.26 to 1.14 V      17    +391.2             +30.9             +360.3 (+0.721)   +3.00
slow, 1.26 to 1.2 V       17    +174.8             +13.9             +160.9 (+0.322)   +2.68
fast, 1.14 to 1.2 V       56    -177.7             -10.8             -166.8 (-0.334)   -2.78
fast, 1.14 to 1.26 V      56    -322.1             -19.8             -302.3 (-0.605)   -2.52
fast, 1.2 to 1.14 V       21    +143.9             +10.8             +133.1 (+0.266)   +2.22
fast, 1.2 to 1.26 V       21    -121.0             -8.9              -112.0 (-0.224)   -1.87
fast, 1.26 to 1.14 V      30    +276.1             +19.8             +256.3 (+0.513)   +2.14
fast, 1.26 to 1.2 V       30    +124.3             +8.9              +115.4 (+0.231)   +1.92
========================  ====  =================  ================  ================  ===========

The path changes are in ps, for the worst pair of each case, and the code is the one trained at the first supply. A lower supply slows the delay line and the clock buffer, so the decisions move later, and the data path's change, the receiver's own, is 7 to 8 % of the clock path's.

=======================  =============  ==============  ===========  ========  ==============  ===========  ============  =======
Case                     Margin left,   Change keeping  Margin left  Codes     Walls, codes    Re-centring  Margin left   Result
                         trained code,  0.3 UI, mV      at the                                 clocks       after re-
                         UI                             rules, UI                                           centring, UI
=======================  =============  ==============  ===========  ========  ==============  ===========  ============  =======
typical, 1.14 to 1.2 V   -0.0257        31.4            0.3932       22 to 34  22 to 46, est.  2,158        0.6573        holds
typical, 1.14 to 1.26 V  0              31.4            0.3932       retrain                                              retrain
typical, 1.2 to 1.14 V   -0.0166        33.9            0.4385       35 to 23  11 to 35, est.  2,134        0.6271        holds
typical, 1.2 to 1.26 V   0.1137         40.7            0.4460       35 to 45  32 to 59, est.  2,402        0.6616        holds
typical, 1.26 to 1.14 V  0              43.5            0.4998       retrain                                              retrain
typical, 1.26 to 1.2 V   0.1266         43.5            0.4998       46 to 35  22 to 49, est.  2,381        0.6620        holds
slow, 1.14 to 1.2 V      0              24.9            0.3545       retrain                                              retrain
slow, 1.14 to 1.26 V     0              24.9            0.3545       retrain                                              retrain
slow, 1.2 to 1.14 V      0              24.1            0.3621       retrain                                              retrain
slow, 1.2 to 1.26 V      -0.0280        31.5            0.4099       38 to 49  38 to 60        2,075        0.6630        holds
slow, 1.26 to 1.14 V     0              34.2            0.4084       retrain                                              retrain
slow, 1.26 to 1.2 V      0.0230         34.2            0.4084       17 to 9   0 to 18, est.   1,646        0.5185        holds
fast, 1.14 to 1.2 V      0.3028         whole move      0.7081       56 to 56  49 to 63, est.  1,326        0.3028        holds
fast, 1.14 to 1.26 V     0              60.3            0.7081       retrain                                              retrain
fast, 1.2 to 1.14 V      0.1635         44.6            0.4563       21 to 13  0 to 26, est.   2,302        0.5322        holds
fast, 1.2 to 1.26 V      0.2835         57.8            0.5059       21 to 29  13 to 45, est.  2,810        0.6412        holds
fast, 1.26 to 1.14 V     0              60.6            0.5395       retrain                                              retrain
fast, 1.26 to 1.2 V      0.3057         whole move      0.5395       30 to 22  6 to 39, est.   2,876        0.6453        holds
=======================  =============  ==============  ===========  ========  ==============  ===========  ============  =======

A margin left of 0 is a case whose model traffic at the trained code had bit errors, or whose drift exceeds half a UI (each move of 120 mV but fast's, and slow's moves of 60 mV from 1.14 V up and from 1.2 V down); a negative one is a decision past a 1e-12 wall with no bit error in the traffic. "est." marks walls of which one side ended at code 0 or 63 or at the span of 24 codes, so the centre is an estimate. The margin left at the rules is that at 10 mV of the case's drift with 37.7 ps more the same way.

Every case holds, and none of the 18 re-centrings or trainings failed. The clock path moves 1.87 to 3.77 ps for each millivolt of ``vdd``, the largest at slow just below 1.2 V, against 0.68 to 0.94 ps for each degree, so one millivolt moves it as far as about four degrees at slow. The whole supply range, 120 mV, moves the decisions by 0.51 to 0.75 UI. The trained code then fails at every corner, and the decisions land in the neighbouring bit wherever the drift exceeds half a UI, which ``pl_recentre`` cannot mend (it keeps the slips), so the link must be trained again. Without a re-centring the trained code keeps 0.3 UI over a change of 24.1 mV at least (slow, trained at 1.2 V, ``vdd`` falling). Where the present code still passes, a move of 60 mV is re-centred to 0.5185 UI or more. Two of those re-centrings ended with a side at code 0, where the centre is an estimate (slow from 1.26 to 1.2 V, fast from 1.2 to 1.14 V). The two rules together leave at least 0.3545 UI (slow, trained at 1.14 V, ``vdd`` rising, with 37.7 ps of temperature drift the same way) in the supply sweep and 0.3575 UI (slow, trained at 105 C, cooling, with 37.7 ps of supply drift the same way) in the temperature sweep.

Not run: the typical corner of the temperature sweep; temperatures between -40 C and 105 C and supplies between the three points, so the drift is taken as linear between them; the other point's own eye, since the traffic before and after re-centring keeps the trained point's line, receiver, TX offsets and aperture (the aperture is 30 ps wide at slow and -40 C against 18 ps at 105 C, 10 ps against 6 ps at fast, which would cost a link trained hot and run cold another 12 ps, 0.024 UI, at slow); a change of ``vdd_tx`` in the model (the transistor lane below moves it); a drift with a repair in use.

The block runs and the first model runs were made before cd49b91 was committed; the model runs again on cd49b91 over the same block runs (``DRIFT_OPTIONS=--reuse-blocks``) gave every figure above unchanged. ``make drift`` took 214 s of wall time: the block runs 364.8 CPU s at slow and 370.1 CPU s at fast, two block runs of three ngspice processes at a time, and the model runs 27.0 and 26.0 CPU s. ``make supply-drift`` took 560 s: the block runs 568.9, 518.9 and 486.3 CPU s at typical, slow and fast, and the model runs 61.6, 69.9 and 63.5 CPU s. Each target exits non-zero when a case fails its rule, after it has written every case and the table of the re-centrings to ``build/runs/NAME_CORNER/drift.txt``.

Supply step on the transistor lane
----------------------------------

``make supply-step``, run ``supply_step`` (folder ``build/runs/supply_step``), the decks and their reading on the sources of cd49b91 but for the changes that the last paragraph names. Each case is the transistor lane of sign-off (``benches/lane.py``) with the extracted pulse receiver in the data and the clock path and the schematic of every other block, through ``signoff sim benches/supply_step.toml lane --corner CORNER -D move=SUPPLY=VOLTS``. The prerun, the block runs and the training on the link model run at the locked corner, and the deck holds the trained code. Two words after the RX divider's reset release, a window of 4 words (32 bits) is compared and its alignment found. One supply then moves linearly over 30 ns from the corner's value to the case's, with every bench source whose high level is that supply (the delay code and RX reset sources for ``vdd``, the 1 GHz clock, word, TX reset and neighbour sources for ``vdd_tx``) and the neighbour lines' own supply of that die. After 2 more words a window of 16 words (128 bits) is compared at the first window's alignment, and its best alignment is searched as well. The deck check (``python/pulselane/deckcheck.py``) takes the move as declared, and only that supply may leave the corner's value. The lead is the least time from a latch-output crossing to the next sampling edge (the rising clock for the even sampler, the rising clock_b for the odd) in the window, and the lag the least time from a sampling edge to the next crossing; the clock path change is the mean delay from the clock receiver's output to the sampling clock over the second window less that over the first, each edge paired through the ramp with its receiver edge. The two cases marked trained at are the plain lane bench of ``signoff/lane.toml`` at a crossing of supply (``--at vdd=VOLTS``), trained there on the link model.

================  =======  =====  ====  ============  ============  ============  =========  =============  =============  ==========
Case              From, V  To, V  Code  Errors, bits  Errors, bits  Alignment     Errors at  Lead / lag     Lead / lag     Clock path
                                        before        after         change, bits  the best   before, ps     after, ps      change, ps
                                                                                  alignment
================  =======  =====  ====  ============  ============  ============  =========  =============  =============  ==========
typical, ``vdd``  1.2      1.14   35    0 of 32       0 of 128      0             0          190.4 / 275.7  361.6 / 90.0   +178.11
typical, ``vdd``  1.2      1.26   35    0 of 32       0 of 128      0             0          190.4 / 275.7  47.8 / 419.1   -143.48
slow, ``vdd``     1.14     1.26   25    0 of 32       64 of 128     -1            0          194.8 / 273.2  313.5 / 148.9  -372.03
slow, ``vdd``     1.14     1.15   25    0 of 32       0 of 128      0             0          194.8 / 273.2  135.8 / 292.2  -37.57
slow, ``vdd_tx``  1.14     1.26   25    0 of 32       0 of 128      0             0          194.8 / 273.2  174.6 / 258.5  -0.50
fast, ``vdd``     1.26     1.14   31    0 of 32       17 of 128     0             17         210.9 / 275.3  442.5 / 7.2    +254.00
fast, ``vdd``     1.26     1.25   31    0 of 32       0 of 128      0             0          210.9 / 275.3  212.2 / 248.8  +17.38
fast, ``vdd_tx``  1.26     1.14   31    0 of 32       0 of 128      0             0          210.9 / 275.3  192.6 / 261.1  +1.50
================  =======  =====  ====  ============  ============  ============  =========  =============  =============  ==========

==========================  ================  ====  ============  =======
Case                        Trained at        Code  Errors, bits  Eye, UI
                            ``vdd``, V
==========================  ================  ====  ============  =======
slow, trained at            1.26              17    0 of 128      0.9240
fast, trained at            1.14              56    0 of 128      0.9505
==========================  ================  ====  ============  =======

The whole move of ``vdd`` fails at the trained code at slow and at fast. At slow from 1.14 to 1.26 V the clock path is 372 ps faster, the decisions land in the bit before, and the second window reads the data one whole bit early: 64 errors in 128 bits at the trained alignment and none at the alignment one bit earlier, which the slips found by training cannot know. At fast from 1.26 to 1.14 V it is 254 ps slower and the sampling edge sits 7.2 ps before the next crossing, with 17 errors in 128 bits at every alignment. At typical a move of 60 mV either way left no error, with the sampling edge 90.0 ps before the next crossing at 1.14 V and 47.8 ps after the last at 1.26 V. A move of 10 mV, the re-centring rule's, left no error at slow and fast, and a move of ``vdd_tx`` over the whole range moved the clock path by less than 2 ps and left no error, because the TX data and clock paths are the same mux and driver on the same supply. The lane trained at the far end of each failing move carries PRBS7 with no error and an eye of 0.9240 and 0.9505 UI.

The clock path changes, taken from the clock receiver's output, agree within 2 % with the model's drift over the same moves (-376.3, +256.3, +181.8 and -145.0 ps, Clock path drift with temperature and supply), which is the delay line and clock buffer's change with the aperture centre's and the receiver's rise-fall difference. The lead and lag are the worst edges of their windows, and where no bit was slipped each moved within 22 ps of the clock path's change (the TX supply's moves shrank both by 14 to 20 ps). The ramp is shorter than the termination bias's recovery of about 120 ns (Link model parameters), so the second window also holds the bias's lag behind the supply. Each run compares 160 bits and simulates 266 or 267 bits (159 or 160 for the lanes trained at), which proves no low error rate.

The runs took 470 to 773 CPU s each, five at a time. The cases slow from 1.14 to 1.26 V and fast from 1.26 to 1.14 V were run again, on the sources of cd49b91 but for a change of the bench's printing alone, after the clock path's delay came to be followed edge by edge through the ramp, since a pairing at the trained delay alone found no receiver edge within 250 ps after a change of 372 ps. The other cases ran before that change, which pairs the same edges where the change is below 250 ps. The target exits non-zero when a run fails or prints no figure, not on bit errors, and writes its table to ``build/runs/supply_step/supply_step.txt``; ``SUPPLY_STEP_OPTIONS=--reuse`` tables the runs already in the folder again.

TX timing
---------

``make tx-timing`` (``CORNER=slow`` unless another corner is named), runs ``tx_timing_slow``, ``tx_timing_typical`` and ``tx_timing_fast``, recorded in 93b8874, schematic: the real ``tx_clock_buffer`` fed from the lane's 1 GHz source (50 ps edges through 100 ohm), the ``tx_clock_divider`` released from reset at 2.75 ns as in the lane, one ``serializer_8to2``, the data ``mux_2to1`` and the clock ``mux_2to1`` tied 1, 0, each with its ``tx_driver`` into 50 ohm and 200 fF. The clock nets carry the loads that ``blocks/slice.sp`` gives for seventeen data bits: sixteen more muxes and serializers as their clock input capacitance, 160 fF of tree wire on each net and 50 fF of word clock wire to the logic. A first run finds the word clock's first rise, and the second launches 17 PRBS7 words 200 ps after each rising word clock, through 1 kohm with 60 ps edges.

Each stage is timed where its clock crosses the complement that its devices see (the word clock and the serializer's quarter_b, clock_500m and its half_b, the mux's clock_true and clock_comp), and its data at mid-rail. A capture's setup runs from the last data change to its closing edge, and its hold from that edge to the next change. A select passes its data while its clock is high or low, and must see it settled at the opening edge and steady until the closing edge. A change inside that window counts as negative slack at the nearer edge. Each figure is the worst over the checks of its row and every window from two words after the first rise to the last clock period of the run. The bits at the data mux output are read in the middle of each UI on the lane's launch grid.

==========================================  ================  ================  ================
Figure, ps                                  typical           slow              fast
==========================================  ================  ================  ================
Word capture (8:4 latches), setup / hold    1886.4 / 2111.5   1942.5 / 2054.6   1857.7 / 2140.7
8:4 slave latches, setup / hold             3771.7 / 217.5    3773.0 / 208.2    3775.8 / 219.3
8:4 selects, setup / hold                   1816.5 / 59.5     1743.1 / 82.6     1806.1 / 42.4
4:2 latches on clock_500m, setup / hold     386.3 / 501.0     318.0 / 507.4     421.2 / 506.3
4:2 selects, setup / hold                   300.0 / 30.9      198.0 / 42.2      359.3 / 24.7
Mux even select, setup / hold               208.0 / 216.8     83.7 / 309.0      291.3 / 152.0
Mux odd latch, setup / hold                 765.5 / 159.6     664.8 / 229.4     831.6 / 110.7
Mux odd select, setup / hold                381.0 / 77.0      332.4 / 109.8     415.3 / 56.1
Serializer, worst slack                     30.9              42.2              24.7
Data mux, worst slack                       77.0              83.7              56.1
clock_500m after the falling clock          168.6             239.7             122.6
Word clock after the rising clock           180.4             273.7             128.4
clock_500m / word clock, 10 to 90 %         89.1 / 87.0       128.2 / 126.3     63.8 / 62.0
Word clock's first high phase               2054.3            2092.9            2036.8
Bit errors at the mux output, of 118        0                 0                 0
==========================================  ================  ================  ================

The delays run from the clock at the divider's input. The worst serializer slack is the hold of the 4:2 selects, and the worst mux slack at typical and fast the hold of the odd select. In both a latch opens on the edge that closes the select it feeds, so these holds are set by the serializer and the mux alone. The even select's setup runs through the divider, from the falling clock through clock_500m and the serializer's output to the mux, and it is smallest at slow.

Word port timing
----------------

``make word-timing`` (every corner unless ``CORNER`` is named), run ``word_timing`` (``build/runs/word_timing``), recorded in 93b8874, schematic: the serializer and the deserializer have no layout. It times the logic's word ports against the word clocks that the slice's own dividers make, and writes the table below to ``build/runs/word_timing/word_timing.txt``. In ``blocks/slice.sp`` each word clock is one node that carries the divider's output, the seventeen blocks' clock inputs, the tree wire and the 50 fF of wire to the logic, so the clock at a logic port and at a block are taken as the same edge. Every word is the complement of the one before, so every bit changes at every word edge in both directions.

The TX runs are the deck of ``make tx-timing``: the real ``tx_clock_buffer`` and ``tx_clock_divider``, one ``serializer_8to2``, the data and clock ``mux_2to1`` with their drivers, and the clock loads of ``blocks/slice.sp``. The words leave a 60 ps source through 1 kohm at an offset from the falling word clock, and a bisection to 2 ps finds the latest arrival and the earliest departure at which every bit leaves the data mux right and the 8:4 slave latches, the 4:2 latches and selects and the mux keep positive slack (the 8:4 selects open as the word latches close, and the 4:2 latches take the pair half a period later, so they are left out). The setup is the time from the last change at a serializer pin to the word clock's falling mid-rail crossing at the serializer, and the hold the time from that crossing to the first change. Each is the largest over the eight bits, both data edges and four word edges of the passing run nearest the boundary, and a negative hold lets the word leave before the edge. Setup runs reach the pins through the route below, and hold runs reach them directly, as the nearest serializer. The pin capacitance is the charge of one data edge into ``data0`` with both clocks high, so that the word latch is transparent, divided by the supply.

The RX runs are the deck of ``make capture``: the real ``clock_buffer``, ``sampler``, ``rx_clock_divider`` and one ``deserializer_2to8`` with the loads of ``blocks/slice.sp``, the sampler fed the alternating words. Each word bit drives the route of the row's length and then the logic's input, 5.7 fF (the D pin of ``sg13g2_dfrbp_1``, 1.65 fF, and the A pin of ``sg13g2_buf_4``, 3.99 fF, in the flow's fast Liberty). The clock-to-output runs from the word clock's rising mid-rail crossing to the bit's mid-rail crossings at the logic's input over four word edges from 14 ns, the first crossing for the shortest and the last for the longest. A bit that does not change within a word, or that lies more than 10 % of the supply from the rail it moves to at the next word clock edge, fails.

The route to the farthest block is estimated as 928 um, the length of the 160 fF of tree wire that ``blocks/slice.sp`` gives each clock net to reach the seventeen blocks, half of it on Metal2 and half on Metal3 at the values of the flow platform's ``setRC.tcl`` (2.535 and 1.543 ohm/um, 0.169 and 0.183 fF/um): 1,892 ohm and 163.3 fF. The Elmore delay of that wire into the serializer pin, its resistance times half its own capacitance plus the pin's, bounds its 50 % delay whatever drives it.

====================================================  ===============  ===============  ===============
Figure                                                typical          slow             fast
====================================================  ===============  ===============  ===============
Serializer setup at the pins, through the route, ps   190.2            252.6            144.8
Serializer hold at the pins, no route, ps             -8.3             -2.1             -10.3
Serializer word pin capacitance, fF                   2.46             2.33             2.60
Route's Elmore delay into the pin, ps                 159.2            158.9            159.4
RX clock-to-output, no route, ps                      173.2 to 209.7   250.1 to 297.4   123.2 to 149.3
RX clock-to-output through 100 um, ps                 195.3 to 231.4   280.4 to 327.1   139.7 to 165.7
RX clock-to-output through 200 um, ps                 214.6 to 250.4   306.4 to 352.8   154.9 to 180.5
RX clock-to-output through 435 um, ps                 262.1 to 297.7   368.3 to 414.5   194.1 to 219.5
RX clock-to-output through 928 um, ps                 391.9 to 427.5   523.7 to 569.8   312.9 to 338.3
RX slowest 10 to 90 % at the logic, no route, ps      43.2             58.9             32.1
RX slowest 10 to 90 % through 928 um, ps              503.8            602.7            431.2
====================================================  ===============  ===============  ===============

Each word bit leaves the deserializer through a two-inverter driver (Design notes, Deserializer outputs into the route to the logic). Without it, the flops' own output stages (a 0.5 um pmos and two 0.25 um nmos in series, pulling down only while the word clock is high) left the bits between 0.31 and 0.92 V through 870 um at every corner, and 200 um was the longest route that every corner drove. That comparison was not run again at 928 um.

The SDCs take each port's figures from the table, the worst corner for a max and the best for a min, rounded outward to 1 ps and 1 fF. The TX max is the setup at slow with the route's Elmore delay, the TX min the negated hold at slow, and the load the route and the largest pin. The RX min and the fastest input transition are those with no route, at fast, and the RX max and the slowest input transition those through 928 um, at slow.

==========================  ======================================  ===================  =================================
Ports                       Constraint                              Value                Figure
==========================  ======================================  ===================  =================================
``serializer_word`` (TX)    ``set_load``                            0.166 pF             163.3 fF of route and 2.60 fF
``serializer_word`` (TX)    output delay, falling ``word_clock``    0.412 / 0.002 ns     252.6 + 158.9 ps / 2.1 ps
``deserializer_word`` (RX)  input delay, rising ``word_clock``      0.570 / 0.123 ns     569.8 ps (928 um) / 123.2 ps
``deserializer_word`` (RX)  input transition                        0.603 / 0.032 ns     602.7 ps (928 um) / 32.1 ps
==========================  ======================================  ===================  =================================

Not run: a layout of the serializer, the deserializer or the route, mismatch, the crossed corners, the setup with no route and the hold through the route. Both SDCs hold these figures, and the flow's rows in the README come from the sign-off run on them.

The target ran 66 TX runs, 3 capacitance runs and 15 RX runs, three ngspice processes at a time, in 1,055 s of wall time.

Crossed corners
---------------

``make crossed``, run ``crossed`` (``build/runs/crossed``) on the sources of b12bdd3: each block's shortest bench at six corners that the specification's ranges allow and the three locked corners do not cover. The corners and benches are in ``benches/crossed.toml``, which is kept out of ``signoff/`` because CI runs every configuration there. The target runs each bench at each corner with ``signoff sim``, two runs at a time unless ``CROSSED_JOBS`` is set, each in its own folder ``build/runs/crossed/BENCH/CORNER``, and writes the table below to ``build/runs/crossed/table.rst``. The figures come from the schematic blocks with the extracted pulse receiver (``build/gds/pulse_receiver.gds``, capacitance only), which the receiver, channel and termination benches hold.

============  =======  ======  ===========  =============
Crossing      Process  VDD, V  Temperature  res, cap, hbt
============  =======  ======  ===========  =============
slow_cold     ss       1.14    -40 C        wcs
fast_hot_low  ff       1.14    105 C        bcs
typical_wcs   tt       1.2     25 C         wcs
typical_bcs   tt       1.2     25 C         bcs
slow_bcs      ss       1.14    105 C        bcs
fast_wcs      ff       1.26    -40 C        wcs
============  =======  ======  ===========  =============

Both dies run from the same supply, and the TX ground shift follows the process as at the locked corners (0.1 V at ss, -0.1 V at ff, none at tt).

=============  ================================================  ==========================================
Bench          Blocks                                            Run
=============  ================================================  ==========================================
receiver       pulse_receiver, rx_termination                    ``benches/receiver.sp``, nominal, no mismatch samples
receiver_wide  pulse_receiver, rx_termination                    ``benches/receiver_wide.sp``, a 300 ps pad pulse, nominal
delay_line     delay_line, clock_buffer, sampler,                ``benches/delay_line.sp``, all 64 codes and the code step from 31 to 32
               rx_clock_divider
capture        clock_buffer, sampler, rx_clock_divider,          ``benches/capture.py``, loads of ``blocks/slice.sp``
               deserializer_2to8
channel        tx_driver, channel, rx_termination,               ``benches/channel.py``
               pulse_receiver
termination    tx_driver, channel, rx_termination,               ``benches/termination.py``, 1010 and PRBS7
               pulse_receiver
tx_timing      tx_clock_buffer, tx_clock_divider,                ``benches/tx_timing.py``, loads of ``blocks/slice.sp``
               serializer_8to2, mux_2to1, tx_driver
=============  ================================================  ==========================================

A figure is shown as its bench prints it, except where the bench prints it under several names or more than once. The capture slack is the worst of the four captures (phase1 rising, phase0 and phase1 falling at the deserializer's local clocks, word clock), the data slack likewise, and the termination figures are the worse of the two patterns. Each limit is that of the project row named beside it, the capture slacks are held above zero, and a figure whose limit reads none is printed without one. A run that fails, and a figure that a run does not print, count as failures.

=============  ==========================  =========  ============  ===========  ===========  ========  ========  =================================  ========
Bench          Figure                      slow_cold  fast_hot_low  typical_wcs  typical_bcs  slow_bcs  fast_wcs  Limit                              Result
=============  ==========================  =========  ============  ===========  ===========  ========  ========  =================================  ========
delay_line     min_step_ps                 14.7       9.96          9.76         8.76         12.9      8.84      at least 1 (delay_monotonic)       pass
delay_line     fall_min_step_ps            8.78       9.95          6.29         7.39         8.77      6.27      at least 1 (delay_fall_monotonic)  pass
delay_line     max_step_ps                 20.5       15.4          17.0         17.0         22.2      14.1      at most 30 (delay_step)            pass
delay_line     fall_max_step_ps            17.2       16.7          14.8         14.9         19.4      13.1      at most 30 (delay_fall_step)       pass
delay_line     span_ps                     987.2      829.9         838.8        839.0        1087.1    656.3     at least 550 (delay_span)          pass
delay_line     shortest_phase_ps           433.2      448.1         444.6        444.0        428.9     446.4     none                               no limit
capture        worst slack_ps              80.1       226.9         190.5        200.2        83.5      274.3     above 0                            pass
capture        worst data_slack_ps         255.2      338.3         317.9        321.5        256.8     365.7     above 0                            pass
channel        pulse_peak_mv               217.8      193.3         235.0        201.8        181.3     255.6     none                               no limit
channel        pulse_width_ps              268.5      215.2         261.1        216.5        233.2     250.0     none                               no limit
channel        noise_mv                    12.3       11.8          12.9         12.3         11.2      13.6      none                               no limit
channel        crosstalk_worst_mv          12.6       12.1          13.3         12.7         11.5      14.3      none                               no limit
channel        noise_worst_mv              14.5       16.1          15.3         16.9         15.3      16.4      none                               no limit
receiver       set_mv                      70.1       38.0          45.8         44.1         53.6      38.7      none                               no limit
receiver       reset_mv                    68.1       38.8          43.4         41.6         50.1      41.4      none                               no limit
receiver       min_pulse_mv                70.1       38.8          45.8         44.1         53.6      41.4      at most 80 (rx_sensitivity)        pass
receiver       immunity_mv                 68.1       38.0          43.4         41.6         50.1      38.7      at least 23.4 (rx_immunity)        pass
receiver_wide  set_mv                      47.0       27.2          31.8         30.9         34.4      29.8      none                               no limit
receiver_wide  reset_mv                    46.4       29.5          31.9         30.7         33.5      34.0      none                               no limit
receiver_wide  min_pulse_mv                47.0       29.5          31.9         30.9         34.4      34.0      none                               no limit
receiver_wide  immunity_mv                 46.4       27.2          31.8         30.7         33.5      29.8      none                               no limit
receiver_wide  immunity / noise (nominal)  3.20       1.69          2.08         1.82         2.19      1.82      at least 1.5                       pass
termination    bias_excursion_mv           17.3       13.7          17.4         14.6         14.9      17.1      none                               no limit
termination    min_pulse_mv                180.9      170.2         197.9        181.5        162.1     214.9     none                               no limit
termination    min_pulse_fixed_mv          170.6      161.5         187.3        172.9        153.0     204.0     none                               no limit
tx_timing      serializer_worst_slack_ps   40.7       31.3          30.7         31.0         41.9      24.2      above 0                            pass
tx_timing      mux_worst_slack_ps          108.6      70.1          77.2         76.5         105.9     56.6      above 0                            pass
tx_timing      word_clock_first_high_ps    2085.8     2043.6        2054.6       2053.6       2089.8    2037.3    none                               no limit
tx_timing      tx_bit_errors               0.00       0.00          0.00         0.00         0.00      0.00      at most 0                          pass
=============  ==========================  =========  ============  ===========  ===========  ========  ========  =================================  ========

Every figure holds its limit at all six crossings. The receiver's thresholds are highest at slow_cold (70.1 mV), where the locked row ``rx_sensitivity_cold`` of ``signoff/rx.toml`` holds the worst of 30 mismatch samples to 80 mV (77.1 mV in ``signoff run signoff/rx.toml`` on the same sources). The same run held the weaker threshold at fast_hot_low to the ``rx_immunity_hot`` row's 23.4 mV over 30 samples (34.7 mV), and at fast_wcs the weaker threshold for a 300 ps pulse to the ``rx_immunity_wide`` row's 25.1 mV (27.2 mV).

The noise figures are those of the channel bench (see Channel). The worst-pattern noise is largest at typical_bcs (16.9 mV) and fast_wcs (16.4 mV), where the specification's limits put it at 16.7 mV. The ratio row divides each crossing's nominal wide-pulse immunity, from the ``receiver_wide`` bench, by that crossing's own worst-pattern noise, and holds it to the 1.5 of the immunity budget. These are nominal runs with no mismatch samples. The smallest ratio is 1.69, at fast_hot_low (27.2 mV against 16.1 mV).

The whole target took 15 min 45 s wall and 5,422 CPU s with ``CROSSED_JOBS=6`` on 8 cores. The channel runs now take about 130 CPU s each, for their quiet-neighbour and single-edge decks, and the wide receiver runs about 26 s. The sampler aperture bench is left out, because one corner takes 342 CPU s (slow, twelve ngspice runs in sequence), the sampler's blocks are already in the delay line and capture benches, and its deck takes its corner from the locked table alone. A bench added to ``benches/crossed.toml`` is run and tabled with no other change, its figures without a limit until ``FIGURES`` in ``python/pulselane/crossed.py`` gives one.

Transistor lane simulator settings
----------------------------------

The lane deck written by ``lane.lane_deck`` in ``python/pulselane/lane.py`` is the longest chain of the lane's sign-off rows. The settings below change ngspice alone, to lower its CPU time per simulated bit, and leave the circuit, the pattern, the simulated and compared bits and the corners as they were. A setting holds when, at the same corner and delay code, the deck converges, the bit errors and bits compared equal the baseline's, and the eye, the eye error against the model, the model's mean absolute edge error, the alignment and the energy per bit stay within 1 % of the baseline or within the bench's printed resolution where that is coarser. Every run holds the extracted pulse receiver with its wiring capacitance.

The typical and slow baselines are ``signoff sim signoff/lane.toml lane --corner CORNER --out build/cost/CORNER_base`` of commit f5144b3 on two cores. At fast the same command ran first with the chosen setting (``fast_nrtol_signoff``), and the fast baseline reuses its block runs, which the deck's options do not reach. Every other run reuses its corner's block runs. It reads the parameter file, runs the model's training, the prerun and the lane deck again, and keeps its files in ``build/cost/RUN``. The trials and the fast baseline are the code of f5144b3 with the deck's ``.options`` and ``.tran`` lines replaced as listed below, and the runs of the chosen setting at slow and fast are the deck writer of commit 65796b5 as it stands. Each deck runs ngspice 45 on one thread, the prerun included.

==========================  ====================================================================
Setting                     Deck lines
==========================  ====================================================================
baseline                    ``.options method=gear reltol=1e-3 gmin=1e-10 rshunt=1e9 itl1=1000``
                            and ``.tran 10p STOP``, so the largest step is 10 ps
20 ps maximum step          baseline options, ``.tran 10p STOP 0 20p``
Newton tolerances (chosen)  baseline options with ``abstol=1e-10 vntol=1e-4``, ``.tran 10p STOP``
Looser Newton tolerances    baseline options with ``abstol=1e-9 vntol=1e-3``, ``.tran 10p STOP``
==========================  ====================================================================

=========================  =======  ======================  ============  ==========  ===========  ==========  =========  =======  ============  ==============  ================  =======  ========
Setting                    Corner   Run                     Points a bit  Iterations  CPU s a bit  Bit errors  Alignment  Eye, UI  Eye error, %  Edge error, ps  Energy, pJ a bit  Commit   Result
=========================  =======  ======================  ============  ==========  ===========  ==========  =========  =======  ============  ==============  ================  =======  ========
baseline                   typical  ``typical_base``        94.5          52,903      3.517        0 of 128    8          0.9408   0.87          6.09            7.508             f5144b3  baseline
20 ps maximum step         typical  ``typical_tmax20``      98.5          55,305      3.382        0 of 128    8          0.9402   0.93          6.45            7.510             f5144b3  fails
Newton tolerances          typical  ``typical_nrtol``       94.6          49,909      3.177        0 of 128    8          0.9408   0.87          6.09            7.508             f5144b3  holds
Looser Newton tolerances   typical  ``typical_nrtol2``      94.7          47,707      3.371        0 of 128    8          0.9409   0.86          6.10            7.508             f5144b3  holds
baseline                   slow     ``slow_base``           75.4          40,886      2.336        0 of 128    7          0.9051   2.01          7.82            6.270             f5144b3  baseline
Newton tolerances          slow     ``slow_nrtol``          75.3          38,806      2.334        0 of 128    7          0.9051   2.01          7.81            6.270             65796b5  holds
baseline                   fast     ``fast_base``           119.3         66,406      4.070        0 of 128    7          0.9537   0.39          5.03            9.284             f5144b3  baseline
Newton tolerances          fast     ``fast_nrtol_signoff``  119.3         62,680      3.674        0 of 128    7          0.9537   0.39          5.03            9.284             65796b5  holds
Newton tolerances, repeat  fast     ``fast_nrtol_repeat``   119.3         62,680      3.879        0 of 128    7          0.9537   0.39          5.03            9.284             65796b5  holds
=========================  =======  ======================  ============  ==========  ===========  ==========  =========  =======  ============  ==============  ================  =======  ========

The iterations are the deck's Newton iterations over the whole run, and each one evaluates every device, which takes about 80 % of the deck's time. The count repeats from run to run. CPU seconds depend on the machine's load, which other work shared during these runs: the typical baseline read 3.52 s a bit against 4.29 s in the CI run of the same deck at commit 171da47, with the same 15,031 time points. The fast run of the chosen setting, repeated on the same deck, took the same 62,680 iterations and 18,854 time points and read 3.674 and 3.879 s a bit.

The 20 ps maximum step broke the eye error and the edge error (see the design notes, Lane). The looser Newton tolerances held at typical with the eye error one printed step off, and were not run at slow or fast. The chosen setting kept every figure at all three corners, the edge error within 0.01 ps, and took 5.7, 5.1 and 5.6 % fewer iterations at typical, slow and fast with the same time points within 0.1 %. The CPU time a bit fell by 10 % at typical, 0.1 % at slow and 5 to 10 % at fast, which lies within the spread that the load gives.
