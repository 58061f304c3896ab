SUMAC-STROBE DC linearity: 4 levels sampled into every cell and read back

* Device bypass keeps the run near its CPU budget. Truncation control stays
* at its default: with trtol=40 the time steps grew too long for the strobe
* generator's flip-flops at ff_hot, and whole CLK125 cycles of strobes were
* lost in some laps. Damped trapezoidal integration stops the point-to-point
* ringing that long steps otherwise leave on VOUT.
.options bypass=1 xmu=0.4

* supplies and bias
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vpre vpre 0 0.1
Ibias_ck vdd ibias_ck 10u
Ibias_rd vdd ibias_rd 10u

* input levels through 50 ohm, stepped after the last read of each level
* Four levels, 100 mV apart over 0.1 to 0.4 V: each level costs about 4 CPU
* minutes, and five or seven kept a corner over the 20 minutes of a
* simulation.
Vsrc src 0 pwl(
+ 0 0.1 1649n 0.1 1649.1n 0.2 3281n 0.2 3281.1n 0.3 4913n 0.3
+ 4913.1n 0.4 )
Rsrc src vin 50

* Clock runs only while a level is acquired. It restarts 12 CKP periods (about
* 11 ns) before RUN rises, which keeps the divider's phase, and the clock
* receiver recovers from a restart within 2.1 ns at every corner (restart
* bench), so every register of the strobe generator has been clocked with RUN
* low before the rings start.
* EN moves 0.5 ns after a CKP rising edge, while CKP is high.
.include $ROOT/benches/include/clock_source.sp
Ven en 0 pwl(
+ 0 1 94.5n 1 94.6n 0 1662.5n 0 1662.6n 1 1726.5n 1
+ 1726.6n 0 3294.5n 0 3294.6n 1 3358.5n 1 3358.6n 0 4926.5n 0
+ 4926.6n 1 4990.5n 1 4990.6n 0 )
xck ckp ckn en clock_source

* RUN for 32 ns, so one lap of all 32 cells. D moves 1.5 ns after a CKP
* rising edge, clear of every CLK125 edge at each corner.
Vrun run_d 0 pulse(0 {vddd} 41.5n 100p 100p 31.9n 1632n)
xrun clk125 run_d 0 0 vddd vddd run sky130_fd_sc_hd__dfxtp_1

* Read sequence, one slot of 48 ns a read, as the controller drives it: address
* and PRE in the first 8 ns, SAMPLE from 8 ns, RDEN from 12 ns (a falling
* CLK125 edge), SAMPLE falling at 40 ns and RDEN at 44 ns. The sources ramp in
* 1 ns and the kit inverters sharpen them, which saves time steps at each edge.
* Reads are gated off in the two acquisition slots of each level, so the
* address counter keeps running and each level starts two cells further on.
Vwindow window 0 pulse(0 1 113.7n 0.6n 0.6n 1535.4n 1632n)
Vpre_slot pre_slot 0 pulse(0 {vddd} 18.5n 1n 1n 7n 48n)
Vrden_slot rden_slot 0 pulse(0 {vddd} 30.5n 1n 1n 31n 48n)
Vsample_slot sample_slot 0 pulse(0 {vddd} 26.5n 1n 1n 31n 48n)
Bpre preb 0 v = {vddd} - v(pre_slot) * v(window)
Brden rdenb 0 v = {vddd} - v(rden_slot) * v(window)
Bsample sampleb 0 v = {vddd} - v(sample_slot) * v(window)
Vaddr0 addrb0 0 pulse({vddd} 0 66.5n 1n 1n 47n 96n)
Vaddr1 addrb1 0 pulse({vddd} 0 114.5n 1n 1n 95n 192n)
Vaddr2 addrb2 0 pulse({vddd} 0 210.5n 1n 1n 191n 384n)
Vaddr3 addrb3 0 pulse({vddd} 0 402.5n 1n 1n 383n 768n)
Vaddr4 addrb4 0 pulse({vddd} 0 786.5n 1n 1n 767n 1536n)

* controller drivers
xipre preb 0 0 vddd vddd pre sky130_fd_sc_hd__inv_2
xirden rdenb 0 0 vddd vddd rden sky130_fd_sc_hd__inv_2
xisample sampleb 0 0 vddd vddd sample sky130_fd_sc_hd__inv_2
xia0 addrb0 0 0 vddd vddd raddr0 sky130_fd_sc_hd__inv_2
xia1 addrb1 0 0 vddd vddd raddr1 sky130_fd_sc_hd__inv_2
xia2 addrb2 0 0 vddd vddd raddr2 sky130_fd_sc_hd__inv_2
xia3 addrb3 0 0 vddd vddd raddr3 sky130_fd_sc_hd__inv_2
xia4 addrb4 0 0 vddd vddd raddr4 sky130_fd_sc_hd__inv_2

* channel blocks
* skew trim at its centre, code 32
xclock ckp ckn ibias_ck 0 0 0 0 0 vddd cka ckb vdd 0 clock_receiver

xstrobe cka ckb run clk125
+ strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7
+ strobe8 strobe9 strobe10 strobe11 strobe12 strobe13 strobe14 strobe15
+ strobe16 strobe17 strobe18 strobe19 strobe20 strobe21 strobe22 strobe23
+ strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31
+ strobeb0 strobeb1 strobeb2 strobeb3 strobeb4 strobeb5 strobeb6 strobeb7
+ strobeb8 strobeb9 strobeb10 strobeb11 strobeb12 strobeb13 strobeb14 strobeb15
+ strobeb16 strobeb17 strobeb18 strobeb19 strobeb20 strobeb21 strobeb22 strobeb23
+ strobeb24 strobeb25 strobeb26 strobeb27 strobeb28 strobeb29 strobeb30 strobeb31
+ vddd 0 strobe_generator

xarr vin bus
+ strobe0 strobe1 strobe2 strobe3 strobe4 strobe5 strobe6 strobe7
+ strobe8 strobe9 strobe10 strobe11 strobe12 strobe13 strobe14 strobe15
+ strobe16 strobe17 strobe18 strobe19 strobe20 strobe21 strobe22 strobe23
+ strobe24 strobe25 strobe26 strobe27 strobe28 strobe29 strobe30 strobe31
+ strobeb0 strobeb1 strobeb2 strobeb3 strobeb4 strobeb5 strobeb6 strobeb7
+ strobeb8 strobeb9 strobeb10 strobeb11 strobeb12 strobeb13 strobeb14 strobeb15
+ strobeb16 strobeb17 strobeb18 strobeb19 strobeb20 strobeb21 strobeb22 strobeb23
+ strobeb24 strobeb25 strobeb26 strobeb27 strobeb28 strobeb29 strobeb30 strobeb31
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7
+ rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23
+ rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ vddd 0 sample_array

xro bus vpre pre rden raddr0 raddr1 raddr2 raddr3 raddr4
+ rsel0 rsel1 rsel2 rsel3 rsel4 rsel5 rsel6 rsel7
+ rsel8 rsel9 rsel10 rsel11 rsel12 rsel13 rsel14 rsel15
+ rsel16 rsel17 rsel18 rsel19 rsel20 rsel21 rsel22 rsel23
+ rsel24 rsel25 rsel26 rsel27 rsel28 rsel29 rsel30 rsel31
+ ibias_rd vout vdd 0 readout

.include $ROOT/benches/include/adc_load.sp
xadc vout sample vadc vdd 0 adc_load

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(src) v(vout) v(vadc) v(sample) v(raddr0) v(raddr1) v(raddr2) v(raddr3) v(raddr4)

* While EN is low the phase generator inside the clock source keeps ticking,
* and its edges alone would force about ten time steps a nanosecond through
* the readout. Each time the clock is parked we hold the phase low until the
* next level starts, where it resumes on the same 2 ns grid.
stop when time > 94.8n
tran 4n 6548n
delete all
alter @v.xck.vphase[pulse] = [ 0 1 1662n 100p 100p 0.9n 2n ]
stop when time > 1726.8n
resume
delete all
alter @v.xck.vphase[pulse] = [ 0 1 3294n 100p 100p 0.9n 2n ]
stop when time > 3358.8n
resume
delete all
alter @v.xck.vphase[pulse] = [ 0 1 4926n 100p 100p 0.9n 2n ]
stop when time > 4990.8n
resume
delete all
alter @v.xck.vphase[pulse] = [ 0 1 22848n 100p 100p 0.9n 2n ]
resume
wrdata inl.dat v(src) v(vout) v(vadc) v(sample) v(raddr0) v(raddr1) v(raddr2) v(raddr3) v(raddr4)
.endc
.end
