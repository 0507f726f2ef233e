`timescale 1ns/1ps

// Correction and foreground calibration of the Sarvessa pipeline. The raw comparator decisions
// are registered on the clock edge where each stage's decision is valid, aligned to one sample,
// replaced by the forced value where a stage was forced, and summed with the selected speed's
// weights into a quarter-LSB code. While CAL is high the sequencer forces stages 3, 2 and 1
// through the level schedule, stores the applied decisions of the usable pairs, then runs
// 2048 LMS updates a stage and stores the speed's weight set.
module sarvessa_digital (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal,
    input  logic       speed,
    input  logic [6:1] h,
    input  logic [6:1] l,
    input  logic [2:0] flash,
    output logic [3:1] force_en,
    output logic [3:1] force_val,
    output logic       busy,
    output logic       calerr,
    output logic [9:0] dout
);

    localparam int WW = 27;             // weight, 18 fractional bits, signed
    localparam int XW = 24;             // code sum, 10 fractional bits, signed
    localparam int LEVELS = 60;
    localparam int STAGE3_LEVELS = 28;
    localparam int STAGE2_LEVELS = 16;

    localparam logic [1:0] GUARD = 2'd0, PLUS = 2'd1, TIMES2 = 2'd2;
    localparam logic [2:0] IDLE = 3'd0, CAPTURE = 3'd1, FLUSH = 3'd2, CHECK = 3'd3,
                           ENGINE = 3'd4;

    localparam logic signed [WW-1:0] NOM1 = 64 <<< 18, NOM2 = 32 <<< 18, NOM3 = 16 <<< 18;
    localparam logic signed [XW-1:0] NOM4 = 8 <<< 10, NOM5 = 4 <<< 10, NOM6 = 2 <<< 10;

    // decision: 01 = +1, 00 = 0, 11 = -1
    function automatic logic [1:0] decide(input logic hi, input logic lo);
        return hi ? 2'b01 : (lo ? 2'b11 : 2'b00);
    endfunction

    function automatic logic signed [XW-1:0] term(input logic [1:0] d,
                                                  input logic signed [XW-1:0] w);
        case (d)
            2'b01:   return w;
            2'b11:   return -w;
            default: return '0;
        endcase
    endfunction

    function automatic logic signed [XW-1:0] round10(input logic signed [WW-1:0] w);
        logic signed [WW-1:0] r;
        r = (w + 27'sd128) >>> 8;
        return XW'(r);
    endfunction

    // sum of d_k W_k + F, without the 126 offset
    function automatic logic signed [XW-1:0] xsum(input logic [13:0] dv,
                                                 input logic signed [XW-1:0] w1,
                                                 input logic signed [XW-1:0] w2,
                                                 input logic signed [XW-1:0] w3);
        return term(dv[13:12], w1) + term(dv[11:10], w2) + term(dv[9:8], w3)
             + term(dv[7:6], NOM4) + term(dv[5:4], NOM5) + term(dv[3:2], NOM6)
             + XW'({dv[1:0], 10'd0});
    endfunction

    // back end (stages after k and the flash) at either end of its range
    function automatic logic clipped(input logic [13:0] dv, input logic [1:0] stage);
        logic top, bottom;
        top    = dv[7:6] == 2'b01 && dv[5:4] == 2'b01 && dv[3:2] == 2'b01 && dv[1:0] == 2'd3;
        bottom = dv[7:6] == 2'b11 && dv[5:4] == 2'b11 && dv[3:2] == 2'b11 && dv[1:0] == 2'd0;
        if (stage == 2'd2) begin
            top    = top && dv[9:8] == 2'b01;
            bottom = bottom && dv[9:8] == 2'b11;
        end
        return top || bottom;
    endfunction

    // multiply-by-two code with nominal weights, whole LSB, minus 128
    function automatic logic in_window(input logic [13:0] dv, input logic [1:0] stage);
        logic signed [XW-1:0] t;
        t = (xsum(dv, NOM1 >>> 8, NOM2 >>> 8, NOM3 >>> 8) >>> 10) - XW'(2);
        if (stage == 2'd3)
            return t >= 10 && t <= 14;
        return t >= 20 && t <= 28;
    endfunction

    // ---- synchronisers
    logic cal_meta, cal_sync, speed_meta, speed_sync;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {cal_meta, cal_sync, speed_meta, speed_sync} <= '0;
        else begin
            cal_meta   <= cal;
            cal_sync   <= cal_meta;
            speed_meta <= speed;
            speed_sync <= speed_meta;
        end

    // ---- decision capture
    // At the posedge opening cycle m the pins hold d1(m-1), d3(m-2), d5(m-3), F(m-4); at the
    // negedge inside cycle m they hold d2(m-1), d4(m-2), d6(m-3). After the posedge opening
    // cycle c the chain ends below all hold sample c-4.
    logic [1:0] p1, p3, p5, pf;
    logic [1:0] n2, n4, n6;
    logic [1:0] q1a, q1b, q1c, q2a, q2b, q2c, q3a, q3b, q4a, q4b, q5a, q6a;

    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {n2, n4, n6} <= '0;
        else begin
            n2 <= decide(h[2], l[2]);
            n4 <= decide(h[4], l[4]);
            n6 <= decide(h[6], l[6]);
        end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {p1, p3, p5, pf} <= '0;
            {q1a, q1b, q1c, q2a, q2b, q2c, q3a, q3b, q4a, q4b, q5a, q6a} <= '0;
        end else begin
            p1 <= decide(h[1], l[1]);
            p3 <= decide(h[3], l[3]);
            p5 <= decide(h[5], l[5]);
            pf <= 2'(flash[0]) + 2'(flash[1]) + 2'(flash[2]);
            q1a <= p1;  q1b <= q1a;  q1c <= q1b;
            q2a <= n2;  q2b <= q2a;  q2c <= q2b;
            q3a <= p3;  q3b <= q3a;
            q4a <= n4;  q4b <= q4a;
            q5a <= p5;
            q6a <= n6;
        end

    // ---- sample descriptors: {cal, last, stage, kind, en[3:1], val[3:1]}
    // sd0 is the sample taken in the current cycle, sdN the one N cycles earlier.
    typedef struct packed {
        logic       cal;
        logic       last;
        logic [1:0] stage;
        logic [1:0] kind;
        logic [3:1] en;
        logic [3:1] val;
    } desc_t;

    desc_t sd0, sd1, sd2, sd3, sd4, ad;
    logic [13:0] av;                     // applied d1..d6, F of the sample in ad
    logic [2:0] state;
    logic [5:0] level;
    logic [1:0] kind;
    logic armed, cal_speed;

    function automatic desc_t describe(input logic [5:0] lv, input logic [1:0] kd);
        desc_t d;
        d.cal   = 1'b1;
        d.last  = lv == 6'(LEVELS - 1) && kd == TIMES2;
        d.stage = lv < 6'(STAGE3_LEVELS) ? 2'd3
                : lv < 6'(STAGE3_LEVELS + STAGE2_LEVELS) ? 2'd2 : 2'd1;
        d.kind  = kd;
        d.en  = {d.stage == 2'd3, d.stage != 2'd1, 1'b1};
        d.val = {d.stage == 2'd3, d.stage == 2'd2, d.stage == 2'd1} & {3{kd != TIMES2}};
        return d;
    endfunction

    function automatic logic [1:0] apply(input logic [1:0] raw, input logic en,
                                         input logic val);
        return en ? {1'b0, val} : raw;
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {sd1, sd2, sd3, sd4, ad} <= '0;
            av <= '0;
        end else begin
            sd1 <= sd0;  sd2 <= sd1;  sd3 <= sd2;  sd4 <= sd3;
            ad  <= sd4;
            av  <= {apply(q1c, sd4.en[1], sd4.val[1]), apply(q2c, sd4.en[2], sd4.val[2]),
                    apply(q3b, sd4.en[3], sd4.val[3]), q4b, q5a, q6a, pf};
        end

    // ---- force outputs
    logic fen2, fval2;
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) {fen2, fval2} <= '0;
        else {fen2, fval2} <= {sd0.en[2], sd0.val[2]};

    assign force_en  = {sd1.en[3], fen2, sd0.en[1]};
    assign force_val = {sd1.val[3], fval2, sd0.val[1]};

    // ---- weights: working set and one stored set per speed
    logic signed [WW-1:0] wk1, wk2, wk3;
    logic signed [WW-1:0] set0_w1, set0_w2, set0_w3, set1_w1, set1_w2, set1_w3;

    // ---- correction
    logic signed [XW-1:0] x_code, x_round;
    always_comb begin
        if (speed_sync)
            x_code = xsum(av, round10(set1_w1), round10(set1_w2), round10(set1_w3));
        else
            x_code = xsum(av, round10(set0_w1), round10(set0_w2), round10(set0_w3));
        x_code  = x_code + XW'(126 <<< 10);
        x_round = (x_code + XW'(128)) >>> 8;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) dout <= '0;
        else if (x_round < 0) dout <= '0;
        else if (x_round > 1023) dout <= 10'd1023;
        else dout <= x_round[9:0];

    // ---- pair store: stage 3 at 0-7, stage 2 at 8-15, stage 1 at 16-31; d2..d6, F of each
    logic [23:0] pairs [0:31];
    logic [11:0] plus_dv;
    logic [3:0] kept3, kept2;
    logic [4:0] kept1;
    logic [4:0] store_at;
    logic store_ok;

    always_comb begin
        case (ad.stage)
            2'd3:    store_at = {2'b00, kept3[2:0]};
            2'd2:    store_at = {2'b01, kept2[2:0]};
            default: store_at = {1'b1, kept1[3:0]};
        endcase
        case (ad.stage)
            2'd3:    store_ok = kept3 < 8 && in_window(av, 2'd3)
                                && !clipped(av, 2'd3) && !clipped({2'b00, plus_dv}, 2'd3);
            2'd2:    store_ok = kept2 < 8 && in_window(av, 2'd2)
                                && !clipped(av, 2'd2) && !clipped({2'b00, plus_dv}, 2'd2);
            default: store_ok = kept1 < 16;
        endcase
    end

    always_ff @(posedge clk)
        if ((state == CAPTURE || state == FLUSH) && ad.cal && ad.kind == TIMES2 && store_ok)
            pairs[store_at] <= {plus_dv, av[11:0]};

    // ---- engine: e = X_x2 - X_forced+1 with the working weights, W_k += e / 256
    logic [1:0] ustage;
    logic [11:0] updates;
    logic [4:0] read_at;
    logic [23:0] pair;
    logic signed [XW-1:0] x_plus, x_times2, e;
    logic signed [WW-1:0] w_now;

    always_comb begin
        case (ustage)
            2'd3:    read_at = {2'b00, updates[2:0]};
            2'd2:    read_at = {2'b01, updates[2:0]};
            default: read_at = {1'b1, updates[3:0]};
        endcase
        pair     = pairs[read_at];
        x_plus   = xsum({ustage == 2'd1 ? 2'b01 : 2'b00, pair[23:12]},
                        round10(wk1), round10(wk2), round10(wk3));
        x_times2 = xsum({2'b00, pair[11:0]}, round10(wk1), round10(wk2), round10(wk3));
        e        = x_times2 - x_plus;
        case (ustage)
            2'd3:    w_now = wk3;
            2'd2:    w_now = wk2;
            default: w_now = wk1;
        endcase
    end

    // ---- sequencer
    wire abort = !cal_sync && state != IDLE;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state <= IDLE;
            {level, kind} <= '0;
            armed <= 1'b1;
            {busy, calerr, cal_speed} <= '0;
            sd0 <= '0;
            plus_dv <= '0;
            {kept1, kept2, kept3} <= '0;
            {ustage, updates} <= '0;
            {wk1, wk2, wk3} <= {NOM1, NOM2, NOM3};
            {set0_w1, set0_w2, set0_w3} <= {NOM1, NOM2, NOM3};
            {set1_w1, set1_w2, set1_w3} <= {NOM1, NOM2, NOM3};
        end else if (abort) begin
            state <= IDLE;
            armed <= 1'b1;
            busy  <= 1'b0;
            sd0   <= '0;
        end else begin
            if (!cal_sync) armed <= 1'b1;

            // capture
            if ((state == CAPTURE || state == FLUSH) && ad.cal) begin
                if (ad.kind == PLUS) plus_dv <= av[11:0];
                if (ad.kind == TIMES2 && store_ok)
                    case (ad.stage)
                        2'd3:    kept3 <= kept3 + 1'b1;
                        2'd2:    kept2 <= kept2 + 1'b1;
                        default: kept1 <= kept1 + 1'b1;
                    endcase
                if (ad.last) state <= CHECK;
            end

            case (state)
                IDLE: begin
                    {level, kind} <= '0;
                    sd0 <= '0;
                    if (cal_sync && armed) begin
                        state <= CAPTURE;
                        armed <= 1'b0;
                        busy <= 1'b1;
                        calerr <= 1'b0;
                        cal_speed <= speed_sync;
                        {kept1, kept2, kept3} <= '0;
                        sd0 <= describe(6'd0, GUARD);
                        kind <= PLUS;
                    end
                end
                CAPTURE: begin
                    sd0 <= describe(level, kind);
                    if (kind == TIMES2) begin
                        kind <= GUARD;
                        level <= level + 1'b1;
                    end else
                        kind <= kind + 1'b1;
                    if (level == 6'(LEVELS - 1) && kind == TIMES2) state <= FLUSH;
                end
                FLUSH:
                    sd0 <= '0;
                CHECK: begin
                    if (kept3 < 8 || kept2 < 8 || kept1 < 16) begin
                        calerr <= 1'b1;
                        busy <= 1'b0;
                        state <= IDLE;
                    end else begin
                        state <= ENGINE;
                        ustage <= 2'd3;
                        updates <= '0;
                        {wk1, wk2, wk3} <= {NOM1, NOM2, NOM3};
                    end
                end
                ENGINE: begin
                    if (updates[11]) begin
                        updates <= '0;
                        case (ustage)
                            2'd3: begin ustage <= 2'd2; wk2 <= wk3 <<< 1; end
                            2'd2: begin ustage <= 2'd1; wk1 <= wk2 <<< 1; end
                            default: begin
                                if (cal_speed) {set1_w1, set1_w2, set1_w3} <= {wk1, wk2, wk3};
                                else {set0_w1, set0_w2, set0_w3} <= {wk1, wk2, wk3};
                                busy <= 1'b0;
                                state <= IDLE;
                            end
                        endcase
                    end else begin
                        updates <= updates + 1'b1;
                        case (ustage)
                            2'd3:    wk3 <= w_now + WW'(e);
                            2'd2:    wk2 <= w_now + WW'(e);
                            default: wk1 <= w_now + WW'(e);
                        endcase
                    end
                end
                default: state <= IDLE;
            endcase
        end

endmodule
