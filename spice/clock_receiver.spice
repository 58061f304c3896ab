* SUMAC-STROBE clock receiver

.subckt clock_receiver CKP CKN IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 CKA CKB VDD VSS

* bias, 10 uA in
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 uA, 2 um fingers as in the reference
XMSINK pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
* lvt for headroom at ss_cold
XMPDIODE pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 300 uA, 4 um fingers as in the diode
XMTAIL1 tail1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
* 600 uA, 2 um fingers as in the reference
XMTAIL2 tail2 IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=120 l=1 nf=60 ad=17.4 as=17.98 pd=137.4 ps=142
* 20 uA into the second stage's gate level
XMLEVSRC vlev pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* first stage
* The pair drives only the small second-stage gates, so it stays linear over the
* clock swing, and the coupling below removes most of its offset (0.15 ps/mV).
XMIN1P s1n CKP tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XMIN1N s1p CKN tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=0.5 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* 3 kohm, 0.45 V at balance, which keeps the pair saturated at fs, 1.62 V, 85 C
XR1P s1p VSS VSS sky130_fd_pr__res_high_po w=1 l=7.13
XR1N s1n VSS VSS sky130_fd_pr__res_high_po w=1 l=7.13

* level shift into the second stage, 128 fF and 9.5 kohm, 1.2 ns
XC1A s1n g2a sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XC1B s1p g2b sky130_fd_pr__cap_mim_m3_1 w=8 l=8
XRGA g2a vlev VSS sky130_fd_pr__res_high_po w=0.35 l=8.48
XRGB g2b vlev VSS sky130_fd_pr__res_high_po w=0.35 l=8.48
* gate level, a diode at the second pair's density over 0.3 V, so the tail
* below the pair keeps about 0.3 V
XMLEV vlev vlev vlevs VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
XRLEV vlevs VSS VSS sky130_fd_pr__res_high_po w=1 l=44.02

* second stage
* Small lvt devices switch fully on the first stage's swing and load it lightly.
* Their offset, 5 mV sigma, is the largest left before the chains.
XMIN2A outa g2a tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
XMIN2B outb g2b tail2 VSS sky130_fd_pr__nfet_01v8_lvt w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=25.16
* 2.5 kohm, 0.75 V below VDD at balance, and the pair clips the low side
XR2A VDD outa VSS sky130_fd_pr__res_high_po w=1 l=5.6
XR2B VDD outb VSS sky130_fd_pr__res_high_po w=1 l=5.6

* chain level, a replica of the first chain inverters
XMRN vbias vbias VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRP vbias vbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58

* CKA chain, rising on the falling edge of outb
* 200 fF into 6.3 kohm, then 4.7 kohm to the replica behind 50 fF, settles
* within 0.3 ps of skew 20 ns after the clock starts
XCA outb ina sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRCA ina ta VSS sky130_fd_pr__res_high_po w=0.35 l=5.1
* The trim current enters behind a filter, so the trim switches never load the
* chain input and 4.7 kohm sets the level shift per code.
XRBA ta vbias VSS sky130_fd_pr__res_high_po w=0.35 l=3.35
XCTA ta VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* 3 mV sigma of trip point, lvt PMOS so that it is well on at ss_cold
XMA1N a1 ina VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA1P a1 ina VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 4.4 mV sigma, driven fast enough at ss_cold that its offset costs 0.13 ps/mV
XMA2N a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2P a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drives about 120 fF
XMA3N CKA a2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA3P CKA a2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CKB chain, equal to the CKA chain
XCB outa inb sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XRCB inb tb VSS sky130_fd_pr__res_high_po w=0.35 l=5.1
XRBB tb vbias VSS sky130_fd_pr__res_high_po w=0.35 l=3.35
XCTB tb VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XMB1N b1 inb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1P b1 inb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.4 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB2N b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB2P b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB3N CKB b2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3P CKB b2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pair between the chain ends, a third of the final drivers
XMXAN CKB CKA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXAP CKB CKA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMXBN CKA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMXBP CKA CKB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* trim reference, (VDD - Vgs) / R
* The unit current follows the supply and the level shift is a ratio of
* res_high_po, so a code step is 1.0 to 1.4 ps at ss_cold and the range still
* reaches 30 ps at the faster corners.
XRTREF VDD trn VSS sky130_fd_pr__res_high_po w=0.35 l=115
* 32 units, one 1.68/4 um finger each
XMTRN trn trn VSS VSS sky130_fd_pr__nfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
XMTRM trp trn VSS VSS sky130_fd_pr__nfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
XMTRP trp trp VDD VDD sky130_fd_pr__pfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98

* trim bits, offset binary
* Each bit's source feeds one chain level and its sink drains the other, so the
* two levels move apart by the same amount and their sum stays put. A high bit
* lowers the CKA chain and raises the CKB chain, which delays CKB against CKA.
* The extra unit on each side centres code 32. Every bit is built of units of one
* 1.68/4 um finger, so that the drawn sources stay at 226 fingers.
XMTPX ta trp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMTNX tb trn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* bit 0
XMI0N trimb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI0P trimb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP0 tp0 trp VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSPA0 ta TRIM0 tp0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB0 tb trimb0 tp0 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN0 tn0 trn VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSNA0 ta TRIM0 tn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB0 tb trimb0 tn0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 1
XMI1N trimb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI1P trimb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP1 tp1 trp VDD VDD sky130_fd_pr__pfet_01v8 w=3.36 l=4 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XMSPA1 ta TRIM1 tp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB1 tb trimb1 tp1 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN1 tn1 trn VSS VSS sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XMSNA1 ta TRIM1 tn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB1 tb trimb1 tn1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 2
XMI2N trimb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI2P trimb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP2 tp2 trp VDD VDD sky130_fd_pr__pfet_01v8 w=6.72 l=4 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
XMSPA2 ta TRIM2 tp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB2 tb trimb2 tp2 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN2 tn2 trn VSS VSS sky130_fd_pr__nfet_01v8 w=6.72 l=4 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
XMSNA2 ta TRIM2 tn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB2 tb trimb2 tn2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 3
XMI3N trimb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI3P trimb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP3 tp3 trp VDD VDD sky130_fd_pr__pfet_01v8 w=13.44 l=4 nf=8 ad=1.949 as=2.436 pd=15.76 ps=19.7
XMSPA3 ta TRIM3 tp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB3 tb trimb3 tp3 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN3 tn3 trn VSS VSS sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.949 as=2.436 pd=15.76 ps=19.7
XMSNA3 ta TRIM3 tn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB3 tb trimb3 tn3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 4
XMI4N trimb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI4P trimb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP4 tp4 trp VDD VDD sky130_fd_pr__pfet_01v8 w=26.88 l=4 nf=16 ad=3.898 as=4.385 pd=31.52 ps=35.46
XMSPA4 ta TRIM4 tp4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB4 tb trimb4 tp4 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN4 tn4 trn VSS VSS sky130_fd_pr__nfet_01v8 w=26.88 l=4 nf=16 ad=3.898 as=4.385 pd=31.52 ps=35.46
XMSNA4 ta TRIM4 tn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB4 tb trimb4 tn4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bit 5
XMI5N trimb5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMI5P trimb5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMTP5 tp5 trp VDD VDD sky130_fd_pr__pfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
XMSPA5 ta TRIM5 tp5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSPB5 tb trimb5 tp5 VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMTN5 tn5 trn VSS VSS sky130_fd_pr__nfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
XMSNA5 ta TRIM5 tn5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSNB5 tb trimb5 tn5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends clock_receiver
