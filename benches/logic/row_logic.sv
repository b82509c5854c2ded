// ---------------------------------------------------------------------------
// row_logic.sv: conversion control of eight columns under d_cosim
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module row_logic (
    input  wire clk,
    input  wire por,
    input  wire cmpo0,
    input  wire cmpo1,
    input  wire cmpo2,
    input  wire cmpo3,
    input  wire cmpo4,
    input  wire cmpo5,
    input  wire cmpo6,
    input  wire cmpo7,
    output wire pre,
    output wire sel,
    output wire az,
    output wire azb,
    output wire smp,
    output wire smpb,
    output wire sensor_rst,
    output wire ped,
    output wire rrst,
    output wire rrstb,
    output wire photo,
    output wire snk
);

    localparam int N_COLS = 8;
    localparam int BITS   = 10;
    localparam int PHOTO_COUNTS = 384;

    wire [N_COLS-1:0] cmpo = {cmpo7, cmpo6, cmpo5, cmpo4, cmpo3, cmpo2, cmpo1, cmpo0};
    wire              rst_req;
    wire [BITS-1:0]   data;
    wire              overflow;
    wire [2:0]        column;

    reaslope_logic #(.N_COLS(N_COLS), .BITS(BITS)) u_logic (
        .clk, .rst_n(!por), .cmpo, .pre, .sel, .az, .azb, .smp, .smpb, .snk,
        .rst_req, .ped, .rrst, .rrstb, .data, .overflow, .column
    );

    // sensor row driver: array reset while the supplies ramp, then per row
    assign sensor_rst = por | rst_req;

    // bench photocurrent window, the first 2.4 us of each row
    assign photo = !por && u_logic.u_seq.count < PHOTO_COUNTS;

    // Comparator rises while the ramp runs, for the fired-once check. The
    // input bridge passes an unknown state between its thresholds, so a
    // single rise is 0 to x to 1. Only an edge that ends at 1 is counted.
    integer rises [N_COLS];
    integer rises_at_xfer [N_COLS];
    integer row = 0;

    for (genvar c = 0; c < N_COLS; c++) begin : g_watch
        always @(posedge cmpo[c]) if (!rrst && cmpo[c] === 1'b1) rises[c] = rises[c] + 1;
    end

    // cleared as the ramp starts, so that nothing before it is counted
    always @(negedge rrst or posedge por) begin
        for (int c = 0; c < N_COLS; c++) rises[c] = 0;
    end

    // Each loaded code is printed one clock after XFER, from the readout
    // register, in binary.
    logic xfer_delayed;

    always @(posedge clk) begin
        xfer_delayed <= u_logic.xfer;
        if (xfer_delayed) begin
            row = row + 1;
            for (int c = 0; c < N_COLS; c++) begin
                $display("ROWCODE row=%0d col=%0d code=%0d overflow=%0d rises=%0d time_ns=%0t",
                         row, c, gray_to_binary(u_logic.u_readout.codes[c*BITS +: BITS]),
                         u_logic.u_readout.overflows[c], rises_at_xfer[c], $time);
            end
        end
    end

    always @(posedge clk) begin
        if (u_logic.xfer) for (int c = 0; c < N_COLS; c++) rises_at_xfer[c] <= rises[c];
    end

    function automatic [BITS-1:0] gray_to_binary(input [BITS-1:0] g);
        gray_to_binary[BITS-1] = g[BITS-1];
        for (int b = BITS - 2; b >= 0; b--) gray_to_binary[b] = gray_to_binary[b+1] ^ g[b];
    endfunction

endmodule
