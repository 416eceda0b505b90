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

The pulse receiver is drawn (`layout/pulse_receiver.py`, described in `doc/datasheet.rst`), and sign-off simulates its extracted netlist, with the wiring capacitance that Magic extracts, in the data path and in the clock path. The other blocks are the schematic subcircuits in `blocks/` with their estimated wire loads. Figures marked "extracted receiver" come from such a deck; the model figures come from the link model, parameterised at each corner by the blocks' own runs on the same netlists. The sign-off figures come from one `signoff run signoff/lane.toml` and one `signoff run signoff/rx.toml` of commit 8de4007, run by `.ci/run` on a clean clone with an empty HOME and named below as the run `signoff`; the rows that name another run come from it. Figures marked "schematic" without a receiver come from the make targets named beside them, with more detail in `doc/bench_results.rst`, which says where a run came before a change of its blocks. The run folders of the make targets are not kept, so each such row names the commit that recorded its figures ("recorded in"), and a row names the commit whose sources its run used ("on the sources of") only where that is recorded.

| Figure | Typical | Slow | Fast | Limit | Origin, run |
|---|---|---|---|---|---|
| PRBS7 bit errors at 2 Gb/s at the trained code, transistor lane | 0 of 128 | 0 of 128 | 0 of 128 | 0, at least 127 bits | extracted receiver, signoff, bench `lane` |
| Delay code trained by the logic and the training code on the model | 35 | 25 | 31 | | model on the extracted receiver's block runs, signoff, benches `model` and `lane` |
| Latch-output eye, UI | 0.945 | 0.913 | 0.959 | at least 0.55 at slow (stretch 0.65) | extracted receiver, signoff, bench `lane` |
| Energy per bit, one data bit and the whole clock path, pJ | 7.61 | 6.39 | 9.37 | at most 15 at typical (stretch 9) | extracted receiver, signoff, bench `lane` |
| TX die / RX die supply power, mW | 7.83 / 7.38 | 7.18 / 5.59 | 8.44 / 10.30 | | extracted receiver, signoff, bench `lane` |
| Whole-UI alignment found by the compare, its window, and the model's prediction | 8 (8 to 10), model 8 or 10 | 7 (7 to 9), model 7 or 9 | 7 (7 to 9), model 7 or 9 | | extracted receiver and model, signoff, bench `lane` |
| Trained total margin at an estimated 1e-12: the opening of the 16 bits' envelope at the trained instant less the aperture; the opening; the narrowest bit on its own, UI | 0.708; 0.732; 0.765 | 0.666; 0.702; 0.717 | 0.734; 0.754; 0.788 | at least 0.3 on the first figure | model on the extracted receiver's block runs, signoff, bench `model` |
| Training time, all sixteen bits on seventeen lines, no repair, 125 MHz word clocks | 18,243 | 18,243 | 18,240 | at most 50,000 | model, signoff, bench `model` |
| Model eye against the transistor eye over the same compared edges, % | 0.27 | 1.12 | 0.23 | at most 20 | model and extracted receiver, signoff, bench `lane` |
| Model latch-output edges against the transistors', mean absolute error, ps | 2.90 | 4.02 | 2.40 | at most 15 (project row `edge_timing`) | model and extracted receiver, signoff, bench `lane` |
| Logic bench: failed checks, cases, dead-lane flag, unknown outputs after reset | 0, 243, 1, 0 | | | 0, at least 3, 1, 0 | logic and model, signoff, bench `logic` |
| Logic through the kit's stock OpenROAD flow, worst setup / hold slack at the slow Liberty corner with a 5 % derate, ns | tx_top +0.211 / +0.039, rx_top +0.547 / +0.206 | | | at least 0 | flow, signoff, bench `flow` |
| The same at the fast Liberty corner, ns | tx_top +1.000 / +0.115, rx_top +2.646 / +0.100 | | | at least 0 | flow, signoff, bench `flow` |
| Violations after detailed routing; cells and flops after the flow's synthesis | tx_top 0; 3,495 and 729. rx_top 0; 18,802 and 3,135 | | | 0 | flow, signoff, bench `flow` |
| ngspice time points / CPU seconds per simulated bit, transistor lane | 94.3 / 7.03 | 75.3 / 6.08 | 118.5 / 7.85 | | extracted receiver, signoff, bench `lane`, 159, 159 and 158 bits simulated, beside every other run of the configuration at once |
| Model CPU seconds per simulated bit | 2.5e-6 | 2.2e-6 | 2.4e-6 | | model, signoff, bench `model` |
| Trained margin with the clock receiver at the widest set-reset split of either sign among 30 samples, UI | | 0.750 and 0.731 | | at least 0.3 | model on the schematic receiver before its loads were narrowed and the TX divider resized, `make review-clock-receiver`, run `review_clock_receiver`, recorded in fc6f73c |
| Trained margin with the forwarded clock moved 0 to 450 ps against the data, UI | | | 0.791 to 0.805 | at least 0.3 | model on the schematic receiver before its loads were narrowed and the TX divider resized, `make review-skew`, run `review_skew`, recorded in fc6f73c |
| Smallest 150 ps pulse that sets the latch, worse polarity, worst of 30 mismatch samples, mV | | 60.4 | | at most 80 at slow | extracted receiver, signoff, `signoff/rx.toml` |
| The same at slow process and supply and -40 C, mV | | 77.1 | | at most 80 (row `rx_sensitivity_cold`) | extracted receiver, signoff, `signoff/rx.toml` |
| Weaker threshold, worst of 30 mismatch samples at slow and at fast, mV | | | 33.6 (worst of both, at fast) | at least 23.4 (project row `rx_immunity`) | extracted receiver, signoff, `signoff/rx.toml` |
| The same at fast process, 1.14 V and 105 C, mV | | | 34.7 | at least 23.4 (project row `rx_immunity_hot`) | extracted receiver, signoff, `signoff/rx.toml` |
| Weaker threshold for a 300 ps pad pulse at fast process, 1.26 V, -40 C and worst-case passives, worst of 30 mismatch samples, mV | | | 27.2 | at least 25.1 (row `rx_immunity_wide`) | extracted receiver, signoff, `signoff/rx.toml`, bench `receiver_wide` |
| The same at the fast corner (best-case passives), mV | | | 26.0, unmet and pending | at least 27.1 (row `rx_immunity_wide_fast`) | extracted receiver, `signoff sim signoff/rx.toml receiver_wide --corner fast --samples 30` on the sources of bdb08e8 |
| Clock path drift per degree / per millivolt of `vdd`, largest; change that the trained code survives with 0.3 UI left, least | temperature not run, 3.03 ps/mV; 31.4 mV | 0.943 ps/C, 3.77 ps/mV; 101.5 C, 24.1 mV | 0.725 ps/C, 2.78 ps/mV; the whole 145 C, 44.6 mV | the client's rule: re-centre after 40 C or 10 mV, which leaves at least 0.3 UI (0.3545 at slow) | model on the extracted receiver's block runs, `make drift` and `make supply-drift`, runs `drift_CORNER` and `supply_drift_CORNER` |
| PRBS7 bit errors after a move of `vdd` over 30 ns at the trained code: the whole range; 10 mV | | 64 of 128, one bit off; 0 of 128 | 17 of 128; 0 of 128 | a training after any move beyond the rule | extracted receiver, `make supply-step`, run `supply_step` |
| Drawn pulse receiver: DRC errors in the kit's KLayout deck, LVS | 0, 16 devices and 4 ports match (as netgen counts them) | | | 0, match | layout, signoff, `signoff/rx.toml` |
| Drawn pulse receiver: area, extracted wiring capacitance | 652.7 um2, 36.3 fF | | | | layout, signoff, `signoff/rx.toml` |
| TX driver's pad pulses, smaller polarity's peak over the larger's | 0.9988 | 0.9996 | 0.9912 | at least 0.9 (project row `pulse_symmetry`) | schematic driver with the extracted receiver on the pad, signoff, bench `driver_pulse` |
| Delay line smallest / largest rising step, ps | 9.47 / 16.93 | 13.28 / 22.26 | 8.78 / 14.07 | smallest at least 1, largest at most 30 at slow | schematic, signoff, bench `delay_line` |
| Delay line smallest / largest falling step, ps | 6.88 / 14.81 | 8.97 / 19.09 | 6.19 / 12.67 | smallest at least 1, largest at most 30 at slow (project rows) | schematic, signoff, bench `delay_line` |
| Delay line span, ps | 839.1 | 1086.0 | 656.0 | at least 550 at fast | schematic, signoff, bench `delay_line` |
| Shortest clock phase on a code step from 31 to 32, ps | 444.2 | 418.1 | 446.7 | | schematic, signoff, bench `delay_line` |
| Worst capture slack of the word path with seventeen deserializers, ps | 192.1 | 64.3 | 279.0 | | schematic, `make capture`, runs `capture_CORNER`, recorded in 93b8874 |
| Serializer setup / hold at its word pins; deserializer clock-to-output through 928 um of route to the logic, ps | 190.2 / -8.3; 391.9 to 427.5 | 252.6 / -2.1; 523.7 to 569.8 | 144.8 / -10.3; 312.9 to 338.3 | | schematic, `make word-timing`, run `word_timing`, recorded in 93b8874 |
| Worst slack of the serializer / data mux with seventeen serializers, ps | 30.9 / 77.0 | 42.2 / 83.7 | 24.7 / 56.1 | | schematic, `make tx-timing`, runs `tx_timing_CORNER`, recorded in 93b8874 |
| Crossed corners (ss -40 C 1.14 V, ff 105 C 1.14 V, tt and ss and ff with the other passives): figures out of their limits | none of 12 held figures and no wide-pulse immunity below 1.5 times its crossing's worst-pattern noise (least 1.69, at ff 105 C 1.14 V) | | | project rows, capture and TX slack above 0, no TX bit error, immunity over noise at least 1.5 | schematic blocks with the extracted receiver, `make crossed`, run `crossed` on the sources of b12bdd3, table in `doc/bench_results.rst` |
| Channel loss at 1 GHz, trace alone, dB | 3.004 | | | 3.0 within 0.1 | schematic channel, `make channel`, run `channel_typical` on the sources of b12bdd3 |
| RX pad pulse peak / half-height width, mV / ps | 219.0 / 238.6 | 212.9 / 275.9 | 219.9 / 206.3 | | schematic, `make channel`, runs `channel_CORNER` on the sources of b12bdd3 |
| Wrong-polarity crosstalk at the RX pad under PRBS7 / worst-pattern noise by peak distortion, mV | 12.5 / 15.8 | 11.7 / 14.0 | 13.1 / 18.0 | | schematic, `make channel`, runs `channel_CORNER` on the sources of b12bdd3 |
| Bias excursion under PRBS7, mV | 16.0 | 17.7 | 14.4 | at most 20 (budget) | schematic, `make termination`, run `termination`, recorded in c633dd7 |
| Sampler aperture, worst case, ps | | 16.8 | | at most 40 (budget) | schematic, `make aperture`, run `aperture_slow`, recorded in 5b4eb18 |

The model's margin is the opening, at the trained instant, of the envelope of the sixteen bits' 1e-12 bathtubs, less the sampler's measured aperture. One sampling clock decides every bit at that instant, so the opening is the intersection of the bits' open regions there, and it is zero when the instant lies outside it. Each bathtub comes from the deterministic jitter of about 24,000 decisions per bit with random jitter off, convolved with a Gaussian of 4.24 ps rms (3 ps rms on the clock and 3 ps rms on the data, as the specification assumes). The narrowest bit's own margin, printed beside it, is never smaller. It is an estimate: no error rate of 1e-12 was simulated. The lane compares 128 bits at each corner, which shows the lane working on transistors and proves no low error rate. The eye is the horizontal opening of the latch output at mid-rail over the compared span, from deterministic effects alone, since ngspice's devices are silent in transient. CPU seconds depend on the machine's load.

CI time: `make check` times each of its stages with the CPU time of its whole process tree (`python/pulselane/stagetime.py`, records in `build/stages`), and `.ci/run` prints the table. The last complete `.ci/run` on a clean clone with an empty HOME on this machine (8 cores, no other work) was of commit 8de4007, with the seventeenth bit. It passed in 2,857 s (47.6 minutes), with SIGNOFF PASS for `signoff/lane.toml` and `signoff/rx.toml` and 800 tests passed and one expected failure. A later clean-clone run, of 5ad025c with the supply benches and the receiver's new locked row, passed in 1,494 s (24.9 minutes) and 10,893 CPU s on a machine where the lane's sign-off used 8,343 CPU s against 16,602 for the same benches (stages: build 29.5 s, tests 1,464.2 s, lane 1,361.7 s, receiver 1,364.7 s), with SIGNOFF PASS for the lane, SIGNOFF OPEN for the receiver on its pending row, and 938 tests passed and one expected failure. The table below is that of 8de4007.

| Stage | Wall s | CPU s | What runs |
|---|---|---|---|
| build | 63.8 | 225.4 | the environment, the model's two builds and the drawn receiver's GDS, side by side |
| test | 2,792.7 | 697.6 | 801 tests, at niceness 10 beside both sign-off runs |
| signoff-lane | 2,640.2 | 16,602.4 | the lane's fourteen runs, all started at once (three lane decks with their block runs, the delay line, driver pulse, model, logic and flow benches), then its two faults |
| signoff-rx | 2,567.8 | 3,187.3 | the receiver's DRC, LVS, extraction, six rows of 30 samples and two faults, at niceness 10 on up to eight cores |
| whole run | 2,857 | 20,713 | against the 30-minute target, which it misses by 17.6 minutes |

In that run, counted from the start of `.ci/run`, the delay-line decks ended 17.5 to 19.3 minutes in, the lane decks 24.8 to 29.7, the model bench 30.4 to 31.3, the logic bench 41.4 and the flow 41.6 minutes in (`rx_top` 2,399 s, its routing 2,061 s of wall time and 6,826 CPU s on eight threads), and the receiver's configuration about 43 minutes in. The tests ended last, 47.6 minutes in: their CPU time doubled to 698 s with the seventeenth bit's cases, at niceness 10 behind every sign-off run. The whole run's CPU time, 20,713 s, is a floor of 43.2 minutes on 8 cores.

The seventeenth bit's cost in this run, against the run of 2e433c7 (42.2 minutes, 19,046 CPU s): the flow's synthesis of `rx_top` grew from 16,325 to 18,802 cells and its whole flow to 7,419 CPU s; the logic bench grew from 181 to 243 cases, with 16 model cases on seventeen lines; the tests' CPU time doubled; in all 1,667 CPU s more and 5.4 minutes more of wall time. The spread bench, which ended last in the run of 2e433c7, runs in four parts side by side and ended with the rest of the logic bench.

| Lever | Measured | Kept |
|---|---|---|
| `rx_top` smaller: one marker detector on a 17-slot round, error counters that hold from a snapshot | `make logic-size` (run `build/logic_size`, sources of 577a898 and 2e433c7): 14,539 to 12,763 cells and 2,940 to 2,727 flops (hierarchy kept); the flow's synthesis 17,870 to 16,325 cells. Its wire grew by a fifth at 45 %, and iteration 0 of the router left 9,025 violations against 7,479, so routing took about the same CPU time (`doc/logic.rst`, Run time) | yes |
| utilisation 30 % in place of 45 % | iteration 0 of `rx_top`'s router 27 to 28 % less CPU on the old and the new RTL; `tx_top`'s whole routing 14 % less (flow runs `flow_screen/*` and `flow_try5`, `doc/logic.rst`, Run time) | yes |
| via-in-pin on Metal1, two sites of padding, routing to TopMetal1, routability-driven placement, no via generation | on `tx_top`, 60 to 170 more violations after iteration 0, or the same (flow runs `flow_screen/*`) | no |
| every run of the lane's configuration at once, `rx_top` on eight threads | the flow starts with the other runs in place of about ten minutes in and ended 34.3 minutes in; the whole run took 42.2 minutes against 51.5 for 646f433 | yes |
| faults on the shortest bench | the driver fault caught by the pulse symmetry row (one block run a corner) and the settle fault by the sequencer's own bench: the faults took 21 s, against 488 s on the model bench at three corners and the whole logic bench | yes |
| the receiver's configuration on up to eight cores | ended 41.4 minutes in, against 42.3 on three cores in the run of 646f433 | yes |
| the spread bench in four parts side by side | 3.6 minutes of wall time for its 35 cases on four cores, against about ten alone (`doc/design_notes.rst`, Spread bench last in CI); in CI it no longer ends last | yes |
| the lane deck's CPU per bit | on the lane decks of the run of 646f433 with the extracted receiver, `method=trap` saves 15 to 28 % of the Newton iterations and `trtol=14` 18 %, but each moves the edge error by 0.5 to 1.8 ps, beyond 1 % of the figure, and the deck check refuses bench sources without breakpoints; nothing kept (`python/pulselane/lane.py`) | no |

Only `signoff run` judges the slice, and only its last line SIGNOFF PASS means signed off. `signoff/pending`, which CI prints, holds one row of the receiver's configuration, `rx:spec:rx_immunity_wide_fast` (26.0 mV against at least 27.1, a locked row that came after the receiver was drawn and has no attempt recorded yet), so that configuration ends in SIGNOFF OPEN and not in SIGNOFF PASS. Under keys of the project's own it holds the one part of the specification that is not complete, the datasheet (the datasheet gives every figure of the runs but has no run for the sixteen-bit IP's energy per bit or the latency), the CI time against the specification's aim of 30 minutes (above), and the faults of the last design review whose fixes are not built (`doc/design_review.rst`). The clock path's drift with temperature and with the RX supply `vdd` is held by re-centring: at slow, a training at one end of -40 to 105 C, the drift to the other end and `pl_recentre` leave 0.6345 and 0.6122 UI, and the client's rule, a re-centring after 40 C or 10 mV of `vdd`, leaves at least 0.3545 UI at the trained code. A move of `vdd` beyond the rule needs a new training: over the whole range it puts the data a whole bit off at slow on the transistor lane (`make drift`, `make supply-drift` and `make supply-step`, bench results, Clock path drift with temperature and supply, and Supply step on the transistor lane). One test is kept as a listed miss, an expected failure that does not fail CI: `test_envelope_narrows_by_the_skew_spread_to_a_picosecond`, whose envelope narrows by 27.15 ps against the 28.49 ps skew spread, because the model reads the pulse peak on its 5 ps response grid (`doc/design_notes.rst`, Link model). Sign-off gives every bench the drawn receiver's extracted netlist wherever the bench holds the receiver and the schematic of every other block; the datasheet's origins list which deck holds which. The drawn receiver's own configuration, `signoff/rx.toml`, judges every receiver row once, on the extracted netlist with 30 mismatch samples: the sensitivity at slow and at slow and -40 C, the immunity at slow and at fast and at fast, 1.14 V and 105 C, and the immunity to a 300 ps pulse at fast process, 1.26 V and -40 C with worst-case and with best-case passives, where the worst crosstalk is largest and as wide as that pulse (the second row unmet and pending). It holds the planted replica fault and the layout fault, with no DRC error in the kit's KLayout deck and an LVS match.

## Blocks

| Block | Die | Function | Devices |
|---|---|---|---|
| tx_clock_buffer | TX | four-stage buffer of the 1 GHz clock for eighteen muxes (seventeen data bits and the clock), the divider and the tree wire | 8 |
| tx_clock_divider | TX | /2 and /4 of the 1 GHz clock for seventeen serializers, C2MOS flops, synchronous reset retimed by two flops | 54 |
| serializer_8to2 | TX | word captured on the falling clock_250m, 8:4 and 4:2 latch-and-mux stages | 124 |
| mux_2to1 | TX | half-rate final mux with a matched phase splitter, tied 1,0 it forwards the clock | 16 |
| tx_driver | TX | predriver taper, 17 ohm inverter, 33 ohm rppd, 1 pF cap_cmim | 8 |
| rx_termination | RX | 50 ohm rppd to a replica of the receiver's input stage, MOS decoupling on the bias | 6 |
| pulse_receiver | RX | self-biased inverter with a diode load, cross-coupled latch set and reset by a source-degenerated ratioed pair, output buffer; drawn, 26.4 x 24.8 um | 15 |
| delay_line | RX | sixteen inverting stages with MOS gate loads switched from their select lines, 3 thermometer and 3 binary code bits | 148 |
| clock_buffer | RX | true and complement sampling clocks for seventeen samplers and the divider | 16 |
| sampler | RX | two sense-amplifier flops on clock and clock_b, odd retimed to the clock's rising edge | 50 |
| rx_clock_divider | RX | 2-bit Johnson counter of single-clock flops on clock_b with latched dynamic nodes, phase and word clock buffers for seventeen deserializers | 64 |
| deserializer_2to8 | RX | six capture flops on the divider phases, retimed to the rising word clock, two-inverter drivers into the route to the logic | 166 |

The channel, `channel/package_trace.sp`, is the project's own RLGC ladder of three coupled 20 mm lines in 20 sections, with skin and dielectric branches, 200 fF of pad and ESD at each end, and neighbours coupled by 0.08 of the self inductance and 0.05 of the line capacitance. Its loss is 3.0 dB at 1 GHz for the trace alone in a 50 ohm system. The line is 50 ohm in its external inductance over its capacitance; the skin effect's internal inductance raises its characteristic impedance to 71 ohm at 1 GHz (see `doc/design_notes.rst`).

## Set-up

The kit is found through `PDK_ROOT`, the folder that holds `ihp-sg13g2` (on this machine `/opt/pdk`), and the stock flow through `FLOW_HOME`:

```
export PDK_ROOT=/opt/pdk
export FLOW_HOME=/opt/orfs/flow
make test     # builds build/venv and the link model, then runs the tests in tests/
```

Without `PDK_ROOT`, or with no `ihp-sg13g2` kit under it, every target but `make clean` stops at once with a message naming `PDK_ROOT`, and so does `pytest`. The first `make` builds `build/venv` from `requirements.txt` and the link model with Verilator, about four CPU minutes.

## Use

```
make lane     # the typical transistor lane through signoff, with its figures; 12 to 20 minutes
make test     # the tests in tests/, about seven minutes alone
make check    # the project's tests beside signoff run on every configuration in signoff/
make model    # the link model, build/model/pulselane_model, and its twin with the test synchroniser
make layout   # the drawn pulse receiver, build/gds/pulse_receiver.gds, from layout/pulse_receiver.py
```

`make channel`, `make termination`, `make aperture`, `make model-parameters` and `make lane-reset-shift` run the longer benches named in the results, `make capture` prints the word path's capture timing with the load of sixteen deserializers, `make word-timing` the word ports' timing on the slice's own clocks with the route to the logic (every corner unless `CORNER` is given), `make logic-size` the cells and flops of both tops by module, `make tx-timing` the TX divider's, serializer's and data mux's timing with the load of sixteen serializers (at slow unless `CORNER` is given), `make crossed` runs each block's shortest bench at six crossings of the specification's ranges that the locked corners leave out, `make review-clock-receiver` and `make review-skew` make the design review's runs on the link model, `make drift` runs the model bench's block runs at slow and at fast at -40 C and at 105 C and the model trained at one end with the other end's clock-path drift (runs `drift_slow` and `drift_fast`), `make supply-drift` does the same at every corner with `vdd` at 1.14, 1.2 and 1.26 V (runs `supply_drift_CORNER`), `make supply-step` runs the transistor lane at its trained code with `vdd` or `vdd_tx` moved over 30 ns after training and the lane trained at two crossings of supply (run `supply_step`), `make flow` takes `tx_top` and `rx_top` through the stock OpenROAD flow of `$FLOW_HOME` on ihp-sg13g2 into `build/flow` (see `doc/logic.rst`), and `CORNER=slow` or `CORNER=fast` picks another corner where a target takes one. `make lane` prints where its log and figures go (`build/signoff/lane_CORNER`) and follows the bench's log, which gives a line for each step and one a minute while the deck runs.

The project needs the `signoff` command (with the Magic and Netgen it runs for the drawn receiver), the kit (IHP SG13G2 under `$PDK_ROOT`), ngspice with the kit's OSDI models, KLayout with the kit's PCells, GNU make, Verilator 5 with a C++17 compiler for the link model, and Python 3 with numpy, matplotlib and pytest (`requirements.txt`). The Makefile builds `build/venv` from `requirements.txt` for every target that runs Python, and `.ci/run` installs only missing system packages, then runs `make check` and prints `signoff/pending`.

## Documents

- `doc/datasheet.rst`: the client's datasheet: features, pins and ports of both dies, supplies and operating conditions, every characteristic with its origin, run, commit and corner, the register maps, the training sequence and C API, the system requirements, what was not run, and the drawn pulse receiver with its place beside the RX pad.
- `doc/design_review.rst`: the reviews of the plan, the first lane, the slice with the drawn receiver and the circuit repairs, each failing case with its fix and covering run.
- `doc/design_notes.rst`: each design failure met, with its cause and fix.
- `doc/logic_plan.rst` and `doc/logic.rst`: the rules of the logic and its implementation.
- `doc/registers.rst`: the register maps of both dies.
- `doc/training.rst`: the training code's API and sequence.
- `doc/link_model.rst`: the link model's equations, parameters, assumptions, figures and logic cases.
- `doc/bench_results.rst`: figures of the make targets (channel, termination, sampler aperture, reset release, link model parameters, capture timing, design review runs on the link model, TX timing, word port timing, crossed corners, clock path drift with temperature and supply, supply step on the transistor lane).
- `doc/img/pulse_receiver_layout.png`: the drawn pulse receiver, written by `layout/plot_layout.py` (`make layout-plot`).
- `doc/img/channel_loss.png`: loss and far-end crosstalk of the trace, written by `benches/channel.py --plot`.
- `doc/img/lane_eye_typical.png`: the latch-output eye of the typical lane on the extracted receiver in the run `signoff`, written by `benches/plot_eye.py`.
- `doc/img/training_trace_slow.png` and `doc/img/bathtub_slow.png`: the applied code and error counts against word clocks during training, and the bathtubs of the sixteen bits at the trained code, from the model bench at slow in the run `signoff`, written by `benches/plot_model.py`.

`make plots` writes them again, the eye and the model plots from the last `make check`.
