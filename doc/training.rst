Training code
=============

The training code is C99 in ``firmware/pulselane.c`` with the header ``firmware/pulselane.h``. It trains both dies through their APB ports and nothing else. The client supplies the bus as two callbacks, one read and one write, each of which performs one complete APB transaction on the port it is given (``PL_PORT_TX`` or ``PL_PORT_RX``). In a system the RX die's port is reached over the client's own sideband. The code keeps no state between calls and allocates no memory.

Sequence
--------

``pl_train`` runs these steps:

1. Both ID registers are read and checked.
2. The TX pattern is set to PRBS7 with ``CLEAR_RESET``, then ``TX_REPAIR`` is set to none and read back, so every training starts from no repair on both dies.
3. The RX sweep is started over the live physical bits with no repair, without ``CONTINUE``, and the RX status is polled until the command has been taken and the sweep has ended. ``RX_DEAD`` and the sweep's record are read.
4. The repair is chosen from the record (below), and the code is chosen from the AND map of the sixteen logical bits that the repair leaves in use, by the sequencer's own rule.
5. ``TX_REPAIR`` is set to the repair and read back, and ``APPLY_CODE`` carries the code and the repair to the RX die, whose ``RX_REPAIR`` is read back.
6. The TX pattern is set to the alignment pattern, and the RX slip search of the sixteen logical bits is started and polled in the same way.
7. The TX pattern is set to PRBS7 again, and once it is in use the check is started and polled to its end: the cross-bit check, then one count window in which no logical bit may see an error.
8. ``SKEW``, ``ERRORS`` and the ``RESET`` bits of both dies are read.
9. The code, the applied code and the slips are read, a snapshot gives the training time, and the error counters are cleared.
10. The TX pattern is set to traffic (or left on PRBS7 if the configuration asks for it).

Every sweep, slip search, apply-code and check is issued in the same way. The watchdog limit is written, the code waits until no RX command is pending, and then the live mask, the count window, the three time-outs, the repair and the re-centring span are written ahead of the command itself. A reset of the RX APB side alone (``presetn``) restores all of these registers to their defaults, and a command carries whatever they hold when it is written, so writing them with each command keeps the client's configuration across such a reset. ``RX_MANUAL_CODE`` is written ahead of each ``APPLY_CODE``. A reset of the APB side that falls within the few transactions between the field writes and the command write is not detected, and that command is then refused or runs on the defaults. The repair is safe from it, because the default of ``RX_REPAIR`` keeps the repair in use.

A ``RESET`` seen on either die after the sweep, the slip search or the check, or on the RX die after the snapshot or the clear of step 9, means that a die was reset during the training, and the training starts again from step 2, at most ``retrains`` times. When the training code gives up after the sweep has started, it sends ``ABORT``, which stops the training time. Every wait is bounded by a poll count, and the watchdog bit ends every wait at once.

A training takes 18,119 logic clocks at the default window of 256 with no repair and 18,129 with one line repaired, whether the dead line is physical bit 0, 8 or 15 (firmware cases ``firmware_default_window`` and ``firmware_dead_line_0``, ``_8`` and ``_15`` on the RTL, logic bench run ``build/logic24`` on the working tree on top of bf1fc9e). On the link model's clean line the same training takes 18,240 logic clocks, and 18,240 to 18,319 with a repair (model cases ``normal``, ``open_line``, ``skewed_bit`` and ``long_trace``). The sweep grows by 64 clocks for each step of the window, which gives about 34,500 at the largest window of 512, within the specification's 50,000 with or without a repair, since a repair adds no second sweep.

Repair
------

The sweep's record gives, for each code, whether every live bit passed or which single bit failed, so the AND map of the sixteen logical bits without any one physical bit k holds the codes whose entry is 31 or k. The map with no repair is the one without the spare, physical bit 16. The training code takes the longest passing run of each map and chooses:

- no repair, when no bit is dead and the run with no repair is within ``repair_gain`` codes (3 by default) of the longest run without any one bit;
- otherwise the bit whose removal gives the longest run (the lowest such bit on a tie);
- ``PL_ERROR_UNREPAIRABLE`` when two bits are dead or left out of the live mask, or when the map stays empty whichever bit is removed.

A dead bit, or a bit left out of ``live_mask``, is the only bit that can be removed, and a dead spare leaves no repair at all (``PL_OK_DEAD_BITS``). A bit that passes somewhere but empties the AND map, such as a bit half a UI off the others or a bit whose own eye is narrow, is repaired once removing it gains more than ``repair_gain`` codes. The idle spare never takes part in the code choice.

When the apply step, the slip search or the check after a repair fails, the repair is undone on both dies (``TX_REPAIR`` and an ``APPLY_CODE`` with no repair, at the same code), ``repair_undone`` is set and the failing step's status is returned. A swapped pair of lines passes the sweep, because every PRBS7 checker synchronises to any PRBS7, and fails the cross-bit check on both bits, which no single repair mends.

Re-centring
-----------

``pl_recentre`` moves the trained code to the centre of the present eye. The clock path's delay line and clock buffer have no twin in the data path, so the sampling instant drifts against the data with temperature and with the RX supply ``vdd``, and a code trained at one end of either range keeps too little margin at the other. The client runs ``pl_recentre`` between bursts of traffic whenever the die temperature has moved by 40 C or ``vdd`` by 10 mV since the last training or re-centring, whichever comes first, or at a fixed interval that bounds such changes. A larger move of ``vdd``, such as a change of its set point, is followed by ``pl_train`` once ``vdd`` has settled, because the decisions can then land in the neighbouring bit (Datasheet, section Clock path drift with temperature and supply).

It sets the TX pattern to PRBS7, sends ``RECENTRE`` with the sixteen logical bits live, the re-centring window, span and time-out, and polls it to its end. It then reads both ``RESET`` bits and returns ``PL_ERROR_RESET`` if either is set. It fills ``pl_recentre_result`` with the codes before and after, the walls of the passing run, whether a side was cut, and the time in logic clocks. The TX pattern is then set back to traffic. A present code that fails returns ``PL_ERROR_RECENTRE_FAILURE``, and the link must then be trained again. The re-centring finds no slips and keeps the repair, since the drift that the rule lets it follow is far below a UI.

Error read-out
--------------

``pl_read_errors`` sends ``SNAPSHOT``, reads the seventeen counts of ``RX_ERRORS(c)`` (the sixteen logical bits and the spare's own line) and sends ``CLEAR_ERRORS``. Because ``pl_train`` clears the counters after its own snapshot, every read-out returns the logic clocks with an error on each bit since the previous read-out or since the end of training. Errors that fall between the snapshot and the clear, during the seventeen reads and the polls of the clear, are not counted. The counts mean bit errors only while the TX sends PRBS7, so the client trains with ``leave_pattern_prbs7`` set or sets the pattern with ``pl_set_pattern``.

A reset of the RX logic zeroes the counters, and a ``SNAPSHOT`` that reaches the logic within four logic clocks of such a reset is dropped, yet still ends with ``PENDING`` and ``BUSY`` clear. Both cases show as ``RESET`` in the RX status, which stays set until the next sweep without ``CONTINUE``. The read-out therefore tests ``RESET`` after the snapshot and again after the clear, and returns ``PL_ERROR_RX_RESET`` when it is set. The link must then be trained again, since a reset of the RX logic also loses the slips. A command of the read-out that is not taken or does not end returns ``PL_ERROR_POLL_TIMEOUT`` or ``PL_ERROR_WATCHDOG``, as in training, so the status alone tells a reset from a time-out. The counts in ``errors`` are valid only when the status is ``PL_OK``.

``pl_read_errors`` takes no configuration and writes no register field. Neither of its commands reads a field, but its waits run with the watchdog limit that the RX register holds, which is the default of 4,096 APB clocks after a reset of the APB side.

Functions
---------

=============================================================  ==============================================================
Function                                                       Action
=============================================================  ==============================================================
``void pl_default_config(pl_config *config)``                  fills a configuration with the register defaults
``pl_status pl_train(bus, config, result)``                    trains both ends, chooses the repair and fills ``result``
``pl_status pl_recentre(bus, config, result)``                 re-centres the code on the present eye and fills ``result``
``pl_status pl_set_pattern(bus, pattern, polls)``              sets the TX pattern, waits until it is in use and reads it back
``pl_status pl_read_errors(bus, command_polls, errors)``       reads the seventeen error counts since the last read-out or training
``int pl_choose_code(pass, code, estimated)``                  the sequencer's code choice on a pass map of 64 codes; nonzero for an empty map
``const char *pl_status_name(pl_status status)``               names a status
=============================================================  ==============================================================

Configuration
-------------

=======================  ==========  ==============================================================
Field                    Default     Meaning
=======================  ==========  ==============================================================
``live_mask``            0x1FFFF     physical bits that may carry data (0 to 16)
``window``               256         count window in logic clocks (1 to 512)
``sweep_timeout``        40000       sweep time-out in logic clocks
``slip_timeout``         512         slip-search time-out in logic clocks
``watchdog_limit``       4096        APB clocks without RX progress before the watchdog is set
``pattern_polls``        1000        status reads allowed for a TX pattern change
``command_polls``        10000       status reads allowed for a command to be taken or the check to end
``sweep_polls``          1000000     status reads allowed for the sweep
``slip_polls``           100000      status reads allowed for the slip search
``retrains``             2           trainings repeated after a reset (at most 16)
``repair_gain``          3           codes that a repair must add to the longest run to be taken
``recentre_window``      64          count window of a re-centring in logic clocks (1 to 512)
``recentre_span``        24          passing codes a re-centring steps on each side, at most
``recentre_timeout``     8000        re-centring time-out in logic clocks
``leave_pattern_prbs7``  0           nonzero leaves the TX on PRBS7 for an error count after training
=======================  ==========  ==============================================================

The logic clock is the 125 MHz clock of the RX logic. The sweep takes about 17,600 logic clocks at the default window and up to 34,000 at a window of 512, so the poll counts must allow for the slowest APB transaction of the system. ``command_polls`` must allow at least ``watchdog_limit`` APB clocks, so that on a dead forwarded clock the watchdog ends a wait before the poll count does.

Result and status
-----------------

``pl_result`` holds the last RX status word, the chosen and applied codes, the sixteen slips, the dead and live masks, the repair and whether it was undone, the longest runs with no repair and without the best single bit, the sweep's record, the training time in logic clocks, the bits that the check found skewed, the AND pass map of the bits in use, whether the code is an estimate, the number of sweeps, the number of trainings started and the number of status reads.

=============================  ===========================================================================
Status                         Meaning and action
=============================  ===========================================================================
``PL_OK``                      every logical bit is trained with no repair
``PL_OK_REPAIRED``             every logical bit is trained, with physical bit ``repair`` repaired
``PL_OK_DEAD_BITS``            every logical bit is trained with no repair, and the spare is dead, so no repair is left
``PL_ERROR_ARGUMENT``          a null pointer or a configuration field out of range
``PL_ERROR_ID``                an ID register read a wrong value; the bus or the port number is wrong
``PL_ERROR_NO_LIVE_BIT``       the live mask is empty, or every bit has been left out
``PL_ERROR_UNREPAIRABLE``      two bits are dead or left out, or no passing code remains whichever single bit is removed; ``RX_DEAD`` names the dead bits
``PL_ERROR_SWEEP_TIMEOUT``     the sweep reached its time-out
``PL_ERROR_SLIP_TIMEOUT``      the slip search timed out with the bits that never showed their marker flagged, for example because the TX did not send the alignment pattern
``PL_ERROR_WATCHDOG``          the RX made no progress; the forwarded clock is likely dead, and the RX die must be reset
``PL_ERROR_POLL_TIMEOUT``      a poll count ran out
``PL_ERROR_BUS``               a pattern or repair in use differs from the one written once nothing is pending
``PL_ERROR_SKEW``              the cross-bit check found the bits of ``skew_mask`` off the common word, for example a bit more than 32 UI from the others, which the slip search aligns one pattern period off
``PL_ERROR_SPREAD``            every live marker was seen, but never within 31 UI of each other; the static skew exceeds what the slip window absorbs
``PL_ERROR_RESET``             a die was reset during every one of the trainings allowed
``PL_ERROR_RX_RESET``          from ``pl_read_errors`` only: the RX logic has been reset since the last training, so the snapshot was dropped or the counts were zeroed; the link must be trained again
``PL_ERROR_CHECK_ERRORS``      the count window after the cross-bit check saw an error; any repair is undone
``PL_ERROR_RECENTRE_FAILURE``  from ``pl_recentre``: the present code fails on some logical bit; the link must be trained again
``PL_ERROR_RECENTRE_TIMEOUT``  from ``pl_recentre``: the re-centring reached its time-out and the code went back to where it started
=============================  ===========================================================================

``ESTIMATED`` in the status means that no passing run of codes was bounded by failing codes on both sides, so the code is placed from the two end runs. The link works, but with less certain margin.
