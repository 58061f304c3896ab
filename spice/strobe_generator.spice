* SUMAC-STROBE strobe generator, two 16-stage shift rings on CKA and CKB
* LVS schematic of layout/strobe_generator.py: wire loads come from extraction.

.subckt strobe_flop DB CK CKN Q QB VDD VSS
* master, clocked inverter in, transparent while CK is low
* strong enough for the RUN setup at ss_cold
XMIP1 mi1 DB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP2 m1 CK mi1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN2 m1 CKN mi2 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN1 mi2 DB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* charges QB through the gate, 7 mV sigma
XMFP m2 m1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMFN m2 m1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper, minimum
XMKP1 mk1 m2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP2 m1 CKN mk1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN2 m1 CK mk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN1 mk2 m2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slave, opens on the rising edge of CK
* sampling edge, 7 mV sigma
XSTP m2 CKN QB VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* off the sampling edge, short for the strobe's rise at ss_cold
XSTN m2 CK QB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* off the sampling edge
XSFP Q QB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XSFN Q QB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* keeper, minimum
XSKP1 sk1 Q VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKP2 QB CK sk1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKN2 QB CKN sk2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSKN1 sk2 Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends strobe_flop

* DB = not((P or I) and RUN)
.subckt strobe_gate P I RUN DB VDD VSS
* series pair, twice minimum
XGNR DB RUN gn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNP gn P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGNI gn I VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPR DB RUN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPP DB P gp VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XGPI gp I VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends strobe_gate

.subckt strobe_stage P I RUN CK CKN Q STROBE STROBEB L VDD VSS
xgate P I RUN db VDD VSS strobe_gate
xflop db CK CKN Q qb VDD VSS strobe_flop
* tap driver, falls fast and rises slowly
* sampling edge, 7 mV sigma
XTN STROBE qb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* high at least 1.8 ns at ss_cold, extracted
XTP STROBE qb VDD VDD sky130_fd_pr__pfet_01v8 w=3.1 l=0.15 ad=0.899 as=0.899 pd=6.78 ps=6.78
* fast rise
XBP STROBEB Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slow fall
XBN STROBEB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* equal stage loads, a dummy gate pair on L
XLN VSS L VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLP VDD L VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends strobe_stage

.subckt strobe_generator CKA CKB RUN CLK125
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7 STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15
+ STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23 STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7 STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15
+ STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23 STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ VDD VSS

* clock buffers, one pair a ring, each from its own phase
* sampling edge, sized for about 200 fF; the drawn spines and their stages load
* each buffer with about 390 fF (Design notes, The drawn strobe generator)
XCA1N cka_n CKA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCA1P cka_n CKA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCA2N cka_p cka_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCA2P cka_p cka_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCB1N ckb_n CKB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCB1P ckb_n CKB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCB2N ckb_p ckb_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2P ckb_p ckb_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ring A, even cells; each stage but A0 loads its own Q with its dummy pair,
* where A0 drives B0
xa0 qa15 inject runa cka_p cka_n qa0 STROBE0 STROBEB0 VSS VDD VSS strobe_stage
xa1 qa0 VSS runa cka_p cka_n qa1 STROBE2 STROBEB2 qa1 VDD VSS strobe_stage
xa2 qa1 VSS runa cka_p cka_n qa2 STROBE4 STROBEB4 qa2 VDD VSS strobe_stage
xa3 qa2 VSS runa cka_p cka_n qa3 STROBE6 STROBEB6 qa3 VDD VSS strobe_stage
xa4 qa3 VSS runa cka_p cka_n qa4 STROBE8 STROBEB8 qa4 VDD VSS strobe_stage
xa5 qa4 VSS runa cka_p cka_n qa5 STROBE10 STROBEB10 qa5 VDD VSS strobe_stage
xa6 qa5 VSS runa cka_p cka_n qa6 STROBE12 STROBEB12 qa6 VDD VSS strobe_stage
xa7 qa6 VSS runa cka_p cka_n qa7 STROBE14 STROBEB14 qa7 VDD VSS strobe_stage
xa8 qa7 VSS runa cka_p cka_n qa8 STROBE16 STROBEB16 qa8 VDD VSS strobe_stage
xa9 qa8 VSS runa cka_p cka_n qa9 STROBE18 STROBEB18 qa9 VDD VSS strobe_stage
xa10 qa9 VSS runa cka_p cka_n qa10 STROBE20 STROBEB20 qa10 VDD VSS strobe_stage
xa11 qa10 VSS runa cka_p cka_n qa11 STROBE22 STROBEB22 qa11 VDD VSS strobe_stage
xa12 qa11 VSS runa cka_p cka_n qa12 STROBE24 STROBEB24 qa12 VDD VSS strobe_stage
xa13 qa12 VSS runa cka_p cka_n qa13 STROBE26 STROBEB26 qa13 VDD VSS strobe_stage
xa14 qa13 VSS runa cka_p cka_n qa14 STROBE28 STROBEB28 qa14 VDD VSS strobe_stage
xa15 qa14 VSS runa cka_p cka_n qa15 STROBE30 STROBEB30 qa15 VDD VSS strobe_stage

* ring B, odd cells, pointer from A0
xb0 qa0 VSS runb ckb_p ckb_n qb0 STROBE1 STROBEB1 qb0 VDD VSS strobe_stage
xb1 qb0 VSS runb ckb_p ckb_n qb1 STROBE3 STROBEB3 qb1 VDD VSS strobe_stage
xb2 qb1 VSS runb ckb_p ckb_n qb2 STROBE5 STROBEB5 qb2 VDD VSS strobe_stage
xb3 qb2 VSS runb ckb_p ckb_n qb3 STROBE7 STROBEB7 qb3 VDD VSS strobe_stage
xb4 qb3 VSS runb ckb_p ckb_n qb4 STROBE9 STROBEB9 qb4 VDD VSS strobe_stage
xb5 qb4 VSS runb ckb_p ckb_n qb5 STROBE11 STROBEB11 qb5 VDD VSS strobe_stage
xb6 qb5 VSS runb ckb_p ckb_n qb6 STROBE13 STROBEB13 qb6 VDD VSS strobe_stage
xb7 qb6 VSS runb ckb_p ckb_n qb7 STROBE15 STROBEB15 qb7 VDD VSS strobe_stage
xb8 qb7 VSS runb ckb_p ckb_n qb8 STROBE17 STROBEB17 qb8 VDD VSS strobe_stage
xb9 qb8 VSS runb ckb_p ckb_n qb9 STROBE19 STROBEB19 qb9 VDD VSS strobe_stage
xb10 qb9 VSS runb ckb_p ckb_n qb10 STROBE21 STROBEB21 qb10 VDD VSS strobe_stage
xb11 qb10 VSS runb ckb_p ckb_n qb11 STROBE23 STROBEB23 qb11 VDD VSS strobe_stage
xb12 qb11 VSS runb ckb_p ckb_n qb12 STROBE25 STROBEB25 qb12 VDD VSS strobe_stage
xb13 qb12 VSS runb ckb_p ckb_n qb13 STROBE27 STROBEB27 qb13 VDD VSS strobe_stage
xb14 qb13 VSS runb ckb_p ckb_n qb14 STROBE29 STROBEB29 qb14 VDD VSS strobe_stage
xb15 qb14 VSS runb ckb_p ckb_n qb15 STROBE31 STROBEB31 qb15 VDD VSS strobe_stage

* End dummies under the array's, inputs tied off. CK low and CKN high leave each
* latch holding a full-swing state. The one after B15 loads qb15 in place of the wrap.
xstart VSS VSS VSS VSS VDD start_q start_strobe start_strobeb VSS VDD VSS strobe_stage
xend VSS VSS VSS VSS VDD end_q end_strobe end_strobeb qb15 VDD VSS strobe_stage

* divide by 4, a Johnson counter, so every state is in the cycle
xdiv0 q1 cka_p cka_n q0 q0b VDD VSS strobe_flop
xdiv1 q0b cka_p cka_n q1 q1b VDD VSS strobe_flop
* about 30 fF of controller clock and wire
XCLKN CLK125 q1b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLKP CLK125 q1b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* RUN enters ring A only at the CKA edge two periods after CLK125 rose. The enable
* is registered on the falling edge of CKA so that it is steady while CKA is high
* whatever the duty cycle, and the gated clock is delayed about 0.3 ns so that RUN
* arriving 3.8 ns after CLK125 still meets setup. RUN_B is clocked through an
* equal delay.
* minimum
XENP1 enable_db q0b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENP2 enable_db q1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENN1 enable_db q0b enn VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XENN2 enn q1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenable enable_db cka_n cka_p enable enable_b VDD VSS strobe_flop
* 0.3 ns with the delay chain at ss_cold
XGAP1 gateda_n cka_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGAP2 gateda_n enable VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGAN1 gateda_n cka_p gateda_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGAN2 gateda_m enable VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDA1N delaya1 gateda_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA1P delaya1 gateda_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA2N delaya2 delaya1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDA2P delaya2 delaya1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA3N runa_ck delaya2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA3P runa_ck delaya2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDA4N runa_ckn runa_ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDA4P runa_ckn runa_ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XGBP1 gatedb_n ckb_p VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBP2 gatedb_n VDD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBN1 gatedb_n ckb_p gatedb_m VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGBN2 gatedb_m VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDB1N delayb1 gatedb_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB1P delayb1 gatedb_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB2N delayb2 delayb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.25 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XDB2P delayb2 delayb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB3N runb_ck delayb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB3P runb_ck delayb2 VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XDB4N runb_ckn runb_ck VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XDB4P runb_ckn runb_ck VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* minimum
XRUNIN run_b RUN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XRUNIP run_b RUN VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xruna run_b runa_ck runa_ckn runa_q runa_qb VDD VSS strobe_flop
xrunb runa_qb runb_ck runb_ckn runb_q runb_qb VDD VSS strobe_flop

* RUN_A a period late, for the pointer injection
xrunad runa_qb cka_p cka_n runad inject VDD VSS strobe_flop

* run gating buffers, 16 gates each
XRAN runa runa_qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRAP runa runa_qb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBN runb runb_qb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBP runb runb_qb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy clock loads on ring B for the divider, RUN_A late and the enable
xdummy0 VSS ckb_p ckb_n dummyq0 dummyqb0 VDD VSS strobe_flop
xdummy1 VSS ckb_p ckb_n dummyq1 dummyqb1 VDD VSS strobe_flop
xdummy2 VSS ckb_p ckb_n dummyq2 dummyqb2 VDD VSS strobe_flop
xdummy3 VSS ckb_n ckb_p dummyq3 dummyqb3 VDD VSS strobe_flop

.ends strobe_generator
