SUMAC-STROBE clock receiver alone: even/odd skew and slope at the chain inputs

.include $ROOT/benches/include/clock_source.sp

* What one phase drives: the strobe generator's first clock buffer, the clocked
* gates that its outputs reach, and the trigger latch's clock inverter. Both rings
* carry twenty flops on their buffered clock (ring B's four dummies stand in for
* ring A's divider, enable and delayed RUN_A flops), one of them with its clocks
* swapped, and one gate input on the true clock. Their clocked devices are lumped
* by type and length, sources and drains on the rail.
.subckt phase_load CK VDD VDDD VSS
* first and second clock buffers of the strobe generator
XB1N ck_n CK VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XB1P ck_n CK VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XB2N ck_p ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P ck_p ck_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* clock wire estimates of the strobe generator, 16 segments of 4 fF
Cwire_n ck_n VSS 64f
Cwire_p ck_p VSS 64f
* clocked gates on the true clock
XGPP VDDD ck_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=24 ad=7.308 as=7.917 pd=57.36 ps=62.14
XGPN VSS ck_p VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 nf=8 ad=1.508 as=1.885 pd=12.72 ps=15.9
XGPNL VSS ck_p VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=0.3 nf=19 ad=4.35 as=4.35 pd=35.8 ps=35.8
* clocked gates on the complement clock
XGNP VDDD ck_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=67.4 l=0.15 nf=32 ad=9.773 as=10.38 pd=76.68 ps=81.47
XGNN VSS ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=27.4 l=0.15 nf=20 ad=3.973 as=4.37 pd=33.2 ps=36.52
XGNNL VSS ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
* trigger latch clock inverter and the gates it drives
XTN clk CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP clk CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTTOP VDD clk VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTRST VSS clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
.ends phase_load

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
