* SUMAC-STROBE sample array, 32 track-and-hold cells on one input bus and one read bus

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

* Wire estimates. Floorplan: one row of cells at 10 um pitch with cell 0 at the
* input pad and readout end, input bus on met3 2 um wide (0.047 ohm/sq), read bus
* on met2 0.5 um wide (0.125 ohm/sq) plus a 20 um stub to the readout, taps on
* met2 0.3 um wide running 40 um from the tap driver row, every line 0.2 fF/um.

* input bus
Rin0 VIN in0 0.235
Cin0 in0 VSS 2f
Rin1 in0 in1 0.235
Cin1 in1 VSS 2f
Rin2 in1 in2 0.235
Cin2 in2 VSS 2f
Rin3 in2 in3 0.235
Cin3 in3 VSS 2f
Rin4 in3 in4 0.235
Cin4 in4 VSS 2f
Rin5 in4 in5 0.235
Cin5 in5 VSS 2f
Rin6 in5 in6 0.235
Cin6 in6 VSS 2f
Rin7 in6 in7 0.235
Cin7 in7 VSS 2f
Rin8 in7 in8 0.235
Cin8 in8 VSS 2f
Rin9 in8 in9 0.235
Cin9 in9 VSS 2f
Rin10 in9 in10 0.235
Cin10 in10 VSS 2f
Rin11 in10 in11 0.235
Cin11 in11 VSS 2f
Rin12 in11 in12 0.235
Cin12 in12 VSS 2f
Rin13 in12 in13 0.235
Cin13 in13 VSS 2f
Rin14 in13 in14 0.235
Cin14 in14 VSS 2f
Rin15 in14 in15 0.235
Cin15 in15 VSS 2f
Rin16 in15 in16 0.235
Cin16 in16 VSS 2f
Rin17 in16 in17 0.235
Cin17 in17 VSS 2f
Rin18 in17 in18 0.235
Cin18 in18 VSS 2f
Rin19 in18 in19 0.235
Cin19 in19 VSS 2f
Rin20 in19 in20 0.235
Cin20 in20 VSS 2f
Rin21 in20 in21 0.235
Cin21 in21 VSS 2f
Rin22 in21 in22 0.235
Cin22 in22 VSS 2f
Rin23 in22 in23 0.235
Cin23 in23 VSS 2f
Rin24 in23 in24 0.235
Cin24 in24 VSS 2f
Rin25 in24 in25 0.235
Cin25 in25 VSS 2f
Rin26 in25 in26 0.235
Cin26 in26 VSS 2f
Rin27 in26 in27 0.235
Cin27 in27 VSS 2f
Rin28 in27 in28 0.235
Cin28 in28 VSS 2f
Rin29 in28 in29 0.235
Cin29 in29 VSS 2f
Rin30 in29 in30 0.235
Cin30 in30 VSS 2f
Rin31 in30 in31 0.235
Cin31 in31 VSS 2f

* read bus
Rbus_stub BUS bus0 5
Cbus_stub BUS VSS 4f
Cbus0 bus0 VSS 2f
Rbus1 bus0 bus1 2.5
Cbus1 bus1 VSS 2f
Rbus2 bus1 bus2 2.5
Cbus2 bus2 VSS 2f
Rbus3 bus2 bus3 2.5
Cbus3 bus3 VSS 2f
Rbus4 bus3 bus4 2.5
Cbus4 bus4 VSS 2f
Rbus5 bus4 bus5 2.5
Cbus5 bus5 VSS 2f
Rbus6 bus5 bus6 2.5
Cbus6 bus6 VSS 2f
Rbus7 bus6 bus7 2.5
Cbus7 bus7 VSS 2f
Rbus8 bus7 bus8 2.5
Cbus8 bus8 VSS 2f
Rbus9 bus8 bus9 2.5
Cbus9 bus9 VSS 2f
Rbus10 bus9 bus10 2.5
Cbus10 bus10 VSS 2f
Rbus11 bus10 bus11 2.5
Cbus11 bus11 VSS 2f
Rbus12 bus11 bus12 2.5
Cbus12 bus12 VSS 2f
Rbus13 bus12 bus13 2.5
Cbus13 bus13 VSS 2f
Rbus14 bus13 bus14 2.5
Cbus14 bus14 VSS 2f
Rbus15 bus14 bus15 2.5
Cbus15 bus15 VSS 2f
Rbus16 bus15 bus16 2.5
Cbus16 bus16 VSS 2f
Rbus17 bus16 bus17 2.5
Cbus17 bus17 VSS 2f
Rbus18 bus17 bus18 2.5
Cbus18 bus18 VSS 2f
Rbus19 bus18 bus19 2.5
Cbus19 bus19 VSS 2f
Rbus20 bus19 bus20 2.5
Cbus20 bus20 VSS 2f
Rbus21 bus20 bus21 2.5
Cbus21 bus21 VSS 2f
Rbus22 bus21 bus22 2.5
Cbus22 bus22 VSS 2f
Rbus23 bus22 bus23 2.5
Cbus23 bus23 VSS 2f
Rbus24 bus23 bus24 2.5
Cbus24 bus24 VSS 2f
Rbus25 bus24 bus25 2.5
Cbus25 bus25 VSS 2f
Rbus26 bus25 bus26 2.5
Cbus26 bus26 VSS 2f
Rbus27 bus26 bus27 2.5
Cbus27 bus27 VSS 2f
Rbus28 bus27 bus28 2.5
Cbus28 bus28 VSS 2f
Rbus29 bus28 bus29 2.5
Cbus29 bus29 VSS 2f
Rbus30 bus29 bus30 2.5
Cbus30 bus30 VSS 2f
Rbus31 bus30 bus31 2.5
Cbus31 bus31 VSS 2f

* taps as pi sections
Cstrobe_near0 STROBE0 VSS 4f
Rstrobe0 STROBE0 strobe_cell0 16.7
Cstrobe_far0 strobe_cell0 VSS 4f
Cstrobeb_near0 STROBEB0 VSS 4f
Rstrobeb0 STROBEB0 strobeb_cell0 16.7
Cstrobeb_far0 strobeb_cell0 VSS 4f
Cstrobe_near1 STROBE1 VSS 4f
Rstrobe1 STROBE1 strobe_cell1 16.7
Cstrobe_far1 strobe_cell1 VSS 4f
Cstrobeb_near1 STROBEB1 VSS 4f
Rstrobeb1 STROBEB1 strobeb_cell1 16.7
Cstrobeb_far1 strobeb_cell1 VSS 4f
Cstrobe_near2 STROBE2 VSS 4f
Rstrobe2 STROBE2 strobe_cell2 16.7
Cstrobe_far2 strobe_cell2 VSS 4f
Cstrobeb_near2 STROBEB2 VSS 4f
Rstrobeb2 STROBEB2 strobeb_cell2 16.7
Cstrobeb_far2 strobeb_cell2 VSS 4f
Cstrobe_near3 STROBE3 VSS 4f
Rstrobe3 STROBE3 strobe_cell3 16.7
Cstrobe_far3 strobe_cell3 VSS 4f
Cstrobeb_near3 STROBEB3 VSS 4f
Rstrobeb3 STROBEB3 strobeb_cell3 16.7
Cstrobeb_far3 strobeb_cell3 VSS 4f
Cstrobe_near4 STROBE4 VSS 4f
Rstrobe4 STROBE4 strobe_cell4 16.7
Cstrobe_far4 strobe_cell4 VSS 4f
Cstrobeb_near4 STROBEB4 VSS 4f
Rstrobeb4 STROBEB4 strobeb_cell4 16.7
Cstrobeb_far4 strobeb_cell4 VSS 4f
Cstrobe_near5 STROBE5 VSS 4f
Rstrobe5 STROBE5 strobe_cell5 16.7
Cstrobe_far5 strobe_cell5 VSS 4f
Cstrobeb_near5 STROBEB5 VSS 4f
Rstrobeb5 STROBEB5 strobeb_cell5 16.7
Cstrobeb_far5 strobeb_cell5 VSS 4f
Cstrobe_near6 STROBE6 VSS 4f
Rstrobe6 STROBE6 strobe_cell6 16.7
Cstrobe_far6 strobe_cell6 VSS 4f
Cstrobeb_near6 STROBEB6 VSS 4f
Rstrobeb6 STROBEB6 strobeb_cell6 16.7
Cstrobeb_far6 strobeb_cell6 VSS 4f
Cstrobe_near7 STROBE7 VSS 4f
Rstrobe7 STROBE7 strobe_cell7 16.7
Cstrobe_far7 strobe_cell7 VSS 4f
Cstrobeb_near7 STROBEB7 VSS 4f
Rstrobeb7 STROBEB7 strobeb_cell7 16.7
Cstrobeb_far7 strobeb_cell7 VSS 4f
Cstrobe_near8 STROBE8 VSS 4f
Rstrobe8 STROBE8 strobe_cell8 16.7
Cstrobe_far8 strobe_cell8 VSS 4f
Cstrobeb_near8 STROBEB8 VSS 4f
Rstrobeb8 STROBEB8 strobeb_cell8 16.7
Cstrobeb_far8 strobeb_cell8 VSS 4f
Cstrobe_near9 STROBE9 VSS 4f
Rstrobe9 STROBE9 strobe_cell9 16.7
Cstrobe_far9 strobe_cell9 VSS 4f
Cstrobeb_near9 STROBEB9 VSS 4f
Rstrobeb9 STROBEB9 strobeb_cell9 16.7
Cstrobeb_far9 strobeb_cell9 VSS 4f
Cstrobe_near10 STROBE10 VSS 4f
Rstrobe10 STROBE10 strobe_cell10 16.7
Cstrobe_far10 strobe_cell10 VSS 4f
Cstrobeb_near10 STROBEB10 VSS 4f
Rstrobeb10 STROBEB10 strobeb_cell10 16.7
Cstrobeb_far10 strobeb_cell10 VSS 4f
Cstrobe_near11 STROBE11 VSS 4f
Rstrobe11 STROBE11 strobe_cell11 16.7
Cstrobe_far11 strobe_cell11 VSS 4f
Cstrobeb_near11 STROBEB11 VSS 4f
Rstrobeb11 STROBEB11 strobeb_cell11 16.7
Cstrobeb_far11 strobeb_cell11 VSS 4f
Cstrobe_near12 STROBE12 VSS 4f
Rstrobe12 STROBE12 strobe_cell12 16.7
Cstrobe_far12 strobe_cell12 VSS 4f
Cstrobeb_near12 STROBEB12 VSS 4f
Rstrobeb12 STROBEB12 strobeb_cell12 16.7
Cstrobeb_far12 strobeb_cell12 VSS 4f
Cstrobe_near13 STROBE13 VSS 4f
Rstrobe13 STROBE13 strobe_cell13 16.7
Cstrobe_far13 strobe_cell13 VSS 4f
Cstrobeb_near13 STROBEB13 VSS 4f
Rstrobeb13 STROBEB13 strobeb_cell13 16.7
Cstrobeb_far13 strobeb_cell13 VSS 4f
Cstrobe_near14 STROBE14 VSS 4f
Rstrobe14 STROBE14 strobe_cell14 16.7
Cstrobe_far14 strobe_cell14 VSS 4f
Cstrobeb_near14 STROBEB14 VSS 4f
Rstrobeb14 STROBEB14 strobeb_cell14 16.7
Cstrobeb_far14 strobeb_cell14 VSS 4f
Cstrobe_near15 STROBE15 VSS 4f
Rstrobe15 STROBE15 strobe_cell15 16.7
Cstrobe_far15 strobe_cell15 VSS 4f
Cstrobeb_near15 STROBEB15 VSS 4f
Rstrobeb15 STROBEB15 strobeb_cell15 16.7
Cstrobeb_far15 strobeb_cell15 VSS 4f
Cstrobe_near16 STROBE16 VSS 4f
Rstrobe16 STROBE16 strobe_cell16 16.7
Cstrobe_far16 strobe_cell16 VSS 4f
Cstrobeb_near16 STROBEB16 VSS 4f
Rstrobeb16 STROBEB16 strobeb_cell16 16.7
Cstrobeb_far16 strobeb_cell16 VSS 4f
Cstrobe_near17 STROBE17 VSS 4f
Rstrobe17 STROBE17 strobe_cell17 16.7
Cstrobe_far17 strobe_cell17 VSS 4f
Cstrobeb_near17 STROBEB17 VSS 4f
Rstrobeb17 STROBEB17 strobeb_cell17 16.7
Cstrobeb_far17 strobeb_cell17 VSS 4f
Cstrobe_near18 STROBE18 VSS 4f
Rstrobe18 STROBE18 strobe_cell18 16.7
Cstrobe_far18 strobe_cell18 VSS 4f
Cstrobeb_near18 STROBEB18 VSS 4f
Rstrobeb18 STROBEB18 strobeb_cell18 16.7
Cstrobeb_far18 strobeb_cell18 VSS 4f
Cstrobe_near19 STROBE19 VSS 4f
Rstrobe19 STROBE19 strobe_cell19 16.7
Cstrobe_far19 strobe_cell19 VSS 4f
Cstrobeb_near19 STROBEB19 VSS 4f
Rstrobeb19 STROBEB19 strobeb_cell19 16.7
Cstrobeb_far19 strobeb_cell19 VSS 4f
Cstrobe_near20 STROBE20 VSS 4f
Rstrobe20 STROBE20 strobe_cell20 16.7
Cstrobe_far20 strobe_cell20 VSS 4f
Cstrobeb_near20 STROBEB20 VSS 4f
Rstrobeb20 STROBEB20 strobeb_cell20 16.7
Cstrobeb_far20 strobeb_cell20 VSS 4f
Cstrobe_near21 STROBE21 VSS 4f
Rstrobe21 STROBE21 strobe_cell21 16.7
Cstrobe_far21 strobe_cell21 VSS 4f
Cstrobeb_near21 STROBEB21 VSS 4f
Rstrobeb21 STROBEB21 strobeb_cell21 16.7
Cstrobeb_far21 strobeb_cell21 VSS 4f
Cstrobe_near22 STROBE22 VSS 4f
Rstrobe22 STROBE22 strobe_cell22 16.7
Cstrobe_far22 strobe_cell22 VSS 4f
Cstrobeb_near22 STROBEB22 VSS 4f
Rstrobeb22 STROBEB22 strobeb_cell22 16.7
Cstrobeb_far22 strobeb_cell22 VSS 4f
Cstrobe_near23 STROBE23 VSS 4f
Rstrobe23 STROBE23 strobe_cell23 16.7
Cstrobe_far23 strobe_cell23 VSS 4f
Cstrobeb_near23 STROBEB23 VSS 4f
Rstrobeb23 STROBEB23 strobeb_cell23 16.7
Cstrobeb_far23 strobeb_cell23 VSS 4f
Cstrobe_near24 STROBE24 VSS 4f
Rstrobe24 STROBE24 strobe_cell24 16.7
Cstrobe_far24 strobe_cell24 VSS 4f
Cstrobeb_near24 STROBEB24 VSS 4f
Rstrobeb24 STROBEB24 strobeb_cell24 16.7
Cstrobeb_far24 strobeb_cell24 VSS 4f
Cstrobe_near25 STROBE25 VSS 4f
Rstrobe25 STROBE25 strobe_cell25 16.7
Cstrobe_far25 strobe_cell25 VSS 4f
Cstrobeb_near25 STROBEB25 VSS 4f
Rstrobeb25 STROBEB25 strobeb_cell25 16.7
Cstrobeb_far25 strobeb_cell25 VSS 4f
Cstrobe_near26 STROBE26 VSS 4f
Rstrobe26 STROBE26 strobe_cell26 16.7
Cstrobe_far26 strobe_cell26 VSS 4f
Cstrobeb_near26 STROBEB26 VSS 4f
Rstrobeb26 STROBEB26 strobeb_cell26 16.7
Cstrobeb_far26 strobeb_cell26 VSS 4f
Cstrobe_near27 STROBE27 VSS 4f
Rstrobe27 STROBE27 strobe_cell27 16.7
Cstrobe_far27 strobe_cell27 VSS 4f
Cstrobeb_near27 STROBEB27 VSS 4f
Rstrobeb27 STROBEB27 strobeb_cell27 16.7
Cstrobeb_far27 strobeb_cell27 VSS 4f
Cstrobe_near28 STROBE28 VSS 4f
Rstrobe28 STROBE28 strobe_cell28 16.7
Cstrobe_far28 strobe_cell28 VSS 4f
Cstrobeb_near28 STROBEB28 VSS 4f
Rstrobeb28 STROBEB28 strobeb_cell28 16.7
Cstrobeb_far28 strobeb_cell28 VSS 4f
Cstrobe_near29 STROBE29 VSS 4f
Rstrobe29 STROBE29 strobe_cell29 16.7
Cstrobe_far29 strobe_cell29 VSS 4f
Cstrobeb_near29 STROBEB29 VSS 4f
Rstrobeb29 STROBEB29 strobeb_cell29 16.7
Cstrobeb_far29 strobeb_cell29 VSS 4f
Cstrobe_near30 STROBE30 VSS 4f
Rstrobe30 STROBE30 strobe_cell30 16.7
Cstrobe_far30 strobe_cell30 VSS 4f
Cstrobeb_near30 STROBEB30 VSS 4f
Rstrobeb30 STROBEB30 strobeb_cell30 16.7
Cstrobeb_far30 strobeb_cell30 VSS 4f
Cstrobe_near31 STROBE31 VSS 4f
Rstrobe31 STROBE31 strobe_cell31 16.7
Cstrobe_far31 strobe_cell31 VSS 4f
Cstrobeb_near31 STROBEB31 VSS 4f
Rstrobeb31 STROBEB31 strobeb_cell31 16.7
Cstrobeb_far31 strobeb_cell31 VSS 4f

* cells
xcell0 in0 bus0 strobe_cell0 strobeb_cell0 RSEL0 VDD VSS sample_array_cell
xcell1 in1 bus1 strobe_cell1 strobeb_cell1 RSEL1 VDD VSS sample_array_cell
xcell2 in2 bus2 strobe_cell2 strobeb_cell2 RSEL2 VDD VSS sample_array_cell
xcell3 in3 bus3 strobe_cell3 strobeb_cell3 RSEL3 VDD VSS sample_array_cell
xcell4 in4 bus4 strobe_cell4 strobeb_cell4 RSEL4 VDD VSS sample_array_cell
xcell5 in5 bus5 strobe_cell5 strobeb_cell5 RSEL5 VDD VSS sample_array_cell
xcell6 in6 bus6 strobe_cell6 strobeb_cell6 RSEL6 VDD VSS sample_array_cell
xcell7 in7 bus7 strobe_cell7 strobeb_cell7 RSEL7 VDD VSS sample_array_cell
xcell8 in8 bus8 strobe_cell8 strobeb_cell8 RSEL8 VDD VSS sample_array_cell
xcell9 in9 bus9 strobe_cell9 strobeb_cell9 RSEL9 VDD VSS sample_array_cell
xcell10 in10 bus10 strobe_cell10 strobeb_cell10 RSEL10 VDD VSS sample_array_cell
xcell11 in11 bus11 strobe_cell11 strobeb_cell11 RSEL11 VDD VSS sample_array_cell
xcell12 in12 bus12 strobe_cell12 strobeb_cell12 RSEL12 VDD VSS sample_array_cell
xcell13 in13 bus13 strobe_cell13 strobeb_cell13 RSEL13 VDD VSS sample_array_cell
xcell14 in14 bus14 strobe_cell14 strobeb_cell14 RSEL14 VDD VSS sample_array_cell
xcell15 in15 bus15 strobe_cell15 strobeb_cell15 RSEL15 VDD VSS sample_array_cell
xcell16 in16 bus16 strobe_cell16 strobeb_cell16 RSEL16 VDD VSS sample_array_cell
xcell17 in17 bus17 strobe_cell17 strobeb_cell17 RSEL17 VDD VSS sample_array_cell
xcell18 in18 bus18 strobe_cell18 strobeb_cell18 RSEL18 VDD VSS sample_array_cell
xcell19 in19 bus19 strobe_cell19 strobeb_cell19 RSEL19 VDD VSS sample_array_cell
xcell20 in20 bus20 strobe_cell20 strobeb_cell20 RSEL20 VDD VSS sample_array_cell
xcell21 in21 bus21 strobe_cell21 strobeb_cell21 RSEL21 VDD VSS sample_array_cell
xcell22 in22 bus22 strobe_cell22 strobeb_cell22 RSEL22 VDD VSS sample_array_cell
xcell23 in23 bus23 strobe_cell23 strobeb_cell23 RSEL23 VDD VSS sample_array_cell
xcell24 in24 bus24 strobe_cell24 strobeb_cell24 RSEL24 VDD VSS sample_array_cell
xcell25 in25 bus25 strobe_cell25 strobeb_cell25 RSEL25 VDD VSS sample_array_cell
xcell26 in26 bus26 strobe_cell26 strobeb_cell26 RSEL26 VDD VSS sample_array_cell
xcell27 in27 bus27 strobe_cell27 strobeb_cell27 RSEL27 VDD VSS sample_array_cell
xcell28 in28 bus28 strobe_cell28 strobeb_cell28 RSEL28 VDD VSS sample_array_cell
xcell29 in29 bus29 strobe_cell29 strobeb_cell29 RSEL29 VDD VSS sample_array_cell
xcell30 in30 bus30 strobe_cell30 strobeb_cell30 RSEL30 VDD VSS sample_array_cell
xcell31 in31 bus31 strobe_cell31 strobeb_cell31 RSEL31 VDD VSS sample_array_cell
.ends sample_array
