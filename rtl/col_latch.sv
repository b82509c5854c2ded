// ---------------------------------------------------------------------------
// col_latch.sv: per-column code latch closed by the comparator
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module col_latch #(
    parameter int BITS = 10
) (
    input  logic            arm,
    input  logic            cmpo,
    input  logic [BITS-1:0] gray,
    output logic [BITS-1:0] code,
    output logic            fired
);

    // fired is set by the first CMPO rise after the ramp is released; arm
    // (the ramp reset) clears it, so comparator activity during auto-zero and
    // the pixel reset cannot close the latch.
    always_ff @(posedge cmpo or posedge arm) begin
        if (arm) fired <= 1'b0;
        else     fired <= 1'b1;
    end

    // transparent until fired
    always_latch begin
        if (!fired) code = gray;
    end

endmodule
