`timescale 1ns/1ps
// Logic bench: applies one stimulus line a cycle and checks the outputs after each edge.
// With COSIM defined it drives the d_cosim wrapper instead, which writes a record as ngspice would.
module tb_logic;
    localparam real T = 50.0;

    logic clk = 0, rst_n = 1, cal = 0, speed = 0;
    logic [6:1] h = '0, l = '0;
    logic [2:0] flash = '0;
    wire [3:1] force_en, force_val;
    wire busy, calerr;
    wire [9:0] dout;

`ifdef COSIM
    wire [17:0] outs;
    sarvessa_cosim wrapper (
        .pins_n(~{clk, rst_n, cal, speed, h[1], l[1], h[2], l[2], h[3], l[3], h[4], l[4],
                  h[5], l[5], h[6], l[6], flash}),
        .outs(outs));
    assign {force_en[1], force_val[1], force_en[2], force_val[2], force_en[3], force_val[3],
            busy, calerr, dout} = outs;
`define CORE wrapper.core
`else
    sarvessa_digital dut (.*);
`define CORE dut
`endif

    integer fd, n, cycle, mismatches, reported;
    reg [31:0] f_cal, f_speed, f_rst, f_odd, f_even, f_pos, f_neg;
    string path;

    task automatic report(input string what, input [31:0] got, input [31:0] want);
        mismatches = mismatches + 1;
        if (reported < 10) begin
            $display("mismatch cycle %0d %s got %h want %h", cycle, what, got, want);
            reported = reported + 1;
        end
    endtask

    initial begin
        mismatches = 0;
        reported = 0;
        cycle = 0;
        if (!$value$plusargs("stim=%s", path)) begin
            $display("error: no +stim");
            $finish(1);
        end
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $display("error: cannot open stimulus");
            $finish(1);
        end
        #1 rst_n = 0;
        #(T - 6);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%h %h %h %h %h %h %h\n", f_cal, f_speed, f_rst, f_odd, f_even,
                        f_pos, f_neg);
            if (n != 7) begin
                if (n > 0) begin
                    $display("error: unparsed stimulus line %0d", cycle);
                    mismatches = mismatches + 1;
                end
                break;
            end
            {h[1], l[1], h[3], l[3], h[5], l[5], flash} = f_odd[8:0];
            #5 clk = 1;
            #10;
            if ({force_en, force_val, busy, calerr, dout} !== f_pos[17:0])
                report("pos", {force_en, force_val, busy, calerr, dout}, f_pos[17:0]);
            #(T / 2 - 20);
            {h[2], l[2], h[4], l[4], h[6], l[6]} = f_even[5:0];
            #5 clk = 0;
            #2 {cal, speed, rst_n} = {f_cal[0], f_speed[0], f_rst[0]};
            #(T / 2 - 12);
            if ({force_en, force_val} !== f_neg[5:0])
                report("neg", {force_en, force_val}, f_neg[5:0]);
            #5;
            cycle = cycle + 1;
        end
        $display("cycles = %0d", cycle);
        $display("weights 0 %0d %0d %0d", `CORE.set0_w1, `CORE.set0_w2, `CORE.set0_w3);
        $display("weights 1 %0d %0d %0d", `CORE.set1_w1, `CORE.set1_w2, `CORE.set1_w3);
        $display("kept %0d %0d %0d", `CORE.kept1, `CORE.kept2, `CORE.kept3);
        $display("mismatches = %0d", mismatches);
        $finish(0);
    end
endmodule
