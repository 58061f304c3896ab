SUMAC-STROBE clock receiver alone: skew trim stepped through all 64 codes

.include $ROOT/benches/include/clock_source.sp

.include $ROOT/benches/include/phase_load.sp

* supplies and bias
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Ibias VDD ibias 10u

* clock, EN at 1 V because clock_source scales the legs by EN
Ven en 0 1
xck CKP CKN en clock_source

* The code counts up by one every 12 ns from 24 ns, after 24 ns at code 0, so
* code k holds from 12 + 12k ns. Bit n first rises at code 2^n.
Vtrim0 trim0 0 pulse(0 {vddd} 24n 100p 100p 11.9n 24n)
Vtrim1 trim1 0 pulse(0 {vddd} 36n 100p 100p 23.9n 48n)
Vtrim2 trim2 0 pulse(0 {vddd} 60n 100p 100p 47.9n 96n)
Vtrim3 trim3 0 pulse(0 {vddd} 108n 100p 100p 95.9n 192n)
Vtrim4 trim4 0 pulse(0 {vddd} 204n 100p 100p 191.9n 384n)
Vtrim5 trim5 0 pulse(0 {vddd} 396n 100p 100p 383.9n 768n)

xrx CKP CKN ibias trim0 trim1 trim2 trim3 trim4 trim5 CKA CKB VDD 0 clock_receiver
xloada CKA VDD VDDD 0 phase_load
xloadb CKB VDD VDDD 0 phase_load

.control
set num_threads=1
save v(VDD) v(CKA) v(CKB)
tran 10p 780n
let half = 0.5*v(VDD)[0]

* Skew of each code over the two cycles from 8 ns after it is applied. A code
* that moves several bits swings their source nodes from one chain level to the
* other, and the chains take about 6 ns to settle from that. Each measure gives
* the interval itself: a crossing time near 700 ns keeps only 0.1 ps.
let skew = vector(64)*0
let code = 0
while code < 64
  let from = 12n + 12n*code + 8n
  if code = 0
    let from = 20n
  end
  let next = from + 2n
  meas tran interval trig v(CKA) val=$&half rise=1 td=$&from targ v(CKB) val=$&half rise=1 td=$&from
  meas tran interval2 trig v(CKA) val=$&half rise=1 td=$&next targ v(CKB) val=$&half rise=1 td=$&next
  let skew[code] = (interval + interval2 - 2n)*0.5e12
  let code = code + 1
end

* range either side of the centre code, and the steps
let low_ps = skew[32] - skew[0]
let high_ps = skew[63] - skew[32]
let range_ps = min(low_ps, high_ps)
let step_max_ps = skew[1] - skew[0]
let step_min_ps = step_max_ps
let reversals = 0
let code = 1
while code < 64
  let step = skew[code] - skew[code-1]
  let step_max_ps = max(step_max_ps, step)
  let step_min_ps = min(step_min_ps, step)
  if step <= 0
    let reversals = reversals + 1
  end
  let code = code + 1
end
let centre_ps = skew[32]
echo "centre_ps = $&centre_ps"
echo "low_ps = $&low_ps"
echo "high_ps = $&high_ps"
echo "range_ps = $&range_ps"
echo "step_max_ps = $&step_max_ps"
echo "step_min_ps = $&step_min_ps"
echo "reversals = $&reversals"
.endc
.end
