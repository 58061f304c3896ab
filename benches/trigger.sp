SUMAC-STROBE trigger with mismatch, pulse phase stepped over the clock period

* supplies and bias references
Vdd vdd 0 {vdd}
Ick vdd ibias_ck 10u

* clock through the real receiver, each phase loaded as in the channel
Ven en 0 {vdd}
.include $ROOT/benches/include/clock_source.sp
.include $ROOT/benches/include/phase_load.sp
xck ckp ckn en clock_source
* skew trim at its centre, code 32, from the digital supply
Vddd vddd 0 {vddd}
xrx ckp ckn ibias_ck 0 0 0 0 0 vddd cka ckb vdd 0 clock_receiver
* phase_load also holds one trigger latch's clock inverter, so each phase
* carries one latch clock more than in the channel
xloada cka vdd vddd 0 phase_load
xloadb ckb vdd vddd 0 phase_load

* Three triggers, one a threshold (a at 0.15 V, b at 0.25 V, c at 0.35 V), so
* that one transient tests all three: the clock receiver, which takes most of
* the simulation time, runs once for them. Each trigger has its own mismatch
* draw, so a run tests three triggers, each at one threshold, on its firing
* and its quiet pulses. Trigger a's latches load the receiver with phase_load,
* as above. Triggers b and c take the same clocks through ideal buffers, so
* they see the waveform that a sees and add no load.
Ecka cka_copy 0 cka 0 1
Eckb ckb_copy 0 ckb 0 1

* Twelve slots a trigger. Each slot opens with CLR high for 1 ns, the pulse
* starts 2.6 ns into the slot (1.6 ns after CLR falls), TRIG is read 50 ps
* before the next slot against 0.8 V (half the lowest supply) and must be low
* 50 ps before the pulse. The first CLR is held high for 10 ns while the
* AC-coupled clock receiver starts.
* Eight firing pulses, 20 mV over VTH, in slots of 11.75 ns from 9.5 ns: the
* pulse moves 250 ps back against the 2 ns clock from one slot to the next,
* so the eight cover the whole period (100, 1850, 1600, ... 350 ps after a
* rising CKA crossing of the source, as counted in trigger_phase), and each
* latch meets every phase of its own half period. Then four quiet pulses,
* 20 mV under VTH, in slots of 11.5 ns from 103.5 ns (100, 1600, 1100 and
* 600 ps). Each pulse rises from the 0.1 V baseline with 100 ps linear edges
* and is 1 ns wide at half height (0.9 ns flat). The slots leave 10.15 ns from
* a pulse's start to the next CLR fall, so that a decision taken as the held
* node falls back through the level has resolved before CLR lets go.
* The quiet source adds its step to the firing source's baseline.
Vth_a vth_a 0 0.15
Vfire_a src_fa 0 pulse(0.1 0.17 12.1n 100p 100p 0.9n 11.75n 8)
Vquiet_a src_a src_fa pulse(0 0.03 106.1n 100p 100p 0.9n 11.5n 4)
Rsrc_a src_a vin_a 50
* VIN wire, estimate
Cvin_a vin_a 0 30f
Vth_b vth_b 0 0.25
Vfire_b src_fb 0 pulse(0.1 0.27 12.1n 100p 100p 0.9n 11.75n 8)
Vquiet_b src_b src_fb pulse(0 0.13 106.1n 100p 100p 0.9n 11.5n 4)
Rsrc_b src_b vin_b 50
Cvin_b vin_b 0 30f
Vth_c vth_c 0 0.35
Vfire_c src_fc 0 pulse(0.1 0.37 12.1n 100p 100p 0.9n 11.75n 8)
Vquiet_c src_c src_fc pulse(0 0.23 106.1n 100p 100p 0.9n 11.5n 4)
Rsrc_c src_c vin_c 50
Cvin_c vin_c 0 30f
* CLR as a 0/1 control, scaled to the supply
Vclr_start clr_1 0 pulse(1 0 10.5n 50p 50p 1 2)
Vclr_fire clr_2 clr_1 pulse(0 1 21.25n 50p 50p 0.95n 11.75n 7)
Vclr_quiet clr_ctl clr_2 pulse(0 1 103.5n 50p 50p 0.95n 11.5n 4)
Eclr clr 0 clr_ctl 0 {vdd}

* 10 uA into each trigger's IBIAS_TRIG
Itr_a vdd ibias_a 10u
Itr_b vdd ibias_b 10u
Itr_c vdd ibias_c 10u
xdut_a vin_a vth_a cka ckb clr ibias_a trig_a vdd 0 trigger
xdut_b vin_b vth_b cka_copy ckb_copy clr ibias_b trig_b vdd 0 trigger
xdut_c vin_c vth_c cka_copy ckb_copy clr ibias_c trig_c vdd 0 trigger

.control
set num_threads=1
save v(trig_a) v(xdut_a.held) v(xdut_a.level)
save v(trig_b) v(xdut_b.held) v(xdut_b.level) v(xdut_b.first_n) v(xdut_b.first_p)
save v(trig_c) v(xdut_c.held) v(xdut_c.level)

* Static input-referred offset of trigger b, at VTH 0.25 V: its VIN is swept
* in DC with the clocks at rest, and the offset is where its first stage's
* outputs cross (offset_stage1_mv) and where its held node crosses the
* replica level (offset_mv, the whole front end). A coarse sweep of 30 mV
* either side in 5 mV steps finds both crossings, and a fine one in 0.5 mV
* steps over 5 mV places the held node's crossing. A crossing outside the
* range reads as 1000 mV.
* The clock receiver's bias is off during the sweeps: with 10 uA and the
* clocks at rest, every DC point needed gmin stepping (about 0.9 s a point at
* tt). Nothing that sets the held node or the level draws DC current from the
* clocks, and the crossings came out the same to the last printed digit with
* the bias off and at 10 uA (nominal at tt, and a mismatch sample at
* ss_cold).
let offset_stage1_mv = 1000
let offset_mv = 1000
let coarse_front = -1
alter ick dc = 0
alter @vfire_b[pulse] = [ 0.25 0.25 1 100p 100p 1n 2 ]
alter @vquiet_b[pulse] = [ 0 0 1 100p 100p 1n 2 ]
dc vfire_b 0.22 0.28 5m
let first = v(xdut_b.first_p) - v(xdut_b.first_n)
let front = v(xdut_b.held) - v(xdut_b.level)
let cross_first = -1
let cross_front = -1
meas dc cross_first when first=0
meas dc cross_front when front=0
let offset_stage1_mv = (cross_first - 0.25) * 1e3
if cross_first < 0
  let offset_stage1_mv = 1000
end
let coarse_front = cross_front
destroy all
if coarse_front > 0
  let low = coarse_front - 2.5m
  let high = coarse_front + 2.5m
  dc vfire_b $&low $&high 0.5m
  let front = v(xdut_b.held) - v(xdut_b.level)
  let cross_front = -1
  meas dc cross_front when front=0
  if cross_front > 0
    let offset_mv = (cross_front - 0.25) * 1e3
  end
  destroy all
end
alter @vfire_b[pulse] = [ 0.1 0.27 12.1n 100p 100p 0.9n 11.75n 8 ]
alter @vquiet_b[pulse] = [ 0 0.13 106.1n 100p 100p 0.9n 11.5n 4 ]
alter ick dc = 10u

* Steps of up to 40 ps keep the margins within 0.5 mV of 20 ps steps.
tran 5p 149.5n 0 40p
linearize v(trig_a) v(xdut_a.held) v(xdut_a.level) v(trig_b) v(xdut_b.held) v(xdut_b.level) v(trig_c) v(xdut_c.held) v(xdut_c.level)

* slot starts and the end of the last slot
compose starts values 9.5n 21.25n 33n 44.75n 56.5n 68.25n 80n 91.75n 103.5n 115n 126.5n 138n 149.5n
compose thresholds values 0.15 0.25 0.35
let slots = 12
let fire_slots = 8
let step = 5p
let missed = 0
let false_fires = 0
let time_above_ns = 1e3
let quiet_margin_mv = 1e3
let fire_margin_mv = 1e3
let excess_a = v(xdut_a.held) - v(xdut_a.level)
let excess_b = v(xdut_b.held) - v(xdut_b.level)
let excess_c = v(xdut_c.held) - v(xdut_c.level)
let n = 0
foreach dut a b c
  let threshold = thresholds[n]
  let trig = v(trig_$dut)
  let excess = excess_$dut
  let above = excess gt 0
  let k = 0
  while k < slots
    let start = starts[k]
    let finish = starts[k + 1]
    let pulse_at = start + 2.6n
    let phase_ps = floor((pulse_at - 12n) * 1e12 + 0.5) - 2000 * floor((pulse_at - 12n) / 2n + 1e-3)
    let i_before = floor((pulse_at - 50p) / step)
    let i_after = floor((finish - 50p) / step)
    let i_end = floor((finish - 1.1n) / step)
    let stale = trig[i_before] gt 0.8
    let fired = trig[i_after] gt 0.8
    let positive = mean(above[i_before, i_end]) * (i_end - i_before) * step
    let peak = vecmax(excess[i_before, i_end])
    if k < fire_slots
      if fired eq 0 or stale
        let missed = missed + 1
        echo "missed: threshold $&threshold V, phase $&phase_ps ps, stale $&stale"
      end
      if peak * 1e3 < fire_margin_mv
        let fire_margin_mv = peak * 1e3
      end
      if threshold > 0.3
        let above_ns = positive * 1e9
        if above_ns < time_above_ns
          let time_above_ns = above_ns
        end
      end
    else
      if fired or stale
        let false_fires = false_fires + 1
        echo "fired: threshold $&threshold V, phase $&phase_ps ps, stale $&stale"
      end
      if -peak * 1e3 < quiet_margin_mv
        let quiet_margin_mv = -peak * 1e3
      end
    end
    let k = k + 1
  end
  echo "threshold $&threshold V: $&missed missed, $&false_fires false so far"
  let n = n + 1
end

echo "missed = $&missed"
echo "false_fires = $&false_fires"
echo "time_above_ns = $&time_above_ns"
echo "fire_margin_mv = $&fire_margin_mv"
echo "quiet_margin_mv = $&quiet_margin_mv"
echo "offset_stage1_mv = $&offset_stage1_mv"
echo "offset_mv = $&offset_mv"
.endc
.end
