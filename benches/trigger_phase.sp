SUMAC-STROBE trigger, pulse phase swept over the decision grid

* supplies and bias references
Vdd vdd 0 {vdd}
Ick vdd ibias_ck 10u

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

* Six nominal triggers in one transient, so that the clock receiver, which
* takes most of the simulation time, runs once for them: f15, f25 and f35
* take firing pulses 20 mV over VTH 0.15, 0.25 and 0.35 V, and q15, q25 and
* q35 quiet pulses 20 mV under it. f15's latches load the receiver; the others
* take the same clocks through ideal buffers, so they see the waveform that
* f15 sees and add no load.
Ecka cka_copy 0 cka 0 1
Eckb ckb_copy 0 ckb 0 1

* The first 10 ns hold CLR high while the AC-coupled clock receiver starts.
* Each slot is 12.05 ns, so the pulse moves 50 ps against the 2 ns clock
* from one slot to the next and 40 slots cover the whole 2 ns clock period,
* so each of the two latches, CKA's and CKB's, meets its own worst phases.
* The held node stays over the level for up to about 6 ns after a pulse at
* ss_cold, so CLR falls 11.05 ns after each pulse starts.
* CLR is high for the first ns of every slot, the pulse starts 2 ns in and
* TRIG is read 50 ps before the next CLR, against 0.8 V (half the lowest
* supply). Each pulse rises from the 0.1 V baseline with 100 ps linear edges
* and is 1 ns wide at half height (0.9 ns flat).
Vclr clr 0 pulse({vdd} 0 11n 50p 50p 10.95n 12.05n)
.subckt trigger_pulsed CKA CKB CLR TRIG VDD vtop=0.37 vthresh=0.35
Vth vth 0 {vthresh}
Vpulse src 0 pulse(0.1 {vtop} 12n 100p 100p 0.9n 12.05n)
Rsrc src vin 50
Itr VDD ibias 10u
xdut vin vth CKA CKB CLR ibias TRIG VDD 0 trigger
.ends trigger_pulsed
xf15 cka ckb clr trig_f15 vdd trigger_pulsed vtop=0.17 vthresh=0.15
xf25 cka_copy ckb_copy clr trig_f25 vdd trigger_pulsed vtop=0.27 vthresh=0.25
xf35 cka_copy ckb_copy clr trig_f35 vdd trigger_pulsed vtop=0.37 vthresh=0.35
xq15 cka_copy ckb_copy clr trig_q15 vdd trigger_pulsed vtop=0.13 vthresh=0.15
xq25 cka_copy ckb_copy clr trig_q25 vdd trigger_pulsed vtop=0.23 vthresh=0.25
xq35 cka_copy ckb_copy clr trig_q35 vdd trigger_pulsed vtop=0.33 vthresh=0.35

.control
set num_threads=1
* KLU: 141 s at tt against 152 s without it, run side by side, with the same
* figures
option klu
save v(trig_f15) v(trig_f25) v(trig_f35) v(trig_q15) v(trig_q25) v(trig_q35)
save v(xf15.xdut.held) v(xf15.xdut.level) v(xf25.xdut.held) v(xf25.xdut.level)
save v(xf35.xdut.held) v(xf35.xdut.level) v(xq15.xdut.held) v(xq15.xdut.level)
save v(xq25.xdut.held) v(xq25.xdut.level) v(xq35.xdut.held) v(xq35.xdut.level)
tran 5p 492n 0 20p
linearize v(trig_f15) v(trig_f25) v(trig_f35) v(trig_q15) v(trig_q25) v(trig_q35) v(xf15.xdut.held) v(xf15.xdut.level) v(xf25.xdut.held) v(xf25.xdut.level) v(xf35.xdut.held) v(xf35.xdut.level) v(xq15.xdut.held) v(xq15.xdut.level) v(xq25.xdut.held) v(xq25.xdut.level) v(xq35.xdut.held) v(xq35.xdut.level)
let excess_f15 = v(xf15.xdut.held) - v(xf15.xdut.level)
let excess_f25 = v(xf25.xdut.held) - v(xf25.xdut.level)
let excess_f35 = v(xf35.xdut.held) - v(xf35.xdut.level)
let excess_q15 = v(xq15.xdut.held) - v(xq15.xdut.level)
let excess_q25 = v(xq25.xdut.held) - v(xq25.xdut.level)
let excess_q35 = v(xq35.xdut.held) - v(xq35.xdut.level)

let slots = 40
let slot = 12.05n
let step = 5p
let missed = 0
let false_fires = 0
let time_above_ns = 1e3
let quiet_margin_mv = 1e3
let fire_margin_mv = 1e3
compose thresholds values 0.15 0.25 0.35

* firing pulses
let n = 0
foreach dut f15 f25 f35
  let threshold = thresholds[n]
  let trig = v(trig_$dut)
  let excess = excess_$dut
  let above = excess gt 0
  let k = 0
  while k < slots
    let start = 10n + k * slot
    let i_before = floor((start + 1.95n) / step)
    let i_after = floor((start + slot - 50p) / step)
    let i_end = floor((start + slot - 1.1n) / step)
    let stale = trig[i_before] gt 0.8
    let fired = trig[i_after] gt 0.8
    let positive = mean(above[i_before, i_end]) * (i_end - i_before) * step
    let peak = vecmax(excess[i_before, i_end])
    if fired eq 0 or stale
      let missed = missed + 1
    end
    if peak * 1e3 < fire_margin_mv
      let fire_margin_mv = peak * 1e3
    end
    let phase_ps = k * 50
    let peak_mv = peak * 1e3
    let above_ns = positive * 1e9
    echo "threshold $&threshold V, phase $&phase_ps ps: peak $&peak_mv mV, above $&above_ns ns"
    if threshold > 0.3
      if above_ns < time_above_ns
        let time_above_ns = above_ns
      end
    end
    let k = k + 1
  end
  echo "threshold $&threshold V, firing: $&missed missed so far"
  let n = n + 1
end

* quiet pulses
let n = 0
foreach dut q15 q25 q35
  let threshold = thresholds[n]
  let trig = v(trig_$dut)
  let excess = excess_$dut
  let k = 0
  while k < slots
    let start = 10n + k * slot
    let i_before = floor((start + 1.95n) / step)
    let i_after = floor((start + slot - 50p) / step)
    let i_end = floor((start + slot - 1.1n) / step)
    let stale = trig[i_before] gt 0.8
    let fired = trig[i_after] gt 0.8
    let peak = vecmax(excess[i_before, i_end])
    if fired or stale
      let false_fires = false_fires + 1
    end
    if -peak * 1e3 < quiet_margin_mv
      let quiet_margin_mv = -peak * 1e3
    end
    let k = k + 1
  end
  echo "threshold $&threshold V, quiet: $&false_fires false so far"
  let n = n + 1
end

echo "missed = $&missed"
echo "false_fires = $&false_fires"
echo "time_above_ns = $&time_above_ns"
echo "fire_margin_mv = $&fire_margin_mv"
echo "quiet_margin_mv = $&quiet_margin_mv"
.endc
.end
