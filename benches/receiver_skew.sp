SUMAC-STROBE clock receiver alone: even/odd skew and slope at the chain inputs

.include $ROOT/benches/include/clock_source.sp

.include $ROOT/benches/include/phase_load.sp

* supplies and bias
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Ibias VDD ibias 10u

* clock, EN at 1 V because clock_source scales the legs by EN
Ven en 0 1
xck CKP CKN en clock_source

* trim at its centre, code 32
xrx CKP CKN ibias 0 0 0 0 0 VDDD CKA CKB VDD 0 clock_receiver
xloada CKA VDD VDDD 0 phase_load
xloadb CKB VDD VDDD 0 phase_load

.control
set num_threads=1
save v(VDD) v(CKA) v(CKB) v(xrx.ina) v(xrx.inb) v(xrx.vbias) vdd#branch
* 10 ps steps move the skew by under 0.01 ps against 2 ps steps
tran 10p 34n
let half = 0.5*v(VDD)[0]

* Skew over the four cycles from 24 ns, when the start-up transient of the
* AC-coupled chains has fallen below 0.1 ps. Each measure gives the interval
* itself, which keeps its full precision where a crossing time would not.
let total = 0
let cycle = 0
while cycle < 4
  let from = 24n + 2n*cycle
  meas tran interval trig v(CKA) val=$&half rise=1 td=$&from targ v(CKB) val=$&half rise=1 td=$&from
  let total = total + interval - 1n
  let cycle = cycle + 1
end
let skew_ps = total/4*1e12
echo "skew_ps = $&skew_ps"

* Slope of each chain input through 5 mV either side of the replica level, both
* edges, in the last cycle.
let level = v(xrx.vbias)[length(v(xrx.vbias))-1]
let low = level - 5m
let high = level + 5m
meas tran a_up trig v(xrx.ina) val=$&low rise=1 td=30n targ v(xrx.ina) val=$&high rise=1 td=30n
meas tran a_down trig v(xrx.ina) val=$&high fall=1 td=30n targ v(xrx.ina) val=$&low fall=1 td=30n
meas tran b_up trig v(xrx.inb) val=$&low rise=1 td=30n targ v(xrx.inb) val=$&high rise=1 td=30n
meas tran b_down trig v(xrx.inb) val=$&high fall=1 td=30n targ v(xrx.inb) val=$&low fall=1 td=30n
let slowest = max(max(a_up, a_down), max(b_up, b_down))
let slope_mv_ps = 10/(slowest*1e12)
echo "slope_mv_ps = $&slope_mv_ps"

* supply current over the four cycles
meas tran receiver_current avg vdd#branch from=24n to=32n
let receiver_ma = -receiver_current*1e3
echo "receiver_ma = $&receiver_ma"
.endc
.end
