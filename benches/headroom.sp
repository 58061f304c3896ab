headroom: every tail and current source with the inputs at the top of their range on a 1.62 V supply
* The supply is 1.62 V at every corner, so ss_cold and the ff, 85 C, 1.62 V
* crossing are both covered. VIN and VTH sit at 0.42 V, BUS is precharged to
* 0.27 V, and the clock legs are balanced at their 0.3 V common mode, where the
* receiver's tail sits highest.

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

xclock ckp ckn ibias_ck cka ckb vdd 0 clock_receiver
xtrigger vin vth cka ckb clr ibias_trig trig vdd 0 trigger
xread bus vpre pre rden raddr raddr raddr raddr raddr
+ RSEL0 RSEL1 RSEL2 RSEL3 RSEL4 RSEL5 RSEL6 RSEL7 RSEL8 RSEL9 RSEL10 RSEL11 RSEL12 RSEL13 RSEL14 RSEL15 RSEL16 RSEL17 RSEL18 RSEL19 RSEL20 RSEL21 RSEL22 RSEL23 RSEL24 RSEL25 RSEL26 RSEL27 RSEL28 RSEL29 RSEL30 RSEL31
+ ibias_rd vout vdd 0 readout

.control
set num_threads=1
op
let margin_mv = 1e6

let clock_tail_mv = 1000*(abs(@m.xclock.xmtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xclock.xmtail.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
echo "clock_tail_mv = $&clock_tail_mv"
let margin_mv = min(margin_mv, clock_tail_mv)
let clock_sink_mv = 1000*(abs(@m.xclock.xmsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xclock.xmsink.msky130_fd_pr__nfet_01v8[vdsat]))
echo "clock_sink_mv = $&clock_sink_mv"
let margin_mv = min(margin_mv, clock_sink_mv)
let clock_mirror_left_mv = 1000*(abs(@m.xclock.xmtopl.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xclock.xmtopl.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "clock_mirror_left_mv = $&clock_mirror_left_mv"
let margin_mv = min(margin_mv, clock_mirror_left_mv)
let clock_mirror_right_mv = 1000*(abs(@m.xclock.xmtopr.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xclock.xmtopr.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "clock_mirror_right_mv = $&clock_mirror_right_mv"
let margin_mv = min(margin_mv, clock_mirror_right_mv)
let clock_pull_down_a_mv = 1000*(abs(@m.xclock.xmdna.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xclock.xmdna.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "clock_pull_down_a_mv = $&clock_pull_down_a_mv"
let margin_mv = min(margin_mv, clock_pull_down_a_mv)
let clock_pull_down_b_mv = 1000*(abs(@m.xclock.xmdnb.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xclock.xmdnb.msky130_fd_pr__nfet_01v8_lvt[vdsat]))
echo "clock_pull_down_b_mv = $&clock_pull_down_b_mv"
let margin_mv = min(margin_mv, clock_pull_down_b_mv)
let clock_pull_up_a_mv = 1000*(abs(@m.xclock.xmupa.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmupa.msky130_fd_pr__pfet_01v8[vdsat]))
echo "clock_pull_up_a_mv = $&clock_pull_up_a_mv"
let margin_mv = min(margin_mv, clock_pull_up_a_mv)
let clock_pull_up_b_mv = 1000*(abs(@m.xclock.xmupb.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xclock.xmupb.msky130_fd_pr__pfet_01v8[vdsat]))
echo "clock_pull_up_b_mv = $&clock_pull_up_b_mv"
let margin_mv = min(margin_mv, clock_pull_up_b_mv)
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
