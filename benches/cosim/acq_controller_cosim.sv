// d_cosim wrapper: one input vector and one output vector
// The record bench parks the 500 MHz clock during readout and hands the
// controller to a bench clock, so the clock is selected here, in the bench.
`timescale 1ns / 100ps

module acq_controller_cosim (
    input  logic [8:0]  in_bus,
    output logic [10:0] out_bus
);

    logic clk125, bench_clk, clock_select;
    logic rst_n, arm, force_trigger, trig;
    logic [1:0] post;
    logic run, clr, pre, rden, adc_sample, busy;
    logic [4:0] raddr, oldest;

    assign {clk125, bench_clk, clock_select, rst_n, arm, force_trigger, post, trig} = in_bus;
    assign out_bus = {run, clr, pre, rden, adc_sample, raddr, busy};

    acq_controller controller (
        .clk(clock_select ? bench_clk : clk125), .rst_n(rst_n), .arm(arm),
        .force_trigger(force_trigger), .post(post), .trig(trig), .run(run), .clr(clr),
        .pre(pre), .rden(rden), .adc_sample(adc_sample), .raddr(raddr), .oldest(oldest),
        .busy(busy)
    );

endmodule
