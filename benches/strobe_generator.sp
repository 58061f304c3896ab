SUMAC-STROBE strobe generator alone: its taps loaded by the array's track switches, a lap and one CLK125 period

* supply
Vdd VDDD 0 {vdd}
Vhalf half 0 {vdd/2}

* Two complementary 500 MHz phases through 50 ohm into kit inverter pairs, which
* give CKA and CKB real edges in place of the clock receiver.
Vphase_a phase_a_src 0 pulse(0 {vdd} 0 100p 100p 900p 2n)
Vphase_b phase_b_src 0 pulse({vdd} 0 0 100p 100p 900p 2n)
Rphase_a phase_a_src phase_a 50
Rphase_b phase_b_src phase_b 50
xa1 phase_a 0 0 VDDD VDDD cka_b sky130_fd_sc_hd__inv_2
xa2 cka_b 0 0 VDDD VDDD CKA sky130_fd_sc_hd__inv_8
xb1 phase_b 0 0 VDDD VDDD ckb_b sky130_fd_sc_hd__inv_2
xb2 ckb_b 0 0 VDDD VDDD CKB sky130_fd_sc_hd__inv_8

* RUN from a controller flop on CLK125, high for 5 CLK125 periods, as in the
* channel's strobe bench: a lap and eight samples, with the wrap to cell 0
Vctl ctl 0 {vdd}
Vreset reset_b 0 pwl(0 0 0.5n 0 0.55n {vdd})
Vrequest request 0 pwl(0 0 13n 0 13.05n {vdd} 53n {vdd} 53.05n 0)
xrun CLK125 request reset_b 0 0 ctl ctl RUN sky130_fd_sc_hd__dfrtp_1
* controller clock pin and wire, estimate
Cclk125 CLK125 0 20f

xsg CKA CKB RUN CLK125
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7 STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15 STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23 STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7 STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15 STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23 STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ VDDD 0 strobe_generator

* each tap into a track switch of the array's size, at mid-range input
Vin vin_src 0 0.25
Rin vin_src VIN 50
.subckt track_switch VIN STROBE STROBEB VDD VSS
XMN VIN STROBE VIN VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMP VIN STROBEB VIN VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends track_switch
xt0 VIN STROBE0 STROBEB0 VDDD 0 track_switch
xt1 VIN STROBE1 STROBEB1 VDDD 0 track_switch
xt2 VIN STROBE2 STROBEB2 VDDD 0 track_switch
xt3 VIN STROBE3 STROBEB3 VDDD 0 track_switch
xt4 VIN STROBE4 STROBEB4 VDDD 0 track_switch
xt5 VIN STROBE5 STROBEB5 VDDD 0 track_switch
xt6 VIN STROBE6 STROBEB6 VDDD 0 track_switch
xt7 VIN STROBE7 STROBEB7 VDDD 0 track_switch
xt8 VIN STROBE8 STROBEB8 VDDD 0 track_switch
xt9 VIN STROBE9 STROBEB9 VDDD 0 track_switch
xt10 VIN STROBE10 STROBEB10 VDDD 0 track_switch
xt11 VIN STROBE11 STROBEB11 VDDD 0 track_switch
xt12 VIN STROBE12 STROBEB12 VDDD 0 track_switch
xt13 VIN STROBE13 STROBEB13 VDDD 0 track_switch
xt14 VIN STROBE14 STROBEB14 VDDD 0 track_switch
xt15 VIN STROBE15 STROBEB15 VDDD 0 track_switch
xt16 VIN STROBE16 STROBEB16 VDDD 0 track_switch
xt17 VIN STROBE17 STROBEB17 VDDD 0 track_switch
xt18 VIN STROBE18 STROBEB18 VDDD 0 track_switch
xt19 VIN STROBE19 STROBEB19 VDDD 0 track_switch
xt20 VIN STROBE20 STROBEB20 VDDD 0 track_switch
xt21 VIN STROBE21 STROBEB21 VDDD 0 track_switch
xt22 VIN STROBE22 STROBEB22 VDDD 0 track_switch
xt23 VIN STROBE23 STROBEB23 VDDD 0 track_switch
xt24 VIN STROBE24 STROBEB24 VDDD 0 track_switch
xt25 VIN STROBE25 STROBEB25 VDDD 0 track_switch
xt26 VIN STROBE26 STROBEB26 VDDD 0 track_switch
xt27 VIN STROBE27 STROBEB27 VDDD 0 track_switch
xt28 VIN STROBE28 STROBEB28 VDDD 0 track_switch
xt29 VIN STROBE29 STROBEB29 VDDD 0 track_switch
xt30 VIN STROBE30 STROBEB30 VDDD 0 track_switch
xt31 VIN STROBE31 STROBEB31 VDDD 0 track_switch

.control
set num_threads=1
option klu
save v(CLK125) v(RUN) v(VDDD) v(half) vdd#branch v(xsg.xa0_db) v(xsg.xa1_db) v(xsg.cka_p) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)
* 40 ps steps keep the interpolated crossings within 0.3 ps rms
tran 40p 70n 12n
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata strobe.txt v(CLK125) v(RUN) v(VDDD) v(STROBE0) v(STROBE1) v(STROBE2) v(STROBE3) v(STROBE4) v(STROBE5) v(STROBE6) v(STROBE7) v(STROBE8) v(STROBE9) v(STROBE10) v(STROBE11) v(STROBE12) v(STROBE13) v(STROBE14) v(STROBE15) v(STROBE16) v(STROBE17) v(STROBE18) v(STROBE19) v(STROBE20) v(STROBE21) v(STROBE22) v(STROBE23) v(STROBE24) v(STROBE25) v(STROBE26) v(STROBE27) v(STROBE28) v(STROBE29) v(STROBE30) v(STROBE31)

* supply current over four CLK125 periods of the record, clock drivers included
let supply = -i(Vdd) * 1e3
meas tran supply_ma avg supply from=28n to=60n

* Set-up of the pointer at A0 after the wrap from A15, across the row, against a
* link from A0 to A1: from A0's (A1's) DB falling to the CK edge that takes it.
* The wire's resistance is not extracted and adds a few ps by hand.
meas tran wrap_arrival when v(xsg.xa0_db)=v(half) fall=2
meas tran wrap_edge when v(xsg.cka_p)=v(half) rise=1 td=$&wrap_arrival
meas tran link_arrival when v(xsg.xa1_db)=v(half) fall=1
meas tran link_edge when v(xsg.cka_p)=v(half) rise=1 td=$&link_arrival
let wrap_setup_ns = (wrap_edge - wrap_arrival) * 1e9
let link_setup_ns = (link_edge - link_arrival) * 1e9
print wrap_setup_ns link_setup_ns
.endc
.end
