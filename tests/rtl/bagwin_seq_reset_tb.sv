// Reset test of bagwin_seq with unknown and random inputs.
`timescale 1ns / 1ps

module bagwin_seq_reset_tb #(
    parameter int CHANNELS = 8
);

    localparam int TRIALS = 40;
    localparam int CYCLES_AFTER = 80;
    localparam int OUTPUT_BITS = CHANNELS + 6;

    logic                clk, rst_n, pu;
    logic [CHANNELS-1:0] hot;
    logic                ana_pu, ana_boost, ana_sample, ana_compete;
    logic [CHANNELS-1:0] code;
    logic                done, tie;

    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] unknown_seen = '0;
    int                     seed = 1729;
    int                     unknown_outputs;

    bagwin_seq #(.CHANNELS(CHANNELS)) dut (.*);

    assign outputs = {ana_pu, ana_boost, ana_sample, ana_compete, code, done, tie};

    task automatic check_outputs();
        for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
            if ($isunknown(outputs[bit_index])) unknown_seen[bit_index] = 1'b1;
    endtask

    task automatic random_inputs();
        pu  = $random(seed);
        hot = $random(seed);
    endtask

    initial begin
        for (int trial = 0; trial < TRIALS; trial++) begin

            // UNKNOWN INPUTS INTO RESET
            clk   = 1'bx;
            rst_n = 1'bx;
            pu    = 1'bx;
            hot   = 'x;
            #7;
            rst_n = 1'b0;
            #3;
            check_outputs();

            // CLOCK, PU AND HOT UNKNOWN OR RANDOM DURING RESET
            for (int step = 0; step < 6; step++) begin
                clk = ($random(seed) % 3 == 0) ? 1'bx : 1'($random(seed));
                pu  = ($random(seed) % 3 == 0) ? 1'bx : 1'($random(seed));
                hot = ($random(seed) % 2 == 0) ? 'x : CHANNELS'($random(seed));
                #13;
                check_outputs();
            end

            // RELEASE, THEN RUN WITH RANDOM INPUTS
            clk = 1'b0;
            random_inputs();
            #50;
            check_outputs();
            rst_n = 1'b1;
            for (int cycle = 0; cycle < CYCLES_AFTER; cycle++) begin
                #(1 + $unsigned($random(seed)) % 40);
                if ($unsigned($random(seed)) % 8 == 0) random_inputs();
                #(1 + $unsigned($random(seed)) % 8);
                clk = 1'b1;
                #1;
                check_outputs();
                #49;
                clk = 1'b0;
                hot = $random(seed);
                #1;
                check_outputs();
            end
        end

        unknown_outputs = $countones(unknown_seen);
        // The eight-channel figure keeps its name, which a locked row reads.
        if (CHANNELS == 8) $display("unknown_outputs = %0d", unknown_outputs);
        else               $display("unknown_outputs_%0d = %0d", CHANNELS, unknown_outputs);
        if (unknown_outputs != 0) begin
            $display("unknown (ana_pu ana_boost ana_sample ana_compete code done tie) = %b",
                     unknown_seen);
            $stop(0);
        end
        $finish(0);
    end

endmodule
