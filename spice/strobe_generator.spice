* SUMAC-STROBE strobe generator, two 16-stage shift rings on CKA and CKB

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
* 8 mV sigma
XSTN m2 CK QB VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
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

.subckt strobe_stage P I RUN CK CKN Q STROBE STROBEB VDD VSS
xgate P I RUN db VDD VSS strobe_gate
xflop db CK CKN Q qb VDD VSS strobe_flop
* tap driver, falls fast and rises slowly
* sampling edge, 7 mV sigma
XTN STROBE qb VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* high at least 1.83 ns at ss_cold
XTP STROBE qb VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58
* fast rise
XBP STROBEB Q VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* slow fall
XBN STROBEB Q VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends strobe_stage

.subckt strobe_generator CKA CKB RUN CLK125
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7 STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15
+ STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23 STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7 STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15
+ STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23 STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ VDD VSS

* clock buffers, one pair a ring, each from its own phase
* sampling edge, drives about 200 fF
XCA1N cka_n CKA VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCA1P cka_n CKA VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCA2N cka_p cka_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCA2P cka_p cka_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCB1N ckb_n CKB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XCB1P ckb_n CKB VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XCB2N ckb_p ckb_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCB2P ckb_p ckb_n VDD VDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58

* clock wire estimates, 20 um of met2 a stage, 0.2 fF/um
Rcka_n0 cka_n cka_n0 2.5
Ccka_n0 cka_n0 VSS 4f
Rcka_n1 cka_n0 cka_n1 2.5
Ccka_n1 cka_n1 VSS 4f
Rcka_n2 cka_n1 cka_n2 2.5
Ccka_n2 cka_n2 VSS 4f
Rcka_n3 cka_n2 cka_n3 2.5
Ccka_n3 cka_n3 VSS 4f
Rcka_n4 cka_n3 cka_n4 2.5
Ccka_n4 cka_n4 VSS 4f
Rcka_n5 cka_n4 cka_n5 2.5
Ccka_n5 cka_n5 VSS 4f
Rcka_n6 cka_n5 cka_n6 2.5
Ccka_n6 cka_n6 VSS 4f
Rcka_n7 cka_n6 cka_n7 2.5
Ccka_n7 cka_n7 VSS 4f
Rcka_n8 cka_n7 cka_n8 2.5
Ccka_n8 cka_n8 VSS 4f
Rcka_n9 cka_n8 cka_n9 2.5
Ccka_n9 cka_n9 VSS 4f
Rcka_n10 cka_n9 cka_n10 2.5
Ccka_n10 cka_n10 VSS 4f
Rcka_n11 cka_n10 cka_n11 2.5
Ccka_n11 cka_n11 VSS 4f
Rcka_n12 cka_n11 cka_n12 2.5
Ccka_n12 cka_n12 VSS 4f
Rcka_n13 cka_n12 cka_n13 2.5
Ccka_n13 cka_n13 VSS 4f
Rcka_n14 cka_n13 cka_n14 2.5
Ccka_n14 cka_n14 VSS 4f
Rcka_n15 cka_n14 cka_n15 2.5
Ccka_n15 cka_n15 VSS 4f
Rcka_p0 cka_p cka_p0 2.5
Ccka_p0 cka_p0 VSS 4f
Rcka_p1 cka_p0 cka_p1 2.5
Ccka_p1 cka_p1 VSS 4f
Rcka_p2 cka_p1 cka_p2 2.5
Ccka_p2 cka_p2 VSS 4f
Rcka_p3 cka_p2 cka_p3 2.5
Ccka_p3 cka_p3 VSS 4f
Rcka_p4 cka_p3 cka_p4 2.5
Ccka_p4 cka_p4 VSS 4f
Rcka_p5 cka_p4 cka_p5 2.5
Ccka_p5 cka_p5 VSS 4f
Rcka_p6 cka_p5 cka_p6 2.5
Ccka_p6 cka_p6 VSS 4f
Rcka_p7 cka_p6 cka_p7 2.5
Ccka_p7 cka_p7 VSS 4f
Rcka_p8 cka_p7 cka_p8 2.5
Ccka_p8 cka_p8 VSS 4f
Rcka_p9 cka_p8 cka_p9 2.5
Ccka_p9 cka_p9 VSS 4f
Rcka_p10 cka_p9 cka_p10 2.5
Ccka_p10 cka_p10 VSS 4f
Rcka_p11 cka_p10 cka_p11 2.5
Ccka_p11 cka_p11 VSS 4f
Rcka_p12 cka_p11 cka_p12 2.5
Ccka_p12 cka_p12 VSS 4f
Rcka_p13 cka_p12 cka_p13 2.5
Ccka_p13 cka_p13 VSS 4f
Rcka_p14 cka_p13 cka_p14 2.5
Ccka_p14 cka_p14 VSS 4f
Rcka_p15 cka_p14 cka_p15 2.5
Ccka_p15 cka_p15 VSS 4f
Rckb_n0 ckb_n ckb_n0 2.5
Cckb_n0 ckb_n0 VSS 4f
Rckb_n1 ckb_n0 ckb_n1 2.5
Cckb_n1 ckb_n1 VSS 4f
Rckb_n2 ckb_n1 ckb_n2 2.5
Cckb_n2 ckb_n2 VSS 4f
Rckb_n3 ckb_n2 ckb_n3 2.5
Cckb_n3 ckb_n3 VSS 4f
Rckb_n4 ckb_n3 ckb_n4 2.5
Cckb_n4 ckb_n4 VSS 4f
Rckb_n5 ckb_n4 ckb_n5 2.5
Cckb_n5 ckb_n5 VSS 4f
Rckb_n6 ckb_n5 ckb_n6 2.5
Cckb_n6 ckb_n6 VSS 4f
Rckb_n7 ckb_n6 ckb_n7 2.5
Cckb_n7 ckb_n7 VSS 4f
Rckb_n8 ckb_n7 ckb_n8 2.5
Cckb_n8 ckb_n8 VSS 4f
Rckb_n9 ckb_n8 ckb_n9 2.5
Cckb_n9 ckb_n9 VSS 4f
Rckb_n10 ckb_n9 ckb_n10 2.5
Cckb_n10 ckb_n10 VSS 4f
Rckb_n11 ckb_n10 ckb_n11 2.5
Cckb_n11 ckb_n11 VSS 4f
Rckb_n12 ckb_n11 ckb_n12 2.5
Cckb_n12 ckb_n12 VSS 4f
Rckb_n13 ckb_n12 ckb_n13 2.5
Cckb_n13 ckb_n13 VSS 4f
Rckb_n14 ckb_n13 ckb_n14 2.5
Cckb_n14 ckb_n14 VSS 4f
Rckb_n15 ckb_n14 ckb_n15 2.5
Cckb_n15 ckb_n15 VSS 4f
Rckb_p0 ckb_p ckb_p0 2.5
Cckb_p0 ckb_p0 VSS 4f
Rckb_p1 ckb_p0 ckb_p1 2.5
Cckb_p1 ckb_p1 VSS 4f
Rckb_p2 ckb_p1 ckb_p2 2.5
Cckb_p2 ckb_p2 VSS 4f
Rckb_p3 ckb_p2 ckb_p3 2.5
Cckb_p3 ckb_p3 VSS 4f
Rckb_p4 ckb_p3 ckb_p4 2.5
Cckb_p4 ckb_p4 VSS 4f
Rckb_p5 ckb_p4 ckb_p5 2.5
Cckb_p5 ckb_p5 VSS 4f
Rckb_p6 ckb_p5 ckb_p6 2.5
Cckb_p6 ckb_p6 VSS 4f
Rckb_p7 ckb_p6 ckb_p7 2.5
Cckb_p7 ckb_p7 VSS 4f
Rckb_p8 ckb_p7 ckb_p8 2.5
Cckb_p8 ckb_p8 VSS 4f
Rckb_p9 ckb_p8 ckb_p9 2.5
Cckb_p9 ckb_p9 VSS 4f
Rckb_p10 ckb_p9 ckb_p10 2.5
Cckb_p10 ckb_p10 VSS 4f
Rckb_p11 ckb_p10 ckb_p11 2.5
Cckb_p11 ckb_p11 VSS 4f
Rckb_p12 ckb_p11 ckb_p12 2.5
Cckb_p12 ckb_p12 VSS 4f
Rckb_p13 ckb_p12 ckb_p13 2.5
Cckb_p13 ckb_p13 VSS 4f
Rckb_p14 ckb_p13 ckb_p14 2.5
Cckb_p14 ckb_p14 VSS 4f
Rckb_p15 ckb_p14 ckb_p15 2.5
Cckb_p15 ckb_p15 VSS 4f

* ring A, even cells
xa0 qa15 inject runa cka_p0 cka_n0 qa0 STROBE0 STROBEB0 VDD VSS strobe_stage
xa1 qa0 VSS runa cka_p1 cka_n1 qa1 STROBE2 STROBEB2 VDD VSS strobe_stage
xa2 qa1 VSS runa cka_p2 cka_n2 qa2 STROBE4 STROBEB4 VDD VSS strobe_stage
xa3 qa2 VSS runa cka_p3 cka_n3 qa3 STROBE6 STROBEB6 VDD VSS strobe_stage
xa4 qa3 VSS runa cka_p4 cka_n4 qa4 STROBE8 STROBEB8 VDD VSS strobe_stage
xa5 qa4 VSS runa cka_p5 cka_n5 qa5 STROBE10 STROBEB10 VDD VSS strobe_stage
xa6 qa5 VSS runa cka_p6 cka_n6 qa6 STROBE12 STROBEB12 VDD VSS strobe_stage
xa7 qa6 VSS runa cka_p7 cka_n7 qa7 STROBE14 STROBEB14 VDD VSS strobe_stage
xa8 qa7 VSS runa cka_p8 cka_n8 qa8 STROBE16 STROBEB16 VDD VSS strobe_stage
xa9 qa8 VSS runa cka_p9 cka_n9 qa9 STROBE18 STROBEB18 VDD VSS strobe_stage
xa10 qa9 VSS runa cka_p10 cka_n10 qa10 STROBE20 STROBEB20 VDD VSS strobe_stage
xa11 qa10 VSS runa cka_p11 cka_n11 qa11 STROBE22 STROBEB22 VDD VSS strobe_stage
xa12 qa11 VSS runa cka_p12 cka_n12 qa12 STROBE24 STROBEB24 VDD VSS strobe_stage
xa13 qa12 VSS runa cka_p13 cka_n13 qa13 STROBE26 STROBEB26 VDD VSS strobe_stage
xa14 qa13 VSS runa cka_p14 cka_n14 qa14 STROBE28 STROBEB28 VDD VSS strobe_stage
xa15 qa14 VSS runa cka_p15 cka_n15 qa15 STROBE30 STROBEB30 VDD VSS strobe_stage

* ring B, odd cells, pointer from A0
xb0 qa0 VSS runb ckb_p0 ckb_n0 qb0 STROBE1 STROBEB1 VDD VSS strobe_stage
xb1 qb0 VSS runb ckb_p1 ckb_n1 qb1 STROBE3 STROBEB3 VDD VSS strobe_stage
xb2 qb1 VSS runb ckb_p2 ckb_n2 qb2 STROBE5 STROBEB5 VDD VSS strobe_stage
xb3 qb2 VSS runb ckb_p3 ckb_n3 qb3 STROBE7 STROBEB7 VDD VSS strobe_stage
xb4 qb3 VSS runb ckb_p4 ckb_n4 qb4 STROBE9 STROBEB9 VDD VSS strobe_stage
xb5 qb4 VSS runb ckb_p5 ckb_n5 qb5 STROBE11 STROBEB11 VDD VSS strobe_stage
xb6 qb5 VSS runb ckb_p6 ckb_n6 qb6 STROBE13 STROBEB13 VDD VSS strobe_stage
xb7 qb6 VSS runb ckb_p7 ckb_n7 qb7 STROBE15 STROBEB15 VDD VSS strobe_stage
xb8 qb7 VSS runb ckb_p8 ckb_n8 qb8 STROBE17 STROBEB17 VDD VSS strobe_stage
xb9 qb8 VSS runb ckb_p9 ckb_n9 qb9 STROBE19 STROBEB19 VDD VSS strobe_stage
xb10 qb9 VSS runb ckb_p10 ckb_n10 qb10 STROBE21 STROBEB21 VDD VSS strobe_stage
xb11 qb10 VSS runb ckb_p11 ckb_n11 qb11 STROBE23 STROBEB23 VDD VSS strobe_stage
xb12 qb11 VSS runb ckb_p12 ckb_n12 qb12 STROBE25 STROBEB25 VDD VSS strobe_stage
xb13 qb12 VSS runb ckb_p13 ckb_n13 qb13 STROBE27 STROBEB27 VDD VSS strobe_stage
xb14 qb13 VSS runb ckb_p14 ckb_n14 qb14 STROBE29 STROBEB29 VDD VSS strobe_stage
xb15 qb14 VSS runb ckb_p15 ckb_n15 qb15 STROBE31 STROBEB31 VDD VSS strobe_stage

* equal stage loads: every stage but A0 drives a dummy gate pair where A0 drives B0,
* and B15 drives a second one in place of the wrap
XLOADA1N VSS qa1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA1P VDD qa1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA2N VSS qa2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA2P VDD qa2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA3N VSS qa3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA3P VDD qa3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA4N VSS qa4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA4P VDD qa4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA5N VSS qa5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA5P VDD qa5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA6N VSS qa6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA6P VDD qa6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA7N VSS qa7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA7P VDD qa7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA8N VSS qa8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA8P VDD qa8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA9N VSS qa9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA9P VDD qa9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA10N VSS qa10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA10P VDD qa10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA11N VSS qa11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA11P VDD qa11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA12N VSS qa12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA12P VDD qa12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA13N VSS qa13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA13P VDD qa13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA14N VSS qa14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA14P VDD qa14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA15N VSS qa15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADA15P VDD qa15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB0N VSS qb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB0P VDD qb0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB1N VSS qb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB1P VDD qb1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB2N VSS qb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB2P VDD qb2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB3N VSS qb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB3P VDD qb3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB4N VSS qb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB4P VDD qb4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB5N VSS qb5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB5P VDD qb5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB6N VSS qb6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB6P VDD qb6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB7N VSS qb7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB7P VDD qb7 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB8N VSS qb8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB8P VDD qb8 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB9N VSS qb9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB9P VDD qb9 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB10N VSS qb10 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB10P VDD qb10 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB11N VSS qb11 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB11P VDD qb11 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB12N VSS qb12 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB12P VDD qb12 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB13N VSS qb13 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB13P VDD qb13 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB14N VSS qb14 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB14P VDD qb14 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB15N VSS qb15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADB15P VDD qb15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADWRAPN VSS qb15 VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XLOADWRAPP VDD qb15 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* link wire estimates, 40 um each in a folded ring
Clinka0 qa0 VSS 8f
Clinka1 qa1 VSS 8f
Clinka2 qa2 VSS 8f
Clinka3 qa3 VSS 8f
Clinka4 qa4 VSS 8f
Clinka5 qa5 VSS 8f
Clinka6 qa6 VSS 8f
Clinka7 qa7 VSS 8f
Clinka8 qa8 VSS 8f
Clinka9 qa9 VSS 8f
Clinka10 qa10 VSS 8f
Clinka11 qa11 VSS 8f
Clinka12 qa12 VSS 8f
Clinka13 qa13 VSS 8f
Clinka14 qa14 VSS 8f
Clinka15 qa15 VSS 8f
Clinkb0 qb0 VSS 8f
Clinkb1 qb1 VSS 8f
Clinkb2 qb2 VSS 8f
Clinkb3 qb3 VSS 8f
Clinkb4 qb4 VSS 8f
Clinkb5 qb5 VSS 8f
Clinkb6 qb6 VSS 8f
Clinkb7 qb7 VSS 8f
Clinkb8 qb8 VSS 8f
Clinkb9 qb9 VSS 8f
Clinkb10 qb10 VSS 8f
Clinkb11 qb11 VSS 8f
Clinkb12 qb12 VSS 8f
Clinkb13 qb13 VSS 8f
Clinkb14 qb14 VSS 8f
Clinkb15 qb15 VSS 8f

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
