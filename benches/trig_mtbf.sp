trig_mtbf: regeneration of the trigger's StrongARM, its set-reset latch and the TRIG register, and the chain's MTBF
* Meant for ss_cold, where the latches are slowest.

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

* TRIG register of the channel, on its own: a CLK125 edge at 5.1 ns and a
* TRIG_LATCH edge moved about it, both with 100 ps edges like the channel's
* own. Its output drives the controller pin and wire, estimated at 10 fF.
Vclk125 clk125 0 pwl(0 0 1n 0 1.1n {vddd} 3n {vddd} 3.1n 0 5n 0 5.1n {vddd} 9n {vddd} 9.1n 0)
Vsync_in sync_in 0 pulse(0 {vddd} 5n 100p 100p 20n 40n)
xsync sync_in clk125 sync_out vddd 0 trig_sync
Csync_out sync_out 0 10f

* bench drive of the latch inputs
* Each source reaches its node through a resistor that is 1 ohm while it
* drives and 1 Tohm (a few pA) while the node is left to the circuit.
Vlevel_drive level_drive 0 0.15
Rlevel_drive level_drive xdut.level 1e12
Vheld_drive held_drive 0 0.15
Rheld_drive held_drive xdut.held 1e12
Vfire_drive fire_drive 0 pulse({vdd} 0 12.6n 20p 20p 100p 100n)
Rfire_drive fire_drive xdut.fire_a_b 1e12

.control
set num_threads=1

* Results and loop variables live in the constant plot, because vectors made
* while a transient plot is current are lost with it.
let sentinel = -1
let supply = 0
let supply_digital = 0
let half_digital = 0
let half = 0
let level_rest = 0
let held_slope_mv_per_ns = 0
let low = 0
let high = 0
let middle = 0
let step = 0
let index = 0
let held_value = 0
let width = 0
let balance = 0
let decided = 0
let other = 0
let final = 0
compose overdrives values 1e-6 3e-6 1e-5 3e-5 1e-4 3e-4 1e-3 3e-3 1e-2 3e-2 0.1 0.3
let delays = vector(length(overdrives))
compose distances values 1e-14 3e-14 1e-13 3e-13 1e-12
let latch_delays = vector(length(distances))
let set_pulse = vector(7)
let strongarm_tau_ps = -1
let strongarm_t0_ps = -1
let latch_set_width_ps = -1
let latch_tau_ps = -1
let latch_t0_ps = -1
let sync_pulse = vector(7)
let sync_delays = vector(length(distances))
let register_tau_ps = -1
let register_t0_ps = -1
let register_balance_ns = -1
let mtbf_log10_years = -1

* 1. Held node against the level, front end free: the rate at which the held
* node passes the replica level for a firing pulse 20 mV over VTH 0.35 V,
* taken between -10 and +10 mV of held minus level. The first latch decision
* after the crossing comes anywhere in the next 1 ns, so its overdrive is spread
* evenly from 0 up to this slope times 1 ns.
save v(vdd) v(vddd) v(xdut.held) v(xdut.level)
tran 5p 15n 0 10p
let supply = v(vdd)[0]
let half = 0.5*supply
let supply_digital = v(vddd)[0]
let half_digital = 0.5*supply_digital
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
* counted from it.
save v(cka) v(xdut.fire_a_b) v(xdut.xlatch_a.fire) v(xdut.xlatch_a.quiet)
alter rlevel_drive = 1
alter rheld_drive = 1
alter vlevel_drive dc = level_rest
let low = -0.03
let high = 0.03
let step = 0
while step < 28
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
if vecmin(fitted) > 0 and step = 28
  let xm = mean(x)
  let ym = mean(fitted)
  let strongarm_tau_ps = mean((x - xm)*(fitted - ym))/mean((x - xm)*(x - xm))
  let strongarm_t0_ps = ym - strongarm_tau_ps*xm
end
let strongarm_delay_1mv_ps = delays[6]
let strongarm_delay_10mv_ps = delays[8]
let strongarm_delay_300mv_ps = delays[11]

* 3. Set-reset latch, whose set pulse is what a late StrongARM decision hands
* on. Both StrongARMs now see the held node 0.3 V under the
* level and stay quiet, and fire_a_b is pulled low from the bench for a set
* pulse of a given width (at half the supply). The width that just sets the
* latch is found by bisection, and TRIG's delay from the set pulse's falling
* edge is fitted against ln(width - balance width), as for the register below.
save v(trig) v(xdut.fire_a_b)
let held_value = level_rest - 0.3
alter vheld_drive dc = held_value
alter rfire_drive = 1
let set_pulse[0] = supply
let set_pulse[1] = 0
let set_pulse[2] = 12.6n
let set_pulse[3] = 20p
let set_pulse[4] = 20p
let set_pulse[6] = 100n
let low = 0
let high = 300p
let step = 0
while step < 28
  let middle = (low + high)/2
  let set_pulse[5] = middle
  alter @vfire_drive[pulse] = set_pulse
  tran 2p 15n 0 10p
  let final = v(trig)[length(v(trig)) - 1]
  if final > half
    let high = middle
  else
    let low = middle
  end
  destroy all
  let step = step + 1
end
let latch_set_width_ps = high*1e12

let index = 0
while index < length(distances)
  let width = high + distances[index]
  let set_pulse[5] = width
  alter @vfire_drive[pulse] = set_pulse
  tran 2p 15n 0 10p
  let t_set = sentinel
  let t_trig = sentinel
  meas tran t_set when v(xdut.fire_a_b)=$&half fall=1 td=12n
  meas tran t_trig when v(trig)=$&half rise=1 td=12n
  let latch_delays[index] = (t_trig - t_set)*1e12
  if t_set < 0 or t_trig < t_set
    let latch_delays[index] = -1
  end
  destroy all
  let index = index + 1
end
print distances latch_delays
if vecmin(latch_delays) > 0
  let x = ln(distances)
  let xm = mean(x)
  let ym = mean(latch_delays)
  let latch_tau_ps = -mean((x - xm)*(latch_delays - ym))/mean((x - xm)*(x - xm))
  let latch_t0_ps = ym + latch_tau_ps*xm
end

* 4. TRIG register: the TRIG_LATCH edge time that leaves it balanced, by
* bisection on whether TRIG ends high, then its delay from CLK125 to TRIG
* (both at half the supply) for data 10 fs to 1 ps before that point.
* delay = t0 - tau ln(distance), with the distance in seconds.
save v(clk125) v(sync_out)
let sync_pulse[0] = 0
let sync_pulse[1] = supply_digital
let sync_pulse[3] = 100p
let sync_pulse[4] = 100p
let sync_pulse[5] = 20n
let sync_pulse[6] = 40n
let low = 4.6n
let high = 5.6n
let step = 0
while step < 40
  let middle = (low + high)/2
  let sync_pulse[2] = middle
  alter @vsync_in[pulse] = sync_pulse
  tran 2p 12n 0 10p
  let final = v(sync_out)[length(v(sync_out)) - 1]
  if final > half_digital
    let low = middle
  else
    let high = middle
  end
  destroy all
  let step = step + 1
end
let register_balance_ns = low*1e9

let index = 0
while index < length(distances)
  let sync_pulse[2] = low - distances[index]
  alter @vsync_in[pulse] = sync_pulse
  tran 2p 12n 0 10p
  let t_clock = sentinel
  let t_out = sentinel
  meas tran t_clock when v(clk125)=$&half_digital rise=2
  meas tran t_out when v(sync_out)=$&half_digital rise=1
  let sync_delays[index] = (t_out - t_clock)*1e12
  if t_clock < 0 or t_out < t_clock
    let sync_delays[index] = -1
  end
  destroy all
  let index = index + 1
end
print distances sync_delays
if vecmin(sync_delays) > 0
  let x = ln(distances)
  let xm = mean(x)
  let ym = mean(sync_delays)
  let register_tau_ps = -mean((x - xm)*(sync_delays - ym))/mean((x - xm)*(x - xm))
  let register_t0_ps = ym + register_tau_ps*xm
end

* 5. MTBF of the chain at one trigger every 1.6 us, in the log domain.
* A failure is TRIG reaching the controller later than the time that the
* stop leaves it: RUN must reach the strobe generator by 3.8 ns after the
* CLK125 edge (the RUN sweep's deadline), less 1.0 ns for the controller's
* AND gate and the wires, so the register has 2.8 ns from its clock edge.
* The register fails when TRIG_LATCH comes within W = exp(-(2.8 ns - t0)/tau)
* of its balance point, on either side, so the rate is 2 W f_CLK125 f_trig.
* A StrongARM that has not decided when its clock falls is reset, and the
* other clock's latch decides 1 ns later with 2.3 V/ns more overdrive: that
* costs latency, not a failure. A StrongARM that decides late hands the
* set-reset latch a short set pulse. Its decision delay D is spread with
* density od(D)/(tau_sa x slope x 1 ns), od(D) = 1 V exp(-(D - t0_sa)/tau_sa),
* since its overdrive is spread evenly up to the slope times 1 ns; at the
* delay that leaves the latch's balance width before CKA falls (1 ns less
* that width) this is the density of set widths at balance. A latch that
* hovers is counted as a failure once its hover outlasts the register's
* 2.8 ns at the slower of the two regeneration constants, which also bounds
* a hover that the register samples and must then resolve itself.
let f_trig = 1/1.6u
let f_clock = 125e6
let t_resolve_ps = 2800
if register_tau_ps > 0 and strongarm_tau_ps > 0 and latch_tau_ps > 0 and held_slope_mv_per_ns > 0
  let ln_window = -(t_resolve_ps - register_t0_ps)/register_tau_ps
  let ln_rate_register = ln(2*f_clock*f_trig) + ln_window
  let d_balance_ps = 1000 - latch_set_width_ps
  let ln_od = -(d_balance_ps - strongarm_t0_ps)/strongarm_tau_ps
  let ln_density = ln_od - ln(strongarm_tau_ps*1e-12*held_slope_mv_per_ns*1e-3*1e9*1e-9)
  let tau_slower = latch_tau_ps
  if register_tau_ps > latch_tau_ps
    let tau_slower = register_tau_ps
  end
  let ln_rate_latch = ln(2*f_trig) + ln_density - (t_resolve_ps - latch_t0_ps)/tau_slower
  let ln_top = ln_rate_register
  if ln_rate_latch > ln_top
    let ln_top = ln_rate_latch
  end
  let ln_rate = ln_top + ln(exp(ln_rate_register - ln_top) + exp(ln_rate_latch - ln_top))
  let mtbf_log10_years = -(ln_rate + ln(3.15576e7))/ln(10)
  let register_log10_rate = ln_rate_register/ln(10)
  let latch_log10_rate = ln_rate_latch/ln(10)
  echo "register failures: 10^$&register_log10_rate a second; set-reset latch: 10^$&latch_log10_rate a second"
end

echo "held_slope_mv_per_ns = $&held_slope_mv_per_ns"
echo "strongarm_tau_ps = $&strongarm_tau_ps"
echo "strongarm_t0_ps = $&strongarm_t0_ps"
echo "strongarm_delay_1mv_ps = $&strongarm_delay_1mv_ps"
echo "strongarm_delay_10mv_ps = $&strongarm_delay_10mv_ps"
echo "strongarm_delay_300mv_ps = $&strongarm_delay_300mv_ps"
echo "latch_set_width_ps = $&latch_set_width_ps"
echo "latch_tau_ps = $&latch_tau_ps"
echo "latch_t0_ps = $&latch_t0_ps"
echo "register_balance_ns = $&register_balance_ns"
echo "register_tau_ps = $&register_tau_ps"
echo "register_t0_ps = $&register_t0_ps"
echo "mtbf_log10_years = $&mtbf_log10_years"
.endc
.end
