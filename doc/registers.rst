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
0x008        ``TX_STATUS``     RO      0           1            ``PENDING``: the pattern written is not yet known to be in use
\                                      1           1            ``RESET``: the TX logic has been reset since the last write with ``CLEAR_RESET``
===========  ================  ======  ==========  ===========  ============================================================

The pattern reaches the logic clock domain through a hold-and-toggle handshake, so every bit of the select changes on the same logic clock, and the pattern in use returns to the APB side through a second handshake, sent again whenever the previous return has been taken. ``PENDING`` is set while the pattern handshake is busy, until two returns have arrived since it turned idle, and while the pattern in use differs from the one written. A pattern write is refused while ``PENDING`` is set.

A reset of the TX logic (``reset_n``) restores PRBS7 and sets ``RESET``. Once two returns show it, the APB side sends the pattern written last again by itself, without ``CLEAR_RESET``, so the line returns to that pattern and ``RESET`` stays set until the next training clears it. Because the reset also restarts the logic clock divider, the byte order of the gearbox can change and the link must be trained again. After a reset of the APB side alone (``presetn``), ``PENDING`` is set until two returns have arrived, the pattern written is taken from those returns, and the pattern on the line does not change.

PRBS7 uses the polynomial x^7 + x^6 + 1 with one seed per bit (bit 0 has 0x7F, and each next bit starts eight steps further on). The alignment pattern repeats a marker word (0xFF35) and three fill words (0x3324), 64 UI in all, bit 0 of each word first. Every bit sends it in step.

RX die (``rx_top``)
-------------------

===========  ========================  ======  ==========  ===========  ========================================================================
Address      Name                      Access  Bits        Reset        Meaning
===========  ========================  ======  ==========  ===========  ========================================================================
0x000        ``RX_ID``                 RO      31:0        0x504C5258   identifies the RX register block
0x004        ``RX_CONTROL``            WO      2:0         0            command (table below); reads 0
\                                              3           0            ``CONTINUE``, taken with a sweep
0x008        ``RX_STATUS``             RO      10:0        0x401        status (table below)
0x00C        ``RX_LIVE``               RW      15:0        0xFFFF       bits to train; taken with each phase command
0x010        ``RX_WINDOW``             RW      9:0         256          count window of each code in logic clocks; 0 is stored as 1, above 512 as 512
0x014        ``RX_SWEEP_TIMEOUT``      RW      15:0        40000        sweep time-out in logic clocks; 0 times out at once
0x018        ``RX_SLIP_TIMEOUT``       RW      15:0        512          slip-search time-out in logic clocks; 0 times out at once
0x01C        ``RX_WATCHDOG_LIMIT``     RW      19:0        4096         APB clocks without RX progress before ``WATCHDOG`` is set
0x020        ``RX_MANUAL_CODE``        RW      5:0         0            code taken by the apply-code command
0x024        ``RX_CODE``               RO      5:0         0            target code (the chosen code after a sweep)
\                                              13:8        0            applied code at the delay line
0x028        ``RX_DEAD``               RO      15:0        0            bits flagged dead (never passed in the sweep, or no marker before the slip time-out)
0x02C        ``RX_PASS_MAP_LOW``       RO      31:0        0            AND of the live bits' pass maps, codes 0 to 31 (bit n is code n)
0x030        ``RX_PASS_MAP_HIGH``      RO      31:0        0            the same, codes 32 to 63
0x034        ``RX_TRAINING_CLOCKS``    RO      16:0        0            training time in logic clocks, saturating; snapshot
0x038        ``RX_SKEW``               RO      15:0        0            live bits that the cross-bit check found off the common word
0x040 + 4b   ``RX_SLIP(b)``            RO      5:0         0            slip of bit b in UI, 0 to 47
0x080 + 4b   ``RX_ERRORS(b)``          RO      15:0        0            logic clocks with a PRBS7 error on bit b, saturating; held from a ``SNAPSHOT`` until ``CLEAR_ERRORS``
===========  ========================  ======  ==========  ===========  ========================================================================

The logic clock is the 125 MHz clock of the RX logic, in which each bit carries one 16-bit word. Every count, window and time-out of the RX die is in logic clocks, except the watchdog limit.

``RX_LIVE``, ``RX_WINDOW``, both time-outs and ``RX_MANUAL_CODE`` are the command fields. A command carries them to the logic, which keeps its own copy for the phase it starts, so they are held while a command is in flight: a write to them is refused while ``PENDING`` is set. ``RX_WATCHDOG_LIMIT`` is written at any time.

Commands
~~~~~~~~

A command is written to ``RX_CONTROL`` and is refused while ``PENDING`` is set or when its value is 0. ``CONTINUE`` (bit 3) matters only with a sweep.

=====  ================  ==========================================================================================
Value  Name              Action
=====  ================  ==========================================================================================
1      ``SWEEP``         sweep codes 0 to 63, build the pass map, choose and apply the code; clears every result. Without ``CONTINUE`` it also restarts the training time and clears ``RESET``
2      ``SLIP_SEARCH``   settle at the present code, then find each live bit's slip on the alignment pattern
3      ``APPLY_CODE``    move the applied code to ``RX_MANUAL_CODE`` and settle there
4      ``SNAPSHOT``      copy the training time into its register and stop the error counters, which hold their counts
5      ``CLEAR_ERRORS``  zero the error counters and start them counting again
6      ``ABORT``         end the running phase and stop the training time; the applied code stays where it is
7      ``CHECK``         the cross-bit check on PRBS7, with ``SKEW`` and ``RX_SKEW`` as its result
=====  ================  ==========================================================================================

A sweep, slip-search, apply-code or check command given while another phase runs ends that phase and starts the new one. A sweep clears the dead flags of the bits it sweeps and sets those of them that passed at no code, so flags of bits left out of the sweep stay as they were, and ``RX_DEAD`` after a training shows every bit that the training left out. A slip search clears the flags of the bits it searches and, at its time-out, sets those of the bits whose marker it never saw, so flags of bits left out of the search stay as they were. The search takes the live bits' marker starts modulo the 64 UI of the pattern, and they qualify when they fit within 31 UI. When every live bit's marker was seen but the starts never qualified, the time-out sets ``SPREAD`` instead and flags no bit. This is the outcome of a spread of exactly 32 UI, and of a spread of 33 UI or more with bits between the two ends. Two groups of bits 33 to 63 UI apart do qualify, with the lagging group taken a pattern period (four words) off the leading one. The search then ends with ``DONE``, and only the cross-bit check finds those bits (``SKEW`` and ``RX_SKEW``).

The training time counts logic clocks from a sweep without ``CONTINUE`` through every later sweep, slip search and check, and the time between them, until a check ends or an ``ABORT``. A reset of the RX logic zeroes it.

Status
~~~~~~

===  ==============  ==============================================================================================
Bit  Name            Meaning
===  ==============  ==============================================================================================
0    ``PENDING``     a command has not yet been taken by the logic, or the status does not yet reflect it
1    ``BUSY``        a sweep, slip search, apply-code or check phase is running
2    ``SWEEP_DONE``  the sweep chose a code, and the applied code has reached it and settled
3    ``DONE``        the slip search applied the slips
4    ``FAILURE``     no passing code on the AND map, or no live bit given; the phase ended without a result
5    ``TIMEOUT``     the running phase reached its time-out
6    ``WATCHDOG``    a command has made no progress for ``RX_WATCHDOG_LIMIT`` APB clocks; cleared by the next command
7    ``ESTIMATED``   the chosen code comes from an end run, since no passing run had a failing code on both sides
8    ``SPREAD``      the slip search saw every live marker but never within 31 UI of each other, modulo 64 UI
9    ``SKEW``        the last check found a live bit off the common word (``RX_SKEW``)
10   ``RESET``       the RX logic has been reset since the last sweep without ``CONTINUE``
===  ==============  ==============================================================================================

The status, ``RX_CODE`` and ``RX_DEAD`` are sent from the logic clock as one bundle whenever the previous one has been taken, so they always agree with each other. ``PENDING`` is set by a command write and stays set until the command's handshake is idle again and two status bundles have arrived since, so the second bundle was sent after the logic took the command. After a reset of the APB side, ``PENDING`` is set until two bundles have arrived. A phase has ended when ``PENDING`` and ``BUSY`` are both clear. A command that reaches the logic within four clocks of a reset of the RX logic is dropped, and it then ends with ``PENDING`` and ``BUSY`` clear and ``RESET`` set.

The error counters run from a reset of the RX logic or a ``CLEAR_ERRORS`` command until a ``SNAPSHOT`` command, which stops them. From then on ``RX_ERRORS(b)`` holds the counts at the snapshot, a later ``SNAPSHOT`` changes nothing, and errors are not counted until ``CLEAR_ERRORS`` zeroes the counts and starts them again. To count errors over an interval, the client gives ``CLEAR_ERRORS``, waits, gives ``SNAPSHOT`` and reads the sixteen counts. ``RX_ERRORS(b)`` is read from the logic clock domain without a crossing, so it must be read only while the counters are stopped, once the ``SNAPSHOT`` command's ``PENDING`` has cleared, and a value read while they run is not defined. ``RX_TRAINING_CLOCKS`` holds the training time of the latest ``SNAPSHOT`` command once its ``PENDING`` has cleared. ``RX_SLIP(b)``, ``RX_SKEW`` and the pass map are held in the logic clock domain and change only during a slip search, a check or a sweep, so they are read once that phase has ended.

The watchdog counts APB clocks while a command is pending or a phase is busy. It restarts at every heartbeat from the RX logic (each code step of the sweep and each clock of the slip search and the check). A forwarded clock that stops stops every RX counter and time-out, so only the watchdog reports it. After ``WATCHDOG`` the RX die must be reset (``reset_n`` and ``presetn``), because a command still pending cannot be withdrawn.
