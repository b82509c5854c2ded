// ---------------------------------------------------------------------------
// reaslope_logic.sv: conversion control of the column bank
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module reaslope_logic #(
    parameter int N_COLS = 256,
    parameter int BITS   = 10,
    parameter int LEAD   = 24
) (
    input  logic              clk,
    input  logic              rst_n,
    input  logic [N_COLS-1:0] cmpo,
    output logic              pre,
    output logic              sel,
    output logic              az,
    output logic              azb,
    output logic              smp,
    output logic              smpb,
    output logic              snk,
    output logic              rst_req,
    output logic              ped,
    output logic              rrst,
    output logic              rrstb,
    output logic [BITS-1:0]   data,
    output logic              overflow,
    output logic [$clog2(N_COLS)-1:0] column
);

    logic                   cnt_clr;
    logic                   cnt_en;
    logic                   xfer;
    logic [BITS-1:0]        gray;
    logic [N_COLS*BITS-1:0] codes;
    logic [N_COLS-1:0]      fired;

    seq #(.LEAD(LEAD)) u_seq (
        .clk, .rst_n, .pre, .sel, .az, .azb, .smp, .smpb, .snk, .rst_req, .ped,
        .rrst, .rrstb, .cnt_clr, .cnt_en, .xfer
    );

    gray_cnt #(.BITS(BITS)) u_cnt (
        .clk, .rst_n, .clr(cnt_clr), .en(cnt_en), .gray
    );

    for (genvar c = 0; c < N_COLS; c++) begin : g_col
        col_latch #(.BITS(BITS)) u_latch (
            .arm  (rrst),
            .cmpo (cmpo[c]),
            .gray (gray),
            .code (codes[c*BITS +: BITS]),
            .fired(fired[c])
        );
    end

    readout #(.N_COLS(N_COLS), .BITS(BITS)) u_readout (
        .clk, .rst_n, .xfer, .gray_codes(codes), .fired, .data, .overflow, .column
    );

endmodule
