* SUMAC-STROBE trigger comparator

* StrongARM latch, evaluates while CK is high
.subckt trigger_latch CK LEVEL HELD FIRE_B VDD VSS
* about 8 fF on CK
XMCKN clock CK VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCKP clock CK VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTOP top clock VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* One clock phase after a pulse the held node stands under 100 mV over the
* level, so the latch's own offset must be small against that. Held and level
* sit near 0.24 V, where these inputs run far above threshold and gain
* little, so the cross-coupled pairs count nearly one to one at the input.
* Inputs 6/0.35 and the pairs below give about 10 mV sigma of latch offset
* at ss, 1.62 V, 85 C, against 14 to 18 mV with 3/0.35 inputs and 2/0.35 and
* 1.5/0.15 pairs, for 4 ps more delay at 10 mV.
XMINF side_fire LEVEL top VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMINQ side_quiet HELD top VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58
* lvt cross-coupled pairs, because regular devices are nearly off at mid-rail
* at ss_cold (tau 190 ps, now about 35 ps)
XMPCF fire quiet side_fire VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPCQ quiet fire side_quiet VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMNCF fire quiet VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNCQ quiet fire VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMRSF fire clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRSQ quiet clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRXF side_fire clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMRXQ side_quiet clock VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* equal load on both decision nodes
XMOFN FIRE_B fire VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOFP FIRE_B fire VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOQN quiet_b quiet VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMOQP quiet_b quiet VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* gate load of the set gate on the quiet side
XMDQN VSS quiet_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMDQP VDD quiet_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends trigger_latch

.subckt trigger VIN VTH CKA CKB CLR IBIAS TRIG VDD VSS

* bias, 10 uA in, 20 uA PMOS diode
XMREF IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPSINK pbias IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* wide and lvt for tail headroom at ss_cold
XMPDIODE pbias pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* first preamplifier, 680 uA at tt
* The tails use the diode's 16 um finger, so that they sit in its model bin.
* 30 fingers of the diode, 170 mV over vdsat at 0.42 V and ss_cold
XMTAIL1 tail1 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=0.5 nf=30 ad=69.6 as=74.24 pd=488.7 ps=521.3
* 1.2 mV sigma of pair offset, moderate inversion for gain
XMIN1N first_n VIN tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XMIN1P first_p VTH tail1 VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
* 1.5 kohm for 0.45 V common mode, 70 um2 for 0.4 mV of offset
XRLOAD1N first_n VSS VSS sky130_fd_pr__res_high_po w=4 l=17.2
XRLOAD1P first_p VSS VSS sky130_fd_pr__res_high_po w=4 l=17.2

* second preamplifier, 400 uA
XMTAIL2 tail2 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=0.5 nf=20 ad=46.4 as=51.04 pd=325.8 ps=358.4
* 4.4 mV sigma, 1.2 mV at the input, small enough not to slow the first stage
XMIN2N second_n first_p tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
XMIN2P second_p first_n tail2 VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* 3.4 kohm, common mode for the stretcher
XRLOAD2N second_n VSS VSS sky130_fd_pr__res_high_po w=2 l=19.6
XRLOAD2P second_p VSS VSS sky130_fd_pr__res_high_po w=2 l=19.6

* stretcher
* The mirror-loaded stage swings rail to rail, and the follower charges the
* hold capacitor fast while the leak lets it fall slowly, so a short positive
* excursion stays above the decision level past the next latch decision.
* The level is a quarter-size replica of the balanced mirror with a copy of
* the follower, which keeps the decision at zero input at every corner.
* 200 uA, slew of the swing node
XMTAIL3 tail3 pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=10 ad=23.2 as=27.84 pd=162.9 ps=195.5
* gm for small overdrives, tail headroom at ss_cold
XMIN3D mirror second_p tail3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMIN3S swing second_n tail3 VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* lvt keeps the balance point low in the swing
XMMIRD mirror mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMMIRS swing mirror VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* strong enough to charge the hold capacitor
XMPEAK VDD swing held VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* 60 fF against latch kickback
XCHOLD held VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* 45 kohm, 2.7 ns release at tt: at ff, 1.62 V, 85 C the held node still
* stands 86 mV over the level at the decision that follows a 1 ns pulse by a
* clock phase, and at ss_cold it is back under the level about 6 ns after
* the pulse starts, well before the latch is freed again
XRLEAK held VSS VSS sky130_fd_pr__res_high_po w=1 l=135
* a quarter of the balanced mirror current by ratio, 33 uA at tt with its
* higher Vds, which puts the decision about 1 mV over VTH
XMREPSRC balance pbias VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMREPD balance balance VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMREPF VDD balance level VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCLEVEL level VSS sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* the same as the leak, so that the replica carries the follower's current
XRLEVEL level VSS VSS sky130_fd_pr__res_high_po w=1 l=135

* StrongARM latches, one on each clock phase
xlatch_a CKA level held fire_a_b VDD VSS trigger_latch
xlatch_b CKB level held fire_b_b VDD VSS trigger_latch

* either decision sets
* lvt, so that a set pulse of 70 ps sets the latch at ss_cold
XMSETPA set fire_a_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSETPB set fire_b_b VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSETNA set fire_a_b set_mid VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSETNB set_mid fire_b_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* set-reset latch, CLR dominant
* lvt throughout for regeneration at ss_cold (tau 30 ps)
* set pull-down wins over the series pull-up
XMQBN1 state_b set VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQBN2 state_b state VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQBP1 qb_mid set VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMQBP2 state_b state qb_mid VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMQN1 state CLR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQN2 state state_b VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMQP1 q_mid CLR VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMQP2 state state_b q_mid VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* output buffer
XMBUF1N trig_b state VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMBUF1P trig_b state VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUF2N TRIG trig_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBUF2P TRIG trig_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trigger
