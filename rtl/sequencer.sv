// Test-mode sequencer of the Galdre channel.
`timescale 1ns/1ps

module sequencer #(
    parameter int HIT_WINDOW_CYCLES = 50,
    parameter int RETURN_CYCLES = 500
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       strobe,
    input  logic [9:0] strobe_count,
    input  logic       hit,
    output logic       inj,
    output logic [9:0] count,
    output logic       done
);

    localparam int RISE_WIDTH = $clog2(HIT_WINDOW_CYCLES + 1);
    localparam int FALL_WIDTH = $clog2(RETURN_CYCLES + 1);
    localparam logic [RISE_WIDTH-1:0] RISE_FULL = RISE_WIDTH'(HIT_WINDOW_CYCLES);
    localparam logic [FALL_WIDTH-1:0] FALL_FULL = FALL_WIDTH'(RETURN_CYCLES);

    typedef enum logic [1:0] {
        IDLE,
        ARM,
        PASS,
        CLOSED
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // INPUT SYNCHRONISERS
    // The start chain resets to ones, so that a start held high through reset is not
    // taken as a rising edge once reset is released.
    logic [2:0] start_sync;
    logic [2:0] strobe_sync;
    logic [2:0] hit_sync;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            start_sync  <= 3'b111;
            strobe_sync <= 3'b000;
            hit_sync    <= 3'b000;
        end else begin
            start_sync  <= {start_sync[1:0], start};
            strobe_sync <= {strobe_sync[1:0], strobe};
            hit_sync    <= {hit_sync[1:0], hit};
        end
    end

    logic start_rise;
    logic strobe_high;
    logic strobe_rise;
    logic hit_rise;

    assign start_rise  = start_sync[1] & ~start_sync[2];
    assign strobe_high = strobe_sync[1];
    assign strobe_rise = strobe_sync[1] & ~strobe_sync[2];
    assign hit_rise    = hit_sync[1] & ~hit_sync[2];

    // RUN CONTROL
    state_t                state;
    logic [9:0]            limit;        // strobes to pass, sampled at start
    logic [9:0]            passed;
    logic [RISE_WIDTH-1:0] since_rise;   // clocks since the last inj rise, saturating
    logic [FALL_WIDTH-1:0] since_fall;   // clocks since the last inj fall, saturating

    logic window_open;
    logic strobes_left;
    logic pass_strobe;
    logic end_strobe;
    logic close;

    assign window_open  = (state == ARM) || (state == PASS);
    assign strobes_left = (passed < limit);
    assign pass_strobe  = (state == PASS) && strobe_rise && !inj && strobes_left;
    assign end_strobe   = inj && !strobe_high;

    // The window closes on the clock that ends the later of the two waits, so done rises
    // HIT_WINDOW_CYCLES after the last inj rise or RETURN_CYCLES after its fall, whichever
    // comes later.
    assign close = window_open && !strobes_left && !inj
                   && (int'(since_rise) + 1 >= HIT_WINDOW_CYCLES)
                   && (int'(since_fall) + 1 >= RETURN_CYCLES);

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state      <= IDLE;
            limit      <= '0;
            passed     <= '0;
            since_rise <= RISE_FULL;
            since_fall <= FALL_FULL;
            inj        <= 1'b0;
            count      <= '0;
            done       <= 1'b0;
        end else begin
            if (since_rise != RISE_FULL) since_rise <= since_rise + 1'b1;
            if (since_fall != FALL_FULL) since_fall <= since_fall + 1'b1;
            if (window_open && hit_rise && count != 10'h3ff) count <= count + 1'b1;

            case (state)
                IDLE, CLOSED: begin
                    if (start_rise) begin
                        state      <= ARM;
                        limit      <= strobe_count;
                        passed     <= '0;
                        since_rise <= RISE_FULL;
                        since_fall <= FALL_FULL;
                        count      <= '0;
                        done       <= 1'b0;
                    end
                end

                ARM: begin
                    if (!strobe_high) state <= PASS;
                end

                PASS: begin
                    if (pass_strobe) begin
                        inj        <= 1'b1;
                        passed     <= passed + 1'b1;
                        since_rise <= '0;
                    end else if (end_strobe) begin
                        inj        <= 1'b0;
                        since_fall <= '0;
                    end
                end
            endcase

            if (close) begin
                state <= CLOSED;
                done  <= 1'b1;
            end
        end
    end

endmodule
