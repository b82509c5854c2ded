// ---------------------------------------------------------------------------
// gray_cnt.sv: shared 10-bit Gray code counter
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module gray_cnt #(
    parameter int BITS = 10
) (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            clr,
    input  logic            en,
    output logic [BITS-1:0] gray
);

    logic [BITS-1:0] binary;
    logic [BITS-1:0] next_binary;

    // The count value is held at zero while clr is set; cnt_en then makes the
    // bus show count k exactly k clocks after the first enabled edge.
    always_comb begin
        if (clr)     next_binary = '0;
        else if (en) next_binary = binary + 1'b1;
        else         next_binary = binary;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            binary <= '0;
            gray   <= '0;
        end else begin
            binary <= next_binary;
            gray   <= next_binary ^ (next_binary >> 1);
        end
    end

endmodule
