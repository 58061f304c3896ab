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
stays quiet in 30 untrimmed samples at tt, ss_cold and ff_hot, and at ff and ss with 1.62 V and
85 C (project rows), for 1 ns pulses at eight phases over the clock period, TRIG is retimed in
the channel by its own register with an MTBF far beyond any lifetime, and the blocks' shortest benches were run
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

The plot is from the record bench at tt in the CI run of commit a27e421 described below, drawn
by scripts/plot_record.py from that run's record_sine.txt and record_pulse.txt.

## Results

Every figure below is from one run of `.ci/run` on a clean clone of commit a27e421 with an empty
HOME, on 2026-12-21 on this machine (eight cores). Its `signoff run` of the sample array, the
strobe generator and the clock receiver ended SIGNOFF PASS. The channel's ended SIGNOFF FAIL,
because two goals that were not yet on the pending list missed (startup_ramp, 13.0 ns at ss_cold
against 10 ns, now listed) or gave no figure (trig_mtbf, whose measuring window ended 20 ps too
early with the drawn receiver, since mended: 19.1 log10 years at ss_cold in a `signoff sim` run of
the mended bench). Every row of the specification that was measured was met; the stretch row
enob gave no figure at ss_cold (listed in signoff/pending). The start-up figures of that run came
from time steps of up to 0.1 ns; with 5 ps steps startup_ramp misses its goal at tt as well
(datasheet, Design checks, which gives the figures).
doc/datasheet.rst gives the same run's figures with minimum, typical and maximum. The sample
array, the strobe generator and the clock receiver are simulated from their extracted layouts;
the trigger, the TRIG register and the readout are schematics with wire estimates. Rows with
mismatch give the worst of their samples.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| bandwidth (-40 C / 85 C) | at least 500 MHz | 1298 / 950 MHz | 743 / 565 MHz | 1916 / 1418 MHz | met |
| inl | at most 3 mV | 0.466 mV | 0.472 mV | 0.874 mV | met |
| strobe_spread | at most 15 ps rms | | 11.61 ps (30 samples) | | met |
| strobe_count | 0 | | 0 (30 samples) | | met |
| trigger_fires | 0 missed | 0 (30 samples) | 0 (30 samples) | 0 (30 samples) | met |
| trigger_quiet | 0 false fires | 0 (30 samples) | 0 (30 samples) | 0 (30 samples) | met |
| noise (85 C) | at most 0.6 mV rms | 0.366 mV | 0.326 mV | 0.421 mV | met |
| power | at most 8 mW | 7.86 mW | | | met |
| record_typical | at most 5 mV rms | 1.573 mV | | | met |
| record_corners | at most 10 mV rms | 1.573 mV | 2.644 mV | 0.545 mV | met |
| model_agreement | at most 3 mV rms | 2.221 mV | | | met |
| enob (stretch) | at least 6 bits | 7.91 bits | not measured | 7.56 bits | open at ss_cold |
| controller_bench, controller_reset, controller_route | 0 | 0 | | | met |
| controller_setup, controller_hold | at least 0 ns | 0.032 ns, 0.123 ns | | | met |
| receiver_skew (goal) | sigma at most 3 ps | 2.86 ps | 3.81 ps | 2.32 ps | open |
| receiver_slope (goal) | at least 4.5 mV/ps | 3.58 mV/ps | 4.19 mV/ps | 3.17 mV/ps | open |
| receiver_trim_step (goal) | at most 1.5 ps | | 2.58 ps | | open |
| duty_spread (goal, 51/49 % clock, trimmed) | at most 15 ps rms | | 10.60 ps (6 samples) | | met |

The trigger rows above come from the earlier trigger bench (three phases for each latch, pulses
1.1 ns wide at half height) and the first StrongARM sizes. With the present trigger and bench,
30 samples each at ss_cold, at ff, 1.62 V, 85 C and at ss, 1.62 V, 85 C missed no firing pulse
and fired on no quiet one, and power at tt is 7.914 mW (`signoff sim` runs of 2026-12-23; design
notes, Trigger hold at 1.62 V, 85 C).

The project's own checks from the design reviews (headroom, ADC settling, the RUN sweep, the
trigger's phase, offset and time above the level, the TRIG chain's MTBF, latency, the live input,
start-up, the receiver's trim range and the model's timing), each held by a goal, are in the
datasheet (Design checks) with the same run's figures. The planted faults were all caught in that
run: the track switch drawn too narrow (bandwidth row) and the missing via (LVS) in the sample
array's configuration, the crossed quad half (LVS) in the clock receiver's, and the crossed ring
taps of the strobe generator, drawn in its layout script (model_timing row), and the controller's
stop position one period late (controller_bench row) in the channel's.

`make crossings` on commit 3b20a02 (2026-12-21, with the clock receiver as schematic) ran the
nine crossed corners, the skewed process corners sf and fs among them (doc/crossings.md). It
found the clock receiver's level source in triode at fs, 1.62 V, 85 C, strobes lost after the
supply ramp at sf, 1.62 V, -40 C, a strobe-bench sample without a RUN edge there, and missed
trigger pulses at fs, 1.62 V, 85 C; each is listed in signoff/pending. The drawn receiver was run
at the same crossings with 10 samples (design notes, The drawn clock receiver), and misses its
skew budget at five of them.

## CI time

`.ci/run` on the clean clone of commit a27e421 took 458 CPU minutes (user and system time of the
whole job) in 86 minutes of wall time, over the 360 CPU minutes allowed; this is listed in
signoff/pending. During its first hour the machine also ran `make crossings` on four cores.
On commit cae67c1, with the start-up bench at 5 ps steps and the restart bench, it took 524 CPU
minutes (user time) in 86 minutes, on a machine that also ran trigger simulations on further
cores for most of that time (2026-12-22).
The drawn clock receiver made its own two benches about eight times slower and slowed every
bench that holds it. Since 2026-12-23 the channel's benches simulate the receiver's extracted
netlist with the parallel fingers of each transistor merged (82 devices instead of 401; design
notes, Failures and fixes, Drawn receiver, simulation time): the nominal trigger run at tt took 67
CPU seconds instead of 186, and two samples of the trigger at ss_cold and at ss, 1.62 V, 85 C about
97 a sample. The other times in the table were taken before that change. The table gives the CPU time of one `signoff sim` run of each bench at one
corner (the user time of the command), from runs of 2026-12-21 named in the last column; record,
model_agreement and model_enob run several simulations at once, and their times are those of
the whole command.

| Bench | Corners and samples in CI | CPU seconds a run | Run |
|---|---|---|---|
| bandwidth, headroom, noise | three corners, nominal | under 5 | CI run of fcf5db8 |
| inl | three corners | 760 to 870 | CI run of fcf5db8 |
| strobe | ss_cold, 30 samples | 90 nominal at tt, about 100 a sample | this tree, receiver as schematic |
| duty | ss_cold, 6 samples | 166 a sample | this tree, receiver as schematic |
| run_sweep | three corners | 297 to 302 | this tree, receiver as schematic |
| trigger | tt, ss_cold and ff_hot, and ff and ss at 1.62 V, 85 C, 30 samples each | 186 nominal at tt; 155 to 188 a sample (two samples each at tt, ss_cold and tt, ss and ff at 1.62 V, 85 C, four to six runs at a time) | `signoff sim` in a scratch clone of this tree, 2026-12-23, drawn receiver |
| trigger_phase | three corners | 656 at tt, 578 at ss_cold, 802 at ff_hot | `signoff sim` in a scratch clone of this tree, 2026-12-23, drawn receiver |
| power | tt | 188 (312 with the drawn receiver before its trim change) | this tree |
| record | three corners | 660 at tt | commit 3b38bcf |
| latency | three corners | 344 to 362 | CI run of fcf5db8 |
| live_input | three corners | 94 to 106 | CI run of fcf5db8 |
| startup (5 ps steps) | three corners | 1110 to 1166 | `signoff sim` runs of 2026-12-22, drawn receiver |
| restart (5 ps steps) | three corners | 622 to 638 | `signoff sim` runs of 2026-12-22, drawn receiver |
| trig_mtbf | ss_cold | 1097 with 28 halvings for the StrongARM's balance (the bench now takes 22): about 970 for the StrongARM deck, 125 for the latch deck | `signoff sim` in a scratch clone of this tree, 2026-12-23, drawn receiver |
| receiver_skew | three corners, 30 samples each | about 21 a sample | this tree, drawn receiver |
| receiver_trim | three corners | about 420 | this tree, drawn receiver |
| model_agreement | tt | 593 | this tree, receiver as schematic |
| model_enob | three corners | 227 to 250 | CI run of fcf5db8 |
| controller_bench, controller_reset, controller_flow | once | 85, 2, 268 | CI run of fcf5db8 |
| signoff/clock_receiver.toml, whole | three corners and its fault | 74 | this tree |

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
| scripts/ | measurement scripts run after the benches and the module that they share (channel_bench.py: the cell count, the ngspice runner and the ADC value), the record bench's and the trig_mtbf bench's runners, the merging of the drawn receiver's parallel fingers (merge_parallel.py), the model benches and their parameter extraction, the controller's flow script, the datasheet's tables and plots, the record and routed-controller plots and the crossed-corner run |
| tests/ | pytest tests of the measurement scripts and of every script's usage and input errors, the planted faults (tests/faults/) and test inputs (tests/cases/) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| layout/ | the drawing scripts of the sample array, the strobe generator and the clock receiver, and their picture script |
| doc/ | datasheet, design review table, design notes, crossed corners, plots |
