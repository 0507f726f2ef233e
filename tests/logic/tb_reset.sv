`timescale 1ns/1ps
// Reset test: every output bit must be 0 or 1 after reset, with unknown inputs during reset.
module tb_reset;
    logic clk = 0, rst_n = 1, cal, speed;
    logic [6:1] h, l;
    logic [2:0] flash;
    wire [3:1] force_en, force_val;
    wire busy, calerr;
    wire [9:0] dout;
    wire [17:0] outs = {force_en, force_val, busy, calerr, dout};

    sarvessa_digital dut (.*);

    integer unknown = 0, checks = 0;

    task automatic check;
        checks = checks + 1;
        for (int i = 0; i < 18; i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) unknown = unknown + 1;
    endtask

    always #25 clk = ~clk;

    initial begin
        {cal, speed, h, l, flash} = 'x;
        #3 rst_n = 0;
        #1 check;                          // asynchronous, before any edge
        repeat (4) @(posedge clk);
        #1 check;
        {cal, speed, h, l, flash} = '0;
        @(negedge clk) rst_n = 1;
        repeat (12) begin
            @(posedge clk) #1 check;
            @(negedge clk) #1 check;
        end
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish(0);
    end
endmodule
