SUMAC-STROBE datasheet
======================

SUMAC-STROBE is a 32-cell switched-capacitor waveform recorder with a self-trigger, hard IP in
SKY130 for an impulse-radio receiver. While it acquires, the channel samples its analog input
at 1 GS/s into 32 MIM capacitors in turn, overwriting the oldest sample, so it always holds the
last 32 ns. Its own trigger stops it a set number of samples after a pulse crosses the
threshold VTH. The cells are then read one by one, oldest first, through a precharged bus and a
PMOS source follower into the host chip's ADC.

The sampling strobes come from two 16-stage shift rings, ring A on CKA for the even cells and
ring B on CKB for the odd cells, where CKA and CKB are the two phases of the 500 MHz clock. Every
sampling edge is therefore a clock edge, and no DLL or delay line sets the timing. A cell tracks
for two sample periods and samples on the falling edge of its strobe. The acquisition controller
runs on CLK125, which the strobe generator divides from CKA, and it arms the rings, counts the
samples after the trigger and sequences the readout.

.. code-block:: text

    CKP/CKN ─► clock_receiver ─ CKA/CKB ─┬─► strobe_generator ─ STROBE[31:0] ─► sample_array ◄─ VIN (50 ohm)
                                         │      CLK125 │ ▲ RUN                        │ BUS
                                         │             ▼ │                            ▼
                                         │       acq_controller ── RADDR,RDEN,PRE ─► readout ─► VOUT ─► ADC
                                         │          ▲ TRIG   │ CLR
                                         │      trig_sync    │      (trig_sync is clocked by CLK125)
                                         │          ▲        ▼
                                         └────────► trigger ◄─ VIN, VTH

The five analog blocks and the TRIG register are transistor-level SPICE on the SKY130 1.8 V
devices. The channel top level, spice/sumac_strobe.spice, wires them together. The controller
core (rtl/acq_controller.sv) sits outside the channel, and its route and timing are checked in
the stock sky130_fd_sc_hd flow (see Acquisition controller).

Every figure in the tables below comes from one run of ``signoff run
signoff/sumac_strobe.toml``, which the first line of doc/datasheet_results.rst names together
with the command that wrote the tables. The plots name the same run in their titles and
captions.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 52

   * - Pin
     - Direction
     - Domain
     - Function
   * - VIN
     - input
     - analog, VDD and VDDD
     - Signal input from a 50 ohm source. It feeds the input bus of the sample array and the
       trigger.
   * - CKP, CKN
     - input
     - clock, VDD
     - 500 MHz differential clock into the clock receiver.
   * - TRIM[5:0]
     - input
     - VDD, static
     - Skew trim of the clock receiver, offset binary with code 32 at the centre, from the
       controller's ``trim`` output (Clock input).
   * - VTH
     - input
     - analog, VDD
     - Trigger threshold.
   * - VPRE
     - input
     - analog, VDD
     - Level to which BUS is precharged before each read.
   * - IBIAS_CK, IBIAS_TRIG, IBIAS_RD
     - input
     - bias, VDD
     - Bias currents from the host's reference, sunk into the clock receiver, the trigger and
       the readout.
   * - RUN
     - input
     - VDDD, CLK125
     - Acquisition enable. The rings start at cell 0 when RUN rises and stop when it falls.
   * - CLR
     - input
     - VDD, CLK125
     - Clears the trigger latch and holds it off while high.
   * - RADDR[4:0]
     - input
     - VDD, CLK125
     - Address of the cell to be read.
   * - RDEN
     - input
     - VDD, falling CLK125 edges
     - Read enable. While high the addressed cell is connected to BUS.
   * - PRE
     - input
     - VDD, CLK125
     - Precharge. While high BUS is held at VPRE.
   * - CLK125
     - output
     - VDDD
     - 125 MHz controller clock, CKA divided by four.
   * - TRIG
     - output
     - VDDD, CLK125
     - Trigger, registered on the rising CLK125 edge inside the channel. It stays high from the
       first firing decision until CLR.
   * - VOUT
     - output
     - analog, VDD
     - Source follower output into the ADC.
   * - VDD
     - supply
     - 
     - Analog supply of the clock receiver, trigger and readout.
   * - VDDD
     - supply
     - 
     - Supply of the strobe generator, the sample array's switches and the TRIG register.
   * - VSS
     - ground
     - 
     - Common ground.

Operating conditions
--------------------

Every figure of this datasheet was simulated under these conditions. The ADC load is the model
of the host ADC's input that every read bench uses.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 8 28

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - VDD and VDDD
     - 1.62
     - 1.8
     - 1.98
     - V
     - VDDD equals VDD at every corner
   * - Temperature
     - -40
     - 27
     - 85
     - C
     -
   * - VIN
     - 0.1
     -
     - 0.4
     - V
     - from 50 ohm
   * - Clock frequency (CKP, CKN)
     -
     - 500
     -
     - MHz
     - sample rate 1 GS/s
   * - Clock common mode
     -
     - 0.3
     -
     - V
     -
   * - Clock swing, differential
     -
     - 0.4
     -
     - V peak-to-peak
     - 50 ohm a leg, 100 ps edges
   * - Clock duty cycle (CKP high)
     - 49
     - 50
     - 51
     - %
     - with the trim code found for the clock (Clock input)
   * - IBIAS_CK, IBIAS_TRIG, IBIAS_RD
     -
     - 10
     -
     - uA
     - each, into the pin
   * - VPRE
     -
     - 0.1
     -
     - V
     -
   * - VTH
     - 0.15
     -
     - 0.35
     - V
     -
   * - ADC load on VOUT
     -
     - 1
     -
     - pF
     - through the ADC's transmission gate, reset to 0.9 V between reads
   * - Read rate
     -
     - 20.8
     -
     - MS/s
     - one cell every 6 CLK125 cycles

The benches take these corners from the locked limits file:

.. include:: datasheet_results.rst
   :start-after: .. part: corners
   :end-before: .. end: corners

Electrical characteristics
--------------------------

These are the rows of the specification. Min and Max are the extremes over every corner and
mismatch sample that the row is run at, with the run that gave them in brackets. Typ is the value
at tt, or the mean of the tt samples where the row has mismatch samples, and stays empty where
the row is not run at tt. The Netlist column says what was simulated:

* extracted: every block in the bench is the extracted layout (the drawn blocks are the sample
  array and the strobe generator),
* schematic, ... extracted: the blocks named are their extracted layouts and the other blocks
  are schematics with estimated wire loads,
* schematic: the bench holds no drawn block,
* model: the real-number SystemVerilog model,
* logic: the controller's RTL or its routed netlist.

Runs names the bench and the corners or samples behind the figure.

.. include:: datasheet_results.rst
   :start-after: .. part: characteristics
   :end-before: .. end: characteristics

The tracking bandwidth is the -3 dB point from the 50 ohm source to the hold node of the last
two cells on the input bus, lowest over the input range. The plot shows the slowest cell and
input level of each run.

.. include:: datasheet_results.rst
   :start-after: .. part: figure tracking
   :end-before: .. end: figure tracking

The INL of a cell is its largest residual from its own straight line through the read values,
referred to the input through its gain.

.. include:: datasheet_results.rst
   :start-after: .. part: figure inl
   :end-before: .. end: figure inl

The sample-interval spread is the rms error of the intervals between consecutive sampling
instants over two laps, with the even/odd skew between the rings included and no timing
calibration.

.. include:: datasheet_results.rst
   :start-after: .. part: figure strobe
   :end-before: .. end: figure strobe

The trigger is untrimmed. Its static offset at VTH 0.25 V is found by a DC sweep of VIN with the
clocks at rest, and the row in the design checks below holds its sigma. The trigger rows drive VIN
from 50 ohm with pulses that rise from 0.1 V with 100 ps linear edges and are 1 ns wide at half
height (0.9 ns flat), 20 mV over or under VTH. The firing pulses sit at eight phases 250 ps apart
over the 2 ns clock period and the quiet ones at four phases 500 ps apart, and CKA and CKB come
from the clock receiver, each loaded as in the channel. Each mismatch run holds three triggers,
one for each threshold, each with its own draw, on the clocks of one receiver: 30 runs test 30
triggers at each threshold. Rows marked 1.62 V, 85 C hold the
specification's trigger rows at that crossing of the ranges with fast and with slow
transistors.

.. include:: datasheet_results.rst
   :start-after: .. part: figure trigger
   :end-before: .. end: figure trigger

The whole channel, with the controller RTL co-simulated, records a 100 MHz sine on a forced stop
and a pulse that stops the channel through its own trigger, and reads both back in order. The
record error is the rms error against the input after one gain, offset and delay fit per record.

.. include:: datasheet_results.rst
   :start-after: .. part: figure record
   :end-before: .. end: figure record

Output range
------------

A read shares the cell's charge with BUS, so the read value is a per-cell pedestal plus a gain of
less than one times the held voltage, shifted up by the follower. We take VOUT's range from the
inl runs, as the value on the ADC load just before SAMPLE falls, at the lowest and the highest
input level of the bench and over all 32 cells. The range moves with the follower's threshold
across the corners, so the ADC must cover the union of the rows.

.. include:: datasheet_results.rst
   :start-after: .. part: vout
   :end-before: .. end: vout

Readout timing
--------------

After the stop the controller reads the 32 cells oldest first, one read slot of 6 CLK125 cycles
(48 ns) a cell. Each change of a read gets a clock edge of its own. RDEN moves on the falling
edges, so the read switch never moves on an edge of PRE, SAMPLE or the address, and RDEN is low
before the address moves, so the decoder cannot glitch onto another cell. A read destroys the
sample, because the cell's charge is shared with the bus.

.. list-table::
   :header-rows: 1
   :widths: 12 22 14 52

   * - Time in the slot
     - CLK125 edge
     - Signal
     - Change
   * - 0 ns
     - rising, cycle 1
     - RADDR, PRE
     - The address moves to the next cell and PRE rises, which pulls BUS to VPRE.
   * - 8 ns
     - rising, cycle 2
     - PRE, SAMPLE
     - PRE falls and leaves BUS at VPRE. SAMPLE rises and the ADC starts to track VOUT.
   * - 12 ns
     - falling, cycle 2
     - RDEN
     - RDEN rises. The cell shares its charge with BUS and the follower moves VOUT.
   * - 40 ns
     - rising, cycle 6
     - SAMPLE
     - SAMPLE falls and the ADC takes its value, 28 ns after RDEN rose.
   * - 44 ns
     - falling, cycle 6
     - RDEN
     - RDEN falls, 4 ns before the address moves.
   * - 48 ns
     - rising, cycle 1 of the next slot
     - RADDR, PRE
     - The next read starts, except after the 32nd.

SAMPLE is the controller's ``adc_sample`` output, which goes to the host ADC and not to the
channel.

Clock input
-----------

CKP and CKN drive the clock receiver's lvt PMOS input pair through 50 ohm each. Every figure of
this datasheet was simulated with each leg swinging from 0.2 to 0.4 V (0.4 V peak-to-peak
differential, common mode 0.3 V) and with linear edges of 100 ps. The receiver turns the clock
into CKA, which rises with CKP, and CKB, which rises with CKN. Ring A samples on CKA and ring B on
CKB, so a clock whose high time is not exactly half the period moves every odd sample against
the even ones. A 51/49 % clock (CKP high 20 ps longer) gives about 16 ps of even/odd skew at
ss_cold before it is trimmed (the duty bench's ``skew_centre_ps``), and the spread of the
sample intervals is then about the skew itself.

The receiver cancels that skew with a static six-bit trim, which moves the levels of its two
inverter chains apart. With the receiver as schematic a code moves the skew by 1.0 to 1.8 ps
depending on the corner and the range is at least 30 ps either way from code 32. The drawn
receiver's slower chain inputs make the largest step 2.58 ps at ss_cold, over the 1.5 ps aimed
at, with a range of 61 ps there (rows receiver_trim_step and receiver_trim_range). The controller holds the code: ``cal`` while it is idle loads
``trim_in``, and reset restores code 32, which suits a clock of exactly 50 %. Every bench but
the duty bench runs at code 32 with a complementary clock.

The duty bench finds the code for a skewed clock by a search. It measures the skew at CKA and
CKB at code 32 and at a code eight steps towards the correction, applies the nearest code to
the one that cancels it, and then records the strobes. A host cannot see CKA and CKB. It can
take the code from records of a sine instead, where the even/odd skew puts an image at 500 MHz
less the input frequency, but that procedure has not been simulated here.

.. list-table:: Duty-cycle cases at ss_cold, 30 mismatch samples each (``make duty`` on commit a5c8820, 2026-12-21, with the clock receiver as schematic)
   :header-rows: 1

   * - CKP high time
     - Skew at code 32
     - Code found
     - Sample-interval spread, least to worst
     - Strobes lost or doubled
   * - 1.02 ns (51 %)
     - 7.9 to 16.5 ps
     - 17 to 25
     - 2.67 to 8.32 ps rms
     - 0
   * - 0.98 ns (49 %)
     - -17.7 to -8.3 ps
     - 38 to 47
     - 1.61 to 6.65 ps rms
     - 0

Both cases keep the spread within the specification's 15 ps in every sample, so the datasheet
states 49 to 51 % as the tolerated duty cycle with the code found for the clock. What is left
after the trim is mostly the strobe generator's own even/odd skew. These runs used the clock
receiver's schematic. The drawn receiver has slower chain inputs, a larger trim step (2.58 ps
at ss_cold) and a wider range, and the CI row duty_spread holds the +1 % case with it in 6
samples.

Acquisition controller
----------------------

The controller core is one module on CLK125. It is written for the channel's own TRIG register,
so TRIG arrives already registered on CLK125.

.. list-table::
   :header-rows: 1
   :widths: 18 10 8 64

   * - Port
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - CLK125 from the channel.
   * - rst_n
     - input
     - 1
     - Asynchronous reset, active low.
   * - arm
     - input
     - 1
     - Starts an acquisition when the controller is idle.
   * - force_trigger
     - input
     - 1
     - Stops the acquisition as TRIG would, one cycle later because it is registered first.
       A level: hold it high until RUN falls. It acts only after the first lap, and with POST 1 a
       pulse of one cycle does not stop the record.
   * - post
     - input
     - 2
     - Samples after the trigger, in steps of 8: 0 or 1, where 2 and 3 act as 1.
   * - trig
     - input
     - 1
     - TRIG from the channel.
   * - run
     - output
     - 1
     - RUN to the channel.
   * - clr
     - output
     - 1
     - CLR to the channel.
   * - pre
     - output
     - 1
     - PRE to the channel.
   * - rden
     - output
     - 1
     - RDEN to the channel, registered on the falling edge.
   * - adc_sample
     - output
     - 1
     - SAMPLE to the host ADC. Its falling edge is the ADC's sampling instant.
   * - raddr
     - output
     - 5
     - RADDR to the channel.
   * - oldest
     - output
     - 5
     - The cell that holds the oldest sample, read first.
   * - busy
     - output
     - 1
     - High from the arm until the last read.
   * - cal
     - input
     - 1
     - Calibration request. While the controller is idle it loads ``trim_in`` into ``trim``.
   * - trim_in
     - input
     - 6
     - Skew trim code from the host.
   * - trim
     - output
     - 6
     - TRIM[5:0] to the channel, 32 after reset.

The controller goes through three states, IDLE, ACQUIRE and READ. The table follows one record
from the arm to the end of its readout. Edges are rising CLK125 edges unless stated.

.. list-table::
   :header-rows: 1
   :widths: 16 30 10 44

   * - Step
     - When
     - State after
     - What happens
   * - Power-up
     - before the first arm
     - IDLE
     - With both supplies and the bias reference ramped from zero over 100 ns, CKA and CKB
       toggle at full swing 2.8 ns (ff_hot), 13.0 ns (tt) and 19.1 ns (ss_cold) after the end of
       the ramp, and CLK125 is steady from about 27 ns after it at ss_cold; before that CLK125
       may give a single early edge. Hold the controller in reset or in IDLE, with the clock
       running, until CLK125 is steady and then for at least two more CLK125 periods before the
       first arm, so that the strobe generator's run register is clocked with RUN low and the
       rings are clear (start-up bench, design checks). Other ramps were not simulated. These
       times are for an ideal current source into IBIAS_CK. Capacitance at that pin, as a pad and
       its wire add, delays the start several times over, so take the wait from CLK125 itself,
       not from these times.
   * - Reset
     - rst_n low
     - IDLE
     - RUN, PRE, RDEN and SAMPLE are low, CLR is high and RADDR is 0.
   * - Arm
     - the first edge with arm high
     - ACQUIRE
     - RUN rises and the rings start at cell 0. CLR stays high, so neither a stale cell nor a
       pulse seen during the last readout can stop the record.
   * - First lap
     - the fourth edge after the arm
     - ACQUIRE
     - CLR falls and the trigger latch is free. The trigger's held node stays over its level
       for up to about 6 ns after a pulse starts (ss_cold, trigger bench, 30 samples), so a
       pulse in the last few ns before CLR falls can still set the latch.
   * - Trigger, POST 0
     - the edge at which the channel registers TRIG (or after the one that registered
       force_trigger)
     - ACQUIRE
     - RUN falls right after this edge.
   * - Trigger, POST 1
     - one edge later
     - ACQUIRE
     - RUN falls right after this edge, 8 samples later than at POST 0.
   * - Stop
     - the edge after RUN fell
     - READ
     - CLR rises, RADDR and oldest take the cell that holds the oldest sample (always a multiple
       of 8), and PRE rises for the first read slot.
   * - Readout
     - 32 read slots of 6 cycles
     - READ
     - The cells are read oldest first, with RADDR counting up and wrapping from 31 to 0.
   * - End
     - the last edge of the 32nd slot
     - IDLE
     - busy falls, and the next arm is taken.

The channel samples RUN on the CKA edge halfway through each CLK125 period, so RUN may settle at
any time in the window that the RUN sweep covers (the run_stop and run_strobe_width rows below).
The design checks also hold the time from a pulse to the newest sample at each POST.

The controller's own checks are its self-checking bench around the model, the reset test in
Icarus and the stock OpenROAD flow on sky130_fd_sc_hd with slow and fast corners and a 5%
derate.

.. include:: datasheet_results.rst
   :start-after: .. part: controller
   :end-before: .. end: controller

.. include:: datasheet_results.rst
   :start-after: .. part: figure routed
   :end-before: .. end: figure routed

Model
-----

The real-number SystemVerilog model carries each cell's pedestal, gain, sample-instant offset,
bandwidth and noise from block runs at the same corner. It is held against the transistor record
of the 100 MHz sine, and it gives the ENOB, which is too long a record for the transistors. The
ENOB is taken over 64 records of a 50 MHz sine at 90% of full scale, with each cell's pedestal and
gain corrected and no timing correction. The ENOB table lists every other figure that the model's
run printed beside it: the ENOB that timing, noise or the tracking pole would leave alone, and
the second harmonic of the hold's curvature. The model's equations and how each parameter is
taken are in the design notes (Real-number model).

.. include:: datasheet_results.rst
   :start-after: .. part: model
   :end-before: .. end: model

.. include:: datasheet_results.rst
   :start-after: .. part: enob
   :end-before: .. end: enob

.. include:: datasheet_results.rst
   :start-after: .. part: figure model
   :end-before: .. end: figure model

Design checks
-------------

These rows are the project's own checks from the design review, beyond the specification.
Each is a goal rather than a limit of the specification.

The four start-up rows below come from the signoff run of commit a27e421, whose time steps reached
0.1 ns against 100 ps clock edges. With the steps held to 5 ps (the start-up and restart benches
of commit cae67c1, whose ``.ci/run`` passed on 2026-12-22) the clock starts 12.96 ns (tt), 19.11 ns
(ss_cold) and 2.79 ns (ff_hot) after the supply ramp from an ideal bias current source, and 1.96,
2.04 and 1.88 ns after a restart, with no strobe lost, doubled or stray in either bench. These
tables are regenerated from a whole signoff run only.

.. include:: datasheet_results.rst
   :start-after: .. part: checks
   :end-before: .. end: checks

Layout
------

Three blocks are drawn: the sample array, the strobe generator under it and the clock receiver.
The trigger, the readout and the TRIG register are schematics with estimated wire loads. Every
bench that holds a drawn block simulates its extracted layout, with wire capacitance but no wire
resistance, and the design notes give the hand calculation of each long wire's RC.

In the sample array one cell is drawn once and placed in a row in the same orientation, with a
dummy cell at each end, so every cell sees the same neighbours. The input bus and the read bus
run along the row on either side of the hold capacitors, whose grounded bottom plate shields one
from the other.

The strobe generator's stage is drawn once and placed at the array's 10 um pitch directly under
the cells, ring A under the even cells and ring B under the odd ones, with a dummy stage at each
end. Every tap is a straight wire of one length up to its cell's switch. The four clock spines
run on met5 in two bands, each band holding two spines that switch in the same direction.

The clock receiver's input pair is a common-centroid quad, and its two chains are mirror images
about one axis, with the cross-coupled pair on the axis and CKA and CKB on mirrored tracks of
equal length. Its extracted wiring lowers the slope at the chain inputs, so its even/odd skew
sigma is above the 3 ps budget (Design checks, and signoff/pending in the repository).

.. include:: datasheet_results.rst
   :start-after: .. part: figure array
   :end-before: .. end: figure array

.. figure:: strobe_generator.png

   The cell 0 end of the drawn strobe generator, rendered by layout/plot.py from
   build/layout/strobe_generator.gds (``make layout-image``).

.. figure:: clock_receiver.png

   The drawn clock receiver, rendered by layout/plot.py from build/layout/clock_receiver.gds
   (``make layout-image``).

Making this datasheet
---------------------

``make datasheet SIGNOFF_OUT=FOLDER`` reads the output folder of ``signoff run`` (build/signoff by
default) and writes the tables and the plots into doc/ with scripts/datasheet.py. The run gets its
name from the commit of the clone that holds the folder, if the run's inputs match that commit,
and ``RUN_NAME="..."`` names it otherwise. A plot whose input is missing makes the target fail
and names what is missing. The tables are still written, and they say ``not in this run`` for
every row and plot that the run does not have.
