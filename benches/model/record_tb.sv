// Model record of the 100 MHz sine, on the stimulus and sequence of benches/record_sine.sp
`timescale 1ns / 1fs

module record_tb;

    localparam real SINE_OFFSET_V = 0.25;
    localparam real SINE_AMPLITUDE_V = 0.135;
    localparam real SINE_FREQ_GHZ = 0.1;
    localparam real BASELINE_V = 0.1;
    localparam real CLOCK_STOP_NS = 76.5;
    localparam real SELECT_NS = 76.0;
    localparam real BENCH_CLOCK_START_NS = 86.0;
    localparam real INPUT_STEP_NS = 0.001;
    localparam real PI = 3.14159265358979;

    logic ckp = 1'b0;
    logic bench_clk = 1'b0;
    logic clock_select = 1'b0;
    logic rst_n = 1'b0;
    logic arm = 1'b0;
    logic force_trigger = 1'b0;
    real  vin = SINE_OFFSET_V;
    real  vth = 0.2;

    logic       clk125, trig, run, clr, pre, rden, adc_sample, busy;
    logic [4:0] raddr, oldest;
    logic [5:0] trim;
    real        vout;

    sumac_strobe_model channel (
        .ckp(ckp), .vin(vin), .vth(vth), .run(run), .clr(clr), .raddr(raddr), .rden(rden),
        .pre(pre), .trim(trim), .clk125(clk125), .trig(trig), .vout(vout)
    );

    acq_controller controller (
        .clk(clock_select ? bench_clk : clk125), .rst_n(rst_n), .arm(arm),
        .force_trigger(force_trigger), .post(2'd1), .trig(trig), .cal(1'b0), .trim_in(6'd32),
        .run(run), .clr(clr), .pre(pre), .rden(rden), .adc_sample(adc_sample), .raddr(raddr),
        .oldest(oldest), .trim(trim), .busy(busy)
    );

    // 500 MHz clock, CKP crossing its midpoint 50 ps into each period, parked high at the stop
    initial begin
        #0.05;
        while ($realtime < CLOCK_STOP_NS) begin
            ckp = 1'b1;
            #1.0;
            if ($realtime >= CLOCK_STOP_NS) break;
            ckp = 1'b0;
            #1.0;
        end
        ckp = 1'b1;
    end

    // bench clock for the readout, as in the transistor deck
    initial begin
        #(SELECT_NS) clock_select = 1'b1;
        #(BENCH_CLOCK_START_NS - SELECT_NS);
        forever begin
            #2.0 bench_clk = 1'b1;
            #4.0 bench_clk = 1'b0;
            #2.0;
        end
    end

    // input: the sine until the clock stops, then the baseline
    initial begin
        while ($realtime < CLOCK_STOP_NS) begin
            vin = SINE_OFFSET_V + SINE_AMPLITUDE_V * $sin(2.0 * PI * SINE_FREQ_GHZ * $realtime);
            #(INPUT_STEP_NS);
        end
        vin = BASELINE_V;
    end

    // reset, then an arm with a forced stop
    initial begin
        #6.0 rst_n = 1'b1;
        #10.0 arm = 1'b1;
        force_trigger = 1'b1;
        #12.0 arm = 1'b0;
        #68.0 force_trigger = 1'b0;
    end

    // ADC: the read value at each falling SAMPLE edge, oldest first
    string path;
    int    out;
    int    reads = 0;

    initial begin
        if (!$value$plusargs("reads=%s", path)) path = "model_reads.txt";
        out = $fopen(path, "w");
        $fdisplay(out, "read address value_v");
    end

    // X to 0 at reset is no sampling edge
    always @(negedge adc_sample) if (rst_n === 1'b1) begin
        $fdisplay(out, "%0d %0d %.9f", reads, raddr, vout);
        reads++;
        if (reads == 32) begin
            $fclose(out);
            $finish;
        end
    end

    initial begin
        #4000.0;
        $display("record_tb: the readout did not end");
        $fatal(1);
    end

endmodule
