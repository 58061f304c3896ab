power: whole channel acquiring for two laps, average supply power with the bias references
.include $ROOT/spice/sumac_strobe.spice
.include $ROOT/benches/include/clock_source.sp
.include $ROOT/benches/include/adc_load.sp

* supplies and bias references
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Ibias_ck vdd ibias_ck 10u
Ibias_trig vdd ibias_trig 10u
Ibias_rd vdd ibias_rd 10u
Vpre vpre 0 0.1
Vth vth 0 0.35

Vck_en ck_en 0 {vddd}
xck ckp ckn ck_en clock_source

Vsource source 0 sin(0.25 0.135 100meg)
Rsource source vin 50

* RUN from CLK125, as the controller launches it; CLR low, readout idle
Vrun_request run_request 0 pwl(0 0 20n 0 20.1n {vddd})
xrun clk125 run_request 0 0 vddd vddd run sky130_fd_sc_hd__dfxtp_1
Vclr clr 0 0
Vrden rden 0 0
Vpre_en pre 0 0
Vaddr raddr 0 0
Vsample sample 0 0

* skew trim at its centre, code 32
xdut vin ckp ckn vth vpre ibias_ck ibias_trig ibias_rd 0 0 0 0 0 vddd run clr
+ raddr raddr raddr raddr raddr rden pre clk125 trig vout vdd vddd 0 sumac_strobe

xadc vout sample vadc vdd 0 adc_load

.save i(Vdd) i(Vddd) v(run) v(vdd) v(vddd)
.tran 0.1n 106n 0 0.5n

.control
set num_threads=1
* KLU ran this bench 1.8 times faster than the default solver at tt, with the
* same figure to 0.01%, when it still averaged 200 ns (measured side by side)
option klu
run
let run_high = 1
meas tran run_high when v(run)=0.8 rise=1
meas tran idd avg i(Vdd) from=42n to=106n
meas tran iddd avg i(Vddd) from=42n to=106n
if run_high < 32n
  let acquire_mw = -1000*(idd*v(vdd)[0] + iddd*v(vddd)[0])
  echo "acquire_mw = $&acquire_mw"
else
  echo "power: RUN did not rise before 32 ns, so the channel was not acquiring"
end
.endc
.end
