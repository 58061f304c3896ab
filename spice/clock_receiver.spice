* SUMAC-STROBE clock receiver

.subckt clock_receiver CKP CKN IBIAS CKA CKB VDD VSS

* bias, 10 uA in, 300 uA tail
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 50 uA, 2 um fingers as in the reference
XMSINK pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=1 nf=5 ad=1.74 as=1.74 pd=13.74 ps=13.74
* lvt for headroom at ss_cold
XMPDIODE pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 300 uA, 10 um fingers as in the diode
XMTAIL tail pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* input pair
* The bodies go to VDD, not to the tail, so that the raised threshold gives the
* drains about 0.1 V more room above the diode loads. The pair is saturated at
* ss_cold and in triode, still steering the tail, at tt and ff_hot.
* 2 mV sigma
XMINP left CKP tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
XMINN right CKN tail VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* diode loads
* Wide for a low gate voltage: at ff, 1.62 V and 85 C a 4 um load sat at
* 0.78 V, 0.09 V under the tail, which left the pair in deep triode and
* 0.24 V of swing at the outputs; 8 um gives it 0.18 V and 0.38 V of swing.
XMLOADL left left VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMLOADR right right VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* mirrors to the PMOS diodes
* 1:1 with the loads
XMTOPL pdiodel left VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMTOPR pdioder right VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* short channel for a fast pole
XMPDL pdiodel pdiodel VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMPDR pdioder pdioder VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* push-pull outputs
* 1:1, so each output swings about +-0.4 V in its load
XMUPA outa pdioder VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDNA outa left VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMUPB outb pdiodel VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDNB outb right VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The outputs stay linear in 2.6 kohm loads and reach the chains through
* coupling capacitors. The load and mirror mismatch then shifts only their DC
* level, which the coupling removes, instead of the edges.
XRLA outa vbias VSS sky130_fd_pr__res_high_po w=0.35 l=1.8
XRLB outb vbias VSS sky130_fd_pr__res_high_po w=0.35 l=1.8

* chain bias, a replica of the first chain inverters
XMRN vbias vbias VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRP vbias vbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* CKA chain, rising on the falling edge of outb
* 100 fF, 19 kohm, settles in 10 ns from power-up
XCA outb ina sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRA ina vbias VSS sky130_fd_pr__res_high_po w=0.35 l=20
* The first inverter's threshold against the replica's sets the skew. Its PMOS
* is lvt because a regular one is barely on at the trip point at ss_cold, which
* made the skew depend steeply on its threshold.
XMA1N a1 ina VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMA1P a1 ina VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 7 mV sigma
XMA2N a2 a1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMA2P a2 a1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* drives about 100 fF
XMA3N CKA a2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMA3P CKA a2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* CKB chain, equal to the CKA chain
XCB outa inb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRB inb vbias VSS sky130_fd_pr__res_high_po w=0.35 l=20
XMB1N b1 inb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1P b1 inb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMB2N b2 b1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMB2P b2 b1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3N CKB b2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMB3P CKB b2 VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* weak cross-coupled pair between the chain ends
* about a thirtieth of the final drivers
XMXAN CKB CKA VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXAP CKB CKA VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMXBN CKA CKB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMXBP CKA CKB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends clock_receiver
