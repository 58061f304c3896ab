Design notes
============

Each design failure met while building the channel, with its cause and fix, and the estimates
that the review asked for. Figures name the run that made them.

Failures and fixes
------------------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Where
     - Failure and cause
     - Fix
   * - Clock receiver skew
     - Mirrors into rail-to-rail push-pull outputs gave 9 to 12 ps sigma of even/odd skew, because load and mirror mismatch moved the slewing output edges.
     - Linear outputs on 2.6 kohm loads, AC-coupled (100 fF, 19 kohm) into the two inverter chains, which are biased from one shared replica inverter. The skew sigma fell to about 3 ps.
   * - Clock receiver pair
     - With its body on the tail the input pair sat in triode, and a pull-down twice the pull-up then held CKA stuck at tt.
     - Pair body to VDD, equal pull-up and pull-down.
   * - Clock receiver tail
     - The tail drew 235 uA instead of 300 uA, because a 60/1 device mirrored from a 2/1 diode falls in another model bin.
     - Equal finger widths and an lvt diode.
   * - Clock receiver at ss_cold
     - A regular-threshold first inverter was barely on at its trip point slow and cold, which gave a 14 ps skew outlier.
     - lvt PMOS in the first inverters and in the replica.
   * - RUN retiming
     - The RUN_A register, with a multiplexer enable and a delayed clock, missed the stop at ss_cold, because the select changed within the clock delay and the set-up time was about 0.4 ns.
     - A gated clock delayed by 0.3 ns for RUN_A, RUN_B clocked through an equal delay, and a stronger master input stage.
   * - Gated RUN_A clock
     - With a CKA duty cycle of 60 to 66 % under mismatch, an enable registered on CKB glitched the gated clock and no pointer was injected (one of 30 samples).
     - The enable is registered on the falling edge of CKA.
   * - Strobe width
     - STROBE stayed high only 1.80 ns at ss_cold.
     - Tap driver PMOS raised to 2.5 um.
   * - Sampling-edge matching
     - Measured over 60 instances at ss_cold, pfet 2/0.15 gave 10.5 mV and nfet 1/0.3 gave 11.1 mV of threshold sigma, above the 10 mV target.
     - Sampling-edge devices are pfet 3/0.15 (6.7 mV), nfet 1.5/0.3 (8.0 mV), tap nfet 3/0.15 (7.1 mV) and clock buffers 12/24 um (4.1 and 3.0 mV).
   * - Strobe bench
     - Power-up states set with .nodeset were not kept under mismatch.
     - RUN stays low for the first 13 ns, so the rings clear themselves before the arm.
   * - Record bench and co-simulation
     - With large time steps while the clock was parked, ngspice rejected steps after the controller had already advanced, and the Icarus shim reported a time reversal, which voids the run.
     - Every bench input of the controller switches in 1 ps, so its crossing sits on a breakpoint, the clock is selected inside the co-simulation wrapper instead of in a kit multiplexer, and the controller's time precision is 100 ps.
   * - Trigger preamplifiers
     - The preamplifiers could not limit at 20 mV of overdrive. The 40/1 lvt pair is in strong inversion at 100 uA a side, so each stage gains only 2 to 3 and the positive excursion at the latch was 30 to 70 mV.
     - A third, mirror-loaded stage swings rail to rail into a peak hold (a follower onto 60 fF, released through a resistor, now 45 kohm), and the StrongARMs compare the held node with a replica level.
   * - Trigger quiet pulses
     - Pulses 20 mV below threshold glitched positive. The VIN edge couples through the gate-drain capacitance of the 40/1 input device onto the first stage output.
     - Neutralising capacitors slowed the first stage and were taken out again. The swing node must slew about 0.6 V before the held node passes the level, which rejects the glitch (133 mV of quiet margin or more).
   * - Trigger level
     - A fixed decision level drifted by 3 to 40 mV of input across the corners.
     - The level is a quarter-size replica of the balanced stretcher with a copy of the follower, so the decision sits at zero input at every corner.
   * - Trigger offset in mismatch
     - In the 30-sample trigger bench, 5 of the 90 samples missed firing pulses: sample 7 missed 10 of its 18 at tt and all 18 at ff_hot, with 22 mV (tt) and -33 mV (ff_hot) left between the held node and the level. The bench now also sweeps VIN in DC through the same netlist under the same draws (``offset_mv``, ``offset_stage1_mv``). Over the 30 samples (``signoff sim signoff/sumac_strobe.toml trigger --corner tt,ss_cold,ff_hot``, 2026-12-20) the static offset had a sigma of 4.0, 3.7 and 4.5 mV at tt, ss_cold and ff_hot, a mean of +1.8 to +2.8 mV and a largest value of +16.2 mV (ff_hot sample 7); the first stage alone had a sigma of 3.2 to 3.5 mV. The plan had budgeted 2.1 mV for the first pair. A hand estimate from the kit's res_high_po mismatch coefficient gives about 1.3 mV for the first stage's load resistors, so the lvt PMOS pairs are the larger part: the first pair is short of its budget, and a diagnostic sweep of the second stage's crossing at tt (not kept in the project) put the 12/0.35 second pair's share at about 2.3 mV referred to the input. With 20 mV of overdrive, 1 ns pulses and the phases that leave the least time above the level, an offset near 10 mV is already too much.
     - The first pair is 160/1 um (1.2 mV sigma) at 340 uA a side, moderately inverted, into 1.5 kohm loads of 70 um2 each, so the first stage gains 3.2 to 4.1. The second pair is 24/0.5 um at 200 uA a side into 3.4 kohm, and the stretcher pair 16/0.35 um at 100 uA a side. Over the 30 samples (``signoff sim signoff/sumac_strobe.toml trigger --corner tt,ss_cold,ff_hot``, 2026-12-20) the offset sigma is 1.88, 1.79 and 2.09 mV at tt, ss_cold and ff_hot (first stage 1.54 to 1.60 mV), the mean +1.0 to +1.6 mV and the largest value +7.45 mV (ff_hot sample 7). No sample misses a firing pulse or fires on a quiet one. The trigger now draws 1.36 mA instead of 0.53 mA at tt, the channel 7.26 mW at tt (``signoff sim signoff/sumac_strobe.toml power --corner tt``, 2026-12-20), and VIN sees about 0.5 pF instead of 0.13 pF (an .ac run at 100 MHz, not kept in the project).
   * - Trigger overdrive needed to fire
     - Nominal, the front end missed 4 of the 10 worst phases at ff_hot with 10 mV of overdrive and all of them at 5 mV, so a 20 mV pulse left less than 10 mV for offset. The two preamplifiers gained only 2.7 and 2.2 at ff_hot, so a few mV at the input steered the stretcher's 120 uA only partly, and the swing node needed most of the pulse to slew up to the balance point.
     - More gain before the stretcher and a stronger stretcher input stage, as above, with the second stage's current doubled so that its larger pair does not slow the first stage. Nominal, every phase now fires at 6 mV of overdrive at every corner, and no quiet pulse fires 2 mV under the threshold (sweeps of the overdrive at VTH 0.35 V over the whole clock period, not kept in the project).
   * - Start-up bench time step
     - The start-up bench ran with ``tran 0.1n``, so ngspice took steps of up to 0.1 ns against 100 ps clock edges, and the clock's start after the supply ramp came about three times early (0.63, 4.03 and 0.39 ns at tt, ss_cold and ff_hot).
     - The step is held to 5 ps. The one deck then took over 20 CPU minutes, so the restart after a clock stop is a bench of its own (Start-up of the clock receiver and the strobe generator).
   * - Trigger hold at 1.62 V, 85 C
     - A mismatch sample reported at ff, 1.62 V, 85 C missed 1 ns pulses that reached the held node just after a CKB edge: at the CKA decision a phase later the held node, released through 30 kohm, stood only 41 to 52 mV over the level. The trigger bench ran three phases for each latch with pulses 1.1 ns wide at half height and did not see it; a copy with eight phases and 1 ns pulses kept 18 mV at the deciding edge in the worst of its 30 samples there (54 mV nominal). A 60 kohm release alone (52 mV in the worst sample) failed trigger_fires and trigger_quiet at ss_cold in ``.ci/run`` on a clean clone (2026-12-22): in 12 of 30 samples a latch still decided fire with the held node 44 to 50 mV under the level, 10 ns after the pulse, and set TRIG again when CLR fell.
     - The cause is the StrongARM's own offset, 14 to 18 mV sigma (the latch alone, 30 samples at ss, 1.62 V, 85 C), against a held node 50 to 100 mV over the level one phase after a pulse. Inputs of 6/0.35 um and cross-coupled pairs of 3/0.35 and 2/0.25 um bring it to about 10 mV, and a 45 kohm release keeps 86 mV at that decision (nominal, ff, 1.62 V, 85 C) while the held node is back under the level about 6 ns after a pulse at ss_cold (Trigger hold at 1.62 V, 85 C).
   * - Trigger bench time
     - On 2026-12-23 ``.ci/run`` on a clean clone of commit 9973d90 had not finished after 111 minutes, and the CI of that stop (commit 1d6a03e) ran past its 120 minutes. The trigger bench (eight firing and four quiet 1 ns pulses a threshold, the drawn receiver, 150 samples over five corners) took about 256 CPU seconds a sample at tt and 340 at ss_cold, and trigger_phase about 580 CPU seconds for each of its six transients (12.05 ns slots, 20 ps maximum step), which passes signoff's 30-minute time-out. ``signoff sim`` of trig_mtbf ran into the same time-out on a loaded machine.
     - The drawn clock receiver took most of each transient (106 s of a 150 ns transient at tt, against 35 s with the receiver as schematic and 13 s with ideal clocks), and with its bias at 10 uA every DC point of the offset sweeps needed gmin stepping (63 s a sample at tt for the three thresholds' sweeps; runs of the deck outside signoff, 2026-12-23). Now one transient holds three triggers, one a threshold, each with its own draw, the second and third on the first one's clocks through ideal buffers; trigger_phase holds its six nominal triggers in one transient the same way. The receiver's bias is off during the offset sweep, which then needs no gmin stepping and gives the same offset to the last printed digit (sample 1 at ss_cold, old deck, both ways); the sweep runs at VTH 0.25 V only, the row's threshold. The trigger bench took about 155 CPU seconds a sample and trigger_phase about 600 a corner (README); with the receiver's fingers merged (row Drawn receiver, simulation time) a nominal trigger run at tt takes 67 CPU seconds.
   * - Trigger bench phase coverage
     - The bench stepped the pulse over 1 ns, but the two latches decide on alternate phases of the 2 ns clock, so a dead or offset CKA latch could pass (second review, case 2).
     - trigger_phase steps over the whole 2 ns period in 50 ps, and the mismatch bench in 250 ps, eight firing and four quiet phases (row Trigger hold at 1.62 V, 85 C).
   * - inl bench at ff_hot
     - At ff_hot some laps lost whole CLK125 cycles of strobes (cells 8 to 31 of one lap, cells 24 to 31 of others, or every odd cell), and the cells left unwritten read up to 135 mV off. The bench ran with trtol=40 to save time, and the time steps grew too long for the strobe generator's flip-flops; the bench's own RUN register also glitched once. With default truncation control the same bench read 0.75 mV at ff_hot (``signoff sim`` of the bench with only that option changed, 2026-12-20), while dropping device bypass alone did not help.
     - Default truncation control, with device bypass kept. The clock also restarts 35 ns before RUN instead of 0.9 ns, so the AC-coupled receiver has settled before the rings start.
   * - POST range
     - From a pulse start to the newest sample takes up to about 17 ns (the next latch decision, the next CLK125 edge and the mid-period CKA edge that stops ring A), so at POST = 2 the 2 ns pulse falls out of the 32 ns record (second review, case 1).
     - POST is 0 or 1; 2 and 3 act as 1.
   * - Trigger latches at ss_cold
     - With regular-threshold cross-coupled devices, which are nearly off at mid-rail at 1.62 V and -40 C, the CKA StrongARM did not decide within its 1 ns evaluation at 1 mV of overdrive or less and took 780 ps at 10 mV and 367 ps at 300 mV, and the set-reset latch regenerated with a tau of 249 ps and needed a 121 ps set pulse. These come from trig_mtbf on the first-cut netlist in a scratch clone (2026-12-20); signoff voids that run, because the delay at 1 mV cannot be measured.
     - lvt cross-coupled pairs in both StrongARMs, a 3/0.35 um input pair (6/0.35 um since the row Trigger hold at 1.62 V, 85 C), an 8 um tail switch and a 2/4 um clock inverter, an lvt set gate and an lvt set-reset latch. ``signoff sim signoff/sumac_strobe.toml trig_mtbf --corner ss_cold`` (2026-12-20) gives a StrongARM tau of 35.8 ps with t0 303 ps, and delays of 796 ps at 1 uV, 549 ps at 1 mV, 466 ps at 10 mV and 324 ps at 300 mV. The latch tau is 29.6 ps with a 68.7 ps set pulse at balance, and the held node passes the level at 2275 mV/ns. Each latch loads CKA or CKB with about 7.5 fF (3.8 fF before; charge drawn on a clock edge at tt, not kept in the project), inside the 20 fF that the strobe bench assumes.
   * - StrongARM balance
     - With the set gate on fire_a_b alone, the StrongARM balanced at 2 to 9 mV of held over level, from the unequal loads on its two output inverters.
     - The quiet side of each latch (quiet_b in the trigger_latch subcircuit) carries a dummy gate load of the set gate's size. The balance is 0.38 mV, which is tiny against the held node's swing.
   * - trig_mtbf bench
     - The StrongARM's delay stopped growing below 100 uV of overdrive. ``alter`` with ``$&`` rounds to six digits, so the held node moved in 1 uV steps and the bisection ended on a rounding step. Indexing a transient vector by time also failed under signoff, whose transient points are not evenly spaced.
     - Sources are altered from vectors, which keep full precision, and values at a time come from ``meas ... find ... at``.
   * - Trigger bench CPU time at ss_cold
     - A sample took 114 s at ss_cold, and with the larger front end 167 s, 135 s of it in the DC offset sweeps (runs of the deck outside signoff with signoff's .spiceinit, 2026-12-20). At -40 C about half of all DC sweep points need dynamic gmin stepping (about 0.14 s each) with the HSPICE compatibility setting in signoff's .spiceinit (``ngbehavior=hsa``), whatever the step and also with the front end alone; the same sweep without that setting needed it at 4 of 1800 points. KLU made the sweeps slower still.
     - The sweep finds both crossings over 30 mV either side in 5 mV steps and then places the held node's crossing in 0.5 mV steps over 5 mV; both agree with the 0.2 mV sweep to 0.001 mV. Transient steps are up to 40 ps, which moves the margins by less than 0.5 mV. A sample now takes 33, 34 and 31 s at tt, ss_cold and ff_hot (the trigger run above).
   * - Trigger at ff, 1.62 V, 85 C
     - In the 30-sample trigger bench at ``--corner ff_hot --at vdd=1.62``, sample 16 missed 12 firing pulses and fired on 6 quiet ones. Its CKA stays between 1.45 and 1.62 V and never falls, so the CKA StrongARM never resets and holds whatever it last decided. The same draw with the first-cut trigger netlist gives the same stuck CKA (a run of that sample's deck outside signoff, 2026-12-20), so the cause is in the clock receiver, not in the trigger.
     - Fixed in the clock receiver (row Clock receiver at ff, 1.62 V, 85 C). Every other sample and crossing passed (Trigger at the crossings of the ranges, below).
   * - Trigger headroom
     - Tails 1 and 3 were 18 and 26 mV short of Vdsat at ss_cold with regular-threshold bias devices (Vdsat 0.27 V).
     - lvt bias mirrors at L 0.5 um and four times the W/L (Vdsat 0.11 V).
   * - Trigger bench
     - At ss_cold the hold lasts 4 to 5 ns, so TRIG was set again right after a 50 ps CLR pulse in 8 ns slots.
     - CLR is 1 ns wide and the slots are 10.05 ns.
   * - Readout noise
     - The readout gave 0.91 mV input-referred. Thermal and 1/f noise of the unfiltered 1:16 bias mirror modulated the follower current.
     - Long mirror devices (4/4 um) and a res_high_po and MIM low-pass on the source gate, which bring it to 0.31 mV.
   * - Readout current
     - The follower source gave 137 uA instead of 150 uA at tt, because its Vds differs from the diode's.
     - The source width is set to 130 um.
   * - ADC sampling edge
     - With RDEN falling on the same edge as SAMPLE, the read switch opening kicked VOUT while the ADC switch was still closing, and the settled error read 2.1 mV.
     - The controller gives every change of a read an edge of its own: PRE and the address in the first cycle, SAMPLE from the second, RDEN from the third, SAMPLE falling at the end of the fourth and RDEN at the end of the fifth (RDEN later moved to the falling edges, see the next row). RDEN is low before the address moves, so the decoder cannot glitch onto the next cell while PRE is on. The ADC value is taken 0.25 ns before the SAMPLE edge, clear of the ADC switch's own feedthrough.
   * - ADC settling in the read slot
     - The inl bench's ``adc_settle_mv`` is 0.236 mV at tt and 0.482 mV at ss_cold, over the 0.2 mV goal, and 0.031 mV at ff_hot (``signoff sim`` of the inl bench at each corner, 2026-12-20). VOUT is still rising when SAMPLE falls: 16 ns after RDEN at tt it moves about 0.2 mV a nanosecond at the 0.4 V level, and the 1 pF ADC input lags it. The read sequence gives each change its own CLK125 edge, which leaves only 16 ns between RDEN rising and SAMPLE falling in six cycles.
     - RDEN is now registered on the falling CLK125 edge. It rises 4 ns after PRE falls and SAMPLE rises, SAMPLE falls at the end of the fifth cycle, 28 ns after RDEN, and RDEN falls 4 ns later, 4 ns before the address moves and PRE rises. The inl bench then gave 0.051 mV at tt, 0.092 mV at ss_cold and 0.028 mV at ff_hot, with inl at 0.45, 0.42 and 0.72 mV (``signoff sim signoff/sumac_strobe.toml inl`` at each corner, 2026-12-20). The follower's current source needed no change. In a diagnostic deck of the array, readout and ADC load with every cell at 0.4 V (not kept in the project), VOUT moved 0.009 mV a nanosecond at the new sampling edge at tt against 0.21 mV with the old sequence, and the filtered source gate drifted less than 0.5 mV over eight reads. The largest value at ss_cold is the last read of a level, which the bench samples 4.4 ns after it restarts the clock for the next level. The running clock leaves a ripple of a few tens of microvolts on VOUT there, against about 0.05 mV of lag in the other reads. The bench is no slower: its first level alone, run side by side with the old sequence at tt, took 336 against 333 CPU seconds, with 6420 against 6424 time points.
   * - Record bench time
     - After the read sequence moved to the falling edges, the record bench at tt did not finish inside its 60-minute time-out (``signoff sim signoff/sumac_strobe.toml record --corner tt``, 2026-12-20). The machine was shared with other jobs. Run side by side from a copy of the configuration whose only change is a 150-minute time-out for that bench, the record took 72.7 CPU minutes with the new controller and 73.2 with the previous one, against 34 minutes in the CI run of 8bbe3e1. The sequence costs no time, but the time-out leaves little margin on a loaded machine.
     - Not changed. In that run the record bench read all 64 values of both records in order, with 0.621 mV rms at tt (0.615 mV with the previous controller) and the same 19.31 ns pulse latency.
   * - inl bench
     - Long time steps left a 0.5 mV sawtooth on VOUT at ss_cold. This is point-to-point ringing of trapezoidal integration.
     - Damped trapezoidal integration (xmu = 0.4) in that bench.
   * - Clock source
     - The bench clock source scaled its legs by the EN voltage, so EN at the supply gave CKP swinging 0.04 to 0.4 V instead of 0.2 to 0.4 V.
     - EN is compared with 0.5 V inside the source.
   * - Whole-channel speed
     - The whole channel runs at about 3 CPU seconds a nanosecond in ngspice at tt, so a record bench with the 500 MHz clock running through two readouts of 1.5 us would take about 3 hours a corner.
     - The record bench parks the 500 MHz clock during each readout, when the rings and the trigger are idle, and a bench 125 MHz clock takes over the controller from inside the first read. The acquisition and the stop still run on the channel's own CLK125.
   * - Sign-off configuration of the review checks
     - The design review's checks (headroom, ADC settling, RUN sweep, trigger phase) were plain goals on bench figures. A goal sees only the figures of [[spec]] rows, so signoff never ran those benches and the goals ended in ERROR, which failed CI. The headroom row then went unmeasured, because its bench holds its own 1.62 V supply and never uses the corner's.
     - Each check is a stretch row of the project's configuration, held by a goal on that row; the headroom row says in its reason that the bench sets its own supply.
   * - Trigger bench, last slot
     - With the two pulse trains the last slot was read after CLR had already risen again, so one firing pulse a threshold counted as missed at nominal.
     - The last slot ends where CLR rises, at 69.6 ns.
   * - Sample array, hold node against VIN
     - In the first drawing the track switches' drains were joined on met1 beside their met1 source strips, and extraction gave 0.48 fF between VIN and each hold node. A held sample moves by that share of every input change while it waits for its read, which by hand is about 0.9 mV for a 0.3 V move of VIN.
     - The drains are joined in li and reach met1 only at the hold column, the sources reach met1 below the diffusion, the input bus ends 1 um lower, the VSS bottom plate reaches down to 0.4 um from the bus, and a met4 VSS guard runs along the lower edge of the top plates. 0.18 fF remain, inside the switches.
   * - Sample array, neighbouring top plates
     - The met4 top plates of neighbouring cells, 1.5 um apart, coupled 0.39 fF, so a read or a track of one cell moved its neighbours' held samples by 0.24% of its own change.
     - A met4 VSS guard between the top plates, tied to the bottom plate. 0.002 fF remain.
   * - Sample array, first DRC runs
     - The kit decks found poly contacts 0.19 um from p+ diffusion (0.235 um with the implant, licon.9 and psdm.5a), tap contacts without 0.12 um of tap in one direction (licon.7), met2 pads of the plate ties too narrow around their vias (m2.5), and the met4 guard 0.3 um from the wide top plate (met4.5b asks 0.4 um).
     - Each rule met in the drawing script. Both decks (KLayout and Magic's full rules) are clean.
   * - live_input bench
     - Run as two simulations, still and then live, single reads stood up to 0.5 mV (input-referred) off their neighbours, with the time steps alone: the charge that PRE leaves on the floating bus moved by up to 0.75 mV between the runs, depending on where the steps fell on its edge. Device bypass gave the same scatter inside one run.
     - The still and the live channel are simulated side by side in one run, on the same read sequence, without device bypass. The figure then agrees to 0.001 mV with reltol = 1e-4 and changes smoothly from read to read.
   * - Clock receiver at ff, 1.62 V, 85 C
     - At this crossing mismatch sample 16 of the trigger bench held CKA between 1.45 and 1.62 V (row below). In that sample's deck, run outside signoff with the clock receiver's nodes saved (2026-12-20), the 4/0.25 um diode loads sat at 0.73 to 0.84 V and the tail at 0.87 V, so the input pair had under 0.1 V across it and steered little of the tail: the outputs swung 0.24 V and the chain inputs only 80 mV either side of the replica level. The first inverter of the CKA chain then reached only 0.81 to 1.48 V, and the weak cross-coupled pair held CKA high. Without mismatch the same crossing toggled, with the first inverter still short of the rails.
     - The diode loads, their mirrors to the PMOS diodes and the push-pull pull-downs are 8/0.25 um instead of 4/0.25 um, so the currents keep their ratios and the loads sit about 0.1 V lower. In the same deck the outputs swing 0.38 V, the chain inputs 130 mV either side, and CKA and CKB toggle rail to rail in sample 16. ``signoff sim signoff/sumac_strobe.toml strobe --corner ss_cold --samples 8`` gave a sample-interval spread of 1.8 to 6.5 ps rms and no lost strobes, and ``startup --corner ff_hot --at vdd=1.62 --at vddd=1.62`` a ramp start of 0.53 ns and a restart of 2.04 ns with no strobe errors (2026-12-20). The crossings were then run again (Crossed corners, below). In the CI run of e1a15ef the worst of the 30 samples at ss_cold was 9.67 ps, against 7.10 ps in the CI run of 8bbe3e1 with the first receiver and the array as a schematic; the two changes were not separated.
   * - latency bench under signoff
     - The bench measured the last falling strobe of every cell after the pulse with ``meas ... fall=last``. The stop leaves most cells idle in that window, their measures fail, and signoff voids a run with a failed measure, so the CI run on 2026-12-20 had no latency figure at any corner and failed its two goals.
     - The cell that was high last in the window is found from the saved waveforms first, and only its falling edge is measured. ``signoff sim signoff/sumac_strobe.toml latency --corner tt`` (2026-12-20) gave 7.43 ns earliest at POST = 0 and 26.11 ns latest at POST = 1, as before the change.
   * - inl bench, shorter clock runs
     - To save time the clock was restarted 13 ns instead of 35 ns before RUN and parked 10 ns after the lap. At tt every odd cell then read 0.05 V high or more from the fourth level on (gain 0.957 against 0.583 and 24.7 mV of INL), while the even cells and the first three levels were right (``signoff sim signoff/sumac_strobe.toml inl --corner tt``, 2026-12-20). The odd cells belong to ring B, whose RUN copy is clocked on CKB, so parking the clock that soon after the lap most likely left ring B's state for the next level; this was not traced further. A profile of the first level showed that the 88 ns of running clock cost more than the 1.5 us readout (155 s against 93 s at tt).
     - Reverted to the 35 ns lead and the later park. With five levels, 75 mV apart, a corner still took 22 CPU minutes at tt on a loaded machine (inl 0.46 mV), over the 20 minutes of one simulation. The bench takes four levels, 100 mV apart over the same 0.1 to 0.4 V: 17.8 CPU minutes at tt, inl 0.49 mV and adc_settle 0.051 mV (``signoff sim signoff/sumac_strobe.toml inl --corner tt``, 2026-12-21).
   * - Record bench as two simulations
     - The record bench ran both records in one deck, about 35 CPU minutes at tt, over the 20 minutes that one simulation may take. Split into a sine deck and a pulse deck that scripts/record_bench.py runs side by side, the first runs failed because the controller's include still named $ROOT, which only signoff replaces, so the co-simulation found no controller. With the includes written out by the script, each deck still ran past the bench's 25-minute time-out at tt, also with trtol set back to 7. A profile of the sine deck with the drawn array (runs outside signoff, 2026-12-21) gave 389 s for the 77 ns acquisition and 0.65 s a nanosecond of readout, against 0.06 s in the inl bench's readout; device bypass with 4 ns steps took 15% off.
     - KLU, which an earlier whole-record run had not found faster, took the acquisition to 164 s and the readout to 0.3 s a nanosecond. With KLU and trtol 7 the two decks took 11.3 minutes side by side at tt (22 CPU minutes; sine 0.698 mV, pulse 0.415 mV); with KLU and trtol 1, 16.5 minutes (32 CPU minutes; sine 0.643 mV, pulse 0.349 mV), both ``signoff sim signoff/sumac_strobe.toml record --corner tt`` on 2026-12-21 on a loaded machine, the second in a scratch clone without the trtol line. The bench keeps KLU and trtol 7.
   * - Strobe probes on the drawn array
     - The strobe, RUN-sweep and start-up benches probed the strobe generator's inner tap nets, which the extracted array does not have.
     - They probe the array's STROBE ports, which are the same nets.
   * - Power bench time
     - The power bench averaged 200 ns of acquisition at tt, 9 CPU minutes.
     - It averages two laps (64 ns, a whole number of laps and of CLK125 periods) after RUN has been high 10 ns, and uses KLU. Over two laps it gave 7.13 mW at tt, in 9.1 CPU minutes before KLU on a loaded machine (``signoff sim signoff/sumac_strobe.toml power --corner tt``, 2026-12-21).
   * - Model, tracking pole
     - With tau taken from each cell's -3 dB point in an ac run of the array alone, the model's record of the 100 MHz sine was 3.02 mV rms from the transistor record of the CI run of e1a15ef at tt, at the limit of model_agreement. Its samples sat 48 ps late in phase. The input bus is driven through 50 ohm and also carries the trigger's first pair (160/1 um, about 1 pF), which the array's own runs left out, and the source resistance with the bus makes a second pole, so one pole fitted at -3 dB gives too little delay at 100 MHz.
     - The ac run holds the trigger on VIN, as the channel does, and tau is the single pole with each cell's phase lag at 100 MHz (157 ps against 126 ps at tt). The write run also holds the trigger, and a ramp burst there gives the instant at which the cells really hold against their strobes' vdd/2 crossings. The same comparison then gave 1.39 mV rms. With the trigger on VIN the channel's -3 dB point at ss_cold and 85 C fell from 565.3 to 561.7 MHz (one ac run of the model's deck with and without the trigger, 2026-12-21), so the bandwidth row, which runs the array alone, still holds with margin.
   * - Model, write run timing
     - The first write run stepped VIN at 58 ns, inside the last cells' tracking windows of the first burst, because RUN rises on the CLK125 edge at 20.57 ns, not at 13.6 ns.
     - The steps move to 62.5 and 102.5 ns, between the last hold of one burst and the first tracking window of the next, and the script fails when VIN is more than 5 mV off its level 1 ns before a cell holds.
   * - Model testbench, reset edge
     - The ADC of the model's testbench took the X-to-0 change of SAMPLE at reset as a sampling edge, so the first read was the idle level.
     - Sampling edges count only once rst_n is high.
   * - Datasheet, tracking response
     - The bandwidth bench printed only its -3 dB figure, so no run kept the response curve that the datasheet plots, and the CI run of e1a15ef has none.
     - The bench writes the response of cells 30 and 31 at each input level into its run folder (tracking_LEVEL) with one wrdata line. ``signoff sim signoff/sumac_strobe.toml bandwidth --corner tt --out build/signoff/ds_check`` (2026-12-21, 6.9 CPU seconds with the extraction) printed the same figures as the CI run, 1298.45 and 950.384 MHz at -40 and 85 C, and scripts/datasheet.py found the same -3 dB points in the written curves to 0.01%. The datasheet's tracking plot is from the CI run of commit fcf5db8.
   * - Datasheet, array picture
     - KLayout writes the time into every GDS, so a redrawn sample_array.gds never has the SHA-256 that the run's report.json lists, and the picture could not be tied to the run that way.
     - scripts/datasheet.py compares the shapes of every drawn layer and the places of the labels with the flattened copy that signoff extracted in the run, and draws the picture only when they are equal. That copy renames the labels and leaves out their pin boxes, so those two are not compared.
   * - Controller flow, slow corner
     - The first run of the flow timed its slow corner with sky130_fd_sc_hd__ss_100C_1v60. On the same routed controller, ss_n40C_1v60 is slower: trig to run had -1.39 ns of slack against -0.85 ns (an OpenSTA session on the final database, 2026-12-21, not kept in the project). At 1.60 V these cells are slower cold than hot, and the channel's slow corner is ss, 1.62 V, -40 C.
     - The slow corner is ss_n40C_1v60 and the fast one ff_n40C_1v95, the fastest view inside the channel's range.
   * - Controller flow, trig to run
     - With the flow's default ABC speed script, synthesis mapped the stop condition into an or4b_4 ahead of an and2, 1.45 ns in that gate alone at the slow corner, and at ss_n40C_1v60 the path from trig to run missed its 1.0 ns by 1.39 ns, 0.44 ns of it in the port buffers. ABC sees trig arrive with the register outputs at the start of the cycle, so this three-gate path looks short to it and gets area recovery. The flow's timing repair only sizes, buffers, clones and swaps pins, so it could not change the gates, and OpenROAD's restructure discarded its result while resynth found nothing to do. Without port buffers the speed script left -1.003 ns, the area script with port buffers -0.28 ns, and a 0.2 ns setup margin for the repair changed nothing.
     - The ABC area script (ABC_AREA = 1), whose two-input gates the repair then sizes, and no port buffers (DONT_BUFFER_PORTS = 1), because the channel already drives every controller output through its own kit inverters. Trig to run meets with 0.041 ns to spare (Controller flow, below). The margin rests on the mapping, so any change to the stop logic in the RTL must go through the flow again.
   * - Strobe bench, earlier RUN
     - To save CI time the strobe bench's RUN was moved one CLK125 edge earlier (request at 5 ns, output from 10 ns). In the CI run of commit 8a59529 (2026-12-21) 6 of its 30 samples at ss_cold had no RUN rise in the written output, because the divider's power-up phase varies with mismatch and RUN then rose before 10 ns.
     - RUN goes back to the first CLK125 edge after 13 ns, with the output from 12 ns, as before.
   * - Controller testbench, first-lap pulses
     - The pulse drivers were processes forked from one automatic task. Icarus 13 gives every process forked that way the argument of the task's latest call, so only the last pulse of a record was driven and the pulses 1, 16 and 31 ns after the arm never reached VIN; the first-lap cases tested nothing. A scratch copy of the controller that releases CLR at the arm failed them only on the time at which CLR fell, which is how it was found.
     - Each pulse slot has its own driver process, and every record checks that all the pulses it scheduled were driven. The same scratch copy now fails the 16 and 31 ns cases at both ends of the trigger.
   * - Controller testbench, pulse phases
     - With sub-ns offsets of 0, 0.25, 0.5 and 0.75 ns, the threshold crossing plus the time that the model's trigger needs above it fell exactly on a CKP edge at one offset for each end of the trigger. The model then resolves a tie of real numbers, and at the slow end the latest latency at POST 1 came out at 26.00 ns instead of the 26.24 ns that the parameters give.
     - The offsets are 0, 0.25, 0.49, 0.51, 0.74 and 0.76 ns, which fall 10 ps either side of those edges at the fast and the slow end.
   * - Controller testbench, waits
     - A copy of the controller that reads only 31 cells left the testbench waiting for a 32nd read until its global time-out, so the bench ended in an error and printed no failure count. A fault that crashes the bench is no catch.
     - Every wait of the testbench has its own deadline and counts a failure when it runs out, and the testbench takes event times from monitors instead of waking on single events.
   * - Reset test
     - ``$isunknown`` on a bit of a net vector, inside an automatic task, reported every output of the controller as unknown in Icarus 13, although each read 0 or 1.
     - Each output bit is compared with 0 and 1 directly.
   * - Strobe generator, first LVS runs
     - Three shorts that DRC could not see, because each joined shapes of one layer: the via stacks of the upper tap driver's QB contacts overlapped the row's met2 supply lines (QB, VDD and VSS merged), the met2 jog that brings q1b to the CLK125 driver lay on that driver's own output line, and the met2 landing of the clock via on the gated-clock NAND's upper gate lay on the NAND's output line (gateda_n merged with cka_p).
     - Supply lines end at their device, the CLK125 driver sits lower in its slot, and the NAND's upper contact moved to the outer side of its n stack. LVS of the whole block then passed.
   * - Strobe generator, clock wiring
     - The first drawing ran the four clock spines on met4, 3 um wide, in a band below the tracks with a VSS shield between the two CKN spines, and every stage's CK and CKN columns crossed the whole band. Extraction gave 250 to 295 fF of wiring on each clock net against the 64 fF that the schematic had estimated, the channel's power bench gave 8.82 mW at tt against 6.70 mW with the generator as schematic, and the block alone showed 5.2 ps of even/odd skew at ss_cold (0.1 ps as schematic), because ring B's CK spine at the band's outer edge carried 9 fF more than ring A's.
     - Spines on met5: the two CK spines below the tracks and the two CKN spines over the tap zone, each pair 6 um apart, so that a column crosses only the other ring's spine of its phase, and every column runs past both spines of its phase; no shield; the end dummies' clocks tied off; ring B's spines run on past the end dummy (22 and 16 um) to balance the divider's wiring on ring A's. Each clock net now has 178 to 189 fF and the skew at ss_cold is -0.61 ps with 10 ps time steps (+0.17 ps as schematic). The channel's power is still 8.36 mW at tt, over the 8 mW limit (next row).
   * - Strobe generator, clock power
     - The met5 drawing (row above) still carried 178 to 189 fF on each clock net, and the channel drew 8.36 mW at tt. Each CK column ran 23 um of met3 down across the VSS line and the five tracks to the CK spines, each CKN column 17 um of met4 up through the tap zone, and every column ran past both spines of its phase. The spines were 3 um wide and about 480 um long with their branches under the end block. The two spines of each phase lay 6 um apart and switch at the same instant in opposite directions, so their 19 fF (CK) and 27 fF (CKN) drew twice the charge of a grounded capacitance, and each ring's CK and CKN coupled by another 15 fF. The 20 flip-flops on each net carried about 55 fF (CK) and 69 fF (CKN) of their own clock wiring.
     - Two bands of spines, 2 um wide, just above and below the flip-flops, each holding two spines that switch in the same direction: ring A's CK with ring B's CKN above, ring B's CK with ring A's CKN below (Clock spines, under The drawn strobe generator). Columns of 2 to 8 um from the flip-flops' gates, the tap zone cut from 12.5 to 5.3 um, the unused ends of the flip-flop's clock columns removed, ring B's buffers stacked in band order and both clock inputs on equal met4 runs. A first try with both CK spines above the flip-flops and both CKN spines below put antiphase spines 3 um apart in each band (110 fF of antiphase coupling in all, extracted 2026-12-21) and was dropped. Each clock net now carries 140 to 162 fF, cka_p rises in 247 ps at ss_cold instead of 331 ps, and the channel draws 7.89 mW at tt. The aim of 100 fF a net was not reached, because the flip-flops' own clock wiring and the spines alone come to about 90 fF (CK) and 105 fF (CKN).
   * - Strobe generator, wrap
     - With the wrap from A15 to A0 on a track 0.2 um from ring B's links, qa15 carried 62 fF, A15's Q rose 0.94 ns after its clock edge at ss_cold and A0's master node settled only 0.38 ns before the edge that takes the pointer (a run of the block bench's deck with A0's nodes saved, 2026-12-21, not kept in the project).
     - The wrap runs 1.2 um clear of the other tracks: 46 fF, set-up 0.95 ns at ss_cold and A0's master settled 0.62 ns before the edge.
   * - Model write bench and the drawn generator
     - With the extracted generator the divider powered up in another phase, RUN rose at 17 ns instead of 21 ns, cell 0 sampled before the ramp began and model_enob stopped with "cell 0 tracked outside the ramp" (``signoff sim signoff/sumac_strobe.toml model_enob --corner tt``, 2026-12-21).
     - The write bench starts the divider in state 00 with a .nodeset on its labelled nets, as the RUN sweep does; ENOB 7.91 bits and model_timing 11.94 bits at tt.
   * - Model write bench, divider phase
     - With the strobe generator's two bands of clock spines the .nodeset no longer decided the divider's state. The operating point settled with q1 high, RUN rose at 15.0 ns instead of near 21 ns, and model_agreement stopped with "cell 0 tracked outside the ramp" (``signoff sim signoff/sumac_strobe.toml model_agreement --corner tt``, 2026-12-21).
     - An .ic on the divider's four labelled nets holds state 00 through the operating point, so CLK125 rises at 4.7, 12.7 and 20.7 ns (the write deck run to 24 ns with the divider's nodes printed, 2026-12-21, not kept in the project). The RUN sweep uses the same .ic. model_agreement then gave 2.90 mV rms at tt.
   * - Strobe width with the drawn generator
     - The shortest strobe of the RUN sweep fell to 1.72 ns at ss_cold in the CI run of the first drawing and to 1.785 ns with the two bands of spines, under the goal of 1.8 ns. Every strobe was about 0.2 ns short, not only those that RUN cuts. QB falls through the master inverter's 0.84 um NMOS and the slave's 1.5/0.3 um pass NMOS and the STROBE driver's 2.5 um PMOS then lifts the tap, while QB rises through the 3 um pass PMOS and the 3 um NMOS pulls the tap down.
     - The STROBE driver's PMOS at 3.1 um alone gave 1.791 ns. With the slave's pass NMOS at 0.15 um as well the shortest strobe is 1.835 ns at ss_cold (``signoff sim signoff/sumac_strobe.toml run_sweep --corner ss_cold``, 2026-12-21, 330 CPU seconds). Neither device is on the sampling edge, which QB's rise through the pass PMOS and the tap's fall through its NMOS set.
   * - Host clock duty cycle, on-chip detector
     - An averaging detector of the even/odd skew with a successive-approximation search on the trim was tried in several forms: charge pumps on CKA and CKB gated by a window, a track-and-hold on the pump output, correlated double sampling and two pumps that cancel. Each showed a systematic offset of 5 to 49 ps, from the window's edges, the pumps' lag and leakage, or the kickback of the pumps onto the chain inputs (decks of the receiver with the detector, run outside signoff on the kit's corner files, 2026-12-21, not kept in the project).
     - The trim is a static code. The host loads it through the controller's calibration request, and the duty bench finds it by a search on the skew that it measures at CKA and CKB (Host clock duty cycle, below).
   * - Duty bench, early search
     - The first duty bench measured the skew at CKA and CKB over the two periods before 12 ns, while the receiver's coupling networks were still settling. At ss_cold with a 51/49 % clock it read 10.8 to 11.6 ps at code 32, chose codes 22 and 23, and the record then still had 4.8 to 7.2 ps of even/odd skew and a spread of 5.6 to 7.4 ps (``signoff sim signoff/sumac_strobe.toml duty --corner ss_cold --samples 2``, 2026-12-21, 272 CPU seconds).
     - The search runs keep the rings idle (RUN requested after the run ends) and measure from 24 ns, as the receiver's skew bench does: 15.5 to 16.5 ps at code 32, codes 17 to 19, even/odd skew 2.5 to 3.6 ps and a spread of 4.0 to 4.4 ps in the same two samples (332 CPU seconds).
   * - Clock receiver at fs, 1.62 V, 85 C
     - The first cut's NMOS diode loads need their own gate voltage, and at fs, 1.62 V, 85 C (slow NMOS, fast PMOS) an 8/0.25 um lvt diode at 150 uA sits at 0.76 V while the lvt pair's sources sit at 0.68 to 0.73 V. The pair is then in triode and the chain inputs see 1.05 mV/ps (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21). No run had covered the skewed process corners before.
     - The second cut loads its input pair with res_high_po, whose drop (0.45 V) does not follow the NMOS threshold (section Second-cut clock receiver).
   * - Clock receiver, second PMOS stage
     - A second lvt PMOS pair (24/0.35 um, 700 uA) with resistor loads, DC-coupled to a resistor-loaded first stage, left the chain inputs at 1.1 to 2.0 mV/ps. At 350 uA a side the pair is strongly inverted and needs 0.5 V either side to switch, which the first stage never gives it, and its gate capacitance slowed the first stage (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - The second stage is a small lvt NMOS pair behind a coupling capacitor, which switches on the first stage's swing.
   * - Clock receiver, one stage
     - A single resistor-loaded lvt pair driving the chains directly reached only 2.4 to 3.3 mV/ps at 500 to 800 uA. The 120/0.5 um pair that its offset needs puts about 40 fF of its own on the output (70 fF in all from an .ac of the output node at tt), so the stage is limited by gm/C, and more current only lowered its gain (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21). A PMOS cascode with its gate on VSS, to hide that capacitance, sat in triode at 85 C and gave 0.6 to 2.2 mV/ps.
     - Two stages, the large input pair driving only the small second-stage gates.
   * - Clock receiver, level-shifted diodes
     - The first cut's current-mirror outputs with the diode loads lifted 0.3 V above the pair's drains (a res_high_po with a MIM across it and a 50 uA source) cured fs, 1.62 V, 85 C (3.5 mV/ps) but stayed at 3.0 to 3.8 mV/ps over the corners for 3.2 to 3.9 mW, because the lifted current is mirrored to every output branch (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - Not used.
   * - Clock receiver, second-stage gate level
     - The second stage's gates were first biased from a pair-density diode on top of a tail-density diode, 1.6 V at ss_cold, which left the PMOS source feeding that stack in triode and the tail with 0.7 V it did not need (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - The diode sits on 0.3 V of res_high_po, which gives the tail 0.3 V at every corner (headroom bench, clock_tail2_mv).
   * - Clock receiver, chain back end at ss_cold
     - At ss_cold a regular-threshold inverter carries 2 to 7 uA at its trip point, so the second chain inverter (2/4 um, 7 mV sigma) moved the skew by 0.15 ps/mV and gave 1.7 ps of the 2.8 ps sigma of the whole receiver there, more than the first inverter or the second stage. Its sigma was found by running 20 samples with mismatch on one group of devices at a time (the kit's mismatch_factor set per group through a wrapper subcircuit, a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - The second chain inverter is 4/8 um (4.4 mV) and the first is 4/0.4 and 6/0.4 um instead of 0.5 um long, so that it drives it faster at ss_cold. The sigma at ss_cold fell to 2.3 ps.
   * - Clock receiver, start-up transient
     - With the chain coupling at 9.5 kohm and the trim's 7 kohm behind it into 200 fF, the even/odd skew after the clock starts decayed with about 5 ns and was still -1.0 ps at 20 ns at ss_cold, where the strobe bench records (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - 6.3 kohm to the trim node and 4.7 kohm on to the replica level, with 50 fF at the trim node: -0.23 ps at 20 ns at ss_cold, as the first cut.
   * - Skew trim, injection node
     - Injected 2.5 kohm from the chain input, the trim made the skew -1.0 ps at code 32 and the step from code 31 to 32 negative, because the switches and bit sources on each side load the chain input by an amount that depends on the code (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - The trim node has 50 fF to VSS and sits the whole coupling resistance away from the chain input.
   * - Skew trim, binary weights
     - With every bit built of 0.42/8 um fingers, the single-finger LSB and the extra unit carried 5.5% less current per finger than the wide bits, and the step from code 15 to 16 was 1.54 ps at ss_cold against 1.2 ps around it; with 2-finger units the LSB was still 2.5% weak (a deck of the receiver alone with the loads of benches/receiver_skew.sp, run outside signoff on the kit's corner files (not kept in the project), 2026-12-21).
     - Units of four 0.42/4 um fingers: the LSB is 2.3% weak and the other bits within 1%, and the largest step at ss_cold is 1.40 ps (receiver_trim, below).
   * - Clock receiver drawing, signal wiring
     - The first drawing had one row for each kind of element (capacitors, resistors, chains, the two quad rows with both pairs split, bias), with the two long resistors among the others, so the resistor row was 30 um tall and every signal net crossed it on a met4 trunk. Extraction gave 30 to 39 fF on s1, g2, out and in, and the chain-input slope fell from 6.06 mV/ps (schematic) to 2.41 mV/ps at tt (``signoff sim signoff/clock_receiver.toml receiver_skew --corner tt``, 2026-12-21). The same deck with the extracted netlist's capacitors removed gave 6.02 mV/ps, so the wiring alone made the loss.
     - Each side's signal path in one row in the order of its nets, from the first-stage load to the chain's first inverter, the second pair whole on its own side, the long resistors in a row of their own beside the trim sources, the resistors' signal ends up, elements against the top of their rows, the chain devices folded and a 1.2 um track pitch. The same nets carry 14 to 21 fF and the slope is 4.10 mV/ps at tt, still under the 4.5 mV/ps goal (The drawn clock receiver).
   * - Clock receiver drawing, shared channels
     - A try at letting the resistor and capacitor row hang its lines down into the chains' channel shorted CKA, CKB, VDD and VSS in LVS: a line coming down from above and a line going up from below met wherever they had one x and the upper net's track lay below the lower net's.
     - Every row's lines go up into its own channel. Nets that cross the capacitor row take trunks outside the MIM plates.
   * - Clock receiver drawing, MIM landings
     - KLayout (capm.2b, 1.2 um) and Magic (capm.11, 1.34 um) flagged the top plate's met3 landing 0.46 um above the bottom plate's extension.
     - The bottom plate ends 1.05 um above the capacitor and the landing sits 1.35 um above that.
   * - Clock receiver drawing, skew
     - Each net's trunk took the first free place near the middle of its lines, so ina's trunk ran over a1's line and inb's did not: 2.42 against 0.73 fF between a chain input and its inverter's output, and -2.04 ps of even/odd skew at tt on the block alone.
     - The trunks of a pair are placed as mirror images, clear of other nets' lines. a1 and b1 then carried 6.8 fF each and the skew was +0.12 ps at tt; on the final drawing it is +0.44 ps at tt, +0.26 ps at ss_cold and +0.14 ps at ff_hot.
   * - Clock receiver drawing, skew sigma in the channel
     - With the drawn receiver, ``signoff sim signoff/sumac_strobe.toml receiver_skew --corner ss_cold --samples 10 -j 2`` gave a skew sigma of 4.34 ps (2026-12-21), over the 3 ps limit, against 2.31 ps over 30 samples as schematic. The chain inputs cross the trip level at about 4.9 mV/ps instead of 7.75 mV/ps at ss_cold, so the chains' offsets cost more time.
     - Not fixed. The wiring of s1, g2, out and in must come down by about half (The drawn clock receiver, Results).
   * - Drawn receiver, simulation time
     - With every trim unit drawn as four 0.42/4 um fingers the extracted receiver held 1096 devices against about 110 in the schematic, and the receiver_skew bench took 93 CPU seconds nominal at ss_cold instead of 4.4, which would have made its 90 samples in CI about two CPU hours (``signoff sim signoff/sumac_strobe.toml receiver_skew receiver_trim --corner ss_cold --samples 0``, 2026-12-21).
     - A unit is one 1.68/4 um finger, in the schematic and the drawing: 424 devices, 37 CPU seconds for the same run. In the extracted netlist every finger is a device of its own, so the narrow-finger weights of the Skew trim rows above no longer arise. The receiver_trim bench of the drawn receiver took 444 CPU seconds at ss_cold.
   * - Drawn receiver, trim step
     - The drawn receiver's slower chain inputs turn each code's level shift into more time: at ss_cold the trim's range is 61 ps and its largest step 2.58 ps, over the 1.5 ps goal, and its least 1.51 ps (same run).
     - Not fixed. A smaller unit current would bring the step under 1.5 ps but, with the same spread of steps, leave the range near the 30 ps goal at tt; both follow the slope, which the drawing must give back (The drawn clock receiver).
   * - trig_mtbf with the drawn receiver
     - The bench reads the StrongARM's outputs 0.9 ns after the CKA edge, and its runs ended at 13.4 ns. With the drawn receiver CKA rises at 12.52 ns at ss_cold, so the reading fell 20 ps past the end of the run and the row gave no figure in the CI run of commit a27e421 (2026-12-21).
     - The bench's two delay runs end at 13.6 ns: 19.1 log10 years at ss_cold (``signoff sim signoff/sumac_strobe.toml trig_mtbf --corner ss_cold``, 2026-12-21, 727 CPU seconds).
   * - Drawn receiver, simulation time
     - The benches that hold the drawn clock receiver simulated Magic's netlist, in which every finger of a transistor is a device of its own: 401 MOSFETs against 82 in the schematic. They took most of each time step (a 150 ns trigger transient at tt took 189 CPU s with them and 75 s with them merged, runs of the deck outside signoff on a loaded machine, 2026-12-23), and the CI of the channel ran past 120 minutes.
     - The channel's configuration simulates the receiver's extracted netlist with the parallel fingers of each transistor merged into one device (``make extracted``: ``signoff extract``, then scripts/merge_parallel.py), which signoff matches against the schematic before it uses it. The merged devices are the schematic's: the same finger width and count, the summed junctions and all of Magic's wiring capacitance. The kit's mismatch scales as 1/sqrt(l w), so a merged device has the spread of its fingers' sum, but each draw differs from the per-finger draws. The nominal trigger run at tt took 67 CPU seconds against 186 with the same figures to 0.7 mV (``signoff sim``, 2026-12-23).
   * - Receiver extraction and the planted receiver fault
     - In ``.ci/run`` of commit b59b6fe (2026-12-23) the clock receiver's configuration failed its fault check: the crossed-quad fault builds with ``make layout``, which then also ran ``signoff extract`` for the merged netlist, and a crossed receiver does not extract, so the fault's build failed instead of its LVS catching it.
     - The extraction and the merge are a target of their own, ``make extracted``, on which ``make signoff``, ``record``, ``duty`` and ``crossings`` depend; ``make layout`` only draws.
   * - trig_mtbf bench time
     - Each of the bench's 119 transients held the drawn clock receiver, whose extracted devices took most of every time step, and most of them needed gmin stepping for their operating point: 15 to 25 CPU seconds a transient at ss_cold on 2026-12-23, so that a ``signoff sim`` of the bench ran past signoff's 30-minute time-out (stopped after 72 transients in 22 minutes).
     - The bench is two decks run by scripts/trig_mtbf.py. Only the StrongARM needs a running clock, so the set-reset latch and the register (78 transients) run without the receiver, with CKA and CKB held low; with the StrongARM figures of 2026-12-20 that deck took 125 CPU seconds and gave the latch and register figures of that date to three digits (latch tau 29.65 ps, set pulse 68.70 ps, register tau 35.15 ps, 10^19.09 years; run outside signoff in the bench's run folder, 2026-12-23). The StrongARM's balance bisection takes 22 halvings (14 nV) instead of 28.
   * - Headroom bench and the drawn receiver
     - With the receiver's layout key the bench stopped with "no such device or model name m.xclock.xmtail1", because the extracted devices are renumbered.
     - The bench reads the receiver's current sources from replicas of the schematic's size whose gate and drain follow copies of the receiver's node voltages through unity-gain sources. With the schematic the figures equal those of the devices themselves at tt. With the drawn receiver they move by up to 7 mV (level source 177.4 against 184.7 mV at tt), since the extracted netlist, whose sources are single fingers, sets those nodes slightly differently. The least margin is 110.0 mV at ff_hot (``signoff sim signoff/sumac_strobe.toml headroom -j 1``, 2026-12-21, 24 CPU s).

Second-cut clock receiver
-------------------------

The first receiver lost its gain at low supply and high temperature (third review, finding 15),
and at fs, 1.62 V, 85 C its input pair was in triode as well (Failures and fixes). The second
cut puts two stages of gain before the split into the two inverter chains, so that every chain
input crosses its trip point at 4.5 mV/ps or more, and it keeps the AC coupling of the first cut,
which lets the chains take their level from a replica inverter.

.. list-table::
   :header-rows: 1
   :widths: 18 32 50

   * - Stage
     - Devices
     - Why
   * - First stage
     - lvt PMOS pair 80/0.5 um, 300 uA tail, res_high_po loads of 3 kohm
     - The loads drop 0.45 V at balance whatever the NMOS threshold, so the pair keeps 0.33 V across
       it at fs, 1.62 V, 85 C. The pair drives only the small second-stage gates and
       stays nearly linear over the clock swing, so the coupling that follows removes most of its
       offset: 1 mV at its input moves the skew by 0.12 to 0.16 ps, against 0.5 ps for a stage
       that clips.
   * - Level shift
     - 128 fF MIM and 9.5 kohm to a gate level, a 0.8/0.15 um lvt diode at 20 uA over 0.3 V of
       res_high_po
     - The NMOS second stage needs its gates at 1.0 to 1.2 V. The diode has the pair's current
       density, so the pair's tail keeps about 0.3 V at every corner.
   * - Second stage
     - lvt NMOS pair 12/0.15 um, 600 uA tail, res_high_po loads of 2.5 kohm to VDD
     - Small NMOS devices switch fully on the first stage's swing and load it with about 15 fF.
       The stage clips, so its offset (about 5 mV sigma) turns into time at 0.18 to 0.26 ps/mV and
       is the largest term left before the chains. A larger pair has less offset but loads the first
       stage in proportion to its area, so its share of the skew grows as the square root of the
       area (16/0.3 um: half the offset, twice the ps/mV).
   * - Chain coupling
     - 200 fF MIM, 6.3 kohm to the trim node (50 fF to VSS), 4.7 kohm on to the replica level
     - The coupling removes the DC offsets of both stages. The trim current enters behind the
       filter, so its switches never load the chain input.
   * - First chain inverter and replica
     - nfet 4/0.4 um, lvt pfet 6/0.4 um, each
     - 2.9 mV sigma of trip point at tt and 3.2 mV at ss_cold (100 instances in one deck). A chain
       input offset moves the skew by 0.21 to 0.28 ps/mV, 1.3 to 2.0 times the inverse of the
       slope, because the inverter swings its own input through its gate-drain capacitance and
       is slow at ss_cold. The 0.4 um length is the shortest with 3 mV and a replica current of
       114 uA at tt.
   * - Second and third chain inverters
     - 4/8 um, then 6/12 um
     - At ss_cold a regular inverter is nearly off at its trip point, so the second inverter is
       wide enough for 4.4 mV sigma (Failures and fixes, chain back end). The third drives about
       120 fF.
   * - Cross-coupled pair
     - 2/4 um inverters between CKA and CKB
     - A third of the final drivers. It cancels the delay mismatch of the chains; offsets, which
       move a chain's rising and falling edges apart, pass it and only the slopes above reduce
       them.

An offset anywhere on the path moves the even/odd skew only if a stage after it clips before the
next coupling capacitor. A linear stage passes its offset on as a DC level, which the coupling
removes, while a clipping stage turns it into a shift of its duty cycle, and the even/odd skew is
that duty cycle: CKA rises on one clock edge and CKB on the other. Runs with mismatch on one
group of devices at a time put the sigma at ss_cold at 1.4 ps from the first chain inverters,
1.2 ps from the second stage, 0.8 ps each from the second and third chain inverters, 0.4 ps from
the first stage, 0.3 ps from the cross-coupled pair and 0.13 ps from the trim (20 samples a
group, the deck of the Failures and fixes rows, 2026-12-21). The sensitivities above are skew
shifts for a 3 mV source put in series with one input in the same deck, at tt, ss_cold and ff,
1.62 V, 85 C.

The receiver draws 1.393 mA at tt in the strobe bench (``receiver_ma`` of ``signoff sim
signoff/sumac_strobe.toml strobe --corner tt --samples 0``, 2026-12-21), 2.51 mW against the
first cut's 2.64 mW. The two stages take 900 uA, the replica 114 uA, the trim about 45 uA, the
bias and the gate level 50 uA, and the chains the remaining 280 uA. The channel drew 7.08 mW at
tt (``signoff sim signoff/sumac_strobe.toml power --corner tt``, 2026-12-21, 202 CPU seconds),
against 7.13 mW with the first cut.

Skew trim
~~~~~~~~~

TRIM0 to TRIM5 set a static offset-binary code, LSB first, on the analog supply's inverters.
Code 32 (TRIM5 high) is the centre and every bench ties the code there. Each bit is a PMOS source
and an NMOS sink of 2^n units (a unit is one 1.68/4 um finger, four 0.42/4 um fingers in the runs of this section). A high bit sends its source to
the CKB chain's trim node and its sink to the CKA chain's, a low bit the other way round, and one
extra unit on each side centres code 32. The two chain levels therefore move apart by the same
amount and their sum stays put. A higher code lowers the CKA chain's level and raises the CKB
chain's, so CKA rises earlier and CKB later, and t(CKB rise) - t(CKA rise) grows.

The unit current is (VDD - Vgs) / R from one res_high_po, and the level shift is that current in
the 4.7 kohm to the replica, so the resistor corner cancels, and a code moves each chain's level
by 2.2 mV at ss_cold, 2.8 mV at tt and 3.4 mV at ff_hot (an operating point of the receiver at
codes 0 and 32). The step in time is smallest where the chain inputs are fastest, so the unit is
set by the step at ss_cold and the range is then met at the other corners. The bench ``receiver_trim`` steps the code from 0 to 63, one code every 12 ns, and
takes the skew of each code over two cycles from 8 ns after it is applied; the steps it reports
are up to 0.1 ps larger than those of separate runs at single codes, which settle fully.

.. list-table:: ``signoff sim signoff/sumac_strobe.toml receiver_trim``, nominal, 2026-12-21
   :header-rows: 1

   * - Corner
     - Code 0 to 32
     - Code 32 to 63
     - Largest step
     - Smallest step
     - CPU seconds
   * - tt
     - 38.2 ps
     - 37.1 ps
     - 1.25 ps
     - 1.05 ps
     - 65
   * - ss_cold
     - 39.0 ps
     - 37.5 ps
     - 1.38 ps
     - 1.00 ps
     - 64
   * - ff_hot
     - 52.0 ps
     - 50.5 ps
     - 1.81 ps
     - 1.18 ps
     - 70
   * - ss, 1.62 V, -40 C, low passives
     - 43.5 ps
     - 42.4 ps
     - 1.44 ps
     - 1.14 ps
     - 70
   * - fs, 1.62 V, -40 C, high passives
     - 32.1 ps
     - 30.7 ps
     - 1.17 ps
     - 0.77 ps
     - 91
   * - sf, 1.62 V, 85 C, low passives
     - 51.4 ps
     - 50.4 ps
     - 1.76 ps
     - 0.96 ps
     - 90

The last three rows are crossings, run in the scratch clone described below: the least range of
those tried is 30.7 ps, at fs, -40 C with high passives, where a level shift moves the skew least. The
goals are a range of 30 ps either way at every corner, a step of 1.5 ps or less at ss_cold and no
step that fails to raise the skew (rows receiver_trim_range, receiver_trim_step and
receiver_trim_reversals). A 51/49 % host clock gives about 16 ps of even/odd skew, so the range
covers a duty error of about 1.5 % with the receiver's own skew on top. The code is found and
set by a calibration mode of the controller, which is not built yet.

Measured skew and slope
~~~~~~~~~~~~~~~~~~~~~~~

The bench ``receiver_skew`` holds the receiver alone, loaded on each phase by the strobe
generator's first clock buffer, the clocked gates behind it (twenty flops a ring, the dummies on
ring B included, lumped by device type), the clock wire estimates of the strobe generator and the
trigger latch's clock inverter. It prints the even/odd skew t(CKB rise) - t(CKA rise) - 1 ns,
averaged over the four cycles from 24 ns, and the least slope of the four chain-input edges
through 5 mV either side of the replica level. A sample takes 3.5 to 5 CPU seconds. The locked
corners are in the configuration (rows receiver_skew and receiver_slope); the crossings and the
skewed process corners were run in a scratch clone whose limits file had the extra corners, with
30 samples each (``signoff sim signoff/sumac_strobe.toml receiver_skew --corner NAME -j 1``,
2026-12-21).

.. list-table::
   :header-rows: 1

   * - Corner
     - Process, supply, temperature, passives
     - Skew sigma (ps)
     - Largest sample (ps)
     - Least slope (mV/ps)
     - CPU seconds
   * - tt
     - tt, 1.8 V, 27 C, typical
     - 1.85
     - 4.10
     - 5.49
     - 131
   * - ss_cold
     - ss, 1.62 V, -40 C, high
     - 2.31
     - 4.47
     - 7.35
     - 132
   * - ff_hot
     - ff, 1.98 V, 85 C, low
     - 1.54
     - -3.29
     - 5.08
     - 123
   * - ss_hot
     - ss, 1.62 V, 85 C, high
     - 2.18
     - -4.79
     - 5.65
     - 145
   * - ff_low
     - ff, 1.62 V, 85 C, low
     - 1.69
     - -3.71
     - 4.90
     - 110
   * - ff_low_rc_high
     - ff, 1.62 V, 85 C, high
     - 1.71
     - -3.32
     - 5.05
     - 151
   * - ss_cold_rc_low
     - ss, 1.62 V, -40 C, low
     - 2.51
     - -5.66
     - 5.81
     - 129
   * - ss_cold_high
     - ss, 1.98 V, -40 C, high
     - 1.70
     - 3.50
     - 6.25
     - 155
   * - sf_cold_rc_high
     - sf, 1.62 V, -40 C, high
     - 2.26
     - 4.05
     - 6.49
     - 159
   * - sf_cold_rc_low
     - sf, 1.62 V, -40 C, low
     - 2.25
     - -5.25
     - 5.38
     - 132
   * - sf_hot_rc_high
     - sf, 1.62 V, 85 C, high
     - 2.13
     - 4.47
     - 5.35
     - 145
   * - sf_hot_rc_low
     - sf, 1.62 V, 85 C, low
     - 2.12
     - -5.18
     - 4.72
     - 150
   * - fs_cold_rc_high
     - fs, 1.62 V, -40 C, high
     - 1.75
     - 3.17
     - 6.58
     - 121
   * - fs_cold_rc_low
     - fs, 1.62 V, -40 C, low
     - 2.07
     - 4.32
     - 5.81
     - 137
   * - fs_hot_rc_high
     - fs, 1.62 V, 85 C, high
     - 1.86
     - -3.82
     - 4.81
     - 144
   * - fs_hot_rc_low
     - fs, 1.62 V, 85 C, low
     - 1.97
     - -4.05
     - 5.15
     - 154

Every corner meets the 3 ps budget and the 4.5 mV/ps slope. The largest sigma is 2.51 ps at ss,
1.62 V, -40 C with low passives, and the least slope 4.72 mV/ps at sf, 1.62 V, 85 C with low
passives, where the smaller resistors give the second stage less swing. For the skewed process
corners both passive settings were run: low passives are worse for slope at sf, 85 C, and for
skew at fs, -40 C; the other two are within 0.1 ps either way. The first cut had a sigma of 9.3
ps at ff, 1.62 V, 85 C and 2.6 ps at ss_cold (10 samples each) and 1.05 mV/ps at fs, 1.62 V, 85 C.

The channel with the second cut
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench ties the trim to code 32 with the digital supply, and the channel's top level has
TRIM0 to TRIM5 after IBIAS_RD. These runs were made with the second-cut receiver on 2026-12-21,
each with ``signoff sim signoff/sumac_strobe.toml BENCH``, one simulation a job:

.. list-table::
   :header-rows: 1
   :widths: 30 50 20

   * - Run
     - Figures
     - CPU seconds
   * - strobe, ss_cold, 30 samples
     - Sample-interval spread 1.49 to 8.05 ps rms (sample 14, whose even/odd skew is -6.84 ps),
       even/odd skew sigma 2.74 ps, no strobe lost or doubled (rows strobe_spread and
       strobe_count). The first cut's worst sample was 9.6 ps.
     - 2546
   * - strobe, ``--corner ff_hot --at vdd=1.62 --at vddd=1.62``, 10 samples
     - 1.26 to 5.79 ps rms, even/odd skew sigma 3.15 ps, no strobe lost or doubled. The first cut
       reached 21.9 ps here (Crossed corners).
     - 716
   * - strobe, tt, ``--samples 0``
     - receiver_ma 1.393 mA (first cut 1.47 mA), 1.10 ps rms
     - 86
   * - power, tt
     - 7.08 mW (row power, at most 8 mW)
     - 202
   * - headroom, tt, ss_cold, ff_hot
     - least margin 137, 131 and 98 mV; the receiver's least is the second tail at ff_hot
       (98 mV), then the first tail at ss_cold (175 mV)
     - about 2 each
   * - trigger_phase, tt
     - no pulse missed, no quiet pulse fired, 2.91 ns above the decision level
     - 196

Host clock duty cycle
---------------------

CKA rises with CKP and CKB with CKN, so a host clock whose high time is off by d moves every
odd sampling instant by about 0.8 d against the even ones. We correct it with the receiver's
static trim (Skew trim, above) and not with a loop. The benches start with a static clock and
park it during readout, and an averaging loop would start at its rail in each of them (third
review, finding 21). An on-chip detector was tried and dropped (Failures and fixes, Host clock
duty cycle, on-chip detector).

The controller holds the code. A calibration request (``cal``) while the controller is idle
loads ``trim_in`` into ``trim``, so the code changes only between records, and reset restores
code 32. The controller's testbench loads codes at both ends of the range and checks that a
request outside IDLE is ignored, and the reset test checks the trim outputs after reset.

The duty bench (benches/duty.sp) holds the receiver, the strobe generator and the array, as the
strobe bench does, with a host clock whose CKP is high 20 ps longer than half the period. It
runs the receiver with the rings idle at code 32 and at a code eight steps towards the
correction (24 for a positive skew, 40 for a negative one), measures the skew at CKA and CKB
over two periods from 24 ns in each, and applies the nearest code to the one that cancels it.
The record that follows is scored by scripts/strobe_timing.py as in the strobe bench. The rows
duty_spread and duty_count hold the record at ss_cold with 6 samples in CI, and ``make duty``
runs 30 samples at +20 ps and at -20 ps for the datasheet. The bench prints the skew at code
32, the step and the code that it found. What is left after the trim is the strobe generator's
own even/odd skew and half a code.

Start-up of the clock receiver and the strobe generator
-------------------------------------------------------

The clock receiver's chains are biased by a replica inverter and reach it through AC coupling,
and the rings of the strobe generator clear themselves while RUN is low, so neither block has a
reset. The bench ``startup`` ramps both supplies and the bias reference from zero over 100 ns
with the clock running and arms one lap 43.5 ns after the ramp. The bench ``restart`` holds the
supplies, runs the clock for 20 ns, stops it for 100 ns, restarts it and arms one lap 11 ns after
the restart. Both load the blocks as the strobe bench does, with the sample array's taps, and
hold ngspice's time step to 5 ps, a twentieth of the clock edges. scripts/startup.py takes the time from the end of
the ramp (the supply within 0.1 %) or from the restart until CKA and CKB swing between 10 % and
90 % of the supply every 1 ns, and counts the strobes lost, doubled or stray in the first lap, in
the restart bench from the moment the clock stops.

``signoff sim signoff/sumac_strobe.toml startup`` and ``restart`` at each corner, drawn clock
receiver, 2026-12-22 (startup 1110 to 1166 CPU seconds, restart 622 to 638):

.. list-table::
   :header-rows: 1

   * - Figure
     - Goal
     - tt
     - ss_cold
     - ff_hot
   * - after the ramp (``ramp_start_ns``)
     - at most 10 ns
     - 12.96 ns
     - 19.11 ns
     - 2.79 ns
   * - after the restart (``restart_start_ns``)
     - at most 10 ns
     - 1.96 ns
     - 2.04 ns
     - 1.88 ns
   * - strobe errors, first lap after the ramp
     - 0
     - 0
     - 0
     - 0
   * - strobe errors, first lap after the restart
     - 0
     - 0
     - 0
     - 0

The receiver misses its start-up goal after the ramp at tt and ss_cold. At ss_cold CKB gives
one edge at 107.6 ns, and CKA and CKB toggle regularly only from about 119 ns. CLK125 gives one
edge at 110.9 ns and is steady from 127.1 ns, so an arm taken on that first edge would start the
rings before they have been clocked with RUN low. The bench therefore arms two CLK125 periods
after CLK125 is steady at ss_cold, and the datasheet asks the same of the host. After a restart
the first edge that reverses a phase's parked level makes a full swing, so recovery takes one to
two edges, and the record bench arms its controller 11.4 ns after it restarts the clock.

Trigger at the crossings of the ranges
--------------------------------------

The 30-sample trigger bench and trigger_phase were run once at each crossing of the supply,
temperature and passive ranges with ``signoff sim signoff/sumac_strobe.toml trigger
trigger_phase`` on 2026-12-20. The last two crossings need corners that the locked limits file
does not have, so they were added to a scratch clone's copy of it for that run only. These two
benches use {vdd} alone, so signoff refuses ``--at vddd`` for them and only vdd was moved.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Options
     - Missed
     - False fires
     - Offset sigma
     - Largest offset
     - Time above (trigger_phase)
     - Seconds a sample
   * - ss, 1.62 V, 85 C
     - ``--corner ss_cold --at temp=85``
     - 0
     - 0
     - 1.97 mV
     - 7.08 mV
     - 2.70 ns
     - 28
   * - ff, 1.62 V, 85 C
     - ``--corner ff_hot --at vdd=1.62``
     - 12 (sample 16)
     - 6 (sample 16)
     - 2.22 mV
     - 8.31 mV
     - 1.50 ns
     - 27
   * - ss, 1.98 V, -40 C
     - ``--corner ss_cold --at vdd=1.98``
     - 0
     - 0
     - 1.74 mV
     - 5.57 mV
     - 4.53 ns
     - 37
   * - ff, 1.62 V, 85 C, res and cap high
     - scratch corner
     - 0
     - 0
     - 2.21 mV
     - 10.16 mV
     - 2.73 ns
     - 30
   * - ss, 1.62 V, -40 C, res and cap low
     - scratch corner
     - 0
     - 0
     - 2.07 mV
     - 6.79 mV
     - 2.35 ns
     - 39

The offset sigma is that of ``offset_mv`` (VTH 0.25 V), and the largest offset is the largest
``offset_max_mv``, the magnitude over the three thresholds, which that bench printed (the present
bench sweeps VTH 0.25 V alone). Seconds are wall time of one-thread
runs, three at a time. The misses at ff, 1.62 V, 85 C are the stuck CKA of
sample 16 (Failures and fixes). At that crossing the least time above the level in the mismatch
bench was 1.00 ns (sample 7, whose offset is the largest), although every pulse fired.

These runs were made with the first clock receiver, the earlier trigger bench (three phases for
each latch, pulses 1.1 ns wide at half height), the first StrongARM sizes and the 30 kohm
release. After its loads were widened, ``make crossings`` ran the trigger bench again at all five crossings with 30 samples each (Crossed
corners, below): no sample missed a firing pulse or fired on a quiet one, the offset sigma was
1.74 to 2.22 mV (2.22 mV at ff, 1.62 V, 85 C) and the least time above the level in the mismatch
bench 1.22 ns (ff, 1.62 V, 85 C).

Trigger hold at 1.62 V, 85 C
----------------------------

A pulse that reaches the held node just after one latch's clock edge is decided by the other
latch a clock phase (1 ns) later, when the pulse has ended and the held node is falling back
through its release. What it still stands over the level there must cover that latch's offset
and the kickback of its clock edge. At 1.62 V and 85 C with fast transistors and low passives
the excursion is least. The rows trigger_fires_low_supply_hot and trigger_quiet_low_supply_hot
hold the specification's trigger rows there and at ss, 1.62 V, 85 C, with 30 samples.

The bench ``trigger`` gives each threshold eight firing pulses at phases 250 ps apart over the
whole 2 ns clock period, then four quiet pulses 500 ps apart, each pulse 1 ns wide at half
height (100 ps edges, 0.9 ns flat) from the 0.1 V baseline, with CKA and CKB from the clock
receiver, each loaded by benches/include/phase_load.sp. Each slot leaves 10.15 ns from the
pulse's start to the next fall of CLR, so the held node must also be back under the level, by
more than a latch's offset, within that time. Since the row Trigger bench time of Failures and
fixes, one transient holds three triggers, one a threshold, each with its own mismatch draw;
the first of them loads the receiver and the other two take its clocks through ideal buffers.

Two sizes set these margins. The release is 45 kohm (2.7 ns with the 60 fF at tt), with the
replica level's resistor alike. Each StrongARM's inputs are 6/0.35 um and its cross-coupled
pairs 3/0.35 um (PMOS) and 2/0.25 um (NMOS). Held and level sit near 0.24 V at 1.62 V, so the
latch inputs run far above threshold and gain little, and the cross-coupled pairs' mismatch
counts nearly one to one at the input: the latch's own offset was 14 to 18 mV sigma with the
first sizes (3/0.35, 2/0.35 and 1.5/0.15 um) and is about 10 mV now.

.. list-table:: The trigger with the 45 kohm release and the present StrongARM
   :header-rows: 1

   * - Figure
     - ff, 1.62 V, 85 C
     - ss, 1.62 V, 85 C
     - ss_cold
   * - decision excess, nominal
     - 86 mV
     - 132 mV
     - not run
   * - latch offset sigma, the latch alone
     - not run
     - 10.1 mV (14 to 18 mV with the first sizes)
     - not run
   * - pulses missed and quiet pulses fired, 30 samples
     - 0 and 0
     - 0 and 0
     - 0 and 0
   * - least peak over the level, 30 samples
     - 143 mV
     - 105 mV
     - 310 mV
   * - least and most time above the level, 30 samples
     - 1.42 to 2.34 ns
     - 1.69 to 3.86 ns
     - 5.02 to 6.13 ns
   * - static offset sigma (trigger_offset's figure), 30 samples
     - 2.02 mV
     - 1.75 mV
     - 1.59 mV

The 30-sample figures in the table come from the bench's earlier form, one trigger and one
transient a threshold with the same pulses and slots, through ``signoff sim
signoff/sumac_strobe.toml trigger --samples 30``
at ``--corner ss_cold``, and at ``--corner ff_hot`` and ``--corner ss_cold`` with ``--at
vdd=1.62 --at vddd=1.62 --at temp=85``, in a scratch clone of this tree on 2026-12-23; the time
above the level is taken at VTH 0.35 V. tt and ff_hot were not run there with this trigger.
The decision excess is the held node over the level at the rising crossings of CKA and CKB
through half the supply, the largest from the pulse's start to 4 ns after it (the decision that
fires it), least over the eight firing phases and the three thresholds; it comes from nominal
runs of that bench's decks with the held node, the level and both clocks written out, read by a
script that is not kept. The latch offset comes from a scratch bench, not kept, that drives a
copy of the StrongARM from a held and a level node of 60 fF and 10 kohm each, ramps the held
node through the level at 0.5 mV/ns under CKA and takes the difference before the first clock
edge that decides fire, with 30 samples at ss, 1.62 V, 85 C. The same bench gave 408 and 412 ps
from the clock edge to FIRE_B for 10 mV with the first and the present sizes (nominal).

The power bench gives 7.914 mW at tt with this trigger (``signoff sim signoff/sumac_strobe.toml
power --corner tt``, 2026-12-23), against 7.86 mW with the first StrongARM and the 30 kohm
release; the specification allows 8 mW. VIN sees the same devices as before. ``signoff sim``
of trigger_phase at tt, ss_cold and ff_hot on the same day ran into signoff's 30-minute time-out
on a machine running eight other simulations, after 3 of its 6 transients (VTH 0.15 V both
sides, 0.25 V firing), in which no pulse was missed and none fired falsely. The skewed process
corners (sf, fs) have not been run with this trigger (signoff/pending, crossing_trigger_fs_hot).

Crossed corners
---------------

``make crossings`` (scripts/crossings.py) clones the committed project into build/crossings, adds
the five crossings of the supply, temperature and passive ranges to that clone's copy of the
limits file, and runs the shortest bench of each block there with ``signoff sim``: bandwidth,
noise, headroom, trigger_phase, run_sweep, startup and trig_mtbf nominal, the strobe bench with
10 mismatch samples and the trigger bench with 30. It writes doc/crossings.md from what signoff
printed. The run on 2026-12-21 (commit 36b6639, 77 minutes on 5 cores, 355 CPU minutes) met every
row except one:

* The sample-interval spread at ff, 1.62 V, 85 C, low passives, reached 21.9 ps rms in sample 8
  and 15.3 ps in sample 6 of 10, over the 15 ps that the locked row asks at ss_cold (the row's
  corner). Almost all of it is even/odd skew (-21.8 ps), and the skew sigma of those 10 samples is
  about 11 ps against 3.9 ps at ss_cold (8 samples). The same 10 samples with the first clock
  receiver gave up to 39.4 ps (``signoff sim ... strobe --corner ff_low --samples 10`` in a scratch
  clone with the first receiver, 2026-12-21), so the wider loads halved it but did not close it.
  At 1.62 V and 85 C the receiver's outputs swing 0.38 V, so the chains' first inverters cross their
  trip points slowly and their mismatch becomes time. 16 um loads give 0.48 V in the stuck
  sample's deck and were not run in mismatch. The second-cut receiver closed it: the same 10
  samples gave 1.26 to 5.79 ps rms (samples 8 and 6: 5.10 and 2.82 ps) with no lost or doubled
  strobe, and an even/odd skew sigma of 3.15 ps (``signoff sim signoff/sumac_strobe.toml strobe
  --corner ff_hot --at vdd=1.62 --at vddd=1.62 --samples 10 -j 1``, 2026-12-21, 716 CPU seconds).
* At ff, 1.62 V, 85 C with high passives sample 2 reached 13.6 ps, and at ss, 1.62 V, 85 C
  sample 2 reached 12.5 ps, inside the limit.

The trigger bench, start-up, RUN sweep, trigger phase, headroom, noise, bandwidth and the TRIG
chain's MTBF met their rows and goals at every crossing.

``make crossings`` now also runs the clock receiver's skew bench with 30 samples at the five
crossings. Its figures there, and at sf and fs, are in Second-cut clock receiver above; the other
benches have not been run at the crossings with the second-cut receiver.

MTBF of the TRIG chain
----------------------

TRIG is asynchronous to CLK125 (design review, finding 11): a StrongARM decides on CKA or
CKB, its set pulse sets the set-reset latch (TRIG_LATCH), and a register samples TRIG_LATCH on
CLK125. RUN is combinational from TRIG in the controller, and the strobe generator must see RUN
by 3.8 ns after the CLK125 edge (the RUN sweep's deadline). With 1.0 ns set aside for the
controller's gate and the wires, the register has 2.8 ns to resolve. If it resolves later, the
rings and the controller can disagree on the stop by one CLK125 period, and the record is read out
in the wrong order (8 cells off).

First cut: the kit register
    The controller registered TRIG in a sky130_fd_sc_hd__dfrtp_1. A bench of that flip-flop
    alone (``trig_register``, since removed) found its balance point by bisection and fitted its
    clock-to-Q delay against ln(distance) for data 10 fs to 1 ps before it: tau was 38 ps at tt,
    16 ps at ff_hot and 620 ps at ss_cold (``signoff sim signoff/sumac_strobe.toml trig_register``,
    2026-12-20), where its master latch regenerates through high-threshold PMOS devices that are
    nearly off at mid-rail. With 3.3 ns to resolve and one trigger every 1.6 us the MTBF at
    ss_cold was about 0.1 s.

Attempt: retiming on the falling CLK125 edge
    A register of regular and lvt devices on the mid-period edge would keep TRIG 4 ns away from
    the controller's edges. In the record bench (``signoff sim`` of a scratch copy at tt,
    2026-12-20) it moved the newest sample at POST = 1 from 19.3 to 27.3 ns after the pulse start,
    because TRIG then waits up to half a period more and the controller's own register still
    follows. With the 2 ns pulse that leaves too little of the 31 ns record, so it was dropped.

Fix: one fast register in the channel
    spice/trig_sync.spice is a master-slave register clocked on the rising CLK125 edge, in place
    of the controller's kit register. Its master loop has lvt inverters, the feedback stack twice
    the forward inverter's width, so the loop's gain-bandwidth sets a short tau at ss_cold. The
    controller takes TRIG from it directly.

The bench ``trig_mtbf`` measures every stage at ss_cold and prints the MTBF in the log domain:
the held node's slope through the replica level (the spread of the StrongARM's overdrive), the
StrongARM's delay against overdrive from its balance point, the set pulse width that balances
the set-reset latch and its delay against the width beyond it, and the register's balance time
and delay from CLK125 for data 10 fs to 1 ps before it. Each delay is fitted as
t0 - tau ln(distance). scripts/trig_mtbf.py runs it as two decks, one after the other:
benches/trig_mtbf_strongarm.sp, with the clock receiver, for the held node and the StrongARM on
its CKA edge, then benches/trig_mtbf_latch.sp, which takes those figures, holds CKA and CKB low
(both StrongARMs in reset, FIRE_B high) and has no receiver, for the latch, the register and the
MTBF (Failures and fixes, trig_mtbf bench time).

.. list-table:: ``signoff sim signoff/sumac_strobe.toml trig_mtbf --corner ss_cold``, 2026-12-20
   :header-rows: 1

   * - Stage
     - tau
     - Other figures
   * - StrongARM (CKA)
     - 35.8 ps
     - t0 303 ps; 549 ps at 1 mV, 324 ps at 300 mV; held node 2275 mV/ns through the level
   * - Set-reset latch
     - 29.6 ps
     - 68.7 ps set pulse at balance
   * - TRIG register
     - 35.2 ps
     - balance 256 ps before the CLK125 edge; 632 ps delay at 10 fs, 470 ps at 1 ps

The register fails when TRIG_LATCH comes within W = exp(-(2.8 ns - t0)/tau) of its balance
point, so its rate is 2 W f_CLK125 f_trig: 10^-26.6 a second. A StrongARM that has not decided
when its clock falls is reset, and the other phase decides 1 ns later with 2.3 V/ns more
overdrive, which costs latency and not a failure. A late decision gives the set-reset latch a
short set pulse; the density of set widths at the latch's balance follows from the StrongARM fit
and the even spread of its overdrive, and a latch that hovers longer than the register's 2.8 ns
at the slower of the two regeneration constants is counted as a failure: 10^-31.6 a second.
The chain's MTBF is 10^19.1 years against the goal of 100 years (the row trig_mtbf).
These figures were measured with the first StrongARM sizes (3/0.35 um inputs). With the present
sizes (Trigger hold at 1.62 V, 85 C) and the bench in two decks, ``signoff sim
signoff/sumac_strobe.toml trig_mtbf --corner ss_cold`` (a scratch clone, 2026-12-23, with 28
halvings for the StrongARM's balance, which the bench now stops at 22; 1097 CPU seconds) gave a
StrongARM tau of 39.9 ps with t0 271 ps, delays of 547 ps at 1 mV, 455 ps at 10 mV and 309 ps at
300 mV, and a held node through the level at 2334 mV/ns. The latch (29.65 ps, set pulse 68.70 ps)
and the register (35.15 ps, balance 256 ps before the CLK125 edge) are as above, and the MTBF is
10^19.09 years, still set by the register.

Controller flow
---------------

scripts/controller_flow.py takes rtl/acq_controller.sv through the stock OpenROAD flow
(ORFS under $FLOW_HOME, platform sky130hd) at 125 MHz, from Yosys with the slang frontend to
detailed routing and the final report. It runs ORFS's Makefile with WORK_HOME, HOME and TMPDIR in
the bench's run folder, so nothing is written into the project or into $FLOW_HOME. flow/ holds
config.mk, the SDC (flow/acq_controller.sdc) and corner_report.tcl, which the final report step
sources to write the worst setup and hold paths of each corner with the extracted parasitics.
The flow repairs and times two corners, slow (sky130_fd_sc_hd__ss_n40C_1v60) and fast
(ff_n40C_1v95), with a hold margin of 0.1 ns, and the SDC's 5% derate, early and late, is in
the timing of every OpenROAD step, the final one included. The bench ``controller_flow`` prints the
worst setup and hold slack of the two corners and the route violations, which are the
detailed router's DRC count and the nets that break the antenna rule. Setup includes the
reset's recovery checks and hold its removal checks. Note that ORFS finishes without an error
when violations are left after routing (28 after a single routing iteration), so the script
reads the count from the router's report and checks it against the router's own metric. It
exits non-zero if the flow stops or a report is missing or garbled.

The SDC sets what the channel needs of the controller. Every budget counts from the CLK125 edge
at the clk pin, which the TRIG register and the strobe generator see at the same time.

.. list-table::
   :header-rows: 1

   * - Ports
     - Budget
     - Why
   * - clk
     - 8.0 ns period
     - CLK125 from the strobe generator's divider
   * - trig
     - arrives 0.1 to 2.8 ns after the edge
     - the TRIG register has 2.8 ns to resolve (MTBF of the TRIG chain, above), and its fastest clock-to-output is 0.16 ns at ff, 1.98 V, -40 C with 10 fF (a run of the register alone, not kept in the project)
   * - run
     - valid 0.2 to 3.8 ns after the edge
     - the window of the RUN sweep, which leaves 1.0 ns from trig to run, wires included
   * - arm, force_trigger, post, rst_n
     - arrive 0 to 2.0 ns after the edge
     - they change once every few cycles; a quarter period lets rst_n release the falling-edge RDEN register ahead of its edge
   * - clr, pre, adc_sample, raddr, oldest, busy
     - valid within 4.0 ns of the rising edge
     - the read sequence moves its outputs 4 ns apart on alternate edges
   * - rden
     - valid within 4.0 ns of the falling edge
     - registered on the falling edge

There is no timing exception. The path from the rising-edge state into the RDEN register is a
half-cycle path and is timed as one. Inputs are driven by a buf_2 and every output is loaded
with 20 fF.

``signoff sim signoff/sumac_strobe.toml controller_flow --corner tt`` (2026-12-21) gave:

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow
     - fast
     - Worst
   * - route violations
     - 0
     -
     -
     - 0
   * - setup slack
     - at least 0 ns
     - 0.041 ns (trig to run)
     - 0.702 ns
     - 0.041 ns
   * - hold slack
     - at least 0 ns
     - 0.190 ns
     - 0.120 ns (force_trigger into its register)
     - 0.120 ns

Without the derate the same layout has 0.087 ns of setup slack and 0.150 ns of hold slack. At
the slow corner the registered RUN edge leaves the controller 3.08 ns after the clock edge, and
the half-cycle path into the RDEN register has 1.78 ns to spare. At the fast corner RUN moves
0.35 ns after the edge at the earliest. These come from an OpenSTA session on the final database
of that run (not kept in the project), which also found no unconstrained endpoint and no slew,
capacitance or fanout violation. The controller is 198 cells, 28 of them registers, on a die of
71 by 71 um. The flow took 241 CPU seconds (3.2 minutes on two cores), and 207 to 243 s in four
earlier runs of the same flow on the shared machine, about two thirds of it in global and
detailed routing.

.. image:: controller_routed.png

The picture is generated by scripts/plot_routed.py from the final GDS of that run (``make
controller-image``).

Controller testbench
--------------------

The controller is tested in Icarus around the real-number model of the channel
(benches/controller/controller_tb.sv). The model divides the 500 MHz CKP into CLK125, starts
its rings when it sees RUN 1 ns after a rising CLK125 edge, holds each cell at its own instant
and returns the held value on VOUT while RDEN is high. Its trigger sets a latch once VIN has
stayed above VTH long enough at a CKP edge, CLR clears the latch, and TRIG is the latch
registered on CLK125. The testbench drives VIN with the record bench's pulse (0.1 to 0.35 V,
0.5 ns edges, 2.1 ns at half height and 2.6 ns at its base) against a VTH of 0.2 V, and it
takes the sampling instant of every read from the model's own hold times (``channel.hold_at``),
so the read order is checked in time and not through the read values. Every read value must
still equal the input at its instant to 1.5 mV, which also shows that VOUT is taken while RDEN
is high. The input edges move in 2 ps steps, between which the model takes VIN as linear.

The model reads its parameters from benches/controller/timing_fast.params and
timing_slow.params. Both give ideal cells (no pedestal, gain 1, no sampling offset, a 0.1 ps
time constant and no noise), cell 0 sampling 8 ns after the CLK125 edge that saw RUN, and VOUT
at 0 V while no cell is read. They differ in the trigger, so that together they span the
latency of the transistor channel. The latency bench gave 7.36 to 7.55 ns from the pulse start
to the newest sample at POST 0 (earliest) and 26.06 to 26.25 ns at POST 1 (latest) over the
three corners, in the CI run of commit e1a15ef.

.. list-table::
   :header-rows: 1

   * - Model parameter or figure
     - Fast end
     - Slow end
   * - VIN above VTH before a decision can fire (``trigger_above_ns``)
     - 0
     - 0.75 ns
   * - decision to latch (``trigger_latch_ns``)
     - 0.1 ns
     - 1.31 ns
   * - TRIG register, CLK125 to TRIG (``trig_clock_to_q_ns``)
     - 0.15 ns
     - 0.63 ns
   * - pulse start to newest sample at POST 0, least to most over the sweep
     - 7.51 to 15.49 ns
     - 10.25 to 18.24 ns
   * - the same at POST 1
     - 15.51 to 23.49 ns
     - 18.25 to 26.24 ns

The slow end's latch delay puts the latch 10 ps after a CLK125 edge at the worst phase, and its
0.63 ns register delay is the TRIG register's delay at ss_cold from 10 fs of set-up (MTBF of the
TRIG chain, above), still inside the 1 ns after the edge at which the model samples RUN. With a
first sample 8 ns after the edge the fast end reaches 7.51 ns at the least, 0.15 ns above the
earliest transistor figure. The whole pulse must lie between 31 and 2.6 ns before the newest
sample, so both ends keep more than 4.7 ns of margin.

The testbench runs 404 records at each end. A record is armed on the falling CLK125 edge, half a
period before the rising edge that takes ARM (the arm edge), with POST set.

.. list-table::
   :header-rows: 1

   * - Case
     - Records
     - What it adds to the checks of every record
   * - ten laps
     - 2 (POST 0 and 1)
     - circular writing over ten laps before the pulse, every cell written ten or eleven times
   * - pulse sweep
     - 384
     - the pulse 40 to 71.76 ns after the arm edge, in 1 ns steps over a whole lap (every CLK125 phase at each of the four stop positions) with sub-ns offsets of 0, 0.25, 0.49, 0.51, 0.74 and 0.76 ns, at POST 0 and 1
   * - POST 2 and 3
     - 2
     - both act as 1
   * - forced stop
     - 2
     - FORCE held from before the arm stops the record on the edge that ends the first lap (POST 0) or one period later (POST 1), and TRIG never rises
   * - first-lap pulses
     - 6
     - a pulse 1, 16 or 31 ns after ARM rises, at POST 0 and 1, all ending before CLR falls; the record must stop on a second pulse 70.5 ns after the arm edge and on nothing else
   * - pulse in the last read
     - 4
     - a pulse 11 ns into the last read, with ARM raised at the same time; the next record must start on the first idle edge and stop only on its own pulse in its third lap
   * - second arm
     - 2
     - a record, then an arm three cycles after its readout
   * - reset in a record
     - 1
     - rst_n low for 3 ns at 48 ns after the arm edge, before any pulse; the controller must be idle during reset and for four cycles after it, then the next record is checked in full
   * - reset in a readout
     - 1
     - the same while the thirteenth cell is read, with RDEN high

Every whole record is checked for:

* RUN rising on the arm edge and falling once, CLR falling exactly one lap after the arm edge
  and rising again within one period of the stop, and TRIG rising once, after the pulse;
* RUN falling on the edge that registered TRIG at POST 0, and one edge later at POST 1;
* eight cells written for each CLK125 period that RUN was high, every cell as often as the
  others to within one write;
* 32 reads of 32 distinct cells, the first being the cell after the newest sample and equal to
  OLDEST, each read sampled exactly 1 ns after the one before, with CLR high and RUN low;
* the whole pulse, 2.6 ns at its base, between the first and the last read's sampling instants;
* the controller idle after the readout (RUN, PRE, RDEN and SAMPLE low, CLR high).

Each failed check prints a line naming its case and the end of the trigger, and the testbench
prints ``failures = N`` once for each end. A wait that runs out counts as a failure and resets
the controller so that the run goes on; a missing parameter file, a pulse scheduled in the past
or a run past 3 ms stops the testbench with an error.

The reset test (benches/controller/reset_tb.sv) holds every input at a known value from time
zero, pulls rst_n low at 1.3 ns with the clock running, and checks the 16 output bits every
0.5 ns from one period after that: for four periods in reset, for twenty idle periods after its
release and for 26 periods of a forced record at POST 1 into its third read. It prints the
number of output bits that were ever unknown (``unknown_outputs``). It runs on the RTL and on a
netlist that Yosys synthesises with the kit's sky130_fd_sc_hd cells (tt Liberty, no power-gating
cells), simulated with the kit's functional cell models and unit delays. In scratch copies (not
kept) a CLR register without reset gave 1 unknown output in both, a state register without
reset 1 in the RTL and 13 in the netlist, where the case statement's default no longer clears
it, and a read phase counter without reset none, because every stop sets it before it is used.

.. list-table::
   :header-rows: 1

   * - Row
     - Command
     - Figure
     - CPU time
   * - controller_bench
     - ``signoff sim signoff/sumac_strobe.toml controller_bench --corner tt``, 2026-12-21
     - ``failures = 0`` at the fast and at the slow end, 404 records each
     - 58 to 77 s for both ends (three runs on a shared machine)
   * - controller_reset
     - ``signoff sim signoff/sumac_strobe.toml controller_reset --corner tt``, 2026-12-21
     - ``unknown_outputs = 0`` on the RTL and on the netlist
     - 2.7 to 3.7 s with the synthesis

The bench found no fault in rtl/acq_controller.sv. The planted logic fault
(tests/faults/controller_stop_position.patch) takes the stop position one CLK125 period late,
so the record is read rotated by eight cells. Applied to a scratch copy, it gave
``failures = 4038`` at each end of the same command on the same day.

CI time
-------

The rule is 360 CPU minutes for ``signoff run`` of every configuration (aiming at 240) and 20
minutes for any one simulation. With the drawn array extracted, the trigger at three corners and
the new benches (latency, live input, start-up, the TRIG chain), the first estimate was about 420
CPU minutes, with the record simulations and the inl bench over 20 minutes each. What was done:

* The record bench became two simulations, run side by side, and KLU with trtol 7 took each to
  about 11 CPU minutes (row Record bench as two simulations).
* The inl bench takes four levels instead of seven (row inl bench, shorter clock runs).
* The power bench averages two laps instead of 200 ns and uses KLU.
* ``.ci/run`` on a clean clone of commit 38cb426 (2026-12-21) took 50 minutes, 366.6 CPU minutes
  (the user time of the whole job, which includes the Python environment, the tests and the
  array's own configuration), so ``signoff run signoff/sumac_strobe.toml`` took about 364: still
  over. Its spec stage ran 2908 s on eight cores, the record bench's two simulations at once
  leaving more runs than cores at times.
* KLU in the trigger-phase and live-input benches (281 s against 433 s and 102 s against 205 s,
  same figures) and device bypass in the strobe and RUN-sweep benches (figures moved by under
  0.02 ps and 1 ps). KLU made the trig_mtbf bench no faster and moved its resting level by
  0.4 mV, so it stays without.

``.ci/run`` on a clean clone of commit e1a15ef (2026-12-21) then took 47 minutes and 339.5 CPU
minutes in all, so ``signoff run signoff/sumac_strobe.toml`` stayed within 360; its spec stage ran
2730 s. The longest simulation was inl at tt, 1011 s. The 240 minutes aimed at are not reached:
the strobe bench's 30 samples (75 minutes), the three record runs (about 98 minutes of wall time
for their six simulations) and the trigger's 90 samples (54 minutes) are most of it. The README
lists each bench.

The model benches, the controller's testbench, reset test and flow, and the two new faults then
added about 45 CPU minutes, and ``.ci/run`` on a clean clone of commit d6e8cd4 (2026-12-21) took
362.8 CPU minutes in 52 minutes, which left ``signoff run signoff/sumac_strobe.toml`` at about
the 360 allowed. What was done:

* The strobe bench runs one lap and one CLK125 period (40 samples) instead of two laps, which
  still times the wrap from cell 31 to cell 0 (about 120 s a sample instead of 151 s).
* Device bypass in the record and latency decks. At tt it took the record bench from 1076 to
  663 s of wall time and the latency bench from 500 to 397 s on a loaded machine. It moved the
  record's sine error from 0.698 to 0.749 mV, the pulse error from 0.415 to 0.365 mV and the
  latencies by under 15 ps (``signoff sim signoff/sumac_strobe.toml record latency --corner tt``,
  2026-12-21).
* The inl bench restarts the clock 11 ns before RUN instead of 35 ns, a whole number of CLK125
  periods less, which keeps the divider's phase. The restart bench shows that the receiver
  recovers from a restart within 2.1 ns at every corner. The INL at tt moved from 0.486 to
  0.439 mV.
* The model's ENOB runs the write run's ramp burst only, and its variants without noise take 16
  records instead of 64.

``.ci/run`` on a clean clone of commit 8a59529 (2026-12-21) took 310.5 CPU minutes in 45 minutes,
but it also had the strobe bench's RUN one edge earlier, which failed 6 of its samples (Failures
and fixes, Strobe bench, earlier RUN). With that reverted, ``.ci/run`` on a clean clone of commit
fcf5db8 (2026-12-21) took 328.2 CPU minutes in 48 minutes, and its spec stage ran 2650 s.
The longest simulation was the pulse record at tt, 917 s, and the inl bench at tt took 871 s. The README lists each bench.

The largest benches were then timed again with ``signoff sim signoff/sumac_strobe.toml BENCH
--corner CORNER`` on 2026-12-21. On the shared machine the same deck took up to 1.8 times as
long from one run to the next, so every changed deck was run side by side with the unchanged one
and the CPU seconds below are the user time of each whole command. One change was kept:

* The RUN-sweep bench's first run, which only measures the first CLK125 edge after 12 ns, stops
  at the first time point past that edge instead of running on to 24 ns. The swept run's output
  file is the same to the last digit at ss_cold and ff_hot.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - CPU seconds, before and after
     - Figures before
     - Figures after
   * - run_sweep
     - ss_cold
     - 310 and 297
     - 0 stop errors, shortest strobe 1.841 ns, arm 0.197 to 3.799 ns, stop 0.208 to 3.798 ns
     - the same
   * - run_sweep
     - ff_hot
     - 271 and 258
     - 0 stop errors, shortest strobe 1.932 ns, arm 0.199 to 3.799 ns, stop 0.202 to 3.802 ns
     - the same

It takes 4 % off the RUN sweep. That is far short of what the next release needs. The rest of the time is spent
where the figures are made:

* The trigger bench spends 77 % of each transient in device evaluation and about 16 % in the
  matrix (``rusage all`` of sample 1 at ss_cold), so KLU gives nothing there (23.7 s a sample
  without it, 24.1 s with it for the transients). The DC offset sweeps take 0.5 to 4 s of a
  sample of about 25 s.
* The record's sine deck at ss_cold spends 325 of its 444 s in the readout, at about six time
  points a nanosecond. After each 1 ps edge of the bench clock the step starts again from below
  0.1 ps and can only double from one point to the next, so an edge costs 15 to 35 time points,
  and 2912 of the readout's 9786 steps are shorter than 1 ps.
* The inl bench at tt spends 134 s on the first level's 94.5 ns of running clock, and 157 s on
  the first readout and the second level's 64 ns. Without KLU these took 232 and 274 s.
* The latency bench at ss_cold takes 5084 time points for its 185 ns of running clock.

Tried and not kept (runs of the deck from the signoff run folder, side by side, 2026-12-21,
unless a signoff command is named):

.. list-table::
   :header-rows: 1

   * - Bench and change
     - CPU seconds, before and after
     - Figures
     - Why not kept
   * - trigger, device bypass
     - 37.3 and 33.5 at tt, 51.2 and 38.1 at ff_hot (``signoff sim signoff/sumac_strobe.toml trigger --corner tt --samples 2``, and the same at ff_hot), 29.0 and 19.8 for sample 1 at ss_cold
     - Missed, false fires and offsets the same, fire_margin_mv 1.4 to 3.1 mV lower in each of the five samples and time_above_ns 10 ps lower in four of them
     - In sample 1 at ss_cold, a largest step of 38, 39 or 41 ps instead of 40 ps moved fire_margin_mv by -0.7 to +0.7 mV and time_above_ns by 0 or -5 ps, against -1.4 mV and -10 ps with bypass. The shift from bypass is a bias, not noise.
   * - trigger, device bypass in the DC sweeps only
     - the sweeps 0.87 and 0.48 s a sample at tt, 0.54 and 0.40 at ff_hot, 3.96 and 2.77 at ss_cold
     - the same to the last printed digit at every corner
     - Under a CPU minute in CI.
   * - trigger, KLU for the transients
     - 23.7 and 24.1 for sample 1 at ss_cold
     - the same
     - No gain.
   * - trigger, itl2 = 200 and itl4 = 30
     - no change in gmin steps or iterations
     - the same
     - No gain.
   * - trigger_phase, device bypass
     - 178 and 131 at tt (``signoff sim signoff/sumac_strobe.toml trigger_phase --corner tt``)
     - time_above_ns 2.8779 and 2.8679, fire_margin_mv 416.73 and 414.80, quiet_margin_mv 179.77 and 180.09
     - The same bias as in the trigger bench, on a gated figure.
   * - trigger_phase and run_sweep without KLU
     - 141 and 152 at tt, 292.5 and 294 at ss_cold
     - the same
     - Slower or no gain.
   * - record, bench clock source starting at its first used edge instead of at 0 (same waveform, no breakpoints during the acquisition)
     - 444 and 443 for the sine deck at ss_cold (acquisition 120 and 114.5)
     - not scored
     - Under 1 %.
The second-cut clock receiver adds two benches: receiver_skew, 30 samples at each of three
corners at 3.5 to 5 CPU seconds a sample (about 6.5 CPU minutes), and receiver_trim, about 80 CPU
seconds a corner (4 CPU minutes). They are not yet in a CI run.

``.ci/run`` on a clean clone of commit a27e421 (2026-12-21), with the strobe generator and the
clock receiver drawn and extracted, took 458 CPU minutes in 86 minutes, over the 360 allowed,
while ``make crossings`` ran on four cores of the same machine for its first hour. The receiver's
two benches, which took about 7 CPU minutes as schematic, took about 50 with the drawn receiver
even after its trim sources went to one finger a unit (Failures and fixes, Drawn receiver,
simulation time), and the benches that hold the receiver ran longer too (the power bench at tt
312 CPU seconds against 188 as schematic). The CPU time is listed in signoff/pending.

The drawn sample array
----------------------

The array is drawn by layout/sample_array.py with klayout.db (``make layout`` writes
build/layout/sample_array.gds). One cell, 10 um wide and 16.9 um tall, is drawn once and placed 34
times in the same orientation: cells 0 to 31 and a dummy at each end. The dummies are the same
cell, held off by three vias each in the top cell (STROBE and RSEL to VSS, STROBE_B to VDD), so
cells 0 and 31 see the same neighbours as the rest. spice/sample_array.spice has the same two
dummies and no wire loads, and LVS compares it with the layout. The picture below shows the cell
0 end with the start dummy; it is generated by layout/plot.py (``make layout-image``).

.. image:: sample_array.png

From the bottom edge up, every cell holds:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0 to 1.3
     - VDD and VSS rails on met2, to be shared with a strobe generator row below at the same pitch
   * - 1.4 to 2.6
     - input bus (VIN) on met3, 13 ohm from end to end
   * - 3.5 to 4.2
     - track switches with horizontal gates, nfet 1.5/0.15 and pfet 1/0.15 in its n-well, joined
       in li at the hold column. STROBE and STROBE_B are straight met1 wires of 4.0 um from the
       bottom edge to the gate contacts, alike in every cell.
   * - 3.0 to 13.2
     - hold capacitor: a continuous met3 bottom plate on VSS, the 8.5 x 8.5 um capm and the met4 top
       plate, with met4 VSS guards between neighbouring top plates and along their lower edge
   * - 13.6 to 14.3
     - read switch, nfet 0.7/0.15, whose RSEL tap is a straight met1 wire from the top edge
   * - 15.5 to 16.0
     - read bus (BUS) on met2
   * - 16.4 to 16.9
     - VSS rail on met2

VIN, BUS, VDD and VSS are labelled at the cell 0 end, where the input enters and the readout
sits. STROBEk and STROBEBk are labelled at the bottom edge and RSELk at the top edge. The hold
nodes are labelled xcellk_cs in the top cell too, so that the bandwidth bench can still probe them
when a layout fault breaks LVS.

The read bus and the input bus run along the row on either side of the hold capacitors, so the VSS
bottom plate lies between them along the whole length. We chose this over a VSS wire between two
neighbouring buses because the hold node then never crosses the input bus, and because the
track switch sources can drop straight from the input bus while the read switch drains rise
straight to the read bus. Extraction (``signoff extract signoff/sample_array.toml sample_array``,
2026-12-20) gives no capacitance at all between VIN and BUS. The wiring per cell and bus is:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring capacitance
   * - hold node of a cell
     - 12.2 fF, of which 11.7 fF to VSS, 0.24 fF to BUS, 0.18 fF to VIN, 0.002 fF to each neighbour
   * - BUS
     - 68.7 fF (the estimate was 68 fF)
   * - VIN
     - 125.5 fF (the estimate was 64 fF)
   * - a STROBE or STROBE_B tap
     - 1.0 fF (the estimate was 8 fF)

The 0.18 fF left between VIN and a hold node sit inside the track switch, between its source and
drain contacts, and move a held sample by 0.11% of any change of VIN while it waits for its read.
The live_input bench measures what this does to a read. It runs two copies of the array, the
readout and the ADC load side by side on the read sequence of the inl bench, with every cell
holding its own level (0.1 to 0.39 V, set by .ic) and the taps tied off as the idle strobe
generator holds them. One copy has VIN still at 0.1 V, the other a 20.3 MHz sine over the whole
0.1 to 0.4 V range, and the bench prints the largest change of the 32 reads, referred to the hold
node through the read gain. The change follows the input at the sampling edge, up to 0.33 mV
where the sine is near 0.4 V, which is close to 0.11% of 0.3 V, so the bus shield leaves only the
coupling inside the cells.

.. list-table::
   :header-rows: 1

   * - Corner
     - Bandwidth, schematic (-40 / 85 C)
     - Bandwidth, extracted (-40 / 85 C)
     - live_input change (goal 0.6 mV)
     - live_input CPU time
   * - tt
     - 1417.5 / 1032.5 MHz
     - 1298.5 / 950.4 MHz
     - 0.333 mV
     - 126 s
   * - ss_cold
     - 797.9 / 606.5 MHz
     - 742.7 / 565.3 MHz
     - 0.292 mV
     - 132 s
   * - ff_hot
     - 2136 / 1566.2 MHz
     - 1915.5 / 1417.6 MHz
     - 0.383 mV
     - 135 s

The bandwidth figures are from ``signoff sim signoff/sample_array.toml bandwidth --corner
tt,ss_cold,ff_hot`` and, for the schematic, ``signoff sim signoff/sumac_strobe.toml bandwidth
--schematic`` at each corner, and the live_input figures from ``signoff sim
signoff/sumac_strobe.toml live_input`` at each corner, all on 2026-12-20. Extraction costs 6.8% of
the bandwidth at ss_cold and 85 C, mostly through the 12 fF of wiring on the hold node.

The whole read chain still works on the extracted array. ``signoff sim signoff/sumac_strobe.toml
inl --corner tt`` (2026-12-20, run twice with the same figures) gave an INL of 0.438 mV, gains of
0.579 to 0.581 and an ADC settling error of 0.249 mV, over the goal of 0.2 mV at the time. RDEN
on the falling CLK125 edge later brought it to 0.051 mV at tt (datasheet, Design checks). Each run took 1712 and 1635 CPU seconds on a machine shared with other
runs, while the schematic netlist took 1504 s beside the second one, so extraction costs the bench
about 9%. The inl bench is then close to the 30 minute limit of a run. The schematic now carries
no wire loads and reads with a gain of 0.78, so it serves LVS only.

Two layout faults are planted in the drawing script, and the build step of each redraws the
layout: the track switch NMOS drawn 0.5 um wide instead of 1.5 um, which the bandwidth row
catches, and the via2 row between the input bus and the track switches left out, which LVS
catches.

The drawn strobe generator
--------------------------

The strobe generator is drawn by layout/strobe_generator.py with klayout.db (``make layout``
writes build/layout/strobe_generator.gds). One stage, that is the run gate, the dummy load pair,
the flip-flop and the two tap drivers, is drawn once, 10 um wide with its devices in 14.3 um of
height, and placed 34 times at the array's pitch directly under its cells: ring A stage k under
cell 2k, ring B stage k under cell 2k + 1, and a dummy stage under each of the array's dummy
cells, at x = -10 and 320 um. The generator's top edge is the array's lower edge. Its VDD line
(met2, 0.5 um) lies against the array's lower VDD rail, and each STROBEi and STROBEBi tap is a
straight met1 wire of one length from its driver to the top edge, where it ends at exactly the x
of the array's STROBEi and STROBEBi contacts (0.98 and 5.02 um into the cell), so that the two
blocks abut. spice/strobe_generator.spice has the same two dummy stages and no wire loads, and
LVS compares it with the layout. The picture shows the cell 0 end, with the two clock-buffer
slots, the start dummy and stages A0 and B0, and the met5 spines in pink; it is generated by
layout/plot.py (``make layout-image``).

.. image:: strobe_generator.png

From the top edge down the row holds:

.. list-table::
   :header-rows: 1

   * - Height (um)
     - Contents
   * - 0 to -0.5
     - VDD line (met2), against the array's VDD rail
   * - -0.5 to -5.8
     - tap zone: the straight taps and each stage's VDD column
   * - -5.8 to -20.1
     - the stages, from the top: STROBE driver, STROBEB driver, flip-flop, dummy load pair, run
       gate
   * - -25.4 to -26.2
     - VSS line (met2)
   * - -26.7 to -29.7
     - tracks (met2): RUN_A, RUN_B, ring A's links, ring B's links, and the wrap from A15 to A0
       1.2 um below the others

The four clock spines (met5, 2 um wide) lie over the row in two bands, described under Clock
spines below:

.. list-table::
   :header-rows: 1

   * - Spine
     - Height (um)
     - Over
   * - ckb_n, ring B's CKN
     - -0.9 to -2.9
     - the tap zone
   * - cka_p, ring A's CK
     - -6.9 to -8.9
     - the tap drivers
   * - ckb_p, ring B's CK
     - -17.1 to -19.1
     - the dummy load pair and the run gate
   * - cka_n, ring A's CKN
     - -23.1 to -25.1
     - the stages' input stubs, above the VSS line

Inside a stage the devices have horizontal gates, as in the array, each on its own diffusion
with its contacts beyond its ends. The n devices fill the left half and the p devices one n-well
on the right half, the VSS and VDD columns (met1 with their ties) run along the stage's edges,
and each row's supply is a met2 line along its lowest strip. The flip-flop is a cell of its own,
which the end block places again. A stage's P, I, RUN and L come down to the VSS line and the
tracks as met1 stubs and its Q as a met3 column, and the top cell joins each to its track with
one via. A_k's Q and its own load gate go to A_(k+1)'s P, B_k's likewise, A0's Q also to B0's P
and A15's back to A0 on the wrap track, and B15's Q loads the end dummy's gate pair in place of
the wrap. A0's own pair is tied off, because A0 drives B0, so every Q sees two gate pairs. The
clock columns of each ring are a small cell of their own, placed with every stage of that ring.
The dummies' inputs are on VSS, and their CK on VSS and CKN on VDD (the flip-flop's CK column
runs on down to the VSS line and its CKN column up to the VDD line), so that their latches hold
a full-swing state and load no spine.

The end block, from x = -150 to -10 um, holds the rest in slots of the stage's width:

.. list-table::
   :header-rows: 1

   * - x (um)
     - Slot
   * - -150 to -110
     - four dummy flip-flops on ring B's spines, one on the inverted phase
   * - -110, -100
     - divide-by-4 (two flip-flops), the CLK125 driver below the second
   * - -90
     - enable register on the inverted phase, with its NAND below
   * - -80
     - RUN_A register, with the RUN inverter below
   * - -70
     - ring A's gated clock, its delay chain and the RUN_A buffer
   * - -60
     - RUN_B register
   * - -50
     - ring B's gated clock (second input on VDD), its delay chain and the RUN_B buffer
   * - -40
     - the register that makes the injection pulse
   * - -30, -20
     - clock buffers of rings A and B, 3 um fingers, driving their spines from this end

In each buffer slot the buffer whose spine lies in the upper band sits on top, so ring A's
second buffer (cka_p) is above its first and ring B's first buffer (ckb_n) above its second.
The input comes up from the block's lower edge on met4, 8.6 um into the slot, and enters the
first buffer between the same two finger places in both slots, so that CKA and CKB carry equal
wires (6.5 and 6.4 fF extracted).

RUN and CLK125 are labelled at the block's left edge on their tracks, CKA and CKB at its lower
edge on the buffers' met4 inputs, and VDD and VSS on their lines. The nets that benches probe
inside the block are labelled in the top cell as well: q0, q1, q0b and q1b of the divider, which
the RUN sweep and the model's write bench set at start, and xa0_db, xa1_db, qa15 and cka_p, which
the block's own bench times.

Clock spines
~~~~~~~~~~~~

Each ring's clock pair comes from its own two buffers, and a flip-flop's clock gates spread
over its whole height, so we run one spine of each ring just above the flip-flops and one just
below. Above them lie ring A's CK and ring B's CKN, below them ring B's CK and ring A's CKN. The
two spines of a band switch in the same direction, because ring B's CKN, like ring A's CK,
follows CKA (one buffer earlier), so the 23 fF between them draws less charge than the same
capacitance to ground would while their edges overlap. Spines that switch at the same instant in
opposite directions (the two CK spines, and the two CKN spines) lie in different bands, the
nearest two 8.2 um apart, outside the extractor's 8 um reach for sidewall coupling. The spines of
a band are 4 um apart. At 1.6 um the four clock nets carried 617 fF in all against 577 fF at
4 um (extractions of an earlier state of the drawing, 2026-12-21, not kept), because the coupling
grows faster than the far columns shrink. In each band ring A's or ring B's spine is the near
one, so each ring has one short and one long column:

.. list-table::
   :header-rows: 1

   * - Net
     - Column from the flip-flop
   * - cka_p
     - met4 up from the slave keeper's CK gate, 2.6 um
   * - cka_n
     - met4 down from the master's CKN gate at the stage's left edge, 8.1 um, under ckb_p
   * - ckb_p
     - met3 down from the flip-flop's CK column, 2.1 um
   * - ckb_n
     - met4 up from the flip-flop's CKN column, 8.4 um, under cka_p

The end block's flip-flops take their clocks by the same rule. To balance the two rings'
extracted wiring (139.6 against 140.2 fF on CK, 161.7 against 161.6 fF on CKN), ring A's CK
spine runs on past the divider to the block's left edge and 14 um further to the right than the
others of its ring, and ring B's CKN spine 4 um further to the right.

Extraction is capacitance only, so the spines' resistance is never simulated, and their width
is set by hand. met5 has 29 mohm a square, and 36 mohm at the high-resistance corner (Magic's
sky130A technology file), so a 2 um spine has r = 18 mohm per um at that corner. The delay from
a buffer's strap to the last stage of its ring is, to first order, r times the sum of C_k d_k
over the 16 stages, where d_k is a stage's distance along the spine from the strap. The stages
lie 29 to 332 um from the straps (the sum of d_k is at most 2920 um), and each loads its spine
with about 9.5 fF of gates on CK or 8.4 fF on CKN. Putting all of a net's extracted wiring on its
16 stages (8.8 fF a stage on CK, 10.1 fF on CKN) gives 0.018 ohm/um x 18.5 fF x 2920 um =
0.97 ps at the high corner and 0.78 ps at nominal, under the 1 ps asked for. The wiring in the
row itself is about 6.2 (CK) and 7.3 fF (CKN) a stage (an extraction of stages 10 to 13 alone,
2026-12-21, not kept), which gives 0.82 ps. The end block's flip-flops lie on the far side of
the buffers and add nothing to this delay.

The wrap
~~~~~~~~

The link from A15 back to A0 runs the length of the row. The block's bench prints the set-up
that the pointer leaves at A0's DB input, from DB falling to the CKA edge that takes it, against
an ordinary link from A0 to A1:

.. list-table::
   :header-rows: 1

   * - Corner
     - Wrap set-up
     - A0 to A1
   * - tt
     - 1.40 ns
     - 1.61 ns
   * - ss_cold
     - 0.98 ns
     - 1.40 ns
   * - ff_hot
     - 1.58 ns
     - 1.72 ns

On the previous drawing, at ss_cold A15's Q rose 0.79 ns after its edge and A0's master node
settled 0.62 ns before the edge that takes the pointer (the run of the block bench's deck at
ss_cold with A0's nodes saved, 2026-12-21); the wrap has since kept its track and its set-up.
The wrap's own resistance, 303 um of met2 0.3 um wide, is 147 ohm at the high corner with
44.5 fF, so its RC/2 adds 3.3 ps by hand.

Extraction
~~~~~~~~~~

``signoff run signoff/strobe_generator.toml`` (2026-12-21) passes DRC in both decks, LVS and
extraction, and the strobe_count row at every corner. The block is 480 by 29.9 um (14,352 um2 by
the figure), and extraction gives 2663 fF of wiring (``signoff extract
signoff/strobe_generator.toml strobe_generator``, 2026-12-21, 9.6 CPU s):

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
     - Previous drawing
   * - ring A's CK with its columns (cka_p)
     - 139.6 fF
     - 178 fF
   * - ring B's CK with its columns (ckb_p)
     - 140.2 fF
     - 178 fF
   * - ring A's CKN with its columns (cka_n)
     - 161.7 fF
     - 189 fF
   * - ring B's CKN with its columns (ckb_n)
     - 161.6 fF
     - 188 fF
   * - a STROBE tap, a STROBEB tap
     - 2.5 fF, 1.8 fF
     - 3.3 fF, 2.5 fF
   * - a link (qa3, qb3)
     - 16.0 fF, 14.9 fF
     - 13 to 14 fF
   * - the wrap (qa15)
     - 44.5 fF
     - 46 fF
   * - RUN_A, RUN_B lines
     - 125, 127 fF
     - 115, 117 fF

Of each clock net's wiring, the 20 flip-flops on it carry 51 fF (CK, 2.5 fF each) or 66 fF
(CKN, 3.3 fF each) of their own clock wiring (an extraction of the flip-flop alone, 2026-12-21,
not kept). A 2 um spine with no neighbour costs 91 aF per um (a 100 um extension, extracted
2026-12-21, not kept), so the spines' 417 to 471 um cost 38 to 43 fF, and each carries about 23 fF
of coupling to its partner in the band. The clock columns, the spine vias (each via4
needs a met4 landing of 1.18 um, about 0.2 fF), the buffers' straps and the crossings with the
stages' stubs make up the rest. The aim of 100 fF a net is therefore out of reach without a
flip-flop whose own clock wiring is shorter: its CKN gates lie at both ends of its lowest row and
in two rows above, and each via stack from poly to met4 is about 0.3 fF by Magic's capacitance
tables.

The block alone, its clocks from kit inverters and each tap on a track switch of the array's
size (bench ``strobe`` of signoff/strobe_generator.toml, nominal):

.. list-table::
   :header-rows: 1

   * - Corner
     - Lost or doubled
     - Interval spread
     - Even/odd skew
     - Supply current
   * - tt
     - 0
     - 1.11 ps rms
     - +0.89 ps
     - 1.45 mA
   * - ss_cold
     - 0
     - 0.79 ps rms
     - +0.74 ps
     - 1.26 mA
   * - ff_hot
     - 0
     - 1.74 ps rms
     - +1.71 ps
     - 1.69 mA

SKEW10

In the channel the clock wiring costs both time and power. At ss_cold cka_p now rises in 247 ps
(10 to 90 %) and arrives 293 ps after CKA, against 331 and 348 ps on the previous drawing and 172
and 209 ps with the schematic's wire estimates (the block bench's deck at ss_cold with two more
measures, 2026-12-21, not kept). ``signoff sim signoff/sumac_strobe.toml strobe --corner ss_cold
--samples 8 -j 2`` (2026-12-21, 755 CPU s) gave a sample-interval spread of 2.81 to 8.19 ps rms
and an even/odd skew of -2.3 to +2.9 ps (sigma 1.7 ps), with no strobe lost or doubled, against
2.91 to 7.35 ps rms and -6.5 to +4.4 ps (sigma 3.8 ps) on the previous drawing. The skew has halved,
but the worst sample's spread has not come down: in sample 3 the cells' own offsets reach +11.9
and -8.5 ps, and the extracted netlists of the two drawings list their devices in another order,
so the same seed draws other mismatch in the generator and the samples are not comparable one to
one. The row's 30 samples were not run here.

The power bench gives 7.89 mW at tt with the extracted generator (``signoff sim
signoff/sumac_strobe.toml power --corner tt``, 2026-12-21, 193 CPU s), under the 8 mW limit,
against 8.36 mW on the previous drawing. With the generator as schematic and no wire loads it gave
6.70 mW. A clock net's wiring costs 0.89 uA at tt for each fF, which is C V f at 500 MHz and no
more: 20 fF added to cka_n in a copy of the block bench's deck raised its supply current by
17.9 uA (2026-12-21, not kept), so the slower edges cost no crowbar current in the second
buffer. The 7.6 mW aimed at would need about 45 fF less on each clock net.

Extraction also costs simulation time. On a shared machine, the channel's strobe bench at
ss_cold took 307 CPU s for two samples with the previous drawing against 225 s as schematic
(``--samples 2 -j 1``, side by side), and 755 CPU s for eight samples with this one. The power
bench at tt took 268 s with the previous drawing and 193 s now.

The drawn clock receiver
------------------------

The clock receiver is drawn by layout/clock_receiver.py with klayout.db (``make layout``
writes build/layout/clock_receiver.gds). Every device is a stack of horizontal gates on one
diffusion, with its source and drain strips led out on li to two columns at its left, its
gates joined by a poly comb at its right and its bulk tap along its left edge. Each element
(device, resistor or MIM capacitor) is a cell of its own, and its terminals leave its top
edge as met2 lines. The elements stand against the top of their row, and above each row lies
a channel of met3 tracks (0.37 um wide at a 1.2 um pitch), one for each net of the row, so that
every line ends with a via on its own net's track. Nets that share no stretch of a channel
share a track. A net that appears in more than one channel is joined by a met4 trunk, and VDD
and VSS have a trunk at each side of the block. The signal nets' trunks stay clear of the MIM
top plates and of other nets' lines, and the trunks of a pair (ina and inb, for example) are
mirror images. The block is 142.6 by 280.5 um (39,993 um2 by the area figure).
spice/clock_receiver.spice is unchanged: a device drawn as several stacks or folded into more
fingers is a set of parallel fingers, which LVS merges, so the schematic keeps one instance for
each device.

.. image:: clock_receiver.png

From the bottom the rows hold:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - 1
     - the chains' second and third inverters, mirrored about the axis, with the cross-coupled
       pair on the axis: from the axis outwards XMXBN, XMXBP, XMA3P, XMA3N, XMA2P, XMA2N on the
       left and their mirror images of the CKB chain on the right. The wider devices are folded
       into two or four fingers and the pair's gates face the axis.
   * - 2
     - each side's signal path in the order of its nets, from the axis outwards: first-stage
       load, C1, level-shift resistor, second-stage device (four 3 um fingers), its load,
       coupling capacitor, chain resistor, the chain's first inverter, bias resistor and trim
       node capacitor
   * - 3 and 4
     - the input pair as a common-centroid quad, described below
   * - 5
     - tails, bias diode, sink, level source and the chain level replica
   * - 6
     - the trim bits' inverters and steering switches
   * - 7
     - the level diode's resistor (two bars) and the trim reference resistor (five bars)
   * - 8 and 9
     - the trim sources, p row (XMTRP, XMTPX, XMTP0 to XMTP5) and n row (XMTRN, XMTRM, XMTNX,
       XMTN0 to XMTN5), as plain rows of 1.68/4 um fingers, one a unit, 16 to a stack

The input pair is split into four halves of four 10/0.5 um fingers. In row 3 XMIN1N's half
sits left of the axis and XMIN1P's right of it, in row 4 the other way round, so each device
has one half on each diagonal and the two share a centroid. The left half of each row is the
mirror image of the right half. The second pair was not made a quad as well, because its
halves would have carried g2 and out across the axis, and the wiring of those nets is what
costs the chain-input slope (Results, below).

The two chains, their coupling networks and their trim capacitors are mirror images. CKA and
CKB each run 26.5 um of met3 track in the chains' channel, with spans that are mirror images
(-19.6 to +6.9 um and -6.9 to +19.6 um), and the ports are labelled on those tracks. The two
tracks cross at the axis, so they cannot share one: CKA lies on the track next to VSS and CKB
on the one next to VDD, which leaves CKB 1.1 fF more (below). The chain inputs stay in the
channel above row 2, each on 25.0 um of track.

Extraction
~~~~~~~~~~

``signoff run signoff/clock_receiver.toml`` passes DRC in both decks, LVS and extraction, and
extraction gives 3460 fF of wiring (``signoff extract signoff/clock_receiver.toml``,
2026-12-21, about 6 CPU s). Most of it is on the trim sources' gate lines (trn 896 fF, trp 766
fF), which are static. The nets of the signal path:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring
     - Of which across its coupling capacitor
   * - CKA, CKB
     - 9.2 fF, 10.3 fF
     -
   * - chain inputs ina, inb
     - 20.1 fF each
     - 10.0 fF (to outb, outa)
   * - first inverter outputs a1, b1
     - 8.8 fF each
     -
   * - second inverter outputs a2, b2
     - 6.4 fF each
     -
   * - second-stage outputs outb, outa
     - 17.6 fF each
     - 10.0 fF (to ina, inb)
   * - second-stage gates g2b, g2a
     - 13.9 fF each
     - 6.8 fF (to s1p, s1n)
   * - first-stage outputs s1p, s1n
     - 20.7 fF, 21.1 fF
     - 6.8 fF (to g2b, g2a)

The part across a coupling capacitor only adds to that capacitor. The rest loads the node:
6.9 fF to VSS on each chain input and 5.5 fF on each g2 (about 3 fF of the former is the
coupling capacitor's bottom plate), 4.2 fF between s1p and tail1, 1.4 fF between each chain
input and its first inverter's output, and the tracks, trunks and via stacks.

Results
~~~~~~~

The receiver alone with its real loads, that is the strobe generator's two clock buffers, the
clocked gates of its flip-flops and the trigger's clock inverter on each phase (bench
``receiver_skew`` of signoff/clock_receiver.toml, which runs benches/receiver_skew.sp,
nominal, trim at code 32; ``signoff run signoff/clock_receiver.toml -j 2``, 2026-12-21, 271 CPU
s for the whole run, which ends SIGNOFF PASS with the layout fault caught):

.. list-table::
   :header-rows: 1

   * - Corner
     - Even/odd skew
     - Chain-input slope
     - Supply current
     - Slope as schematic
   * - tt
     - +0.44 ps
     - 4.10 mV/ps
     - 1.436 mA
     - 6.06 mV/ps
   * - ss_cold
     - +0.26 ps
     - 4.88 mV/ps
     - 1.226 mA
     - 7.75 mV/ps
   * - ff_hot
     - +0.14 ps
     - 3.57 mV/ps
     - 1.760 mA
     - 5.56 mV/ps

The schematic's slopes are from ``signoff sim signoff/clock_receiver.toml receiver_skew
--schematic`` at each corner (2026-12-21). The block's row, the even/odd skew within 3 ps,
holds at every corner, and the crossed-quad fault (tests/faults/receiver_quad_crossed.patch,
build ``make layout``) is caught by LVS. The slope does not hold: the wiring listed above
slows the second stage's outputs and loads the chain inputs, so the slope is 4.10 mV/ps at tt
and 3.57 mV/ps at ff_hot against the goal of 4.5 mV/ps. The channel's receiver_slope row, a
stretch row at every corner, would therefore miss at tt and ff_hot; at ss_cold the ten
samples of the channel's bench (below) held it. Runs of the deck on edited copies of extracted
netlists (2026-12-21, not kept) showed where the slope goes. On an earlier drawing with 3.62
mV/ps at tt, removing the capacitors on out and in gave 4.83 mV/ps and removing those on s1
and g2 gave 4.42 mV/ps, and on the first drawing removing every extracted capacitor gave 6.02
mV/ps, the schematic's figure. Turning the coupling capacitors over (top plate on the chain
input, which the schematic would have to follow) gave 4.20 mV/ps at tt on a variant of this
drawing with every device at the schematic's finger count, and turning the level-shift
capacitors over as well 4.22 mV/ps, so neither was kept. On this drawing, removing only the eight signal nets'
capacitance to VDD and VSS gave 5.18 mV/ps at tt, and removing only their coupling to other
nets (the couplings across the coupling and level-shift capacitors kept) gave 4.65 mV/ps, so
the capacitance to the supplies is the larger share. To meet the goal the signal path must
shed about half of its remaining wiring. The steps tried on this floorplan, in which every terminal reaches its
net through a line, a track and often a trunk, gave no more than the figures above (Failures
and fixes); a hand-placed path with abutted devices and shared diffusions is the next step, or
a circuit with more slope in hand.

Extraction is capacitance only, so wire resistance is not simulated. By hand, with about
0.05 ohm per square on met3 and met4 and 0.13 on met2, a CKA or CKB track (26.5 um of 0.37 um
met3) is about 3.6 ohm, which with its 140 fF of load is 0.5 ps, and the two are equal. The
signal nets' longest runs (a 25 um track and a 20 um trunk) add under 10 ohm to nodes of 2.5
kohm or more.

The even/odd skew of the receiver is not the only thing that its wiring moves: the supply
current is 1.436 mA at tt against 1.390 mA as schematic (46 uA more), which is the wiring of
CKA, CKB and the chain nets switched at 500 MHz.

In the channel every bench that holds the receiver now simulates its extracted layout (its
layout key in signoff/sumac_strobe.toml). The runs of 2026-12-21:

.. list-table::
   :header-rows: 1

   * - Command
     - Result
     - CPU
   * - ``signoff sim signoff/sumac_strobe.toml receiver_skew --corner ss_cold --samples 10 -j 2``
     - skew sigma 4.34 ps (-5.47 to +8.03 ps), over the 3 ps limit; slope 4.55 to 5.18 mV/ps,
       every sample at 4.5 mV/ps or more
     - 860 s
   * - ``signoff sim signoff/sumac_strobe.toml power --corner tt``
     - 7.90 mW, under the 8 mW limit (7.89 mW with the receiver as schematic)
     - 312 s
   * - ``signoff sim signoff/sumac_strobe.toml headroom -j 1``
     - least margin 110.0 mV at ff_hot
     - 24 s

The skew sigma was 2.31 ps over 30 samples with the receiver as schematic. The cause is the
slope: at ss_cold the schematic's chain inputs cross the trip level at 7.75 mV/ps and the drawn
receiver's at about 4.9 mV/ps, so each mV of offset in a chain costs about 1.6 times as many
picoseconds, and 2.31 ps becomes about 3.7 ps. Ten samples do not pin the figure down (an
earlier drawing gave 2.82 ps with the same seeds, and a drawing with every device at the
schematic's finger count 4.93 ps; the extracted netlists list their devices in other orders,
so the same seed draws other mismatch). The skew budget therefore needs the slope back, which
is the same work as the slope goal above. With the trim sources at one finger a unit, 30
samples at ss_cold gave a sigma of 3.81 ps, samples from -7.3 to +8.9 ps, and a least slope of
4.19 mV/ps, two samples under 4.5 (``signoff sim signoff/sumac_strobe.toml receiver_skew
--corner ss_cold --samples 30 -j 2``, 2026-12-21, 624 CPU seconds). Both rows stay in
signoff/pending.

At the nine crossings of ``make crossings`` the drawn receiver was run with 10 samples each, in
a scratch clone whose limits copy had those corners (``signoff sim signoff/sumac_strobe.toml
receiver_skew --corner CROSSINGS --samples 10 -j 2`` on commit a27e421, 2026-12-21, 2294 CPU
seconds). The crossings run of doc/crossings.md was made on the receiver's schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Skew sigma (ps)
     - Samples (ps)
     - Least slope (mV/ps)
   * - ss_hot
     - 3.47
     - -7.46 to +5.20
     - 3.58
   * - ff_low
     - 2.71
     - -5.54 to +4.32
     - 3.35
   * - ff_low_rc_high
     - 2.71
     - -5.44 to +4.46
     - 3.37
   * - ss_cold_rc_low
     - 4.16
     - -9.98 to +4.69
     - 4.02
   * - ss_cold_high
     - 2.61
     - -5.73 to +3.87
     - 4.12
   * - sf_cold
     - 3.22
     - -5.72 to +4.92
     - 4.70
   * - sf_hot
     - 3.26
     - -7.14 to +4.25
     - 3.57
   * - fs_cold
     - 2.78
     - -5.15 to +4.84
     - 4.25
   * - fs_hot
     - 3.16
     - -5.72 to +6.08
     - 3.30

Five crossings are over the 3 ps budget and seven under the 4.5 mV/ps slope; as schematic every
crossing met both (Measured skew and slope).

Real-number model
-----------------

model/sumac_strobe_model.sv stands for the five blocks of the channel in SystemVerilog reals, and
the controller RTL runs around it unchanged in Icarus. Its equations are these, with t in ns:

* CLK125 rises d_clk after every fourth rising CKP edge.
* The rings take RUN once a CLK125 period. A period that starts at the CLK125 edge E with RUN
  high writes eight samples, and sample n of a record is held by cell i = n mod 32 at
  t_n = E_0 + t_first + n + dt_i, where E_0 is the edge at which RUN rose. A period with RUN low
  writes nothing, and the next record starts again at cell 0.
* Cell i tracks VIN for 2 ns before t_n through one pole, dv_i/dt = (VIN - v_i)/tau_i, and holds
  v_i from t_n on.
* While RDEN is high and PRE low, VOUT = p_i + g_i v_i + e, with e Gaussian of sigma g_i
  sigma_in and seeded.
* The trigger latch is set at a CKP edge at which VIN has stayed above VTH + offset for at least
  t_above, and cleared while CLR is high. TRIG is the latch registered on the rising CLK125 edge.

The parameters come from four block runs that each model bench makes at its own corner
(scripts/model_params.py):

.. list-table::
   :header-rows: 1

   * - Parameter
     - Block run
     - How
   * - dt_i, t_first, d_clk
     - benches/model/write.sp: clock receiver, strobe generator, the trigger on VIN and the sample array, with three RUN bursts of one lap
     - vdd/2 crossings of each falling STROBE against the CLK125 edge that saw RUN rise, and CLK125 against the CKP edges
   * - p_i, g_i
     - the write run's bursts at 0.1 and 0.4 V, and benches/model/read.sp: the array, readout and ADC load reading every cell held at 0.1 and at 0.4 V (set by .ic) on the controller's read slot
     - held level against the input, then the ADC value 0.25 ns before SAMPLE falls against the held level
   * - t_first (aperture)
     - the write run's first burst, on a ramp from 0.1 to 0.4 V
     - a cell that follows the ramp through tau_i holds ramp(t - tau_i), so its held level names the instant at which it really held, against its strobe's crossing
   * - tau_i
     - benches/model/ac.sp: the array with the trigger on VIN, cells i and i+1 tracking
     - the single pole with the same phase lag at 100 MHz
   * - sigma_in
     - benches/noise.sp
     - the input-referred estimate from .noise plus kT/C
   * - trigger timing
     - none
     - fixed typical values (0.3 ns above the level, 0.5 ns to set the latch, 0.3 ns from CLK125 to TRIG), used only by the controller's testbench, because the model rows stop their records with FORCE

The ENOB bench runs only the ramp burst of the write run, with the ac and noise runs. It corrects
every cell's pedestal and gain before it takes the ENOB, and a common delay falls into the fitted
phase, so its model reads the held level itself: one line through every cell's held level against
the ramp level that it followed, with each cell's own pedestal about it. The model is linear. The
curvature of the held level over the ramp is printed beside the ENOB as the sample-and-hold's own
nonlinearity, while the read path's is the inl row's.

The CI run of commit fcf5db8 (2026-12-21) gave these figures. The agreement is input-referred
through each cell's gain, and the transistor record has no noise (ngspice's devices are silent in
transient), so the model's noise is off for it.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - model_agreement, rms (largest) difference of the 32 reads
     - 1.261 mV (2.845 mV)
     -
     -
   * - ENOB, 50 MHz at 90% of full scale
     - 7.894 bits
     - 8.233 bits
     - 7.554 bits
   * - ENOB with the sampling-instant offsets alone (row model_timing, at least 8 at tt)
     - 10.70 bits
     - 11.49 bits
     - 12.57 bits
   * - ENOB with the noise alone
     - 7.912 bits
     - 8.243 bits
     - 7.556 bits
   * - ENOB with the cells' tau spread alone
     - 17.85 bits
     - 14.80 bits
     - 21.08 bits
   * - ENOB with the hold's second harmonic alone (estimate)
     - 13.08 bits
     - 9.50 bits
     - 12.22 bits
   * - input-referred noise (the noise bench's estimate at the corner's temperature)
     - 0.329 mV
     - 0.261 mV
     - 0.421 mV
   * - tau, mean of the cells
     - 157.5 ps
     - 188.8 ps
     - 133.8 ps
   * - rms of the sampling-instant offsets dt_i
     - 1.53 ps
     - 0.88 ps
     - 0.42 ps

The ENOB is set by the noise at every corner. The model's sampling instants are those of the
nominal strobe run, so the mismatch of the strobe generator (the strobe_spread row) is not in it.
The crossed-tap fault, tests/faults/strobe_taps_crossed.patch, lies in the drawing script, whose
tap wires for ring A stages 3 and 4 it crosses over in the tap zone; its build redraws, because
the channel simulates the extracted generator. With the generator's clock spines in two bands
and the shorter tap zone, in a patched scratch copy ``signoff sim signoff/sumac_strobe.toml
model_enob --corner tt`` (2026-12-21, 107 CPU s) gave 2.55 bits for the model's timing alone and
an ENOB of 2.43 bits, against 11.32 and 7.90 bits on the clean tree the same day (109 CPU s), so
the fault fails the row model_timing.
