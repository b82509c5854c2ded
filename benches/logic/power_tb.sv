// ---------------------------------------------------------------------------
// power_tb.sv: one row of the synthesised logic for power
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module power_tb;

    localparam int    N_COLS     = 256;
    localparam int    BITS       = 10;
    localparam int    ROW_COUNTS = 1728;
    localparam int    LEAD       = 24;
    localparam real   PERIOD     = 6.25;

    // Row r begins with count 0 at FIRST_ROW + (r - 1) rows. The window
    // starts 0.7 ns after that edge and lasts one row. No net moves at that
    // offset: flops switch 1 ns after their edge (2 ns through an
    // asynchronous reset) and the crossings sit on a 0.5 ns grid from 0.3 ns.
    localparam real   FIRST_ROW    = 1.5 * PERIOD;
    localparam real   ROW_NS       = ROW_COUNTS * PERIOD;
    localparam real   WINDOW_START = FIRST_ROW + ROW_NS + 0.7;
    localparam real   WINDOW_END   = WINDOW_START + ROW_NS;

    logic              clk = 1'b0;
    logic              rst_n = 1'b0;
    logic [N_COLS-1:0] cmpo = '0;
    logic              window_mark = 1'b0;
    wire               pre, sel, az, azb, smp, smpb, snk, rst_req, ped, rrst, rrstb;
    wire  [BITS-1:0]   data;
    wire               overflow;
    wire  [7:0]        column;

    reaslope_logic u_dut (
        .clk, .rst_n, .cmpo, .pre, .sel, .az, .azb, .smp, .smpb, .snk,
        .rst_req, .ped, .rrst, .rrstb, .data, .overflow, .column
    );

    always #(PERIOD / 2) clk = !clk;

    // reset between two edges, so that the first rising edge leaves count 0
    initial #(2.25 * PERIOD) rst_n = 1'b1;

    // ---------------------------------------------------------------------
    // Comparators
    // ---------------------------------------------------------------------
    // Codes spread evenly from dark (4) to 1019. Each crossing lands off the
    // clock grid, and auto-zero holds the output low as in col_cmp.
    function automatic int column_code(int c);
        return 4 + (c * 1015) / (N_COLS - 1);
    endfunction

    function automatic real crossing_ns(int c);
        return (LEAD + column_code(c)) * PERIOD + 0.3 + 0.5 * (c % 10);
    endfunction

    for (genvar c = 0; c < N_COLS; c++) begin : g_cmp
        always begin
            @(negedge rrst);
            #(crossing_ns(c)) cmpo[c] = 1'b1;
            @(posedge az);
            cmpo[c] = 1'b0;
        end
    end

    // ---------------------------------------------------------------------
    // Readout check
    // ---------------------------------------------------------------------
    // During the measured row the readout scans the codes of the row before.
    int checked = 0;
    int errors  = 0;
    bit seen [N_COLS];

    always @(negedge clk) begin
        if ($realtime > WINDOW_START && $realtime < WINDOW_START + 1024 * PERIOD) begin
            if ((^{data, overflow, column}) === 1'bx) begin
                errors++;
            end else if (!seen[column]) begin
                seen[column] = 1'b1;
                checked++;
                if (overflow || data > column_code(column) + 1
                    || data + 1 < column_code(column)) begin
                    errors++;
                    $display("POWERTB column %0d read %0d, expected %0d", column, data,
                             column_code(column));
                end
            end
        end
    end

    // ---------------------------------------------------------------------
    // Activity dump over exactly one row
    // ---------------------------------------------------------------------
    // window_mark moves at the end of the window, so that the dump's last
    // time stamp is the end of the row.
    initial begin
        #(WINDOW_START) $dumpfile("power.vcd");
        $dumpvars(0, power_tb);
        #(ROW_NS) window_mark = 1'b1;
        #0.001;
        $display("POWERTB window_ns=%0.3f checked=%0d errors=%0d", WINDOW_END - WINDOW_START,
                 checked, errors);
        $finish;
    end

endmodule
