`timescale 1ns/1ps

// Co-simulation boundary of sarvessa_digital: one input and one output vector for d_cosim.
// The inputs arrive through kit inverters, so the vector is inverted here once. Every clock
// edge appends the input vector as the logic samples it and the outputs it held before the
// edge to sarvessa_cosim.rec in the working directory, for the replay.
module sarvessa_cosim (
    input  logic [18:0] pins_n,   // clk rst_n cal speed h1 l1 .. h6 l6 fl2 fl1 fl0, inverted
    output logic [17:0] outs      // fen1 fval1 fen2 fval2 fen3 fval3 busy calerr d9 .. d0
);

    logic [18:0] pins;
    assign pins = ~pins_n;

    logic clk, rst_n, cal, speed;
    logic [6:1] h, l;
    logic [2:0] flash;
    logic [3:1] force_en, force_val;
    logic busy, calerr;
    logic [9:0] dout;

    assign {clk, rst_n, cal, speed} = pins[18:15];
    assign {h[1], l[1], h[2], l[2], h[3], l[3], h[4], l[4], h[5], l[5], h[6], l[6]} = pins[14:3];
    assign flash = pins[2:0];
    assign outs = {force_en[1], force_val[1], force_en[2], force_val[2], force_en[3],
                   force_val[3], busy, calerr, dout};

    sarvessa_digital core (.*);

    // record
    integer record;
    initial begin
        record = $fopen("sarvessa_cosim.rec", "w");
        $fdisplay(record, "# sarvessa_cosim record v1: edge time_ns inputs outputs");
        $fdisplay(record, "# inputs: clk rst_n cal speed h1 l1 h2 l2 h3 l3 h4 l4 h5 l5 h6 l6 fl2 fl1 fl0");
        $fdisplay(record, "# outputs before the edge: fen1 fval1 fen2 fval2 fen3 fval3 busy calerr d9..d0");
        $fflush(record);
    end

    always @(posedge clk or negedge clk) begin
        $fdisplay(record, "%s %.3f %b %b", clk ? "P" : "N", $realtime, pins, outs);
        $fflush(record);
    end

endmodule
