# iglpulselane

iglpulselane is a capacitively coupled die-to-die data slice in IHP SG13G2 1.2 V CMOS, delivered as hard IP. Sixteen data bits and one forwarded half-rate clock run at 2 Gb/s each across a 20 mm organic package trace between a compute die and its I/O chiplet. Each bit leaves the TX die through a series cap_cmim of about 1 pF, so the line carries edge pulses and no DC current flows between the two supply and ground domains. At the RX die a 50 ohm rppd termination to a decoupled replica of the receiver's trip point absorbs the pulse, and a self-biased inverter followed by a cross-coupled latch with hysteresis restores NRZ. The forwarded 1 GHz clock crosses an identical driver, channel, termination and receiver, then a 6-bit switched-load delay line, and clocks half-rate sense-amplifier samplers.

The slice is one data bit with the whole clock path. Every block is a hand-written transistor subcircuit in `blocks/`, and `blocks/slice.sp` joins them. The logic of both dies is synthesisable SystemVerilog in `rtl/` (`tx_top` and `rx_top`, each with its own APB register port), the client's C training code is in `firmware/`, and `model/` holds the bit-by-bit C++ link model that runs the Verilated logic and the training code over lines whose parameters come from the blocks' own runs at each corner.

```
TX die (vdd_tx, vss_tx)                                         RX die (vdd, vss)
APB (tx port)                                                                                       APB (rx port, client's sideband)
 -> tx_top: registers, PRBS7, alignment pattern, traffic, 16:8 gearbox                             rx_top: 8:16 gearbox, bit slip, PRBS7 checker, training, registers, watchdog <-
      | sixteen words[7:0] 250 MHz                                                                   ^ sixteen words[7:0] 250 MHz      | delay code[5:0]
 -> serializer_8to2 -> mux_2to1 -> tx_driver --Cc-- pad == 20 mm trace == pad -> pulse_receiver -> sampler -> deserializer_2to8 -> word[7:0]
        ^ 500/250 MHz      ^ 1 GHz                        two neighbours         | NRZ               ^ clock, clock_b   ^ phase0/1, word clock
 tx_clock_divider <- tx_clock_buffer <- 1 GHz                                    |                    |                  |
          mux_2to1 (1,0) -> tx_driver --Cc-- pad == clock trace == pad -> pulse_receiver -> delay_line -> clock_buffer -> rx_clock_divider (/4)
                                                                                              ^ delay code from rx_top
```

## Results

All figures are from the schematic: the transistor subcircuits in `blocks/` with the kit's corner models. No layout is drawn yet, and the link model has not yet been run on parameters from the block benches, so no figure comes from an extracted layout or from the model. The sign-off figures come from one `signoff run signoff/lane.toml` of the tree as committed, named below as the run `signoff`; the others come from the make targets named beside them, with more detail in `doc/bench_results.rst`.

| Figure | Typical | Slow | Fast | Limit | Run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s, transistor lane | 0 of 160 | 0 of 160 | 0 of 160 | 0, at least 127 bits | signoff, bench `lane` |
| Latch-output eye, UI | 0.935 | 0.910 | 0.925 | at least 0.55 at slow (stretch 0.65) | signoff, bench `lane` |
| Energy per bit, one data bit and the whole clock path, pJ | 5.48 | 4.35 | 7.20 | at most 15 at typical (stretch 9) | signoff, bench `lane` |
| TX die / RX die supply power, mW | 3.84 / 7.13 | 3.50 / 5.21 | 4.18 / 10.22 | | signoff, bench `lane` |
| Whole-UI alignment found by the compare, bits into the PRBS7 period | 38 | 37 | 39 | | signoff, bench `lane` |
| Delay code chosen by the phase rule | 37 | 28 | 33 | | signoff, bench `lane` |
| ngspice time points per simulated bit | 89.2 | 78.3 | 103.7 | | signoff, bench `lane`, 223 bits simulated |
| ngspice CPU seconds per simulated bit | 1.69 | 1.60 | 2.00 | | signoff, bench `lane`, 223 bits simulated |
| Smallest 150 ps pulse that sets the latch, worse polarity, worst of 30 mismatch samples, mV | | 68.2 | | at most 80 at slow | signoff, bench `receiver` |
| Weaker threshold, worst of 30 mismatch samples at slow and at fast, mV | | 28.5 (worst of both) | | at least 23.4 (project row `rx_immunity`) | signoff, bench `receiver` |
| Delay line smallest / largest step, ps | 9.80 / 16.63 | 13.15 / 22.28 | 8.58 / 14.49 | smallest at least 1, largest at most 30 at slow | signoff, bench `delay_line` |
| Delay line span, ps | 838.9 | 1085.9 | 655.7 | at least 550 at fast | signoff, bench `delay_line` |
| Shortest clock phase on a code step from 31 to 32, ps | 444.3 | 419.4 | 446.9 | | signoff, bench `delay_line` |
| Channel loss at 1 GHz, trace alone, dB | 3.004 | | | 3.0 within 0.1 | `make channel`, run `channel_typical` |
| RX pad pulse peak / half-height width, mV / ps | 218.3 / 239.9 | 212.2 / 277.2 | 219.3 / 207.5 | | `make channel` |
| Wrong-polarity noise at the RX pad, mV | 13.6 | 13.7 | 15.6 | | `make channel` |
| Bias excursion under PRBS7, mV | 16.0 | 17.6 | 14.4 | at most 20 (budget) | `make termination`, run `termination` |
| Sampler aperture, worst case, ps | | 16.8 | | at most 40 (budget) | `make aperture`, run `aperture_slow` |
| Trained margin, training time, model against transistor eye | | | | 0.3 UI, 50,000 word clocks, 20 % | not run (link model without block-bench parameters) |

CPU seconds per bit depend on the machine's load (another run of the same tree read 1.82, 1.63 and 2.03). The lane compares 160 bits at each corner, which shows the lane working on transistors and proves no low error rate. The eye is the horizontal opening of the latch output at mid-rail over the compared span, from deterministic effects alone, since ngspice's devices are silent in transient.

Only `signoff run` judges the slice, and only its last line SIGNOFF PASS means signed off. The present verdict is OPEN: every row that is not met, and every part not yet built, is listed with its reason in `signoff/pending`, which CI prints.

## Blocks

| Block | Die | Function | Devices |
|---|---|---|---|
| tx_clock_buffer | TX | four-stage buffer of the 1 GHz clock for seventeen muxes, the divider and the tree wire | 8 |
| tx_clock_divider | TX | /2 and /4 of the 1 GHz clock, C2MOS flops, synchronous reset | 32 |
| serializer_8to2 | TX | word captured on the falling clock_250m, 8:4 and 4:2 latch-and-mux stages | 124 |
| mux_2to1 | TX | half-rate final mux with a matched phase splitter, tied 1,0 it forwards the clock | 16 |
| tx_driver | TX | predriver taper, 17 ohm inverter, 33 ohm rppd, 1 pF cap_cmim | 8 |
| rx_termination | RX | 50 ohm rppd to a replica of the receiver's input stage, MOS decoupling on the bias | 6 |
| pulse_receiver | RX | self-biased inverter with a diode load, cross-coupled latch set and reset by a source-degenerated ratioed pair, output buffer | 15 |
| delay_line | RX | sixteen inverting stages with MOS gate loads switched from their select lines, 3 thermometer and 3 binary code bits | 148 |
| clock_buffer | RX | true and complement sampling clocks for sixteen samplers and the divider | 16 |
| sampler | RX | two sense-amplifier flops on clock and clock_b, odd retimed to the clock's rising edge | 50 |
| rx_clock_divider | RX | 2-bit Johnson counter of single-clock flops on clock_b with latched dynamic nodes, phase and word clock buffers for sixteen deserializers | 64 |
| deserializer_2to8 | RX | six capture flops on the divider phases, retimed to the rising word clock | 134 |

The channel, `channel/package_trace.sp`, is the project's own RLGC ladder of three coupled 20 mm lines in 20 sections, with skin and dielectric branches, 200 fF of pad and ESD at each end, and neighbours coupled by 0.08 of the self inductance and 0.05 of the line capacitance. Its loss is 3.0 dB at 1 GHz for the trace alone in a 50 ohm system. The line is 50 ohm in its external inductance over its capacitance; the skin effect's internal inductance raises its characteristic impedance to 71 ohm at 1 GHz (see `doc/design_notes.rst`).

## Use

```
make lane     # the typical transistor lane through signoff, with its figures
make check    # the project's tests, then signoff run on every configuration in signoff/
make model    # the link model, build/model/pulselane_model, and its twin with the test synchroniser
```

`make channel`, `make termination`, `make aperture`, `make model-parameters` and `make lane-reset-shift` run the longer benches named in the results, `make capture` prints the word path's capture timing with the load of sixteen deserializers, and `CORNER=slow` or `CORNER=fast` picks another corner where a target takes one.

The project needs the `signoff` command, the kit (IHP SG13G2 under `$PDK_ROOT`), ngspice with the kit's OSDI models, GNU make, Verilator 5 with a C++17 compiler for the link model, and Python 3 with numpy, matplotlib and pytest (`requirements.txt`). The Makefile builds `build/venv` from `requirements.txt` for every target that runs Python, and `.ci/run` installs only missing system packages, then runs `make check` and prints `signoff/pending`.

## Documents

- `doc/design_review.rst`: the reviews of the plan and of the first lane, each failing case with its fix and covering run.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/logic_plan.rst` and `doc/logic.rst`: the rules of the logic and its implementation.
- `doc/registers.rst`: the register maps of both dies.
- `doc/training.rst`: the training code's API and sequence.
- `doc/link_model.rst`: the link model's equations, parameters, assumptions, figures and logic cases.
- `doc/bench_results.rst`: figures of the make targets (channel, termination, sampler aperture, reset release, link model parameters, capture timing).
- `doc/img/channel_loss.png`: loss and far-end crosstalk of the trace, written by `benches/channel.py --plot`.
- `doc/img/lane_eye_typical.png`: the latch-output eye of the typical lane in the run `signoff`, written by `benches/plot_eye.py`.
- `doc/img/training_trace_slow.png` and `doc/img/bathtub_slow.png`: the applied code and error counts against word clocks during training, and the bathtubs of the sixteen bits at the trained code, from the model bench at slow in the run `signoff`, written by `benches/plot_model.py`.

`make plots` writes them again, the eye and the model plots from the last `make check`.
