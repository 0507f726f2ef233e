`timescale 1ns/1ps
// Replay of a d_cosim record into sarvessa_digital, driven by sarvessa.replay.
module replay_tb;
    logic [18:0] pins = '0;
    logic clk, rst_n, cal, speed;
    logic [6:1] h, l;
    logic [2:0] flash;
    wire [3:1] force_en, force_val;
    wire busy, calerr;
    wire [9:0] dout;
    wire [17:0] outs = {force_en[1], force_val[1], force_en[2], force_val[2], force_en[3],
                        force_val[3], busy, calerr, dout};

    assign {clk, rst_n, cal, speed} = pins[18:15];
    assign {h[1], l[1], h[2], l[2], h[3], l[3], h[4], l[4], h[5], l[5], h[6], l[6]} = pins[14:3];
    assign flash = pins[2:0];

    sarvessa_digital dut (.*);

    integer fd, n, segment, index, limit, cycles, force_mismatches, output_mismatches;
    reg [18:0] rec_in;
    reg [17:0] rec_out;
    reg [7:0] edge_kind;
    string path;

    initial begin
        force_mismatches = 0;
        output_mismatches = 0;
        pins[17] = 1'b1;
        #1 pins[17] = 1'b0;
        if (!$value$plusargs("edges=%s", path)) $fatal(1, "no +edges");
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cannot open %s", path);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%d %d %c %b %b\n", segment, index, edge_kind, rec_in, rec_out);
            if (n != 5) begin
                if (n > 0 || !$feof(fd)) $fatal(1, "unparsed edge line");
                break;
            end
            if (segment == 2) begin
                // engine: hold the last inputs, clock until busy falls
                limit = index;
                cycles = 0;
                while (busy === 1'b1 && cycles < limit) begin
                    #20 pins[18] = 1'b1;
                    #25 pins[18] = 1'b0;
                    #5 cycles = cycles + 1;
                end
                $display("engine_cycles = %0d", cycles);
                $display("engine_done = %0d", busy === 1'b0);
            end else begin
                #10 pins[17:0] = rec_in[17:0];
                #5;
                if (segment == 1 && ^rec_out !== 1'bx) begin
                    if (outs[17:12] !== rec_out[17:12]) begin
                        force_mismatches = force_mismatches + 1;
                        if (force_mismatches <= 5)
                            $display("force mismatch at edge %0d: replay %b record %b", index,
                                     outs[17:12], rec_out[17:12]);
                    end
                    if (outs !== rec_out) output_mismatches = output_mismatches + 1;
                end
                #5 pins[18] = rec_in[18];
                if (segment == 3 && edge_kind == "P") begin
                    #1 $display("code %0d %0d", index, dout);
                    #4;
                end else
                    #5;
            end
        end
        $display("set 0 %0d %0d %0d", dut.set0_w1, dut.set0_w2, dut.set0_w3);
        $display("set 1 %0d %0d %0d", dut.set1_w1, dut.set1_w2, dut.set1_w3);
        $display("kept %0d %0d %0d", dut.kept1, dut.kept2, dut.kept3);
        $display("calerr = %0d", calerr);
        $display("force_mismatches = %0d", force_mismatches);
        $display("output_mismatches = %0d", output_mismatches);
        $finish(0);
    end

    // state when the capture segment ends
    initial begin : watch
        segment = 0;
        wait (segment == 2);
        $display("state_after_capture = %0d", dut.state);
    end
endmodule
