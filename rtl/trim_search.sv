// -----------------------------------------------------------------------------
// trim_search.sv : 6-bit threshold trim search and code store
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       load,
    input  logic [5:0] stored_code,
    input  logic       fail,
    output logic [5:0] code,
    output logic       trim,
    output logic       done,
    output logic       out_of_range
);

    // -------------------------------------------------------------------------
    // Constants
    // -------------------------------------------------------------------------

    localparam logic [5:0] DEFAULT_CODE  = 6'd29;
    localparam logic [5:0] MSB_TRIAL     = 6'b100000;
    localparam logic [5:0] SETTLE_CYCLES = 6'd40;
    // 8 cycles: THR - REP took 276 ns to settle after a 0 to 63 step at
    // ss_cold, which 4 cycles (200 ns) did not cover
    localparam logic [5:0] READ_DELAY    = 6'd8;

    typedef enum logic [1:0] {
        IDLE,
        SETTLE,
        TRIAL,
        ZERO_CHECK
    } search_state_t;

    search_state_t search_state;
    logic [5:0]    cycle_count;
    logic [5:0]    trial_bit;
    logic [5:0]    kept_code;
    logic          start_previous;
    logic          fail_sample;

    // -------------------------------------------------------------------------
    // FAIL capture
    // -------------------------------------------------------------------------
    // The comparator decides on the rising edge and FAIL is only valid from
    // about 10 ns after it until the next rising edge, so FAIL is captured on
    // the falling edge and used on the following rising edge. Timing closure
    // must treat fail -> fail_sample as a half-cycle path.

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            fail_sample <= 1'b0;
        else
            fail_sample <= fail;
    end

    // -------------------------------------------------------------------------
    // Trial decision
    // -------------------------------------------------------------------------

    assign kept_code = fail_sample ? code : (code & ~trial_bit);

    // -------------------------------------------------------------------------
    // Search sequence
    // -------------------------------------------------------------------------
    // A trial code applied on rising edge n is judged by the comparator on
    // edge n + READ_DELAY, captured on the falling edge after it and acted on
    // at edge n + READ_DELAY + 1, where the next trial code is applied. One
    // bit therefore takes READ_DELAY + 1 cycles, and the MSB trial is applied
    // exactly SETTLE_CYCLES after TRIM rises.

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            search_state   <= IDLE;
            code           <= DEFAULT_CODE;
            trim           <= 1'b0;
            done           <= 1'b0;
            out_of_range   <= 1'b0;
            cycle_count    <= '0;
            trial_bit      <= '0;
            start_previous <= 1'b0;
        end else begin
            start_previous <= start;

            case (search_state)

                // Mission mode, restore or start
                IDLE: begin
                    if (load) begin
                        code         <= stored_code;
                        done         <= 1'b1;
                        out_of_range <= 1'b0;
                    end else if (start && !start_previous) begin
                        trim         <= 1'b1;
                        done         <= 1'b0;
                        out_of_range <= 1'b0;
                        cycle_count  <= '0;
                        search_state <= SETTLE;
                    end
                end

                // Filter settling with TRIM high
                SETTLE: begin
                    if (cycle_count == SETTLE_CYCLES - 1) begin
                        code         <= MSB_TRIAL;
                        trial_bit    <= MSB_TRIAL;
                        cycle_count  <= '0;
                        search_state <= TRIAL;
                    end else begin
                        cycle_count <= cycle_count + 1'b1;
                    end
                end

                // Binary search, MSB first
                TRIAL: begin
                    if (cycle_count != READ_DELAY) begin
                        cycle_count <= cycle_count + 1'b1;
                    end else if (!trial_bit[0]) begin
                        code        <= kept_code | (trial_bit >> 1);
                        trial_bit   <= trial_bit >> 1;
                        cycle_count <= '0;
                    end else if (&kept_code) begin
                        // Code 63 still fails, so saturate rather than wrap.
                        code         <= kept_code;
                        out_of_range <= 1'b1;
                        trim         <= 1'b0;
                        done         <= 1'b1;
                        search_state <= IDLE;
                    end else if (kept_code == '0) begin
                        // Every trial passed, but code 0 was never read, so
                        // read it once to choose between 0 and 1.
                        code         <= '0;
                        cycle_count  <= '0;
                        search_state <= ZERO_CHECK;
                    end else begin
                        code         <= kept_code + 1'b1;
                        trim         <= 1'b0;
                        done         <= 1'b1;
                        search_state <= IDLE;
                    end
                end

                // Extra read of code 0
                ZERO_CHECK: begin
                    if (cycle_count != READ_DELAY) begin
                        cycle_count <= cycle_count + 1'b1;
                    end else begin
                        code         <= {5'b0, fail_sample};
                        trim         <= 1'b0;
                        done         <= 1'b1;
                        search_state <= IDLE;
                    end
                end

                default: search_state <= IDLE;

            endcase
        end
    end

endmodule
