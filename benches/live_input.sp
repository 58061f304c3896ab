SUMAC-STROBE live input during readout: every cell read with VIN still and with a full-scale sine

* Two copies of the array, readout and ADC load run side by side on the same
* read sequence, one with a still input and one with a live input. Sharing
* one simulation gives both the same time steps: in two separate runs the
* charge that PRE leaves on the bus moved by up to 0.75 mV between the runs
* with the time steps alone. Device bypass stays off for the same reason, and
* the integration is damped as in the inl bench.
.options xmu=0.4

* supplies and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vpre vpre 0 0.1
Ibias_still vdd ibias_still 10u
Ibias_live vdd ibias_live 10u

* Inputs through 50 ohm: 0.1 V still, and a 20.3 MHz sine that starts at
* 0.1 V and swings over the whole 0.1 to 0.4 V range. At 20.3 MHz the sine
* moves by a quarter of a period between a slot's PRE and its sampling edge,
* and the sampling phase sweeps 0.8 of a period over the 32 reads.
Vsrc_still src_still 0 0.1
Rsrc_still src_still vin_still 50
Vsrc_live src_live 0 sin(0.25 0.15 20.3meg 0 0 -90)
Rsrc_live src_live vin_live 50

* Every cell holds its own level, 0.1 V in cell 0 to 0.3945 V in cell 31, set
* by .ic with both inputs at 0.1 V, as if sampled from a still input. The taps
* are tied off, as the idle strobe generator holds them during readout.
.ic v(xstill.xcell0.cs)=0.1000
.ic v(xstill.xcell1.cs)=0.1095
.ic v(xstill.xcell2.cs)=0.1190
.ic v(xstill.xcell3.cs)=0.1285
.ic v(xstill.xcell4.cs)=0.1380
.ic v(xstill.xcell5.cs)=0.1475
.ic v(xstill.xcell6.cs)=0.1570
.ic v(xstill.xcell7.cs)=0.1665
.ic v(xstill.xcell8.cs)=0.1760
.ic v(xstill.xcell9.cs)=0.1855
.ic v(xstill.xcell10.cs)=0.1950
.ic v(xstill.xcell11.cs)=0.2045
.ic v(xstill.xcell12.cs)=0.2140
.ic v(xstill.xcell13.cs)=0.2235
.ic v(xstill.xcell14.cs)=0.2330
.ic v(xstill.xcell15.cs)=0.2425
.ic v(xstill.xcell16.cs)=0.2520
.ic v(xstill.xcell17.cs)=0.2615
.ic v(xstill.xcell18.cs)=0.2710
.ic v(xstill.xcell19.cs)=0.2805
.ic v(xstill.xcell20.cs)=0.2900
.ic v(xstill.xcell21.cs)=0.2995
.ic v(xstill.xcell22.cs)=0.3090
.ic v(xstill.xcell23.cs)=0.3185
.ic v(xstill.xcell24.cs)=0.3280
.ic v(xstill.xcell25.cs)=0.3375
.ic v(xstill.xcell26.cs)=0.3470
.ic v(xstill.xcell27.cs)=0.3565
.ic v(xstill.xcell28.cs)=0.3660
.ic v(xstill.xcell29.cs)=0.3755
.ic v(xstill.xcell30.cs)=0.3850
.ic v(xstill.xcell31.cs)=0.3945
.ic v(xlive.xcell0.cs)=0.1000
.ic v(xlive.xcell1.cs)=0.1095
.ic v(xlive.xcell2.cs)=0.1190
.ic v(xlive.xcell3.cs)=0.1285
.ic v(xlive.xcell4.cs)=0.1380
.ic v(xlive.xcell5.cs)=0.1475
.ic v(xlive.xcell6.cs)=0.1570
.ic v(xlive.xcell7.cs)=0.1665
.ic v(xlive.xcell8.cs)=0.1760
.ic v(xlive.xcell9.cs)=0.1855
.ic v(xlive.xcell10.cs)=0.1950
.ic v(xlive.xcell11.cs)=0.2045
.ic v(xlive.xcell12.cs)=0.2140
.ic v(xlive.xcell13.cs)=0.2235
.ic v(xlive.xcell14.cs)=0.2330
.ic v(xlive.xcell15.cs)=0.2425
.ic v(xlive.xcell16.cs)=0.2520
.ic v(xlive.xcell17.cs)=0.2615
.ic v(xlive.xcell18.cs)=0.2710
.ic v(xlive.xcell19.cs)=0.2805
.ic v(xlive.xcell20.cs)=0.2900
.ic v(xlive.xcell21.cs)=0.2995
.ic v(xlive.xcell22.cs)=0.3090
.ic v(xlive.xcell23.cs)=0.3185
.ic v(xlive.xcell24.cs)=0.3280
.ic v(xlive.xcell25.cs)=0.3375
.ic v(xlive.xcell26.cs)=0.3470
.ic v(xlive.xcell27.cs)=0.3565
.ic v(xlive.xcell28.cs)=0.3660
.ic v(xlive.xcell29.cs)=0.3755
.ic v(xlive.xcell30.cs)=0.3850
.ic v(xlive.xcell31.cs)=0.3945

* Read sequence of the inl bench, one 48 ns slot a read from 10 ns: address
* and PRE first, SAMPLE from 8 ns, RDEN from 16 ns, SAMPLE falling at 32 ns
* and RDEN at 40 ns. Cell k is read in slot k.
Vpre_slot preb 0 pulse({vddd} 0 10n 1n 1n 7n 48n)
Vsample_slot sampleb 0 pulse({vddd} 0 18n 1n 1n 23n 48n)
Vrden_slot rdenb 0 pulse({vddd} 0 26n 1n 1n 23n 48n)
Vaddr0 addrb0 0 pulse({vddd} 0 57.5n 1n 1n 47n 96n)
Vaddr1 addrb1 0 pulse({vddd} 0 105.5n 1n 1n 95n 192n)
Vaddr2 addrb2 0 pulse({vddd} 0 201.5n 1n 1n 191n 384n)
Vaddr3 addrb3 0 pulse({vddd} 0 393.5n 1n 1n 383n 768n)
Vaddr4 addrb4 0 pulse({vddd} 0 777.5n 1n 1n 767n 1536n)

* controller drivers
xipre preb 0 0 vddd vddd pre sky130_fd_sc_hd__inv_2
xirden rdenb 0 0 vddd vddd rden sky130_fd_sc_hd__inv_2
xisample sampleb 0 0 vddd vddd sample sky130_fd_sc_hd__inv_2
xia0 addrb0 0 0 vddd vddd raddr0 sky130_fd_sc_hd__inv_2
xia1 addrb1 0 0 vddd vddd raddr1 sky130_fd_sc_hd__inv_2
xia2 addrb2 0 0 vddd vddd raddr2 sky130_fd_sc_hd__inv_2
xia3 addrb3 0 0 vddd vddd raddr3 sky130_fd_sc_hd__inv_2
xia4 addrb4 0 0 vddd vddd raddr4 sky130_fd_sc_hd__inv_2

* still channel
xstill vin_still bus_still
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ still_rsel0 still_rsel1 still_rsel2 still_rsel3 still_rsel4 still_rsel5 still_rsel6 still_rsel7
+ still_rsel8 still_rsel9 still_rsel10 still_rsel11 still_rsel12 still_rsel13 still_rsel14 still_rsel15
+ still_rsel16 still_rsel17 still_rsel18 still_rsel19 still_rsel20 still_rsel21 still_rsel22 still_rsel23
+ still_rsel24 still_rsel25 still_rsel26 still_rsel27 still_rsel28 still_rsel29 still_rsel30 still_rsel31
+ vddd 0 sample_array
xro_still bus_still vpre pre rden raddr0 raddr1 raddr2 raddr3 raddr4
+ still_rsel0 still_rsel1 still_rsel2 still_rsel3 still_rsel4 still_rsel5 still_rsel6 still_rsel7
+ still_rsel8 still_rsel9 still_rsel10 still_rsel11 still_rsel12 still_rsel13 still_rsel14 still_rsel15
+ still_rsel16 still_rsel17 still_rsel18 still_rsel19 still_rsel20 still_rsel21 still_rsel22 still_rsel23
+ still_rsel24 still_rsel25 still_rsel26 still_rsel27 still_rsel28 still_rsel29 still_rsel30 still_rsel31
+ ibias_still vout_still vdd 0 readout
xadc_still vout_still sample vadc_still vdd 0 adc_load

* live channel
xlive vin_live bus_live
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd vddd
+ live_rsel0 live_rsel1 live_rsel2 live_rsel3 live_rsel4 live_rsel5 live_rsel6 live_rsel7
+ live_rsel8 live_rsel9 live_rsel10 live_rsel11 live_rsel12 live_rsel13 live_rsel14 live_rsel15
+ live_rsel16 live_rsel17 live_rsel18 live_rsel19 live_rsel20 live_rsel21 live_rsel22 live_rsel23
+ live_rsel24 live_rsel25 live_rsel26 live_rsel27 live_rsel28 live_rsel29 live_rsel30 live_rsel31
+ vddd 0 sample_array
xro_live bus_live vpre pre rden raddr0 raddr1 raddr2 raddr3 raddr4
+ live_rsel0 live_rsel1 live_rsel2 live_rsel3 live_rsel4 live_rsel5 live_rsel6 live_rsel7
+ live_rsel8 live_rsel9 live_rsel10 live_rsel11 live_rsel12 live_rsel13 live_rsel14 live_rsel15
+ live_rsel16 live_rsel17 live_rsel18 live_rsel19 live_rsel20 live_rsel21 live_rsel22 live_rsel23
+ live_rsel24 live_rsel25 live_rsel26 live_rsel27 live_rsel28 live_rsel29 live_rsel30 live_rsel31
+ ibias_live vout_live vdd 0 readout
xadc_live vout_live sample vadc_live vdd 0 adc_load

.include $ROOT/benches/include/adc_load.sp

.control
set num_threads=1
* KLU: 102 s at tt against 205 s without it (the latter in a loaded CI run,
* 2026-12-21), with the same figure to 0.0001 mV
option klu
save v(sample) v(vadc_still) v(vadc_live)
tran 0.5n 1546n

* The ADC value of each read is taken 0.25 ns before SAMPLE falls, as in the
* inl bench. Each edge must fall within 2 ns of its slot's 42 ns point.
let held = 0.1 + 0.0095 * vector(32)
let still = vector(32)
let moving = vector(32)
let failures = 0
let k = 0
while k < 32
  let edge = -1
  let before = -1
  let after = -1
  let count = k + 1
  meas tran edge when v(sample)=0.8 fall=$&count
  let expected = 42n + 48n * k
  if abs(edge - expected) > 2n
    echo "live_input: sampling edge $&count not found (at $&edge s)"
    let failures = failures + 1
  else
    let at = edge - 0.25n
    meas tran before find v(vadc_still) at=$&at
    meas tran after find v(vadc_live) at=$&at
    if before < 0.5
      let failures = failures + 1
    end
    if after < 0.5
      let failures = failures + 1
    end
  end
  let still[k] = before
  let moving[k] = after
  let k = k + 1
end

* Read gain from the still reads against the held levels, then the largest
* change of a read referred to the hold node, which tracks the input at a
* gain of one.
if failures = 0
  let dx = held - mean(held)
  let gain = mean(dx * (still - mean(still))) / mean(dx * dx)
  let change = abs(moving - still) / gain
  let k = 0
  while k < 32
    let mv = 1e3 * change[k]
    let before = still[k]
    let after = moving[k]
    echo "cell $&k: still $&before V, live $&after V, change $&mv mV"
    let k = k + 1
  end
  let change_mv = 1e3 * vecmax(change)
  echo "read_gain = $&gain"
  echo "change_mv = $&change_mv"
else
  echo "live_input: $&failures measurements failed, no figure"
end
.endc
.end
