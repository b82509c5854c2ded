// ---------------------------------------------------------------------------
// readout.sv: clock-gated code register and column multiplexer
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module readout #(
    parameter int N_COLS = 256,
    parameter int BITS   = 10,
    parameter int COUNTS_PER_COLUMN = 4
) (
    input  logic                   clk,
    input  logic                   rst_n,
    input  logic                   xfer,
    input  logic [N_COLS*BITS-1:0] gray_codes,
    input  logic [N_COLS-1:0]      fired,
    output logic [BITS-1:0]        data,
    output logic                   overflow,
    output logic [$clog2(N_COLS)-1:0] column
);

    logic                   gated_clk;
    logic [N_COLS*BITS-1:0] codes;
    logic [N_COLS-1:0]      overflows;
    logic [1:0]             phase;
    logic [BITS-1:0]        selected;

    // register loads once a row
    clock_gate u_gate (
        .clk      (clk),
        .enable   (xfer),
        .gated_clk(gated_clk)
    );

    // A column that never fired reads the all-ones code with its flag set.
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            codes     <= '0;
            overflows <= '0;
        end else begin
            for (int c = 0; c < N_COLS; c++) begin
                codes[c*BITS +: BITS] <= fired[c] ? gray_codes[c*BITS +: BITS]
                                                  : {1'b1, {(BITS-1){1'b0}}};
                overflows[c]          <= !fired[c];
            end
        end
    end

    // column scan, one column per COUNTS_PER_COLUMN clocks
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase  <= '0;
            column <= '0;
        end else if (xfer) begin
            phase  <= '0;
            column <= '0;
        end else begin
            phase <= phase + 1'b1;
            if (phase == 2'(COUNTS_PER_COLUMN - 1)) column <= column + 1'b1;
        end
    end

    assign selected = codes[column*BITS +: BITS];

    // Gray to binary
    always_comb begin
        data[BITS-1] = selected[BITS-1];
        for (int b = BITS - 2; b >= 0; b--) data[b] = data[b+1] ^ selected[b];
    end

    assign overflow = overflows[column];

endmodule
