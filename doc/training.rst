Training code
=============

The training code is C99 in ``firmware/pulselane.c`` with the header ``firmware/pulselane.h``. It trains both dies through their APB ports and nothing else. The client supplies the bus as two callbacks, one read and one write, each of which performs one complete APB transaction on the port it is given (``PL_PORT_TX`` or ``PL_PORT_RX``). In a system the RX die's port is reached over the client's own sideband. The code keeps no state between calls and allocates no memory.

Sequence
--------

``pl_train`` runs these steps:

1. Both ID registers are read and checked.
2. The TX pattern is set to PRBS7 with ``CLEAR_RESET``, and the code waits until the TX reports it in use.
3. The RX sweep is started with the live mask, without ``CONTINUE``, and the RX status is polled until the command has been taken and the sweep has ended.
4. The TX pattern is set to the alignment pattern, and the RX slip search is started and polled in the same way.
5. The TX pattern is set to PRBS7 again, and once it is in use the cross-bit check is started and polled to its end.
6. ``SKEW`` and the ``RESET`` bits of both dies are read.
7. The chosen code, the pass map and the slips are read, a snapshot gives the training time, and the error counters are cleared.
8. The TX pattern is set to traffic (or left on PRBS7 if the configuration asks for it).

Every sweep, slip search and check is issued in the same way. The watchdog limit is written, the code waits until no RX command is pending, and then the live mask, the count window and both time-outs are written ahead of the command itself. A reset of the RX APB side alone (``presetn``) restores all of these registers to their defaults, and a command carries whatever they hold when it is written, so writing them with each command keeps the client's configuration across such a reset. ``RX_MANUAL_CODE`` is read only by ``APPLY_CODE``, which the training code does not issue, and it is left as the client wrote it. A client that issues ``APPLY_CODE`` itself must write ``RX_MANUAL_CODE`` ahead of every such command for the same reason. A reset of the APB side that falls within the few transactions between the field writes and the command write is not detected, and that command is then refused or runs on the defaults.

A sweep that ends in a failure with some bits flagged dead is run again without them, with ``CONTINUE``, so the training time covers both sweeps. A slip search that times out is run again without the bits it flagged. Both retries are bounded by ``retrains`` in the configuration. A ``RESET`` seen on either die after a sweep, a slip search or the check, or on the RX die after the snapshot or the clear of step 7, means that a die was reset during the training, and the training starts again from step 2, with a new sweep without ``CONTINUE``, at most ``retrains`` times. When the training code gives up after the sweep has started, it sends ``ABORT``, which stops the training time. Every wait is bounded by a poll count, and the watchdog bit ends every wait at once.

A training in one pass takes 17,763 logic clocks at the default window of 256 in the firmware bench (case ``firmware_default_window``). The sweep grows by 64 clocks for each step of the window, which gives about 34,100 at the largest window of 512. A training with one retraining sweep after a dead bit takes 128 x (17 + W) logic clocks for window W and at most about 1,300 more (36,217 at 256, against 35,387 in the link model's case ``stuck_bit``), which stays within the specification's 50,000 for windows up to 363. A larger window with a dead bit exceeds it, and so does a second retraining sweep, which the default ``retrains`` of 2 allows (more than 52,400 logic clocks at 256). The measured figures come from the logic bench (``benches/logic.py``) in the sign-off run of 2e433c7, the firmware bench on the RTL and the stuck bit on the link model.

Error read-out
--------------

``pl_read_errors`` sends ``SNAPSHOT``, reads the sixteen counts of ``RX_ERRORS(b)`` and sends ``CLEAR_ERRORS``. Because ``pl_train`` clears the counters after its own snapshot, every read-out returns the logic clocks with an error on each bit since the previous read-out or since the end of training. Errors that fall between the snapshot and the clear, during the sixteen reads and the polls of the clear, are not counted. The counts mean bit errors only while the TX sends PRBS7, so the client trains with ``leave_pattern_prbs7`` set or sets the pattern with ``pl_set_pattern``.

A reset of the RX logic zeroes the counters, and a ``SNAPSHOT`` that reaches the logic within four logic clocks of such a reset is dropped, yet still ends with ``PENDING`` and ``BUSY`` clear. Both cases show as ``RESET`` in the RX status, which stays set until the next sweep without ``CONTINUE``. The read-out therefore tests ``RESET`` after the snapshot and again after the clear, and returns ``PL_ERROR_RX_RESET`` when it is set. The link must then be trained again, since a reset of the RX logic also loses the slips. A command of the read-out that is not taken or does not end returns ``PL_ERROR_POLL_TIMEOUT`` or ``PL_ERROR_WATCHDOG``, as in training, so the status alone tells a reset from a time-out. The counts in ``errors`` are valid only when the status is ``PL_OK``.

``pl_read_errors`` takes no configuration and writes no register field. Neither of its commands reads a field, but its waits run with the watchdog limit that the RX register holds, which is the default of 4,096 APB clocks after a reset of the APB side.

Functions
---------

=============================================================  ==============================================================
Function                                                       Action
=============================================================  ==============================================================
``void pl_default_config(pl_config *config)``                  fills a configuration with the register defaults
``pl_status pl_train(bus, config, result)``                    trains both ends and fills ``result``
``pl_status pl_set_pattern(bus, pattern, polls)``              sets the TX pattern, waits until it is in use and reads it back
``pl_status pl_read_errors(bus, command_polls, errors)``       reads the sixteen error counts since the last read-out or training
``const char *pl_status_name(pl_status status)``               names a status
=============================================================  ==============================================================

Configuration
-------------

=======================  ==========  ==============================================================
Field                    Default     Meaning
=======================  ==========  ==============================================================
``live_mask``            0xFFFF      bits to train
``window``               256         count window in logic clocks (1 to 512)
``sweep_timeout``        40000       sweep time-out in logic clocks
``slip_timeout``         512         slip-search time-out in logic clocks
``watchdog_limit``       4096        APB clocks without RX progress before the watchdog is set
``pattern_polls``        1000        status reads allowed for a TX pattern change
``command_polls``        10000       status reads allowed for a command to be taken or the check to end
``sweep_polls``          1000000     status reads allowed for the sweep
``slip_polls``           100000      status reads allowed for the slip search
``retrains``             2           sweeps or slip searches repeated without flagged bits, and trainings repeated after a reset (at most 16)
``leave_pattern_prbs7``  0           nonzero leaves the TX on PRBS7 for an error count after training
=======================  ==========  ==============================================================

The logic clock is the 125 MHz clock of the RX logic. The sweep takes about 17,600 logic clocks at the default window and up to 34,000 at a window of 512, so the poll counts must allow for the slowest APB transaction of the system. ``command_polls`` must allow at least ``watchdog_limit`` APB clocks, so that on a dead forwarded clock the watchdog ends a wait before the poll count does.

Result and status
-----------------

``pl_result`` holds the last RX status word, the chosen and applied codes, the sixteen slips, the dead and live masks, the training time in logic clocks, the bits that the check found skewed, the AND pass map, whether the code is an estimate, the number of sweeps, the number of trainings started and the number of status reads.

==========================  ===========================================================================
Status                      Meaning and action
==========================  ===========================================================================
``PL_OK``                   every live bit is trained
``PL_OK_DEAD_BITS``         trained, with the bits of ``dead_mask`` left out; the link runs degraded
``PL_ERROR_ARGUMENT``       a null pointer or a configuration field out of range
``PL_ERROR_ID``             an ID register read a wrong value; the bus or the port number is wrong
``PL_ERROR_NO_LIVE_BIT``    the live mask is empty, or every bit has been left out
``PL_ERROR_SWEEP_FAILURE``  no common passing code on the live bits that remain; a bit whose passing codes do not overlap the others' is not named, and the client finds it by training subsets of the live mask
``PL_ERROR_SWEEP_TIMEOUT``  the sweep reached its time-out
``PL_ERROR_SLIP_TIMEOUT``   the slip search timed out with every live bit flagged, which means the TX did not send the alignment pattern
``PL_ERROR_WATCHDOG``       the RX made no progress; the forwarded clock is likely dead, and the RX die must be reset
``PL_ERROR_POLL_TIMEOUT``   a poll count ran out
``PL_ERROR_BUS``            the TX pattern in use differs from the one written once nothing is pending
``PL_ERROR_SKEW``           the cross-bit check found the bits of ``skew_mask`` off the common word, for example a bit more than 32 UI from the others, which the slip search aligns one pattern period off
``PL_ERROR_SPREAD``         every live marker was seen, but never within 31 UI of each other; the static skew exceeds what the slip window absorbs
``PL_ERROR_RESET``          a die was reset during every one of the trainings allowed
``PL_ERROR_RX_RESET``       from ``pl_read_errors`` only: the RX logic has been reset since the last training, so the snapshot was dropped or the counts were zeroed; the link must be trained again
==========================  ===========================================================================

After ``PL_OK_DEAD_BITS`` the client can retrain later with ``live_mask`` set to the returned ``live_mask``, which skips the bits already known to be dead. ``ESTIMATED`` in the status means that no passing run of codes was bounded by failing codes on both sides, so the code is placed from the two end runs. The link works, but with less certain margin.
