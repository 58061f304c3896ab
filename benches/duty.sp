SUMAC-STROBE duty-cycle case: strobe timing with a skewed host clock and the trim found for it

.include $ROOT/benches/include/clock_source.sp

* supplies and bias
Vdd VDD 0 {vdd}
Vddd VDDD 0 {vddd}
Ibias VDD ibias 10u

* Host clock whose CKP is high longer than half the period by host_high (20 ps is a
* 51/49 % clock). EN at 1 V because clock_source scales the legs by EN.
.param host_high=20p
Ven en 0 1
xck CKP CKN en clock_source high={host_high}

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
.include $ROOT/benches/include/strobe_channel.sp

* Device bypass skips the devices whose terminals have not moved. In two
* samples at ss_cold it moved the sample-interval spread by under 0.02 ps.
.options bypass=1
.control
set num_threads=1
option klu

* Trim search: the even/odd skew at CKA and CKB over two periods from 24 ns, with the
* rings idle, at the centre code and eight codes towards the correction, then the
* nearest code to the one that cancels it. The receiver's coupling networks are still
* settling before 20 ns, where the record's strobes run. The second code is on the
* correction's side because the step is least even across the centre, where every bit
* changes.
alterparam run_request = 100n
alterparam code = 32
reset
save v(VDD) v(CKA) v(CKB)
tran 20p 28n
let half = 0.5*v(VDD)[0]
meas tran cka_first when v(CKA)=$&half rise=1 td=24n
meas tran ckb_first when v(CKB)=$&half rise=1 td=$&cka_first
meas tran cka_second when v(CKA)=$&half rise=1 td=$&ckb_first
meas tran ckb_second when v(CKB)=$&half rise=1 td=$&cka_second
let skew = 0.5e12*(ckb_first - cka_first + ckb_second - cka_second) - 1000
set skew_centre = "$&skew"
let probe = 40
if skew > 0
  let probe = 24
end
set probe_code = "$&probe"
alterparam code = $probe_code
reset
save v(VDD) v(CKA) v(CKB)
tran 20p 28n
let half = 0.5*v(VDD)[0]
meas tran cka_first when v(CKA)=$&half rise=1 td=24n
meas tran ckb_first when v(CKB)=$&half rise=1 td=$&cka_first
meas tran cka_second when v(CKA)=$&half rise=1 td=$&ckb_first
meas tran ckb_second when v(CKB)=$&half rise=1 td=$&cka_second
let skew = 0.5e12*(ckb_first - cka_first + ckb_second - cka_second) - 1000
let skew_centre_ps = $skew_centre
let trim_step_ps = (skew - skew_centre_ps)/($probe_code - 32)
let found = floor(32 - skew_centre_ps/trim_step_ps + 0.5)
if found < 0
  let found = 0
end
if found > 63
  let found = 63
end
echo "skew_centre_ps = $&skew_centre_ps"
echo "trim_step_ps = $&trim_step_ps"
echo "trim_code = $&found"
set found_code = "$&found"

* the record with the trim found
alterparam run_request = 13n
alterparam code = $found_code
reset
save v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
* 40 ps steps keep the interpolated crossings within 0.3 ps rms
tran 40p 70n 12n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata strobe.txt v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
.endc
.end
