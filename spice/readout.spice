* SUMAC-STROBE readout: bus precharge, read decoder and PMOS source follower

* decoder gates, each under 1 ns at ss_cold
.subckt readout_nand3 A B C Y VDD VSS
XMN1 Y A n1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN2 n1 B n2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMN3 n2 C VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMP1 Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP2 Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP3 Y C VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends readout_nand3

.subckt readout_nor2 A B Y VDD VSS
XMN1 Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMN2 Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP1 p1 A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMP2 Y B p1 VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends readout_nor2

.subckt readout_inverter A Y VDD VSS
XMN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends readout_inverter

.subckt readout BUS VPRE PRE RDEN RADDR0 RADDR1 RADDR2 RADDR3 RADDR4
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23 RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ IBIAS VOUT VDD VSS

* bus precharge
* 0.2 ns into the bus, junction kept small
XMPRE BUS PRE VPRE VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98

* bias mirror, 10 uA in, 150 uA out
* long devices for low 1/f noise
XMBD IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 0.13 V over Vdsat at ss_cold
XMBM pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:16 to the source
XMBP pbias pbias VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Low-pass of about 600 kHz on the source gate, because unfiltered mirror
* noise would triple the readout noise at the ADC.
XRF pbias pgate VSS sky130_fd_pr__res_high_po w=0.35 l=100
XCF pgate VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* 150 uA, 0.33 V over Vdsat at ss_cold
XMSRC VOUT pgate VDD VDD sky130_fd_pr__pfet_01v8 w=130 l=1 ad=37.7 as=37.7 pd=260.6 ps=260.6

* source follower in its own n-well
* 0.3 V overdrive, small gate load on the bus
XMFOL VSS BUS VOUT VOUT sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* address complements
xinva0 RADDR0 addrb0 VDD VSS readout_inverter
xinva1 RADDR1 addrb1 VDD VSS readout_inverter
xinva2 RADDR2 addrb2 VDD VSS readout_inverter
xinva3 RADDR3 addrb3 VDD VSS readout_inverter
xinva4 RADDR4 addrb4 VDD VSS readout_inverter

* low predecode, three bits
xlow0 addrb0 addrb1 addrb2 lowb0 VDD VSS readout_nand3
xlow1 RADDR0 addrb1 addrb2 lowb1 VDD VSS readout_nand3
xlow2 addrb0 RADDR1 addrb2 lowb2 VDD VSS readout_nand3
xlow3 RADDR0 RADDR1 addrb2 lowb3 VDD VSS readout_nand3
xlow4 addrb0 addrb1 RADDR2 lowb4 VDD VSS readout_nand3
xlow5 RADDR0 addrb1 RADDR2 lowb5 VDD VSS readout_nand3
xlow6 addrb0 RADDR1 RADDR2 lowb6 VDD VSS readout_nand3
xlow7 RADDR0 RADDR1 RADDR2 lowb7 VDD VSS readout_nand3

* high predecode, gated by RDEN
xhigh0 RDEN addrb3 addrb4 highb0 VDD VSS readout_nand3
xhigh1 RDEN RADDR3 addrb4 highb1 VDD VSS readout_nand3
xhigh2 RDEN addrb3 RADDR4 highb2 VDD VSS readout_nand3
xhigh3 RDEN RADDR3 RADDR4 highb3 VDD VSS readout_nand3

* row select
xsel0 lowb0 highb0 RSEL0 VDD VSS readout_nor2
xsel1 lowb1 highb0 RSEL1 VDD VSS readout_nor2
xsel2 lowb2 highb0 RSEL2 VDD VSS readout_nor2
xsel3 lowb3 highb0 RSEL3 VDD VSS readout_nor2
xsel4 lowb4 highb0 RSEL4 VDD VSS readout_nor2
xsel5 lowb5 highb0 RSEL5 VDD VSS readout_nor2
xsel6 lowb6 highb0 RSEL6 VDD VSS readout_nor2
xsel7 lowb7 highb0 RSEL7 VDD VSS readout_nor2
xsel8 lowb0 highb1 RSEL8 VDD VSS readout_nor2
xsel9 lowb1 highb1 RSEL9 VDD VSS readout_nor2
xsel10 lowb2 highb1 RSEL10 VDD VSS readout_nor2
xsel11 lowb3 highb1 RSEL11 VDD VSS readout_nor2
xsel12 lowb4 highb1 RSEL12 VDD VSS readout_nor2
xsel13 lowb5 highb1 RSEL13 VDD VSS readout_nor2
xsel14 lowb6 highb1 RSEL14 VDD VSS readout_nor2
xsel15 lowb7 highb1 RSEL15 VDD VSS readout_nor2
xsel16 lowb0 highb2 RSEL16 VDD VSS readout_nor2
xsel17 lowb1 highb2 RSEL17 VDD VSS readout_nor2
xsel18 lowb2 highb2 RSEL18 VDD VSS readout_nor2
xsel19 lowb3 highb2 RSEL19 VDD VSS readout_nor2
xsel20 lowb4 highb2 RSEL20 VDD VSS readout_nor2
xsel21 lowb5 highb2 RSEL21 VDD VSS readout_nor2
xsel22 lowb6 highb2 RSEL22 VDD VSS readout_nor2
xsel23 lowb7 highb2 RSEL23 VDD VSS readout_nor2
xsel24 lowb0 highb3 RSEL24 VDD VSS readout_nor2
xsel25 lowb1 highb3 RSEL25 VDD VSS readout_nor2
xsel26 lowb2 highb3 RSEL26 VDD VSS readout_nor2
xsel27 lowb3 highb3 RSEL27 VDD VSS readout_nor2
xsel28 lowb4 highb3 RSEL28 VDD VSS readout_nor2
xsel29 lowb5 highb3 RSEL29 VDD VSS readout_nor2
xsel30 lowb6 highb3 RSEL30 VDD VSS readout_nor2
xsel31 lowb7 highb3 RSEL31 VDD VSS readout_nor2
.ends readout
