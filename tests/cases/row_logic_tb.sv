// ---------------------------------------------------------------------------
// row_logic_tb.sv: comparator edges against the fired-once count
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module row_logic_tb;

    logic clk = 1'b0;
    logic por = 1'b1;
    logic [7:0] cmpo = '0;

    row_logic dut (
        .clk, .por,
        .cmpo0(cmpo[0]), .cmpo1(cmpo[1]), .cmpo2(cmpo[2]), .cmpo3(cmpo[3]),
        .cmpo4(cmpo[4]), .cmpo5(cmpo[5]), .cmpo6(cmpo[6]), .cmpo7(cmpo[7]),
        .pre(), .sel(), .az(), .azb(), .smp(), .smpb(), .sensor_rst(), .ped(),
        .rrst(), .rrstb(), .photo(), .snk()
    );

    always #3.125 clk = !clk;

    // before the ramp: a rise on column 4 that must not be counted
    initial begin
        #100 por = 1'b0;
        @(posedge dut.rrst);
        #50 cmpo[4] = 1'b1;
        #50 cmpo[4] = 1'b0;
    end

    // while the ramp runs
    initial begin
        @(negedge dut.rrst);
        #1000;
        cmpo[0] = 1'bx;                 // bridge passing its thresholds
        #0.005 cmpo[0] = 1'b1;
        cmpo[1] = 1'b1;                 // two clean rises
        #20 cmpo[1] = 1'b0;
        #20 cmpo[1] = 1'b1;
        cmpo[2] = 1'bx;                 // glitch that never reaches 1
        #0.005 cmpo[2] = 1'b0;
        #200 cmpo[3] = 1'b1;            // one clean rise
        #500 cmpo[4] = 1'b1;
    end

    initial begin
        wait (dut.row == 1);
        #10 $finish;
    end

endmodule
