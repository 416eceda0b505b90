Registers
=========

Each die has its own APB port with 32-bit registers at word-aligned byte addresses. Every access completes in one access phase (``pready`` is tied high). An access to an unmapped or unaligned address, a write to a read-only register, a refused command, a refused write of a command field and a refused pattern all return ``pslverr``, and a refused write changes nothing. The C names are those of the training code's header.

TX die (``tx_top``)
-------------------

===========  ================  ======  ==========  ===========  ============================================================
Address      Name              Access  Bits        Reset        Meaning
===========  ================  ======  ==========  ===========  ============================================================
0x000        ``TX_ID``         RO      31:0        0x504C5458   identifies the TX register block
0x004        ``TX_PATTERN``    RW      1:0         1            read: the pattern in use at the TX logic; write: the pattern to send, 0 traffic, 1 PRBS7, 2 alignment; 3 is refused
\                                      2           0            write only: ``CLEAR_RESET``, clears ``RESET`` when the pattern is taken
0x008        ``TX_STATUS``     RO      0           1            ``PENDING``: the pattern or repair written is not yet known to be in use
\                                      1           1            ``RESET``: the TX logic has been reset since the last write with ``CLEAR_RESET``
0x00C        ``TX_REPAIR``     RW      4:0         31           read: the repair in use at the TX logic; write: the physical bit to repair, 0 to 16, or 31 for none; refused in traffic and for 17 to 30
===========  ================  ======  ==========  ===========  ============================================================

The pattern and the repair reach the logic clock domain through one hold-and-toggle handshake, so every bit of the select changes on the same logic clock, and the pattern and repair in use return to the APB side through a second handshake, sent again whenever the previous return has been taken. ``PENDING`` is set while the first handshake is busy, until two returns have arrived since it turned idle, and while the pattern or repair in use differs from the one written. A pattern or repair write is refused while ``PENDING`` is set. A repair write is also refused while the pattern in use is traffic, and the logic takes a repair only while its pattern is not traffic, so the lines are never reordered under traffic.

The TX die drives seventeen physical bits, 0 to 16, for the sixteen logical bits of ``traffic``, and physical bit 16 is the spare at the bundle's edge. With physical bit k repaired, logical bits below k stay on their own bit, logical bits k to 15 move up by one, and bit k is held low. With no repair the spare sends its own PRBS7 and the alignment pattern in training, and is held low in traffic.

A reset of the TX logic (``reset_n``) restores PRBS7 with no repair and sets ``RESET``. Once two returns show it, the APB side sends the repair and the pattern written last again by itself, without ``CLEAR_RESET``. The logic takes the repair first, while it is still on PRBS7, so the lines return to that repair and pattern, and ``RESET`` stays set until the next training clears it. Because the reset also restarts the logic clock divider, the byte order of the gearbox can change and the link must be trained again. After a reset of the APB side alone (``presetn``), ``PENDING`` is set until two returns have arrived, the pattern and repair written are taken from those returns, and neither changes on the lines.

PRBS7 uses the polynomial x^7 + x^6 + 1 with one seed per bit (bit 0 has 0x7F, and each next bit starts eight steps further on). The spare's seed, 0x7E, is 128 steps on from bit 0's. The alignment pattern repeats a marker word (0xFF35) and three fill words (0x3324), 64 UI in all, bit 0 of each word first. Every bit sends it in step.

RX die (``rx_top``)
-------------------

===========  ========================  ======  ==========  ===========  ========================================================================
Address      Name                      Access  Bits        Reset        Meaning
===========  ========================  ======  ==========  ===========  ========================================================================
0x000        ``RX_ID``                 RO      31:0        0x504C5258   identifies the RX register block
0x004        ``RX_CONTROL``            WO      3:0         0            command (table below); reads 0
\                                              4           0            ``CONTINUE``, taken with a sweep
0x008        ``RX_STATUS``             RO      12:0        0x401        status (table below)
0x00C        ``RX_LIVE``               RW      16:0        0x1FFFF      channels to train or check; taken with each phase command
0x010        ``RX_WINDOW``             RW      9:0         256          count window of each code in logic clocks; 0 is stored as 1, above 512 as 512
0x014        ``RX_SWEEP_TIMEOUT``      RW      15:0        40000        sweep time-out in logic clocks; 0 times out at once
0x018        ``RX_SLIP_TIMEOUT``       RW      15:0        512          slip-search time-out in logic clocks; 0 times out at once
0x01C        ``RX_WATCHDOG_LIMIT``     RW      19:0        4096         APB clocks without RX progress before ``WATCHDOG`` is set
0x020        ``RX_MANUAL_CODE``        RW      5:0         0            code taken by the apply-code command
0x024        ``RX_CODE``               RO      5:0         0            target code (the chosen code after a sweep)
\                                              13:8        0            applied code at the delay line
0x028        ``RX_DEAD``               RO      16:0        0            physical bits flagged dead (never passed in the sweep, or the line of a logical bit with no marker before the slip time-out)
0x02C        ``RX_PASS_MAP_LOW``       RO      31:0        0            AND map of live channels 0 to 15 from the sweep's record, codes 0 to 31 (bit n is code n)
0x030        ``RX_PASS_MAP_HIGH``      RO      31:0        0            the same, codes 32 to 63
0x034        ``RX_TRAINING_CLOCKS``    RO      16:0        0            training time in logic clocks, saturating; snapshot, or the time of the last re-centring
0x038        ``RX_SKEW``               RO      15:0        0            logical bits that the cross-bit check found off the common word
0x03C        ``RX_REPAIR``             RW      4:0         31           read: the repair in use at the RX logic (31 after ``reset_n``); write: the repair the next training command takes, 0 to 16, 31 for none, 30 to keep the one in use (the written field's reset value); 17 to 29 refused
0x040        ``RX_RECENTRE_SPAN``      RW      5:0         24           passing codes a re-centring steps on each side, at most
0x044        ``RX_RECENTRE_TIMEOUT``   RW      15:0        8000         re-centring time-out in logic clocks
0x048        ``RX_RECENTRE_WALLS``     RO      5:0         0            lowest passing code of the last re-centring
\                                              13:8        0            highest passing code of the last re-centring
0x080 + 4b   ``RX_SLIP(b)``            RO      5:0         0            slip of logical bit b in UI, 0 to 47, for b = 0 to 15
0x100 + 4c   ``RX_ERRORS(c)``          RO      15:0        0            logic clocks with a PRBS7 error on channel c, 0 to 16, saturating; held from a ``SNAPSHOT`` until ``CLEAR_ERRORS``
0x180 + 4w   ``RX_RECORD(w)``          RO      29:0        0            the sweep's record of codes 6w to 6w + 5, five bits a code, code 6w in bits 4:0, for w = 0 to 10
===========  ========================  ======  ==========  ===========  ========================================================================

The logic clock is the 125 MHz clock of the RX logic, in which each bit carries one 16-bit word. Every count, window and time-out of the RX die is in logic clocks, except the watchdog limit.

The RX die receives seventeen physical bits. The repair in use maps them onto the sixteen logical bits as on the TX die: logical bit b takes physical bit b + 1 when the repaired bit is b or below, and physical bit b otherwise. Channels 0 to 15 are the logical bits, each with its slip, PRBS7 checker and error counter, and channel 16 is the spare's own line with a checker and counter of its own and no slip. With no repair, channel c is physical bit c, so a sweep with no repair covers every line. The slips and skew flags belong to the logical bits, which is why ``RX_SLIP`` and ``RX_SKEW`` have sixteen entries and the live, dead and error fields seventeen. Addresses 0x0C0 to 0x0FC and record words above 10 are unmapped.

The repair in use is held in the RX logic and reset to none only by ``reset_n``, which also sets ``RESET``. The logic takes ``RX_REPAIR`` with a sweep, slip-search, apply-code or check command, and never with the others, so a repair changes only in training. Its written field resets to 30, which keeps the repair in use, so a reset of the APB side alone never changes the lines.

The sweep's record holds, for each code, which live channel failed its count window:

=====  ================================================
Entry  Meaning
=====  ================================================
0-16   only this channel failed
30     two or more channels failed
31     every live channel passed
=====  ================================================

The AND map without any one channel k is the set of codes whose entry is 31 or k, so one sweep gives the map of every repair. The pass map, the sweep's own code choice and ``FAILURE`` use the map without channel 16, since the idle spare carries no logical bit.

``RX_LIVE``, ``RX_WINDOW``, the three time-outs, ``RX_MANUAL_CODE``, ``RX_REPAIR`` and ``RX_RECENTRE_SPAN`` are the command fields. A command carries them to the logic, which keeps its own copy for the phase it starts, so they are held while a command is in flight: a write to them is refused while ``PENDING`` is set. ``RX_WATCHDOG_LIMIT`` is written at any time.

Commands
~~~~~~~~

A command is written to ``RX_CONTROL`` and is refused while ``PENDING`` is set or when its value is 0 or above 8. ``CONTINUE`` (bit 4) matters only with a sweep.

=====  ================  ==========================================================================================
Value  Name              Action
=====  ================  ==========================================================================================
1      ``SWEEP``         sweep codes 0 to 63, keep the record, choose and apply the code; clears every result. Without ``CONTINUE`` it also restarts the training time and clears ``RESET``
2      ``SLIP_SEARCH``   settle at the present code, then find each live bit's slip on the alignment pattern
3      ``APPLY_CODE``    move the applied code to ``RX_MANUAL_CODE`` and settle there
4      ``SNAPSHOT``      copy the training time into its register and stop the error counters, which hold their counts
5      ``CLEAR_ERRORS``  zero the error counters and start them counting again
6      ``ABORT``         end the running phase and stop the training time; the applied code stays where it is
7      ``CHECK``         the cross-bit check of the live logical bits on PRBS7, with ``SKEW`` and ``RX_SKEW`` as its result, then one count window in which any error on a live channel sets ``ERRORS``
8      ``RECENTRE``      re-centre the code on PRBS7 from the applied code (below); the slips and the repair stay
=====  ================  ==========================================================================================

A sweep, slip-search, apply-code or check command given while another phase runs ends that phase and starts the new one. The dead flags belong to the physical bits. A sweep clears the flags of the channels it sweeps and sets those of them that passed at no code, so flags of bits left out of the sweep stay as they were. A slip search clears the flags of the lines that carry its live logical bits under the repair it takes and, at its time-out, sets those of the lines whose marker it never saw, so the flag of a repaired line stays set after the training, and ``RX_DEAD`` then shows every line that the training left out. The search takes the live bits' marker starts modulo the 64 UI of the pattern, and they qualify when they fit within 31 UI. When every live bit's marker was seen but the starts never qualified, the time-out sets ``SPREAD`` instead and flags no bit. This is the outcome of a spread of exactly 32 UI, and of a spread of 33 UI or more with bits between the two ends. Two groups of bits 33 to 63 UI apart do qualify, with the lagging group taken a pattern period (four words) off the leading one. The search then ends with ``DONE``, and only the cross-bit check finds those bits (``SKEW`` and ``RX_SKEW``).

The training time counts logic clocks from a sweep without ``CONTINUE`` through every later sweep, slip search and check, and the time between them, until a check ends or an ``ABORT``. A reset of the RX logic zeroes it.

A re-centring first settles at the applied code and counts one window there. If any live logical bit fails, it ends with ``FAILURE`` and the code does not move. Otherwise it steps the code up one code at a time, each with the settle of 16 clocks and a count window, until a code fails, code 63 has passed, or ``RX_RECENTRE_SPAN`` codes have passed. It then steps down from the code below the first one in the same way, down to code 0. The centre of the passing run, the lower wall plus half the run rounded down, is applied and settled, and ``CENTRED`` is set. A side that ended without a failing code sets ``ESTIMATED``. ``RX_RECENTRE_WALLS`` holds the run's ends and ``RX_TRAINING_CLOCKS`` its time from the command to its end. At ``RX_RECENTRE_TIMEOUT`` it ends with ``TIMEOUT`` and moves the code back to the one it started from.

Status
~~~~~~

===  ==============  ==============================================================================================
Bit  Name            Meaning
===  ==============  ==============================================================================================
0    ``PENDING``     a command has not yet been taken by the logic, or the status does not yet reflect it
1    ``BUSY``        a sweep, slip search, apply-code, check or re-centring phase is running
2    ``SWEEP_DONE``  the sweep chose a code, and the applied code has reached it and settled
3    ``DONE``        the slip search applied the slips
4    ``FAILURE``     no passing code on the AND map, a re-centring whose first code fails, or no live bit given; the phase ended without a result
5    ``TIMEOUT``     the running phase reached its time-out
6    ``WATCHDOG``    a command has made no progress for ``RX_WATCHDOG_LIMIT`` APB clocks; cleared by the next command
7    ``ESTIMATED``   the chosen code comes from an end run, since no passing run had a failing code on both sides; after a re-centring, a side ended without a failing code
8    ``SPREAD``      the slip search saw every live marker but never within 31 UI of each other, modulo 64 UI
9    ``SKEW``        the last check found a live bit off the common word (``RX_SKEW``)
10   ``RESET``       the RX logic has been reset since the last sweep without ``CONTINUE``
11   ``ERRORS``      the count window of the last check saw an error on a live channel
12   ``CENTRED``     the last re-centring applied its centre
===  ==============  ==============================================================================================

The status, ``RX_CODE``, ``RX_DEAD`` and the repair in use are sent from the logic clock as one bundle whenever the previous one has been taken, so they always agree with each other. ``PENDING`` is set by a command write and stays set until the command's handshake is idle again and two status bundles have arrived since, so the second bundle was sent after the logic took the command. After a reset of the APB side, ``PENDING`` is set until two bundles have arrived. A phase has ended when ``PENDING`` and ``BUSY`` are both clear. A command that reaches the logic within four clocks of a reset of the RX logic is dropped, and it then ends with ``PENDING`` and ``BUSY`` clear and ``RESET`` set.

The error counters run from a reset of the RX logic or a ``CLEAR_ERRORS`` command until a ``SNAPSHOT`` command, which stops them. From then on ``RX_ERRORS(b)`` holds the counts at the snapshot, a later ``SNAPSHOT`` changes nothing, and errors are not counted until ``CLEAR_ERRORS`` zeroes the counts and starts them again. To count errors over an interval, the client gives ``CLEAR_ERRORS``, waits, gives ``SNAPSHOT`` and reads the seventeen counts. ``RX_ERRORS(b)`` is read from the logic clock domain without a crossing, so it must be read only while the counters are stopped, once the ``SNAPSHOT`` command's ``PENDING`` has cleared, and a value read while they run is not defined. ``RX_TRAINING_CLOCKS`` holds the training time of the latest ``SNAPSHOT`` command once its ``PENDING`` has cleared. ``RX_SLIP(b)``, ``RX_SKEW``, the record, the pass map and ``RX_RECENTRE_WALLS`` are held in the logic clock domain and change only during a slip search, a check, a sweep or a re-centring, so they are read once that phase has ended.

The watchdog counts APB clocks while a command is pending or a phase is busy. It restarts at every heartbeat from the RX logic (each code step of the sweep and of a re-centring, and each clock of the slip search and the check). A forwarded clock that stops stops every RX counter and time-out, so only the watchdog reports it. After ``WATCHDOG`` the RX die must be reset (``reset_n`` and ``presetn``), because a command still pending cannot be withdrawn.
