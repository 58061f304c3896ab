// Reset test of the acquisition controller: no output unknown during or after reset
`timescale 1ns / 1ps

module reset_tb;

    localparam real PERIOD_NS = 8.0;
    localparam real CHECK_STEP_NS = 0.5;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       arm = 1'b0;
    logic       force_trigger = 1'b0;
    logic [1:0] post = 2'd0;
    logic       trig = 1'b0;
    logic       cal = 1'b0;
    logic [5:0] trim_in = 6'd0;

    wire        run, clr, pre, rden, adc_sample, busy;
    wire  [4:0] raddr, oldest;
    wire  [5:0] trim;

    acq_controller controller (
        .clk(clk), .rst_n(rst_n), .arm(arm), .force_trigger(force_trigger), .post(post),
        .trig(trig), .cal(cal), .trim_in(trim_in), .run(run), .clr(clr), .pre(pre),
        .rden(rden), .adc_sample(adc_sample), .raddr(raddr), .oldest(oldest), .trim(trim),
        .busy(busy)
    );

    always #(PERIOD_NS / 2.0) clk = ~clk;

    int reads = 0;

    always @(negedge adc_sample) if (rst_n === 1'b1) reads++;

    // every output bit, and whether it was ever found unknown
    localparam int BITS = 22;
    wire [BITS-1:0] outputs = {run, clr, pre, rden, adc_sample, raddr, oldest, trim, busy};
    string names [BITS] = '{"run", "clr", "pre", "rden", "adc_sample", "raddr[4]", "raddr[3]",
                            "raddr[2]", "raddr[1]", "raddr[0]", "oldest[4]", "oldest[3]",
                            "oldest[2]", "oldest[1]", "oldest[0]", "trim[5]", "trim[4]",
                            "trim[3]", "trim[2]", "trim[1]", "trim[0]", "busy"};
    logic [BITS-1:0] found = '0;
    int checks = 0;
    string view;

    task automatic check_outputs(input string when);
        logic value;
        checks++;
        for (int i = 0; i < BITS; i++) begin
            value = outputs[BITS - 1 - i];
            if (value !== 1'b0 && value !== 1'b1 && !found[i]) begin
                found[i] = 1'b1;
                $display("unknown %s = %b at %.1f ns, %s", names[i], value, $realtime, when);
            end
        end
    endtask

    task automatic check_for(input real duration_ns, input string when);
        real stop;
        stop = $realtime + duration_ns;
        while ($realtime < stop) begin
            check_outputs(when);
            #(CHECK_STEP_NS);
        end
    endtask

    // Every input is known from the start. The checks begin one period after rst_n falls, so
    // that the netlist's unit gate delays have settled, and then run every 0.5 ns.
    initial begin
        if (!$value$plusargs("view=%s", view)) view = "unnamed";
        #1.3 rst_n = 1'b0;
        #(PERIOD_NS);
        check_for(4 * PERIOD_NS, "during reset");
        rst_n = 1'b1;
        check_for(20 * PERIOD_NS, "idle after reset");

        // a trim code loaded while idle
        trim_in = 6'd45;
        cal = 1'b1;
        check_for(PERIOD_NS, "trim load after reset");
        cal = 1'b0;
        check_for(2 * PERIOD_NS, "idle after the trim load");

        // one forced record into its first reads, all inputs still known
        arm = 1'b1;
        force_trigger = 1'b1;
        post = 2'd1;
        check_for(2 * PERIOD_NS, "arming after reset");
        arm = 1'b0;
        check_for(24 * PERIOD_NS, "forced record after reset");
        if (reads < 2)
            $fatal(1, "reset_tb: the forced record did not reach its reads (%0d)", reads);

        $display("%s: %0d output bits checked %0d times, %0d reads", view, BITS, checks, reads);
        $display("unknown_outputs = %0d", $countones(found));
        $finish;
    end

endmodule
