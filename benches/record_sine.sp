record_sine: whole channel records a 100 MHz sine on a forced stop, read back by the controller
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

* Clocks. The 500 MHz clock runs while the channel acquires and the controller
* runs on CLK125. During the readout the 500 MHz clock is parked and a bench
* 125 MHz clock takes over the controller, because the rings and the trigger
* are idle then and a running clock costs several CPU seconds a nanosecond.
* The arm is registered on the CLK125 edge at 20.5 ns and the forced stop on
* the one at 60.5 ns. The handover comes 16 ns later, inside the first read
* and while CLK125 is low, and the bench clock's first edge 12 ns after that.
* EN moves while CKP is high. The controller's bench inputs switch in 1 ps,
* so that their crossings sit on breakpoints and a rejected time step never
* moves an event back in time under the co-simulation.
Vck_en ck_en 0 pwl(0 {vddd} 76.5n {vddd} 76.6n 0)
xck ckp ckn ck_en clock_source
* The bench clock is digital: a 125 MHz clock that the record bench writes
* into bench_clock.txt (rising at 0, 8, 16 ns and so on), let through from
* 86 ns, inside a low half of it.
abench_raw [bench_raw] bench_clock
.model bench_clock d_source(input_file="bench_clock.txt")
Vbench_on bench_on_level 0 pwl(0 0 86n 0 86.001n {vddd})
abench_on [bench_on_level] [bench_on] bench_on_bridge
.model bench_on_bridge adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=1p fall_delay=1p)
abench_gate [bench_raw bench_on] bench_clk bench_gate
.model bench_gate d_and(rise_delay=1p fall_delay=1p)
Vselect clock_select 0 pwl(0 0 76n 0 76.001n {vddd})

* Input through 50 ohm: the sine until the record has stopped, then the 0.1 V
* baseline, which keeps the trigger's front end from setting the time steps
* during the readout. scripts/record_score.py holds the same stimulus.
Vsine sine 0 sin(0.25 0.135 100meg)
Bsource source 0 V = time < 76.5n ? v(sine) : 0.1
Rsource source vin 50

* controller: reset, then an arm with a forced stop at POST = 1
Vrst_n rst_n 0 pwl(0 0 6n 0 6.001n {vddd})
Varm arm 0 pwl(0 0 16n 0 16.001n {vddd} 28n {vddd} 28.001n 0)
Vforce force 0 pwl(0 0 16n 0 16.001n {vddd} 96n {vddd} 96.001n 0)
Vpost1 post1 0 0
Vpost0 post0 0 {vddd}

xctl clk125 bench_clk clock_select trig rst_n arm force post1 post0 run clr pre rden sample
+ raddr4 raddr3 raddr2 raddr1 raddr0 busy vddd 0 controller

xdut vin ckp ckn vth vpre ibias_ck ibias_trig ibias_rd run clr
+ raddr0 raddr1 raddr2 raddr3 raddr4 rden pre clk125 trig vout vdd vddd 0 sumac_strobe

xadc vout sample vadc vdd 0 adc_load

.save v(sample) v(vadc)

* Device bypass skips the devices whose terminals have not moved, most of the
* channel during readout. At tt it took a third off the record and a fifth off
* the latency bench (Design notes, CI time).
.options bypass=1
.control
set num_threads=1

* KLU ran this deck about twice as fast as the default solver, in the
* acquisition and in the readout (Design notes, Record bench as two simulations).
option klu
* ngspice lowers trtol from 7 to 1 for the whole circuit once there is an
* XSPICE device (the controller). We set it back to 7, which takes a third
* off the run time. Against trtol 1 it moved the record errors at tt by under
* 0.07 mV (Design notes, Record bench as two simulations).
set xtrtol=7

* The phase generator of the parked clock source would still force time
* steps at each of its edges, so it is held low while parked.
stop when time > 76.7n
tran 0.1n 1620n 0 1n
delete all
alter @v.xck.vphase[pulse] = [ 0 1 100u 100p 100p 0.9n 2n ]
resume

wrdata record_sine.txt v(sample) v(vadc)
.endc
.end
