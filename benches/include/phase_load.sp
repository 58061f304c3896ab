* SUMAC-STROBE: what one clock phase of the receiver drives in the channel

* What one phase drives: the strobe generator's first clock buffer, the clocked
* gates that its outputs reach, and the trigger latch's clock inverter. Both rings
* carry twenty flops on their buffered clock (ring B's four dummies stand in for
* ring A's divider, enable and delayed RUN_A flops), one of them with its clocks
* swapped, and one gate input on the true clock. Their clocked devices are lumped
* by type and length, sources and drains on the rail.
.subckt phase_load CK VDD VDDD VSS
* first and second clock buffers of the strobe generator
XB1N ck_n CK VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XB1P ck_n CK VDDD VDDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XB2N ck_p ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XB2P ck_p ck_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
* wiring of the drawn strobe generator, extracted (ring A, the larger of the two)
Cwire_in CK VSS 6.5f
Cwire_n ck_n VSS 164f
Cwire_p ck_p VSS 140f
* clocked gates on the true clock
XGPP VDDD ck_p VDDD VDDD sky130_fd_pr__pfet_01v8 w=50.4 l=0.15 nf=24 ad=7.308 as=7.917 pd=57.36 ps=62.14
XGPN VSS ck_p VSS VSS sky130_fd_pr__nfet_01v8 w=38.9 l=0.15 nf=27 ad=5.858 as=6.235 pd=48.52 ps=51.7
* clocked gates on the complement clock
XGNP VDDD ck_n VDDD VDDD sky130_fd_pr__pfet_01v8 w=67.4 l=0.15 nf=32 ad=9.773 as=10.38 pd=76.68 ps=81.47
XGNN VSS ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=27.4 l=0.15 nf=20 ad=3.973 as=4.37 pd=33.2 ps=36.52
XGNNL VSS ck_n VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* trigger latch clock inverter and the gates it drives
XTN clk CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP clk CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTTOP VDD clk VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTRST VSS clk VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.435 pd=3.16 ps=4.74
.ends phase_load
