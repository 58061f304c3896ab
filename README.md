# SUMAC-STROBE

SUMAC-STROBE is a 32-cell, 1 GS/s switched-capacitor waveform recorder with a self-trigger, hard
IP in SKY130 for an impulse-radio receiver. It keeps the last 32 ns of its analog input (0.1 to
0.4 V) as charges on 32 MIM capacitors and stops on its own trigger. The sampling strobes come
from two 16-stage shift rings clocked on the two phases of a 500 MHz clock, so every sampling edge
is a clock edge and no DLL or delay line sets the timing. After a stop the cells are read one by
one, oldest first, through a precharged bus and a PMOS source follower into the host chip's ADC,
one cell every six 125 MHz cycles (20.8 MS/s).

## Running it

The main job records a 100 MHz sine and a self-triggered pulse with the whole channel at typical,
reads both back through the controller, and leaves a plot of the two records in
build/record_typical.png (two simulations side by side, about 12 minutes on two cores):

    make record

The tests (the measurement scripts' own tests, then `signoff run` on every configuration in
signoff/) are run by:

    make test

`make help` lists every target. Both commands make the Python environment in build/venv from
requirements.txt first (and install python3-venv with apt if the system Python lacks it), and
both draw the three drawn blocks. They need these tools on the PATH (the versions are those of the
machine that ran the results below):

| Tool | Used for | `make record` | `make test` |
|---|---|---|---|
| signoff | running the benches and judging every check | yes | yes |
| ngspice (ngspice-45) | every analog bench | yes | yes |
| Icarus Verilog (13.0) | the controller in the whole-channel benches, the model, the controller's testbench and reset test | yes | yes |
| KLayout (0.30) | drawing the sample array, the strobe generator and the clock receiver (klayout.db) and the layout pictures | yes | yes |
| Magic (8.3) | extraction and DRC of the drawn blocks, through signoff | yes | yes |
| Netgen (1.5) | LVS of the drawn blocks, through signoff | | yes |
| Yosys (0.69) | the reset test's netlist of kit cells and the controller's synthesis | | yes |
| OpenROAD (the stock flow in $FLOW_HOME) | the controller's place and route and its timing | | yes |

The record bench runs the 500 MHz clock only while the channel acquires. During each readout the
rings and the trigger are idle, so the clock is parked and a bench 125 MHz clock takes over the
controller; a running clock costs several CPU seconds a nanosecond of simulation.

Longer runs are make targets outside CI. `make crossings` runs each block's shortest bench, the
strobe bench with 10 samples, the trigger and the clock receiver's skew bench with 30, at the nine
crossed corners and rewrites doc/crossings.md (about three hours on four cores). `make duty` runs
the duty bench with 30 samples at ss_cold for a clock 1% long and 1% short (about 85 CPU minutes
each). `make layout-image` redraws the pictures of the drawn blocks. `make controller-image` takes
the controller through the OpenROAD flow (the bench controller_flow, about 4 CPU minutes on two
cores) and redraws doc/controller_routed.png from its final GDS. `make datasheet
SIGNOFF_OUT=build/signoff` writes the datasheet's tables (doc/datasheet_results.rst) and plots
from what `signoff run` left there.

CI runs `.ci/run`, which installs what the tests need, runs `make test` and prints signoff/pending.

## Blocks

```
 CKP/CKN ─► clock_receiver ─ CKA/CKB ─┬─► strobe_generator ─ STROBE[31:0] ─► sample_array ◄─ VIN (50 ohm)
                                      │      CLK125 │ ▲ RUN                        │ BUS
                                      │             ▼ │                            ▼
                                      │       acq_controller ── RADDR,RDEN,PRE ─► readout ─► VOUT ─► ADC
                                      │          ▲ TRIG   │ CLR
                                      │      trig_sync    │      (trig_sync is clocked by CLK125)
                                      │          ▲        ▼
                                      └────────► trigger ◄─ VIN, VTH
```

The five analog blocks are hand-written SPICE on the SKY130 1.8 V devices (spice/), and the
acquisition controller core is synthesisable SystemVerilog (rtl/acq_controller.sv). The channel
top level, spice/sumac_strobe.spice, wires the blocks and the TRIG register (spice/trig_sync.spice)
and is included by the whole-channel benches. A real-number SystemVerilog model of the channel
(model/sumac_strobe_model.sv) takes its parameters from block runs at each corner and runs the
controller RTL unchanged; it gives the ENOB and the controller's testbench. doc/ holds the
datasheet (doc/datasheet.rst), the design review table, the design notes and the crossed-corner
results.

The channel meets every row of the specification at its locked corners: the trigger fires and
stays quiet in 30 untrimmed samples at tt, ss_cold and ff_hot, TRIG is retimed in the channel by
its own register with an MTBF far beyond any lifetime, and the blocks' shortest benches were run
at the crossings of the supply, temperature and passive ranges and at the skewed process corners
(doc/crossings.md). Three blocks are drawn (layout/, `make layout`): the sample array, the strobe
generator under it and the clock receiver, and every bench that holds one of them simulates its
extracted layout. The trigger, the TRIG register and the readout are schematics with wire
estimates. The clock receiver's six-bit skew trim, which the controller loads on a calibration
request, lets the channel take a host clock of 49 to 51 % duty cycle. The controller passes its
testbench around the model and its reset test, and goes through the stock OpenROAD flow on
sky130_fd_sc_hd with no violation and no negative slack. What is open is listed, with its
figure, in signoff/pending: above all the drawn clock receiver, whose extracted wiring slows its
chain inputs so that its skew sigma, slope and trim step miss their goals.

![The whole-channel record at typical: a 100 MHz sine and a self-triggered pulse, read back](doc/record_typical.png)

The plot is from the record bench at tt in the CI run of commit fcf5db8 described below, drawn
by scripts/plot_record.py from that run's record_sine.txt and record_pulse.txt.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit fcf5db8 with an empty
HOME, on 2026-12-21 on this machine (eight cores), whose `signoff run
signoff/sumac_strobe.toml` and `signoff run signoff/sample_array.toml` both ended SIGNOFF PASS.
doc/datasheet.rst gives the same run's figures with minimum, typical and maximum. Benches that
hold the sample array simulate its extracted layout ("extracted array"); the clock receiver,
strobe generator, trigger, TRIG register and readout are schematics with wire estimates. Rows
with mismatch give the worst of their 30 samples.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| bandwidth (-40 C / 85 C) | at least 500 MHz | 1298 / 950 MHz | 743 / 565 MHz | 1916 / 1418 MHz | extracted array alone | met |
| inl | at most 3 mV | 0.439 mV | 0.477 mV | 0.704 mV | extracted array | met |
| strobe_spread | at most 15 ps rms | | 9.61 ps (30 samples, sigma 1.89 ps) | | extracted array | met |
| strobe_count | 0 | | 0 (30 samples) | | extracted array | met |
| trigger_fires | 0 missed | 0 (30 samples) | 0 (30 samples) | 0 (30 samples) | schematic | met |
| trigger_quiet | 0 false fires | 0 (30 samples) | 0 (30 samples) | 0 (30 samples) | schematic | met |
| noise (85 C, estimate: .noise plus kT/C) | at most 0.6 mV rms | 0.366 mV | 0.326 mV | 0.421 mV | extracted array | met |
| power | at most 8 mW | 7.13 mW | | | extracted array | met |
| record_typical | at most 5 mV rms | 0.749 mV | | | extracted array | met |
| record_corners | at most 10 mV rms | 0.749 mV | 1.021 mV | 0.605 mV | extracted array | met |
| model_agreement | at most 3 mV rms | 1.261 mV | | | model against extracted array | met |
| enob (stretch) | at least 6 bits | 7.89 bits | 8.23 bits | 7.55 bits | model | met |
| controller_bench | 0 failures | 0 (404 records at each end of the trigger's timing) | | | logic around the model | met |
| controller_reset | 0 unknown outputs | 0 (RTL and kit-cell netlist) | | | logic | met |
| controller_route | 0 violations | 0 | | | sky130_fd_sc_hd, routed | met |
| controller_setup, controller_hold (slow and fast, 5% derate) | at least 0 ns | 0.041 ns, 0.120 ns | | | sky130_fd_sc_hd, routed | met |

The project's own checks from the design review (headroom, ADC settling, the RUN sweep, the
trigger's phase, offset and time above the level, the TRIG chain's MTBF, latency, the live input,
start-up and the model's timing), each held by a goal, are in the datasheet (doc/datasheet.rst,
Design checks) with the same run's figures, and so are every row's minimum, typical and maximum,
the plots and the pins.

The planted faults are all caught in that run: the track switch drawn too narrow (bandwidth row)
and the missing via (LVS) in the sample array's configuration, and the crossed ring taps of the
strobe generator (model_timing row) and the controller's stop position one period late
(controller_bench row) in the channel's.

At the five crossed corners every row that `make crossings` runs was met except the
sample-interval spread at ff, 1.62 V, 85 C (21.9 ps in one of 10 samples), which is
listed in signoff/pending (doc/crossings.md, from commit 36b6639).

## CI time

Time of each bench in the CI run of commit fcf5db8: one ngspice thread a simulation, eight runs
at a time, so these are wall times of one-thread runs on a machine that was at times busier than
its eight cores. The record bench runs its two simulations side by side, model_agreement its four
block runs beside the transistor record, and model_enob its three block runs side by side before
the model, so their times are those of the whole run.

| Bench | Corners | Runs | Seconds a run (tt / ss_cold / ff_hot) | Minutes in all |
|---|---|---|---|---|
| bandwidth (-40 and 85 C) | tt, ss_cold, ff_hot | 2 each | 1 / 1 / 1 | 0.1 |
| headroom | tt, ss_cold, ff_hot | 1 each | 3 / 3 / 3 | 0.1 |
| noise (85 C) | tt, ss_cold, ff_hot | 1 each | 4 / 4 / 4 | 0.2 |
| inl | tt, ss_cold, ff_hot | 1 each | 871 / 763 / 846 | 41.3 |
| strobe | ss_cold | 30 samples | 104 (largest 122) | 52.0 |
| run_sweep | tt, ss_cold, ff_hot | 1 each | 594 / 598 / 591 | 29.7 |
| trigger | tt, ss_cold, ff_hot | 30 samples each | 33 / 42 / 40 (largest 58) | 58.0 |
| trigger_phase | tt, ss_cold, ff_hot | 1 each | 367 / 265 / 255 | 14.8 |
| power | tt | 1 | 365 | 6.1 |
| record (two simulations side by side) | tt, ss_cold, ff_hot | 1 each | 919 / 899 / 889 | 45.1 |
| latency | tt, ss_cold, ff_hot | 1 each | 362 / 356 / 344 | 17.7 |
| live_input | tt, ss_cold, ff_hot | 1 each | 94 / 97 / 106 | 4.9 |
| startup | tt, ss_cold, ff_hot | 1 each | 360 / 322 / 337 | 17.0 |
| trig_mtbf | ss_cold | 1 | 391 | 6.5 |
| model_agreement (four block runs and the transistor record side by side) | tt | 1 | 908 | 15.1 |
| model_enob (three block runs, then the model) | tt, ss_cold, ff_hot | 1 each | 232 / 227 / 250 | 11.8 |
| controller_bench | tt | 1 | 85 | 1.4 |
| controller_reset | tt | 1 | 2 | 0.0 |
| controller_flow (two cores) | tt | 1 | 268 | 4.5 |

The CPU time that the whole `.ci/run` used (the user time of all its processes, with the Python
environment, the tests and the sample array's own configuration) was 328.2 minutes, in 48
minutes of wall time, so `signoff run signoff/sumac_strobe.toml` stayed within the 360 CPU
minutes, though above the 240 aimed at. Its spec stage ran 2650 s and its two faults 157 s. The
longest single simulation was the pulse record at tt (917 s); the inl bench at tt took 871 s.
The sample array's configuration (DRC, LVS, extraction, its bandwidth row and its two faults)
took under a minute.

## Sign-off

The project needs the `signoff` command, which judges what the project builds: it simulates every
bench of signoff/sumac_strobe.toml at the corners and mismatch samples that the locked limits file
signoff/sumac_strobe.limits.toml gives, and holds each figure to its limit. The project's own
code writes no part of that judgement. Its last line is the verdict, and only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, with its
measured figure and its reason.

## Repository

| folder | contents |
|---|---|
| spice/ | the five blocks, one block a file, and the channel top level |
| benches/ | ngspice testbenches, their shared includes (clock source, ADC input model, controller co-simulation), the model's block decks and testbenches (benches/model/) and the controller's testbench and reset test (benches/controller/) |
| rtl/ | the acquisition controller core |
| model/ | the real-number model of the channel |
| flow/ | the controller's OpenROAD flow: its config.mk, SDC and corner report |
| scripts/ | measurement scripts run after the benches and the module that they share (channel_bench.py: the cell count, the ngspice runner and the ADC value), the record bench's runner, the model benches and their parameter extraction, the controller's flow script, the datasheet's tables and plots, the record and routed-controller plots and the crossed-corner run |
| tests/ | pytest tests of the measurement scripts and of every script's usage and input errors, the planted faults (tests/faults/) and test inputs (tests/cases/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawing scripts of the sample array, the strobe generator and the clock receiver, and their picture script |
| doc/ | datasheet, design review table, design notes, crossed corners, plots |
