SUMAC-STROBE trigger, pulse phase swept over the decision grid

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
* Each slot is 12.05 ns, so the pulse moves 50 ps against the 2 ns clock
* from one slot to the next and 40 slots cover the whole 2 ns clock period,
* so each of the two latches, CKA's and CKB's, meets its own worst phases.
* The held node stays over the level for up to about 6 ns after a pulse at
* ss_cold, so CLR falls 11.05 ns after each pulse starts.
* CLR is high for the first ns of every slot, the pulse starts 2 ns in and
* TRIG is read 50 ps before the next CLR, against 0.8 V (half the lowest
* supply). Each pulse rises from the 0.1 V baseline with 100 ps linear edges
* and is 1 ns wide at half height (0.9 ns flat).
Vth vth 0 0.35
Vpulse src 0 pulse(0.1 0.37 12n 100p 100p 0.9n 12.05n)
Rsrc src vin 50
Vclr clr 0 pulse({vdd} 0 11n 50p 50p 10.95n 12.05n)

xdut vin vth cka ckb clr ibias_trig trig vdd 0 trigger

.control
set num_threads=1
* KLU: 141 s at tt against 152 s without it, run side by side, with the same
* figures
option klu
save v(trig) v(xdut.held) v(xdut.level)
let slots = 40
let slot = 12.05n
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
    alter @vpulse[pulse] = [ 0.1 $&top 12n 100p 100p 0.9n 12.05n ]
    tran 5p 492n 0 20p
    linearize v(trig) v(xdut.held) v(xdut.level)
    let excess = v(xdut.held) - v(xdut.level)
    let above = excess gt 0
    let k = 0
    while k < slots
      let start = 10n + k * slot
      let i_before = floor((start + 1.95n) / step)
      let i_after = floor((start + slot - 50p) / step)
      let i_end = floor((start + slot - 1.1n) / step)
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
        let phase_ps = k * 50
        let peak_mv = peak * 1e3
        let above_ns = positive * 1e9
        echo "threshold $threshold V, phase $&phase_ps ps: peak $&peak_mv mV, above $&above_ns ns"
        if $threshold > 0.3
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
.endc
.end
