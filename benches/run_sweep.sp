SUMAC-STROBE RUN window: arm and stop swept over the CLK125 period

.include $ROOT/benches/include/clock_source.sp

* supplies and bias
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Vhalf half 0 {vddd/2}
Ibias VDD ibias 10u

* clock, EN at 1 V because clock_source scales the legs by EN
Ven en 0 1
xck CKP CKN en clock_source

* skew trim at its centre, code 32
xrx CKP CKN ibias 0 0 0 0 0 VDDD CKA CKB VDD 0 clock_receiver
* trigger latch clock gates, estimate
Ctrig_a CKA 0 20f
Ctrig_b CKB 0 20f

* Ten arms and stops, each delay from 0.2 to 3.8 ns after a CLK125 rising edge at
* tc + 8 ns x k. The control block measures tc and runs again.
.param tc=1
Vrun RUN 0 pwl(
+ 0 0 {tc+16.2n-50p} 0 {tc+16.2n+50p} {vddd} {tc+27.8n-50p} {vddd}
+ {tc+27.8n+50p} 0 {tc+32.6n-50p} 0 {tc+32.6n+50p} {vddd} {tc+43.4n-50p} {vddd}
+ {tc+43.4n+50p} 0 {tc+49.0n-50p} 0 {tc+49.0n+50p} {vddd} {tc+67.0n-50p} {vddd}
+ {tc+67.0n+50p} 0 {tc+73.4n-50p} 0 {tc+73.4n+50p} {vddd} {tc+82.6n-50p} {vddd}
+ {tc+82.6n+50p} 0 {tc+89.8n-50p} 0 {tc+89.8n+50p} {vddd} {tc+98.2n-50p} {vddd}
+ {tc+98.2n+50p} 0 {tc+106.2n-50p} 0 {tc+106.2n+50p} {vddd} {tc+137.8n-50p} {vddd}
+ {tc+137.8n+50p} 0 {tc+146.6n-50p} 0 {tc+146.6n+50p} {vddd} {tc+153.4n-50p} {vddd}
+ {tc+153.4n+50p} 0 {tc+163.0n-50p} 0 {tc+163.0n+50p} {vddd} {tc+169.0n-50p} {vddd}
+ {tc+169.0n+50p} 0 {tc+179.4n-50p} 0 {tc+179.4n+50p} {vddd} {tc+184.6n-50p} {vddd}
+ {tc+184.6n+50p} 0 {tc+195.8n-50p} 0 {tc+195.8n+50p} {vddd} {tc+200.2n-50p} {vddd}
+ {tc+200.2n+50p} 0
+ )
* The divider is held in state 00 through the operating point in both runs, so that
* tc stays a CLK125 edge. Nothing else is set: the rings must clear themselves before
* the first arm.
.ic v(xsg.q0)=0 v(xsg.q1)=0 v(xsg.q0b)={vddd} v(xsg.q1b)={vddd}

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

* Device bypass skips the devices whose terminals have not moved. At tt it
* moved the shortest strobe by 1 ps (1.904 against 1.903 ns).
.options bypass=1
.control
set num_threads=1
option klu

* first CLK125 edge after 12 ns, the rings having cleared with RUN low. The
* run stops at the first point past that edge, which is all that the measure
* needs.
save v(CLK125) v(half)
stop when time > 12n when v(CLK125) < v(half)
tran 100p 24n
delete all
stop when v(CLK125) > v(half)
resume
delete all
meas tran clock_edge when v(CLK125)=v(half) rise=1 td=12n
alterparam tc = $&clock_edge
reset

save v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
tran 100p 232n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata sweep.txt v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
.endc
.end
