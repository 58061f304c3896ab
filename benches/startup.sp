SUMAC-STROBE start-up: clock receiver and strobe generator from a supply ramp and after a clock stop

.include $ROOT/benches/include/clock_source.sp

* Both supplies and the bias reference ramp from zero over 100 ns. The bias
* current follows the supply, as a reference on the same rail would.
Vdd VDD 0 pwl(0 0 100n {vdd})
Vddd VDDD 0 pwl(0 0 100n {vddd})
Ibias VDD ibias pwl(0 0 100n 10u)

* The clock runs from the start, stops for 100 ns and restarts on the same
* 2 ns grid. EN moves 0.5 ns after a CKP rising edge, while CKP is high.
Ven en 0 pwl(0 1 170.5n 1 170.6n 0 270.5n 0 270.6n 1)
xck CKP CKN en clock_source

xrx CKP CKN ibias CKA CKB VDD 0 clock_receiver
* trigger latch clock gates, estimate
Ctrig_a CKA 0 20f
Ctrig_b CKB 0 20f

* RUN from a controller flop on CLK125, high for exactly one lap (4 CLK125
* periods) after each start. The request moves 1.5 ns after a CKP rising edge,
* clear of every CLK125 edge. Both arms come about 11 ns after the start, as
* early as the record bench arms after its clock restart.
Vreset reset_b 0 pwl(0 0 101n 0 101.05n {vddd})
Vrequest request 0 pwl(0 0 111.5n 0 111.55n {vddd} 143.5n {vddd} 143.55n 0
+ 281.5n 0 281.55n {vddd} 313.5n {vddd} 313.55n 0)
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

* While the clock is parked its phase generator still forces time steps, so
* the phase is held low until the restart, on the same 2 ns grid. The time
* step may then grow past 0.1 ns, up to a fiftieth of the run, and is held to
* 0.1 ns again from 5 ns before the restart.
stop when time > 170.8n
tran 0.1n 334n
delete all
alter @v.xck.vphase[pulse] = [ 0 1 270n 100p 100p 0.9n 2n ]
set nostepsizelimit
stop when time > 265n
resume
delete all
unset nostepsizelimit
resume
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata startup.txt v(EN) v(VDDD) v(CKA) v(CKB) v(CLK125) v(RUN) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
.endc
.end
