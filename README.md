# SUMAC-STROBE

SUMAC-STROBE is a 32-cell, 1 GS/s switched-capacitor waveform recorder with a self-trigger, hard
IP in SKY130 for an impulse-radio receiver. It keeps the last 32 ns of its analog input (0.1 to
0.4 V) as charges on 32 MIM capacitors and stops on its own trigger. The sampling strobes come
from two 16-stage shift rings clocked on the two phases of a 500 MHz clock, so every sampling edge
is a clock edge and no DLL or delay line sets the timing. After a stop the cells are read one by
one, oldest first, through a precharged bus and a PMOS source follower into the host chip's ADC,
one cell every six 125 MHz cycles (20.8 MS/s).

```
 CKP/CKN ─► clock_receiver ─ CKA/CKB ─┬─► strobe_generator ─ STROBE[31:0] ─► sample_array ◄─ VIN (50 ohm)
                                      │        │  ▲ RUN                         │ BUS
                                      │   CLK125  │                             ▼
                                      │        ▼  │          RADDR,RDEN,PRE ─► readout ─► VOUT ─► ADC
                                      └─► trigger ─ TRIG ─► acq_controller ───┘
                                   VIN, VTH ─┘       ▲ CLR
```

The five analog blocks are hand-written SPICE on the SKY130 1.8 V devices (spice/), and the
acquisition controller core is synthesisable SystemVerilog (rtl/acq_controller.sv). The channel
top level, spice/sumac_strobe.spice, wires the blocks and is included by the whole-channel
benches. doc/ holds the design review table and the design notes.

This is the first cut of the whole channel at typical: every block is transistors and every row
of the specification has its bench, but corners and mismatch are not closed yet, the sample array
is not drawn, and the model, the rest of the controller and the datasheet are still to come. What
is open is listed, with its figure, in signoff/pending.

![The whole-channel record at typical: a 100 MHz sine and a self-triggered pulse, read back](doc/record_typical.png)

The plot is from `signoff sim signoff/sumac_strobe.toml record --corner tt` on 2026-12-20
(scripts/plot_record.py).

## Results

RESULTS_TABLE

## Running it

The main job records a 100 MHz sine and a self-triggered pulse with the whole channel at typical,
reads both back through the controller, and leaves a plot of the two records in
build/record_typical.png (about half an hour of one core):

    make record

The record bench runs the 500 MHz clock only while the channel acquires. During each readout the
rings and the trigger are idle, so the clock is parked and a bench 125 MHz clock takes over the
controller; a running clock costs several CPU seconds a nanosecond of simulation.

The tests (the measurement scripts' own tests, then `signoff run` on every configuration in
signoff/) are run by:

    make test

CI runs `.ci/run`, which installs what the tests need, runs `make test` and prints signoff/pending.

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
| spice/ | the five blocks, one subcircuit a file, and the channel top level |
| benches/ | ngspice testbenches, their shared includes (clock source, ADC input model, controller co-simulation) |
| rtl/ | the acquisition controller core |
| scripts/ | measurement scripts run after the benches, and the record plot |
| tests/ | pytest tests of the measurement scripts, and the planted fault |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
