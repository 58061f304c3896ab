SUMAC-STROBE trigger with mismatch, three worst pulse phases

* supplies and bias references
Vdd vdd 0 {vdd}
Ick vdd ibias_ck 10u
Itr vdd ibias_trig 10u

* clock through the real receiver
Ven en 0 {vdd}
.include $ROOT/benches/include/clock_source.sp
xck ckp ckn en clock_source
* skew trim at its centre, code 32, from the digital supply
Vddd vddd 0 {vddd}
xrx ckp ckn ibias_ck 0 0 0 0 0 vddd cka ckb vdd 0 clock_receiver
* strobe generator clock pins, estimate
Cloada cka 0 80f
Cloadb ckb 0 80f

* The first 10 ns hold CLR high while the AC-coupled clock receiver starts.
* Six pulses, each in a slot of its own that opens with CLR high for 1 ns;
* the pulse starts 1.6 ns after CLR falls and TRIG is read 50 ps before the
* next CLR, against 0.8 V (half the lowest supply). Pulse train A starts at
* 12.1, 32.15 and 52.2 ns and train B 11 ns after each of those, so the
* pulses sit 100, 150 and 200 ps (train A) and 1100, 1150 and 1200 ps (train B)
* into the 2 ns clock period, as counted in trigger_phase. Those are the
* phases that leave the least time above the decision level in trigger_phase
* (nominal, every corner) and the ones that miss first when the overdrive is
* cut to 5 mV (200 ps at ss_cold, 100 and 150 ps at tt and ff_hot), once for
* each of the two latches: the latch on CKA and the one on CKB meet those
* phases in the opposite order.
Vth vth 0 0.35
Vpulse_a src_a 0 pulse(0.1 0.37 12.1n 100p 100p 1n 20.05n)
Vpulse_b src src_a pulse(0 0.27 23.1n 100p 100p 1n 20.05n)
Rsrc src vin 50
Vclr_a clr_a 0 pulse({vdd} 0 10.5n 50p 50p 18.95n 20.05n)
Vclr_b clr clr_a pulse(0 {vdd} 20.5n 50p 50p 0.95n 20.05n)

xdut vin vth cka ckb clr ibias_trig trig vdd 0 trigger

.control
set num_threads=1
save v(trig) v(xdut.held) v(xdut.level) v(xdut.first_n) v(xdut.first_p)

* Static input-referred offset of this sample, for the design notes: VIN is
* swept in DC around each threshold with the clocks at rest, and the offset
* is where the first stage's outputs cross (offset_stage1_mv) and where the
* held node crosses the replica level (offset_mv, the whole front end), at
* 0.25 V. offset_max_mv is the largest of the three thresholds' magnitudes.
* At -40 C most DC points need gmin stepping (about 0.14 s each), so a coarse
* sweep of 30 mV either side in 5 mV steps finds both crossings, and a fine
* one in 0.5 mV steps over 5 mV places the held node's crossing. Both agree
* with a 0.2 mV sweep to 0.01 mV. A crossing outside the range reads as
* 1000 mV.
let offset_max_mv = 0
let offset_stage1_mv = 0
let offset_mv = 0
let stage1_mv = 0
let front_mv = 0
let coarse_front = 0
foreach threshold 0.15 0.25 0.35
  alter vth dc = $threshold
  alter @vpulse_a[pulse] = [ $threshold $threshold 1 100p 100p 1n 2 ]
  alter @vpulse_b[pulse] = [ 0 0 1 100p 100p 1n 2 ]
  let low = $threshold - 0.03
  let high = $threshold + 0.03
  dc vpulse_a $&low $&high 5m
  let first = v(xdut.first_p) - v(xdut.first_n)
  let front = v(xdut.held) - v(xdut.level)
  let cross_first = -1
  let cross_front = -1
  meas dc cross_first when first=0
  meas dc cross_front when front=0
  let stage1_mv = (cross_first - $threshold) * 1e3
  let front_mv = 1000
  if cross_first < 0
    let stage1_mv = 1000
  end
  let coarse_front = cross_front
  destroy all
  if coarse_front > 0
    let low = coarse_front - 2.5m
    let high = coarse_front + 2.5m
    dc vpulse_a $&low $&high 0.5m
    let front = v(xdut.held) - v(xdut.level)
    let cross_front = -1
    meas dc cross_front when front=0
    if cross_front > 0
      let front_mv = (cross_front - $threshold) * 1e3
    end
    destroy all
  end
  if abs(front_mv) > offset_max_mv
    let offset_max_mv = abs(front_mv)
  end
  if $threshold > 0.2 and $threshold < 0.3
    let offset_stage1_mv = stage1_mv
    let offset_mv = front_mv
  end
end
let slots = 6
* slot starts, 2.6 ns before each pulse, and the end of the last slot
compose starts values 9.5n 20.5n 29.55n 40.55n 49.6n 60.6n 69.65n
let step = 5p
let missed = 0
let false_fires = 0
let time_above_ns = 1e3
let quiet_margin_mv = 1e3
let fire_margin_mv = 1e3

foreach threshold 0.15 0.25 0.35
  foreach side 1 -1
    let top = $threshold + 0.02 * $side
    alter vth dc = $threshold
    let step_up = top - 0.1
    alter @vpulse_a[pulse] = [ 0.1 $&top 12.1n 100p 100p 1n 20.05n ]
    alter @vpulse_b[pulse] = [ 0 $&step_up 23.1n 100p 100p 1n 20.05n ]
    * Steps of up to 40 ps keep the margins within 0.5 mV of 20 ps steps and
    * save a fifth of the CPU time.
    tran 5p 69.65n 0 40p
    linearize v(trig) v(xdut.held) v(xdut.level)
    let excess = v(xdut.held) - v(xdut.level)
    let above = excess gt 0
    let k = 0
    while k < slots
      let start = starts[k]
      let finish = starts[k + 1]
      let i_before = floor((start + 2.55n) / step)
      let i_after = floor((finish - 50p) / step)
      let i_end = floor((finish - 1.1n) / step)
      let stale = v(trig)[i_before] gt 0.8
      let fired = v(trig)[i_after] gt 0.8
      let positive = mean(above[i_before, i_end]) * (i_end - i_before) * step
      let peak = vecmax(excess[i_before, i_end])
      if $side > 0
        if fired eq 0 or stale
          let missed = missed + 1
        end
        if peak * 1e3 < fire_margin_mv
          let fire_margin_mv = peak * 1e3
        end
        if $threshold > 0.3
          let above_ns = positive * 1e9
          if above_ns < time_above_ns
            let time_above_ns = above_ns
          end
        end
      else
        if fired or stale
          let false_fires = false_fires + 1
        end
        if -peak * 1e3 < quiet_margin_mv
          let quiet_margin_mv = -peak * 1e3
        end
      end
      let k = k + 1
    end
    echo "threshold $threshold V, side $side: $&missed missed, $&false_fires false so far"
    destroy all
  end
end

echo "missed = $&missed"
echo "false_fires = $&false_fires"
echo "time_above_ns = $&time_above_ns"
echo "fire_margin_mv = $&fire_margin_mv"
echo "quiet_margin_mv = $&quiet_margin_mv"
echo "offset_stage1_mv = $&offset_stage1_mv"
echo "offset_mv = $&offset_mv"
echo "offset_max_mv = $&offset_max_mv"
.endc
.end
