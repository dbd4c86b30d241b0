`timescale 1ns / 1ps

// Start-up and wake-up sequencer of the sample-and-hold, whose flops all run on the falling edge
// of phi2, so run and init only change in the gap before phi1 rises. rst_n and pd both clear the
// sequence asynchronously (valid falls at once) and are released through one two-flop
// synchroniser. We then hold the CMFB preset (init), start sampling (run) and raise valid once the
// output common mode has settled. A release counts as a wake, with shorter counts of its own, only
// if valid has been high since rst_n was last asserted.

module seq #(
    parameter int INIT_PERIODS = 4,
    // The power-up row's worst figure with the sequencer in is 12.96 us from the supply
    // (ff_hot, vcm 0.8 V). We wait more than twice that from run, which still covers an rst_n
    // released as soon as the supply is up.
    parameter int SETTLE_PERIODS = 28,
    parameter int WAKE_INIT_PERIODS = 2,
    // The wake row's worst figure is 8.95 us from pd falling (ff_hot), 5 periods after run starts.
    // We wait more than twice that from run.
    parameter int WAKE_SETTLE_PERIODS = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic run,
    output logic init,
    output logic valid
);

    // states are the output bits {valid, run, init}; the other five codes are illegal
    localparam logic [2:0] PRESET = 3'b001;
    localparam logic [2:0] SETTLE = 3'b010;
    localparam logic [2:0] READY = 3'b110;

    localparam int LONGEST = INIT_PERIODS > SETTLE_PERIODS ? INIT_PERIODS : SETTLE_PERIODS;
    localparam int COUNT_BITS = $clog2(LONGEST > WAKE_SETTLE_PERIODS ? LONGEST : WAKE_SETTLE_PERIODS);

    logic clear_n;
    logic [1:0] sync;
    logic reset_n;
    logic [2:0] state;
    logic [COUNT_BITS-1:0] count;
    logic was_ready;
    logic [COUNT_BITS-1:0] preset_last, settle_last;

    assign clear_n = rst_n & ~pd;

    // reset synchroniser
    always_ff @(negedge clk or negedge clear_n) begin
        if (!clear_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // Wake flag, set with valid and cleared only by rst_n or an illegal state. A power-up with pd
    // high therefore takes the power-up counts, since we cannot tell how long the supply has been
    // up. rst_n may be released at any time without a recovery hazard, because the sequence is
    // then held in PRESET and the flag's next value is its reset value. A pd assertion at the very
    // edge that raises valid may leave the flag clear, which only makes that wake take the
    // power-up counts.
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            was_ready <= 1'b0;
        else if (state != PRESET && state != SETTLE && state != READY)
            was_ready <= 1'b0;
        else if (state == SETTLE && count >= settle_last)
            was_ready <= 1'b1;
    end

    // counts of this sequence
    assign preset_last = was_ready ? COUNT_BITS'(WAKE_INIT_PERIODS - 1)
                                   : COUNT_BITS'(INIT_PERIODS - 1);
    assign settle_last = was_ready ? COUNT_BITS'(WAKE_SETTLE_PERIODS - 1)
                                   : COUNT_BITS'(SETTLE_PERIODS - 1);

    // sequence
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= PRESET;
            count <= '0;
        end else begin
            case (state)
                PRESET:
                    if (count >= preset_last) begin
                        state <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                SETTLE:
                    if (count >= settle_last) begin
                        state <= READY;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                READY:
                    count <= '0;
                default: begin
                    state <= PRESET;
                    count <= '0;
                end
            endcase
        end
    end

    assign {valid, run, init} = state;

endmodule
