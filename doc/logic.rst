Logic
=====

The logic is two tops in synthesisable SystemVerilog under ``rtl/``, one module a file: ``tx_top`` on the TX die and ``rx_top`` on the RX die. Each has its own APB register block (see the register map) and nothing joins them but the seventeen data lines and the forwarded clock. Sixteen logical bits travel on seventeen physical bits, physical bit 16 being the spare at the bundle's edge, and a shift repair on each die moves the logical bits past one faulty line. The rules that the logic follows are those of the logic plan.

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
``tx_registers``        TX      APB registers, the pattern and repair crossing, the pattern and repair in use and their return crossing
``pattern_select``      TX      seventeen PRBS7 generators, the alignment pattern and the traffic input, the repair, one registered word a physical bit
``lane_repair_tx``      TX      sixteen logical words and the spare's word onto seventeen physical words, the repaired one held low
``lane_repair_rx``      RX      seventeen physical words onto the sixteen logical bits, one 2:1 multiplexer a bit
``prbs_generator``      TX      PRBS7, sixteen bits a clock, its own seed
``gearbox_tx``          TX      16:8 for one bit
``gearbox_rx``          RX      8:16 for one physical bit
``bit_slip``            RX      64-bit window of three previous words and the current one, output bits ``slip`` to ``slip + 15``
``marker_detector``     RX      one detector for the sixteen bits in a round of 17 clocks, a confirmed marker start a bit within 0 to 47 of its window
``prbs_checker``        RX      self-synchronising PRBS7 check after the slip, a run of eight equal bits is an error; its last seven bits are the checker state
``cross_bit_checker``   RX      one check of every bit's checker state against the lowest live bit's, shared by the sixteen bits
``error_counter``       RX      saturating count of words with an error, held from a snapshot until a clear
``delay_stepper``       RX      applied code one LSB a clock toward its target, settle count only at the target
``code_choice``         RX      code choice on the AND pass map, one code a clock as the sweep produces it
``training_sequencer``  RX      sweep and its record, code choice, slip search, check, re-centring, the repair in use, time-outs, dead flags, training time, reset flag
``rx_registers``        RX      APB registers, command and status crossings, heartbeat and watchdog
======================  ======  ==========================================================================================

Pass maps
---------

The sweep covers the seventeen physical bits with no repair. At the end of each code's window the sequencer records which live bits failed, as five bits: the one bit that failed, 30 for two or more, or 31 for none. The 64 entries (320 flops) and one ever-passed flag a bit replace a map a bit (1,088 flops), and they still give the AND map without any one bit, which is the codes whose entry is 31 or that bit. The training code chooses the repair from them. The sequencer's own pass map and code choice use the map without the spare. A bit that never passes is flagged dead at the end of the sweep, and the sweep then ends in a failure unless the dead bit is the spare. The choice runs as the map is built, so it adds one clock to the sweep. The centre of an even-length run is its lower middle code, and equal runs go to the lower codes. With every code passing, code 31 is chosen and marked estimated.

Repair
------

Both repair multiplexers work on the 125 MHz word, so the gearboxes and the analog slice never see a change of order. On the TX die the multiplexer sits between the pattern select and its word register. Physical bit p carries logical bit p below the repaired bit k, nothing at k, and logical bit p - 1 above it, and the spare carries its own PRBS7 or the alignment pattern in training and is held low in traffic while no bit is repaired. On the RX die the multiplexer sits between the gearboxes and the bit slips, where logical bit b takes physical bit b + 1 when k is b or below. Every multiplexer is a 2:1 between neighbours, so no route crosses the bundle.

The repair in use is a register in each die's logic, reset to none (31) only by that die's ``reset_n``. The TX logic takes a new repair from the pattern crossing only while its pattern is not traffic, and the RX sequencer takes one with a sweep, slip-search, apply-code or check command. The APB registers are holds whose reset value the logic ignores, and each die reads the repair in use back through its return bundle, so a reset of an APB side alone never changes the lines. The spare's line on the RX die has its own PRBS7 checker and error counter without a slip (channel 16), so that the sweep with no repair sees it.

Re-centring
-----------

``RECENTRE`` reuses the sweep's settle and count window. It counts at the applied code first and ends in a failure if any live logical bit fails there. It then steps up one code at a time until a code fails, code 63 passes or ``RX_RECENTRE_SPAN`` codes have passed, goes back to the code below the start and steps down the same way, and applies the centre of the passing run, the lower wall plus half the run rounded down. A side that ends without a failing code makes the centre an estimate. Each code costs one clock of movement, the settle of 16 clocks and the window, 81 clocks at the window of 64, so an eye of 30 codes is re-centred in 2,638 logic clocks (logic case ``recentre_budget``, run ``build/logic24`` on the working tree on top of bf1fc9e). The re-centring has its own time-out, at which the code returns to where it started.

Slip search and check
---------------------

One marker detector serves the sixteen bits in a round of 17 clocks, one slot a bit and an idle slot. In its slot a bit's window is registered in two steps, the oldest word in the slot's own clock, because it leaves the slip's window a clock later, and the three newer words from the slip's registers in the next clock. The detector then matches the marker at starts 0 to 47 of the registered window, the lowest start first, and registers the match. Because 17 is prime to the pattern's period of four clocks, each visit of a bit sees the pattern one clock later than the visit before, and finds its start 16 UI lower, modulo 64 UI. A start of 48 to 63 UI lies outside the window, so a bit's marker is matched on three visits of every four, and a round of 16 would miss a quarter of the bits at every skew.

Each bit keeps a 6-bit start with a seen and a confirmed flag. The kept start is the start in the window of the clock before, and it moves down one word each clock, modulo 64 UI, so it reads as the present start at any clock. A visit that matches the start that the kept one predicts confirms it. A visit that matches another start replaces the kept one and clears the confirmation. A visit without a match keeps the start when the prediction lies in 48 to 63 UI and clears both flags otherwise. A bit is found when its start is confirmed and lies in 0 to 47 UI. The found flags and the starts that the sequencer reads are registered, because the spread rule behind them is the longest logic-clock path, and a start of 48 to 63 UI reads as 32 to 47 UI, so a slip never leaves the slip range. The flags are cleared outside the slip search, so a search starts afresh after every settle. Each marker is confirmed on the second or third visit of its bit, within 55 clocks of the search's start.

A snapshot qualifies when every live marker is found and no two starts are 32 UI or more apart. Two starts can only be that far apart when one lies in 0 to 15 and the other in 32 to 47 at the same place in its word or later, so the sequencer finds the earliest place among the first group and compares every start of the second group with it. The slips are written from a qualifying snapshot and kept when the snapshot four clocks later gives the same starts. The starts are taken modulo the 64 UI pattern, so a spread of exactly 32 UI never qualifies and ends on the time-out with ``SPREAD``. Two groups of bits 33 to 63 UI apart qualify with the lagging group a pattern period (four words) off, the search ends with ``DONE``, and the cross-bit check reports that group in ``RX_SKEW``.

The cross-bit check visits one bit a clock. The reference is loaded from the lowest live bit's checker state and advanced 24 PRBS7 steps at each later visit of the round, a fixed 7 x 7 XOR network. After a settle of four clocks it runs four rounds of sixteen clocks, and a live bit that never matched is left in ``RX_SKEW``. When no bit is skewed, the check then counts one window on PRBS7, and an error on any live bit in it sets ``ERRORS``. The check and the slip search run on the logical bits, after the repair.

Crossings
---------

A command written to the RX die carries the live mask, the count window, the three time-outs, the manual code, the repair and the re-centring span. These APB registers are themselves the command crossing's hold: they are refused to writes while ``PENDING`` is set, and the logic copies them in the clock in which it takes the command, so the crossing keeps no register of its own on either side. The status, the target and applied codes, the dead flags and the repair in use return in another bundle, sent again whenever the previous one has been taken. ``PENDING`` counts two status bundles from the clock in which the command crossing turns idle. The core sends a bundle only after the previous one was acknowledged, so the second was sent after the take, and a status that does not yet reflect a command is never read as its result. Progress events between two status bundles toggle the heartbeat once, so the watchdog cannot miss a heartbeat whatever the ratio of the two clocks.

On the TX die the written pattern and repair cross to the logic clock in one bundle, and the pattern and repair in use with the ``RESET`` flag return the other way. ``TX_PATTERN`` and ``TX_REPAIR`` read the returned values. The hold of the crossing resets to codes that the logic ignores (pattern 3, repair 30), so an APB reset alone never changes the lines. After an APB reset the written pattern is taken from the returns, up to the second one after the crossing is idle, since the first may have been sent before a take that the reset interrupted.

A crossing's destination ignores requests for four clocks after its own reset, so that a bundle sent before a reset of one side alone is not taken twice. The holds of both return crossings reset to the logic's own reset state (idle with ``RESET`` on the RX, PRBS7 with ``RESET`` on the TX), because a reset of the logic alone can hand that hold to the APB side.

The training time is copied into its register on the clock that takes a ``SNAPSHOT`` command. The error counters stop on that clock and hold their counts until a ``CLEAR_ERRORS`` command zeroes them and starts them again, so the counts themselves are the snapshot, and a count read while the counters run is not defined. The slips, ``RX_SKEW``, the sweep's record and the re-centring walls change only during their phase. The APB read multiplexer reads these logic-clock registers directly, and they are stable whenever the status says they may be read.

Timing exceptions for synthesis and layout:

* the data input of the first flop of every ``synchroniser`` instance is asynchronous;
* the hold registers of ``bundle_crossing``, and the registers that serve as a crossing's hold (the RX command fields and command register, the TX pattern request), are read by the destination clock at least one destination clock after they are loaded, and can be given a maximum delay of one destination period;
* the paths from the error counters, the training-time register, the slips, ``RX_SKEW``, the sweep's record and the re-centring walls (logic clock) to ``prdata`` (APB clock) are static when read.

Size
----

``make logic-size`` (``python/pulselane/logicsize.py``, run folder ``build/logic_size``) reads each top's sources as the flow does, with ``flow/clock_root.v`` in place of ``rtl/clock_root.sv``, into Yosys 0.69 with ``read_slang`` and the hierarchy kept. It then runs ``synth``, ``dfflibmap`` and ``abc`` on the kit's typical Liberty file (``sg13g2_stdcell_typ_1p20V_25C.lib``) and sums each module's cells and flops over its instances. A flop is any Liberty cell with an ``ff`` or ``latch`` group. No logic is shared across module boundaries, so the totals differ from those of the flow's own synthesis, which flattens the design and adds buffers (section Layout flow).

The table gives ``rx_top`` for the sources of commit 577a898 and for those of 2e433c7, both from one run of ``make logic-size``.

======================  =========  ==========  ==========  =========  ==========  ==========
Module                  577a898                            2e433c7     
----------------------  ---------------------------------  ---------------------------------
\                       instances  cells       flops       instances  cells       flops
======================  =========  ==========  ==========  =========  ==========  ==========
``marker_detector``     16         2,976       224         1          1,823       266
``training_sequencer``  1          2,850       374         1          2,865       375
``bit_slip``            16         2,608       1,024       16         2,608       1,024
``error_counter``       16         1,792       512         16         1,158       256
``prbs_checker``        16         1,552       128         16         1,552       128
``rx_registers``        1          936         114         1          931         114
``gearbox_rx``          16         768         384         16         768         384
``code_choice``         1          395         40          1          395         40
``cross_bit_checker``   1          380         31          1          381         31
``bundle_crossing``     2          182         84          2          182         84
``delay_stepper``       1          83          11          1          83          11
``synchroniser``        6          12          12          6          12          12
``rx_top``              1          4           2           1          4           2
``clock_root``          1          1           0           1          1           0
Total                              14,539      2,940                  12,763      2,727
======================  =========  ==========  ==========  =========  ==========  ==========

``tx_top`` is the same in both (2,062 cells and 665 flops, 968 and 258 of them in ``pattern_select``). The count of a module whose logic is unchanged can move by a few per cent when other sources change, because ``abc`` maps each module afresh, so small differences mean nothing.

The shared marker detector takes 1,823 cells against 2,976 for sixteen, although it has 42 more flops: 79 for the registered window, 5 for the slot and 10 for its two delayed copies, 12 for the match and its slot, and 160 for the kept starts, their flags and the registered found flags and starts. Its selection reads the slip's own registers, so no copy of a window is kept a bit. The error counters have no snapshot registers (256 flops and the 16-bit load of each in the sources of 577a898), because the held count is read in their place. Every per-bit register is used. The three previous words of the window are read by slips of 0 to 47 and by the detector, the slipped word is the registered traffic output, and the checker's last seven bits are its state for the cross-bit check.

The measures that save flops are the slips serving as the slip search's candidate (80 flops), the command fields serving as the command crossing's hold with no copy at its destination (136 flops), the error counts serving as their own snapshots (256 flops), one marker detector and one cross-bit checker for all sixteen bits. The 48-way slip multiplexer is written as six shift stages, each only as wide as the stages after it need, which halves it against a part-select.

Layout flow
-----------

Both tops are taken through the stock OpenROAD flow of ``$FLOW_HOME`` on ihp-sg13g2 by ``flow/run.sh`` (``make flow``), side by side, each from a clean folder ``build/flow/TOP`` that is the flow's ``WORK_HOME``, with the flow variant ``lane``. The script reads the RTL from ``rtl/`` at run time and stops after the final report (``6_report``), ahead of the GDS stream and the flow's ``make lvs``. Each top has a ``config.mk`` of its name, its SDC and the shared settings of ``flow/flow.mk``.

The logic clock is divided in a register and leaves it through ``clock_root``, a plain assignment in ``rtl/clock_root.sv`` that Icarus and Verilator simulate. At synthesis the flow reads ``flow/clock_root.v`` in its place, a kit ``sg13g2_buf_4``. The logic clock's generated clock is defined on that buffer's output, because the tree builder stops on a generated clock defined at a register output. A ``PRE_FLOORPLAN_TCL`` marks the buffer ``dont_touch`` so that no repair removes it. The logic clock then drives clock pins and its own output port only, and the tree builder builds one tree each for ``word_clock``, ``logic_clock`` and ``pclk``.

========================================  ==============================  ==================================================================
Setting                                   Value                           Reason
========================================  ==============================  ==================================================================
``SYNTH_HDL_FRONTEND``                    ``slang``                       Yosys' own reader does not take the SystemVerilog of ``rtl/``
``CORNERS``                               ``slow fast``                   the kit's 1.08 V, 125 C and 1.32 V, -40 C Liberty, both repaired and reported
``CORE_UTILIZATION``                      30 %                            the detailed router's passes over the whole design take less CPU time than at 45 % (see Run time)
``PLACE_DENSITY``                         0.41                            in the same ratio to the utilisation as 0.62 to 45 %
``GPL_TIMING_DRIVEN``,                    0                               placement effort kept low for CPU time; repair follows the tree
``GPL_ROUTABILITY_DRIVEN``
``CELL_PAD_IN_SITES_GLOBAL_PLACEMENT``,   1 site                          pin access checks each cell alone, not a group of abutting cells
``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``
``BUFFER_PORTS_ARGS`` (``tx_top``)        ``-buffer_cell sg13g2_buf_8``   the serializer words drive the SDC's 166 fF, and the setup repair leaves the default ``sg13g2_buf_1`` in place
``CTS_CLUSTER_SIZE``                      8                               Liberty's fanout limit of 8 holds on the tree's leaves too
``CTS_BUF_DISTANCE``                      100 um                          the same limit at the root
``MAKE_TRACKS``                           0.48 um in x, 0.42 um in y      the platform's tracks miss the cells' grid on Metal1 to Metal5
``FASTROUTE_TCL``                         layer adjustment 0.3
``SKIP_CTS_REPAIR_TIMING``                1                               ``POST_CTS_TCL`` repairs instead, once the SDC is read again
``HOLD_SLACK_MARGIN``                     0.1 ns                          covers the change from placement estimates to extracted wires
``TNS_END_PERCENT``                       5 %                             the worst path is always repaired
``LANE_SETUP_SLACK_MARGIN``               0.2 ns                          the setup repair after the tree aims past zero, to leave room for the routed wires
``SKIP_INCREMENTAL_REPAIR``               1                               see below
``FILL_CELLS``                            ``sg13g2_fill_1`` to ``_8``     decap cells break the kit's rule M1.b
``SKIP_REPORT_METRICS``                   1                               the stock reports are replaced by one report per corner and check
``OR_SEED``                               1                               the detailed router's only seed
``DETAILED_ROUTE_END_ITERATION``          20                              a count, not a time
========================================  ==============================  ==================================================================

The ``POST_CTS_TCL`` (``flow/post_cts.tcl``) sets ``::clock_tree_built``, reads the top's SDC again from ``LANE_SDC_FILE``, repairs setup in at most ``LANE_SETUP_REPAIR_ITERATIONS`` (100) iterations toward ``LANE_SETUP_SLACK_MARGIN`` (0.2 ns) of slack with the repair's final sizing pass, repairs hold with the stock setup margin of zero, and legalises. With a target of zero and no final pass, the setup repair of ``rx_top`` stopped after six iterations at -0.315 ns on the sequencer's paths, and the final pass alone reached +0.02 ns on the same database (``build/flow24/analysis``). The SDC sets propagated clocks when ``::clock_tree_built`` is set, since the clocks it creates are otherwise ideal again. The repair after global routing is skipped: a far-missed path makes it as long as the routing, and the final report shows whatever is left. The ``POST_FINAL_REPORT_TCL`` (``flow/corner_report.tcl``) writes the worst path of each path group at each corner, for setup and for hold, on the parasitics that the final step extracts, as ``reports/.../6_final_CHECK_CORNER.rpt``. It ends the step there, so the stock report's pictures are not drawn. ``flow/run.sh`` preloads jemalloc (Debian's ``libjemalloc2``, which ``.ci/run`` installs where it is missing) into every tool of the flow, because openroad's pin access and design-rule checks spend about 40 % of their time in the C library's ``malloc`` and ``free``. The script warns when the library is missing and runs without it.

The flow's threads are set by ``TX_CORES`` (default 1) and ``RX_CORES`` (default 8). ``rx_top`` has six times the cells of ``tx_top`` and its routing ends the run, so it is given every core of the machine. The router's CPU time does not grow with its threads, so the extra threads cost nothing where the cores are busy with other work and shorten the run where they are free.

At 30 % the core of ``rx_top`` is 937,798 um2 and that of ``tx_top`` 180,250 um2, against 624,937 um2 and 119,540 um2 at 45 % (floorplan logs of ``build/flow_try5`` and ``build/flow_screen``). The word clock reaches the ``tx_top`` gearbox flops 0.77 ns after its port at slow, and that latency is part of every path to the serializer words.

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
``serializer_word`` (TX)    ``word_clock``, falling                 0.412       0.002       the serializer's setup at slow with 159 ps of route into its pin, and its hold at slow with none; 0.166 pF of load, the route and the pin (``make word-timing``)
``deserializer_word`` (RX)  ``word_clock``, rising                  0.570       0.123       the deserializer's word through 928 um of route at slow, and with no route at fast; input transitions 0.603 and 0.032 ns (``make word-timing``)
``traffic`` (both)          ``logic_clock`` at the ``logic_clock``  3.0         0.2 (TX),   the client's logic runs on the ``logic_clock`` port, so its delays count from that port (``-reference_pin``)
                            port                                                0.0 (RX)
``delay_code`` (RX)         ``logic_clock``, rising                 4.0         0.0         each code is held for the settle count of 16 clocks before errors are counted
APB inputs and outputs      ``pclk``, rising                        3.0         0.5 in,     3 ns of bus fabric each way leaves 4 ns for the read multiplexer
                                                                                0.0 out
==========================  ======================================  ==========  ==========  ==========================================================

The word ports' figures come from ``make word-timing`` on the slice's own clock blocks at three corners, with 928 um of Metal2 and Metal3 estimated for the route to the farthest of the seventeen serializers or deserializers (Bench results, Word port timing). Other inputs are driven by ``sg13g2_buf_4``, and other outputs carry 10 fF.

Exceptions
~~~~~~~~~~

* ``reset_n`` is a false path. It clears only the synchronisers, which release it in each clock domain.
* The data input of the first flop of every ``synchroniser`` has a maximum delay of one logic period (8 ns) with ``-ignore_clock_latency``, and no hold check.
* The paths from a ``bundle_crossing``'s own hold registers to its destination registers (the RX status and the TX pattern return, ``*.held.hold``) have a maximum delay of one destination period (10 ns into ``pclk``) with ``-ignore_clock_latency``, and no hold check.
* The registers that serve as a crossing's hold (the RX command fields with the command and ``CONTINUE`` registers, and the TX pattern request) have a maximum delay of one logic period into ``logic_clock`` with ``-ignore_clock_latency``, and no hold check. They are refused to writes from the load until the core has taken them.
* The paths from ``paddr``, ``psel`` and ``pwrite`` to ``prdata`` and ``pslverr`` have two APB clocks for setup (and the hold check of the first edge). APB sets them a clock ahead of ``penable``, and the read multiplexer depends on them alone.
* On the RX, the paths from the error counters (``count_snapshot``), the slips, the sweep's record, the re-centring walls, the training-clock count and the skew flags to ``prdata`` are false paths. Synthesis names some of these flops after the net they drive, so the SDC takes each flop by its own name or as the driver of a net of that name, and a flop that neither name matches stays timed.
* On the RX, the paths from the sequencer's live mask to the slip search's registers (``qualified``, ``matched`` and the slips) have two logic clocks for setup. The mask is loaded by a command, and the search reads it only after the settle at the present code, at least 16 logic clocks later. In the clock after a load the search's registers take nothing, since the state has left the search.
* On the RX, the gearboxes load their word only on the word clock edge where ``logic_clock`` falls, so the hold check from the gearbox words into ``logic_clock`` is moved by one word clock (``set_multicycle_path -hold 1 -start``). Without it the timer checks hold against a load on the rising edge of ``logic_clock``, which never happens, and the repair inserts a delay buffer on every word bit.

Results
~~~~~~~

The figures below come from ``flow/run.sh`` on the RTL of commit 2e433c7 and the SDCs before their last change (below), read from the flow's own logs and reports by ``python/pulselane/flowreports.py`` (``python3 benches/flow.py --read-only``), with other work on the machine throughout (a load of 9 to 13 on its 8 cores). ``rx_top`` is from the run in ``build/flow_try5``, on eight threads beside ``tx_top`` on one. ``tx_top`` is from ``build/flow_try5_tx``, the same sources with ``BUFFER_PORTS_ARGS`` added to ``flow/tx_top/config.mk``, on two threads. That setting applies to ``tx_top`` alone. Every figure is from the extracted layout of the flow's final step.

======================================================  ==================  ==================
Figure                                                  ``tx_top``          ``rx_top``
======================================================  ==================  ==================
Worst setup slack at slow, ns                           +0.139              +0.157
Worst hold slack at slow, ns                            +0.287              +0.202
Worst setup slack at fast, ns                           +0.990              +2.280
Worst hold slack at fast, ns                            +0.121              +0.101
Violations left after detailed routing                  0                   0
Derate, early and late, %                               5                   5
Cells after synthesis                                   2,812               16,325
Flops after synthesis                                   665                 2,726
Synthesis, wall / CPU s                                 6.6 / 6.4           53.1 / 54.3
Floorplan, wall / CPU s                                 6.0 / 6.4           10.7 / 13.6
Placement, wall / CPU s                                 13.0 / 16.1         122.7 / 310.6
Clock tree and its repair, wall / CPU s                 11.1 / 13.2         31.9 / 46.2
Routing, global and detailed, with fill, wall / CPU s   456.2 / 863.0       1,622.4 / 5,835.4
Final report, wall / CPU s                              14.0 / 15.5         56.5 / 67.0
Whole flow, wall / CPU s                                506.9 / 920.6       1,897.3 / 6,327.1
======================================================  ==================  ==================

The slacks are the worst of every path group in the final reports, on the parasitics extracted after routing, with the 5 % derate. Every group of both tops meets its check at both corners. The worst setup of ``tx_top`` at slow is a gearbox byte into the serializer words (``gearboxes[5].gearbox.byte_out[7]`` to ``serializer_word[47]``, +0.139 ns), and that of ``rx_top`` the deserializer words into the gearboxes (``lanes[0].gearbox.word[2]``, +0.157 ns). The worst holds are the synchronisers' second flops, and on ``rx_top`` at fast the slip selector (``lanes[5].selector.before_previous[5]``). The cell and flop counts are the flow's own synthesis, which counts buffers and the clock root and differs from the counts of the section Size.

With the port buffers of the stock flow, ``sg13g2_buf_1``, the same sources left ``tx_top`` at -0.265 ns of setup at slow (``build/flow_try5``, ``gearboxes[11].gearbox.byte_out[4]`` to ``serializer_word[92]``): the buffer took 0.81 ns into 158 fF, with a slew of 0.99 ns. The repair after the tree worked on 6 of the 128 failing ports (``TNS_END_PERCENT``) and left the buffer of its worst port, ``serializer_word[96]``, an ``sg13g2_buf_1``. An ``sg13g2_buf_8`` in its place gave +0.227 ns on the placement estimate of the same database.

The detailed router of ``rx_top`` took 5,734 CPU s and 1,585 s of wall time. Its first pass took 4,358 / 1,226 s with 8,858, 3,357, 3,018, 74 and 0 violations after its iterations. The antenna repair then inserted 45 diodes and one more, and each insertion ran the router again, at 550 and 558 CPU s. With the other work on the machine, its eight threads ran on 3.6 cores on average.

``build/flow_try5`` ran with input delays of 0.770 and 0.078 ns on ``deserializer_word``, taken through 200 um of route from a deserializer whose flops drove the route themselves. ``rx_top.sdc`` gives 0.570 and 0.123 ns with input transitions of 0.603 and 0.032 ns, from the deserializer with its output drivers through 928 um (Port budgets), and the flow in CI runs with it.

Run time
~~~~~~~~

CI starts the flow at the same time as the other benches on 8 cores, and the routing of ``rx_top`` is the tail of its run, so the flow is judged by its CPU time as much as by its wall time. The settings below were measured on ``tx_top``, on the sources and settings of commit 577a898 with one setting changed on the make command line, in the run folders ``build/flow_screen/NAME``. Each run started from the stage that its setting acts on, with the results of ``base`` before it, and ran on one thread with up to two other screens and other work beside it. A run that was worse than ``base`` after iteration 0 was stopped there. Every time is wall / CPU in seconds, from the router's ``cpu time`` lines and the time line of each step log, and routing is global and detailed routing with fill.

================  ==========================================  ============  =================  ==============  ============  =============================  ===================================
Run               Setting                                     Started at    Violations after   Iteration 0     Routing       Violations after each          Slack, setup and hold at slow,
                                                                            iteration 0                                      iteration                      setup and hold at fast, ns
================  ==========================================  ============  =================  ==============  ============  =============================  ===================================
``base``          commit 577a898 (45 %, 0.62, one site)       synthesis     1,080              424 / 265       1,337 / 898   1,080, 268, 215, 0             +0.264, +0.094, +0.981, +0.118
``base_again``    the same                                    clock tree    1,080              293 / 280       954 / 927     1,080, 268, 215, 0             +0.264, +0.094, +0.981, +0.118
``via_in_pin``    ``VIA_IN_PIN_MIN_LAYER`` and                clock tree    1,248              501 / 318       stopped       1,248                          none
                  ``VIA_IN_PIN_MAX_LAYER`` Metal1
``via_gen``       ``DISABLE_VIA_GEN`` 1                       clock tree    1,080              301 / 281       stopped       1,080                          none
``top_metal1``    ``MAX_ROUTING_LAYER`` TopMetal1             floorplan     1,143              307 / 293       stopped       1,143                          none
``routability``   ``GPL_ROUTABILITY_DRIVEN`` 1                placement     1,080              271 / 265       stopped       1,080                          none
``pad2``          two sites of padding                        placement     1,178              437 / 329       stopped       1,178, 267                     none
``util35``        ``CORE_UTILIZATION`` 35 %, density 0.48     floorplan     1,041              198 / 192       892 / 858     1,041, 203, 103, 2, then 1     +0.167, +0.058, +0.947, +0.121
                                                                                                                             six times, 0
``util30``        ``CORE_UTILIZATION`` 30 %, density 0.41     floorplan     996                166 / 164       805 / 797     996, 207, 122, then 1 six      +0.134, +0.035, +0.926, +0.114
                                                                                                                             times, 0, then 2, 0 after
                                                                                                                             antenna repair
``util25``        ``CORE_UTILIZATION`` 25 %, density 0.34     floorplan     956                123 / 123       664 / 662     956, 161, 108, then 1 nine     +0.157, -0.005, +0.932, +0.092
                                                                                                                             times, 0
================  ==========================================  ============  =================  ==============  ============  =============================  ===================================

The violations after iteration 0 are Metal2 shorts and spacing near cell pins in every run, and their counts compare exactly between runs. In ``base`` they are 369 Metal2 shorts, 249 Metal2 spacing faults, 58 Metal3 shorts and 395 rechecks. Forcing vias inside Metal1 pins, routing up to TopMetal1 and two sites of padding each added 60 to 170 violations and 5 to 25 % CPU time to iteration 0. The via generator is not used by the router on this kit, so disabling it changed nothing. Routability-driven placement found the global congestion (0.71) below its target of 1.01 and left the placement as it was, since global routing has no overflow on any layer.

A lower utilisation cut both the violations after iteration 0 and the CPU time of the router's passes over the whole design (iterations 0 to 2). At 35, 30 and 25 % the violations fell by 4, 8 and 11 % and the CPU time of those three iterations by 36, 49 and 59 % (504, 407 and 328 s against 793 s in ``base_again``). Each left one fault that lasted six to nine further iterations, at up to 90 CPU s an iteration, so the whole routing took 7, 14 and 29 % less CPU time. The lower utilisation also lengthened the paths, and 25 % missed hold at slow by 5 ps. The flow keeps 30 %.

The same change was measured on ``rx_top``, on one thread and stopped after iteration 0, in ``build/flow_screen/rx_util45``, ``rx_util30`` and ``rx_new_util45``. The first two ran the sources of 577a898 (17,870 cells), the third the sources of ``build/flow_try5`` (16,325 cells), whose iteration 0 at 30 % is in the section Results.

=================  ================  ===========  ===============================  =============  ==================
Run                Sources           Utilisation  Violations after iteration 0,    Iteration 0    Wire after
                                                  Metal2 shorts and spacing        wall / CPU s   iteration 0, mm
=================  ================  ===========  ===============================  =============  ==================
``rx_util45``      577a898           45 %         7,479 (2,701, 1,859)             1,602 / 1,600  973
``rx_util30``      577a898           30 %         7,193 (2,718, 1,646)             1,154 / 1,152  1,172
``rx_new_util45``  ``flow_try5``     45 %         9,025 (3,880, 1,905)             2,033 / 2,026  1,183
``flow_try5``      ``flow_try5``     30 %         8,858 (3,724, 1,697)             384 / 1,483    1,409
                   (eight threads)
=================  ================  ===========  ===============================  =============  ==================

``rx_util45`` left exactly the violations of ``build/flow_try4`` on four threads. At 30 % iteration 0 took 28 % less CPU time on the sources of 577a898 and 27 % less on those of ``build/flow_try5``, the latter on eight threads against one, and left 4 and 2 % fewer violations.

The router's CPU time does not grow with threads, and it varies between runs of the same iteration with the other work on the machine: iteration 0 of ``base`` took 424 / 265 s and that of ``base_again`` 293 / 280 s. Violations compare exactly between runs and between thread counts, and times only roughly.

In CI, ``benches/flow.py`` runs ``flow/run.sh`` with its defaults, ``tx_top`` on one thread beside ``rx_top`` on eight (``TX_CORES``, ``RX_CORES``), and stops it after 55 minutes. In ``build/flow_try5`` the two tops took 32 minutes of wall time and 7,207 CPU s together (``time`` of ``flow/run.sh``), nine tenths of it in the routing of ``rx_top``. Its 8,858 violations after iteration 0 are 0.54 a cell, against 0.42 a cell (7,479 of 17,870) for the sources of 577a898 at 45 %, and its detailed routing took 0.35 CPU s a cell, against 0.33 s (5,901 s) in CI's run ``signoff`` of 646f433. The sources of ``build/flow_try5`` leave 21 % more violations and 22 % more wire than those of 577a898 at the same utilisation, with 9 % fewer cells. The antenna repair's two further passes of the router cost a fifth of its CPU time. In the sign-off run of 2e433c7, with the present SDCs and beside every other run of the lane's configuration, ``rx_top`` took 1,960 s of wall time and 6,073 CPU s (routing 1,676 s and 5,581 CPU s) and ``tx_top`` 856 CPU s, with the slacks of the README's results; the worst setup of ``rx_top`` at slow there is the 250 MHz gearbox stage (``phase`` into ``lanes[0].gearbox.word[2]``, +0.038 ns). CI's stage times are in the README.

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
                    bit errors, error counters, their hold from a snapshot until a clear, and the training time
``spread``          spreads of 0 to 31 UI between two groups of bits, either group leading, at all sixteen offsets,
                    each aligned to one word; a spread of 32 UI ending on ``SPREAD``; spreads of 33 and 48 UI
                    ending with ``DONE`` and a skew error from the cross-bit check
``marker``          the slip search at both start phases of the RX divider, with every bit at each skew of 0 to
                    63 UI and with each bit one UI after the one before, every bit found and aligned to one word
``one_side``        a reset of the RX logic or the RX APB side during a sweep, a slip search and traffic, of the RX
                    logic between the slip search and the check, of the TX logic and the TX APB side during traffic,
                    each followed by a command or pattern write that must be taken and end
``check``           the cross-bit check on a clean link, with a bit one UI early, one word late and two words late,
                    with bit 0 dead; ``ABORT`` of a running sweep; ``PENDING`` with APB clocks of 3 to 7 ns
``firmware``        ``pl_train`` on both tops in Verilator, healthy and with a stuck bit, a dead clock, a bit 40 UI
                    late, a spread of 32 UI, a core reset of either die during training and the pattern read-back
==================  ==================================================================================================

The unit benches ``tx_pattern``, ``code_choice``, ``bit_slip`` (every slip 0 to 47), ``sequencer``, ``code_crossing`` and ``watchdog`` test their modules alone. A planted fault (``tests/cases/logic_fault_settle_at_step.patch``, a settle count that starts at the step) is caught by the case ``sequencer_settle_from_63``. Sign-off plants it in a copy and runs the sequencer's bench alone (``python3 benches/logic.py --only sequencer``, which prints no figures and exits non-zero on a failed case), about a second against the whole bench's minutes.

The figures below come from one run of ``python3 benches/logic.py --jobs 2`` on the sources of 2e433c7 (run folder ``build/logic_final``). The training times are those of the link model (``normal`` and ``slip_window`` on ``tests/cases/model_clean.par``) and of the ``link`` bench over ideal lines.

=============================================================  ==========
Figure                                                         Value
=============================================================  ==========
Cases                                                          181
Failures                                                       0
``reset_unknowns``                                             0
``dead_lane_flag``                                             1
Training time, model case ``normal``, logic clocks             17,796
Training time, model case ``slip_window``, logic clocks        5,511 to 5,516
Training time, case ``link_training_clocks``, logic clocks     2,340
=============================================================  ==========

With the round cut to 16 slots (``LAST_SLOT`` of 15 in a copy of ``rtl/``, run folder ``build/logic_16_slots``), both divider-phase cases of the ``marker`` bench fail in all 128 of their slip searches, each ending on the time-out with four bits flagged dead (bits 1, 5, 9 and 13 at a common skew of 0 UI).
