`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam realtime PERIOD = 100ns;
    localparam int RESET_TRIALS = 40;
    localparam int CHECKED_CLOCKS = 700;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       start;
    logic       strobe;
    logic [9:0] strobe_count;
    logic       hit;
    logic       inj;
    logic [9:0] count;
    logic       done;
    logic       short_inj;
    logic [9:0] short_count;
    logic       short_done;

    integer seed = 7919;
    int reset_failures = 0;
    int rtl_failures = 0;

    sequencer dut (.*);

    // A copy with a short return wait, so that the hit window after the last rise sets done
    sequencer #(.HIT_WINDOW_CYCLES(50), .RETURN_CYCLES(10)) short_return (
        .clk, .rst_n, .start, .strobe, .strobe_count, .hit,
        .inj(short_inj), .count(short_count), .done(short_done)
    );

    always #(PERIOD / 2) clk = ~clk;

    // MONITORS
    int      inj_pulses;
    realtime inj_rise_at;
    realtime inj_fall_at;
    realtime shortest_inj;
    realtime longest_inj;
    realtime done_at;
    realtime short_rise_at;
    realtime short_done_at;

    always @(posedge inj) begin
        inj_pulses++;
        inj_rise_at = $realtime;
    end

    always @(negedge inj) begin
        inj_fall_at = $realtime;
        if ($realtime - inj_rise_at < shortest_inj) shortest_inj = $realtime - inj_rise_at;
        if ($realtime - inj_rise_at > longest_inj) longest_inj = $realtime - inj_rise_at;
    end

    always @(posedge done) done_at = $realtime;
    always @(posedge short_inj) short_rise_at = $realtime;
    always @(posedge short_done) short_done_at = $realtime;

    // HELPERS
    function automatic logic random_bit(input bit allow_unknown);
        int pick = $unsigned($random(seed)) % (allow_unknown ? 3 : 2);
        return pick == 2 ? 1'bx : logic'(pick);
    endfunction

    function automatic logic [9:0] random_count(input bit allow_unknown);
        logic [9:0] value;
        for (int i = 0; i < 10; i++) value[i] = random_bit(allow_unknown);
        return value;
    endfunction

    function automatic realtime random_delay();
        return (1 + $unsigned($random(seed)) % 99) * 1ns;
    endfunction

    function automatic bit at_reset_values();
        return inj === 1'b0 && count === 10'd0 && done === 1'b0
               && short_inj === 1'b0 && short_count === 10'd0 && short_done === 1'b0;
    endfunction

    task automatic check_rtl(input bit good);
        if (!good) rtl_failures++;
    endtask

    task automatic clear_monitors();
        inj_pulses = 0;
        shortest_inj = 1s;
        longest_inj = 0;
        done_at = 0;
        short_done_at = 0;
    endtask

    task automatic clocks(input int number);
        #(number * PERIOD);
    endtask

    // every input but rst_n to a random level, unknown allowed
    task automatic scramble_inputs();
        start = random_bit(1);
        strobe = random_bit(1);
        hit = random_bit(1);
        strobe_count = random_count(1);
    endtask

    // RESET TRIALS
    // Each trial scrambles every input, rst_n included, and then asserts reset with the
    // other inputs still random or unknown. After release start is held at one level, so
    // that no run may begin, while strobe, hit and strobe_count keep changing.
    task automatic reset_trial(input int trial);
        logic held_start;

        repeat (20 + $unsigned($random(seed)) % 30) begin
            #(random_delay());
            rst_n = random_bit(1);
            scramble_inputs();
        end

        #(random_delay());
        rst_n = 1'b0;
        #1ns;
        if (!at_reset_values()) reset_failures++;

        repeat (3 + $unsigned($random(seed)) % 10) begin
            #(random_delay());
            scramble_inputs();
            if (!at_reset_values()) reset_failures++;
        end

        held_start = logic'(trial % 2);
        start = held_start;
        strobe = random_bit(0);
        hit = random_bit(0);
        strobe_count = random_count(0);
        #(random_delay());
        rst_n = 1'b1;

        repeat (CHECKED_CLOCKS) begin
            @(negedge clk);
            if (!at_reset_values()) reset_failures++;
            #(random_delay() / 2);
            strobe = random_bit(0);
            hit = random_bit(0);
            strobe_count = random_count(0);
        end
    endtask

    // DIRECTED RUNS
    task automatic begin_run(input logic [9:0] strobes);
        strobe_count = strobes;
        start = 1'b1;
        clocks(10);
        start = 1'b0;
        clocks(5);
    endtask

    task automatic hit_pulse();
        hit = 1'b1;
        clocks(5);
        hit = 1'b0;
        clocks(5);
    endtask

    task automatic strobe_pulse(input int high_clocks, input int low_clocks);
        strobe = 1'b1;
        clocks(high_clocks);
        strobe = 1'b0;
        clocks(low_clocks);
    endtask

    task automatic wait_for_done(input int limit_clocks);
        for (int i = 0; i < limit_clocks && done !== 1'b1; i++) clocks(1);
    endtask

    task automatic directed_runs();
        rst_n = 1'b0;
        start = 1'b0;
        strobe = 1'b0;
        hit = 1'b0;
        strobe_count = '0;
        clocks(5);
        @(posedge clk);
        #37ns;
        rst_n = 1'b1;
        clocks(5);

        // two strobes, the first one already high at start and ignored, and a restart
        // attempt during the run
        clear_monitors();
        strobe = 1'b1;
        clocks(3);
        begin_run(10'd2);
        clocks(10);
        strobe = 1'b0;
        clocks(80);
        repeat (3) hit_pulse();
        strobe_pulse(20, 80);
        begin_run(10'd5);
        hit_pulse();
        strobe_pulse(20, 10);
        hit_pulse();
        clocks(30);
        hit_pulse();
        strobe_pulse(20, 50);
        wait_for_done(1000);
        check_rtl(inj_pulses == 2);
        check_rtl(shortest_inj >= 19.5 * PERIOD && longest_inj <= 20.5 * PERIOD);
        check_rtl(done_at - inj_fall_at > 499.5 * PERIOD && done_at - inj_fall_at < 500.5 * PERIOD);
        check_rtl(short_done_at - short_rise_at > 49.5 * PERIOD && short_done_at - short_rise_at < 50.5 * PERIOD);
        check_rtl(count == 10'd6 && short_count == 10'd5);
        repeat (2) hit_pulse();
        check_rtl(count == 10'd6 && done === 1'b1);

        // no strobes: the window closes at once and the count is cleared
        clear_monitors();
        begin_run(10'd0);
        check_rtl(done === 1'b1 && done_at > 0 && count == 10'd0 && inj_pulses == 0);

        // saturation of the count during one long strobe
        clear_monitors();
        begin_run(10'd1);
        clocks(20);
        fork
            strobe_pulse(2000, 0);
            repeat (1300) begin
                hit = 1'b1;
                clocks(1);
                hit = 1'b0;
                clocks(1);
            end
        join
        wait_for_done(1000);
        check_rtl(inj_pulses == 1 && done === 1'b1 && count == 10'h3ff);
    endtask

    initial begin
        for (int trial = 0; trial < RESET_TRIALS; trial++) reset_trial(trial);
        directed_runs();
        $display("reset_failures = %0d", reset_failures);
        $display("rtl_failures = %0d", rtl_failures);
        $finish(0);
    end

endmodule
