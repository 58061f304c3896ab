* Strobe bench channel: the clock receiver's loads, RUN from a controller flop, the strobe
* generator and the sample array, for the strobe and duty benches. CKA and CKB come from
* the deck's clock receiver.
* trigger latch clock gates, estimate
Ctrig_a CKA 0 20f
Ctrig_b CKB 0 20f

* RUN from a controller flop on CLK125, high for exactly 5 CLK125 periods: one
* lap and eight samples more, so that the wrap from cell 31 to cell 0 is timed
* too. RUN stays low for 13 ns, so that the clock has started and the rings have
* cleared from whatever state power-up left. A deck may set run_request later to
* keep the rings idle.
.param run_request=13n
Vctl ctl 0 {vddd}
Vreset reset_b 0 pwl(0 0 0.5n 0 0.55n {vddd})
Vrequest request 0 pwl(0 0 {run_request} 0 {run_request+50p} {vddd} {run_request+40n} {vddd}
+ {run_request+40.05n} 0)
xrun CLK125 request reset_b 0 0 ctl ctl RUN sky130_fd_sc_hd__dfrtp_1
* controller clock pin and wire, estimate
Cclk125 CLK125 0 20f

xsg CKA CKB RUN CLK125
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7 STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15 STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23 STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7 STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15 STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23 STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ VDDD 0 strobe_generator

* input at mid-range through 50 ohm, bus held at the precharge level
Vin vin_src 0 0.25
Rin vin_src VIN 50
Vbus BUS 0 0.1
xarray VIN BUS
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7 STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15 STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23 STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7 STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15 STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23 STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ VDDD 0 sample_array

