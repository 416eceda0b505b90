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
``bundle_crossing``     both    hold-and-toggle crossing of a multi-bit bundle, all bits loaded on one destination edge
``tx_registers``        TX      APB registers and the pattern crossing
``pattern_select``      TX      sixteen PRBS7 generators, the alignment pattern and the traffic input, one registered word a bit
``prbs_generator``      TX      PRBS7, sixteen bits a clock, its own seed
``gearbox_tx``          TX      16:8 for one bit
``gearbox_rx``          RX      8:16 for one bit
``bit_slip``            RX      48-bit window of two previous words and the current one, output bits ``slip`` to ``slip + 15``
``marker_detector``     RX      marker start within 0 to 31 of the window
``prbs_checker``        RX      self-synchronising PRBS7 check after the slip; a run of eight equal bits is an error
``error_counter``       RX      saturating count of words with an error, with a snapshot
``delay_stepper``       RX      applied code one LSB a clock toward its target, settle count only at the target
``code_choice``         RX      code choice on the AND pass map, one code a clock as the sweep produces it
``training_sequencer``  RX      sweep, code choice, slip search, time-outs, dead flags, training-clock count
``rx_registers``        RX      APB registers, command and status crossings, heartbeat and watchdog
======================  ======  ==========================================================================================

Pass maps
---------

The sequencer keeps one 64-bit map, the AND of the live bits' pass results at each code, and one ever-passed flag a bit, 80 flops in all instead of 1,024 for a map a bit. A bit that never passes is flagged dead at the end of the sweep. Because such a bit empties the AND map, that sweep ends in a failure, and the training code sweeps again with the flagged bits left out. The choice runs as the map is built, so it adds one clock to the sweep. The centre of an even-length run is its lower middle code, and equal runs go to the lower codes. With every code passing, code 31 is chosen and marked estimated.

Crossings
---------

A command written to the RX die carries the live mask, the count window, both time-outs and the manual code in one bundle. The status, the target and applied codes and the dead flags return in another bundle, sent again whenever the previous one has been taken, with the tag of the last command taken. ``PENDING`` compares that tag with the tag of the last command written, so a status that does not yet reflect a command is never read as its result. Progress events between two status bundles toggle the heartbeat once, so the watchdog cannot miss a heartbeat whatever the ratio of the two clocks. A crossing's destination ignores requests for four clocks after its own reset, so that a bundle sent before a reset of one side alone is not taken twice.

The error counters and the training-clock count are copied into snapshot registers on the clock that takes a ``SNAPSHOT`` command. The slips and the pass map change only during their phase. The APB read multiplexer reads these logic-clock registers directly, and they are stable whenever the status says they may be read.

Timing exceptions for synthesis and layout:

* the data input of the first flop of every ``synchroniser`` instance is asynchronous;
* the hold registers of ``bundle_crossing`` are read by the destination clock at least one destination clock after they are loaded, and can be given a maximum delay of one destination period;
* the paths from the snapshot registers, the slips and the pass map (logic clock) to ``prdata`` (APB clock) are static when read.

Size
----

Yosys 0.69 ``synth`` after ``read_slang`` of ``rtl/``, run on the sources as they stand beside this page, gives 1,997 generic cells for ``tx_top`` (644 flops) and 14,396 for ``rx_top`` (2,691 flops). These are counts before mapping to the kit's cells. Most of the RX is the sixteen per-bit paths of about 660 cells each (gearbox, slip multiplexer, marker detector, checker and error counter).

Verification
------------

``python3 benches/logic.py`` builds and runs every logic bench (Icarus 13, and Verilator for the training code) and prints ``failures``, ``cases`` and ``reset_unknowns``. The reset test checks every output bit of both tops for X or Z during and after resets of one, three and 100 word clocks, of both resets together and of each alone. The link bench joins ``tx_top`` and ``rx_top`` by ideal lines with every bit delayed by a common offset of 0 to 15 UI and its own skew of 0 to 15 UI, and runs the slip search at all sixteen offsets with three skew sets. The training-code bench runs ``pl_train`` on both tops in Verilator. A planted fault (``tests/cases/logic_fault_settle_at_step.patch``, a settle count that starts at the step) is caught by the case ``sequencer_settle_from_63``.
