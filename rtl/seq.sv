`timescale 1ns / 1ps

// Start-up sequencer of the sample-and-hold. Every flop runs on the falling edge of phi2, so
// run and init only change in the gap before phi1 rises. Out of reset we hold the CMFB preset
// (init) for INIT_PERIODS periods, then start sampling (run), and raise valid SETTLE_PERIODS
// periods later, once the output common mode has settled. rst_n is asserted asynchronously and
// released through a two-flop synchroniser, and any state outside the three legal ones goes
// back to reset.

module seq #(
    parameter int INIT_PERIODS = 4,
    // The power-up row's worst figure with the sequencer in is 12.96 us from the supply
    // (ff_hot, vcm 0.8 V). We wait more than twice that from run, which still covers an rst_n
    // released as soon as the supply is up.
    parameter int SETTLE_PERIODS = 28
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,  // reserved for the power-down mode, no function yet
    output logic run,
    output logic init,
    output logic valid
);

    // states are the output bits {valid, run, init}; the other five codes are illegal
    localparam logic [2:0] PRESET = 3'b001;
    localparam logic [2:0] SETTLE = 3'b010;
    localparam logic [2:0] READY = 3'b110;

    localparam int COUNT_BITS =
        $clog2(INIT_PERIODS > SETTLE_PERIODS ? INIT_PERIODS : SETTLE_PERIODS);

    logic [1:0] sync;
    logic reset_n;
    logic [2:0] state;
    logic [COUNT_BITS-1:0] count;

    // reset synchroniser
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};
    end

    assign reset_n = sync[1];

    // sequence
    always_ff @(negedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state <= PRESET;
            count <= '0;
        end else begin
            case (state)
                PRESET:
                    if (count >= COUNT_BITS'(INIT_PERIODS - 1)) begin
                        state <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                SETTLE:
                    if (count >= COUNT_BITS'(SETTLE_PERIODS - 1)) begin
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
