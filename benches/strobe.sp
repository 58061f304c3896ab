SUMAC-STROBE strobe timing: clock receiver and strobe generator into the sample array, a lap and one CLK125 period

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
.include $ROOT/benches/include/strobe_channel.sp

* Device bypass skips the devices whose terminals have not moved. In two
* samples at ss_cold it moved the sample-interval spread by under 0.02 ps.
.options bypass=1
.control
set num_threads=1
option klu
save v(CLK125) v(RUN) v(VDDD) vdd#branch vddd#branch v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
* 40 ps steps keep the interpolated crossings within 0.3 ps rms
tran 40p 70n 12n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata strobe.txt v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)

* supply currents over four CLK125 periods of the record
let receiver = -i(Vdd) * 1e3
let generator = -i(Vddd) * 1e3
meas tran receiver_ma avg receiver from=28n to=60n
meas tran generator_ma avg generator from=28n to=60n
.endc
.end
