latency: whole channel, from the start of a self-triggering pulse to the newest sample at POST 0 and 1
.include $ROOT/spice/sumac_strobe.spice
.include $ROOT/benches/include/clock_source.sp
.include $ROOT/benches/include/adc_load.sp
.include $ROOT/benches/include/controller.sp

* supplies and bias references
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ibias_ck vdd ibias_ck 10u
Ibias_trig vdd ibias_trig 10u
Ibias_rd vdd ibias_rd 10u
Vpre vpre 0 0.1
Vth vth 0 0.2

Vck_en ck_en 0 {vddd}
xck ckp ckn ck_en clock_source
* the bench clock, a digital node of the controller, held low
Vbench_low bench_low 0 0
abench_low [bench_low] [bench_clk] bench_low_bridge
.model bench_low_bridge adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)
Vselect clock_select 0 0

* Two records. The first is armed at POST = 0, and the controller is reset
* during its readout so that the second, at POST = 1, can be armed at once.
* The pulses are those of the record bench (2.1 ns at half height, 0.5 ns
* edges). The second starts 4.6 ns later in the CLK125 period than the first,
* so the two meet the TRIG register at different points of its period.
Vpulse1 pulse1 0 pulse(0 0.25 56.3n 0.5n 0.5n 1.6n 10u)
Vpulse2 pulse2 0 pulse(0 0.25 140.9n 0.5n 0.5n 1.6n 10u)
Bsource source 0 V = 0.1 + v(pulse1) + v(pulse2)
Rsource source vin 50

Vrst_n rst_n 0 pwl(0 0 12n 0 12.001n {vddd} 84n {vddd} 84.001n 0 88n 0 88.001n {vddd})
Varm arm 0 pwl(0 0 14n 0 14.001n {vddd} 26n {vddd} 26.001n 0 90n 0 90.001n {vddd} 102n {vddd} 102.001n 0)
Vforce force 0 0
Vpost1 post1 0 0
Vpost0 post0 0 pwl(0 0 85n 0 85.001n {vddd})

xctl clk125 bench_clk clock_select trig rst_n arm force post1 post0 run clr pre rden sample
+ raddr4 raddr3 raddr2 raddr1 raddr0 busy vddd 0 controller

xdut vin ckp ckn vth vpre ibias_ck ibias_trig ibias_rd run clr
+ raddr0 raddr1 raddr2 raddr3 raddr4 rden pre clk125 trig vout vdd vddd 0 sumac_strobe

xadc vout sample vadc vdd 0 adc_load

* Device bypass skips the devices whose terminals have not moved, most of the
* channel during readout. At tt it took a third off the record and a fifth off
* the latency bench (Design notes, CI time).
.options bypass=1
.control
set num_threads=1
option klu
* ngspice lowers trtol from 7 to 1 for the whole circuit once there is an
* XSPICE device. We set it back, which halves the run time and moved both
* latencies by under 10 ps at ss_cold.
set xtrtol=7
save v(vdd) v(vddd) v(clk125) v(trig) v(xdut.trig_latch)
+ v(xdut.strobe0) v(xdut.strobe1) v(xdut.strobe2) v(xdut.strobe3) v(xdut.strobe4) v(xdut.strobe5)
+ v(xdut.strobe6) v(xdut.strobe7) v(xdut.strobe8) v(xdut.strobe9) v(xdut.strobe10) v(xdut.strobe11)
+ v(xdut.strobe12) v(xdut.strobe13) v(xdut.strobe14) v(xdut.strobe15) v(xdut.strobe16) v(xdut.strobe17)
+ v(xdut.strobe18) v(xdut.strobe19) v(xdut.strobe20) v(xdut.strobe21) v(xdut.strobe22) v(xdut.strobe23)
+ v(xdut.strobe24) v(xdut.strobe25) v(xdut.strobe26) v(xdut.strobe27) v(xdut.strobe28) v(xdut.strobe29)
+ v(xdut.strobe30) v(xdut.strobe31)
tran 0.1n 185n 0 0.5n

let half = v(vddd)[0] / 2
let half_analog = v(vdd)[0] / 2

* For each record: the pulse start, the latch setting TRIG, the CLK125 edge
* that registered it, and the last falling strobe of any cell (the newest sample).
* The rings must have stopped 10 ns before the window ends, or the figure is
* made to fail.
compose pulse_starts values 56.3n 140.9n
compose window_ends values 94n 185n
let post = 0
while post < 2
  let t_pulse = pulse_starts[post]
  let t_end = window_ends[post]
  meas tran t_latch when v(xdut.trig_latch)=$&half_analog rise=1 from=$&t_pulse to=$&t_end
  meas tran t_sync when v(trig)=$&half rise=1 from=$&t_pulse to=$&t_end
  meas tran t_capture when v(clk125)=$&half rise=last from=$&t_latch to=$&t_sync
* Cells that the stop leaves idle have no strobe in the window, so the cell
* that was high last is found from the waveforms first and only its falling
* edge is measured.
  let newest = 0
  let last_high = 0
  set newest_cell = none
  foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let high_in_window = (v(xdut.strobe$cell) gt half) * (time ge t_pulse) * (time le t_end)
    let cell_high = vecmax(high_in_window * time)
    if cell_high > last_high
      let last_high = cell_high
      set newest_cell = $cell
    end
  end
  if last_high > 0
    meas tran t_newest when v(xdut.strobe$newest_cell)=$&half fall=last from=$&t_pulse to=$&t_end
    let newest = t_newest
  end
  let to_latch = (t_latch - t_pulse) * 1e9
  let capture_wait = (t_capture - t_latch) * 1e9
  let to_newest = (newest - t_capture) * 1e9
  let latency = (newest - t_pulse) * 1e9
  echo "record $&post: pulse to latch $&to_latch ns, latch to register edge $&capture_wait ns, register edge to newest sample (cell $newest_cell) $&to_newest ns"

* Over every pulse phase the latch can be up to one decision (1 ns) later or
* earlier, and the register edge can come up to one CLK125 period plus the
* register's set-up time (under 0.3 ns at every corner) after the latch, or
* right after it.
  let latest = to_latch + 1 + 8.3 + to_newest
  let earliest = to_latch - 1 + to_newest
  if newest eq 0 or newest > t_end - 10n or t_latch < t_pulse or t_sync < t_latch or t_capture < t_latch
    let latency = 1e3
    let latest = 1e3
    let earliest = -1e3
    echo "record $&post: no clean stop or no retimed trigger in the window"
  end
  if post eq 0
    echo "post0_ns = $&latency"
    echo "post0_earliest_ns = $&earliest"
  else
    echo "post1_ns = $&latency"
    echo "post1_latest_ns = $&latest"
  end
  let post = post + 1
end
.endc
.end
