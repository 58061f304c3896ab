// Model records of a 50 MHz sine at 90% of full scale, forced stops at POST 0, read back in full
`timescale 1ns / 1fs

module enob_tb;

    localparam real SINE_OFFSET_V = 0.25;
    localparam real SINE_AMPLITUDE_V = 0.135;
    localparam real SINE_FREQ_GHZ = 0.05;
    localparam real INPUT_STEP_NS = 0.02;
    localparam real PI = 3.14159265358979;

    logic ckp = 1'b0;
    logic rst_n = 1'b0;
    logic arm = 1'b0;
    logic force_trigger = 1'b0;
    real  vin = SINE_OFFSET_V;
    real  vth = 1.0;

    logic       clk125, trig, run, clr, pre, rden, adc_sample, busy;
    logic [4:0] raddr, oldest;
    logic [5:0] trim;
    real        vout;

    sumac_strobe_model channel (
        .ckp(ckp), .vin(vin), .vth(vth), .run(run), .clr(clr), .raddr(raddr), .rden(rden),
        .pre(pre), .trim(trim), .clk125(clk125), .trig(trig), .vout(vout)
    );

    acq_controller controller (
        .clk(clk125), .rst_n(rst_n), .arm(arm), .force_trigger(force_trigger), .post(2'd0),
        .trig(trig), .cal(1'b0), .trim_in(6'd32), .run(run), .clr(clr), .pre(pre), .rden(rden),
        .adc_sample(adc_sample), .raddr(raddr), .oldest(oldest), .trim(trim), .busy(busy)
    );

    initial begin
        #0.05;
        forever begin
            ckp = 1'b1;
            #1.0 ckp = 1'b0;
            #1.0;
        end
    end

    // The input moves only while the cells can track; the readout needs no input steps. Each
    // record gets its own seeded phase, because arms fall on the CLK125 grid.
    logic acquiring = 1'b0;
    real  phase = 0.0;

    initial forever begin
        if (acquiring) begin
            vin = SINE_OFFSET_V + SINE_AMPLITUDE_V * $sin(2.0 * PI * SINE_FREQ_GHZ * $realtime + phase);
            #(INPUT_STEP_NS);
        end else begin
            @(posedge acquiring);
        end
    end

    // records: an arm at a seeded idle time, a forced stop after the first lap, a full readout
    int records;
    int seed = 7;
    int record = 0;
    string path;
    int out;

    initial begin
        if (!$value$plusargs("records=%d", records)) records = 64;
        if (!$value$plusargs("reads=%s", path)) path = "enob_reads.txt";
        out = $fopen(path, "w");
        $fdisplay(out, "record address value_v nominal_ns phase_rad");

        #20.0 rst_n = 1'b1;
        for (record = 0; record < records; record++) begin
            repeat (1 + $unsigned($dist_uniform(seed, 0, 7))) @(posedge clk125);
            phase = 2.0 * PI * $dist_uniform(seed, 0, 9999) / 10000.0;
            @(negedge clk125);
            acquiring = 1'b1;
            arm = 1'b1;
            force_trigger = 1'b1;
            @(negedge clk125) arm = 1'b0;
            @(negedge run);
            #20.0 acquiring = 1'b0;
            @(negedge busy);
            force_trigger = 1'b0;
        end
        $fclose(out);
        $finish;
    end

    // X to 0 at reset is no sampling edge
    always @(negedge adc_sample)
        if (rst_n === 1'b1) $fdisplay(out, "%0d %0d %.9f %.6f %.9f", record, raddr, vout,
                  channel.hold_at[raddr] - channel.dt_ns[raddr], phase);

    initial begin
        #1.0e6;
        $display("enob_tb: the records did not end");
        $fatal(1);
    end

endmodule
