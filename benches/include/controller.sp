* Acquisition controller through d_cosim in Icarus, buffered by kit inverters
* Build build/cosim/acq_controller.vvp first (make cosim). Bridges get explicit
* delays and edges, because XSPICE defaults them to 1 ns. BENCH_CLK, a digital
* node, replaces CLK125 while SELECT is high. It stays digital because an
* analog clock with the sharp edges that the co-simulation needs collapses the
* time step at each of its edges through the whole readout.
.subckt controller CLK125 BENCH_CLK SELECT TRIG RST_N ARM FORCE POST1 POST0
+ RUN CLR PRE RDEN SAMPLE RADDR4 RADDR3 RADDR2 RADDR1 RADDR0 BUSY VDD VSS

abridge_in [CLK125 SELECT RST_N ARM FORCE POST1 POST0 TRIG]
+ [d_clk125 d_select d_rst_n d_arm d_force d_post1 d_post0 d_trig] controller_in
.model controller_in adc_bridge(in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=10p fall_delay=10p)

acore [d_clk125 BENCH_CLK d_select d_rst_n d_arm d_force d_post1 d_post0 d_trig]
+ [d_run d_clr d_pre d_rden d_sample d_a4 d_a3 d_a2 d_a1 d_a0 d_busy] controller_core
.model controller_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/acq_controller.vvp"] delay=10p

abridge_out [d_run d_clr d_pre d_rden d_sample d_a4 d_a3 d_a2 d_a1 d_a0 d_busy]
+ [b_run b_clr b_pre b_rden b_sample b_a4 b_a3 b_a2 b_a1 b_a0 BUSY] controller_out
.model controller_out dac_bridge(out_low=0 out_high={vddd} out_undef={0.5*vddd} t_rise=100p t_fall=100p)

* output buffers
xi_run b_run VSS VSS VDD VDD n_run sky130_fd_sc_hd__inv_2
xo_run n_run VSS VSS VDD VDD RUN sky130_fd_sc_hd__inv_4
xi_clr b_clr VSS VSS VDD VDD n_clr sky130_fd_sc_hd__inv_2
xo_clr n_clr VSS VSS VDD VDD CLR sky130_fd_sc_hd__inv_4
xi_pre b_pre VSS VSS VDD VDD n_pre sky130_fd_sc_hd__inv_2
xo_pre n_pre VSS VSS VDD VDD PRE sky130_fd_sc_hd__inv_4
xi_rden b_rden VSS VSS VDD VDD n_rden sky130_fd_sc_hd__inv_2
xo_rden n_rden VSS VSS VDD VDD RDEN sky130_fd_sc_hd__inv_4
xi_sample b_sample VSS VSS VDD VDD n_sample sky130_fd_sc_hd__inv_2
xo_sample n_sample VSS VSS VDD VDD SAMPLE sky130_fd_sc_hd__inv_4
xi_a4 b_a4 VSS VSS VDD VDD n_a4 sky130_fd_sc_hd__inv_2
xo_a4 n_a4 VSS VSS VDD VDD RADDR4 sky130_fd_sc_hd__inv_4
xi_a3 b_a3 VSS VSS VDD VDD n_a3 sky130_fd_sc_hd__inv_2
xo_a3 n_a3 VSS VSS VDD VDD RADDR3 sky130_fd_sc_hd__inv_4
xi_a2 b_a2 VSS VSS VDD VDD n_a2 sky130_fd_sc_hd__inv_2
xo_a2 n_a2 VSS VSS VDD VDD RADDR2 sky130_fd_sc_hd__inv_4
xi_a1 b_a1 VSS VSS VDD VDD n_a1 sky130_fd_sc_hd__inv_2
xo_a1 n_a1 VSS VSS VDD VDD RADDR1 sky130_fd_sc_hd__inv_4
xi_a0 b_a0 VSS VSS VDD VDD n_a0 sky130_fd_sc_hd__inv_2
xo_a0 n_a0 VSS VSS VDD VDD RADDR0 sky130_fd_sc_hd__inv_4
.ends controller
