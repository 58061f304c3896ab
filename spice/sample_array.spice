* SUMAC-STROBE sample array, 32 track-and-hold cells on one input bus and one read bus
* LVS schematic of layout/sample_array.py: wire loads come from extraction.

.subckt sample_array_cell VIN BUS STROBE STROBEB RSEL VDD VSS
* track switch
* 1 kohm at ss_cold
XMN VIN STROBE cs VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
* offsets the NMOS charge injection
XMP VIN STROBEB cs VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* hold capacitor
* 150 fF, kT/C 0.18 mV at 85 C
XCS cs VSS sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

* read switch, narrow to keep the bus junctions small
XMR cs RSEL BUS VSS sky130_fd_pr__nfet_01v8 w=0.7 l=0.15 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends sample_array_cell

.subckt sample_array VIN BUS
+ STROBE0 STROBE1 STROBE2 STROBE3 STROBE4 STROBE5 STROBE6 STROBE7 STROBE8 STROBE9 STROBE10 STROBE11 STROBE12 STROBE13 STROBE14 STROBE15 STROBE16 STROBE17 STROBE18 STROBE19 STROBE20 STROBE21 STROBE22 STROBE23 STROBE24 STROBE25 STROBE26 STROBE27 STROBE28 STROBE29 STROBE30 STROBE31
+ STROBEB0 STROBEB1 STROBEB2 STROBEB3 STROBEB4 STROBEB5 STROBEB6 STROBEB7 STROBEB8 STROBEB9 STROBEB10 STROBEB11 STROBEB12 STROBEB13 STROBEB14 STROBEB15 STROBEB16 STROBEB17 STROBEB18 STROBEB19 STROBEB20 STROBEB21 STROBEB22 STROBEB23 STROBEB24 STROBEB25 STROBEB26 STROBEB27 STROBEB28 STROBEB29 STROBEB30 STROBEB31
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23 RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ VDD VSS

* The end dummies give cells 0 and 31 the same neighbours as the rest. Their
* switches stay off: STROBE and RSEL on VSS, STROBEB on VDD.
xdummy_start VIN BUS VSS VDD VSS VDD VSS sample_array_cell
xcell0 VIN BUS STROBE0 STROBEB0 RSEL0 VDD VSS sample_array_cell
xcell1 VIN BUS STROBE1 STROBEB1 RSEL1 VDD VSS sample_array_cell
xcell2 VIN BUS STROBE2 STROBEB2 RSEL2 VDD VSS sample_array_cell
xcell3 VIN BUS STROBE3 STROBEB3 RSEL3 VDD VSS sample_array_cell
xcell4 VIN BUS STROBE4 STROBEB4 RSEL4 VDD VSS sample_array_cell
xcell5 VIN BUS STROBE5 STROBEB5 RSEL5 VDD VSS sample_array_cell
xcell6 VIN BUS STROBE6 STROBEB6 RSEL6 VDD VSS sample_array_cell
xcell7 VIN BUS STROBE7 STROBEB7 RSEL7 VDD VSS sample_array_cell
xcell8 VIN BUS STROBE8 STROBEB8 RSEL8 VDD VSS sample_array_cell
xcell9 VIN BUS STROBE9 STROBEB9 RSEL9 VDD VSS sample_array_cell
xcell10 VIN BUS STROBE10 STROBEB10 RSEL10 VDD VSS sample_array_cell
xcell11 VIN BUS STROBE11 STROBEB11 RSEL11 VDD VSS sample_array_cell
xcell12 VIN BUS STROBE12 STROBEB12 RSEL12 VDD VSS sample_array_cell
xcell13 VIN BUS STROBE13 STROBEB13 RSEL13 VDD VSS sample_array_cell
xcell14 VIN BUS STROBE14 STROBEB14 RSEL14 VDD VSS sample_array_cell
xcell15 VIN BUS STROBE15 STROBEB15 RSEL15 VDD VSS sample_array_cell
xcell16 VIN BUS STROBE16 STROBEB16 RSEL16 VDD VSS sample_array_cell
xcell17 VIN BUS STROBE17 STROBEB17 RSEL17 VDD VSS sample_array_cell
xcell18 VIN BUS STROBE18 STROBEB18 RSEL18 VDD VSS sample_array_cell
xcell19 VIN BUS STROBE19 STROBEB19 RSEL19 VDD VSS sample_array_cell
xcell20 VIN BUS STROBE20 STROBEB20 RSEL20 VDD VSS sample_array_cell
xcell21 VIN BUS STROBE21 STROBEB21 RSEL21 VDD VSS sample_array_cell
xcell22 VIN BUS STROBE22 STROBEB22 RSEL22 VDD VSS sample_array_cell
xcell23 VIN BUS STROBE23 STROBEB23 RSEL23 VDD VSS sample_array_cell
xcell24 VIN BUS STROBE24 STROBEB24 RSEL24 VDD VSS sample_array_cell
xcell25 VIN BUS STROBE25 STROBEB25 RSEL25 VDD VSS sample_array_cell
xcell26 VIN BUS STROBE26 STROBEB26 RSEL26 VDD VSS sample_array_cell
xcell27 VIN BUS STROBE27 STROBEB27 RSEL27 VDD VSS sample_array_cell
xcell28 VIN BUS STROBE28 STROBEB28 RSEL28 VDD VSS sample_array_cell
xcell29 VIN BUS STROBE29 STROBEB29 RSEL29 VDD VSS sample_array_cell
xcell30 VIN BUS STROBE30 STROBEB30 RSEL30 VDD VSS sample_array_cell
xcell31 VIN BUS STROBE31 STROBEB31 RSEL31 VDD VSS sample_array_cell
xdummy_end VIN BUS VSS VDD VSS VDD VSS sample_array_cell
.ends sample_array
