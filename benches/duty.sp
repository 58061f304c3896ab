SUMAC-STROBE duty-cycle case: strobe timing with a 51/49 % host clock and the trim found for it

.include $ROOT/benches/include/clock_source.sp

* supplies and bias
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Ibias VDD ibias 10u

* Host clock whose CKP is high 20 ps longer than CKN, the edge of the duty-cycle range in
* the datasheet. EN at 1 V because clock_source scales the legs by EN.
Ven en 0 1
xck CKP CKN en clock_source high=20p

* Trim code from the controller's register, static through a run. The search below sets
* it between runs, as the host does through the controller's calibration request.
.param code=32
Vtrim0 trim0 0 {vddd*(code - 2*floor(code/2))}
Vtrim1 trim1 0 {vddd*(floor(code/2) - 2*floor(code/4))}
Vtrim2 trim2 0 {vddd*(floor(code/4) - 2*floor(code/8))}
Vtrim3 trim3 0 {vddd*(floor(code/8) - 2*floor(code/16))}
Vtrim4 trim4 0 {vddd*(floor(code/16) - 2*floor(code/32))}
Vtrim5 trim5 0 {vddd*floor(code/32)}

xrx CKP CKN ibias trim0 trim1 trim2 trim3 trim4 trim5 CKA CKB VDD 0 clock_receiver
* trigger latch clock gates, estimate
Ctrig_a CKA 0 20f
Ctrig_b CKB 0 20f

* RUN from a controller flop on CLK125, high for exactly 5 CLK125 periods: one
* lap and eight samples more, so that the wrap from cell 31 to cell 0 is timed
* too. RUN stays low for 13 ns, so that the clock has started and the rings have
* cleared from whatever state power-up left.
Vctl ctl 0 {vddd}
Vreset reset_b 0 pwl(0 0 0.5n 0 0.55n {vddd})
Vrequest request 0 pwl(0 0 13n 0 13.05n {vddd} 53n {vddd} 53.05n 0)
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

* Device bypass skips the devices whose terminals have not moved. In two
* samples at ss_cold it moved the sample-interval spread by under 0.02 ps.
.options bypass=1
.control
set num_threads=1
option klu
let half = 0.5*vdd

* Trim search: the even/odd skew at CKA and CKB over the last two periods before the
* rings start, at the centre code and eight codes up, then the code that cancels it.
let codes = vector(2)
let skews = vector(2)
let codes[0] = 32
let codes[1] = 40
let index = 0
while index < 2
  alterparam code = $&codes[$&index]
  reset
  save v(CKA) v(CKB)
  tran 20p 12n
  meas tran cka_first when v(CKA)=$&half rise=1 td=8n
  meas tran ckb_first when v(CKB)=$&half rise=1 td=$&cka_first
  meas tran cka_second when v(CKA)=$&half rise=1 td=$&ckb_first
  meas tran ckb_second when v(CKB)=$&half rise=1 td=$&cka_second
  let skews[index] = 0.5e12*(ckb_first - cka_first + ckb_second - cka_second) - 1000
  let index = index + 1
end
let trim_step_ps = (skews[1] - skews[0])/8
let found = floor(32 - skews[0]/trim_step_ps + 0.5)
if found < 0
  let found = 0
end
if found > 63
  let found = 63
end
let skew_centre_ps = skews[0]
let trim_code = found
echo "skew_centre_ps = $&skew_centre_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_code = $&trim_code"

* the record with the trim found
alterparam code = $&found
reset
save v(CLK125) v(RUN) v(VDDD) v(CKA) v(CKB) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
* 40 ps steps keep the interpolated crossings within 0.3 ps rms
tran 40p 70n 8n
meas tran cka_first when v(CKA)=$&half rise=1 td=8n
meas tran ckb_first when v(CKB)=$&half rise=1 td=$&cka_first
meas tran cka_second when v(CKA)=$&half rise=1 td=$&ckb_first
meas tran ckb_second when v(CKB)=$&half rise=1 td=$&cka_second
let skew_trimmed_ps = 0.5e12*(ckb_first - cka_first + ckb_second - cka_second) - 1000
echo "skew_trimmed_ps = $&skew_trimmed_ps"
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata strobe.txt v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
.endc
.end
