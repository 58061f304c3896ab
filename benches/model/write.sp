model_write: clock receiver and strobe generator writing a ramp and two DC levels into the sample array

.include $ROOT/benches/include/clock_source.sp

* supplies and bias
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Ibias VDD ibias 10u

* clock, EN at 1 V because clock_source scales the legs by EN
Ven en 0 1
xck CKP CKN en clock_source

* skew trim at its centre, code 32
xrx CKP CKN ibias 0 0 0 0 0 VDDD CKA CKB VDD 0 clock_receiver

* The trigger loads VIN with its first pair and the clock with its latches. Its
* threshold is the record bench's, and CLR holds its latch clear.
Vth vth 0 0.2
Ibias_trig VDD ibias_trig 10u
xtrig VIN vth CKA CKB VDDD ibias_trig trig_latch VDD 0 trigger

* Three bursts of RUN, one lap each, with one CLK125 period between them, from a
* controller flop on CLK125. RUN stays low for 13 ns first, so that the clock
* has started and the rings have cleared.
Vctl ctl 0 {vddd}
Vreset reset_b 0 pwl(0 0 0.5n 0 0.55n {vddd})
Vrequest request 0 pwl(0 0 13n 0 13.05n {vddd} 45n {vddd} 45.05n 0 53n 0 53.05n {vddd}
+ 85n {vddd} 85.05n 0 93n 0 93.05n {vddd} 125n {vddd} 125.05n 0)
xrun CLK125 request reset_b 0 0 ctl ctl RUN sky130_fd_sc_hd__dfrtp_1
* controller clock pin and wire, estimate
Cclk125 CLK125 0 20f

* The divider is held in state 00 through the operating point, as in the RUN sweep,
* so that RUN rises near 21 ns and the ramp spans the first burst. A .nodeset alone
* let the extracted generator settle in state 01, which arms 6 ns earlier, before
* the ramp starts.
.ic v(xsg.q0)=0 v(xsg.q1)=0 v(xsg.q0b)={vddd} v(xsg.q1b)={vddd}

xsg CKA CKB RUN CLK125
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7
+ STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15
+ STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23
+ STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7
+ STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15
+ STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23
+ STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ VDDD 0 strobe_generator

* Input through 50 ohm: a ramp from 0.1 to 0.4 V over the first burst, whose
* held values give the sampling instant, then 0.1 and 0.4 V. Each step falls in
* the gap between two bursts, while no cell tracks.
Vin vin_src 0 pwl(0 0.1 24n 0.1 62n 0.4 62.5n 0.4 62.6n 0.1 102.5n 0.1 102.6n 0.4)
Rin vin_src VIN 50
Vbus BUS 0 0.1
xarray VIN BUS
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7
+ STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15
+ STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23
+ STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7
+ STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15
+ STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23
+ STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0
+ VDDD 0 sample_array

.options bypass=1
.control
set num_threads=1
option klu
save v(CLK125) v(RUN) v(VDDD) v(VIN) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31) @HOLD_SAVES@
* 40 ps steps keep the interpolated crossings within 0.3 ps rms
tran 40p 143n 12n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata model_write.txt v(CLK125) v(RUN) v(VDDD) v(VIN) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31) @HOLD_SAVES@
.endc
.end
