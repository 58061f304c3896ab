headroom: every tail and current source with the inputs at the top of their range on a 1.62 V supply
* The supply is 1.62 V at every corner, so ss_cold and the ff, 85 C, 1.62 V
* crossing are both covered. VIN and VTH sit at 0.42 V, BUS is precharged to
* 0.27 V, and the clock legs are balanced at their 0.3 V common mode, where the
* receiver's first tail sits highest.

Vdd vdd 0 1.62
Ibias_ck vdd ibias_ck 10u
Ibias_trig vdd ibias_trig 10u
Ibias_rd vdd ibias_rd 10u

Vckp ckp 0 0.3
Vckn ckn 0 0.3
Vin vin 0 0.42
Vth vth 0 0.42
Vclr clr 0 1.62
Vpre_level vpre 0 0.27
Vpre pre 0 1.62
Vrden rden 0 0
Vaddr raddr 0 0

* skew trim at its centre, code 32, so that every trim bit's source and sink carry
* their current
xclock ckp ckn ibias_ck 0 0 0 0 0 vdd cka ckb vdd 0 clock_receiver

* The receiver is drawn, and its extracted devices are renumbered, so its current
* sources are read from replicas of the same size on copies of their gate and
* drain voltages. A replica's vds and vdsat are then those of the device.
.subckt copy out node
Ecopy out 0 node 0 1
.ends copy
xtail1_d rtail1_d xclock.tail1 copy
xpbias rpbias xclock.pbias copy
xtail2_d rtail2_d xclock.tail2 copy
xlev_d rlev_d xclock.vlev copy
xtrn rtrn xclock.trn copy
xtrp rtrp xclock.trp copy
xta rta xclock.ta copy
xtb rtb xclock.tb copy
XRTAIL1 rtail1_d rpbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=15 ad=9.28 as=9.28 pd=68.64 ps=68.64
XRTAIL2 rtail2_d ibias_ck 0 0 sky130_fd_pr__nfet_01v8 w=120 l=1 nf=60 ad=17.4 as=17.98 pd=137.4 ps=142
XRSINK rpbias ibias_ck 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XRLEVSRC rlev_d rpbias vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRTRM rtrp rtrn 0 0 sky130_fd_pr__nfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
XRTPX rta rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XRTNX rtb rtrn 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtp0 rtp0 xclock.tp0 copy
XRTP0 rtp0 rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtn0 rtn0 xclock.tn0 copy
XRTN0 rtn0 rtrn 0 0 sky130_fd_pr__nfet_01v8 w=1.68 l=4 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xtp1 rtp1 xclock.tp1 copy
XRTP1 rtp1 rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=4 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xtn1 rtn1 xclock.tn1 copy
XRTN1 rtn1 rtrn 0 0 sky130_fd_pr__nfet_01v8 w=3.36 l=4 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
xtp2 rtp2 xclock.tp2 copy
XRTP2 rtp2 rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=6.72 l=4 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xtn2 rtn2 xclock.tn2 copy
XRTN2 rtn2 rtrn 0 0 sky130_fd_pr__nfet_01v8 w=6.72 l=4 nf=4 ad=0.9744 as=1.462 pd=7.88 ps=11.82
xtp3 rtp3 xclock.tp3 copy
XRTP3 rtp3 rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=13.44 l=4 nf=8 ad=1.949 as=2.436 pd=15.76 ps=19.7
xtn3 rtn3 xclock.tn3 copy
XRTN3 rtn3 rtrn 0 0 sky130_fd_pr__nfet_01v8 w=13.44 l=4 nf=8 ad=1.949 as=2.436 pd=15.76 ps=19.7
xtp4 rtp4 xclock.tp4 copy
XRTP4 rtp4 rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=26.88 l=4 nf=16 ad=3.898 as=4.385 pd=31.52 ps=35.46
xtn4 rtn4 xclock.tn4 copy
XRTN4 rtn4 rtrn 0 0 sky130_fd_pr__nfet_01v8 w=26.88 l=4 nf=16 ad=3.898 as=4.385 pd=31.52 ps=35.46
xtp5 rtp5 xclock.tp5 copy
XRTP5 rtp5 rtrp vdd vdd sky130_fd_pr__pfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
xtn5 rtn5 xclock.tn5 copy
XRTN5 rtn5 rtrn 0 0 sky130_fd_pr__nfet_01v8 w=53.76 l=4 nf=32 ad=7.795 as=8.282 pd=63.04 ps=66.98
xtrigger vin vth cka ckb clr ibias_trig trig vdd 0 trigger
xread bus vpre pre rden raddr raddr raddr raddr raddr
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23 RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ ibias_rd vout vdd 0 readout

.control
set num_threads=1
op
let margin_mv = 1e6

let clock_tail1_mv = 1000*(abs(@m.xrtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "clock_tail1_mv = $&clock_tail1_mv"
let margin_mv = min(margin_mv, clock_tail1_mv)
let clock_tail2_mv = 1000*(abs(@m.xrtail2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtail2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_tail2_mv = $&clock_tail2_mv"
let margin_mv = min(margin_mv, clock_tail2_mv)
let clock_sink_mv = 1000*(abs(@m.xrsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrsink.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_sink_mv = $&clock_sink_mv"
let margin_mv = min(margin_mv, clock_sink_mv)
let clock_level_source_mv = 1000*(abs(@m.xrlevsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xrlevsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "clock_level_source_mv = $&clock_level_source_mv"
let margin_mv = min(margin_mv, clock_level_source_mv)
let clock_trim_mirror_mv = 1000*(abs(@m.xrtrm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtrm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_trim_mirror_mv = $&clock_trim_mirror_mv"
let margin_mv = min(margin_mv, clock_trim_mirror_mv)
* trim bit sources and sinks, the least of each
let clock_trim_source_mv = 1e6
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtpx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtpx.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp0.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp1.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp2.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp3.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp4.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xrtp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xrtp5.msky130_fd_pr__pfet_01v8[vdsat])))
echo "clock_trim_source_mv = $&clock_trim_source_mv"
let margin_mv = min(margin_mv, clock_trim_source_mv)
let clock_trim_sink_mv = 1e6
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtnx.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtn0.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtn1.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtn2.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtn3.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtn4.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xrtn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xrtn5.msky130_fd_pr__nfet_01v8[vdsat])))
echo "clock_trim_sink_mv = $&clock_trim_sink_mv"
let margin_mv = min(margin_mv, clock_trim_sink_mv)
let trigger_tail1_mv = 1000*(abs(@m.xtrigger.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrigger.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "trigger_tail1_mv = $&trigger_tail1_mv"
let margin_mv = min(margin_mv, trigger_tail1_mv)
let trigger_tail2_mv = 1000*(abs(@m.xtrigger.xmtail2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrigger.xmtail2.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "trigger_tail2_mv = $&trigger_tail2_mv"
let margin_mv = min(margin_mv, trigger_tail2_mv)
let trigger_tail3_mv = 1000*(abs(@m.xtrigger.xmtail3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrigger.xmtail3.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "trigger_tail3_mv = $&trigger_tail3_mv"
let margin_mv = min(margin_mv, trigger_tail3_mv)
let trigger_replica_mv = 1000*(abs(@m.xtrigger.xmrepsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xtrigger.xmrepsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "trigger_replica_mv = $&trigger_replica_mv"
let margin_mv = min(margin_mv, trigger_replica_mv)
let trigger_sink_mv = 1000*(abs(@m.xtrigger.xmpsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xtrigger.xmpsink.msky130_fd_pr__nfet_01v8[vdsat]))
echo "trigger_sink_mv = $&trigger_sink_mv"
let margin_mv = min(margin_mv, trigger_sink_mv)
let readout_source_mv = 1000*(abs(@m.xread.xmsrc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xread.xmsrc.msky130_fd_pr__pfet_01v8[vdsat]))
echo "readout_source_mv = $&readout_source_mv"
let margin_mv = min(margin_mv, readout_source_mv)
let readout_sink_mv = 1000*(abs(@m.xread.xmbm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xread.xmbm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "readout_sink_mv = $&readout_sink_mv"
let margin_mv = min(margin_mv, readout_sink_mv)
echo "margin_mv = $&margin_mv"
.endc
.end
