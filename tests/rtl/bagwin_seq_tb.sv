// Self-checking testbench of bagwin_seq with a behavioural stand-in for the core.
`timescale 1ns / 1ps

// Hot outputs of the core: low unless the core is powered and competing, all
// high shortly after compete rises, then the result after decide_ns.
module hot_stand_in #(
    parameter int CHANNELS = 8
) (
    input  logic                ana_pu,
    input  logic                ana_compete,
    output logic [CHANNELS-1:0] hot
);
    real                 rise_ns   = 20.0;
    real                 decide_ns = 600.0;
    logic [CHANNELS-1:0] result    = 'b0000_0100;
    int unsigned         race      = 0;
    logic                active;

    assign active = ana_pu & ana_compete;

    task automatic resolve(input int unsigned mine);
        #(rise_ns);
        if (race == mine) hot = '1;
        #(decide_ns - rise_ns);
        if (race == mine) hot = result;
    endtask

    initial hot = '0;

    always @(active) begin
        race = race + 1;
        hot  = '0;
        if (active)
            fork
                resolve(race);
            join_none
    end
endmodule


module bagwin_seq_tb #(
    parameter int CHANNELS = 8
);

    localparam real PERIOD = 100.0;
    localparam int  SETTLE_CYCLES  = 10;
    localparam int  BOOST_CYCLES   = 4;
    localparam int  SAMPLE_CYCLES  = 4;
    localparam int  HOLD_CYCLES    = 1;
    localparam int  COMPETE_CYCLES = 14;
    localparam int  ACTIVE_CYCLES  = SETTLE_CYCLES + SAMPLE_CYCLES + HOLD_CYCLES + COMPETE_CYCLES + 2;
    localparam int  DONE_CYCLES    = ACTIVE_CYCLES - 1;     // ana_pu rise to done rise

    logic                clk = 1'b0;
    logic                clock_on = 1'b1;
    logic                rst_n;
    logic                pu;
    logic [CHANNELS-1:0] hot;
    logic                ana_pu, ana_boost, ana_sample, ana_compete;
    logic [CHANNELS-1:0] code;
    logic                done, tie;

    int passed = 0;
    int failed = 0;

    bagwin_seq #(
        .CHANNELS      (CHANNELS),
        .SETTLE_CYCLES (SETTLE_CYCLES),
        .BOOST_CYCLES  (BOOST_CYCLES),
        .SAMPLE_CYCLES (SAMPLE_CYCLES),
        .HOLD_CYCLES   (HOLD_CYCLES),
        .COMPETE_CYCLES(COMPETE_CYCLES)
    ) dut (.*);

    hot_stand_in #(.CHANNELS(CHANNELS)) core (.ana_pu, .ana_compete, .hot);

    // CLOCK
    always begin
        #(PERIOD / 2);
        if (clock_on) clk = ~clk;
    end

    task automatic stop_clock();
        @(negedge clk);
        clock_on = 1'b0;
    endtask

    task automatic start_clock();
        clock_on = 1'b1;
    endtask

    // MONITORS
    // One entry per cycle of ana_pu, sampled mid-cycle: {boost, sample, compete}.
    logic [2:0]          trace[$];
    int                  done_rises = 0;
    realtime             pu_rise_time, ana_pu_rise_time, done_rise_time;
    logic [CHANNELS-1:0] code_at_done;
    logic                tie_at_done;

    always @(negedge clk)
        if (ana_pu) trace.push_back({ana_boost, ana_sample, ana_compete});

    always @(posedge pu) pu_rise_time = $realtime;

    always @(posedge ana_pu) ana_pu_rise_time = $realtime;

    always @(posedge done) begin
        done_rises = done_rises + 1;
        done_rise_time = $realtime;
        code_at_done = code;
        tie_at_done = tie;
    end

    // CHECKS
    task automatic check(input bit condition, input string what);
        if (condition) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit controls_low();
        return {ana_pu, ana_boost, ana_sample, ana_compete} === 4'b0000;
    endfunction

    function automatic bit trace_is_decision();
        logic [2:0] expected;
        if (trace.size() != ACTIVE_CYCLES) return 1'b0;
        for (int cycle = 0; cycle < ACTIVE_CYCLES; cycle++) begin
            if (cycle < BOOST_CYCLES)
                expected = 3'b110;
            else if (cycle < SETTLE_CYCLES + SAMPLE_CYCLES)
                expected = 3'b010;
            else if (cycle < SETTLE_CYCLES + SAMPLE_CYCLES + HOLD_CYCLES)
                expected = 3'b000;
            else
                expected = 3'b001;
            if (trace[cycle] !== expected) return 1'b0;
        end
        return 1'b1;
    endfunction

    // STIMULUS
    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(negedge clk);
    endtask

    task automatic settle_down();
        wait_cycles(3);
        trace.delete();
    endtask

    // Raise pu mid-cycle and wait until the decision has finished.
    task automatic decide(input logic [CHANNELS-1:0] result, input real decide_ns);
        core.result = result;
        core.decide_ns = decide_ns;
        @(negedge clk);
        #10;
        pu = 1'b1;
        wait_cycles(ACTIVE_CYCLES + 6);
    endtask

    task automatic drop_pu();
        pu = 1'b0;
        #1;
        check(controls_low(), "controls low at once when pu falls");
        check(done === 1'b0, "done low at once when pu falls");
    endtask

    task automatic check_decision(input logic [CHANNELS-1:0] result, input string what);
        check(trace_is_decision(), {what, ": phase sequence and counts"});
        check(code === result && code_at_done === result, {what, ": code"});
        check(done === 1'b1, {what, ": done"});
        check(tie === tie_at_done && tie === !$onehot(result), {what, ": tie"});
        check(controls_low(), {what, ": power-down after the decision"});
    endtask

    function automatic logic [CHANNELS-1:0] hot_channel(input int channel);
        hot_channel = '0;
        hot_channel[channel] = 1'b1;
    endfunction

    initial begin
        logic [CHANNELS-1:0] old_code;
        logic                old_tie;
        int                  rises_before;

        // RESET
        #5;
        rst_n = 1'b0;
        pu = 1'b0;
        #25;
        check(code === '0 && done === 1'b0 && tie === 1'b0 && controls_low(), "outputs cleared in reset");
        wait_cycles(3);
        rst_n = 1'b1;
        wait_cycles(5);
        check(controls_low(), "idle after reset with pu low");
        trace.delete();

        // NORMAL DECISION
        decide(8'b0000_0100, 600.0);
        check(ana_pu_rise_time - pu_rise_time > 2 * PERIOD - 1 &&
              ana_pu_rise_time - pu_rise_time <= 3 * PERIOD + 1, "synchronise in 2 to 3 cycles");
        check(done_rise_time - ana_pu_rise_time == DONE_CYCLES * PERIOD, "done rises after latch and copy");
        check_decision(8'b0000_0100, "normal decision");
        wait_cycles(40);
        check(controls_low() && done === 1'b1 && code === 8'b0000_0100, "power-down holds with pu high");
        drop_pu();
        settle_down();

        // SECOND DECISION, NEW WINNER READ AT DONE
        rises_before = done_rises;
        decide(8'b0100_0000, 300.0);
        check(done_rises == rises_before + 1, "second decision: one done");
        check(code_at_done === 8'b0100_0000, "second decision: new code at the first done");
        check_decision(8'b0100_0000, "second decision");
        drop_pu();
        check(code === 8'b0100_0000, "code kept after pu falls");
        settle_down();

        // CAPTURE AT THE END OF COMPETE
        decide(8'b0000_0001, COMPETE_CYCLES * PERIOD - 5.0);
        check_decision(8'b0000_0001, "result just before the capture edge");
        drop_pu();
        settle_down();
        decide(8'b0000_0001, COMPETE_CYCLES * PERIOD + 5.0);
        check(code === '1 && tie === 1'b1 && done === 1'b1, "result just after the capture edge: all hot, tie");
        drop_pu();
        settle_down();

        // TIES
        decide(8'b0001_1000, 600.0);
        check_decision(8'b0001_1000, "two hot bits");
        drop_pu();
        settle_down();
        decide(8'b0000_0000, 600.0);
        check_decision(8'b0000_0000, "no hot bit");
        drop_pu();
        settle_down();
        decide(8'b1000_0000, 600.0);
        check_decision(8'b1000_0000, "one-hot after a tie clears tie");
        drop_pu();
        settle_down();

        // CLOCK STOPPED AFTER PU FALLS
        old_code = code;
        core.result = 8'b0000_0010;
        @(negedge clk);
        #10;
        pu = 1'b1;
        wait_cycles(22);
        check(ana_compete === 1'b1, "clock stop test reached compete");
        stop_clock();
        drop_pu();
        #(20 * PERIOD);
        check(controls_low(), "controls stay low with the clock stopped");
        start_clock();
        wait_cycles(ACTIVE_CYCLES + 6);
        check(controls_low() && done === 1'b0 && code === old_code, "stopped clock: decision aborted, code kept");
        settle_down();
        decide(8'b0000_0010, 600.0);
        check_decision(8'b0000_0010, "decision after a stopped clock");
        stop_clock();
        drop_pu();
        start_clock();
        settle_down();

        // PU LOW SHORTER THAN A CLOCK PERIOD
        // After a finished decision, with done high and pu still high.
        decide(8'b0010_0000, 600.0);
        check_decision(8'b0010_0000, "decision before a short pu low");
        trace.delete();
        rises_before = done_rises;
        core.result = 8'b0000_1000;
        @(posedge clk);
        #20;
        pu = 1'b0;
        #1;
        check(done === 1'b0, "short pu low clears done");
        #29;
        pu = 1'b1;
        wait_cycles(ACTIVE_CYCLES + 6);
        check(done_rises == rises_before + 1, "short pu low after a decision: exactly one new decision");
        check_decision(8'b0000_1000, "short pu low after a decision");

        // In the middle of settle, the decision restarts.
        drop_pu();
        settle_down();
        rises_before = done_rises;
        core.result = 8'b0000_0100;
        @(negedge clk);
        #10;
        pu = 1'b1;
        wait_cycles(7);
        #15;
        pu = 1'b0;
        #1;
        check(controls_low(), "short pu low in settle: controls low at once");
        #29;
        pu = 1'b1;
        wait_cycles(2 * ACTIVE_CYCLES);
        check(done_rises == rises_before + 1, "short pu low in settle: exactly one done");
        check(code === 8'b0000_0100 && done === 1'b1 && controls_low(), "short pu low in settle: new decision");
        drop_pu();
        settle_down();

        // PU LOW WITH THE CLOCK STOPPED ACROSS IT
        decide(8'b0100_0000, 600.0);
        check_decision(8'b0100_0000, "decision before a stopped-clock pu low");
        rises_before = done_rises;
        core.result = 8'b0000_0001;
        stop_clock();
        drop_pu();
        #(5 * PERIOD);
        pu = 1'b1;
        #(5 * PERIOD);
        check(controls_low() && done === 1'b0, "pu low across a stopped clock: nothing runs");
        trace.delete();
        start_clock();
        wait_cycles(ACTIVE_CYCLES + 6);
        check(done_rises == rises_before + 1, "pu low across a stopped clock: exactly one new decision");
        check_decision(8'b0000_0001, "pu low across a stopped clock");

        // In compete, the decision is dropped and one new decision runs.
        drop_pu();
        settle_down();
        rises_before = done_rises;
        core.result = 8'b0001_0000;
        @(negedge clk);
        #10;
        pu = 1'b1;
        wait_cycles(25);
        stop_clock();
        drop_pu();
        #(3 * PERIOD);
        pu = 1'b1;
        #1;
        check(ana_compete === 1'b1, "pu back high with the clock stopped: the old state still shows");
        #(3 * PERIOD);
        start_clock();
        wait_cycles(2 * ACTIVE_CYCLES);
        check(done_rises == rises_before + 1, "pu low across a stopped clock in compete: exactly one done");
        check(code === 8'b0001_0000 && done === 1'b1, "pu low across a stopped clock in compete: new decision");
        drop_pu();
        settle_down();

        // PU FALLING IN EVERY CYCLE OF A DECISION
        // pu rises 10 ns after a falling edge, so the copy edge comes
        // 3 + DONE_CYCLES cycles minus 60 ns later.
        decide(8'b0000_0010, 600.0);
        check_decision(8'b0000_0010, "decision before the sweep");
        drop_pu();
        settle_down();
        old_code = code;
        old_tie = tie;
        for (int cycle = 0; cycle < 3 + DONE_CYCLES; cycle++) begin
            for (int late = 0; late < 2; late++) begin
                rises_before = done_rises;
                core.result = 8'b1000_0000;
                core.decide_ns = 300.0;
                @(negedge clk);
                #10;
                pu = 1'b1;
                #(cycle * PERIOD + (late ? 39.0 : 5.0));
                drop_pu();
                wait_cycles(ACTIVE_CYCLES + 6);
                check(done_rises == rises_before && done === 1'b0 && code === old_code && tie === old_tie,
                      $sformatf("pu falls in cycle %0d%s: code kept, done low", cycle, late ? " late" : ""));
                check(controls_low(), $sformatf("pu falls in cycle %0d: power-down", cycle));
            end
        end
        trace.delete();

        // A fall just after the copy edge finishes the decision.
        rises_before = done_rises;
        @(negedge clk);
        #10;
        pu = 1'b1;
        #((3 + DONE_CYCLES) * PERIOD - 60.0 + 2.0);
        check(done === 1'b1 && code === 8'b1000_0000, "copy edge reached: decision done");
        drop_pu();
        check(done_rises == rises_before + 1 && code === 8'b1000_0000, "pu low after the copy edge keeps code");
        settle_down();

        // RESET IN THE MIDDLE OF A DECISION
        decide(8'b0000_0100, 600.0);
        check(done === 1'b1 && code === 8'b0000_0100, "decision before reset");
        drop_pu();
        settle_down();
        core.result = 8'b0001_0001;
        @(negedge clk);
        #10;
        pu = 1'b1;
        wait_cycles(20);
        #17;
        rst_n = 1'b0;
        #1;
        check(controls_low() && code === '0 && done === 1'b0 && tie === 1'b0, "reset clears at once");
        wait_cycles(3);
        pu = 1'b0;
        wait_cycles(2);
        rst_n = 1'b1;
        wait_cycles(10);
        check(controls_low() && code === '0 && done === 1'b0, "idle after reset");
        trace.delete();
        decide(8'b0000_1000, 600.0);
        check_decision(8'b0000_1000, "decision after reset");
        drop_pu();
        settle_down();

        // CASCADE OF TWO CORES
        // Each result below needs the upper eight bits, so a rank, code or tie that stops at
        // the first core's channels shows here.
        if (CHANNELS > 8) begin
            for (int channel = 8; channel < CHANNELS; channel++) begin
                decide(hot_channel(channel), 600.0);
                check_decision(hot_channel(channel), $sformatf("winner on upper channel %0d", channel));
                drop_pu();
                settle_down();
            end

            decide(hot_channel(3) | hot_channel(12), 600.0);
            check_decision(hot_channel(3) | hot_channel(12), "tie across the two cores");
            drop_pu();
            settle_down();
            decide(hot_channel(9) | hot_channel(14), 600.0);
            check_decision(hot_channel(9) | hot_channel(14), "tie inside the upper core");
            drop_pu();
            settle_down();
            decide(hot_channel(CHANNELS - 1), 600.0);
            check_decision(hot_channel(CHANNELS - 1), "upper winner before no hot bit");
            drop_pu();
            settle_down();
            decide('0, 600.0);
            check_decision('0, "no hot bit across both cores");
            drop_pu();
            settle_down();

            // Back to back, the winner moving from the lower core to the upper one and back
            decide(hot_channel(2), 600.0);
            check_decision(hot_channel(2), "lower winner before a move");
            drop_pu();
            wait_cycles(1);
            trace.delete();
            rises_before = done_rises;
            decide(hot_channel(13), 600.0);
            check(done_rises == rises_before + 1 && code_at_done === hot_channel(13),
                  "winner moved to the upper core: new code at the first done");
            check_decision(hot_channel(13), "winner moved to the upper core");
            drop_pu();
            wait_cycles(1);
            trace.delete();
            decide(hot_channel(5), 600.0);
            check(code_at_done === hot_channel(5), "winner moved back: new code at the first done");
            check_decision(hot_channel(5), "winner moved back to the lower core");
            drop_pu();
            settle_down();
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0) $stop(0);
        $finish(0);
    end

endmodule
