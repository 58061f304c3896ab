// Self-checking testbench of the acquisition controller around the channel model
`timescale 1ns / 1fs

module controller_tb;

    localparam int CELLS = 32;
    localparam real LAP_NS = 32.0;
    localparam real PERIOD_NS = 8.0;
    localparam real BASELINE_V = 0.1;
    localparam real PULSE_HEIGHT_V = 0.25;
    localparam real PULSE_EDGE_NS = 0.5;
    localparam real PULSE_TOP_NS = 1.6;
    localparam real PULSE_BASE_NS = 2.6;
    localparam real INPUT_STEP_NS = 0.002;
    localparam real TIME_TOLERANCE_NS = 0.001;
    localparam real VALUE_TOLERANCE_V = 0.0015;
    localparam real RECORD_TIMEOUT_NS = 2000.0;
    localparam real BENCH_TIMEOUT_NS = 3.0e6;

    logic       ckp = 1'b0;
    logic       rst_n = 1'b0;
    logic       arm = 1'b0;
    logic       force_trigger = 1'b0;
    logic [1:0] post = 2'd0;
    logic       cal = 1'b0;
    logic [5:0] trim_in = 6'd32;
    real        vin = BASELINE_V;
    real        vth = 0.2;

    logic       clk125, trig, run, clr, pre, rden, adc_sample, busy;
    logic [4:0] raddr, oldest;
    logic [5:0] trim;
    real        vout;

    sumac_strobe_model channel (
        .ckp(ckp), .vin(vin), .vth(vth), .run(run), .clr(clr), .raddr(raddr), .rden(rden),
        .pre(pre), .trim(trim), .clk125(clk125), .trig(trig), .vout(vout)
    );

    acq_controller controller (
        .clk(clk125), .rst_n(rst_n), .arm(arm), .force_trigger(force_trigger), .post(post),
        .trig(trig), .cal(cal), .trim_in(trim_in), .run(run), .clr(clr), .pre(pre), .rden(rden),
        .adc_sample(adc_sample), .raddr(raddr), .oldest(oldest), .trim(trim), .busy(busy)
    );

    // 500 MHz clock, crossing 50 ps into each period as in the transistor benches
    initial begin
        #0.05;
        forever begin
            ckp = 1'b1;
            #1.0 ckp = 1'b0;
            #1.0;
        end
    end

    // failures
    int    failures = 0;
    int    records = 0;
    string timing_end;

    task automatic check(input bit good, input string name, input string message);
        if (!good) begin
            failures++;
            $display("FAIL %s (%s): %s", name, timing_end, message);
        end
    endtask

    // Input pulses: 0.1 V baseline, 0.25 V high, 0.5 ns edges, 2.1 ns at half height. The
    // edges move in 2 ps steps, which the model holds to 1 mV of the straight edge.
    localparam int PULSE_SLOTS = 16;
    real pulse_start [PULSE_SLOTS];
    int  pulse_slot = 0;

    initial for (int i = 0; i < PULSE_SLOTS; i++) pulse_start[i] = -1.0e9;

    function automatic real pulse_level(input real t);
        if (t <= 0.0 || t >= PULSE_BASE_NS) return 0.0;
        if (t < PULSE_EDGE_NS) return PULSE_HEIGHT_V * t / PULSE_EDGE_NS;
        if (t <= PULSE_EDGE_NS + PULSE_TOP_NS) return PULSE_HEIGHT_V;
        return PULSE_HEIGHT_V * (PULSE_BASE_NS - t) / PULSE_EDGE_NS;
    endfunction

    function automatic real input_at(input real t);
        real level;
        level = BASELINE_V;
        for (int i = 0; i < PULSE_SLOTS; i++) level += pulse_level(t - pulse_start[i]);
        return level;
    endfunction

    // Each slot has its own driver process. A task that forks its own drivers would be
    // simpler, but Icarus hands every process forked from one automatic task the arguments of
    // its latest call, so all but the last pulse were lost.
    logic [PULSE_SLOTS-1:0] pulse_kick = '0;
    int pulses_driven = 0;

    task automatic schedule_pulse(input real start);
        if (start < $realtime)
            $fatal(1, "controller_tb: pulse at %.3f ns scheduled in the past", start);
        pulse_start[pulse_slot] = start;
        pulse_kick[pulse_slot] = ~pulse_kick[pulse_slot];
        pulse_slot = (pulse_slot + 1) % PULSE_SLOTS;
    endtask

    for (genvar i = 0; i < PULSE_SLOTS; i++) begin : drivers
        always @(pulse_kick[i]) drive_pulse(pulse_start[i]);
    end

    task automatic drive_pulse(input real start);
        #(start - $realtime);
        while ($realtime < start + PULSE_EDGE_NS) begin
            vin = input_at($realtime);
            #(INPUT_STEP_NS);
        end
        vin = input_at($realtime);
        #(start + PULSE_EDGE_NS + PULSE_TOP_NS - $realtime);
        while ($realtime < start + PULSE_BASE_NS) begin
            vin = input_at($realtime);
            #(INPUT_STEP_NS);
        end
        vin = input_at($realtime);
        pulses_driven++;
    endtask

    // Monitors. Each edge of CLK125 is counted, so that a stop can be placed against the
    // edge that registered TRIG and the number of CLK125 periods that the rings ran.
    int  clock_edges = 0;
    int  run_rise_edge, run_fall_edge, trig_rise_edge;
    int  run_falls, trig_rises, clr_falls, clr_rises;
    real run_rise_time, run_fall_time, trig_rise_time, clr_fall_time, clr_rise_time;
    int  writes [CELLS];
    logic [CELLS-1:0] start_seen = '0;

    int   reads;
    int   read_address [CELLS];
    real  read_value [CELLS];
    real  read_hold [CELLS];
    logic read_clr [CELLS];
    logic read_run [CELLS];
    int   oldest_at_first_read;

    int  busy_falls = 0;
    int  pre_falls = 0;
    int  run_rises = 0;
    real busy_fall_time, pre_fall_time;

    always @(posedge clk125) clock_edges++;

    always @(negedge busy) begin
        busy_falls++;
        busy_fall_time = $realtime;
    end

    always @(negedge pre) begin
        pre_falls++;
        pre_fall_time = $realtime;
    end

    always @(posedge run) begin
        run_rises++;
        run_rise_time = $realtime;
        run_rise_edge = clock_edges;
    end

    always @(negedge run) if (rst_n === 1'b1) begin
        run_falls++;
        run_fall_time = $realtime;
        run_fall_edge = clock_edges;
    end

    always @(posedge trig) begin
        trig_rises++;
        if (trig_rises == 1) begin
            trig_rise_time = $realtime;
            trig_rise_edge = clock_edges;
        end
    end

    always @(negedge clr) begin
        clr_falls++;
        clr_fall_time = $realtime;
    end

    always @(posedge clr) begin
        clr_rises++;
        clr_rise_time = $realtime;
    end

    always @(channel.start) begin
        for (int i = 0; i < CELLS; i++)
            if (channel.start[i] !== start_seen[i]) writes[i]++;
        start_seen = channel.start;
    end

    // the host ADC: the value at each falling edge of SAMPLE
    always @(negedge adc_sample) if (rst_n === 1'b1) begin
        if (reads < CELLS) begin
            read_address[reads] = raddr;
            read_value[reads] = vout;
            read_hold[reads] = channel.hold_at[raddr];
            read_clr[reads] = clr;
            read_run[reads] = run;
            if (reads == 0) oldest_at_first_read = oldest;
        end
        reads++;
    end

    task automatic clear_record;
        run_falls = 0;
        trig_rises = 0;
        clr_falls = 0;
        clr_rises = 0;
        reads = 0;
        for (int i = 0; i < CELLS; i++) writes[i] = 0;
    endtask

    // waits

    task automatic wait_idle(input string name);
        real deadline;
        deadline = $realtime + RECORD_TIMEOUT_NS;
        while (busy !== 1'b0 && $realtime < deadline) @(posedge clk125);
        if (busy !== 1'b0) begin
            check(0, name, "the controller did not come back idle; reset to go on");
            reset_controller(3.0);
        end
    endtask

    task automatic reset_controller(input real width_ns);
        rst_n = 1'b0;
        #(width_ns) rst_n = 1'b1;
    endtask

    task automatic wait_readout(input string name, input int falls_before, output bit ended);
        real deadline;
        deadline = $realtime + RECORD_TIMEOUT_NS;
        while (busy_falls == falls_before && $realtime < deadline) @(posedge clk125 or negedge busy);
        ended = (busy_falls > falls_before);
        if (!ended) begin
            check(0, name, "no end of readout");
            reset_controller(3.0);
        end
    endtask

    real latency_least [2];
    real latency_most [2];

    initial for (int p = 0; p < 2; p++) begin
        latency_least[p] = 1.0e9;
        latency_most[p] = -1.0e9;
    end

    function automatic bit near(input real value, input real target, input real tolerance);
        return value > target - tolerance && value < target + tolerance;
    endfunction

    // Checks of one whole record against the pulse that should have stopped it, or, when
    // forced, against a stop at the end of the first lap.
    task automatic check_record(input string name, input int post_setting, input real arm_edge,
                                input real stop_pulse, input bit forced);
        int  newest, total_writes, periods, post_edges, address;
        real newest_hold, latency, expected;
        bit  distinct;
        logic [CELLS-1:0] read_cells;

        records++;

        // arm, first lap and stop
        check(near(run_rise_time, arm_edge, TIME_TOLERANCE_NS), name,
              $sformatf("RUN rose at %.3f ns, not on the arm edge at %.3f ns", run_rise_time,
                        arm_edge));
        check(clr_falls == 1 && near(clr_fall_time, arm_edge + LAP_NS, TIME_TOLERANCE_NS), name,
              $sformatf("CLR fell %0d times, last %.3f ns after the arm edge, not once a lap after it",
                        clr_falls, clr_fall_time - arm_edge));
        check(run_falls == 1, name, $sformatf("RUN fell %0d times", run_falls));
        check(trig_rises == (forced ? 0 : 1), name, $sformatf("TRIG rose %0d times", trig_rises));
        if (run_falls < 1 || (!forced && trig_rises < 1)) return;

        if (forced) begin
            post_edges = run_fall_edge - run_rise_edge - 4;
            check(post_edges == (post_setting == 0 ? 0 : 1), name,
                  $sformatf("RUN fell %0d CLK125 edges after the first lap at POST %0d",
                            post_edges, post_setting));
        end else begin
            check(trig_rise_time > stop_pulse, name,
                  $sformatf("TRIG rose at %.3f ns, before the pulse at %.3f ns", trig_rise_time,
                            stop_pulse));
            check(run_fall_time >= trig_rise_time, name,
                  $sformatf("RUN fell at %.3f ns, before TRIG rose at %.3f ns", run_fall_time,
                            trig_rise_time));
            post_edges = run_fall_edge - trig_rise_edge;
            check(post_edges == (post_setting == 0 ? 0 : 1), name,
                  $sformatf("RUN fell %0d CLK125 edges after TRIG at POST %0d", post_edges,
                            post_setting));
        end
        check(clr_rises == 1 && clr_rise_time >= run_fall_time
              && clr_rise_time <= run_fall_time + PERIOD_NS, name,
              $sformatf("CLR rose %0d times, last %.3f ns after RUN fell", clr_rises,
                        clr_rise_time - run_fall_time));

        // circular writing: every CLK125 period with RUN high wrote eight cells in turn
        total_writes = 0;
        for (int i = 0; i < CELLS; i++) total_writes += writes[i];
        periods = run_fall_edge - run_rise_edge;
        check(total_writes == 8 * periods, name,
              $sformatf("%0d cells written in %0d CLK125 periods", total_writes, periods));
        for (int i = 0; i < CELLS; i++)
            check(writes[i] >= total_writes / CELLS && writes[i] <= (total_writes + CELLS - 1) / CELLS,
                  name, $sformatf("cell %0d written %0d times of %0d", i, writes[i], total_writes));

        // read order
        check(reads == CELLS, name, $sformatf("%0d reads", reads));
        if (reads < CELLS) return;

        newest = 0;
        newest_hold = channel.hold_at[0];
        for (int i = 1; i < CELLS; i++)
            if (channel.hold_at[i] > newest_hold) begin
                newest = i;
                newest_hold = channel.hold_at[i];
            end
        check(read_address[0] == (newest + 1) % CELLS, name,
              $sformatf("first read is cell %0d, the newest sample is in cell %0d",
                        read_address[0], newest));
        check(oldest_at_first_read == read_address[0], name,
              $sformatf("OLDEST is %0d, the first read is cell %0d", oldest_at_first_read,
                        read_address[0]));

        read_cells = '0;
        distinct = 1;
        for (int r = 0; r < CELLS; r++) begin
            address = read_address[r];
            if (read_cells[address]) distinct = 0;
            read_cells[address] = 1'b1;
            expected = input_at(read_hold[r]);
            check(read_hold[r] > arm_edge, name,
                  $sformatf("read %0d (cell %0d) holds a sample from before the arm", r, address));
            check(near(read_hold[r], read_hold[0] + r, TIME_TOLERANCE_NS), name,
                  $sformatf("read %0d (cell %0d) was sampled %.3f ns after the first read", r,
                            address, read_hold[r] - read_hold[0]));
            check(near(read_value[r], expected, VALUE_TOLERANCE_V), name,
                  $sformatf("read %0d (cell %0d) gives %.4f V, the input was %.4f V", r, address,
                            read_value[r], expected));
            check(read_clr[r] === 1'b1 && read_run[r] === 1'b0, name,
                  $sformatf("read %0d with CLR %b and RUN %b", r, read_clr[r], read_run[r]));
        end
        check(distinct, name, "a cell was read twice");

        // the whole pulse lies between the oldest and the newest sample
        if (!forced) begin
            check(stop_pulse >= read_hold[0] && stop_pulse + PULSE_BASE_NS <= read_hold[CELLS - 1],
                  name, $sformatf("pulse from %.3f to %.3f ns, record from %.3f to %.3f ns",
                                  stop_pulse, stop_pulse + PULSE_BASE_NS, read_hold[0],
                                  read_hold[CELLS - 1]));
            latency = read_hold[CELLS - 1] - stop_pulse;
            if (post_setting <= 1) begin
                if (latency < latency_least[post_setting]) latency_least[post_setting] = latency;
                if (latency > latency_most[post_setting]) latency_most[post_setting] = latency;
            end
        end

        check(run === 1'b0 && clr === 1'b1 && pre === 1'b0 && rden === 1'b0 && adc_sample === 1'b0,
              name, $sformatf("after the readout: RUN %b, CLR %b, PRE %b, RDEN %b, SAMPLE %b",
                              run, clr, pre, rden, adc_sample));
    endtask

    // Arm on the falling CLK125 edge, half a period before the rising edge that takes it, and
    // hold ARM for one period. The pulse that should stop the record comes stop_after ns after
    // the arm edge, and a decoy (negative for none) the given time after ARM rises.
    task automatic run_record(input string name, input int post_setting, input real stop_after,
                              input real decoy);
        real arm_time, arm_edge;
        int  falls_before, driven_before, pulses;
        bit  ended;

        wait_idle(name);
        @(negedge clk125);
        arm_time = $realtime;
        arm_edge = arm_time + PERIOD_NS / 2.0;
        driven_before = pulses_driven;
        pulses = 1 + (decoy >= 0.0);
        if (decoy >= 0.0) schedule_pulse(arm_time + decoy);
        schedule_pulse(arm_edge + stop_after);
        clear_record();
        falls_before = busy_falls;
        post = 2'(post_setting);
        arm = 1'b1;
        #(PERIOD_NS / 2.0 + 1.0) arm = 1'b0;

        wait_readout(name, falls_before, ended);
        check(pulses_driven - driven_before == pulses, name,
              $sformatf("%0d of %0d input pulses driven", pulses_driven - driven_before, pulses));
        if (ended) check_record(name, post_setting, arm_edge, arm_edge + stop_after, 1'b0);
        else records++;
    endtask

    // the controller idle, as after a reset
    task automatic check_idle(input string name, input string when);
        check(run === 1'b0 && clr === 1'b1 && busy === 1'b0 && pre === 1'b0 && rden === 1'b0
              && adc_sample === 1'b0, name,
              $sformatf("%s: RUN %b, CLR %b, BUSY %b, PRE %b, RDEN %b, SAMPLE %b", when, run, clr,
                        busy, pre, rden, adc_sample));
        check(trim === 6'd32, name, $sformatf("%s: TRIM %0d, not the centre code", when, trim));
    endtask

    // Duty trim: a code on trim_in is loaded by one cycle of CAL while idle.
    task automatic load_trim(input string name, input logic [5:0] code);
        @(negedge clk125);
        trim_in = code;
        cal = 1'b1;
        @(negedge clk125);
        cal = 1'b0;
        trim_in = ~code;
    endtask

    task automatic reset_and_check(input string name);
        rst_n = 1'b0;
        #0.5 check_idle(name, "during reset");
        #2.5 rst_n = 1'b1;
        check_idle(name, "at the release of reset");
        for (int i = 0; i < 4; i++) begin
            @(posedge clk125);
            #0.5 check_idle(name, $sformatf("%0d cycles after reset", i + 1));
        end
    endtask

    // cases

    real sub_ns_offsets [6] = '{0.0, 0.25, 0.49, 0.51, 0.74, 0.76};

    initial begin
        string name;
        real   arm_edge, stop_pulse, deadline;
        int    falls_before, falls, rises;
        bit    ended;

        if (!$value$plusargs("timing=%s", timing_end)) timing_end = "unnamed";
        #10.2 rst_n = 1'b1;

        // circular writing over ten laps before the stop
        for (int p = 0; p < 2; p++)
            run_record($sformatf("ten laps, POST %0d", p), p, 10 * LAP_NS + 5.25, -1.0);

        // The pulse steps 1 ns over a whole lap, which gives each of the eight CLK125 phases at
        // each of the four stop positions, with sub-ns offsets at every step. The offsets 0.49
        // and 0.51 ns put the first chance of a decision just before and just after a CKP edge
        // at the fast end of the trigger, and 0.74 and 0.76 ns do so at the slow end. Offsets
        // that tie with an edge are left out, because the model would then resolve a tie.
        for (int p = 0; p < 2; p++)
            for (int step = 0; step < 32; step++)
                foreach (sub_ns_offsets[k])
                    run_record($sformatf("pulse %.2f ns after the arm edge, POST %0d",
                                         LAP_NS + 8.0 + step + sub_ns_offsets[k], p),
                               p, LAP_NS + 8.0 + step + sub_ns_offsets[k], -1.0);

        run_record("POST 2 acts as 1", 2, 45.5, -1.0);
        run_record("POST 3 acts as 1", 3, 45.5, -1.0);

        // FORCE held from before the arm stops the record at the end of the first lap.
        for (int p = 0; p < 2; p++) begin
            name = $sformatf("forced stop, POST %0d", p);
            wait_idle(name);
            @(negedge clk125);
            arm_edge = $realtime + PERIOD_NS / 2.0;
            clear_record();
            falls_before = busy_falls;
            post = 2'(p);
            force_trigger = 1'b1;
            arm = 1'b1;
            #(PERIOD_NS / 2.0 + 1.0) arm = 1'b0;
            wait_readout(name, falls_before, ended);
            force_trigger = 1'b0;
            if (ended) check_record(name, p, arm_edge, 0.0, 1'b1);
            else records++;
        end

        // A pulse in the first lap is ignored, and the record stops on a pulse in the third.
        for (int p = 0; p < 2; p++) begin
            run_record($sformatf("pulse 1 ns after the arm, POST %0d", p), p, 70.5, 1.0);
            run_record($sformatf("pulse 16 ns after the arm, POST %0d", p), p, 70.5, 16.0);
            run_record($sformatf("pulse 31 ns after the arm, POST %0d", p), p, 70.5, 31.0);
        end

        // A pulse during the last read, with ARM raised at the same time, so that the next
        // record starts on the first idle edge. That record must stop on its own pulse only.
        for (int p = 0; p < 2; p++) begin
            name = $sformatf("pulse during the last read, POST %0d", p);
            wait_idle(name);
            @(negedge clk125);
            arm_edge = $realtime + PERIOD_NS / 2.0;
            stop_pulse = arm_edge + LAP_NS + 18.25;
            schedule_pulse(stop_pulse);
            clear_record();
            falls_before = busy_falls;
            post = 2'(p);
            arm = 1'b1;
            #(PERIOD_NS / 2.0 + 1.0) arm = 1'b0;

            deadline = $realtime + RECORD_TIMEOUT_NS;
            while (reads < CELLS - 1 && $realtime < deadline) @(posedge clk125);
            falls = pre_falls;
            while (pre_falls == falls && busy === 1'b1 && $realtime < deadline) @(posedge clk125);
            if (pre_falls > falls && busy === 1'b1) begin
                schedule_pulse(pre_fall_time + 11.0);
                #(pre_fall_time + 11.5 - $realtime);
            end
            check(busy === 1'b1 && reads == CELLS - 1 && pre === 1'b0, name,
                  $sformatf("no pulse in the last read (%0d reads, BUSY %b)", reads, busy));
            arm = 1'b1;
            wait_readout(name, falls_before, ended);
            if (ended) check_record(name, p, arm_edge, stop_pulse, 1'b0);
            else records++;

            // This process wakes on a CLK125 edge ahead of the controller's own updates at that
            // edge, so the next record's RUN has not risen yet.
            name = {name, ", the record after it"};
            clear_record();
            falls_before = busy_falls;
            rises = run_rises;
            deadline = $realtime + RECORD_TIMEOUT_NS;
            while (run_rises == rises && $realtime < deadline) @(posedge clk125);
            #1.0 arm = 1'b0;
            arm_edge = run_rise_time;
            check(run_rises > rises && arm_edge > busy_fall_time
                  && arm_edge < busy_fall_time + PERIOD_NS + TIME_TOLERANCE_NS, name,
                  $sformatf("armed %.3f ns after the controller went idle",
                            arm_edge - busy_fall_time));
            stop_pulse = arm_edge + 2 * LAP_NS + 6.5;
            schedule_pulse(stop_pulse);
            wait_readout(name, falls_before, ended);
            if (ended) check_record(name, p, arm_edge, stop_pulse, 1'b0);
            else records++;
        end

        // a second arm a few cycles after a finished readout
        run_record("record before a second arm", 0, 41.0, -1.0);
        repeat (3) @(posedge clk125);
        run_record("second arm after a finished readout", 0, 41.0, -1.0);

        // A reset after the first lap, before any pulse; the next arm must give a good record.
        name = "reset in the middle of a record";
        wait_idle(name);
        @(negedge clk125);
        clear_record();
        post = 2'd1;
        arm = 1'b1;
        #(PERIOD_NS / 2.0 + 1.0) arm = 1'b0;
        #47.3 check(run === 1'b1 && busy === 1'b1, name, "not acquiring before the reset");
        reset_and_check(name);
        run_record({name, ", the next record"}, 1, 44.75, -1.0);

        // A reset while the thirteenth cell is read
        name = "reset in the middle of a readout";
        wait_idle(name);
        @(negedge clk125);
        schedule_pulse($realtime + PERIOD_NS / 2.0 + 44.0);
        clear_record();
        post = 2'd0;
        arm = 1'b1;
        #(PERIOD_NS / 2.0 + 1.0) arm = 1'b0;
        deadline = $realtime + RECORD_TIMEOUT_NS;
        while (reads < 12 && $realtime < deadline) @(posedge clk125);
        #25.1 check(busy === 1'b1 && rden === 1'b1, name, "not reading before the reset");
        reset_and_check(name);
        run_record({name, ", the next record"}, 0, 44.75, -1.0);

        // Trim loads while idle, in both directions from the centre, and a record with the
        // odd cells moved by the model's skew and the loaded code. A skew of 9 ps with a
        // 1.125 ps step is cancelled by code 24, so the record's timing checks hold.
        name = "trim load while idle";
        wait_idle(name);
        load_trim(name, 6'd51);
        check(trim === 6'd51 && busy === 1'b0, name, $sformatf("TRIM %0d after loading 51", trim));
        load_trim(name, 6'd3);
        check(trim === 6'd3, name, $sformatf("TRIM %0d after loading 3", trim));
        channel.skew_ps = 9.0;
        channel.trim_step_ps = 1.125;
        load_trim(name, 6'd24);
        check(trim === 6'd24 && channel.trim_skew_ps() == 0.0, name,
              $sformatf("TRIM %0d leaves %.3f ps of skew", trim, channel.trim_skew_ps()));
        run_record("record with a trimmed skew", 1, 44.75, -1.0);

        // A request while busy is ignored, so no record sees two codes.
        name = "trim request during a record";
        wait_idle(name);
        @(negedge clk125);
        clear_record();
        post = 2'd0;
        force_trigger = 1'b1;
        arm = 1'b1;
        #(PERIOD_NS / 2.0 + 1.0) arm = 1'b0;
        repeat (2) @(posedge clk125);
        load_trim(name, 6'd60);
        check(busy === 1'b1 && trim === 6'd24, name,
              $sformatf("TRIM %0d after a request while busy", trim));
        wait_idle(name);
        force_trigger = 1'b0;
        check(trim === 6'd24, name, $sformatf("TRIM %0d after the record", trim));

        // reset restores the centre code, and the model's skew is cleared for what follows
        reset_and_check("reset after a trim load");
        channel.skew_ps = 0.0;
        channel.trim_step_ps = 0.0;

        $display("records = %0d", records);
        $display("latency_post0_least_ns = %.3f", latency_least[0]);
        $display("latency_post0_most_ns = %.3f", latency_most[0]);
        $display("latency_post1_least_ns = %.3f", latency_least[1]);
        $display("latency_post1_most_ns = %.3f", latency_most[1]);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(BENCH_TIMEOUT_NS);
        $fatal(1, "controller_tb: the cases did not end within %.0f ns", BENCH_TIMEOUT_NS);
    end

endmodule
