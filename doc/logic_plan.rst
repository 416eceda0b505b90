Logic plan
==========

This page holds the rules that the logic in ``rtl/`` follows, where they differ from or add to the block table of the architecture. Each rule comes from a failing case in the design review table.

Two tops
--------

The compute die sends and the chiplet receives, and the only connections between them are the sixteen data lines and the forwarded clock, all in one direction. The logic is therefore split into two tops, each with its own register block:

================  ======  ==================================================================
Top               Die     Contents
================  ======  ==================================================================
``tx_top``        TX      gearbox_tx, prbs_generator, pattern select, ``tx_registers``
``rx_top``        RX      gearbox_rx, bit_slip, prbs_checker, training_sequencer,
                          ``rx_registers`` with the APB-clock watchdog
================  ======  ==================================================================

Nothing but the modelled lines joins ``tx_top`` to ``rx_top``, in the link model too: the Verilated model holds the two tops as separate instances, and the link simulator carries the TX words to the RX only through the bit-by-bit line model. Each register block has its own APB port. The client's C training code steps both ends through these two ports. In a system, the RX die's port is reached over the client's own sideband, which this IP does not provide; the datasheet states this as a system requirement.

The TX pattern register selects PRBS7 (per-bit seeds), the alignment pattern or traffic. Training runs in this order:

1. Firmware sets the TX pattern to PRBS7 and starts the RX sweep.
2. The RX sweeps the delay code, builds the pass maps and sets the code. Firmware polls the RX status.
3. Firmware sets the TX pattern to the alignment pattern and starts the RX slip search.
4. Firmware polls the RX status until every live bit is aligned or flagged, then sets the TX pattern to traffic.

Each RX phase has its own time-out on the RX word clock and the watchdog on the APB clock, so a TX that never changes pattern ends the slip search with a time-out flag, never with a silent wrong slip.

Bit slip
--------

The slip selects 16 bits from a 48-bit window of the two previous words and the current one, with slip 0 to 31 UI. Window bit 0 is the oldest, and output bit ``i`` is window bit ``slip + i``.

The alignment pattern is a fill word, a marker word and a fill word, so it repeats every 48 UI and no sooner. The marker holds a run of eight equal bits, which PRBS7 never contains (its longest runs are seven ones and six zeros), so a TX still sending PRBS7 can never be mistaken for the pattern. Every other cyclic shift of the 48-bit pattern differs from the marker's position in at least three bits, so one bit error cannot place a marker.

A window snapshot qualifies only when the marker of every live bit starts within 0 to 31 in it. Each bit's slip is then its marker's start in that same snapshot, so every live bit leaves the marker in the same word clock. The slips are applied only when the qualifying snapshot one pattern period later (three words) gives the same slips. A skew of up to 15 UI between the earliest and latest bit then always fits, whatever the divider's start phase, and the logic bench runs skewed bits at all sixteen start phases.

When the slip search times out, every live bit whose marker was never seen is flagged on its own, so firmware can leave it out and search again.

Code choice
-----------

The code is chosen on the AND of the pass maps of the live bits. It is the centre of the longest passing run with a failing code on both sides. Where no run is bounded, the passing codes form two end runs of L codes (from code 0) and R codes (up to code 63) around one failing run. Because the delay span exceeds one UI, the true eye is at least max(L, R) and at most L + R codes wide, so the code is placed in the longer end run at the mean of max(L, R)/2 and (L + R)/2 codes from the failing run, and a status bit says that the centre is estimated. A map with no passing code, or no live bit at all, is a training failure with its own status bit, and the slip search is not started.

Applied code and settle
-----------------------

The applied code moves one LSB per word clock toward its target. The settle count of 16 word clocks starts only when the applied code equals its target, both at each step of the sweep and before the slip search, and errors are counted only after it. The sweep budget is then the settle and window of every code plus the moves: 64 x 273 for the codes (one clock to move, 16 to settle and 256 to count), at most 63 word clocks to reach code 0 at the start, at most 63 to reach the chosen code and 16 to settle there, 17,614 word clocks with the slip search under 1,000 more, against the limit of 50,000. The window register is capped at 512 word clocks, which keeps the worst setting at 33,998 word clocks. The logic bench has a retraining case that starts from code 63.

Time-outs and the watchdog
--------------------------

Every RX phase has a time-out counted on the RX word clock. The RX side toggles a heartbeat at each code step and each slip snapshot, and the watchdog on the APB clock flags a training whose heartbeat stops for longer than its limit register (default 4,096 APB clocks, which must cover at least four code steps at the slowest APB clock). A dead forwarded clock stops every RX counter, so only the watchdog can flag it. The logic bench's dead-lane cases therefore end on a time-out: a dead forwarded clock caught by the watchdog, and a TX that never leaves PRBS7 caught by the slip time-out, each with its flag read back through the registers.
