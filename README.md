# iglpulselane

iglpulselane is a capacitively coupled die-to-die data slice in IHP SG13G2 1.2 V CMOS, delivered as hard IP. Sixteen data bits and one forwarded half-rate clock run at 2 Gb/s each across a 20 mm organic package trace between a compute die and its I/O chiplet. Each bit leaves the TX die through a series cap_cmim of about 1 pF, so the line carries edge pulses and no DC current flows between the two supply and ground domains. At the RX die a 50 ohm rppd termination to a decoupled replica of the receiver's trip point absorbs the pulse, and a self-biased inverter followed by a Schmitt latch with hysteresis restores NRZ. The forwarded 1 GHz clock crosses an identical driver, channel, termination and receiver, then a 6-bit switched-load delay line, and clocks half-rate sense-amplifier samplers.

The slice is one data bit with the whole clock path. Every block is a hand-written transistor subcircuit in `blocks/`, and `blocks/slice.sp` joins them.

```
TX die (vdd_tx, vss_tx)                                         RX die (vdd, vss)
word[7:0] 250 MHz                                               rx_termination (50 ohm to replica bias, 60 pF)
 -> serializer_8to2 -> mux_2to1 -> tx_driver --Cc-- pad == 20 mm trace == pad -> pulse_receiver -> sampler -> deserializer_2to8 -> word[7:0]
        ^ 500/250 MHz      ^ 1 GHz                        two neighbours         | NRZ               ^ clock, clock_b   ^ phase0/1, word clock
 tx_clock_divider <- 1 GHz                                                       |                    |                  |
          mux_2to1 (1,0) -> tx_driver --Cc-- pad == clock trace == pad -> pulse_receiver -> delay_line -> clock_buffer -> rx_clock_divider (/4)
```

## Results

RESULTS_TABLE

Only `signoff run` judges the slice, and only its last line SIGNOFF PASS means signed off. The present verdict is OPEN: every row that is not met, and every part not yet built, is listed with its reason in `signoff/pending`, which CI prints.

## Blocks

| Block | Die | Function | Devices |
|---|---|---|---|
| tx_clock_divider | TX | /2 and /4 of the 1 GHz clock, C2MOS flops, synchronous reset | 32 |
| serializer_8to2 | TX | word captured on the falling clock_250m, 8:4 and 4:2 latch-and-mux stages | 124 |
| mux_2to1 | TX | half-rate final mux with a matched phase splitter, tied 1,0 it forwards the clock | 16 |
| tx_driver | TX | predriver taper, 17 ohm inverter, 33 ohm rppd, 1 pF cap_cmim | 8 |
| rx_termination | RX | 50 ohm rppd to a replica of the receiver's input stage, MOS decoupling on the bias | 6 |
| pulse_receiver | RX | self-biased inverter with a diode load, Schmitt latch with source-degenerated drive, output buffer | 14 |
| delay_line | RX | sixteen inverting stages with MOS gate loads switched from their select lines, 3 thermometer and 3 binary code bits | 148 |
| clock_buffer | RX | true and complement sampling clocks for sixteen samplers and the divider | 16 |
| sampler | RX | two sense-amplifier flops on clock and clock_b, odd retimed to the clock's rising edge | 50 |
| rx_clock_divider | RX | 2-bit Johnson counter of single-clock flops on clock_b | 38 |
| deserializer_2to8 | RX | six capture flops on the divider phases, retimed to the rising word clock | 134 |

The channel, `channel/package_trace.sp`, is the project's own RLGC ladder of three coupled 20 mm lines in 20 sections, with skin and dielectric branches, 200 fF of pad and ESD at each end, and neighbours coupled by 0.08 of the self inductance and 0.05 of the line capacitance. Its loss is 3.0 dB at 1 GHz for the trace alone in a 50 ohm system. The line is 50 ohm in its external inductance over its capacitance; the skin effect's internal inductance raises its characteristic impedance to 71 ohm at 1 GHz (see `doc/design_notes.rst`).

## Use

```
make lane     # the typical transistor lane through signoff, with its figures
make check    # the project's tests, then signoff run on every configuration in signoff/
```

`make channel`, `make termination`, `make aperture` and `make lane-reset-shift` run the longer benches named in the results, and `CORNER=slow` or `CORNER=fast` picks another corner where a target takes one.

The project needs the `signoff` command, the kit (IHP SG13G2 under `$PDK_ROOT`), ngspice with the kit's OSDI models, GNU make and Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`). `.ci/run` installs the Python packages and runs `make check`.

## Documents

- `doc/design_review.rst`: the review of the plan, each failing case with its fix and covering run.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/logic_plan.rst`: the rules for the logic, which is not built yet.
- `doc/img/`: channel loss and the typical lane eye, with their generators named in each figure's row.
