trig_mtbf, latch part: the set-reset latch, the TRIG register and the chain's MTBF
* Run by scripts/trig_mtbf.py after benches/trig_mtbf_strongarm.sp, whose
* figures it writes into the control block below. Meant for ss_cold, where
* the latches are slowest.
* Neither part here needs a running clock, so this deck holds no clock
* receiver, which took most of each time step: CKA and CKB are held low, so
* both StrongARMs stay in reset with FIRE_B high, as they stay quiet with the
* held node 0.3 V under the level and the clock running.

* supplies and bias references
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Itr vdd ibias_trig 10u
Vcka cka 0 0
Vckb ckb 0 0

* front end input at its baseline, overridden by the drives below
Vth vth 0 0.35
Vpulse src 0 0.1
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

* bench drive of the latch inputs: 1 ohm to the level and the held node, and
* 1 Tohm (a few pA) to fire_a_b until the set pulses start
Vlevel_drive level_drive 0 0.15
Rlevel_drive level_drive xdut.level 1
Vheld_drive held_drive 0 0.15
Rheld_drive held_drive xdut.held 1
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
let low = 0
let high = 0
let middle = 0
let step = 0
let index = 0
let held_value = 0
let width = 0
let final = 0
compose distances values 1e-14 3e-14 1e-13 3e-13 1e-12
let latch_delays = vector(length(distances))
let set_pulse = vector(7)
let latch_set_width_ps = -1
let latch_tau_ps = -1
let latch_t0_ps = -1
let sync_pulse = vector(7)
let sync_delays = vector(length(distances))
let register_tau_ps = -1
let register_t0_ps = -1
let register_balance_ns = -1
let mtbf_log10_years = -1

* figures of benches/trig_mtbf_strongarm.sp
* (the StrongARM deck's figures are written here)

op
let supply = v(vdd)
let half = 0.5*supply
let supply_digital = v(vddd)
let half_digital = 0.5*supply_digital
destroy all
alter vlevel_drive dc = level_rest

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

echo "latch_set_width_ps = $&latch_set_width_ps"
echo "latch_tau_ps = $&latch_tau_ps"
echo "latch_t0_ps = $&latch_t0_ps"
echo "register_balance_ns = $&register_balance_ns"
echo "register_tau_ps = $&register_tau_ps"
echo "register_t0_ps = $&register_t0_ps"
echo "mtbf_log10_years = $&mtbf_log10_years"
.endc
.end
