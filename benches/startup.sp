SUMAC-STROBE start-up: clock receiver and strobe generator from a supply ramp

.include $ROOT/benches/include/clock_source.sp

* Both supplies and the bias reference ramp from zero over 100 ns. The bias
* current follows the supply, as a reference on the same rail would.
Vdd VDD 0 pwl(0 0 100n {vdd})
Vddd VDDD 0 pwl(0 0 100n {vddd})
Ibias VDD ibias pwl(0 0 100n 10u)

* the clock runs from the start
Ven en 0 1
xck CKP CKN en clock_source

* skew trim at its centre, code 32
xrx CKP CKN ibias 0 0 0 0 0 VDDD CKA CKB VDD 0 clock_receiver
* trigger latch clock gates, estimate
Ctrig_a CKA 0 20f
Ctrig_b CKB 0 20f

* RUN from a controller flop on CLK125, high for exactly one lap (4 CLK125
* periods). The request moves 1.5 ns after a CKP rising edge, clear of every
* CLK125 edge. The arm comes 43.5 ns after the ramp: at ss_cold CLK125 is
* steady from about 127 ns, and the controller waits two CLK125 periods.
Vreset reset_b 0 pwl(0 0 101n 0 101.05n {vddd})
Vrequest request 0 pwl(0 0 143.5n 0 143.55n {vddd} 175.5n {vddd} 175.55n 0)
xrun CLK125 request reset_b 0 0 VDDD VDDD RUN sky130_fd_sc_hd__dfrtp_1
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

* Device bypass skips the devices whose terminals have not moved.
.options bypass=1
.control
set num_threads=1
option klu
save v(EN) v(VDDD) v(CKA) v(CKB) v(CLK125) v(RUN) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)

* The time step is held to 5 ps, a twentieth of the 100 ps clock edges, so
* that the steps resolve the chains' start.
tran 5p 192n 0 5p
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata startup.txt v(EN) v(VDDD) v(CKA) v(CKB) v(CLK125) v(RUN) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
.endc
.end
