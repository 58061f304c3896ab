// Acquisition controller core of the SUMAC-STROBE channel, on CLK125.
// An arm starts the rings and holds CLR for one lap, so neither a stale cell nor an old
// trigger can stop the record. TRIG arrives already registered on CLK125 by the channel's own
// TRIG register, whose lvt master resolves a metastable capture long before the rings sample
// RUN; RUN then drops on the CLK125 edge that ends POST x 8 samples, and the stop position
// follows from the cycles counted since the arm. POST is 0 or 1 (2 and 3 act as 1): from the
// start of a pulse to the registered TRIG and the stop of both rings takes up to about 17 ns,
// so POST = 2 would push a 2 ns pulse out of the 32 ns record. The 32 cells are then read
// oldest first, 6 cycles a cell. The controller also holds the clock receiver's duty trim: a
// calibration request while idle loads the code on trim_in, and reset restores the centre code.

`timescale 1ns / 100ps

module acq_controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       arm,
    input  logic       force_trigger,
    input  logic [1:0] post,
    input  logic       trig,
    input  logic       cal,
    input  logic [5:0] trim_in,
    output logic       run,
    output logic       clr,
    output logic       pre,
    output logic       rden,
    output logic       adc_sample,
    output logic [4:0] raddr,
    output logic [4:0] oldest,
    output logic [5:0] trim,
    output logic       busy
);

    typedef enum logic [1:0] {IDLE, ACQUIRE, READ} state_t;

    localparam int unsigned LAP_CYCLES = 4;
    localparam int unsigned READ_CYCLES = 6;
    localparam logic [5:0] TRIM_CENTRE = 6'd32;

    state_t     state;
    logic       run_q;
    logic       clr_q;
    logic [1:0] cycle_count;
    logic       lap_done;
    logic       force_q;
    logic       post_q;
    logic       post_count;
    logic [2:0] read_phase;
    logic [4:0] read_count;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) force_q <= 1'b0;
        else        force_q <= force_trigger;

    // duty trim, moved only between records so that no record sees two codes
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)                    trim <= TRIM_CENTRE;
        else if (state == IDLE && cal) trim <= trim_in;

    // stop decision
    logic hit;
    logic stop_now;

    assign hit      = (state == ACQUIRE) && lap_done && (trig || force_q);
    assign stop_now = hit && (post_count == post_q);

    // RUN falls right after the edge that ends the count, not one cycle later,
    // so that POST = 0 stops on the edge at which the channel registers TRIG.
    assign run = run_q && !stop_now;
    assign clr = clr_q;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            run_q       <= 1'b0;
            clr_q       <= 1'b1;
            cycle_count <= 2'd0;
            lap_done    <= 1'b0;
            post_q      <= 1'b0;
            post_count  <= 1'b0;
            read_phase  <= 3'd0;
            read_count  <= 5'd0;
            oldest      <= 5'd0;
            raddr       <= 5'd0;
            pre         <= 1'b0;
            adc_sample  <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    if (arm) begin
                        state       <= ACQUIRE;
                        run_q       <= 1'b1;
                        cycle_count <= 2'd0;
                        lap_done    <= 1'b0;
                        post_count  <= 1'b0;
                        post_q      <= (post != 2'd0);
                    end
                end

                ACQUIRE: begin
                    cycle_count <= cycle_count + 2'd1;
                    if (cycle_count == 2'(LAP_CYCLES - 1)) begin
                        lap_done <= 1'b1;
                        clr_q    <= 1'b0;
                    end

                    if (hit && !stop_now)
                        post_count <= 1'b1;

                    // Eight samples a cycle: the oldest cell is 8 x (cycles since arm) mod 32.
                    if (stop_now) begin
                        state      <= READ;
                        run_q      <= 1'b0;
                        clr_q      <= 1'b1;
                        oldest     <= {cycle_count, 3'b000};
                        raddr      <= {cycle_count, 3'b000};
                        read_count <= 5'd0;
                        read_phase <= 3'd0;
                        pre        <= 1'b1;
                    end
                end

                // SAMPLE closes the ADC switch as PRE releases the bus and opens it at
                // the end of the fifth cycle. RDEN moves on the falling edges between.
                READ: begin
                    read_phase <= (read_phase == 3'(READ_CYCLES - 1)) ? 3'd0 : read_phase + 3'd1;
                    case (read_phase)
                        3'd0: begin
                            pre        <= 1'b0;
                            adc_sample <= 1'b1;
                        end
                        3'd4: adc_sample <= 1'b0;
                        3'd5: begin
                            if (read_count == 5'd31) begin
                                state <= IDLE;
                            end else begin
                                read_count <= read_count + 5'd1;
                                raddr      <= raddr + 5'd1;
                                pre        <= 1'b1;
                            end
                        end
                        default: ;
                    endcase
                end

                default: state <= IDLE;
            endcase
        end
    end

    // RDEN rises half a cycle after PRE falls and falls half a cycle after SAMPLE,
    // so the follower has 28 ns to settle into the ADC and the read switch never
    // moves on an edge of PRE, SAMPLE or the address.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) rden <= 1'b0;
        else        rden <= (state == READ) && (read_phase >= 3'd1) && (read_phase <= 3'd4);

    assign busy = (state != IDLE);

endmodule
