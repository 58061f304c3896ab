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
xtrigger vin vth cka ckb clr ibias_trig trig vdd 0 trigger
xread bus vpre pre rden raddr raddr raddr raddr raddr
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23 RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ ibias_rd vout vdd 0 readout

.control
set num_threads=1
op
let margin_mv = 1e6

let clock_tail1_mv = 1000*(abs(@m.xclock.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xclock.xmtail1.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "clock_tail1_mv = $&clock_tail1_mv"
let margin_mv = min(margin_mv, clock_tail1_mv)
let clock_tail2_mv = 1000*(abs(@m.xclock.xmtail2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtail2.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_tail2_mv = $&clock_tail2_mv"
let margin_mv = min(margin_mv, clock_tail2_mv)
let clock_sink_mv = 1000*(abs(@m.xclock.xmsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmsink.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_sink_mv = $&clock_sink_mv"
let margin_mv = min(margin_mv, clock_sink_mv)
let clock_level_source_mv = 1000*(abs(@m.xclock.xmlevsrc.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xclock.xmlevsrc.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "clock_level_source_mv = $&clock_level_source_mv"
let margin_mv = min(margin_mv, clock_level_source_mv)
let clock_trim_mirror_mv = 1000*(abs(@m.xclock.xmtrm.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtrm.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_trim_mirror_mv = $&clock_trim_mirror_mv"
let margin_mv = min(margin_mv, clock_trim_mirror_mv)
* trim bit sources and sinks, the least of each
let clock_trim_source_mv = 1e6
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtpx.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtpx.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtp0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtp0.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtp1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtp1.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtp2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtp2.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtp3.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtp3.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtp4.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtp4.msky130_fd_pr__pfet_01v8[vdsat])))
let clock_trim_source_mv = min(clock_trim_source_mv, 1000*(abs(@m.xclock.xmtp5.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmtp5.msky130_fd_pr__pfet_01v8[vdsat])))
echo "clock_trim_source_mv = $&clock_trim_source_mv"
let margin_mv = min(margin_mv, clock_trim_source_mv)
let clock_trim_sink_mv = 1e6
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtnx.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtnx.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtn0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtn0.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtn1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtn1.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtn2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtn2.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtn3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtn3.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtn4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtn4.msky130_fd_pr__nfet_01v8[vdsat])))
let clock_trim_sink_mv = min(clock_trim_sink_mv, 1000*(abs(@m.xclock.xmtn5.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmtn5.msky130_fd_pr__nfet_01v8[vdsat])))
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
