trig_mtbf, StrongARM part: the held node's slope at the level and the regeneration of the CKA StrongARM
* Run by scripts/trig_mtbf.py before benches/trig_mtbf_latch.sp, which takes
* its figures. Meant for ss_cold, where the latches are slowest.

* supplies and bias references
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ick vdd ibias_ck 10u
Itr vdd ibias_trig 10u

* clock through the real receiver
Ven en 0 {vdd}
.include $ROOT/benches/include/clock_source.sp
xck ckp ckn en clock_source
* skew trim at its centre, code 32
xrx ckp ckn ibias_ck 0 0 0 0 0 vddd cka ckb vdd 0 clock_receiver
* strobe generator clock pins, estimate
Cloada cka 0 80f
Cloadb ckb 0 80f

* front end input: a firing pulse 20 mV over VTH, 50 ohm source
Vth vth 0 0.35
Vpulse src 0 pulse(0.1 0.37 12.05n 100p 100p 1n 100n)
Rsrc src vin 50
Vclr clr 0 pulse({vdd} 0 10.45n 50p 50p 100n 200n)

xdut vin vth cka ckb clr ibias_trig trig vdd 0 trigger

* bench drive of the latch inputs
* Each source reaches its node through a resistor that is 1 ohm while it
* drives and 1 Tohm (a few pA) while the node is left to the circuit.
Vlevel_drive level_drive 0 0.15
Rlevel_drive level_drive xdut.level 1e12
Vheld_drive held_drive 0 0.15
Rheld_drive held_drive xdut.held 1e12

.control
set num_threads=1

* Results and loop variables live in the constant plot, because vectors made
* while a transient plot is current are lost with it.
let sentinel = -1
let supply = 0
let half = 0
let level_rest = 0
let held_slope_mv_per_ns = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let index = 0
let held_value = 0
let balance = 0
let decided = 0
let other = 0
compose overdrives values 1e-6 3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 3e-3 1e-2 3e-2 0.1 0.3
let delays = vector(length(overdrives))
let strongarm_tau_ps = -1
let strongarm_t0_ps = -1

* 1. Held node against the level, front end free: the rate at which the held
* node passes the replica level for a firing pulse 20 mV over VTH 0.35 V,
* taken between -10 and +10 mV of held minus level. The first latch decision
* after the crossing comes anywhere in the next 1 ns, so its overdrive is spread
* evenly from 0 up to this slope times 1 ns.
save v(vdd) v(vddd) v(xdut.held) v(xdut.level)
tran 5p 15n 0 10p
let supply = v(vdd)[0]
let half = 0.5*supply
meas tran level_found find v(xdut.level) at=11.9n
let level_rest = level_found
let excess = v(xdut.held) - v(xdut.level)
let t_below = sentinel
let t_above = sentinel
meas tran t_below when excess=-0.01 rise=1 td=12n
meas tran t_above when excess=0.01 rise=1 td=12n
if t_below > 0 and t_above > t_below
  let held_slope_mv_per_ns = 20/((t_above - t_below)*1e9)
else
  echo "held node did not rise past the level"
end
echo "level at rest $&level_rest V"
destroy all

* Sources are altered from vectors, never through $&, which rounds to six
* digits and would quantize the overdrive at about 1 uV.

* 2. CKA StrongARM with driven inputs, because the front end cannot set
* microvolts at the held node. The level sits at its resting value and
* the held node at level plus the overdrive, both set well before the CKA edge
* at 12.3 to 12.6 ns. The delay runs from CKA through half the supply to fire_a_b
* through half the supply. The balance point is found first by bisection,
* because the latch's systematic offset is far above 1 uV; overdrives are
* counted from it. 22 halvings of 60 mV leave 14 nV, under 1.5 % of the
* smallest overdrive.
save v(cka) v(xdut.fire_a_b) v(xdut.xlatch_a.fire) v(xdut.xlatch_a.quiet)
alter rlevel_drive = 1
alter rheld_drive = 1
alter vlevel_drive dc = level_rest
let low = -0.03
let high = 0.03
let step = 0
while step < 22
  let middle = (low + high)/2
  let held_value = level_rest + middle
  alter vheld_drive dc = held_value
  tran 2p 13.6n 0 10p
  let t_edge = sentinel
  meas tran t_edge when v(cka)=$&half rise=1 td=11.8n
  if t_edge < 0
    echo "no CKA edge"
    destroy all
    break
  end
  let t_end = t_edge + 0.9n
  meas tran fire_end find v(xdut.xlatch_a.fire) at=$&t_end
  meas tran quiet_end find v(xdut.xlatch_a.quiet) at=$&t_end
  let decided = fire_end
  let other = quiet_end
  if decided > other
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let balance = (low + high)/2
let balance_uv = balance*1e6
echo "StrongARM balance at $&balance_uv uV of held over level after $&step steps"

* delay against the overdrive from the balance point, 1 uV to 300 mV
let index = 0
while index < length(overdrives)
  let held_value = level_rest + balance + overdrives[index]
  alter vheld_drive dc = held_value
  tran 2p 13.6n 0 10p
  let t_edge = sentinel
  let t_fire = sentinel
  meas tran t_edge when v(cka)=$&half rise=1 td=11.8n
  meas tran t_fire when v(xdut.fire_a_b)=$&half fall=1 td=11.8n
  let delays[index] = (t_fire - t_edge)*1e12
  if t_edge < 0 or t_fire < t_edge or t_fire > t_edge + 1n
    let delays[index] = -1
  end
  destroy all
  let index = index + 1
end
print overdrives delays

* Fit delay = t0 + tau ln(1 V/overdrive) over 1 uV to 1 mV, where the
* StrongARM regenerates. t0 is the delay extrapolated back to 1 V, so the
* overdrive still unresolved after a time T is 1 V exp(-(T - t0)/tau).
let fitted = delays[0,6]
let x = ln(1/overdrives[0,6])
if vecmin(fitted) > 0 and step = 22
  let xm = mean(x)
  let ym = mean(fitted)
  let strongarm_tau_ps = mean((x - xm)*(fitted - ym))/mean((x - xm)*(x - xm))
  let strongarm_t0_ps = ym - strongarm_tau_ps*xm
end
let strongarm_delay_1mv_ps = delays[6]
let strongarm_delay_10mv_ps = delays[8]
let strongarm_delay_300mv_ps = delays[11]

echo "held_slope_mv_per_ns = $&held_slope_mv_per_ns"
echo "level_rest_v = $&level_rest"
echo "strongarm_tau_ps = $&strongarm_tau_ps"
echo "strongarm_t0_ps = $&strongarm_t0_ps"
echo "strongarm_delay_1mv_ps = $&strongarm_delay_1mv_ps"
echo "strongarm_delay_10mv_ps = $&strongarm_delay_10mv_ps"
echo "strongarm_delay_300mv_ps = $&strongarm_delay_300mv_ps"
.endc
.end
