Design review
=============

The plan of the channel was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below was a failing case worked by hand from the SKY130
model files, and the plan was fixed before the first circuit. The last column names the bench,
test or run of this repository that covers the finding, and says plainly where that is still
pending. Bench figures are judged by ``signoff run signoff/sumac_strobe.toml``.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The regular pfet_01v8 threshold (about 1.13 V slow and cold) leaves no headroom: a
       trigger preamplifier tail at VTH 0.35 V would sit above a 1.62 V supply, and the
       readout follower would starve its current source.
     - blocker
     - Every PMOS input pair and the follower are pfet_01v8_lvt. The clock common mode is
       0.3 V. The first trigger pair is 40/1 um for lvt matching.
     - Bench ``headroom``: every tail and current source of the clock receiver, trigger and
       readout, with VIN and VTH at 0.42 V and BUS at 0.27 V on a 1.62 V supply, at each
       corner's process and temperature (so ss_cold and the ff, 85 C, 1.62 V crossing).
       Goal ``headroom.margin_mv`` of 50 mV or more.
   * - 2
     - The trigger misses 1 ns pulses from the 0.1 V baseline: slow preamplifiers leave less
       than 1 ns above the decision level, and some pulse phases meet no decision.
     - blocker
     - Limiting preamplifiers with 150 ps or less a stage slow and cold, budgeted to give
       1.2 ns or more above the decision level at VTH 0.35 V.
     - Bench ``trigger_phase`` (phase stepped 50 ps over the whole 2 ns clock period at each
       threshold, every corner, goals of zero misses and zero false fires) and bench
       ``trigger`` (pulses 1 ns wide at half height at eight phases 250 ps apart over the
       2 ns period, rows trigger_fires and trigger_quiet, 30 samples at each of tt, ss_cold
       and ff_hot, and at ff and ss, 1.62 V, 85 C, judged by ``signoff run``), with the
       static offset sigma of the front end in row
       trigger_offset and the least time above the decision level in row
       trigger_time_above, each held by a goal. ``make crossings`` runs both benches at the
       crossings of the ranges.
   * - 3
     - RUN stops the two rings in a race: when it reaches ring B first, the newest sample is
       even and the last cell read is 32 ns old.
     - blocker
     - RUN is registered on CKA only at the edge halfway through the CLK125 period, ring B
       follows from a copy registered on CKB and takes its pointer from ring A's stage 0.
     - Bench ``run_sweep``: RUN delay swept 0.2 to 3.8 ns at tt, ss_cold and ff_hot, goals
       of zero wrong stops and no strobe shorter than 1.8 ns.
   * - 4
     - An NMOS-only ADC sampling switch cannot pass VOUT (about 1 V and more), so the ADC
       capacitor stays at its reset level.
     - blocker
     - The host ADC input is modelled as a transmission gate (nfet_01v8 4/0.15,
       pfet_01v8_lvt 8/0.35) onto 1 pF.
     - Bench ``inl`` prints ``adc_settle_mv``, the difference between the ADC capacitor and
       VOUT at the sampling edge, held below 0.2 mV by a goal at every corner, met since
       RDEN rises on the falling CLK125 edge (design notes). VOUT's range at every corner is in
       the datasheet (doc/datasheet.rst), from the inl runs.
   * - 5
     - With POST 3 the start of the pulse is lost in more than half of the arrival phases.
     - serious
     - TRIG is registered once and RUN drops on the edge that ends the count. The second
       review below narrows POST to 0 and 1.
     - In rtl/acq_controller.sv, with TRIG registered in the channel (spice/trig_sync.spice).
       Bench ``latency``: pulse start to the newest sample at POST 0 and 1 at every corner,
       rows latency_post0 and latency_post1 with goals. Row ``controller_bench``: the
       controller around the model with the pulse stepped 1 ns over a whole lap, with sub-ns
       offsets at each step, at POST 0 and 1 and at a fast and a slow end of the trigger's
       timing; the whole pulse must lie in the record.
   * - 6
     - A trigger from the first lap, or from a pulse during readout, is held by the latch and
       stops the next record late.
     - serious
     - CLR is held from the stop until one full lap after the next arm.
     - In rtl/acq_controller.sv and exercised by the record bench (two records, the second
       armed after a readout). Row ``controller_bench``: pulses 1, 16 and 31 ns after the arm
       and during the last read, and each record must stop only on its pulse after the first
       lap.
   * - 7
     - Minimum-size devices on the strobe path give 20 to 55 mV of threshold sigma, so the
       sample-interval spread reaches about 20 ps.
     - serious
     - Every device on a sampling-edge path is sized for 10 mV sigma or less, and random
       terms are budgeted at 2.2 sigma for the worst of 30 samples.
     - Bench ``strobe``: 30 mismatch samples at ss_cold, rows strobe_spread and strobe_count,
       each cell's sampling-instant offset printed so that signoff gives its sigma.
   * - 8
     - With the 500 MHz clock running through every readout, CI outgrows its time.
     - serious
     - Benches without the controller stop the clock during readout, the record bench sets
       its own minutes, and the planted fault sits on a short bench.
     - The CPU time of each bench at each corner is kept in the README (CI time), from the
       CI run named there.
   * - 9
     - A sharp record pulse makes the record error depend on its phase rather than on the
       circuit.
     - serious
     - The record pulse has 0.5 ns edges and 2.1 ns at half height, at a fixed phase.
     - tests/test_record_score.py: single-pole records at a 120 ps time constant pass at 40
       pulse phases, and a record with two cells swapped fails.

Second review
-------------

A second reading of the plan against the specification gave two more cases, worked by hand with
nothing simulated. Both held for the plan as it stood.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The plan's 13 ns from pulse start to the newest sample cannot be met: a pulse that just
       misses a decision waits for the next latch decision, the next CLK125 edge and the
       mid-period CKA edge that stops ring A, more than 15 ns in all. With POST = 2 the newest
       sample is then over 31 ns after the pulse start, and the 2 ns pulse is overwritten.
     - serious
     - RUN is gated combinationally by the registered TRIG, so POST = 0 stops on the edge that
       registers TRIG. POST is 0 or 1 (2 and 3 act as 1), which keeps a budget of 17 ns +
       POST x 8 ns inside the 32 ns record.
     - rtl/acq_controller.sv. The record bench prints ``pulse_latency_ns`` (pulse start to
       newest sample) for its one pulse phase at POST = 1. Row ``controller_bench`` steps the
       pulse over all eight CLK125 phases at POST 0 and 1 around the model.
   * - 2
     - The trigger bench stepped the pulse over only 1 ns. The latches decide on alternate
       clock phases, so the pattern repeats every 2 ns, and every pulse of that sweep met the
       CKB decision. A dead or offset CKA latch would have passed both trigger rows.
     - serious
     - ``trigger_phase`` steps the pulse over the whole 2 ns period in 50 ps, and the mismatch
       bench ``trigger`` in 250 ps (eight firing and four quiet phases).
     - Benches ``trigger_phase`` (goals, every corner) and ``trigger`` (rows trigger_fires and
       trigger_quiet, 30 samples at tt, ss_cold and ff_hot, and rows
       trigger_fires_low_supply_hot and trigger_quiet_low_supply_hot at ff and ss, 1.62 V,
       85 C, judged by ``signoff run``).

Review of the corner, layout and TRIG plan
------------------------------------------

The plan's sections on the drawn array, the TRIG crossing, the model, the controller and CI
time were read against the specification and the first-cut netlists. One figure was simulated
(a StrongARM's delay against overdrive at ss_cold); the rest were worked from measured CPU times
and the plan's own figures. Its findings are numbered on from the first table.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - CI time cannot close: record 102, trigger 91 at three corners, strobe 60, inl 54 CPU
       minutes and the rest give about 340 before the model, the drawn array and the flow.
     - blocker
     - At most 360 CPU-minutes (aiming at 240) and no simulation over 20 minutes.
     - ``.ci/run`` on a clean clone of commit fcf5db8, with the model, the controller's
       benches, the flow and all four faults: 328.2 CPU minutes for the whole job in 48
       minutes, the longest simulation 917 s (the pulse record at tt). The README lists each bench's time at each
       corner; the design notes (CI time) list what was cut.
   * - 11
     - TRIG does not change at a fixed delay: at ss_cold a StrongARM takes the whole 1 ns
       evaluation at 1 mV of overdrive, so no register edge meets TRIG with its set-up and
       hold for every trigger.
     - blocker
     - TRIG is treated as asynchronous. MTBF over 100 years at ss_cold with one trigger every
       1.6 us, from the measured regeneration constants of every stage.
     - Bench ``trig_mtbf`` at ss_cold, two decks run by scripts/trig_mtbf.py: the regeneration
       constants of the StrongARM, the set-reset latch and the TRIG register
       (spice/trig_sync.spice, which replaced the kit flip-flop of the controller), and the
       chain's MTBF, row trig_mtbf with a goal of at least 2 (log10 years). Bench ``latency``: pulse start to the newest sample at POST 0 and 1 at
       every corner, rows latency_post0 and latency_post1 with goals.
   * - 12
     - Once the array is drawn, a fault patched into its schematic no longer reaches the
       simulation, so the switch-width fault would stop being caught.
     - serious
     - The slip moves into the drawing script, whose build step redraws, and the probed hold
       nodes are labelled in the top cell.
     - The fault tests/faults/sample_switch_width.patch of signoff/sample_array.toml (build
       ``make layout``), caught by the bandwidth row of the drawn array. A second layout
       fault, tests/faults/input_via_missing.patch, is caught by lvs.
   * - 13
     - Bandwidth judged at the wrong temperature: the slow corner at 1.62 V is slowest hot
       (600 MHz on the schematic against 786 MHz cold).
     - serious
     - Both locked bandwidth rows run at -40 and 85 C at every corner.
     - Bench ``bandwidth`` on the extracted array in signoff/sample_array.toml and
       signoff/sumac_strobe.toml, six figures a run.
   * - 14
     - The live input couples onto the floating read bus during a read: 3.4 fF would move a
       read by 5.6 mV at the input for a 0.25 V step.
     - serious
     - The read bus runs on the far side of the capacitor row from the input bus, with the
       VSS plate between them along the whole length.
     - Bench ``live_input``: the 32 reads with a full-scale sine on VIN against the same reads
       with VIN still, on the extracted array at every corner, goal 0.6 mV input-referred.
   * - crossed
     - The locked corners tie slow to cold and fast to hot at the matching supply and passives.
       A block can fail where the ranges cross: slow at 85 C, fast at 1.62 V, passives against
       the transistors, slow and cold at 1.98 V.
     - serious
     - Each block's shortest bench runs once at the five crossings, outside CI; a case that
       fails is mended and kept as a row, or listed with its figure.
     - ``make crossings`` (scripts/crossings.py, tests/test_crossings.py) writes
       doc/crossings.md: bandwidth, noise, headroom, trigger_phase, run_sweep, startup, restart
       and trig_mtbf nominal, strobe with 10 and trigger with 30 mismatch samples at each crossing.
       The trigger's crossing runs of 2026-12-20 found the clock receiver stuck in one sample at
       ff, 1.62 V, 85 C (mended: wider loads; the run of 2026-12-21 passed every trigger sample),
       and the run of 2026-12-21 found the sample-interval spread over 15 ps in 2 of 10 samples
       there (design notes, Crossed corners). The second-cut clock receiver closed that case:
       1.26 to 5.79 ps in the same 10 samples (finding 15, below).

Review of the second release
----------------------------

The plan's second-release sections were read against the landed design; findings 15 to 24 of
that review stand in the plan. The table lists those that this repository covers so far.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 26 36

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - The clock receiver loses its gain at low supply and high temperature: at ff, 1.62 V,
       85 C its input pair is in triode, the chain inputs see 1.86 mV/ps and ten samples give
       9.3 ps of even/odd skew sigma.
     - blocker
     - Gain before the split, chain inverters of 3 mV sigma, a cross-coupled pair of a third of
       the drivers' strength; 3 ps sigma or less at every corner, crossing and skewed process
       corner, untrimmed (design notes, Second-cut clock receiver). The receiver is drawn with
       its input pair as a common-centroid quad and its two chains mirrored about one axis.
     - Bench ``receiver_skew``, the receiver alone with its real clock loads: rows
       receiver_skew (sigma of 30 samples, at most 3 ps) and receiver_slope (every sample at
       least 4.5 mV/ps) at tt, ss_cold and ff_hot, each held by a goal, which simulate the
       extracted receiver. ``make crossings`` runs the bench with 30 samples at the nine
       crossings. The drawn receiver has its own configuration, signoff/clock_receiver.toml:
       DRC, LVS, extraction and the row receiver_skew_alone (even/odd skew of the block alone
       within 3 ps, nominal, at tt, ss_cold and ff_hot). Its layout fault
       tests/faults/receiver_quad_crossed.patch (build ``make layout``) lands the drain column
       of one half of the CKP device on the other first-stage load, and LVS catches it. With
       the extracted wiring the receiver misses both of its rows, which stay in
       signoff/pending (design notes, The drawn clock receiver).
   * - 20
     - Once the strobe generator has its layout key, a crossed-tap fault patched into
       spice/strobe_generator.spice no longer reaches the simulation, which reads the
       extracted layout, so the fault would stop being caught (finding 12 again).
     - blocker
     - The slip moves into layout/strobe_generator.py, and the fault's build redraws.
     - The fault tests/faults/strobe_taps_crossed.patch of signoff/sumac_strobe.toml (build
       ``make layout``) crosses the tap wires of ring A stages 3 and 4 in the tap zone. The row
       model_timing catches it: 2.55 bits in a patched copy against 11.94 bits on the clean tree
       (``signoff sim signoff/sumac_strobe.toml model_enob --corner tt``, 2026-12-21).
   * - 16
     - The host clock's duty cycle goes into the even/odd skew: a 51/49 % clock gave about
       16 ps at tt, ss_cold and ff, 1.62 V, 85 C, every bench clock was exactly complementary
       and the datasheet stated no duty, swing or crossing requirement.
     - serious
     - A static six-bit trim of the two chain levels in the receiver (design notes, Skew trim),
       loaded by the controller's calibration request from a code that the host gives; the
       datasheet states the clock input and the tolerated duty cycle.
     - Bench ``duty``: a host clock whose CKP is high 20 ps longer, a search on the skew at
       CKA and CKB for the code, then the strobe record with that code; rows duty_spread and
       duty_count at ss_cold with 6 samples, each held by a goal, and ``make duty`` with 30
       samples at +1% and -1% for the datasheet. Bench ``receiver_trim`` (rows
       receiver_trim_range, receiver_trim_step and receiver_trim_reversals). The calibration
       load is covered by the controller's testbench (its trim-load cases) and the reset test
       (the trim outputs after reset).
   * - 21
     - An averaging duty loop would start at its rail in every bench, because the benches
       start with a static clock and park it during readout, and settling it would cost about
       210 CPU seconds on every strobe sample.
     - blocker
     - No loop: the trim is static, and every bench but the duty bench ties it to code 32, the
       centre, because every bench clock is complementary.
     - Every deck that holds the receiver ties TRIM0 to TRIM5 to code 32; the start-up bench
       (rows startup_ramp, startup_restart and their strobe counts) runs at code 32; the duty
       bench applies its found code before its record. The CPU time of every bench is in the
       README.
   * - hold
     - One phase after a 1 ns pulse the held node stood 41 to 52 mV over the level
       at ff, 1.62 V, 85 C.
     - serious
     - StrongARM offset 10 mV sigma, was 14 to 18; 45 kohm release.
     - Bench ``trigger`` at 1.62 V, 85 C.
   * - start
     - Start-up steps up to 0.1 ns against 100 ps edges; 5 ps gives a start about three
       times later. No wait before the first arm was stated.
     - serious
     - 5 ps steps; the datasheet's power-up step.
     - Benches ``startup`` and ``restart``.
   * - bias pin
     - The power-up times hold for an ideal current into IBIAS_CK; 0.5 pF at that pin delays
       the start several times over.
     - minor
     - The power-up step says so and takes the wait from CLK125.
     - Document only; no bench puts capacitance on a bias pin.

Findings 17, 18, 19, 22, 23 and 24 concern the signal path and its power and are not covered
yet; each is listed in signoff/pending.
