Registers
=========

Each die has its own APB port with 32-bit registers at word-aligned byte addresses. Every access completes in one access phase (``pready`` is tied high). An access to an unmapped or unaligned address, a write to a read-only register, a refused command and a refused pattern all return ``pslverr``, and a refused write changes nothing. The C names are those of the training code's header.

TX die (``tx_top``)
-------------------

===========  ================  ======  ==========  ===========  ============================================================
Address      Name              Access  Bits        Reset        Meaning
===========  ================  ======  ==========  ===========  ============================================================
0x000        ``TX_ID``         RO      31:0        0x504C5458   identifies the TX register block
0x004        ``TX_PATTERN``    RW      1:0         1            pattern sent: 0 traffic, 1 PRBS7, 2 alignment; 3 is refused
0x008        ``TX_STATUS``     RO      0           0            ``PENDING``: the last pattern has not reached the logic clock yet
===========  ================  ======  ==========  ===========  ============================================================

A pattern write is refused while ``PENDING`` is set. The pattern reaches the word clock domain through a hold-and-toggle handshake, so every bit of the select changes on the same word clock. PRBS7 uses the polynomial x^7 + x^6 + 1 with one seed per bit (bit 0 has 0x7F, and each next bit starts eight steps further on). The alignment pattern repeats a fill word (0x3324), a marker word (0xFF35) and the fill word again, bit 0 of each word first. Every bit sends it in step.

RX die (``rx_top``)
-------------------

===========  ========================  ======  ==========  ===========  ========================================================================
Address      Name                      Access  Bits        Reset        Meaning
===========  ========================  ======  ==========  ===========  ========================================================================
0x000        ``RX_ID``                 RO      31:0        0x504C5258   identifies the RX register block
0x004        ``RX_CONTROL``            WO      2:0         0            command (table below); reads 0
0x008        ``RX_STATUS``             RO      7:0         0            status (table below)
0x00C        ``RX_LIVE``               RW      15:0        0xFFFF       bits to train; taken with each sweep and slip-search command
0x010        ``RX_WINDOW``             RW      9:0         256          count window of each code in word clocks; 0 is stored as 1, above 512 as 512
0x014        ``RX_SWEEP_TIMEOUT``      RW      15:0        40000        sweep time-out in word clocks; 0 times out at once
0x018        ``RX_SLIP_TIMEOUT``       RW      15:0        512          slip-search time-out in word clocks; 0 times out at once
0x01C        ``RX_WATCHDOG_LIMIT``     RW      19:0        4096         APB clocks without RX progress before ``WATCHDOG`` is set
0x020        ``RX_MANUAL_CODE``        RW      5:0         0            code taken by the apply-code command
0x024        ``RX_CODE``               RO      5:0         0            target code (the chosen code after a sweep)
\                                              13:8        0            applied code at the delay line
0x028        ``RX_DEAD``               RO      15:0        0            bits flagged dead (never passed in the sweep, or no marker before the slip time-out)
0x02C        ``RX_PASS_MAP_LOW``       RO      31:0        0            AND of the live bits' pass maps, codes 0 to 31 (bit n is code n)
0x030        ``RX_PASS_MAP_HIGH``      RO      31:0        0            the same, codes 32 to 63
0x034        ``RX_TRAINING_CLOCKS``    RO      16:0        0            word clocks from the sweep start until the slips were applied, saturating; snapshot
0x040 + 4b   ``RX_SLIP(b)``            RO      4:0         0            slip of bit b in UI, 0 to 31
0x080 + 4b   ``RX_ERRORS(b)``          RO      15:0        0            word clocks with a PRBS7 error on bit b, saturating; snapshot
===========  ========================  ======  ==========  ===========  ========================================================================

Commands
~~~~~~~~

A command is written to ``RX_CONTROL`` and is refused while ``PENDING`` is set or when its value is 0 or 7. The command carries the present values of ``RX_LIVE``, ``RX_WINDOW``, both time-outs and ``RX_MANUAL_CODE`` across to the logic clock in one bundle, so later writes to those registers do not disturb a running phase.

=====  ================  ==========================================================================================
Value  Name              Action
=====  ================  ==========================================================================================
1      ``SWEEP``         sweep codes 0 to 63, build the pass map, choose and apply the code; clears every result
2      ``SLIP_SEARCH``   settle at the present code, then find each live bit's slip on the alignment pattern
3      ``APPLY_CODE``    move the applied code to ``RX_MANUAL_CODE`` and settle there
4      ``SNAPSHOT``      copy the error counters and the training-clock count into their registers
5      ``CLEAR_ERRORS``  zero the error counters
6      ``ABORT``         end the running phase; the applied code stays where it is
=====  ================  ==========================================================================================

A sweep, slip-search or apply-code command given while another phase runs ends that phase and starts the new one. A sweep clears the dead flags of the bits it sweeps and sets those of them that passed at no code, so flags of bits left out of the sweep stay as they were, and ``RX_DEAD`` after a training shows every bit that the training left out. A slip search clears the flags of the bits it searches and, at its time-out, sets those of the bits whose marker it never saw, so flags of bits left out of the search stay as they were.

Status
~~~~~~

===  ==============  ==============================================================================================
Bit  Name            Meaning
===  ==============  ==============================================================================================
0    ``PENDING``     a command has not yet been taken by the logic, or the status does not yet reflect it
1    ``BUSY``        a sweep, slip search or apply-code phase is running
2    ``SWEEP_DONE``  the sweep chose a code, and the applied code has reached it and settled
3    ``DONE``        the slip search applied the slips
4    ``FAILURE``     no passing code on the AND map, or no live bit given; the phase ended without a result
5    ``TIMEOUT``     the running phase reached its time-out
6    ``WATCHDOG``    a command has made no progress for ``RX_WATCHDOG_LIMIT`` APB clocks; cleared by the next command
7    ``ESTIMATED``   the chosen code comes from an end run, since no passing run had a failing code on both sides
===  ==============  ==============================================================================================

The status, ``RX_CODE`` and ``RX_DEAD`` are sent from the logic clock as one bundle whenever the previous one has been taken, so they always agree with each other. A phase has ended when ``PENDING`` and ``BUSY`` are both clear. The snapshot registers hold the values of the latest ``SNAPSHOT`` command once its ``PENDING`` has cleared. ``RX_SLIP(b)`` and the pass map are held in the logic clock domain and change only during a slip search or a sweep, so they are read once ``DONE`` or ``SWEEP_DONE`` is set.

The watchdog counts APB clocks while a command is pending or a phase is busy. It restarts at every heartbeat from the RX logic (each code step of the sweep and each snapshot of the slip search). A forwarded clock that stops stops every RX counter and time-out, so only the watchdog reports it. After ``WATCHDOG`` the RX die must be reset (``reset_n`` and ``presetn``), because a command still pending cannot be withdrawn.
