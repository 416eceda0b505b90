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
9f905c5, registered detector and search    2,018       665         16,231      2,939
1344c21, spread rule from sets             2,018       665         16,602      2,939
=========================================  ==========  ==========  ==========  ==========

The cell area of ``rx_top`` is 259,416 um2 before and 269,527 um2 after, 3.9 % more, and that of ``tx_top`` 45,065 and 46,569 um2. The cell count rises more than the area because ``abc`` maps the new logic to small gates where it mapped the old slip multiplexers to ``mux2`` and ``mux4`` cells. For the flow, the marker detector's result and the slip search's decision are registered (115 flops and 308 cells in all), and the spread rule is built from sets of places instead of a comparison tree, 371 cells and 3,196 um2 more than the tree; ``rx_top`` is then 278,905 um2 and ``tx_top`` 46,549 um2 (see the design notes, Layout flow).

The measures that save flops are the slips serving as the slip search's candidate (80 flops), the command fields serving as the command crossing's hold with no copy at its destination (136 flops), one marker match carried with its age, and one cross-bit checker for all sixteen bits. The 48-way slip multiplexer is written as six shift stages, each only as wide as the stages after it need, which halves it against a part-select. The per-bit paths hold no other copy that serves nothing: the slipped word is the registered traffic output, and the error counters' snapshots are what ``RX_ERRORS(b)`` promises.

What the repairs add is mostly the window and the spread rule. Synthesised alone, ``bit_slip`` and ``marker_detector`` grow from 141 and 130 cells to 163 and 165 a bit, 18 of them flops (the fourth word of the window and the match's age). Removed from the flattened ``rx_top`` by the same method, the spread rule accounts for about 500 cells and the cross-bit checker for 628. The rule could be applied instead by a scan of the candidate slips one bit a clock, as the check does, at the cost of a longer slip search.

Layout flow
-----------

Both tops are taken through the stock OpenROAD flow of ``$FLOW_HOME`` on ihp-sg13g2 by ``flow/run.sh`` (``make flow``), side by side, each from a clean folder ``build/flow/TOP`` that is the flow's ``WORK_HOME``, with the flow variant ``lane``. The script reads the RTL from ``rtl/`` at run time and stops after the final report (``6_report``), ahead of the GDS stream and the flow's ``make lvs``. Each top has a ``config.mk`` of its name, its SDC and the shared settings of ``flow/flow.mk``.

The logic clock is divided in a register and leaves it through ``clock_root``, a plain assignment in ``rtl/clock_root.sv`` that Icarus and Verilator simulate. At synthesis the flow reads ``flow/clock_root.v`` in its place, a kit ``sg13g2_buf_4``. The logic clock's generated clock is defined on that buffer's output, because the tree builder stops on a generated clock defined at a register output. A ``PRE_FLOORPLAN_TCL`` marks the buffer ``dont_touch`` so that no repair removes it. The logic clock then drives clock pins and its own output port only, and the tree builder builds one tree each for ``word_clock``, ``logic_clock`` and ``pclk``.

========================================  ==============================  ==================================================================
Setting                                   Value                           Reason
========================================  ==============================  ==================================================================
``SYNTH_HDL_FRONTEND``                    ``slang``                       Yosys' own reader does not take the SystemVerilog of ``rtl/``
``CORNERS``                               ``slow fast``                   the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty, both repaired and reported
``CORE_UTILIZATION``                      45 %                            set by utilisation, so that the floorplan follows the RTL's size
``PLACE_DENSITY``                         0.62
``GPL_TIMING_DRIVEN``,                    0                               placement effort kept low for CPU time; repair follows the tree
``GPL_ROUTABILITY_DRIVEN``
``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``,   1 site                          pin access checks each cell alone, not a group of abutting cells
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
``CTS_CLUSTER_SIZE``                      8                               Liberty's fanout limit of 8 holds on the tree's leaves too
``CTS_BUF_DISTANCE``                      100 um                          the same limit at the root
``MAKE_TRACKS``                           0.48 um in x, 0.42 um in y      the platform's tracks miss the cells' grid on Metal1 to Metal5
``FASTROUTE_TCL``                         layer adjustment 0.3
``SKIP_CTS_REPAIR_TIMING``                1                               ``POST_CTS_TCL`` repairs instead, once the SDC is read again
``HOLD_SLACK_MARGIN``                     0.1 ns                          covers the change from placement estimates to extracted wires
``TNS_END_PERCENT``                       5 %                             the worst path is always repaired
``SKIP_LAST_GASP``                        1                               repair by count, with no open-ended last pass
``SKIP_INCREMENTAL_REPAIR``               1                               see below
``FILL_CELLS``                            ``sg13g2_fill_1`` to ``_8``     decap cells break the kit's rule M1.b
``SKIP_REPORT_METRICS``                   1                               the stock reports are replaced by one report per corner and check
``OR_SEED``                               1                               the detailed router's only seed
``DETAILED_ROUTE_END_ITERATION``          20                              a count, not a time
========================================  ==============================  ==================================================================

The ``POST_CTS_TCL`` (``flow/post_cts.tcl``) sets ``::clock_tree_built``, reads the top's SDC again from ``LANE_SDC_FILE``, repairs setup in at most ``LANE_SETUP_REPAIR_ITERATIONS`` (100) iterations, repairs hold, and legalises. The SDC sets propagated clocks when ``::clock_tree_built`` is set, since the clocks it creates are otherwise ideal again. The repair after global routing is skipped: a far-missed path makes it as long as the routing, and the final report shows whatever is left. The ``POST_FINAL_REPORT_TCL`` (``flow/corner_report.tcl``) writes the worst path of each path group at each corner, for setup and for hold, on the parasitics that the final step extracts, as ``reports/.../6_final_CHECK_CORNER.rpt``. It ends the step there, so the stock report's pictures are not drawn. The flow's threads are set by ``TX_CORES`` (default 1) and ``RX_CORES`` (default 2). ``flow/run.sh`` preloads jemalloc (Debian's ``libjemalloc2``, which ``.ci/run`` installs where it is missing) into every tool of the flow, because openroad's pin access and design-rule checks spend about 40 % of their time in the C library's ``malloc`` and ``free``. The script warns when the library is missing and runs without it.

Clocks
~~~~~~

==================  ========  =========================================================================
Clock               Period    Source
==================  ========  =========================================================================
``word_clock``      4 ns      the ``word_clock`` port, 250 MHz from the TX or RX divider
``logic_clock``     8 ns      generated, divided by 2 from ``word_clock``, at ``logic_clock_root.buffer/X``
``pclk``            10 ns     the ``pclk`` port
==================  ========  =========================================================================

The APB clock is timed at 100 MHz, the fast end of a peripheral bus, so the APB side closes at any slower clock that the client gives it. Every SDC applies an early derate of 0.95 and a late derate of 1.05 (``set derate 0.05``) to cells and nets, and the flow keeps it in the SDC that it writes at each step.

Port budgets
~~~~~~~~~~~~

==========================  ======================================  ==========  ==========  ==========================================================
Ports                       Clock and edge                          Max, ns     Min, ns     Basis
==========================  ======================================  ==========  ==========  ==========================================================
``serializer_word`` (TX)    ``word_clock``, falling                 0.5         0.0         the serializer's word latches close 68 to 129 ps ahead of the falling word clock at the logic's port (``make tx-timing``, fast and slow); the rest is wire to sixteen serializers
``deserializer_word`` (RX)  ``word_clock``, rising                  0.6         0.1         the deserializer's word changes 130 to 190 ps after the rising word clock at fast and 243 to 377 ps at slow
``traffic`` (both)          ``logic_clock`` at the ``logic_clock``  3.0         0.2 (TX),   the client's logic runs on the ``logic_clock`` port, so its delays count from that port (``-reference_pin``)
                            port                                                0.0 (RX)
``delay_code`` (RX)         ``logic_clock``, rising                 4.0         0.0         each code is held for the settle count of 16 clocks before errors are counted
APB inputs and outputs      ``pclk``, rising                        3.0         0.5 in,     3 ns of bus fabric each way leaves 4 ns for the read multiplexer
                                                                                0.0 out
==========================  ======================================  ==========  ==========  ==========================================================

The deserializer figures come from the schematic ``deserializer_2to8`` alone, clocked by ideal 60 ps edges with 20 fF on each output bit, at the fast, slow and typical corners (130 to 190, 243 to 377 and 178 to 257 ps). That run is not a make target. Inputs are driven by ``sg13g2_buf_4`` and outputs carry 10 fF.

Exceptions
~~~~~~~~~~

* ``reset_n`` is a false path. It clears only the synchronisers, which release it in each clock domain.
* The data input of the first flop of every ``synchroniser`` has a maximum delay of one logic period (8 ns) with ``-ignore_clock_latency``, and no hold check.
* The paths from a ``bundle_crossing``'s own hold registers to its destination registers (the RX status and the TX pattern return, ``*.held.hold``) have a maximum delay of one destination period (10 ns into ``pclk``) with ``-ignore_clock_latency``, and no hold check.
* The registers that serve as a crossing's hold (the RX command fields with the command and ``CONTINUE`` registers, and the TX pattern request) have a maximum delay of one logic period into ``logic_clock`` with ``-ignore_clock_latency``, and no hold check. They are refused to writes from the load until the core has taken them.
* The paths from ``paddr``, ``psel`` and ``pwrite`` to ``prdata`` and ``pslverr`` have two APB clocks for setup (and the hold check of the first edge). APB sets them a clock ahead of ``penable``, and the read multiplexer depends on them alone.
* On the RX, the paths from the snapshot registers, the slips, the pass map, the training-clock count and the skew flags to ``prdata`` are false paths.
* On the RX, the paths from the sequencer's live mask to the slip search's registers (``qualified``, ``matched`` and the slips) have two logic clocks for setup. The mask is loaded by a command, and the search reads it only after the settle at the present code, at least 16 logic clocks later. In the clock after a load the search's registers take nothing, since the state has left the search.
* On the RX, the gearboxes load their word only on the word clock edge where ``logic_clock`` falls, so the hold check from the gearbox words into ``logic_clock`` is moved by one word clock (``set_multicycle_path -hold 1 -start``). Without it the timer checks hold against a load on the rising edge of ``logic_clock``, which never happens, and the repair inserts a delay buffer on every word bit.

Results
~~~~~~~

The figures below come from one run of ``flow/run.sh`` on the sources and SDCs of commit 1344c21 (run folder ``build/flow_try4``, ``tx_top`` on one thread beside ``rx_top`` on four, the defaults that CI uses, with the logic bench running beside it), every figure read from the flow's own logs and reports by ``python/pulselane/flowreports.py`` (``python3 benches/flow.py --read-only``). CI's own run is in the README.

======================================================  ==================  ==================
Figure                                                  ``tx_top``          ``rx_top``
======================================================  ==================  ==================
Worst setup slack at slow, ns                           +0.264              +0.114
Worst hold slack at slow, ns                            +0.094              +0.238
Worst setup slack at fast, ns                           +0.981              +2.443
Worst hold slack at fast, ns                            +0.118              +0.096
Violations left after detailed routing                  0                   0
Derate, early and late, %                               5                   5
Cells after synthesis                                   2,812               17,870
Flops after synthesis                                   665                 2,939
Synthesis, wall / CPU s                                 6.4 / 6.2           62.4 / 63.2
Floorplan, wall / CPU s                                 5.3 / 5.3           13.4 / 17.1
Placement, wall / CPU s                                 14.2 / 14.1         66.4 / 106.3
Clock tree and its repair, wall / CPU s                 10.9 / 10.8         33.2 / 51.9
Routing, global and detailed, with fill, wall / CPU s   883.3 / 882.3       1,706.2 / 6,283.9
Final report, wall / CPU s                              7.0 / 7.0           35.6 / 45.6
Whole flow, wall / CPU s                                927.1 / 925.7       1,917.2 / 6,568.1
======================================================  ==================  ==================

The slacks are the worst of every path group in the final reports, on the parasitics extracted after routing, with the 5 % derate. Every group of both tops meets its check at both corners. ``rx_top``'s worst setup at slow is the 250 MHz gearbox stage (``phase`` into ``lanes[2].gearbox.first[0]``, +0.114 ns), and its logic-clock group is at +0.474 ns (``sequencer.choice`` into ``sequencer.target``); the slip search's spread rule, which missed by 0.255 ns in the run before (``build/flow_try3``, sources of 4a19d67, with the rule as a comparison tree), is no longer the worst path of its group. The cell and flop counts are the flow's own synthesis, which counts buffers and the clock root and differs from the counts of the section Size. The run times are longer than in ``build/flow_try3`` (609 and 5,131 CPU s), partly from the logic bench beside it; the times of one run are rough, as the section Run time says.

Run time
~~~~~~~~

CI gives the flow what the transistor benches leave of 8 cores and 30 minutes, so the flow is judged by its CPU time as much as by its wall time. The settings below were measured on ``tx_top``, one run at a time on two threads, in the run folders ``build/speed/NAME``. A screen ran the settings of commit 3f19952 with one setting changed on the make command line, from the stage that the setting acts on, and stopped after the detailed router's first iteration (``-droute_end_iter 0``). Every time is wall / CPU in seconds, read from the time line of each step log and from the router's own ``cpu time`` lines.

==================  ==========================================  ===========  ===========  ===========  ==============================  ===========
Run                 Setting                                     Pin access,  Pin access,  Routing      Violations after each           Whole flow
                                                                global       detailed     iterations   iteration
                                                                routing      routing
==================  ==========================================  ===========  ===========  ===========  ==============================  ===========
``s0_base``         commit 3f19952                              52 / 103     46 / 92      456 / 841    1,228, 460, 440, 12, 0          631 / 1,134
``s1_nopa_i0``      ``-no_pin_access`` (screen)                 52 / 103     none         162 / 313    1,228                           screen
``s2_density50``    ``PLACE_DENSITY`` 0.50 (screen)             56 / 111     none         159 / 300    1,283                           screen
``s3_pad1``         one site of padding, global and detailed    14 / 28      none         142 / 273    1,215                           screen
                    placement (screen)
``s4_layeradj``     layer adjustment 0.6 on Metal2, 0.5 on      49 / 99      none         138 / 263    1,228                           screen
                    Metal3, 0.2 on Metal4 and Metal5 (screen)
``s9_final``        commit 6350641                              5 / 10       none         443 / 847    1,215, 287, 294, 44, 1, 1, 1,   504 / 929
                                                                                                       1, 0
``rx_final``        commit 6350641, ``rx_top`` on three         9 / 26       none         1,042 /      6,479, 2,241, 1,607, 47, 0      crashed
                    threads                                                               3,041
``rx_final2``       commit 7e767ad, ``rx_top`` on three         9 / 26       7 / 21 and   1,226 /      6,479, 2,241, 1,607, 47, 0,     1,604 /
                    threads, from ``rx_final``'s global                      9 / 26       3,557        then 50, 3, 0 after antenna     4,318
                    routing                                                                            repair
==================  ==========================================  ===========  ===========  ===========  ==============================  ===========

Every screen ran the detailed router with ``-no_pin_access``. ``s9_final`` ran commit 6350641 (``-no_pin_access``, jemalloc, one site of padding and no pictures in the final report), and its violations are those after iterations 0 to 6, 10 and 11. The flow keeps all of these settings but ``-no_pin_access``, which crashed the router's second pass on ``rx_top`` (see the design notes, Layout flow). Its detailed routing therefore computes the access points again, at about 5 / 10 s on ``tx_top``.

A profile of pin access alone on one thread (``4_cts.odb`` of ``s0_base``) put about 40 % of its time in the C library's ``malloc`` and ``free``, called from the design-rule checks of the access patterns. With jemalloc preloaded the same pin access took 65 s, against 123 s under the profiler and about 103 CPU s in the flow. The router's first iteration on the padded placement took 217 CPU s with jemalloc against 273 s without, with the same access points and the same violations. Pin access fell by a factor of ten when every cell was padded, because the access patterns of abutting cells are checked together as a group (2,008 groups in ``s0_base``, one cell each in ``s3_pad1``).

The router's results did not change with ``-no_pin_access`` or with jemalloc: ``s1_nopa_i0`` left the 1,228 violations of ``s0_base`` after its first iteration, with the same counts by layer and type, and ``s3_pad1`` and ``s9_final`` left the same 1,215. Neither a lower density nor the layer adjustment moved the first iteration's violations, which are Metal2 shorts and spacing near cell pins. The adjustment changed almost no guide, since global routing has no overflow on any layer. The padding left one Metal3 spacing fault in ``s9_final`` from iteration 4 to iteration 10, and iterations 6 and 11 cost 194 CPU s for it alone (see the design notes, Layout flow). Stopping the final report ahead of its pictures saved 2 to 3 s a top. Routability-driven placement, routing up to TopMetal1, the via-in-pin layers and a lower utilisation have not been measured.

The router's CPU time does not grow with threads. Each iteration of ``s0_base`` took 1.9 to 1.95 times its wall time in CPU on two threads, and the first iteration of ``rx_final`` 2.9 times on three. The CPU time of a run varies by about a fifth with the other work on this machine: ``s1_nopa_i0`` took 313 CPU s for the same first iteration that took 259 s in ``s0_base``, with a profile of pin access running beside it. Violations compare exactly between runs, and times only roughly.

In CI, ``benches/flow.py`` runs ``flow/run.sh`` with its defaults, ``tx_top`` on one thread beside ``rx_top`` on four (``TX_CORES``, ``RX_CORES``), and stops it after 55 minutes. From the runs above the two tops need about 96 CPU minutes together on a machine with light other work (``build/flow_try3``) and 125 beside the logic bench (``build/flow_try4``), nine tenths of it in routing, and ``rx_top`` 25 to 32 minutes of wall time on four threads. The routing iterations of ``rx_top`` (7,849 violations after the first in ``build/flow_try3``, 7,479 in ``build/flow_try4``) are what remains to cut. CI's stage times are in the README.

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
