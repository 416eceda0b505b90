Logic
=====

The logic is two tops in synthesisable SystemVerilog under ``rtl/``, one module a file: ``tx_top`` on the TX die and ``rx_top`` on the RX die. Each has its own APB register block (see the register map) and nothing joins them but the sixteen data lines and the forwarded clock. The rules that the logic follows are those of the logic plan.

Clocks and resets
-----------------

Each top divides its 250 MHz ``word_clock`` by two in one flop to make the 125 MHz ``logic_clock``, which clocks everything except the gearboxes and the APB side. The gearboxes are a single register stage on ``word_clock``. On the RX side the first byte of each word is kept on the edge where ``logic_clock`` rises and the byte pair is loaded on the next edge, where it falls. On the TX side the low byte is sent and the high byte held on the falling-``logic_clock`` edge. No ``logic_clock`` flop therefore samples a ``word_clock`` register launched on the same edge, and every path between the two domains has half a logic period of setup and of hold. The RX divider's start phase is unknown, which the slip search absorbs.

``reset_n`` asserts every flop at once and is released through a synchroniser in each clock domain. ``presetn`` resets the APB side on its own. Every flop has a reset, and the product has no initial block.

Modules
-------

======================  ======  ==========================================================================================
Module                  Top     Function
======================  ======  ==========================================================================================
``synchroniser``        both    two-flop synchroniser, the only one in the design (resets use it too)
``bundle_crossing``     both    hold-and-toggle crossing of a multi-bit bundle, all bits taken on one destination edge
``tx_registers``        TX      APB registers, the pattern crossing, the pattern in use and its return crossing
``pattern_select``      TX      sixteen PRBS7 generators, the alignment pattern and the traffic input, one registered word a bit
``prbs_generator``      TX      PRBS7, sixteen bits a clock, its own seed
``gearbox_tx``          TX      16:8 for one bit
``gearbox_rx``          RX      8:16 for one bit
``bit_slip``            RX      64-bit window of three previous words and the current one, output bits ``slip`` to ``slip + 15``
``marker_detector``     RX      marker start within 0 to 47 of the window
``prbs_checker``        RX      self-synchronising PRBS7 check after the slip, a run of eight equal bits is an error; its last seven bits are the checker state
``cross_bit_checker``   RX      one check of every bit's checker state against the lowest live bit's, shared by the sixteen bits
``error_counter``       RX      saturating count of words with an error, with a snapshot
``delay_stepper``       RX      applied code one LSB a clock toward its target, settle count only at the target
``code_choice``         RX      code choice on the AND pass map, one code a clock as the sweep produces it
``training_sequencer``  RX      sweep, code choice, slip search, check, time-outs, dead flags, training time, reset flag
``rx_registers``        RX      APB registers, command and status crossings, heartbeat and watchdog
======================  ======  ==========================================================================================

Pass maps
---------

The sequencer keeps one 64-bit map, the AND of the live bits' pass results at each code, and one ever-passed flag a bit, 80 flops in all instead of 1,024 for a map a bit. A bit that never passes is flagged dead at the end of the sweep. Because such a bit empties the AND map, that sweep ends in a failure, and the training code sweeps again with the flagged bits left out. The choice runs as the map is built, so it adds one clock to the sweep. The centre of an even-length run is its lower middle code, and equal runs go to the lower codes. With every code passing, code 31 is chosen and marked estimated.

Slip search and check
---------------------

Each marker detector matches the marker at window starts 32 to 47 and carries the match down one word a clock, so it reports starts 0 to 47 with one 4-bit start and a 2-bit age a bit. A snapshot qualifies when every live marker is found and no two starts are 32 UI or more apart. Two starts can only be that far apart when one lies in 0 to 15 and the other in 32 to 47 at the same place in its word or later, so the sequencer finds the earliest place among the first group and compares every start of the second group with it. The slips are written from a qualifying snapshot and kept when the snapshot four clocks later gives the same starts.

The cross-bit check visits one bit a clock. The reference is loaded from the lowest live bit's checker state and advanced 24 PRBS7 steps at each later visit of the round, a fixed 7 x 7 XOR network. After a settle of four clocks it runs four rounds of sixteen clocks, and a live bit that never matched is left in ``RX_SKEW``.

Crossings
---------

A command written to the RX die carries the live mask, the count window, both time-outs and the manual code. These APB registers are themselves the command crossing's hold: they are refused to writes while ``PENDING`` is set, and the logic copies them in the clock in which it takes the command, so the crossing keeps no register of its own on either side. The status, the target and applied codes and the dead flags return in another bundle, sent again whenever the previous one has been taken. ``PENDING`` counts two status bundles from the clock in which the command crossing turns idle. The core sends a bundle only after the previous one was acknowledged, so the second was sent after the take, and a status that does not yet reflect a command is never read as its result. Progress events between two status bundles toggle the heartbeat once, so the watchdog cannot miss a heartbeat whatever the ratio of the two clocks.

On the TX die the written pattern crosses to the logic clock, and the pattern in use with the ``RESET`` flag returns the other way. ``TX_PATTERN`` reads the returned pattern. The hold of the pattern crossing resets to code 3, which the logic ignores, so an APB reset alone never changes the pattern on the line. After an APB reset the written pattern is taken from the returns, up to the second one after the crossing is idle, since the first may have been sent before a take that the reset interrupted.

A crossing's destination ignores requests for four clocks after its own reset, so that a bundle sent before a reset of one side alone is not taken twice. The holds of both return crossings reset to the logic's own reset state (idle with ``RESET`` on the RX, PRBS7 with ``RESET`` on the TX), because a reset of the logic alone can hand that hold to the APB side.

The error counters and the training time are copied into snapshot registers on the clock that takes a ``SNAPSHOT`` command. The slips, ``RX_SKEW`` and the pass map change only during their phase. The APB read multiplexer reads these logic-clock registers directly, and they are stable whenever the status says they may be read.

Timing exceptions for synthesis and layout:

* the data input of the first flop of every ``synchroniser`` instance is asynchronous;
* the hold registers of ``bundle_crossing``, and the registers that serve as a crossing's hold (the RX command fields and command register, the TX pattern request), are read by the destination clock at least one destination clock after they are loaded, and can be given a maximum delay of one destination period;
* the paths from the snapshot registers, the slips, ``RX_SKEW`` and the pass map (logic clock) to ``prdata`` (APB clock) are static when read.

Size
----

The counts below come from Yosys 0.69 with ``read_slang`` of ``rtl/``, then ``synth -flatten``, ``dfflibmap`` and ``abc`` on the kit's typical Liberty file (``sg13g2_stdcell_typ_1p20V_25C.lib``), and ``stat`` with that library.

=========================================  ==========  ==========  ==========  ==========
Sources                                    ``tx_top``  flops       ``rx_top``  flops
=========================================  ==========  ==========  ==========  ==========
f5144b3, 48-bit window                     1,945       645         12,516      2,692
64-bit window, spread rule and check       2,022       665         15,923      2,824
=========================================  ==========  ==========  ==========  ==========

The cell area of ``rx_top`` is 259,416 um2 before and 269,527 um2 after, 3.9 % more, and that of ``tx_top`` 45,065 and 46,569 um2. The cell count rises more than the area because ``abc`` maps the new logic to small gates where it mapped the old slip multiplexers to ``mux2`` and ``mux4`` cells.

The measures that save flops are the slips serving as the slip search's candidate (80 flops), the command fields serving as the command crossing's hold with no copy at its destination (136 flops), one marker match carried with its age, and one cross-bit checker for all sixteen bits. The 48-way slip multiplexer is written as six shift stages, each only as wide as the stages after it need, which halves it against a part-select. The per-bit paths hold no other copy that serves nothing: the slipped word is the registered traffic output, and the error counters' snapshots are what ``RX_ERRORS(b)`` promises.

What the repairs add is mostly the window and the spread rule. Synthesised alone, ``bit_slip`` and ``marker_detector`` grow from 141 and 130 cells to 163 and 165 a bit, 18 of them flops (the fourth word of the window and the match's age). Removed from the flattened ``rx_top`` by the same method, the spread rule accounts for about 500 cells and the cross-bit checker for 628. The rule could be applied instead by a scan of the candidate slips one bit a clock, as the check does, at the cost of a longer slip search.

Verification
------------

``python3 benches/logic.py`` builds and runs every logic bench (Icarus 13, and Verilator for the training code) and prints ``failures``, ``cases`` and ``reset_unknowns``.

==================  ==================================================================================================
Bench               Cases
==================  ==================================================================================================
``reset_test``      every output bit of both tops for X or Z during and after resets of one, three and 100 word
                    clocks, of both resets together and of each alone
``link``            ``tx_top`` and ``rx_top`` over ideal lines, every bit delayed by a common offset of 0 to 15 UI
                    and its own skew of 0 to 15 UI, the slip search at all sixteen offsets with three skew sets,
                    bit errors, error counters and the training time
``spread``          spreads of 0 to 31 UI between two groups of bits, either group leading, at all sixteen offsets,
                    each aligned to one word; a spread of 32 UI ending on ``SPREAD``
``one_side``        a reset of the RX logic or the RX APB side during a sweep, a slip search and traffic, of the RX
                    logic between the slip search and the check, of the TX logic and the TX APB side during traffic,
                    each followed by a command or pattern write that must be taken and end
``check``           the cross-bit check on a clean link, with a bit one UI early, one word late and two words late,
                    with bit 0 dead; ``ABORT`` of a running sweep; ``PENDING`` with APB clocks of 3 to 7 ns
``firmware``        ``pl_train`` on both tops in Verilator, healthy and with a stuck bit, a dead clock, a bit 40 UI
                    late, a spread of 32 UI, a core reset of either die during training and the pattern read-back
==================  ==================================================================================================

The unit benches ``tx_pattern``, ``code_choice``, ``bit_slip`` (every slip 0 to 47), ``sequencer``, ``code_crossing`` and ``watchdog`` test their modules alone. A planted fault (``tests/cases/logic_fault_settle_at_step.patch``, a settle count that starts at the step) is caught by the case ``sequencer_settle_from_63``.
