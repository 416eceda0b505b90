Design notes
============

Each design failure met while building the slice is kept here with its cause and fix. Every figure on this page is from the schematic. Each one came from a run of the block's own bench deck (``receiver``, ``delay_line``, the sampler aperture run, the channel bench) or the lane, at the corner that the note names. These runs were made in scratch folders while the block was designed, so they are not kept. The figures of the present design are in the README and in ``doc/bench_results.rst``.

Channel
-------

Impedance and loss at 1 GHz
   A line with 3.0 dB of loss over 20 mm at 1 GHz has a series resistance about equal to its external reactance. In any causal skin-effect model the internal reactance equals the skin resistance, so the line cannot be 50 ohm at 1 GHz as well, and forcing it there needed a negative external inductance. The model is 50 ohm in its external inductance over its capacitance, which is what a TDR step shows, and its characteristic impedance is 71 ohm at 1 GHz, 64 ohm at 2 GHz and 54 ohm at 10 GHz. The reflections that follow are part of the noise that the channel bench measures.

Noise split at half height
   The first wrong-polarity noise figure read 87 mV because the window before the victim's edge ended at half height, so the pulse's own rising flank counted as noise. The split now lies where the pulse falls below 10 % of its peak.

Crosstalk at 0 Hz
   The loss deck stopped with "argument out of range for db", because the far-end crosstalk is exactly zero at DC. The sweep starts at 5 MHz, and the FFT sweep, which uses real and imaginary parts, still starts at 0 Hz.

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

Lane
----

Time step as maximum step
   The first lane deck ran ``.tran 2p``, which in ngspice also caps the time step at 2 ps. The whole slice then took 16.5 CPU seconds per simulated ns, 8.3 s a bit at typical, with 90 % of it in device evaluation. A 10 ps step, whose delays lie within 0.2 ps of the 2 ps step in the delay-line bench, brought the first transistor lane to about 3.5 s a bit. The 148-device delay line then brought it to about 1.7 s a bit.

Reset source with equal time points
   The short run that times the RX reset held the reset with a release time of 1 s. At six significant digits the PWL's two points at 1 s and 1 s plus the edge printed alike, and ngspice warned of non-increasing time points. The release in that run now lies at twice its stop time.

Relative run folders
   ``make channel`` and ``make termination`` wrote their corner header into a folder given relative to the project root, but ngspice runs inside that folder, so the include was not found. The header and cell files are now written and named by absolute path.

Code at the end of the range
   With the new delay line the phase rule at typical chose code 0 (4.3 ps off) over code 37 (7.1 ps off), which leaves no room to move the clock earlier. Every code within half a step of the best is now a candidate, and the one nearest the middle of the range is chosen.
