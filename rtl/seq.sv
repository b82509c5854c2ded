// ---------------------------------------------------------------------------
// seq.sv: row sequencer of the column ADC bank
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module seq #(
    parameter int ROW_COUNTS = 1728,
    parameter int LEAD       = 24,
    parameter int PRE_END    = 48,
    parameter int SNK_END    = 200,
    parameter int SMP_END    = 488,
    parameter int AZ_END     = 504,
    parameter int PED_BEGIN  = 505,
    parameter int RST_BEGIN  = 512,
    parameter int RST_END    = 592,
    parameter int COUNT_BEGIN = 704
) (
    input  logic clk,
    input  logic rst_n,
    output logic pre,
    output logic sel,
    output logic az,
    output logic azb,
    output logic smp,
    output logic smpb,
    output logic snk,
    output logic rst_req,
    output logic ped,
    output logic rrst,
    output logic rrstb,
    output logic cnt_clr,
    output logic cnt_en,
    output logic xfer
);

    localparam int RAMP_BEGIN = COUNT_BEGIN - LEAD;
    localparam int LAST       = ROW_COUNTS - 1;

    logic [10:0] count;
    logic [10:0] next_count;

    assign next_count = (count == 11'(LAST)) ? 11'd0 : count + 11'd1;

    // row counter
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) count <= 11'd0;
        else        count <= next_count;
    end

    // The pedestal follows AZ by one count, so that X is back above VREFH
    // before the comparators can act on the AZ switch's charge.
    //
    // The sink gates are held from SNK_END, 304 counts before AZ opens, so
    // that every line has followed the frozen sink bias before its signal
    // sample. SNK is high through reset, to charge the hold caps at power-up.
    //
    // Every phase is decoded from next_count and registered, so each edge
    // leaves a flop on the count boundary and no decode glitch reaches a switch.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pre     <= 1'b1;
            sel     <= 1'b0;
            az      <= 1'b0;
            azb     <= 1'b1;
            smp     <= 1'b0;
            smpb    <= 1'b1;
            snk     <= 1'b1;
            rst_req <= 1'b0;
            ped     <= 1'b0;
            rrst    <= 1'b1;
            rrstb   <= 1'b0;
            cnt_clr <= 1'b1;
            cnt_en  <= 1'b0;
            xfer    <= 1'b0;
        end else begin
            pre     <= next_count < 11'(PRE_END);
            sel     <= next_count >= 11'(PRE_END) && next_count < 11'(LAST);
            az      <= next_count >= 11'(PRE_END) && next_count < 11'(AZ_END);
            azb     <= !(next_count >= 11'(PRE_END) && next_count < 11'(AZ_END));
            smp     <= next_count >= 11'(PRE_END) && next_count < 11'(SMP_END);
            smpb    <= !(next_count >= 11'(PRE_END) && next_count < 11'(SMP_END));
            snk     <= next_count >= 11'(PRE_END) && next_count < 11'(SNK_END);
            rst_req <= next_count >= 11'(RST_BEGIN) && next_count < 11'(RST_END);
            ped     <= next_count >= 11'(PED_BEGIN);
            rrst    <= next_count < 11'(RAMP_BEGIN);
            rrstb   <= !(next_count < 11'(RAMP_BEGIN));
            cnt_clr <= next_count < 11'(COUNT_BEGIN);
            cnt_en  <= next_count >= 11'(COUNT_BEGIN);
            xfer    <= next_count == 11'(LAST);
        end
    end

endmodule
