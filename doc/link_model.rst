Link model
==========

The link model simulates the whole sixteen-bit link bit by bit. Its two logic tops, ``tx_top`` and ``rx_top``, are Verilated apart (prefixes ``Vtx_top`` and ``Vrx_top``) and are joined only by eighteen modelled lines: seventeen physical data lines, which carry the sixteen logical bits and the spare, and the forwarded clock. Each line is the measured response of the transistor driver, channel and termination, superposed edge by edge, and each receiver is a latch with the measured thresholds and delay against overdrive. The client's training code (``firmware/pulselane.c``) runs inside the model and reaches the logic only through the two APB ports. The sources are in ``model/``, and ``make model`` builds ``build/model/pulselane_model``.

Times are in ps and voltages in mV throughout, as in the parameter file.

Transmitter
-----------

The TX word clock runs at 250 MHz and clocks ``tx_top``, whose own logic clock is its divide-by-two. ``serializer_word`` (136 bits, physical line :math:`p` in bits :math:`8p` to :math:`8p+7`) changes after the rising word clock and is taken on the falling edge. The word taken on falling edge :math:`w` is launched as bits :math:`k = 8w + b`, bit 0 first, starting four UI after that edge. The word comes after the TX die's lane repair, so each line carries the bit that the repair routes to it, and the line that a repair leaves out sends no edges. The driver input of bit :math:`k` on line :math:`l` switches at

.. math::

   t_{l,k} = t_0 + k\,T_{UI} + s_l + d_{k} + n_{l,k},

where :math:`s_l` is the line's static skew, :math:`d_{k}` is the entry of ``tx_edge_offset_ps`` for the edge's class and :math:`n_{l,k}` is random jitter. An edge exists only where bit :math:`k` differs from bit :math:`k-1`. The four classes are even rising, even falling, odd rising and odd falling, in that order. The offsets are the mux output's 50 % crossings against the bit grid in the duty run, referred to the even rising edge, so the first entry is 0. The mux output is the driver input, where the edge responses start. The forwarded clock is the mux tied to 1 and 0, so it rises at every even :math:`k` and falls at every odd :math:`k`, with ``clock_duty_error_ps`` (falling edges at the clock mux output against half a period) on its falling edges and no static skew unless ``--clock-skew-ps`` gives one.

Line
----

The voltage at RX pad :math:`i`, against the trip point of its receiver, is

.. math::

   v_i(t) = \sum_{e \in E_i} h_{\pm}(t - t_e)
          + \sum_{j \in N(i)} \sum_{e \in E_j} f_{\pm}(t - t_e - \phi)
          + b_i(t),

with :math:`E_i` the edges of line :math:`i`, :math:`h_+` and :math:`h_-` the measured edge responses ``edge_rise_mv`` and ``edge_fall_mv``, and :math:`f_+` and :math:`f_-` the far-end crosstalk responses ``fext_rise_mv`` and ``fext_fall_mv`` of a neighbour's edge. The lines lie in the order d0 to d7, clock, d8 to d15, d16, with the spare d16 at the bundle's edge beside d15, so :math:`N(i)` holds the lines on either side, one for the end lines d0 and d16. :math:`\phi` is zero except in the aggressor phase sweep. The responses are sampled every ``response_step_ps`` from the 50 % crossing of the driver input, linearly interpolated between samples and taken as zero beyond their last sample, so they must have decayed by then.

The termination bias :math:`b_i` is a one-pole state. Each edge of the line adds :math:`\pm\beta` (``bias_step_mv``, positive for a rising edge) one UI after the edge, where ``bias_step_mv`` is measured, and the state decays with :math:`\tau_b` (``bias_tau_ps``):

.. math::

   b_i(t) = \sum_{e \in E_i,\; t_e + T_{UI} \le t} \pm\beta\, e^{-(t - t_e - T_{UI})/\tau_b}.

The responses are pad minus bias, so the bias state is added once, as the shift of the pad against the receiver's own trip point.

Receiver
--------

The receiver is a latch. A low output goes high where :math:`v` exceeds :math:`+V_{set}` (``rx_set_mv``), and a high output goes low where :math:`v` falls below :math:`-V_{reset}` (``rx_reset_mv``). The output edge follows the threshold crossing :math:`t_c` (linear between samples) by the delay against overdrive,

.. math::

   t_{out} = t_c + D_{rise}(\hat v - V_{set}) \quad\text{or}\quad t_c + D_{fall}(|\check v| - V_{reset}),

where the peak :math:`\hat v` (or :math:`\check v`) is the extreme of :math:`v` from the crossing until it returns across the threshold, at most one UI later. :math:`D_{rise}` and :math:`D_{fall}` interpolate ``rx_delay_rise_ps`` and ``rx_delay_fall_ps`` linearly in ``rx_overdrive_mv`` and hold their end values outside it. The grid is the response step, so a crossing by ringing or crosstalk alone sets or resets the latch as it would on transistors.

Clock path and samplers
-----------------------

The forwarded clock takes the same line and receiver model, with its own thresholds if ``--clock-set-mv`` and ``--clock-reset-mv`` are given. Its receiver output (``clock_nrz``) drives the delay line. A rising ``clock_nrz`` edge at :math:`t` becomes the rising edge of the sampler clock at :math:`t + R(c)` and a falling edge becomes the rising edge of ``clock_b`` at :math:`t + F(c)`, with :math:`R` and :math:`F` the tables ``delay_rise_ps`` and ``delay_fall_ps`` at the applied code :math:`c`. The applied code is read from ``rx_top``'s ``delay_code`` output when the ``clock_nrz`` edge arrives, so a new code acts from the next clock edge on.

The even sampler decides on each sampler clock edge and the odd sampler on each ``clock_b`` edge, both at the decision instant :math:`t_d = t_{clock} + a_c` (``aperture_centre_ps``). The decision is the data receiver's output level at :math:`t_d`, except that a data edge within :math:`\pm a_w/2` of :math:`t_d` (``aperture_width_ps``) makes it the wrong value.

Word clocks and deserializer
----------------------------

The RX word clock is ``clock_b`` divided by four. It rises on every fourth ``clock_b`` edge and falls two edges later, and a seeded start phase chooses which of the four edges comes first. On each rising RX word clock the deserializer presents, for every physical line, the eight decisions made since the previous rising edge, oldest as bit 0, in the 136-bit ``deserializer_word`` laid out as ``serializer_word``. ``rx_top`` takes the word on the following rising edge, and its own lane repair maps the seventeen lines onto the sixteen logical bits. A dead forwarded clock gives no ``clock_nrz`` edges, so the RX word clock stops while both APB clocks run.

Both APB ports run on their own clocks, 100 MHz for ``tx_top`` and 77 MHz for ``rx_top``. Each ``pl_bus`` read or write drives one APB transfer (setup, access, wait for ``pready``) on the named port, and the whole link runs until the transfer completes, so the training code's poll loops advance time. Resets are released after five TX word periods (``tx_top``), six (both APB resets) and twelve (``rx_top``).

Model assumptions
-----------------

The following are the model's own and are not measured. Each is a command-line option with a fixed-seed default, and every run prints them at the start.

================================  ====================================================  ============================
Assumption                        Value                                                 Option
================================  ====================================================  ============================
Random jitter                     3 ps rms Gaussian on every data edge and every        ``--jitter-rms``, ``--seed``
                                  clock edge at the driver input, clipped at 6 sigma;
                                  the spare line draws from a stream of its own
Static skew per line              whole UI from 0 to 31 plus a fraction within          ``--skew-seed``
                                  +-15 ps, uniform; the spare's draw follows the
                                  sixteen bits' draws
RX divider start phase            one of the four ``clock_b`` edges                     ``--phase-seed``
Line order                        d0 to d7, clock, d8 to d15, d16 (spare)
================================  ====================================================  ============================

The skew spans the whole 31 UI that the slip window absorbs, so that the bit slip is exercised, and its fraction is small because one delay code serves every bit. The spare's skew and jitter are drawn after and apart from those of lines 0 to 15, so a given seed gives these lines the same skews and jitter as a bundle without the spare.

Training and traffic
--------------------

``pulselane_model train --parameters FILE`` runs ``pl_train`` with its default configuration, then sets random jitter off and runs PRBS7 traffic (a different seed per logical bit, fed into ``tx_top``'s ``traffic`` input) for 24,000 UI per bit at the trained code. The traffic is checked on the sixteen logical bits out of ``rx_top``, which must match the sent PRBS7 with no error and with the same alignment on every bit, so the check covers the slips and the repair on both dies. The margin is taken over the physical lines in use (see Margin). With no repair these are lines 0 to 15 and the idle spare is left out. With repair :math:`k` they are every line but :math:`k`, the spare included.

When ``pl_train`` returns ``PL_ERROR_UNREPAIRABLE`` with no passing code under any repair (``run_with_repair`` = 0, as with two or more dead lines), the run prints that no code passes, ``margin_ui`` = 0, ``eye_ui`` and ``dead_bits``, and exits 0 with no training time. A bit error in the traffic after a successful training would mean that the trained instant lies outside that bit's deterministic eye. The run then prints the failing bit, ``margin_ui`` = 0, ``traffic_errors`` (the errors of the first failing bit) and the training figures, and exits 0. No test reaches this path, because the training's own check counts PRBS7 errors for one window after the cross-bit check, and a line that fails the traffic fails that count first (``PL_ERROR_CHECK_ERRORS``). Every other failure, a training that returns any other error included, stops the run with a non-zero exit and a line that names it.

====================================  ===============================================================================
Figure                                Meaning
====================================  ===============================================================================
``margin_ui``                         trained total timing margin at an estimated 1e-12 error rate: the opening of
                                      the envelope of the bathtubs of the lines in use at the trained instant, less
                                      the sampler aperture, never below zero (see Margin)
``opening_ui``                        that opening before the aperture is taken off
``training_clocks``                   ``rx_top``'s training-time register (logic clocks from the sweep command until
                                      the end of the check's count window)
``eye_ui``                            latch-output eye of the lane pattern
``delay_code``                        trained code
``slip_bit0`` .. ``slip_bit15``       trained slip of each logical bit, UI
``repair``                            repair in use: the physical line left out (0 to 15), or 31 for none
``dead_bits``                         mask of the physical lines flagged dead, 17 bits
``model_bits``                        data bits simulated on all seventeen lines, training and traffic
``cpu_seconds_per_bit``               CPU seconds of the whole run over ``model_bits``
====================================  ===============================================================================

A repair of 16 uses the lines as no repair does and is not chosen by the training code, so ``repair`` reads 0 to 15 or 31. The model also counts logic clocks itself, from the write of the sweep command without ``CONTINUE`` to the first status read after the check command that shows the check ended. The register must not exceed that count and may be less by at most twice the longest gap between the training code's RX accesses plus 32 clocks.

The run writes three files to ``--out``. ``training_trace.csv`` holds, for every 250 MHz gearbox clock (one 8-bit deserializer word), its count, the count of 125 MHz word clocks that the logic has seen, the applied code and the count of wrong decisions on all seventeen lines. A decision counts as wrong when it differs from the bit sent on that line in the UI that holds it, with the UI placed by the line's skew and the latency of an isolated edge on that line. ``bathtub.csv`` holds, for every 1 ps of offset of the decision instant over one UI, the envelope's estimated error rate (``envelope_error_rate``, the highest of the lines in use), the line that sets it (``envelope_bit``) and each line's own rate (``error_rate_bitN``, N the physical line), and ``lane_edges.csv`` the latch-output edges of the lane pattern. With ``--clock-drift-ps`` the run also writes ``walls.csv``: for each line in use its 1e-12 walls before and after its decision instant, its width, its margin and its margin left, in ps.

Margin
------

The margin is taken from the traffic with random jitter off, so the edges hold deterministic jitter alone (ISI, crosstalk, bias, duty-cycle error and the clock path's own). It is taken over the physical lines in use, and in this section a bit :math:`b` is one such line. The lines share one sampling clock: each sampler edge decides every line at the same instant, the trained instant, while each line's edges lie against it by the line's own skew (the fraction of a UI that the slips leave) and its own deterministic jitter. For each decision instant :math:`t_d` and each bit :math:`b`, :math:`e_-` is the bit's last latch-output edge before :math:`t_d` and :math:`e_+` its first after it, both relative to :math:`t_d`. With the decision moved by :math:`\tau`, the bit's estimated error rate is

.. math::

   P_b(\tau) = \frac{1}{N} \sum_{d=1}^{N} \left[ Q\!\left(\frac{\tau - e_{-,d}}{\sigma}\right)
             + Q\!\left(\frac{e_{+,d} - \tau}{\sigma}\right) \right],
   \qquad \sigma = \sqrt{3^2 + 3^2} = 4.24\ \text{ps},

which is the deterministic edge histogram convolved with the Gaussian random jitter of clock and data. The bit's walls :math:`L_b < 0 < R_b` bound the span of :math:`\tau` around zero where :math:`P_b(\tau) \le 10^{-12}`, and its width is :math:`R_b - L_b`. A bit with :math:`P_b(0) > 10^{-12}` has a width of zero. The bit's own margin is its width less ``aperture_width_ps``, zero or less when the instant lies outside its eye. The run prints every line's width, walls and margin, and the line whose own margin is smallest as the narrowest bit.

``margin_ui`` is the margin of the envelope of the bits' bathtubs, :math:`\max_b P_b(\tau)`, at the trained instant. Its opening is the intersection of the lines' open regions at 1e-12, taken around :math:`\tau = 0`:

.. math::

   L = \max_b L_b, \qquad R = \min_b R_b, \qquad \text{opening} = R - L,
   \qquad \text{margin} = \max(0,\ \text{opening} - a_w).

Each wall of the opening is one bit's, and the run names both bits. When the trained instant lies outside the common opening, that is when any line in use has :math:`P_b(0) > 10^{-12}`, the opening and the margin are zero: a common opening elsewhere in the UI does not count, since the shared clock decides every bit at the trained instant and not there. An opening narrower than the aperture also gives zero, so ``margin_ui`` is never negative. The opening is never wider than the narrowest bit's width; for bits with alike eyes it is narrower by the spread of their skews. ``opening_ui`` is printed beside ``margin_ui``. The first and last 16 decisions of the run are left out. Each wall is found by steps of 1 ps out from :math:`\tau = 0` to the first step above 1e-12, then bisected.

``pulselane_model margin --decisions FILE --edges FILE [--aperture PS] [--jitter-rms PS] [--ui PS] [--out FILE]`` takes the same definition on edges given in files. The decisions file holds the shared clock's decision instants, one a line (``time_ps``), and the edges file the latch-output edges as ``bit,time_ps``; every bit in the edges file is decided at every instant. It prints each bit's width, walls and margin, then ``opening_ps``, the walls and their bits (``opening_left_ps``, ``opening_right_ps``, ``opening_left_bit``, ``opening_right_bit``, or ``closed_bit`` when the instant lies outside the common opening), ``margin_ps``, ``margin_ui`` and the narrowest bit's ``narrowest_bit``, ``narrowest_width_ps`` and ``narrowest_margin_ps``, and ``--out`` writes the bathtub file above. A missing file, an empty one, a line that is not numbers of the expected count, or a bit that is not a whole number from 0 to 16 stops it with exit 1 and no margin.

At slow on the schematic blocks' runs (``benches/model.py --corner slow --jobs 1``, run ``model_slow_envelope``, with the margin as defined here and the logic of a441cc7; not the extracted receiver) the code trained to 25 and the bits' walls and widths were:

===  =================  =============  ==============  =========  ==============
Bit  Skew fraction, ps  Left wall, ps  Right wall, ps  Width, ps  Own margin, UI
===  =================  =============  ==============  =========  ==============
0    +7.37              -176.33        +215.46         391.79     0.7476
1    -1.67              -184.99        +194.85         379.84     0.7237
2    +7.89              -176.28        +215.86         392.13     0.7483
3    +0.69              -184.07        +208.61         392.68     0.7494
4    +8.82              -174.64        +205.28         379.92     0.7238
5    +3.16              -180.88        +211.33         392.22     0.7484
6    +0.90              -181.21        +197.22         378.43     0.7209
7    -9.99              -192.67        +186.87         379.54     0.7231
8    +9.46              -173.91        +217.07         390.98     0.7460
9    +11.53             -169.99        +208.21         378.20     0.7204
10   -12.56             -195.54        +184.13         379.67     0.7233
11   -11.31             -195.87        +196.93         392.80     0.7496
12   -13.56             -198.01        +194.18         392.20     0.7484
13   +6.41              -177.02        +215.29         392.31     0.7486
14   +14.93             -168.69        +224.21         392.90     0.7498
15   +2.60              -180.82        +199.09         379.91     0.7238
===  =================  =============  ==============  =========  ==============

The envelope's walls are the left wall of bit 14, the latest bit, at -168.69 ps and the right wall of bit 10, an early bit with one of the narrower eyes, at +184.13 ps, so the opening is 352.83 ps (``opening_ui`` 0.7057) and ``margin_ui`` is 0.6697 with the 18.0 ps aperture, against 0.7204 UI for the narrowest bit (bit 9) on its own. The block runs took 338 CPU s.

Lane pattern and eye
--------------------

The lane pattern is the transistor lane's stimulus on one victim line: ``lane_victim_bits`` with ``lane_left_bits`` and ``lane_right_bits`` on its two neighbours, whose first bit edge is ``lane_aggressor_delay_ps`` after the victim's. It uses the same line and receiver model, with random jitter and skew off and the duty-cycle error on odd bits. The time origin is the driver input edge of the victim's first bit. The eye is measured by the transistor lane's method: the latch-output crossings from 16 UI to the end of the victim's bits are folded modulo one UI and ``eye_ui`` is the widest span free of crossings. The lane bench compares the model with the transistors over a shorter span of the same pattern (Agreement with the transistor lane).

Agreement with the transistor lane
----------------------------------

The lane bench runs the model bench's block runs and training at its corner first, and then the whole transistor deck at the delay code that the logic trained on the model. Both simulate one lane pattern, defined once in the lane's Python package: 24 words (192 bits) of PRBS7 from seed 0x7F on the victim, PRBS9 (seed 0x1FF) on the left neighbour and PRBS15 (seed 0x7FFF) on the right, with the neighbours' edges in step with the victim's at the driver inputs (``lane_aggressor_delay_ps`` = 0). The lane bench prints two figures of agreement.

=================  ==========================================================================================
Figure             Definition
=================  ==========================================================================================
``eye_error_pct``  :math:`|E_{model} - E_{lane}| / E_{lane} \times 100`, with :math:`E` each eye over the compared edges
``edge_error_ps``  mean absolute difference of the latch-output edge times, model less transistors, edge by edge
=================  ==========================================================================================

Edge times share one origin, the 50 % crossing of the victim's first edge at the driver input. The victim's first six bits are zero, so this is the rising edge of bit 6. On transistors it is the crossing of the mux output (``data_line``) within half a UI of where the prerun places it. The model counts time from the nominal start of bit 0, so it places that edge at 6 UI plus the even rising offset (0), or at that bit's start plus the odd rising offset if the first edge falls on an odd bit.

The edges are compared over the span of the transistor eye, from two words before the first word read to half a word before the last. Every transistor edge in the span must have a model edge of its own direction within half a UI, and every model edge at least half a UI inside the span must be matched. A missing or extra edge fails the lane with the edge named. The mean signed error (positive where the model is late) and the largest error are printed beside ``edge_error_ps``.

Both eyes of ``eye_error_pct`` are taken over the same span of the pattern and the same edges: the victim bit's latch-output edges, rising and falling, of the bit transitions whose transistor edge lies in the span above, the transistor eye over those transistor edges and the model eye over the model edges matched to them one to one. The transistor eye over the matched edges must equal the lane's ``eye_ui``, or the lane fails, and a failed match leaves no ``eye_error_pct``, which fails the row. The model's own ``eye_ui``, from 16 UI to the end of the pattern, holds the start-up and the end of the pattern that the compared span leaves out, and is printed beside them without entering a figure of agreement.

The lane bench was run through sign-off's single-bench simulation at slow and typical (schematic blocks, kit corner models, run folders ``build/signoff/lane.sim.lane/spec/lane/CORNER``), and the table below was recorded in 1760d5f. The fast corner was not run. These runs came before the TX clock buffer and the drawn receiver; the figures of the present blocks at all three corners are those of the sign-off run of commit 171da47 in the README's Results.

==============================  ==========  ==========
Figure                          slow        typical
==============================  ==========  ==========
``delay_code`` (trained)        25          35
Model ``margin_ui``             0.727       0.773
Model ``training_clocks``       17,594      17,581
Model ``eye_ui``                0.908       0.944
Transistor ``eye_ui``           0.921       0.954
``eye_error_pct``               1.47        1.00
``edge_error_ps``               23.1        14.2
Mean signed edge error          -23.1 ps    -14.2 ps
Largest edge error              -35.7 ps    -24.7 ps
Transistor errors and bits      0 of 144    0 of 144
==============================  ==========  ==========

These runs took ``margin_ui`` as the narrowest bit's own margin and the model eye from 16 UI to the end of the pattern against the transistor eye over the compared span, before both were defined as above, and were not repeated. Every model edge comes before its transistor edge, so the eye widths agree while the edges do not. The table was made while the model carried a single odd-bit shift measured at the TX pad. Two parts were separated on the lane's own waveforms. At the driver input the mux's falling edges on even bits are 11.6 ps (typical) and 14.5 ps (slow) later than its rising edges, and the odd bits' shift differs from the one at the pad. The rest, 7 to 9 ps at typical and 10 to 15 ps at slow, lies between the driver input and the latch output.

The model now places each edge class at its offset at the driver input (``tx_edge_offset_ps`` is 0, 14.8, 2.0 and 3.2 ps at slow and 0, 11.3, 1.4 and 3.1 ps at typical, ``clock_duty_error_ps`` 3.1 and 3.0 ps). Its latch-output edges were compared with the lane waveforms of the earlier runs, which predate the TX clock buffer, and not with new lane runs. At typical the other fields are those of the earlier run. The slow columns of the table below were recorded in e3e8c7b and the typical columns in 40a7842.

=============================  ==========  ====================  ==========  ====================
72 edges                       Slow, pad   Slow, driver input    Typical,    Typical, driver
                               shift       offsets               pad shift   input offsets
=============================  ==========  ====================  ==========  ====================
``edge_error_ps``              23.1        11.9                  14.2        8.1
Mean signed edge error         -23.1 ps    -11.9 ps              -14.2 ps    -8.1 ps
Largest edge error             -35.7 ps    -19.8 ps              -24.7 ps    -13.2 ps
Mean error, rising edges       -16.2 ps    -9.9 ps               -9.3 ps     -6.7 ps
Mean error, falling edges      -30.0 ps    -13.9 ps              -19.0 ps    -9.5 ps
=============================  ==========  ====================  ==========  ====================

The remaining error is the part between the driver input and the latch output.

With the drawn receiver that part was split on a slow lane run with the pad probed. The edge deck had fed the victim's driver from the bench source through 100 ohm, whose edges (29 and 33 ps from 20 to 80 %) are faster than the mux output's in the lane (46 and 48 ps), so the model's pad edges came about 9 ps early. The edge deck now feeds the victim's driver from a mux_2to1 tied 1, 0, and the edge error at slow was 6.9 ps in the slow lane run recorded in d7b62e4, before the receiver's diode loads were narrowed (7.82 ps in the sign-off run of commit 171da47). From the pad's threshold crossing to the latch output the lane's receiver is still 3.7 ps (rising) and 14.3 ps (falling) slower than the model's delay table, which is measured with the pad driven by an ideal source against the bias and 20 fF on the output.

Aggressor phase sweep
---------------------

``--sweep-aggressor STEPS`` repeats the figures with the neighbours' edges moved by :math:`\phi = i\,T_{UI}/\text{STEPS}`. On the lane pattern the neighbours' bits are moved. On the traffic every crosstalk term is moved by :math:`\phi`, which places every victim's neighbours :math:`\phi` later without moving any bit against the clock, so the shared code is not penalised by the sweep. Each step trains again. The sweep prints each step and the worst alignment with its eye and margin.

Clock skew and clock receiver thresholds
----------------------------------------

``--clock-skew-ps PS`` launches every forwarded-clock edge PS later than its place on the bit grid (earlier if negative), within 1000 ps either way, while the data bits keep their own skew. ``--clock-set-mv`` and ``--clock-reset-mv`` must be given together, each within 1 to 1000 mV as in the parameter file, and set the thresholds of the forwarded clock's receiver alone. The data receivers keep ``rx_set_mv`` and ``rx_reset_mv``. Each option is printed among the assumptions when it is given. The design review runs both on measured parameters with ``make review-clock-receiver`` and ``make review-skew``, whose results are in the bench results.

Both options act from reset, so the training sees them and moves its code to make up for them. ``--clock-drift-ps PS`` acts after training alone: once the training has ended and its code is applied, every sampler clock and ``clock_b`` edge from the next forwarded-clock edge on comes PS later (earlier if negative), within half a UI either way, as a clock path whose delay line, clock buffer and samplers have drifted since training would place them. The code stays the trained one, which the run checks before and after the traffic, and the traffic and its bathtubs are taken with the drift. The run then prints ``clock_drift_ps`` and ``margin_left_ui``, the least over the lines in use of twice the distance from the decision instant to the nearer wall of its 1e-12 bathtub, less ``aperture_width_ps``. A decision midway between its walls keeps its whole ``margin_ui``; one moved by :math:`d` towards a wall loses :math:`2d`, since the specification's total margin leaves half of it on either side. ``margin_ui`` is the width between the walls whatever the decision's place, so it does not change with the drift. Traffic with bit errors prints ``margin_left_ui`` = 0 beside ``margin_ui`` = 0. ``pulselane_model margin`` prints ``margin_left_ps``, ``margin_left_ui`` and ``margin_left_bit`` on the same rule. The option cannot be given with ``--sweep-aggressor``. ``make drift`` runs it (see the bench results, Clock path drift with temperature and supply).

Re-centring after drift
-----------------------

``--recentre-window CLOCKS`` can be given only with ``--clock-drift-ps`` and must be a whole number from 1 to 512. Once the drifted traffic and its figures are out, the run turns random jitter back on and calls ``pl_recentre`` with the default configuration and this re-centring window (span 24, time-out 8,000 logic clocks), with the drift still applied. It prints the returned status and ``recentre_status``, the ``pl_status`` value, 0 for ok. A failed re-centring prints nothing further and the run exits 0, so the caller must read ``recentre_status``.

After a successful re-centring the register's clock count must not exceed the model's own count, from the write of the ``RECENTRE`` command to the first status read that shows it ended, and the applied code must be the re-centred one, or the run stops with a non-zero exit. The traffic then runs again as after training and must be free of errors on the sixteen logical bits. The run prints the margins of the lines in use, writes their walls at the new code to ``walls_recentred.csv`` in the format of ``walls.csv``, and prints the following figures.

==============================  ===============================================================================
Figure                          Meaning
==============================  ===============================================================================
``recentre_code``               applied code after the re-centring
``recentre_left``               lowest passing code of the run that the re-centring found
``recentre_right``              highest passing code of that run
``recentre_estimated``          1 when a side ended at code 0, code 63 or the span without a failing code
``recentre_clocks``             ``RX_TRAINING_CLOCKS`` after the re-centring, logic clocks from its command to its
                                end
``recentred_margin_ui``         ``margin_ui`` of the traffic at the new code
``recentred_margin_left_ui``    ``margin_left_ui`` of the traffic at the new code, on the rule above
==============================  ===============================================================================

Faults
------

The cases set the following link options. None of them is given on the command line.

=====================  ==========================================================================================
Option                 Effect
=====================  ==========================================================================================
open lines             a mask of physical lines whose TX pad launches no pulse, so the line carries no edges and
                       couples none into its neighbours
stuck bit              one physical line's decisions held at a fixed level at the deserializer
swapped lines          two physical lines crossed between the dies, so each line carries the other's TX pad
                       while keeping its own place, skew and neighbours
long trace             one physical line routed longer than the bundle (below)
APB reset              ``presetn`` of one die held low for a given time while every clock runs, refused during an
                       APB transfer
=====================  ==========================================================================================

A long trace changes the line's own edge responses alone. They are convolved with a Gaussian of rms ``widening`` normalised to keep each pulse's area, scaled by ``loss`` and delayed by ``delay``. The termination's bias step is delayed by the same amount, because it follows the pulse at the receiver. The loss must lie in (0, 1], and the delay and the widening below one UI. The crosstalk into and from the line stays that of the bundle, and the training trace places the line's bits by the isolated-edge latency of its own responses. The ``long_trace`` case uses a loss of 0.95, a delay of 80 ps and a widening of 240 ps. On ``tests/cases/model_clean.par`` this lowers the pulse's peak from 229 to 94 mV and widens it at half height from 260 to 640 ps.

Closed-loop logic cases
-----------------------

``pulselane_model case NAME --parameters FILE`` runs one case on the whole link and prints ``case NAME passed`` or ``case NAME failed:`` with the reason. Every training that a case expects to succeed must return ``PL_OK``, ``PL_OK_DEAD_BITS`` when dead lines are expected and no repair, or ``PL_OK_REPAIRED`` when a repair is expected, with the expected dead lines and repair. Its training-time register is checked against the model's count and must lie within 50,000 logic clocks, the applied code must be the trained one, and the traffic on the sixteen logical bits must be free of errors and aligned across the bits. The refused trainings of ``two_open_lines`` and ``swapped_lines`` must end within 50,000 logic clocks by the model's count, from the sweep command to the training's last APB access.

======================  ==========================================================================================
Case                    Run and pass criterion
======================  ==========================================================================================
``normal``              one training from reset, no repair
``two_dies``            the training code writes the TX pattern PRBS7, then alignment, PRBS7 for the check and
                        traffic, and the TX reads back traffic; a second link whose lines carry PRBS7 whatever
                        ``tx_top`` sends must make ``pl_train`` return the slip time-out, with the time-out
                        status, no done and ``PL_RX_DEAD`` reading the sixteen bits' lines (0x0FFFF)
``slip_window``         sixteen trainings, four divider start phases with the data moved by 0, 1, 8 and 9 UI,
                        so that every position of the 16-UI logic frame against the data is trained
``settle``              code 63 applied before training; the trained code within one of the code trained
                        from reset
``dead_clock``          no forwarded clock; the RX word clock must not run, and ``pl_train`` must return the
                        watchdog error with the watchdog status bit read back
``synchroniser``        four trainings with a test synchroniser that resolves each bit one clock early or late
                        at random, only in ``pulselane_model_random_sync``
``eye_position``        ten trainings with every data line moved against the clock in tenths of a UI, so the
                        eye falls at every place in the code range; every line's decision must keep a quarter
                        of its eye on either side, estimated centres included
``stuck_bit``           deserializer bit of physical line 5 held at 0; line 5 alone flagged dead in
                        ``PL_RX_DEAD`` as the training code read it after the sweep and once training is over,
                        repair 5 taken and read back by both dies
``dead_lane``           physical line 11 open; as ``stuck_bit``, with line 11 and repair 11
``open_line``           physical lines 0, 8 and 15 open in turn, each as ``dead_lane``; then the spare (line 16)
                        open, which must be flagged dead (0x10000) with no repair, ``PL_OK_DEAD_BITS``, and
                        both dies reading no repair; all four run, and the case fails on the first that failed
``two_open_lines``      physical lines 3 and 12 open; ``pl_train`` must return ``PL_ERROR_UNREPAIRABLE`` with
                        both lines in its dead mask and in ``PL_RX_DEAD`` after training (0x01008), and both
                        dies must read no repair
``swapped_lines``       physical lines 4 and 5 crossed between the dies; no repair taken, ``pl_train`` must
                        return ``PL_ERROR_SKEW`` with skew mask 0x0030 and both dies reading no repair. Run
                        again with line 12 open as well: repair 12 taken, the same error and skew mask, the
                        repair undone on both dies (``repair_undone`` = 1) and both reading no repair
``skewed_bit``          half a UI of extra skew on physical line 6; no dead line, repair 6, and the logical
                        bits' longest passing run with the repair longer than without it by more than the
                        repair gain (3 codes)
``long_trace``          physical line 10 on a long trace (Faults). With the repair held off (repair gain 64):
                        no repair, line 10's own margin below 0.3 UI and every other line's above it. With the
                        default configuration: repair 10 and every line in use above 0.3 UI of its own margin
``retrain_repaired``    physical line 5 open, trained twice on the same link with repair 5 each time; before
                        the second sweep the training code must write ``PL_TX_REPAIR`` none, read none back and
                        send the sweep with repair none, and both dies must read repair 5 afterwards
``apb_reset_repaired``  physical line 9 open and repaired; then traffic with an APB reset of the TX die and
                        later of the RX die, each held 200 ns, 600 RX word clocks apart. The traffic must be
                        free of errors and aligned across both resets, both dies must read repair 9, the TX
                        pattern must read traffic and the code must not move
======================  ==========================================================================================

The slip-window and eye-position trainings use a count window of 64 logic clocks to keep the case short. The dead flags are physical. The slip search clears, and its time-out sets, only the flags of the lines that carry its live logical bits under the repair in use, so a repaired line keeps the flag that the sweep gave it. The open and stuck lines are flagged by the sweep, not by a time-out. The cases that end with a refused training, ``two_dies``, ``dead_clock`` and ``two_open_lines``, print ``dead_lane_flag = 1``, and the logic bench reports ``dead_lane_flag = 1`` only when all three passed.

Swapped lines pass the sweep, because each PRBS7 checker locks to any phase of the sequence, and the two bits fail the cross-bit check against each other after the slip search. The training code then returns ``PL_ERROR_SKEW`` rather than ``PL_ERROR_UNREPAIRABLE``, and it undoes a repair only when it had taken one, which is why the case also runs with an open line. Half a UI of skew on one line leaves its eye as wide as the others', so the line is neither dead nor narrow. On the clean line it does not empty the AND of the pass maps either. The sixteen logical bits keep a passing run of 13 codes against 30 without line 6, so the repair is taken on the gain rule, not on an empty map.

The results below are from the logic bench, ``benches/logic.py --only`` with the sixteen model cases and ``--jobs 3`` (folder ``build/model24/logic``, working tree on top of bf1fc9e), on ``tests/cases/model_clean.par``, a hand-written line and not a block measurement, with the default seeds. Every case passed. The margin is that of the envelope of the sixteen lines in use at 1e-12, a model estimate with 3 ps rms of random jitter on clock and data (4.24 ps rms together) less the file's 16.8 ps aperture. Each traffic check compares 384,000 bits (16 bits of 24,000 UI), which proves no low error rate. The training clocks are the register's, except where the model's count is named.

==================================  ==========  =================================  ==================  ============  ==============
Case                                Repair      ``pl_status_name``                 Traffic errors /    Margin, UI    Training
                                                                                   bits compared                     clocks
==================================  ==========  =================================  ==================  ============  ==============
``normal``                          none        ok                                 0 / 384,000         0.722         18,240
``two_dies``, first link            none        ok                                 0 / 384,000         0.722         18,240
``two_dies``, TX held on PRBS7      none        slip-search time-out               no traffic          \-            \-
``slip_window``, 16 trainings       none        ok                                 0 / 384,000 each    0.722 to      5,744 to
                                                                                                       0.725         5,757
``settle``, from reset / code 63    none        ok                                 0 / 384,000 each    0.722         18,240 /
                                                                                                                     18,296
``dead_clock``                      none        RX watchdog                        no traffic          \-            \-
``synchroniser``, 4 seeds           none        ok                                 0 / 384,000 each    0.722         18,233 to
                                                                                                                     18,247
``eye_position``, 10 positions      none        ok                                 0 / 384,000 each    0.708 to      5,734 to
                                                                                                       0.738         5,786
``stuck_bit``, line 5               5           ok with one bit repaired           0 / 384,000         0.728         18,240
``dead_lane``, line 11              11          ok with one bit repaired           0 / 384,000         0.714         18,240
``open_line``, line 0               0           ok with one bit repaired           0 / 384,000         0.728         18,240
``open_line``, line 8               8           ok with one bit repaired           0 / 384,000         0.720         18,240
``open_line``, line 15              15          ok with one bit repaired           0 / 384,000         0.722         18,240
``open_line``, line 16 (spare)      none        ok with dead bits left out         0 / 384,000         0.722         18,240
``two_open_lines``, lines 3, 12     none        no single repair leaves a          no traffic          \-            17,576
                                                passing code                                                         (model)
``swapped_lines``, lines 4, 5       none        bits skewed against each other     no traffic          \-            18,038
                                                after the slip search                                                (model)
``swapped_lines``, line 12 open     12, undone  bits skewed against each other     no traffic          \-            18,141
                                                after the slip search                                                (model)
``skewed_bit``, line 6              6           ok with one bit repaired           0 / 384,000         0.728         18,319
``long_trace``, repair held off     none        ok                                 0 / 384,000         0.138         18,258
``long_trace``, line 10             10          ok with one bit repaired           0 / 384,000         0.709         18,319
``retrain_repaired``, first         5           ok with one bit repaired           0 / 384,000         0.728         18,240
``retrain_repaired``, second        5           ok with one bit repaired           0 / 384,000         0.728         18,277
``apb_reset_repaired``, line 9      9           ok with one bit repaired           0 / 384,000;        0.709         18,240
                                                                                   0 / 239,104 across
                                                                                   both resets
==================================  ==========  =================================  ==================  ============  ==============

With the repair held off, the long trace's own margin is 0.248 UI and the other lines' own margins are 0.764 to 0.800 UI, so the envelope's 0.138 UI is set by line 10. With the repair, the logical bits' longest passing run is 8 codes and 30 codes without line 10. The slip-window and eye-position trainings run at a count window of 64, the others at the default of 256. Two of the ten eye positions trained on an estimated centre.

``pulselane_model_random_sync`` is built from the same sources with ``tests/cases/random_synchroniser.sv`` in place of ``rtl/synchroniser.sv``. Its draws come from the model's seeded generator through a DPI call.

Parameter file
--------------

The parameter file is plain text. ``#`` starts a comment and every other line is ``name = v1 v2 ...`` with plain decimal numbers. A field that is missing, unknown, repeated, not a number, of the wrong length or out of range stops the model with an error that names the field and its line.

==============================  ===========  =============================================================
Field                           Values       Check
==============================  ===========  =============================================================
``ui_ps``                       1            100 to 2000
``response_step_ps``            1            1 to 10
``edge_rise_mv``                n            at least 10 UI of samples
``edge_fall_mv``                n            as many as ``edge_rise_mv``
``fext_rise_mv``                n            as many as ``edge_rise_mv``
``fext_fall_mv``                n            as many as ``edge_rise_mv``
``bias_step_mv``                1            -200 to 200
``bias_tau_ps``                 1            1 to 1e8
``tx_edge_offset_ps``           4            -100 to 100, the first exactly 0
``clock_duty_error_ps``         1            -100 to 100
``rx_set_mv``, ``rx_reset_mv``  1 each       1 to 1000
``rx_overdrive_mv``             K            0 to 2000, increasing
``rx_delay_rise_ps``            K            0 to 2000
``rx_delay_fall_ps``            K            0 to 2000
``delay_rise_ps``               64           0 to 10000, never decreasing with code
``delay_fall_ps``               64           0 to 10000, never decreasing with code
``aperture_centre_ps``          1            -1000 to 1000
``aperture_width_ps``           1            0 to 500
``lane_aggressor_delay_ps``     1            -1e5 to 1e5
``lane_victim_bits``            m            0 or 1, at least 32
``lane_left_bits``              at least m   0 or 1
``lane_right_bits``             at least m   0 or 1
==============================  ===========  =============================================================

In the product flow every field comes from one corner's block runs: the responses from the transistor driver through the channel into the real ``rx_termination``, the thresholds and delays from the receiver with the channel's pulse shape, the bias step and its recovery from the termination, the delay tables from the delay line with its clock buffer, and the aperture from the sampler. ``tests/cases/model_clean.par`` is a hand-written clean line for the tests and the logic cases. Its header gives the formulas of its responses, which are close to the typical channel run (run ``channel_typical`` of the bench results, recorded in c633dd7: 218.7 mV peak, 239.0 ps wide) but are not measurements.

Results on the hand-written line
--------------------------------

These figures come from the model on ``tests/cases/model_clean.par``, a hand-written line and not a block measurement, with the default seeds. They show the model and the logic working together and say nothing about a corner. The run is ``pulselane_model train --parameters tests/cases/model_clean.par --sweep-aggressor 10`` (run ``model_sweep``, folder ``build/runs/model_sweep``, on the logic of a441cc7). That logic has no spare line and no count window in its check, so ``model_bits`` counts sixteen lines a UI and the training time ends at the cross-bit check. The run was not repeated on the present logic. There the same line trains to code 37 with no repair and a ``margin_ui`` of 0.722 in 18,240 logic clocks (case ``normal``, Closed-loop logic cases).

=======================================  ==========
Figure                                   Value
=======================================  ==========
``margin_ui``                            0.722
``opening_ui``                           0.756
Narrowest bit on its own (bit 9), UI     0.771
``training_clocks``                      17,716
``eye_ui``                               0.950
``delay_code``                           37
``dead_bits``                            0
``model_bits``                           4,992,768
``cpu_seconds_per_bit``                  2.7e-6
=======================================  ==========

The opening's walls are bit 9's left wall at -184.06 ps and bit 12's right wall at +193.69 ps, the aperture of the file is 16.8 ps, and the bits' own widths are 402.4 to 413.6 ps. The model's own count of the training was 17,736 logic clocks, against the register's 17,716. The CPU time per bit is about 1.6 million times shorter than the transistor lane's 4.29 s at typical in the sign-off run of commit 171da47, and depends on the machine's load.

The aggressor sweep moved the neighbours in 50 ps steps over one UI. The worst alignment, for the lane pattern and for the traffic alike, put the neighbours 350 ps after the victim, with a lane-pattern eye of 0.941 UI and a traffic margin of 0.705 UI, against 0.950 UI and 0.722 UI with the neighbours in step.

Limits of the model
-------------------

The line is linear, so the receiver's input impedance and the bias are the same for every pattern, and the bias node is one pole. Far-end crosstalk comes from the adjacent lines only, and every line, a long trace included, couples into its neighbours with the bundle's crosstalk responses. The receiver's delay depends on overdrive alone, not on the slope at the crossing or on how long ago the latch last switched. Random jitter is added at the driver input, so it passes the receiver unchanged. The samplers have no metastability beyond the aperture rule, and the deserializer, divider and delay line add no delay of their own beyond the tables. The margin assumes Gaussian random jitter to 1e-12 from about 24,000 decisions per bit of deterministic jitter, which holds every PRBS7 pattern many times.
