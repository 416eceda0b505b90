Datasheet
=========

iglpulselane is a capacitively coupled die-to-die link in IHP SG13G2 1.2 V CMOS, delivered as hard IP: sixteen data bits on seventeen lines, one of them a spare, and one forwarded half-rate clock, at 2 Gb/s a line over a 20 mm package trace, each through a series cap_cmim, restored on the RX die by a self-biased pulse receiver with a hysteresis latch. Each die has its own logic top with an APB register port, and the client's C training code trains both through those ports.

The analog part is simulated as the slice: one data bit with the whole clock path, in which the other sixteen lines (fifteen data bits and the spare) appear as the loads that they put on the clock nets. The pulse receiver is the only drawn block. Every other block is a transistor schematic with estimated wire loads.

Origin of the figures
---------------------

Every figure on this page names its origin and the run that made it. The origins are:

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Origin
     - Meaning
   * - extracted
     - a transistor deck that holds the drawn pulse receiver's extracted netlist with its wiring capacitance (Magic, capacitance only) wherever the deck has a receiver, in the lane both in the data path and in the clock path, and the schematic of every other block
   * - schematic
     - a transistor deck of schematic blocks alone, with the kit's corner models
   * - model
     - the bit-by-bit link model (Link model), with the Verilated logic and the training code, its line and receiver parameters taken from block runs at the corner; the row says whether those block runs held the extracted receiver
   * - layout
     - the drawn receiver's layout checks (DRC, LVS, area, extraction)
   * - flow
     - the logic tops through the kit's stock OpenROAD flow, timed at the kit's slow and fast Liberty corners
   * - logic
     - the logic benches in Icarus and Verilator

The runs are:

.. list-table::
   :header-rows: 1
   :widths: 26 14 60

   * - Run
     - Commit
     - What ran
   * - the sign-off run of 2e433c7
     - 2e433c7
     - ``signoff run signoff/lane.toml`` and ``signoff run signoff/rx.toml`` on a clean clone by the project's CI script: the benches ``delay_line``, ``driver_pulse``, ``lane``, ``model``, ``logic`` and ``flow`` of ``signoff/lane.toml`` and ``receiver`` and ``receiver_wide`` of ``signoff/rx.toml`` at the corners of each row, the drawn receiver's DRC, LVS and extraction, and both configurations' planted faults. Both configurations passed every row and every fault.
   * - ``word_timing``
     - recorded in 93b8874
     - ``make word-timing`` (Bench results, section Word port timing)
   * - ``channel_CORNER``, ``crossed``
     - on the sources of b12bdd3
     - ``make channel``, ``make crossed`` (Bench results, sections Channel and Crossed corners)
   * - ``termination``
     - recorded in c633dd7
     - ``make termination`` (Bench results, section Termination), with the pulse receiver on the pad before it took its present load gate resistor and keepers
   * - ``capture_CORNER``
     - recorded in 93b8874
     - ``make capture`` (Bench results, section Capture timing)
   * - ``tx_timing_CORNER``
     - recorded in 93b8874
     - ``make tx-timing`` (Bench results, section TX timing)
   * - ``aperture_slow``
     - recorded in 5b4eb18
     - ``make aperture`` (Bench results, section Sampler aperture), before the RX divider was sized for sixteen deserializers
   * - ``drift_slow``, ``drift_fast``, ``supply_drift_typical``, ``supply_drift_slow``, ``supply_drift_fast``
     - on the sources of cd49b91
     - ``make drift`` and ``make supply-drift`` (Bench results, section Clock path drift with temperature and supply)
   * - ``supply_step``
     - on the sources of cd49b91, with the exceptions that the bench results name
     - ``make supply-step`` (Bench results, section Supply step on the transistor lane)
   * - ``review_clock_receiver``, ``review_skew``
     - recorded in fc6f73c
     - ``make review-clock-receiver``, ``make review-skew`` (Bench results, section Design review runs on the link model), on parameter files of the blocks before the TX divider was sized for sixteen serializers and the receiver took its present diode loads, load gate resistor and keepers
   * - ``lane_reset_0``, ``lane_reset_500ps``
     - recorded in 0e83243
     - ``make lane-reset-shift`` (Bench results, section Reset release), on the first lane's blocks

A figure of a run that came before a change of its blocks says so in its row. CPU times depend on the machine's load and are not characteristics.

Sign-off gives a bench the drawn receiver's extracted netlist wherever the bench holds the receiver, and the schematic of every other block. The decks hold:

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - Deck
     - Pulse receiver
     - Other blocks
   * - ``lane``: the prerun and the whole slice
     - extracted, in the data and the clock path
     - schematic: the TX clock buffer and divider, serializer, both muxes, drivers, terminations, delay line, RX clock buffer, sampler, RX divider and deserializer
   * - ``lane`` and ``model``: block runs of the edges, thresholds and overdrive
     - extracted
     - schematic: mux, driver, termination
   * - ``lane`` and ``model``: block runs of the duty, aperture and delay table
     - none
     - schematic
   * - ``driver_pulse``
     - extracted, as the pad's load
     - schematic: mux, driver, termination
   * - ``delay_line``
     - none
     - schematic: delay line, RX clock buffer, sampler, RX divider
   * - ``receiver``, ``receiver_wide`` (``signoff/rx.toml``)
     - extracted, 30 mismatch samples
     - schematic: termination
   * - ``make crossed``, ``make drift`` and ``make supply-drift``, which run the configurations' benches through ``signoff sim``
     - extracted
     - schematic
   * - ``make supply-step``: the prerun and the whole slice with one supply moved, and the lane of sign-off at a crossing of supply
     - extracted, in the data and the clock path
     - schematic, as in ``lane``
   * - the other ``make`` targets (channel, termination, capture, TX timing, word timing, aperture)
     - schematic where they hold it
     - schematic

Features
--------

* Sixteen data bits at 2 Gb/s each, 32 Gb/s in all, on seventeen lines, and one forwarded 1 GHz clock, one direction, from the TX die to the RX die. The seventeenth line is a spare at the edge of the bundle, which a shift repair on both dies puts in place of one faulty line.
* AC-coupled lines: each driver reaches its pad through a 1 pF cap_cmim, so no DC current flows between the dies, and the slow and fast corners run the TX ground 0.1 V above or below the RX ground.
* 50 ohm rppd termination on the RX die to a replica of the receiver's trip point, with 60 pF of MOS decoupling on the bias.
* Self-biased inverter pulse receiver with a cross-coupled hysteresis latch that restores NRZ from the edge pulses. The input stage's diode loads see their gates through a resistor, so its gain peaks for short pulses and the thresholds depend less on the pulse's width; drawn, 26.4 x 24.8 um.
* Forwarded clock through an identical driver, line and receiver, then a 6-bit switched-load delay line (64 codes) and a clock buffer; half-rate sense-amplifier samplers on both clock edges.
* 8:2 serializer and 2:1 mux on the TX die from a 1 GHz clock; 2:8 deserializer on the RX die; 250 MHz word clocks on both dies.
* Logic on each die (``tx_top``, ``rx_top``): 16:8 and 8:16 gearboxes for each of the seventeen lines, the shift repair, PRBS7 generators and checkers with per-line seeds, an alignment pattern, a per-bit bit slip of 0 to 47 UI that aligns bits arriving up to 31 UI apart, a delay-code sweep over every line that records which line failed at each code, a cross-bit check followed by a PRBS7 count window, a re-centring command that moves the code to the centre of the present eye, per-line error counters, dead-line flags and an APB-clock watchdog.
* Client's training code in C99 (``firmware/pulselane.c``, ``firmware/pulselane.h``) that trains both dies through their APB ports, chooses the repair from a single sweep and re-centres the code on request. A training takes 18,119 logic clocks (145 us) at the default window with no repair (logic, logic bench run ``build/logic24``, section Sequence below).

Block diagram
-------------

The slice (one data bit and the whole clock path) and the two logic tops. In the IP the TX clock buffer, TX divider and clock mux serve all seventeen serializers and data muxes, and the clock receiver, delay line, clock buffer and RX divider serve all seventeen samplers and deserializers.

::

   TX die (vdd_tx, vss_tx)                                         RX die (vdd, vss)
   APB (tx port)                                                                                       APB (rx port, client's sideband)
    -> tx_top: registers, PRBS7, alignment pattern, traffic, repair, 16:8 gearbox                     rx_top: 8:16 gearbox, repair, bit slip, PRBS7 checker, training, registers, watchdog <-
         | seventeen words[7:0] 250 MHz                                                                 ^ seventeen words[7:0] 250 MHz    | delay code[5:0]
    -> serializer_8to2 -> mux_2to1 -> tx_driver --Cc-- pad == 20 mm trace == pad -> pulse_receiver -> sampler -> deserializer_2to8 -> word[7:0]
           ^ 500/250 MHz      ^ 1 GHz                        two neighbours         | NRZ               ^ clock, clock_b   ^ phase0/1, word clock
    tx_clock_divider <- tx_clock_buffer <- 1 GHz                                    |                    |                  |
             mux_2to1 (1,0) -> tx_driver --Cc-- pad == clock trace == pad -> pulse_receiver -> delay_line -> clock_buffer -> rx_clock_divider (/4)
                                                                                                 ^ delay code from rx_top

Pins and ports
--------------

Slice pins
~~~~~~~~~~

The pins of the slice (``blocks/slice.sp``). The IP has one set of the per-bit pins for each of the seventeen lines and one set of the shared pins. In the lane deck the words are driven from sources through 1 kohm with 60 ps edges, the resets and code bits through 1 kohm, and the clock from a 1 GHz source with 50 ps edges through 100 ohm.

.. list-table::
   :header-rows: 1
   :widths: 20 7 9 10 54

   * - Pin
     - Die
     - Direction
     - In the IP
     - Function and timing
   * - ``clock_1g``
     - TX
     - in
     - shared
     - 1 GHz clock from the client, full swing on vdd_tx; buffered by ``tx_clock_buffer`` for the seventeen data muxes, the clock mux, the divider and the tree
   * - ``tx_reset_n``
     - TX
     - in
     - shared
     - reset of ``tx_clock_divider``, active low, retimed by two flops on the 1 GHz clock
   * - ``tx_word_clock``
     - TX
     - out
     - shared
     - 250 MHz word clock from ``tx_clock_divider``, to ``tx_top``'s ``word_clock``
   * - ``word0`` to ``word7``
     - TX
     - in
     - per bit
     - the bit's 8-bit word from ``tx_top``'s ``serializer_word``, changed after the rising word clock and taken by the serializer on the falling word clock; ``word0`` is sent first
   * - ``data_pad_tx``, ``clock_pad_tx``
     - TX
     - out, analog
     - per bit, and one clock
     - the pads after ``tx_driver``'s 33 ohm rppd and 1 pF cap_cmim, to the package trace
   * - ``data_pad_rx``, ``clock_pad_rx``
     - RX
     - in, analog
     - per bit, and one clock
     - the pads from the package trace, each with ``rx_termination`` and ``pulse_receiver``
   * - ``code0`` to ``code5``
     - RX
     - in
     - shared
     - delay code of ``delay_line`` from ``rx_top``'s ``delay_code``; ``code0`` is the LSB, ``code0`` to ``code2`` switch binary loads and ``code3`` to ``code5`` are decoded to seven thermometer lines
   * - ``rx_reset_n``
     - RX
     - in
     - shared
     - synchronous reset of ``rx_clock_divider``, active low, on clock_b
   * - ``rx_word0`` to ``rx_word7``
     - RX
     - out
     - per bit
     - the bit's 8-bit word from ``deserializer_2to8``, retimed to the rising word clock, to ``rx_top``'s ``deserializer_word``; ``rx_word0`` is the oldest bit
   * - ``rx_word_clock``
     - RX
     - out
     - shared
     - 250 MHz word clock, clock_b divided by four, to ``rx_top``'s ``word_clock``
   * - ``vdd_tx``, ``vss_tx``
     - TX
     - supply
     - shared
     - TX die supply and ground
   * - ``vdd``, ``vss``
     - RX
     - supply
     - shared
     - RX die supply and ground

Ports of ``tx_top``
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 22 44

   * - Port
     - Direction
     - Width
     - Clock domain
     - Function
   * - ``word_clock``
     - in
     - 1
     - 250 MHz
     - from the slice's ``tx_word_clock``
   * - ``reset_n``
     - in
     - 1
     - asynchronous assert, synchronised release in each domain
     - reset of the logic; restores PRBS7 with no repair and sets ``RESET`` in ``TX_STATUS``
   * - ``logic_clock``
     - out
     - 1
     - 125 MHz, ``word_clock`` divided by two
     - the clock of the client's traffic logic
   * - ``traffic``
     - in
     - 256
     - ``logic_clock``, timed from the ``logic_clock`` port (3.0 ns max, 0.2 ns min)
     - sixteen 16-bit words, logical bit b in ``traffic[16b+15:16b]``, word bit 0 sent first; sent when ``TX_PATTERN`` selects traffic, on the lines that the repair in use gives
   * - ``serializer_word``
     - out
     - 136
     - ``word_clock``, to the falling edge (0.412 ns max, 0.002 ns min, 0.166 pF of route and pin; ``make word-timing``)
     - seventeen 8-bit words to the serializers, physical bit p in ``serializer_word[8p+7:8p]``
   * - ``pclk``, ``presetn``
     - in
     - 1, 1
     - APB
     - APB clock, timed at 100 MHz; reset of the APB side alone
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1, 1, 1
     - ``pclk``
     - APB control
   * - ``paddr``, ``pwdata``
     - in
     - 12, 32
     - ``pclk``
     - APB address and write data
   * - ``prdata``, ``pready``, ``pslverr``
     - out
     - 32, 1, 1
     - ``pclk``
     - APB read data; ``pready`` is tied high; ``pslverr`` on a refused access

Ports of ``rx_top``
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 22 44

   * - Port
     - Direction
     - Width
     - Clock domain
     - Function
   * - ``word_clock``
     - in
     - 1
     - 250 MHz
     - from the slice's ``rx_word_clock``; stops when the forwarded clock stops
   * - ``reset_n``
     - in
     - 1
     - asynchronous assert, synchronised release in each domain
     - reset of the logic; zeroes the code, slips and training time, returns the repair in use to none and sets ``RESET`` in ``RX_STATUS``
   * - ``deserializer_word``
     - in
     - 136
     - ``word_clock``, rising (0.570 ns max, 0.123 ns min, through 928 um of route at slow and none at fast; ``make word-timing``)
     - seventeen 8-bit words from the deserializers, physical bit p in ``deserializer_word[8p+7:8p]``
   * - ``delay_code``
     - out
     - 6
     - ``logic_clock``, rising (4.0 ns max)
     - applied delay code to the slice's ``code0`` to ``code5``; moves one code a logic clock and is held 16 logic clocks at each code before errors are counted
   * - ``logic_clock``
     - out
     - 1
     - 125 MHz, ``word_clock`` divided by two
     - the clock of the client's traffic logic
   * - ``traffic``
     - out
     - 256
     - ``logic_clock``, timed from the ``logic_clock`` port (3.0 ns max, 0.0 ns min)
     - sixteen 16-bit words after the repair and the bit slip, logical bit b in ``traffic[16b+15:16b]``
   * - ``pclk``, ``presetn``
     - in
     - 1, 1
     - APB
     - APB clock, timed at 100 MHz; reset of the APB side alone
   * - ``psel``, ``penable``, ``pwrite``
     - in
     - 1, 1, 1
     - ``pclk``
     - APB control
   * - ``paddr``, ``pwdata``
     - in
     - 12, 32
     - ``pclk``
     - APB address and write data
   * - ``prdata``, ``pready``, ``pslverr``
     - out
     - 32, 1, 1
     - ``pclk``
     - APB read data; ``pready`` is tied high; ``pslverr`` on a refused access

The APB inputs and outputs of both tops are budgeted 3.0 ns of bus fabric each way at 100 MHz (0.5 ns minimum on inputs, 0.0 ns on outputs). Every port's budget is in Logic, section Port budgets.

Supplies and grounds
--------------------

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Net
     - Die
     - Value at typical, slow, fast
     - Serves
   * - ``vdd_tx``
     - TX
     - 1.2, 1.14, 1.26 V
     - ``tx_clock_buffer``, ``tx_clock_divider``, serializers, muxes and drivers
   * - ``vss_tx``
     - TX
     - TX ground
     - the same; in the channel model, the return of the TX pads' 200 fF
   * - ``vdd``
     - RX
     - 1.2, 1.14, 1.26 V
     - terminations, receivers, delay line, clock buffer, samplers, RX divider and deserializers
   * - ``vss``
     - RX
     - RX ground
     - the same; in the channel model, the return of the trace's line capacitance and of the RX pads' 200 fF

The two dies are two ground domains. Every line crosses between them through its driver's series capacitor, so no DC current flows from one die to the other, and the corners run the TX ground shifted against the RX ground by the DC ``ground_shift``: 0 V at typical, +0.1 V at slow and -0.1 V at fast. In every deck both dies' supplies are ideal sources, held at the corner's value except in the supply step's decks, which move one of them over a 30 ns ramp (Clock path drift with temperature and supply). The neighbour lines of the lane have supplies of their own, so the powers below hold the slice alone. The logic tops' supply nets are not named in the documents; the flow times them at the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty corners. Either die's supply may sit anywhere in 1.14 to 1.26 V at training, but after training ``vdd`` must stay within 10 mV of its value at the last training or re-centring, or the link must be re-centred or trained again (System requirements, Re-centring and retraining after a temperature or supply change).

Operating conditions
--------------------

Corners
~~~~~~~

The three locked corners of sign-off (``signoff/lane.limits.toml``, ``signoff/rx.limits.toml``), at which the rows of the sign-off run are judged:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - ``vdd``, V
     - ``vdd_tx``, V
     - Temperature
     - res, cap, hbt
     - TX ground against RX ground
   * - typical
     - tt
     - 1.2
     - 1.2
     - 25 C
     - typical
     - 0 V
   * - slow
     - ss
     - 1.14
     - 1.14
     - 105 C
     - wcs
     - +0.1 V
   * - fast
     - ff
     - 1.26
     - 1.26
     - -40 C
     - bcs
     - -0.1 V

``signoff/rx.limits.toml`` also locks fast_wcs (ff, 1.26 V, -40 C, wcs passives) for the row ``rx_immunity_wide`` alone, and holds the same figure at the fast corner in the row ``rx_immunity_wide_fast``, 1.5 times that corner's 18.05 mV of worst-pattern noise; the receiver does not meet it yet (Not run and out of reach). The rows ``rx_sensitivity_cold`` and ``rx_immunity_hot`` move the slow corner to -40 C and the fast corner to 1.14 V and 105 C (slow_cold and fast_hot_low below).

Crossings run
~~~~~~~~~~~~~

The specification's ranges allow crossings of process, supply and temperature that the three corners above leave out. These were run:

.. list-table::
   :header-rows: 1
   :widths: 18 8 8 10 10 46

   * - Crossing
     - Process
     - VDD, V
     - Temperature
     - res, cap, hbt
     - Run and what it simulated
   * - slow_cold
     - ss
     - 1.14
     - -40 C
     - wcs
     - ``crossed``: the receiver, wide-pulse receiver, channel and termination benches (extracted) and the delay line, capture and TX timing benches (schematic); the sign-off run of 2e433c7, row ``rx_sensitivity_cold``: the receiver over 30 mismatch samples (extracted); ``drift_slow``: the model's block runs at its cold end (extracted)
   * - fast_hot_low
     - ff
     - 1.14
     - 105 C
     - bcs
     - ``crossed``, as above; the sign-off run of 2e433c7, row ``rx_immunity_hot``: the receiver over 30 mismatch samples (extracted)
   * - typical_wcs
     - tt
     - 1.2
     - 25 C
     - wcs
     - ``crossed``, as above
   * - typical_bcs
     - tt
     - 1.2
     - 25 C
     - bcs
     - ``crossed``, as above
   * - slow_bcs
     - ss
     - 1.14
     - 105 C
     - bcs
     - ``crossed``, as above
   * - fast_wcs
     - ff
     - 1.26
     - -40 C
     - wcs
     - ``crossed``, as above; the sign-off run of 2e433c7, row ``rx_immunity_wide``: the receiver with a 300 ps pulse over 30 mismatch samples (extracted)
   * - fast at 105 C
     - ff
     - 1.26
     - 105 C
     - bcs
     - ``drift_fast``: the model's block runs at its hot end (extracted)

In ``crossed`` both dies run from the same supply and the TX ground shift follows the process as at the locked corners. The runs ``supply_drift_CORNER`` move ``vdd`` alone to 1.14, 1.2 and 1.26 V at each locked corner's process, temperature, ``vdd_tx`` and passives, and train the link model there (model on block runs with the extracted receiver). The run ``supply_step`` takes the transistor lane to slow at ``vdd`` = 1.26 V and fast at ``vdd`` = 1.14 V, trained there, and moves one supply of the lane after training at each locked corner. No other transistor lane and no other link model training ran at a crossing.

Electrical and timing characteristics
-------------------------------------

Unless a row says otherwise, a figure of the sign-off run of 2e433c7 is given at each corner at which the run made it, and a limit is the specification's row, or the project's row where it says so.

Link
~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Data rate a bit, Gb/s (UI 500 ps); sixteen data bits and a 1 GHz forwarded clock
     - 2
     - 2
     - 2
     - 2
     - every lane and model run
   * - PRBS7 bit errors at the trained code, transistor lane, of the bits compared
     - 0 of 128
     - 0 of 128
     - 0 of 128
     - 0, at least 127 bits
     - extracted, the sign-off run of 2e433c7, ``lane``
   * - Delay code trained by the logic and the training code on the link model, and applied in the transistor lane
     - 35
     - 25
     - 31
     -
     - model on extracted block runs, the sign-off run of 2e433c7, ``lane``
   * - Latch-output eye, UI
     - 0.9450
     - 0.9126
     - 0.9589
     - at least 0.55 at slow (stretch 0.65)
     - extracted, the sign-off run of 2e433c7, ``lane``
   * - Whole-UI alignment found by the compare, its window, and the model's prediction, bits
     - 8 (8 to 10), model 8 or 10
     - 7 (7 to 9), model 7 or 9
     - 7 (7 to 9), model 7 or 9
     - inside the window
     - extracted and model, the sign-off run of 2e433c7, ``lane``

The lane simulates one data bit and the whole clock path on transistors, with both neighbours of each line on their own PRBS and real drivers, at the delay code that the logic trained on the link model, and compares 128 bits of PRBS7 at each corner. It shows the lane working on transistors and proves no low error rate. The eye is the horizontal opening of the latch output at mid-rail over the compared span, from deterministic effects alone, since ngspice's devices are silent in transient.

Energy and power
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Energy a bit of the slice (one data bit and the whole clock path, both dies) at 2 Gb/s, pJ
     - 7.508
     - 6.291
     - 9.270
     - at most 15 at typical (stretch 9)
     - extracted, the sign-off run of 2e433c7, ``lane``
   * - TX die / RX die supply power of the slice, mW
     - 7.713 / 7.304
     - 7.067 / 5.515
     - 8.321 / 10.219
     -
     - extracted, the sign-off run of 2e433c7, ``lane``
   * - Energy a bit of the sixteen-bit IP with its shared clock path
     - not run
     - not run
     - not run
     -
     - no run gives per-block supply currents

The powers are the averages of each die's supply over whole word periods of the compared span. The slice carries the clock loads of the other fifteen bits (their muxes, serializers, samplers and deserializers as capacitance, and the clock tree wire), so its powers hold the whole clock path of the IP, but not the other fifteen bits' drivers, receivers, terminations, serializers, samplers and deserializers. The lane measures only each die's supply as a whole, so the energy of the sixteen-bit IP cannot be split from it, and no run simulated all sixteen bits. The logic tops' power was not run.

Receiver
~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Sensitivity: smallest 150 ps pulse that sets the latch, worse polarity, worst of 30 mismatch samples, mV
     -
     - 60.4 (sample 11)
     -
     - at most 80 at slow
     - extracted, the sign-off run of 2e433c7, ``receiver`` in ``signoff/rx.toml``
   * - The same at slow process and supply and -40 C, mV
     -
     - 77.1 (sample 11)
     -
     - at most 80 (row ``rx_sensitivity_cold``)
     - extracted, the sign-off run of 2e433c7, ``receiver`` in ``signoff/rx.toml``
   * - Immunity: weaker threshold of the two polarities, worst of 30 mismatch samples, mV
     -
     - 48.2 (sample 24)
     - 33.6 (sample 13)
     - at least 23.4 (project row ``rx_immunity``)
     - extracted, the sign-off run of 2e433c7, ``receiver`` in ``signoff/rx.toml``
   * - The same at fast process, 1.14 V and 105 C, mV
     -
     -
     - 34.7 (sample 22)
     - at least 23.4 (project row ``rx_immunity_hot``)
     - extracted, the sign-off run of 2e433c7, ``receiver`` in ``signoff/rx.toml``
   * - Wide-pulse immunity: weaker threshold for a 300 ps pulse at fast process, 1.26 V, -40 C and worst-case passives (fast_wcs), worst of 30 mismatch samples, mV
     -
     -
     - 27.2 (sample 13)
     - at least 25.1 (row ``rx_immunity_wide``)
     - extracted, the sign-off run of 2e433c7, ``receiver_wide`` in ``signoff/rx.toml``
   * - The same at the fast corner (best-case passives), mV
     -
     -
     - 26.0 (sample 13), unmet
     - at least 27.1 (row ``rx_immunity_wide_fast``, pending)
     - extracted, ``signoff sim signoff/rx.toml receiver_wide --corner fast --samples 30`` on the sources of bdb08e8
   * - Set / reset threshold with the channel's pulse shape, no mismatch, mV
     - 38.4 / 37.6
     - 39.8 / 39.4
     - 35.3 / 38.0
     -
     - extracted, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - Receiver delay, pad threshold crossing to latch output, at 10 mV overdrive, rising / falling, ps
     - 244.8 / 226.7
     - 335.9 / 311.5
     - 181.0 / 166.5
     -
     - extracted, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - The same at the largest overdrive of the table, ps
     - 175.4 / 158.7 at 181.3 mV
     - 235.5 / 215.6 at 173.8 mV
     - 133.5 / 119.9 at 180.5 mV
     -
     - extracted, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - Wrong-polarity crosstalk at the RX pad under PRBS7 / worst-pattern noise, neighbours on real drivers, mV
     - 12.5 / 15.8
     - 11.7 / 14.0
     - 13.1 / 18.0
     -
     - schematic, ``channel_CORNER`` on the sources of b12bdd3

The sensitivity and immunity rows drive the receiver with a 150 ps pulse between pad and bias through the termination, and the wide-pulse row with a 300 ps pulse at half height. Each bisects the smallest pulse that sets the latch for each polarity over 30 untrimmed mismatch samples (seeds 1 to 30) and takes the worst sample. The immunity is the weaker of the two thresholds. The ``rx_immunity`` and ``rx_immunity_hot`` rows hold it at 23.4 mV, 1.5 times the 15.6 mV of wrong-polarity noise that an earlier channel run gave with undriven neighbours, and the ``rx_immunity_wide`` row at 25.1 mV, 1.5 times 16.7 mV, the worst-pattern noise that the specification gives at fast_wcs. The crosstalk is the channel run with both neighbours on PRBS7 less the same run with quiet neighbours. The worst-pattern noise is found by peak distortion from single-edge runs of each neighbour, with the victim's own undershoot after its peak added (Bench results, section Channel). The threshold and delay rows are the link model's parameters, taken with the channel's measured pulse shape at each corner.

Delay line and clock path
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Codes
     - 64
     - 64
     - 64
     -
     - 6-bit ``delay_code``
   * - Span, delay at code 63 less delay at code 0, ps
     - 839.214
     - 1085.92
     - 656.08
     - at least 550 at fast
     - schematic, the sign-off run of 2e433c7, ``delay_line``
   * - Smallest / largest rising step between adjacent codes, ps
     - 9.698 / 16.771
     - 13.213 / 22.316
     - 8.397 / 14.098
     - smallest at least 1 (monotonic), largest at most 30 at slow
     - schematic, the sign-off run of 2e433c7, ``delay_line``
   * - Smallest / largest falling step between adjacent codes, ps
     - 7.023 / 14.797
     - 8.962 / 19.084
     - 6.327 / 13.215
     - smallest at least 1, largest at most 30 at slow (project rows)
     - schematic, the sign-off run of 2e433c7, ``delay_line``
   * - Shortest clock phase on a code step from 31 to 32 with the clock running, ps
     - 444.249
     - 419.403
     - 446.979
     -
     - schematic, the sign-off run of 2e433c7, ``delay_line``
   * - Delay line and clock buffer, clock_nrz to the sampling clock, rising, at code 0 / code 63, ps
     - 1254.0 / 2093.2
     - 1779.1 / 2865.0
     - 908.2 / 1564.3
     -
     - schematic, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - Forwarded clock duty error, falling edges late against half a period, at the clock mux output / at the TX pad, ps
     - 3.10 / -3.33
     - 2.79 / -7.88
     - 0.82 / -5.20
     -
     - schematic, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - Sampler aperture centre after the clock edge / width, ps
     - 24.0 / 12.0
     - 29.0 / 18.0
     - 19.0 / 10.0
     -
     - schematic, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - Sampler aperture, worst flop and data edge, ps
     -
     - 16.8
     -
     - at most 40 (budget)
     - schematic, ``aperture_slow``, recorded in 5b4eb18, before the RX divider was sized for sixteen deserializers

One UI is 500 ps, so the span covers more than one UI at every corner and the code choice takes the centre of the longest bounded passing run (Logic plan, section Code choice). The applied code moves one code a logic clock toward its target.

Word path and TX timing
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Worst capture slack / data slack of the word path with seventeen deserializers, ps
     - 192.1 / 317.4
     - 64.3 / 248.1
     - 279.0 / 366.8
     - above 0
     - schematic, ``capture_CORNER``, recorded in 93b8874
   * - Word port timing: serializer setup / hold at its pins, ps
     - 190.2 / -8.3
     - 252.6 / -2.1
     - 144.8 / -10.3
     -
     - schematic, ``make word-timing``, run ``word_timing``, recorded in 93b8874 (Bench results, Word port timing)
   * - Word port timing: deserializer word clock-to-output through 928 um of route to the logic, ps
     - 391.9 to 427.5
     - 523.7 to 569.8
     - 312.9 to 338.3
     - within the word period
     - schematic, ``make word-timing``, run ``word_timing``, recorded in 93b8874
   * - Worst slack of the serializer / data mux with seventeen serializers, ps
     - 30.9 / 77.0
     - 42.2 / 83.7
     - 24.7 / 56.1
     - above 0
     - schematic, ``tx_timing_CORNER``, recorded in 93b8874
   * - Bit errors at the data mux output, of 118
     - 0
     - 0
     - 0
     - 0
     - schematic, ``tx_timing_CORNER``, recorded in 93b8874
   * - Clock source (``clock_1g``) to the data mux output through the TX clock buffer, ps
     - 273.9
     - 382.2
     - 201.7
     -
     - schematic (TX die), the sign-off run of 2e433c7, the prerun of ``lane``
   * - TX data duty error at the pad, odd against even bits, ps
     - -6.44
     - -14.85
     - -4.94
     -
     - schematic, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``

Channel and termination
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Loss of the trace alone at 1 GHz between 50 ohm ports, dB
     - 3.004
     - 3.004
     - 3.004
     - 3.0 within 0.1
     - schematic channel, ``channel_CORNER`` on the sources of b12bdd3
   * - RX pad pulse (pad minus bias) of one edge, peak / half-height width, mV / ps
     - 219.0 / 238.6
     - 212.9 / 275.9
     - 219.9 / 206.3
     -
     - schematic, ``channel_CORNER`` on the sources of b12bdd3
   * - The same in the model's block runs, rising edge, peak / width, mV / ps
     - 219.7 / 237.2
     - 213.6 / 274.6
     - 220.4 / 205.5
     -
     - extracted, the sign-off run of 2e433c7, the block runs of ``lane`` and ``model``
   * - Bias excursion of the termination under PRBS7, mV
     - 16.0
     - 17.7
     - 14.4
     - at most 20 (budget)
     - schematic, ``termination``, recorded in c633dd7, on earlier blocks (see the runs above)
   * - Smallest pad-minus-bias pulse under PRBS7, mV
     - 199.7
     - 185.1
     - 206.5
     -
     - schematic, ``termination``, recorded in c633dd7, on earlier blocks

Crossed corners
~~~~~~~~~~~~~~~

``make crossed`` (run ``crossed`` on the sources of b12bdd3) ran each block's shortest bench at the six crossings of the operating conditions, with no mismatch. The receiver, wide-pulse receiver, channel and termination benches hold the extracted receiver, and the delay line, capture and TX timing benches are schematic. Every figure held its limit at all six. The worst of each:

.. list-table::
   :header-rows: 1
   :widths: 40 22 12 26

   * - Figure
     - Worst of the six
     - Limit
     - Origin
   * - Sensitivity, smallest 150 ps pulse that sets the latch, mV
     - 70.1 (slow_cold)
     - at most 80
     - extracted, nominal
   * - Immunity, weaker threshold for a 150 ps pulse, mV
     - 38.0 (fast_hot_low)
     - at least 23.4
     - extracted, nominal
   * - Wide-pulse immunity, weaker threshold for a 300 ps pulse, mV
     - 27.2 (fast_hot_low)
     -
     - extracted, nominal
   * - Wide-pulse immunity over the crossing's own worst-pattern noise
     - 1.69 (fast_hot_low)
     - at least 1.5
     - extracted, nominal
   * - Wrong-polarity crosstalk at the RX pad under PRBS7 / worst-pattern noise, mV
     - 13.6 (fast_wcs) / 16.9 (typical_bcs)
     -
     - extracted
   * - Bias excursion under PRBS7 or 1010, mV
     - 17.4 (typical_wcs)
     -
     - extracted
   * - Delay line smallest rising / falling step, ps
     - 8.76 (typical_bcs) / 6.27 (fast_wcs)
     - at least 1
     - schematic
   * - Delay line largest rising / falling step, ps
     - 22.2 / 19.4 (slow_bcs)
     - at most 30
     - schematic
   * - Delay line span, ps
     - 656.3 (fast_wcs)
     - at least 550
     - schematic
   * - Worst capture / data slack of the word path, ps
     - 80.1 / 255.2 (slow_cold)
     - above 0
     - schematic
   * - Worst serializer / data mux slack, ps
     - 24.2 / 56.6 (fast_wcs)
     - above 0
     - schematic
   * - Bit errors at the data mux output
     - 0 at every crossing
     - 0
     - schematic

The ratio divides each crossing's nominal wide-pulse immunity by that crossing's own worst-pattern noise from the channel bench (27.2 mV against 16.1 mV at fast_hot_low). Over 30 mismatch samples of the receiver (the sign-off run of 2e433c7) the sensitivity at slow_cold is 77.1 mV (row ``rx_sensitivity_cold``), the immunity at fast_hot_low 34.7 mV (row ``rx_immunity_hot``) and the wide-pulse immunity at fast_wcs 27.2 mV (row ``rx_immunity_wide``). No other crossing's mismatch was run.

Trained margin and training time
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Trained total margin at an estimated 1e-12, UI: the opening of the envelope of the sixteen bits' bathtubs at the trained instant, less the sampler aperture
     - 0.7085
     - 0.6660
     - 0.7339
     - at least 0.3
     - model on extracted block runs, the sign-off run of 2e433c7, ``model``
   * - That opening before the aperture is taken off, UI
     - 0.7325
     - 0.7020
     - 0.7539
     -
     - as above
   * - Narrowest bit on its own, margin, UI
     - 0.7651 (bit 11)
     - 0.7170 (bit 9)
     - 0.7882 (bit 6)
     -
     - as above
   * - Delay code trained
     - 35
     - 25
     - 31
     -
     - as above
   * - Training time, all sixteen bits, logic clocks (125 MHz)
     - 17,802
     - 17,812
     - 17,797
     - at most 50,000
     - as above
   * - The same in microseconds
     - 142.4
     - 142.5
     - 142.4
     - at most 400
     - as above
   * - Margin with the clock receiver at the widest set-reset split of either sign among 30 samples, UI
     -
     - 0.750 and 0.731
     -
     - at least 0.3
     - model on schematic block runs, ``review_clock_receiver``, recorded in fc6f73c, on earlier blocks (see the runs above), narrowest bit's own margin
   * - Margin with the forwarded clock moved 0 to 450 ps against the data, UI
     -
     -
     - 0.791 to 0.805
     - at least 0.3
     - model on schematic block runs, ``review_skew``, recorded in fc6f73c, on earlier blocks, narrowest bit's own margin

The margin is an estimate: no error rate of 1e-12 was simulated. It assumes 3 ps rms of Gaussian random jitter on every clock edge and 3 ps rms on every data edge at the driver inputs, 4.24 ps rms together, convolved with the deterministic jitter (ISI, crosstalk, bias, duty-cycle error and the clock path's own) of about 24,000 decisions a bit of PRBS7 traffic with random jitter off, and takes off the sampler's measured aperture. The model's bits carry a static skew of whole UI from 0 to 31 and a fraction within 15 ps either way (seed 1). One sampling clock decides every bit, so the opening is the intersection of the bits' open regions at the trained instant, and it is never wider than the narrowest bit's own width (Link model, section Margin). The training time is ``rx_top``'s training-time register, from the sweep to the end of the cross-bit check, at the default window of 256.

Agreement of the model with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 14 26

   * - Figure
     - Typical
     - Slow
     - Fast
     - Limit
     - Origin, run, bench
   * - Model eye against the transistor eye over the same compared edges, % of the latter
     - 0.28
     - 1.11
     - 0.24
     - at most 20
     - model and extracted, the sign-off run of 2e433c7, ``lane``
   * - Model latch-output edges against the transistors', mean absolute error, ps
     - 2.85
     - 3.97
     - 2.28
     - at most 15 (project row ``edge_timing``)
     - model and extracted, the sign-off run of 2e433c7, ``lane``
   * - Mean signed / largest edge error, ps (positive where the model is late)
     - -2.73 / -5.35
     - -3.59 / -8.23
     - -2.26 / -5.54
     -
     - as above

Latency
~~~~~~~

No run measures the latency from ``tx_top``'s ``traffic`` input to ``rx_top``'s ``traffic`` output, or from either to the pads. The parts that the documents and runs give are:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Part
     - Value
     - Origin
   * - From the 1 GHz clock edge that raises the TX word clock to the clock edge that launches that word's bit 0 (serializer on the falling word clock two cycles later, mux on the next rising clock)
     - 3 clock periods, 3 ns
     - the lane bench's timing of its word launch, by design, not measured
   * - Data mux output (driver input) to the data latch output, through driver, channel and receiver
     - 475.8 ps at typical, 604.8 ps at slow, 386.6 ps at fast
     - model on extracted block runs, the sign-off run of 2e433c7, ``lane``
   * - From the clock edge that samples a word's bit 0 to the rising clock_b edge that raises the RX word clock presenting that word
     - 8 UI, 4 ns
     - the lane bench's timing of its compare, by design, not measured
   * - Bit slip in ``rx_top``
     - 0 to 47 UI, set by training for each bit
     - logic, ``RX_SLIP(b)``
   * - Register stages of ``tx_top`` and ``rx_top`` between ``traffic`` and the slice's words
     - not counted in any document or run
     -

The RX word clock is the forwarded clock after the delay line, divided by four, so the RX word framing follows the forwarded clock. The RX divider's start phase is unknown after its reset, which moves the framing by whole clock cycles (two bits), and the slip search absorbs it; the slip that the training sets is therefore part of the latency and differs from training to training.

Clock path drift with temperature and supply
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The forwarded clock passes the receiver, the delay line and the clock buffer before it clocks the samplers, and the data passes the receiver alone, so the delay line and clock buffer (1.2 to 2.9 ns of CMOS on ``vdd``) have no twin in the data path. A change of the die temperature or of the RX supply ``vdd`` after training therefore moves the decision instants against the data eye at the trained code. A change of ``vdd_tx`` moves the TX data and clock alike, because both leave through the same mux and driver on the same supply. ``make drift`` and ``make supply-drift`` (runs ``drift_CORNER`` and ``supply_drift_CORNER``; model on block runs with the extracted receiver and the schematic of every other block, at the locked corners' process, supplies, ground shift and passives with the temperature, or ``vdd`` alone, moved) measured the drift and the margin left at the trained code, and ``make supply-step`` (run ``supply_step``; extracted receiver in the transistor lane) moved a supply of the lane after training. The method and every case are in Bench results, sections Clock path drift with temperature and supply, and Supply step on the transistor lane.

.. list-table::
   :header-rows: 1
   :widths: 12 14 18 14 18 24

   * - Corner
     - Drift, ps/C
     - Temperature change keeping 0.3 UI at the trained code
     - Drift, ps/mV of ``vdd``
     - ``vdd`` change keeping 0.3 UI at the trained code
     - Margin left at 40 C and 10 mV together, UI
   * - typical
     - not run
     - not run
     - 2.42 to 3.03
     - 31.4 mV
     - 0.3932 (from the supply runs)
   * - slow
     - 0.847 to 0.943
     - 101.5 C
     - 2.68 to 3.77
     - 24.1 mV
     - 0.3545
   * - fast
     - 0.681 to 0.725
     - the whole 145 C
     - 1.87 to 2.78
     - 44.6 mV
     - 0.4563

Each change is the least of the corner's cases, trained at any of -40 C and 105 C, or of 1.14, 1.2 and 1.26 V, and moved either way, with the drift taken as linear between the points run. The last column is the least margin left when 40 C and 10 mV move the clock the same way, each at its own case's drift and the other at the largest drift of its sweep (Bench results). Every margin is a model estimate at 1e-12 with 3 ps rms random jitter on clock and data; no error rate was simulated.

Re-centring rule. The client re-centres (``pl_recentre``, the RX command ``RECENTRE``) between bursts of traffic whenever the die temperature has moved 40 C or ``vdd`` has moved 10 mV since the last training or re-centring, whichever comes first. The two together leave at least 0.3545 UI at the trained code (slow, trained at 1.14 V, ``vdd`` rising while the die cools), against the specification's 0.3 UI. Trained at one end of -40 to 105 C and re-centred at the other, the link keeps 0.6345 and 0.6122 UI at slow in 1,907 and 1,974 logic clocks (15 and 16 us), against at least 0.3 UI and 4,000 clocks. A move of 60 mV that the present code survives is re-centred to at least 0.5185 UI in at most 2,876 logic clocks, except at fast from 1.14 V, where the trained code 56 lies near the delay line's end and keeps 0.3028 UI.

Retraining rule. A move of ``vdd`` beyond the rule, such as a change of its set point or a drift that was not followed, must be followed by ``pl_train`` once ``vdd`` has settled. The whole supply range, 120 mV, moves the decisions by 0.51 to 0.75 UI. The trained code then fails at every corner (``pl_recentre`` returns ``PL_ERROR_RECENTRE_FAILURE``), and where the move exceeds half a UI the data arrive a whole bit off, which the slips found by training do not mend. On the transistor lane at the trained code, with ``vdd`` moved over 30 ns:

.. list-table::
   :header-rows: 1
   :widths: 26 16 20 38

   * - Corner, code, move
     - Clock path change
     - Errors after the move
     - Result
   * - slow, 25, ``vdd`` 1.14 to 1.26 V
     - -372 ps
     - 64 of 128
     - the data one whole bit early: no error at the alignment one bit off
   * - fast, 31, ``vdd`` 1.26 to 1.14 V
     - +254 ps
     - 17 of 128
     - the sampling edge 7 ps before the next data edge
   * - typical, 35, ``vdd`` 1.2 to 1.14 V and to 1.26 V
     - +178 and -143 ps
     - 0 of 128 each
     - the sampling edge 90 ps before the next data edge and 48 ps after the last
   * - slow and fast, ``vdd`` 10 mV into the range
     - -38 and +17 ps
     - 0 of 128 each
     - the rule's step
   * - slow and fast, ``vdd_tx`` over the whole range
     - -0.5 and +1.5 ps
     - 0 of 128 each
     - the TX data and clock move alike

A training at the new supply restores the link: the model trains at every corner and at 1.14, 1.2 and 1.26 V with at least 0.6567 UI of margin, and the transistor lane trained at slow and 1.26 V and at fast and 1.14 V carries PRBS7 with no error in 128 bits and an eye of 0.9240 and 0.9505 UI. A training takes 18,119 logic clocks (145 us) at the default window. Each transistor run with a move compares 160 bits, and each lane trained at the new supply 128, which proves no low error rate. The 30 ns ramp is shorter than the termination bias's recovery of about 120 ns, so the runs hold the bias's lag as well; a slower move was not run.

Logic
~~~~~

.. list-table::
   :header-rows: 1
   :widths: 40 20 14 26

   * - Figure
     - Value
     - Limit
     - Origin, run, bench
   * - Logic bench: failed checks, cases, dead-lane flag, unknown outputs after reset
     - 0, 181, 1, 0
     - 0, at least 3, 1, 0
     - logic, the sign-off run of 2e433c7, ``logic``
   * - Worst setup / hold slack at the slow Liberty corner (1.08 V, 125 C) with a 5 % derate, ns
     - tx_top 0.1389 / 0.2865; rx_top 0.0378 / 0.2054
     - at least 0
     - flow, the sign-off run of 2e433c7, ``flow``
   * - The same at the fast Liberty corner (1.32 V, -40 C), ns
     - tx_top 0.9899 / 0.1209; rx_top 2.4209 / 0.1025
     - at least 0
     - flow, as above
   * - Violations after detailed routing
     - tx_top 0; rx_top 0
     - 0
     - flow, as above
   * - Cells and flops after the flow's synthesis
     - tx_top 2,812 and 665; rx_top 16,325 and 2,726
     -
     - flow, as above

The flow takes each top through floorplan, placement, clock tree and routing to its final report, ahead of the GDS stream and the flow's LVS, with ``word_clock`` at 250 MHz, ``logic_clock`` at 125 MHz and ``pclk`` at 100 MHz (Logic, section Layout flow).

Physical data
-------------

Pulse receiver layout
~~~~~~~~~~~~~~~~~~~~~

The pulse receiver is the only drawn block. ``layout/pulse_receiver.py`` places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos and rppd) with KLayout and draws the wiring, contacts, taps, guard ring and pins itself, and ``make layout`` writes ``build/gds/pulse_receiver.gds``. Each nmos and pmos pair that shares a gate and a drain is drawn as one column: the nmos below a 2.4 um channel, the pmos above it, their gates on common poly fingers and their drains on common metal1 through the channel. Three metal2 tracks in the channel join the columns. The input inverter's six fingers lie side by side in one orientation, and the latch's keeper and regenerating columns lie next to each other in the same orientation.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
   * - Size, guard ring included
     - 26.4 x 24.8 um; area 652.66 um2 in the sign-off run of 2e433c7 (layout)
   * - Columns, left to right
     - feedback resistor with the load gate resistor below it, input inverter, diode loads, set and reset drive, keeper, regenerating side, output buffer
   * - Feedback resistor
     - four rppd pieces of 0.5 x 9.5 um in series, 38 um in all
   * - Load gate resistor
     - two rppd pieces of 0.5 x 6 um in series, 12 um in all, below feedback pieces 3 and 4, joined to the diode loads' gates on channel track 3
   * - Degeneration resistors
     - reset rppd below the reset nmos, set rppd above the vdd rail outside the n-well
   * - Taps
     - p+ vss rail below the nmos, n+ vdd rail above the pmos, p+ guard ring around the block
   * - Pins
     - ``input`` and ``output`` on metal2, ``vdd`` and ``vss`` on metal1
   * - Wiring capacitance from extraction (``parasitics = "c"``), the sign-off run of 2e433c7, ``signoff/rx.toml``
     - 36.34 fF
   * - DRC errors in the kit's KLayout deck; LVS against ``blocks/pulse_receiver.sp``, the sign-off run of 2e433c7, ``signoff/rx.toml``
     - 0 (no violation); 16 devices and 4 ports match, as netgen counts them

.. image:: img/pulse_receiver_layout.png
   :alt: drawn pulse receiver

``make layout-plot`` renders the figure from the GDS.

Floorplan at the RX pad
~~~~~~~~~~~~~~~~~~~~~~~

Each receiver sits beside its pad, with its termination and the termination's bias decoupling on the other side of the pad, so that the pad node is short and the receiver's input inverter and the termination's replica lie within a few tens of micrometres. The wires between the blocks are not drawn. Their lengths below are estimates at 0.2 fF/um of metal3 with its neighbours, and the two receiver output routes are in ``blocks/slice.sp`` as wire loads.

.. list-table::
   :header-rows: 1

   * - Wire
     - Length, layer
     - Capacitance
     - In the lane deck
   * - RX pad to receiver input
     - 30 um, metal3
     - 6 fF
     - no, 3 % of the channel model's 200 fF of pad capacitance
   * - RX pad to termination
     - 30 um, metal3
     - 6 fF
     - no, as above
   * - Data receiver output to the sampler
     - 20 um, metal3
     - 4 fF
     - yes, ``xdata_route``
   * - Clock receiver output to the delay line
     - 20 um, metal3
     - 4 fF
     - yes, ``xclock_route``

Register map
------------

Each die has its own APB port with 32-bit registers at word-aligned byte addresses. Every access completes in one access phase (``pready`` is tied high). An access to an unmapped or unaligned address, a write to a read-only register, a refused command, a refused write of a command field and a refused pattern or repair return ``pslverr``, and a refused write changes nothing. The C names are those of ``firmware/pulselane.h`` with the prefix ``PL_``. Registers holds the crossings behind each register.

TX die
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 9 15 8 7 12 49

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Meaning
   * - 0x000
     - ``TX_ID``
     - RO
     - 31:0
     - 0x504C5458
     - identifies the TX register block
   * - 0x004
     - ``TX_PATTERN``
     - RW
     - 1:0
     - 1
     - read: the pattern in use; write: the pattern to send, 0 traffic, 1 PRBS7, 2 alignment; 3 is refused, and so is any write while ``PENDING`` is set
   * -
     -
     - WO
     - 2
     - 0
     - ``CLEAR_RESET``: clears ``RESET`` when the pattern is taken
   * - 0x008
     - ``TX_STATUS``
     - RO
     - 0
     - 1
     - ``PENDING``: the pattern or repair written is not yet known to be in use
   * -
     -
     -
     - 1
     - 1
     - ``RESET``: the TX logic has been reset since the last write with ``CLEAR_RESET``
   * - 0x00C
     - ``TX_REPAIR``
     - RW
     - 4:0
     - 31
     - read: the repair in use; write: the physical bit to repair, 0 to 16, or 31 for none; 17 to 30 are refused, and so is any write while ``PENDING`` is set or while the pattern in use is traffic

The TX die drives seventeen physical bits, 0 to 16, for the sixteen logical bits of ``traffic``, and physical bit 16 is the spare at the bundle's edge. With physical bit k repaired, the logical bits below k stay on their own line, logical bits k to 15 move up one line, and line k is held low. With no repair the spare sends its own PRBS7 and the alignment pattern in training and is held low in traffic. The logic takes a new repair only while its pattern is not traffic, so the lines are never reordered under traffic.

A reset of the TX logic (``reset_n``) restores PRBS7 with no repair and sets ``RESET``. The APB side then sends the repair and the pattern written last again by itself, the repair first while the logic is still on PRBS7, and ``RESET`` stays set until the next training clears it. The reset also restarts the logic clock divider, so the link must be trained again. A reset of the APB side alone (``presetn``) changes neither the pattern nor the repair on the lines. PRBS7 is x^7 + x^6 + 1 with one seed per bit (bit 0 has 0x7F, each next bit eight steps further on, and the spare 0x7E). The alignment pattern is a marker word (0xFF35) and three fill words (0x3324), 64 UI in all, bit 0 of each word first, on every bit in step.

RX die
~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 10 21 7 7 9 46

   * - Address
     - Name
     - Access
     - Bits
     - Reset
     - Meaning
   * - 0x000
     - ``RX_ID``
     - RO
     - 31:0
     - 0x504C5258
     - identifies the RX register block
   * - 0x004
     - ``RX_CONTROL``
     - WO
     - 3:0
     - 0
     - command (table below); reads 0
   * -
     -
     -
     - 4
     - 0
     - ``CONTINUE``, taken with a sweep
   * - 0x008
     - ``RX_STATUS``
     - RO
     - 12:0
     - 0x401
     - status (table below)
   * - 0x00C
     - ``RX_LIVE``
     - RW
     - 16:0
     - 0x1FFFF
     - channels to train or check; taken with each phase command
   * - 0x010
     - ``RX_WINDOW``
     - RW
     - 9:0
     - 256
     - count window of each code in logic clocks; 0 is stored as 1, above 512 as 512
   * - 0x014
     - ``RX_SWEEP_TIMEOUT``
     - RW
     - 15:0
     - 40000
     - sweep time-out in logic clocks; 0 times out at once
   * - 0x018
     - ``RX_SLIP_TIMEOUT``
     - RW
     - 15:0
     - 512
     - slip-search time-out in logic clocks; 0 times out at once
   * - 0x01C
     - ``RX_WATCHDOG_LIMIT``
     - RW
     - 19:0
     - 4096
     - APB clocks without RX progress before ``WATCHDOG`` is set; written at any time
   * - 0x020
     - ``RX_MANUAL_CODE``
     - RW
     - 5:0
     - 0
     - code taken by the apply-code command
   * - 0x024
     - ``RX_CODE``
     - RO
     - 5:0
     - 0
     - target code (the chosen code after a sweep)
   * -
     -
     -
     - 13:8
     - 0
     - applied code at the delay line
   * - 0x028
     - ``RX_DEAD``
     - RO
     - 16:0
     - 0
     - physical bits flagged dead (never passed in the sweep, or the line of a logical bit with no marker before the slip time-out)
   * - 0x02C
     - ``RX_PASS_MAP_LOW``
     - RO
     - 31:0
     - 0
     - AND map of live channels 0 to 15 from the sweep's record, codes 0 to 31 (bit n is code n)
   * - 0x030
     - ``RX_PASS_MAP_HIGH``
     - RO
     - 31:0
     - 0
     - the same, codes 32 to 63
   * - 0x034
     - ``RX_TRAINING_CLOCKS``
     - RO
     - 16:0
     - 0
     - training time in logic clocks, saturating; snapshot, or the time of the last re-centring
   * - 0x038
     - ``RX_SKEW``
     - RO
     - 15:0
     - 0
     - logical bits that the cross-bit check found off the common word
   * - 0x03C
     - ``RX_REPAIR``
     - RW
     - 4:0
     - 31
     - read: the repair in use (31 after ``reset_n``); write: the repair that the next training command takes, 0 to 16, 31 for none or 30 to keep the one in use (the written field's reset value); 17 to 29 are refused
   * - 0x040
     - ``RX_RECENTRE_SPAN``
     - RW
     - 5:0
     - 24
     - passing codes that a re-centring steps on each side, at most
   * - 0x044
     - ``RX_RECENTRE_TIMEOUT``
     - RW
     - 15:0
     - 8000
     - re-centring time-out in logic clocks
   * - 0x048
     - ``RX_RECENTRE_WALLS``
     - RO
     - 5:0
     - 0
     - lowest passing code of the last re-centring
   * -
     -
     -
     - 13:8
     - 0
     - highest passing code of the last re-centring
   * - 0x080 + 4b
     - ``RX_SLIP(b)``
     - RO
     - 5:0
     - 0
     - slip of logical bit b in UI, 0 to 47, for b = 0 to 15
   * - 0x100 + 4c
     - ``RX_ERRORS(c)``
     - RO
     - 15:0
     - 0
     - logic clocks with a PRBS7 error on channel c, 0 to 16, saturating; held from a ``SNAPSHOT`` until ``CLEAR_ERRORS``
   * - 0x180 + 4w
     - ``RX_RECORD(w)``
     - RO
     - 29:0
     - 0
     - the sweep's record of codes 6w to 6w + 5, five bits a code, code 6w in bits 4:0, for w = 0 to 10

The logic clock is the 125 MHz clock of the RX logic, in which each bit carries one 16-bit word. Every count, window and time-out of the RX die is in logic clocks, except the watchdog limit. Addresses 0x0C0 to 0x0FC and record words above 10 are unmapped.

The RX die maps its seventeen physical bits onto the sixteen logical bits with the repair in use, as the TX die does: logical bit b takes physical bit b + 1 when the repaired bit is b or below, and physical bit b otherwise. Channels 0 to 15 are the logical bits, each with its slip, PRBS7 checker and error counter. Channel 16 is the spare's own line, with a checker and counter of its own and no slip. With no repair channel c is physical bit c, so a sweep with no repair covers every line. ``RX_SLIP`` and ``RX_SKEW`` therefore have sixteen entries, and the live, dead and error fields seventeen.

The repair in use is held in the RX logic and is reset to none only by ``reset_n``. The logic takes ``RX_REPAIR`` with a sweep, slip-search, apply-code or check command and with no other, so the repair changes only in training. The written field of ``RX_REPAIR`` resets to 30, which keeps the repair in use, so a reset of the APB side alone never changes the lines.

``RX_LIVE``, ``RX_WINDOW``, the three time-outs, ``RX_MANUAL_CODE``, ``RX_REPAIR`` and ``RX_RECENTRE_SPAN`` are carried by a command, and a write to any of them is refused while ``PENDING`` is set.

The sweep's record holds, for each code, which live channel failed its count window:

.. list-table:: Entries of ``RX_RECORD``
   :header-rows: 1
   :widths: 12 88

   * - Entry
     - Meaning
   * - 0 to 16
     - only this channel failed
   * - 30
     - two or more channels failed
   * - 31
     - every live channel passed

The AND map without channel k is the set of codes whose entry is 31 or k, so one sweep gives the map of every repair. The pass map, the sweep's own code choice and ``FAILURE`` use the map without channel 16, because the idle spare carries no logical bit.

.. list-table:: Commands (``RX_CONTROL`` bits 3:0), refused while ``PENDING`` is set, when 0 or when above 8
   :header-rows: 1
   :widths: 8 18 74

   * - Value
     - Name
     - Action
   * - 1
     - ``SWEEP``
     - sweep codes 0 to 63 over the live channels, keep the record, choose and apply the code; clears every result. Without ``CONTINUE`` it also restarts the training time and clears ``RESET``
   * - 2
     - ``SLIP_SEARCH``
     - settle at the present code, then find each live logical bit's slip on the alignment pattern
   * - 3
     - ``APPLY_CODE``
     - move the applied code to ``RX_MANUAL_CODE`` and settle there
   * - 4
     - ``SNAPSHOT``
     - copy the training time into its register and stop the error counters, which hold their counts
   * - 5
     - ``CLEAR_ERRORS``
     - zero the error counters and start them counting again
   * - 6
     - ``ABORT``
     - end the running phase and stop the training time; the applied code stays
   * - 7
     - ``CHECK``
     - the cross-bit check of the live logical bits on PRBS7, with ``SKEW`` and ``RX_SKEW`` as its result, then one count window in which an error on any live channel sets ``ERRORS``
   * - 8
     - ``RECENTRE``
     - re-centre the code on PRBS7 from the applied code (below); the slips and the repair stay

``CONTINUE`` matters only with a sweep. A sweep, slip-search, apply-code or check command given while another phase runs ends that phase and starts the new one.

.. list-table:: Status (``RX_STATUS``)
   :header-rows: 1
   :widths: 6 16 78

   * - Bit
     - Name
     - Meaning
   * - 0
     - ``PENDING``
     - a command has not yet been taken by the logic, or the status does not yet reflect it
   * - 1
     - ``BUSY``
     - a sweep, slip search, apply-code, check or re-centring phase is running
   * - 2
     - ``SWEEP_DONE``
     - the sweep chose a code, and the applied code has reached it and settled
   * - 3
     - ``DONE``
     - the slip search applied the slips
   * - 4
     - ``FAILURE``
     - no passing code on the AND map, a re-centring whose first code fails, or no live bit given; the phase ended without a result
   * - 5
     - ``TIMEOUT``
     - the running phase reached its time-out
   * - 6
     - ``WATCHDOG``
     - a command has made no progress for ``RX_WATCHDOG_LIMIT`` APB clocks; cleared by the next command. The RX die must then be reset (``reset_n`` and ``presetn``)
   * - 7
     - ``ESTIMATED``
     - the chosen code comes from an end run, since no passing run had a failing code on both sides; after a re-centring, a side ended without a failing code
   * - 8
     - ``SPREAD``
     - the slip search saw every live marker but never within 31 UI of each other, modulo 64 UI
   * - 9
     - ``SKEW``
     - the last check found a live bit off the common word (``RX_SKEW``)
   * - 10
     - ``RESET``
     - the RX logic has been reset since the last sweep without ``CONTINUE``
   * - 11
     - ``ERRORS``
     - the count window of the last check saw an error on a live channel
   * - 12
     - ``CENTRED``
     - the last re-centring applied its centre

A phase has ended when ``PENDING`` and ``BUSY`` are both clear. The status, ``RX_CODE``, ``RX_DEAD`` and the repair in use arrive together and always agree with each other.

The dead flags belong to the physical bits. A sweep clears the flags of the channels that it sweeps and sets those of the channels that passed at no code. A slip search clears the flags of the lines that carry its live logical bits under the repair it takes, and at its time-out sets those of the lines whose marker it never saw. The flag of a repaired line therefore stays set after a training, and ``RX_DEAD`` shows every line that the training left out.

The error counters run from a reset of the RX logic or a ``CLEAR_ERRORS`` until a ``SNAPSHOT``, and then hold their counts until the next ``CLEAR_ERRORS``. ``RX_ERRORS(c)`` is read without a crossing, so it is read only while the counters are stopped, once the snapshot's ``PENDING`` has cleared. The slip search takes the markers' starts modulo the 64 UI of the alignment pattern. A spread of exactly 32 UI, or one of 33 UI or more with bits between its ends, ends in ``SPREAD``. Two groups of bits 33 to 63 UI apart end in ``DONE`` with one group four words off, which the cross-bit check then reports in ``SKEW`` and ``RX_SKEW`` (Registers).

A re-centring first counts one window at the applied code. If any live logical bit fails there, it ends with ``FAILURE`` and the code does not move. Otherwise it steps the code up one code at a time, each with a settle of 16 logic clocks and a count window, until a code fails, code 63 has passed or ``RX_RECENTRE_SPAN`` codes have passed. It then steps down in the same way from the code below its start, down to code 0 at most. The centre of the passing run (the lower wall plus half the run, rounded down) is applied and settled, and ``CENTRED`` is set, with ``ESTIMATED`` when a side ended without a failing code. ``RX_RECENTRE_WALLS`` holds the ends of the run and ``RX_TRAINING_CLOCKS`` the time from the command to the end. At ``RX_RECENTRE_TIMEOUT`` the re-centring ends with ``TIMEOUT`` and the code returns to where it started.

Training sequence and C API
---------------------------

The training code is C99 and reaches the logic only through the two APB ports. The client supplies the bus as two callbacks, one read and one write, each performing one complete APB transaction on the port it is given (``PL_PORT_TX`` = 0 or ``PL_PORT_RX`` = 1). The code keeps no state between calls and allocates no memory.

Sequence
~~~~~~~~

``pl_train`` runs these steps:

1. Both ID registers are read and checked.
2. The TX pattern is set to PRBS7 with ``CLEAR_RESET``, and ``TX_REPAIR`` is set to none and read back, so every training starts from no repair on both dies.
3. The RX sweep is started over the live physical bits with no repair and without ``CONTINUE``, and the RX status is polled until the command has been taken and the sweep has ended. ``RX_DEAD`` and the sweep's record are read.
4. The repair is chosen from the record, and the code is chosen from the AND map of the sixteen logical bits that the repair leaves in use, by the sequencer's own rule.
5. ``TX_REPAIR`` is set to the repair and read back, and ``APPLY_CODE`` carries the code and the repair to the RX die, whose ``RX_REPAIR`` is read back.
6. The TX pattern is set to the alignment pattern, and the slip search of the sixteen logical bits is started and polled in the same way.
7. The TX pattern is set to PRBS7 again, and once it is in use the check is started and polled to its end. It runs the cross-bit check and then one count window in which no logical bit may see an error.
8. ``SKEW``, ``ERRORS`` and the ``RESET`` bits of both dies are read.
9. The code, the applied code and the slips are read, a snapshot gives the training time, and the error counters are cleared.
10. The TX pattern is set to traffic (or left on PRBS7 if the configuration asks for it).

Every sweep, slip search, apply-code, check and re-centring is issued in the same way. The watchdog limit is written, the code waits until no RX command is pending, and the live mask, the count window, the three time-outs, the repair and the re-centring span are written ahead of the command, with ``RX_MANUAL_CODE`` ahead of each ``APPLY_CODE``. A reset of the RX APB side alone restores these registers to their defaults, so writing them with each command keeps the client's configuration. A reset of the APB side that falls between the field writes and the command write is not detected, and that command is then refused or runs on the defaults. The repair is safe from it, because the default of ``RX_REPAIR`` keeps the repair in use.

A training runs one sweep. A dead line is left out by the repair, and no second sweep is run without it. The record gives, for each code, whether every live channel passed or which single channel failed, so the training code can form the AND map of the sixteen logical bits without any one physical bit k from the codes whose entry is 31 or k. The map with no repair is the one without the spare. The training code takes the longest passing run of each map and chooses no repair when no bit is dead and the run with no repair is within ``repair_gain`` codes of the longest run without any one bit. Otherwise it chooses the bit whose removal gives the longest run, the lowest such bit on a tie. A bit that is dead or left out of ``live_mask`` is the only bit that can be removed, and a dead spare leaves no repair (``PL_OK_DEAD_BITS``). Two such bits, or a map that stays empty whichever bit is removed, return ``PL_ERROR_UNREPAIRABLE``. A bit that passes somewhere but empties the AND map, such as a bit half a UI off the others or a bit with a narrow eye of its own, is repaired once removing it gains more than ``repair_gain`` codes. The idle spare never takes part in the code choice.

When the slip search or the check fails after a repair was taken, the repair is undone on both dies (``TX_REPAIR`` and an ``APPLY_CODE`` with no repair, at the same code), ``repair_undone`` is set and the failure's status is returned. A swapped pair of lines passes the sweep, because every PRBS7 checker synchronises to any PRBS7, and fails the cross-bit check on both bits, which no single repair mends.

A ``RESET`` seen on either die after the sweep, the slip search or the check, or on the RX die after the snapshot or the clear of step 9, means that a die was reset during the training. The training then starts again from step 2, at most ``retrains`` times. When the code gives up after the sweep has started, it sends ``ABORT``, which stops the training time. Every wait is bounded by a poll count, and ``WATCHDOG`` ends every wait at once.

``pl_recentre`` moves the trained code to the centre of the present eye. It sets the TX pattern to PRBS7, sends ``RECENTRE`` with the sixteen logical bits live and the configuration's re-centring window, span and time-out, and polls it to its end. It returns ``PL_ERROR_RESET`` if either die shows ``RESET``, and otherwise fills ``pl_recentre_result`` with the codes before and after, the walls of the passing run, whether a side was cut and the time in logic clocks. The TX pattern is then set back to traffic (or left on PRBS7 if the configuration asks for it). A present code that fails returns ``PL_ERROR_RECENTRE_FAILURE``, and the link must then be trained again. The re-centring keeps the slips and the repair, because the drift that the client's rule lets it follow is far below a UI. A move of ``vdd`` beyond the rule can carry the decisions into the neighbouring bit, which only a training mends (Clock path drift with temperature and supply).

.. list-table:: Training time
   :header-rows: 1
   :widths: 34 16 50

   * - Training
     - Logic clocks
     - Origin, run
   * - Default window of 256, no repair
     - 18,119
     - logic, firmware case ``firmware_default_window`` on the RTL, logic bench run ``build/logic24`` on the working tree on top of bf1fc9e
   * - Default window, one line repaired (physical bit 0, 8 or 15)
     - 18,129
     - logic, firmware cases ``firmware_dead_line_0``, ``_8`` and ``_15``, the same run
   * - Default window on the link model's clean line, no repair / with a repair
     - 18,240 / 18,240 to 18,319
     - model on ``tests/cases/model_clean.par``, a hand-written line and not a block measurement, cases ``normal``, ``open_line``, ``skewed_bit`` and ``long_trace``, logic bench run ``build/model24/logic`` on the same tree

Each step of the window adds 64 logic clocks to the sweep, which gives about 34,500 logic clocks at the largest window of 512. That figure is reckoned from the runs above, since no training ran at a window of 512. It is within the specification's 50,000 with or without a repair, because a repair adds no second sweep.

Functions
~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Function
     - Action
   * - ``void pl_default_config(pl_config *config)``
     - fills a configuration with the register defaults
   * - ``pl_status pl_train(const pl_bus *bus, const pl_config *config, pl_result *result)``
     - trains both ends, chooses the repair and fills ``result``
   * - ``pl_status pl_recentre(const pl_bus *bus, const pl_config *config, pl_recentre_result *result)``
     - re-centres the code on the present eye and fills ``result``
   * - ``pl_status pl_set_pattern(const pl_bus *bus, uint32_t pattern, uint32_t polls)``
     - sets the TX pattern, waits until it is in use and reads it back
   * - ``pl_status pl_read_errors(const pl_bus *bus, uint32_t command_polls, uint32_t errors[PL_PHYSICAL_BITS])``
     - reads the seventeen error counts (the sixteen logical bits and the spare's own line) since the last read-out or training; ``PL_ERROR_RX_RESET`` when the RX logic was reset, so the snapshot was dropped or the counts zeroed
   * - ``int pl_choose_code(const uint32_t pass[PL_CODES], uint32_t *code, uint32_t *estimated)``
     - the sequencer's code choice on a pass map of 64 codes, one entry a code; nonzero for an empty map
   * - ``const char *pl_status_name(pl_status status)``
     - names a status

``pl_bus`` holds ``uint32_t (*read)(void *context, int port, uint32_t address)``, ``void (*write)(void *context, int port, uint32_t address, uint32_t value)`` and ``void *context``.

.. list-table:: ``pl_config``
   :header-rows: 1
   :widths: 24 12 64

   * - Field
     - Default
     - Meaning
   * - ``live_mask``
     - 0x1FFFF
     - physical bits that may carry data (0 to 16)
   * - ``window``
     - 256
     - count window in logic clocks (1 to 512)
   * - ``sweep_timeout``
     - 40000
     - sweep time-out in logic clocks
   * - ``slip_timeout``
     - 512
     - slip-search time-out in logic clocks
   * - ``watchdog_limit``
     - 4096
     - APB clocks without RX progress before the watchdog is set
   * - ``pattern_polls``
     - 1000
     - status reads allowed for a TX pattern change
   * - ``command_polls``
     - 10000
     - status reads allowed for a command to be taken or the check to end; must allow at least ``watchdog_limit`` APB clocks
   * - ``sweep_polls``
     - 1000000
     - status reads allowed for the sweep and for a re-centring
   * - ``slip_polls``
     - 100000
     - status reads allowed for the slip search
   * - ``retrains``
     - 2
     - trainings repeated after a reset (at most 16)
   * - ``repair_gain``
     - 3
     - codes that a repair must add to the longest passing run to be taken
   * - ``recentre_window``
     - 64
     - count window of a re-centring in logic clocks (1 to 512)
   * - ``recentre_span``
     - 24
     - passing codes that a re-centring steps on each side, at most (up to 63)
   * - ``recentre_timeout``
     - 8000
     - re-centring time-out in logic clocks
   * - ``leave_pattern_prbs7``
     - 0
     - nonzero leaves the TX on PRBS7 after a training or re-centring, for an error count

The poll counts must allow for the slowest APB transaction of the system.

``pl_result`` holds the last RX status word, the chosen and applied codes, the sixteen slips, the dead and live masks, the repair and whether it was undone, the longest passing runs with no repair and without the best single bit, the sweep's record, the training time in logic clocks, the bits that the check found skewed, the AND pass map of the bits in use, whether the code is an estimate, the number of sweeps, the number of trainings started and the number of status reads. ``pl_recentre_result`` holds the last RX status word, the code before and after the re-centring, the lowest and highest passing codes, whether a side was cut by code 0 or 63 or by the span, and the time in logic clocks.

.. list-table:: ``pl_status``
   :header-rows: 1
   :widths: 28 72

   * - Status
     - Meaning and action
   * - ``PL_OK``
     - every logical bit is trained with no repair
   * - ``PL_OK_REPAIRED``
     - every logical bit is trained, with physical bit ``repair`` repaired
   * - ``PL_OK_DEAD_BITS``
     - every logical bit is trained with no repair, and the spare is dead, so no repair is left
   * - ``PL_ERROR_ARGUMENT``
     - a null pointer or a configuration field out of range
   * - ``PL_ERROR_ID``
     - an ID register read a wrong value; the bus or the port number is wrong
   * - ``PL_ERROR_NO_LIVE_BIT``
     - the live mask is empty
   * - ``PL_ERROR_UNREPAIRABLE``
     - two bits are dead or left out of the live mask, or no passing code remains whichever single bit is removed; ``dead_mask`` names the dead bits
   * - ``PL_ERROR_SWEEP_TIMEOUT``
     - the sweep reached its time-out
   * - ``PL_ERROR_SLIP_TIMEOUT``
     - the slip search timed out with the bits that never showed their marker flagged, for example because the TX did not send the alignment pattern
   * - ``PL_ERROR_WATCHDOG``
     - the RX made no progress; the forwarded clock is likely dead, and the RX die must be reset
   * - ``PL_ERROR_POLL_TIMEOUT``
     - a poll count ran out
   * - ``PL_ERROR_BUS``
     - a pattern or repair in use differs from the one written once nothing is pending
   * - ``PL_ERROR_SKEW``
     - the cross-bit check found the bits of ``skew_mask`` off the common word, for example a bit more than 32 UI from the others or two swapped lines; any repair is undone
   * - ``PL_ERROR_CHECK_ERRORS``
     - the count window after the cross-bit check saw an error; any repair is undone
   * - ``PL_ERROR_SPREAD``
     - every live marker was seen, but never within 31 UI of each other; the static skew exceeds what the slip window absorbs
   * - ``PL_ERROR_RESET``
     - a die was reset during every one of the trainings allowed, or during a re-centring
   * - ``PL_ERROR_RX_RESET``
     - from ``pl_read_errors`` only: the RX logic has been reset since the last training, so the snapshot was dropped or the counts were zeroed; the link must be trained again
   * - ``PL_ERROR_RECENTRE_FAILURE``
     - from ``pl_recentre``: the present code fails on some logical bit; the link must be trained again
   * - ``PL_ERROR_RECENTRE_TIMEOUT``
     - from ``pl_recentre``: the re-centring reached its time-out and the code went back to where it started


System requirements
-------------------

The IP leaves these to the client's system.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Requirement
     - What the IP needs and what was run
   * - Sideband to the RX die
     - The RX die's APB port must be reached from the processor that runs the training code, over the client's own sideband; the IP provides none, and the data lines run from the TX die to the RX die only. The training code's poll counts must allow for the slowest APB transaction of that path, and ``command_polls`` for at least ``watchdog_limit`` APB clocks. Both APB ports are timed at 100 MHz; the link model ran them at 100 MHz (TX) and 77 MHz (RX).
   * - 1 GHz clock source
     - One 1 GHz clock on ``clock_1g`` of the TX die, full swing on ``vdd_tx``. Every transistor run drove it from an ideal source with 50 ps edges through 100 ohm and an exact 50 % duty cycle. The trained margin assumes 3 ps rms of Gaussian random jitter on every clock edge and every data edge at the driver inputs; no run had a source with more jitter, a duty-cycle error or a spur, and the source's phase noise is not specified beyond that assumption.
   * - Decoupling
     - Every run fed ``vdd_tx`` and ``vdd`` from ideal sources, with no package or bond inductance and no other load on the supplies, held at the corner's value except in the supply step's runs, which move one of them over 30 ns. The decoupling that the client must place on ``vdd_tx``/``vss_tx`` and ``vdd``/``vss`` was not sized, and no run measured supply noise or its effect on the margin. A slow move of ``vdd`` moves the sampling clock by up to 3.77 ps a millivolt (Clock path drift with temperature and supply above), so supply noise on ``vdd`` below the re-centring rate reaches the margin at that rate. The average supply powers of the slice are below (Energy and power). The termination's own bias decoupling (60 pF of MOS capacitance a line, inside ``rx_termination``) is part of the IP.
   * - Re-centring and retraining after a temperature or supply change
     - The clock path (delay line and clock buffer) has no twin in the data path, so its delay drifts against the data with the die temperature and with ``vdd`` after training (Clock path drift with temperature and supply above). The client's system must watch both and call ``pl_recentre`` between bursts of traffic whenever the temperature has moved 40 C or ``vdd`` has moved 10 mV since the last training or re-centring, whichever comes first, and must call ``pl_train`` after any larger move of ``vdd`` (a change of its set point, or a drift that was not followed) once ``vdd`` has settled. ``vdd`` must therefore be regulated so that no load step, droop or slow ripple moves it by more than 10 mV before the client's system can re-centre; with no temperature change the trained code keeps 0.3 UI over 24.1 mV at slow, the least of every corner and direction. The IP has no temperature or supply sensor and no re-centring of its own. A re-centring takes the link off traffic for 1,907 and 1,974 logic clocks (15 and 16 us) at slow after a temperature move (``make drift``), a training for 18,119 logic clocks (145 us) at the default window (firmware case ``firmware_default_window``), since the TX sends PRBS7 and the alignment pattern meanwhile. ``vdd_tx`` moved over the whole range on the transistor lane with no error and no change of the clock path. The temperature's typical corner and a supply move slower than 30 ns on transistors were not run.
   * - Retraining after a reset
     - A reset of either die's logic (``reset_n``) restarts its logic clock divider, returns that die's repair in use to none and sets ``RESET`` in that die's status, and the link must then be trained again. ``pl_train`` does so by itself when the reset falls within a training. After such a reset the TX die's APB side sends the repair written last to its logic again, while the RX die's repair in use stays at none until the next training. A reset of either APB side alone leaves the repair in use unchanged.
   * - Channel
     - A 20 mm package trace like the one simulated: 3.0 dB of loss at 1 GHz, 50 ohm in its external inductance over its capacitance, neighbours coupled by 0.08 of the self inductance and 0.05 of the line capacitance, 200 fF of pad and ESD at each end, the lines in the order d0 to d7, clock, d8 to d16, with the spare d16 at the edge of the bundle. No other channel was run.
   * - Skew between the bits
     - The slip search aligns bits whose arrival spreads over at most 31 UI; a larger spread returns ``PL_ERROR_SPREAD`` (32 UI, or bits spread between the ends) or ``PL_ERROR_SKEW`` (two groups 33 to 63 UI apart). One delay code serves every line in use, so the fractional skew between the lines narrows the common eye; the model assumed up to 15 ps either way.
   * - Traffic logic
     - The client's traffic logic runs on each top's ``logic_clock`` output (125 MHz) and meets the port budgets above.

Not run and out of reach
------------------------

Sign-off's pending list (``signoff/pending``) holds these open rows, each a part of the specification that is not met or not built:

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Row
     - Open item
   * - ``datasheet``
     - the datasheet that states every figure of the slice with its origin, run, commit and corner, with the register map, the training sequence and the client's system requirements (this page)
   * - ``rx:spec:rx_immunity_wide_fast``
     - the wide-pulse immunity at the fast corner, 26.0 mV in the worst of 30 samples against at least 27.1 mV; the receiver's weaker threshold must rise at fast without losing the cold sensitivity
   * - ``ci_time``
     - the project's CI takes 47.6 minutes on a clean clone (run of 8de4007) against the specification's aim of 30 (README, CI time)
   * - ``receiver_sigma``, ``clock_trees``, ``model_fault``, ``logic_review``, ``checks_review``
     - faults of the last design review whose fixes are not built (Design review, section Review of the spare bit, re-centring and the CI levers)

Not run, or out of reach of the runs:

* The sixteen-bit IP on transistors. The slice is one data bit with the whole clock path; the other fifteen bits are capacitive loads on the clock nets, so their supply currents, the supply noise that they add and the energy of the whole IP were not simulated. No run gives per-block supply currents.
* An error rate. The transistor lane compares 128 bits a corner; the 1e-12 margin is the link model's estimate from Gaussian random jitter.
* Supply noise, package and bond inductance, and the client's decoupling: every deck has ideal supplies.
* A 1 GHz clock source with more than the model's 3 ps rms of jitter, with a duty-cycle error, or from a real oscillator or PLL.
* Any channel but the simulated 20 mm trace, and any lane order but d0 to d7, clock, d8 to d16.
* Layout of every block but the pulse receiver: the termination and its replica, the delay line, samplers, dividers, serializers, deserializers, muxes and drivers are schematics with estimated wire loads; the pads and their ESD are the channel model's 200 fF at each end and are not designed. The wires between the drawn receiver and its neighbours are estimates (Floorplan at the RX pad).
* Mismatch of every block but the receiver; the receiver's mismatch at the typical corner and at the crossings typical_wcs, typical_bcs and slow_bcs, with a 150 ps pulse at fast_wcs, and with a 300 ps pulse anywhere but fast_wcs.
* The transistor lane and the link model's training at the crossed corners; the sampler aperture bench's search of both flops and both data edges at any corner but slow (the model's block runs measure the even flop at every corner).
* The latency from ``traffic`` to ``traffic``.
* The word ports' timing through a drawn route: the 928 um of route to the farthest of the seventeen serializers or deserializers is an estimate (Bench results, Word port timing).
* The typical corner of the clock-path drift with temperature, temperatures between -40 C and 105 C and supplies between 1.14, 1.2 and 1.26 V (the drift is taken as linear between them), the other point's own eye and aperture in the model, a transistor lane at the other end's temperature, a change of ``vdd_tx`` in the model, a move of a supply on transistors slower than the 30 ns ramp or with both supplies moving, and a re-centring or a repair on transistors after a move.
* On the drawn receiver: the kit's antenna rules and density rules (sign-off runs neither on this block) and the wire resistance of its extraction, which holds capacitance only.
* The logic's layout beyond the flow's final report: no GDS stream, no LVS and no power of the logic tops; the logic's supply nets are not named.
* Runs made on earlier blocks and not repeated: the sampler aperture (before the RX divider was sized for sixteen deserializers), the design review runs on the link model (before the TX divider was sized and the receiver took its present diode loads, load gate resistor and keepers), the termination run (before the receiver took its present load gate resistor and keepers) and the reset release runs (on the first lane).
* The order of the slice's divider resets (``tx_reset_n``, ``rx_reset_n``) against the logic tops' ``reset_n`` at power-up is not set by any document or run. The lane releases the RX divider's reset midway between two delayed clock edges; a release on a clock edge moved the word framing by two bits with no error in the reset release runs, on the first lane's blocks.
