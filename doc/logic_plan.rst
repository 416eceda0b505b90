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
2. The RX sweeps the delay code, builds the AND pass map of the live bits and sets the code. Firmware polls the RX status.
3. Firmware sets the TX pattern to the alignment pattern and starts the RX slip search.
4. Firmware polls the RX status until every live bit is aligned or flagged.
5. Firmware sets the TX pattern to PRBS7 again, waits until it is in use, starts the cross-bit check and waits for its end, reads ``SKEW`` and both ``RESET`` bits, then sets the TX pattern to traffic.

Each RX phase has its own time-out on the RX word clock and the watchdog on the APB clock, so a TX that never changes pattern ends the slip search with a time-out flag, never with a silent wrong slip.

Bit slip
--------

The slip selects 16 bits from a 64-bit window of the three previous words and the current one, with slip 0 to 47 UI. Window bit 0 is the oldest, and output bit ``i`` is window bit ``slip + i``. The window covers a spread of the bits of up to 31 UI at any divider start phase, because the latest bit's marker can always be taken at a start of 32 to 47, which leaves the earliest at 1 or more.

The alignment pattern is a marker word followed by three fill words, so it repeats every 64 UI and no sooner. The marker (0xFF35, bit 0 first) holds a run of eight equal bits, which PRBS7 never contains (its longest runs are seven ones and six zeros), so a TX still sending PRBS7 can never be mistaken for the pattern. Every other cyclic shift of the 64-bit pattern (fill 0x3324) differs from the marker in at least six bits, so one bit error cannot place a marker.

Each bit's marker detector compares the 16 starts that lie in the newest two words (window starts 32 to 47) and carries a match down one word at each clock, so it reports the one start of 0 to 47 that the window holds, if any. Its result is registered and describes the window of the clock before, because the newest word leaves only half a logic clock, and a slip found on an earlier window is the same slip. A window snapshot qualifies when the marker of every live bit starts within 0 to 47 and the latest start is at most 31 UI after the earliest. Because the pattern period is 64 UI, two markers of the same transmitted word are 31 UI apart at most, and markers of different words at least 33 UI, so a qualifying snapshot always pairs the markers of one word, and at least one snapshot in every pattern period qualifies. Each bit's slip is its marker's start in that snapshot. The slips take every clock's starts, and the spread rule's result, registered, stops them a clock later at a snapshot that qualified. They are kept when the snapshot one pattern period later (four words) gives the same starts for every live bit, and otherwise the search takes the next qualifying snapshot. A spread of 32 UI never qualifies. A larger spread can qualify on the alias 64 UI away, which the cross-bit check below catches.

When the slip search times out, every live bit whose marker was never seen is flagged dead on its own, so firmware can leave it out and search again. When every live bit's marker was seen but no snapshot qualified, no bit is flagged and the status bit ``SPREAD`` is set instead, and ``DONE`` is never set.

Cross-bit check
---------------

The PRBS7 checker of each bit is self-synchronising, so it passes a bit whose slip is wrong by whole words. The PRBS7 seeds of the sixteen bits are eight steps apart (bit ``b`` sends bit 0's sequence advanced by ``8b`` steps), so after a correct slip search, with the TX on PRBS7, the checker state (the last seven bits after the slip) of bit ``b`` equals bit 0's advanced by ``8b`` steps at the same clock. The ``CHECK`` command visits the bits one a clock, bit 0 to bit 15 in each round. In the clock in which a round reaches the lowest live bit L, a 7-bit reference is loaded from L's checker state. At each later clock of the round it is advanced by 24 steps (16 for the clock and 8 for the next bit) and compared with the visited bit's state, for the live bits above L. The reference is loaded again in every round and never carried from bit 15 to bit 0. An all-zero state, which PRBS7 never holds, counts as a difference. After a settle of four clocks, four rounds are run, and a live bit above L that differs in all four rounds is reported in ``RX_SKEW`` with the status bit ``SKEW``. A word skew of ``k`` words between two bits moves their states ``16k`` steps apart, which never equals zero modulo the PRBS7 period of 127 for ``k`` from 1 to 7, so every such skew is caught. The lowest live bit is the reference, so if it alone is skewed every other live bit is reported, which still fails the training.

Training runs in this order: sweep on PRBS7, slip search on the alignment pattern, cross-bit check on PRBS7, then traffic. The check starts only once the TX reports PRBS7 in use (TX ``PENDING`` clear), and traffic is selected only once the check has ended (RX ``PENDING`` and ``BUSY`` clear). The training code then reads ``SKEW`` and the ``RESET`` bits of both dies, treats ``SKEW`` or ``SPREAD`` as a training failure, and trains again from the sweep if either ``RESET`` is set.

Resets of one side
------------------

Either die's core logic (``reset_n``) and either APB side (``presetn``) can be reset alone, at any time, including during a sweep, a slip search, the check or traffic. After such a reset the command path must keep working, the TX pattern register must read the pattern in use, and a reset that has undone training must stay visible until the next training.

On the RX die, the core keeps a copy of the command fields (live mask, window, both time-outs, manual code), loaded from the crossing's source hold when it takes a valid command. The APB registers that a command carries are that source hold, so a write to them is refused while ``PENDING`` is set. ``PENDING`` is computed without a tag: it is set by a command write and stays set until the command crossing is idle again and two status bundles have arrived, both counted from the clock in which the crossing turned idle. The second bundle is always sent after the take, since the core sends a bundle only once the previous one has been acknowledged, and that acknowledgement arrived after the command's. After the APB reset ``PENDING`` is set until two bundles have arrived. A command lost in a core reset (one that reaches the core in the four clocks after its reset, which it ignores) therefore ends with ``PENDING`` and ``BUSY`` clear. A bundle of reset values that the core takes after an APB reset alone carries command 0, which the core ignores.

The RX status carries ``RESET``, set by the core reset and cleared only by a sweep without ``CONTINUE``, so a reset between two training steps or during traffic stays visible. A core reset also zeroes the slips and the code and stops the training-clock count, so the training code retrains from a sweep without ``CONTINUE``.

On the TX die, the pattern in use returns to the APB side through a status crossing of its own, sent again whenever the previous one has been taken, with a ``RESET`` bit that the core reset sets. ``RESET`` is cleared only by a pattern write with ``CLEAR_RESET`` (bit 2 of ``TX_PATTERN``), which the training code sets on its first pattern write. ``TX_PATTERN`` reads the pattern in use. ``PENDING`` is set while the pattern crossing is busy, until two returns have arrived since it turned idle, and while the pattern in use differs from the last written. After the APB reset, the written pattern is taken from the first return, so an APB reset alone never changes the pattern on the line. The pattern crossing's hold resets to the code 3, which the core ignores. When the crossing is idle, two returns have arrived, the return carries ``RESET`` and the pattern in use differs from the written one (after a TX core reset, which restores PRBS7), the APB side sends the written pattern again by itself, without ``CLEAR_RESET``. A TX core reset restarts the TX logic clock divider, so the gearbox order may change by one byte, and ``RESET`` stays set until the next training clears it.

Training time
-------------

The training-clock count starts at a sweep command without ``CONTINUE`` (bit 3 of the command write) and keeps running through every later sweep (with ``CONTINUE``), slip search and check, including the time between them, until the check ends or an ``ABORT``. A retraining after a dead bit is therefore counted whole. The training code sets ``CONTINUE`` on every sweep after the first of a training that retries without the flagged bits, starts again without ``CONTINUE`` after a ``RESET``, and sends ``ABORT`` when it gives up.

A training in one pass takes about 17,600 clocks at the default window of 256 and 34,000 at the largest window of 512. A training with one retraining sweep after a dead bit takes 128 x (17 + W) + 1,273 clocks for window W (36,217 at 256), which stays within the specification's 50,000 for windows up to 363. ``RX_WINDOW`` keeps its cap of 512, and the training code's documentation states this budget. The count is in logic clocks (125 MHz, one word of each bit), as are both time-outs and the count window, and the registers name that clock.

Code choice
-----------

The code is chosen on the AND of the pass maps of the live bits. It is the centre of the longest passing run with a failing code on both sides. Where no run is bounded, the passing codes form two end runs of L codes (from code 0) and R codes (up to code 63) around one failing run. Because the delay span exceeds one UI, the true eye is at least max(L, R) and at most L + R codes wide, so the code is placed in the longer end run at the mean of max(L, R)/2 and (L + R)/2 codes from the failing run, and a status bit says that the centre is estimated. A map with no passing code, or no live bit at all, is a training failure with its own status bit, and the slip search is not started.

Applied code and settle
-----------------------

The applied code moves one LSB per word clock toward its target. The settle count of 16 word clocks starts only when the applied code equals its target, both at each step of the sweep and before the slip search, and errors are counted only after it. The sweep budget is then the settle and window of every code plus the moves: 64 x 273 for the codes (one clock to move, 16 to settle and 256 to count), at most 63 word clocks to reach code 0 at the start, at most 63 to reach the chosen code and 16 to settle there, 17,614 word clocks with the slip search under 1,000 more, against the limit of 50,000. The window register is capped at 512 word clocks, which keeps the worst setting at 33,998 word clocks. The logic bench has a retraining case that starts from code 63.

Time-outs and the watchdog
--------------------------

Every RX phase has a time-out counted on the RX word clock. The RX side toggles a heartbeat at each code step and each slip snapshot, and the watchdog on the APB clock flags a training whose heartbeat stops for longer than its limit register (default 4,096 APB clocks, which must cover at least four code steps at the slowest APB clock). A dead forwarded clock stops every RX counter, so only the watchdog can flag it. The logic bench's dead-lane cases therefore end on a time-out: a dead forwarded clock caught by the watchdog, and a TX that never leaves PRBS7 caught by the slip time-out, each with its flag read back through the registers.

Size
----

The RX top must go through the kit's stock flow in CI beside the transistor lane decks. Per-bit copies are kept only where a bit needs its own, and these are shared or removed:

* the slip register doubles as the slip search's candidate, written at a qualifying snapshot and kept when it is confirmed;
* the APB registers that a command carries (``RX_LIVE``, ``RX_WINDOW``, both time-outs, ``RX_MANUAL_CODE``) are the command crossing's source hold, and the core's copy, taken from that hold with a valid command, is the only other one, so the crossing keeps no destination register of its own;
* one pass map on the AND of the live bits, with a per-bit flag for a bit that passed at some code. A bit whose passing codes do not overlap the others' empties the map while its flag reads passed, so the sweep names no bit. A shared clock cannot serve such a bit, and the training code reports ``PL_ERROR_SWEEP_FAILURE``; the client finds the bit by training subsets of the live mask. A first and last passing code a bit would name it, at 192 flops;
* one cross-bit checker shared by the sixteen bits, which it visits one a clock.

Registers that change
---------------------

==================  ===============================================================================================
Register            Change
==================  ===============================================================================================
``RX_CONTROL``      command 7 is ``CHECK``; bit 3 is ``CONTINUE``, taken with a sweep
``RX_STATUS``       bit 8 ``SPREAD``, bit 9 ``SKEW``, bit 10 ``RESET`` (sticky until a sweep without ``CONTINUE``); ``PENDING`` as above
``RX_SKEW``         new, 0x038: the live bits that the cross-bit check found skewed
``RX_SLIP(b)``      bits 5:0, 0 to 47
``RX_LIVE`` and     writes refused while ``PENDING``
the command fields
``TX_PATTERN``      reads the pattern in use; bit 2 ``CLEAR_RESET`` on write
``TX_STATUS``       bit 0 ``PENDING`` as above, bit 1 ``RESET``
==================  ===============================================================================================

