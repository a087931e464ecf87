// Decision sequencer and result registers of the Bagwin winner-take-all macro.
`timescale 1ns / 1ps

module bagwin_seq #(
    parameter int CHANNELS       = 8,     // 16 for a cascade of two cores
    parameter int SETTLE_CYCLES  = 10,
    parameter int BOOST_CYCLES   = 4,
    parameter int SAMPLE_CYCLES  = 4,
    parameter int HOLD_CYCLES    = 1,
    parameter int COMPETE_CYCLES = 14
) (
    input  logic                clk,
    input  logic                rst_n,
    input  logic                pu,
    input  logic [CHANNELS-1:0] hot,
    output logic                ana_pu,
    output logic                ana_boost,
    output logic                ana_sample,
    output logic                ana_compete,
    output logic [CHANNELS-1:0] code,
    output logic                done,
    output logic                tie
);

    typedef enum logic [2:0] {
        IDLE,
        SETTLE,
        SAMPLE,
        HOLD,
        COMPETE,
        LATCH,
        COPY,
        DOWN
    } phase_t;

    localparam int COUNT_BITS =
        $clog2(SETTLE_CYCLES + SAMPLE_CYCLES + HOLD_CYCLES + COMPETE_CYCLES);

    logic                  reset_meta;
    logic                  reset_n;      // rst_n, released on the clock
    logic                  pu_clear_n;
    logic                  pu_meta;
    logic                  pu_sync;
    logic                  pu_valid;     // no pu low since this decision started
    phase_t                phase, phase_next;
    logic [COUNT_BITS-1:0] count, count_next;
    logic                  start, capture, copy;
    logic                  pu_q, boost_q, sample_q, compete_q;
    logic [CHANNELS-1:0]   rank;

    // RESET SYNCHRONISER
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_n    <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_n    <= reset_meta;
        end

    // PU SYNCHRONISER
    // Both stages clear while pu is low, so a low that no clock edge samples
    // still ends the decision and the next rising pu starts a new one.
    assign pu_clear_n = pu & reset_n;

    always_ff @(posedge clk or negedge pu_clear_n)
        if (!pu_clear_n) begin
            pu_meta <= 1'b0;
            pu_sync <= 1'b0;
        end else begin
            pu_meta <= 1'b1;
            pu_sync <= pu_meta;
        end

    // PHASE COUNTER
    always_comb begin
        phase_next = phase;
        count_next = (count != '0) ? count - 1'b1 : count;

        case (phase)
            IDLE:
                if (pu_sync) begin
                    phase_next = SETTLE;
                    count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
                end
            SETTLE:
                if (count == '0) begin
                    phase_next = SAMPLE;
                    count_next = COUNT_BITS'(SAMPLE_CYCLES - 1);
                end
            SAMPLE:
                if (count == '0) begin
                    phase_next = HOLD;
                    count_next = COUNT_BITS'(HOLD_CYCLES - 1);
                end
            HOLD:
                if (count == '0) begin
                    phase_next = COMPETE;
                    count_next = COUNT_BITS'(COMPETE_CYCLES - 1);
                end
            COMPETE:
                if (count == '0) phase_next = LATCH;
            LATCH:
                phase_next = COPY;
            COPY:
                phase_next = DOWN;
            default:
                phase_next = DOWN;
        endcase

        if (!pu_sync) begin
            phase_next = IDLE;
            count_next = '0;
        end
    end

    assign start   = (phase == IDLE) && (phase_next == SETTLE);
    assign capture = (phase == COMPETE) && (phase_next == LATCH);
    assign copy    = (phase == LATCH) && pu_valid;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            phase <= IDLE;
            count <= '0;
        end else begin
            phase <= phase_next;
            count <= count_next;
        end

    // ANALOG CONTROLS
    // Registered from the next phase, so the core never sees a decode glitch.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            pu_q      <= 1'b0;
            boost_q   <= 1'b0;
            sample_q  <= 1'b0;
            compete_q <= 1'b0;
        end else begin
            pu_q      <= (phase_next != IDLE) && (phase_next != DOWN);
            boost_q   <= (phase_next == SETTLE) &&
                         (count_next >= COUNT_BITS'(SETTLE_CYCLES - BOOST_CYCLES));
            sample_q  <= (phase_next == SETTLE) || (phase_next == SAMPLE);
            compete_q <= (phase_next == COMPETE) || (phase_next == LATCH) ||
                         (phase_next == COPY);
        end

    // The pin gates every control, so a low pu powers the core down even
    // with the clock stopped.
    assign ana_pu      = pu_q & pu;
    assign ana_boost   = boost_q & pu;
    assign ana_sample  = sample_q & pu;
    assign ana_compete = compete_q & pu;

    // VALID FLAG
    always_ff @(posedge clk or negedge pu_clear_n)
        if (!pu_clear_n) pu_valid <= 1'b0;
        else if (start)  pu_valid <= 1'b1;

    // RESULT REGISTERS
    // hot can sit between levels at a tie, so it passes a first rank before
    // it reaches code.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)     rank <= '0;
        else if (capture) rank <= hot;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            code <= '0;
            tie  <= 1'b0;
        end else if (copy) begin
            code <= rank;
            tie  <= (rank == '0) || ((rank & (rank - 1'b1)) != '0);
        end

    always_ff @(posedge clk or negedge pu_clear_n)
        if (!pu_clear_n) done <= 1'b0;
        else if (copy)   done <= 1'b1;

endmodule
