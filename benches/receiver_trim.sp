SUMAC-STROBE clock receiver alone: skew trim stepped through all 64 codes

.include $ROOT/benches/include/clock_source.sp

* the loads of benches/receiver_skew.sp
.subckt phase_load CK VDD VDDD VSS
XB1N ck_n CK VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XB1P ck_n CK VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XB2N ck_p ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P ck_p ck_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
Cwire_n ck_n VSS 64f
Cwire_p ck_p VSS 64f
XGPP VDDD ck_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=24 ad=7.308 as=7.917 pd=57.36 ps=62.14
XGPN VSS ck_p VSS VSS sky130_fd_pr__nfet_01v8 w=10.4 l=0.15 nf=8 ad=1.508 as=1.885 pd=12.72 ps=15.9
XGPNL VSS ck_p VSS VSS sky130_fd_pr__nfet_01v8 w=28.5 l=0.3 nf=19 ad=4.35 as=4.35 pd=35.8 ps=35.8
XGNP VDDD ck_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=67.4 l=0.15 nf=32 ad=9.773 as=10.38 pd=76.68 ps=81.47
XGNN VSS ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=27.4 l=0.15 nf=20 ad=3.973 as=4.37 pd=33.2 ps=36.52
XGNNL VSS ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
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
