record: whole channel records a 100 MHz sine and a self-triggered pulse, read back by the controller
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
* runs on CLK125. During each readout the 500 MHz clock is parked and a bench
* 125 MHz clock takes over the controller, because the rings and the trigger
* are idle then and a running clock costs about 3 CPU seconds a nanosecond.
* The handovers fall inside the first read, and the bench clock's first edge
* comes 8 to 20 ns after the last CLK125 edge, so no controller cycle is short.
* RDEN is registered on falling edges. The first handover comes while CLK125
* is low, and the second about 20 ns after the stop, in the third cycle of the
* first read, where RDEN stays high, so a falling edge made by the switch
* cannot move it.
* EN moves while CKP is high. The controller's bench inputs switch in 1 ps,
* so that their crossings sit on breakpoints and a rejected time step never
* moves an event back in time under the co-simulation.
Vck_en ck_en 0 pwl(0 {vddd} 100.5n {vddd} 100.6n 0 1640.5n 0 1640.6n {vddd} 1740.5n {vddd} 1740.6n 0)
xck ckp ckn ck_en clock_source
Vbench_raw bench_raw 0 pulse(0 {vddd} 0 1p 1p 4n 8n)
Bbench bench_clk 0 V = v(bench_raw)*(u(time - 110n)*u(1646n - time) + u(time - 1750n))
Vselect clock_select 0 pwl(0 0 100n 0 100.001n {vddd} 1650n {vddd} 1650.001n 0 1740n 0 1740.001n {vddd})

* Input through 50 ohm: the sine until the first record has stopped, then the
* 0.1 V baseline with one pulse of 2.1 ns at half height and 0.5 ns edges. The
* pulse starts at 1700 ns, a fixed phase of the clock. scripts/record_score.py
* holds the same stimulus. The baseline during readout also keeps the trigger's
* front end, which runs through readout, from setting the time steps.
Vsine sine 0 sin(0.25 0.135 100meg)
Vpulse pulse 0 pulse(0 0.25 1700n 0.5n 0.5n 1.6n 10u)
Bsource source 0 V = time < 100.5n ? v(sine) : 0.1 + v(pulse)
Rsource source vin 50

* Controller stimulus: reset, a forced stop for the sine record, and an arm for
* the pulse record with POST = 1.
Vrst_n rst_n 0 pwl(0 0 30n 0 30.001n {vddd})
Varm arm 0 pwl(0 0 40n 0 40.001n {vddd} 52n {vddd} 52.001n 0 1652n 0 1652.001n {vddd} 1664n {vddd} 1664.001n 0)
Vforce force 0 pwl(0 0 40n 0 40.001n {vddd} 120n {vddd} 120.001n 0)
Vpost1 post1 0 0
Vpost0 post0 0 {vddd}

xctl clk125 bench_clk clock_select trig rst_n arm force post1 post0 run clr pre rden sample
+ raddr4 raddr3 raddr2 raddr1 raddr0 busy vddd 0 controller

xdut vin ckp ckn vth vpre ibias_ck ibias_trig ibias_rd run clr
+ raddr0 raddr1 raddr2 raddr3 raddr4 rden pre clk125 trig vout vdd vddd 0 sumac_strobe

xadc vout sample vadc vdd 0 adc_load

.save v(sample) v(vadc)

.control
set num_threads=1

* The phase generator of the parked clock source would still force time
* steps at each of its edges, so it is held low while parked and restarted
* on the same 2 ns grid.
stop when time > 100.7n
tran 0.1n 3290n 0 1n
delete all
alter @v.xck.vphase[pulse] = [ 0 1 100u 100p 100p 0.9n 2n ]
stop when time > 1639n
resume
delete all
alter @v.xck.vphase[pulse] = [ 0 1 1640n 100p 100p 0.9n 2n ]
stop when time > 1740.7n
resume
delete all
alter @v.xck.vphase[pulse] = [ 0 1 100u 100p 100p 0.9n 2n ]
resume

wrdata record_wave.txt v(sample) v(vadc)
.endc
.end
