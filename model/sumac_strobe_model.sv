// Real-number model of the SUMAC-STROBE channel: clock divider, strobe rings, sample array,
// readout, trigger and TRIG register, around which the controller RTL runs unchanged. Cell i
// follows VIN through one pole of time constant tau_i while it tracks (2 ns) and holds at
// t_i = T_run + first_sample + 32 ns x lap + i ns + dt_i. A read gives
// pedestal_i + gain_i x v_hold,i plus Gaussian noise of sigma gain_i x noise. The trigger sets
// its latch at a decision (every CKP edge) once VIN has stayed above VTH + offset for
// trigger_above_ns, and the TRIG register passes the latch on at the next rising CLK125 edge.
// The odd cells, which ring B samples on CKB, move by the even/odd skew
// skew_ps + trim_step_ps x (TRIM - 32) on top of their offsets from the strobe run.
// The parameters are read from the file named by +model_parameters=FILE (scripts/model_params.py
// writes it from the block runs); +model_seed=N seeds the noise.

`timescale 1ns / 1fs

module sumac_strobe_model (
    input  logic       ckp,
    input  real        vin,
    input  real        vth,
    input  logic       run,
    input  logic       clr,
    input  logic [4:0] raddr,
    input  logic       rden,
    input  logic       pre,
    input  logic [5:0] trim,
    output logic       clk125,
    output logic       trig,
    output real        vout
);

    localparam int CELLS = 32;
    localparam real TRACK_NS = 2.0;
    localparam real RUN_SAMPLE_NS = 1.0;
    localparam int TRIM_CENTRE = 32;

    // parameters of the channel
    real clk125_delay_ns;
    real first_sample_ns;
    real noise_v;
    real vout_idle_v;
    real trigger_offset_v;
    real trigger_above_ns;
    real trigger_latch_ns;
    real trig_clock_to_q_ns;
    real pedestal_v [CELLS];
    real gain [CELLS];
    real dt_ns [CELLS];
    real tau_ns [CELLS];

    // Even/odd skew at the centre code (a host clock whose high time is off by d gives about
    // 0.8 d) and the trim's step. Only the controller's testbench moves them from zero.
    real skew_ps = 0.0;
    real trim_step_ps = 0.0;

    int seed;
    int divider_phase;

    // cell state
    real  v_cell [CELLS];
    real  t_cell [CELLS];
    real  hold_at [CELLS];
    logic [CELLS-1:0] tracking = '0;
    logic [CELLS-1:0] start = '0;
    real  vin_last;
    real  t_vin_last;

    // parameter file
    task automatic fail(input string message);
        $display("model: %s", message);
        $fatal(1);
    endtask

    task automatic read_parameters;
        string path, line, key;
        int fd, fields, index, cells_read;
        real value, p, g, d, t;
        logic [7:0] seen;

        if (!$value$plusargs("model_parameters=%s", path))
            fail("no +model_parameters=FILE");
        fd = $fopen(path, "r");
        if (fd == 0)
            fail({"cannot open ", path});
        seen = '0;
        cells_read = 0;
        for (int i = 0; i < CELLS; i++) tau_ns[i] = -1.0;

        while ($fgets(line, fd)) begin
            if (line.len() < 2 || line[0] == "#") continue;
            fields = $sscanf(line, "%s", key);
            if (key == "cell") begin
                fields = $sscanf(line, "%s %d %f %f %f %f", key, index, p, g, d, t);
                if (fields != 6 || index < 0 || index >= CELLS || tau_ns[index] >= 0.0)
                    fail({"bad cell line: ", line});
                if (!(t > 0.0) || !(g > 0.0))
                    fail({"cell line out of range: ", line});
                pedestal_v[index] = p;
                gain[index] = g;
                dt_ns[index] = d;
                tau_ns[index] = t;
                cells_read++;
            end else begin
                fields = $sscanf(line, "%s %f", key, value);
                if (fields != 2)
                    fail({"bad line: ", line});
                if      (key == "clk125_delay_ns")    begin clk125_delay_ns = value;    seen[0] = 1; end
                else if (key == "first_sample_ns")    begin first_sample_ns = value;    seen[1] = 1; end
                else if (key == "noise_v")            begin noise_v = value;            seen[2] = 1; end
                else if (key == "vout_idle_v")        begin vout_idle_v = value;        seen[3] = 1; end
                else if (key == "trigger_offset_v")   begin trigger_offset_v = value;   seen[4] = 1; end
                else if (key == "trigger_above_ns")   begin trigger_above_ns = value;   seen[5] = 1; end
                else if (key == "trigger_latch_ns")   begin trigger_latch_ns = value;   seen[6] = 1; end
                else if (key == "trig_clock_to_q_ns") begin trig_clock_to_q_ns = value; seen[7] = 1; end
                else fail({"unknown parameter: ", key});
            end
        end
        $fclose(fd);

        if (seen != '1 || cells_read != CELLS)
            fail($sformatf("%s is incomplete (%0d cells, parameters %b)", path, cells_read, seen));
        if (first_sample_ns - TRACK_NS <= RUN_SAMPLE_NS)
            fail("first sample too early for the RUN sampling point");
    endtask

    initial begin
        read_parameters();
        if (!$value$plusargs("model_seed=%d", seed)) seed = 1;
        if (!$value$plusargs("divider_phase=%d", divider_phase)) divider_phase = 0;
        for (int i = 0; i < CELLS; i++) begin
            v_cell[i] = 0.0;
            t_cell[i] = 0.0;
        end
        vin_last = vin;
        t_vin_last = 0.0;
    end

    // One pole, exact for an input that moves linearly from u0 to u1 over the step.
    function automatic real pole(input real y0, input real u0, input real u1, input real step,
                                 input real tau);
        real slope, decay;
        if (step <= 0.0) return y0;
        slope = (u1 - u0) / step;
        decay = $exp(-step / tau);
        return u1 - slope * tau + (y0 - u0 + slope * tau) * decay;
    endfunction

    // Tracking cells follow each move of VIN. With +vin_step_ns=H the testbench samples VIN on a
    // grid of H: VIN is linear between moves, extends along its last slope for up to H, and is
    // constant after a longer pause, so a move after a pause starts H before it. Without it
    // VIN is held between moves, which suits stepped inputs.
    real vin_slope = 0.0;
    real vin_step = 0.0;

    initial if (!$value$plusargs("vin_step_ns=%f", vin_step)) vin_step = 0.0;

    function automatic real vin_at(input real t);
        if (vin_step <= 0.0 || t - t_vin_last > vin_step) return vin_last;
        return vin_last + vin_slope * (t - t_vin_last);
    endfunction

    always @(vin) begin
        real start;
        for (int i = 0; i < CELLS; i++)
            if (tracking[i]) begin
                if (vin_step > 0.0) begin
                    // constant up to one step before this move, then linear
                    start = $realtime - vin_step;
                    if (start > t_cell[i]) begin
                        v_cell[i] = pole(v_cell[i], vin_at(t_cell[i]), vin_at(start), start - t_cell[i], tau_ns[i]);
                        t_cell[i] = start;
                    end
                    v_cell[i] = pole(v_cell[i], vin_at(t_cell[i]), vin, $realtime - t_cell[i], tau_ns[i]);
                end else begin
                    v_cell[i] = pole(v_cell[i], vin_last, vin_last, $realtime - t_cell[i], tau_ns[i]);
                end
                t_cell[i] = $realtime;
            end
        if (vin_step > 0.0 && $realtime - t_vin_last <= vin_step && $realtime > t_vin_last)
            vin_slope = (vin - vin_last) / ($realtime - t_vin_last);
        else if (vin_step > 0.0)
            vin_slope = (vin - vin_last) / vin_step;
        vin_last = vin;
        t_vin_last = $realtime;
    end

    function automatic real trim_skew_ps();
        return skew_ps + trim_step_ps * (int'(trim) - TRIM_CENTRE);
    endfunction

    // CLK125, divide-by-4 of CKP
    logic [1:0] divider = 2'd0;

    initial clk125 = 1'b0;

    always @(posedge ckp) begin
        if (divider == 2'(divider_phase)) clk125 <= #(clk125_delay_ns) 1'b1;
        if (divider == 2'(divider_phase + 2)) clk125 <= #(clk125_delay_ns) 1'b0;
        divider <= divider + 2'd1;
    end

    // Strobe rings. The rings take RUN at the CKA edge halfway through the CLK125 period; the
    // model takes it 1 ns after the CLK125 edge, where the controller has already moved it, and
    // every sample of that period follows from the edge.
    int pointer = 0;

    always @(posedge clk125) begin
        real edge_time;
        edge_time = $realtime;
        #(RUN_SAMPLE_NS);
        if (run === 1'b1) begin
            for (int j = 0; j < 8; j++) begin
                hold_at[pointer] = edge_time + first_sample_ns + j + dt_ns[pointer]
                                   + (pointer % 2 == 1 ? 1.0e-3 * trim_skew_ps() : 0.0);
                start[pointer] = ~start[pointer];
                pointer = (pointer + 1) % CELLS;
            end
        end else begin
            pointer = 0;
        end
    end

    for (genvar i = 0; i < CELLS; i++) begin : cells
        always @(start[i]) begin
            if (hold_at[i] - TRACK_NS < $realtime)
                fail($sformatf("cell %0d scheduled to track in the past", i));
            #(hold_at[i] - TRACK_NS - $realtime);
            t_cell[i] = $realtime;
            tracking[i] = 1'b1;
            #(hold_at[i] - $realtime);
            v_cell[i] = pole(v_cell[i], vin_at(t_cell[i]), vin_at($realtime), $realtime - t_cell[i],
                             tau_ns[i]);
            tracking[i] = 1'b0;
        end
    end

    // readout: the cell's read value while RDEN is high, the idle level otherwise
    initial vout = 0.0;

    always @(posedge rden or posedge pre) begin
        int index;
        real sigma_nv;
        if (rden && !pre) begin
            index = raddr;
            sigma_nv = noise_v * gain[index] * 1.0e9;
            vout = pedestal_v[index] + gain[index] * v_cell[index]
                   + $dist_normal(seed, 0, $rtoi(sigma_nv + 0.5)) * 1.0e-9;
        end else begin
            vout = vout_idle_v;
        end
    end

    always @(negedge rden)
        vout = vout_idle_v;

    // trigger: latch set at a decision, cleared by CLR
    logic latch = 1'b0;
    real  above_since = -1.0;

    always @(vin or vth) begin
        if (vin > vth + trigger_offset_v) begin
            if (above_since < 0.0) above_since = $realtime;
        end else begin
            above_since = -1.0;
        end
    end

    always @(ckp) begin
        if (above_since >= 0.0 && $realtime - above_since >= trigger_above_ns && clr !== 1'b1)
            latch <= #(trigger_latch_ns) 1'b1;
    end

    always @(clr or latch)
        if (clr === 1'b1) latch = 1'b0;

    // TRIG register on the rising CLK125 edge
    initial trig = 1'b0;

    always @(posedge clk125)
        trig <= #(trig_clock_to_q_ns) latch;

endmodule
