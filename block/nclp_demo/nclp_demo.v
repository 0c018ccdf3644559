// ------------------------------------------------------------------
// nclp_demo.v    TH22 pipeline and dual-rail adder with clocked sources and sinks
// ------------------------------------------------------------------

module nclp_demo (
    input  wire        clk,
    input  wire        rst_n,
    output wire [15:0] count,
    output wire [15:0] issued,
    output wire [15:0] adds,
    output wire [7:0]  add_errors
);

    localparam STAGES   = 8;
    localparam ADD_BITS = 3;
    localparam SEED     = 8'h01;

    wire              run;
    wire              hold;
    wire              reset_meta;
    wire [STAGES-1:0] c;
    wire [STAGES-1:0] b;
    wire              ack_meta, ack_seen;
    wire              rin_meta, rin_seen;
    reg               req;
    reg               ack;
    reg  [6:0]        pace;
    reg  [15:0]       requests;
    reg  [15:0]       handshakes;

    // Reset synchroniser, asserted at once and released on the clock
    sg13g2_dfrbpq_1 reset_sync1 (.CLK(clk), .D(1'b1),       .RESET_B(rst_n), .Q(reset_meta));
    sg13g2_dfrbpq_1 reset_sync2 (.CLK(clk), .D(reset_meta), .RESET_B(rst_n), .Q(run));
    sg13g2_inv_1    hold_inv    (.A(run), .Y(hold));

    // ------------------------------------------------------------------
    // Muller pipeline
    // ------------------------------------------------------------------

    // Pipeline: each acknowledge is inverted by a NOR2, whose second input
    // clears the stage while the block is held in reset. The gates have no
    // reset of their own, so the spacer ripples in from the source instead.
    genvar i;
    generate
        for (i = 0; i < STAGES; i = i + 1) begin : stage
            if (i < STAGES - 1) begin : inner
                sg13g2_nor2_1 ack_nor (.A(c[i+1]), .B(hold), .Y(b[i]));
            end else begin : last
                sg13g2_nor2_1 ack_nor (.A(ack), .B(hold), .Y(b[i]));
            end
            if (i == 0) begin : first
                (* keep *) nclp_th22_1 gate (.A(req), .B(b[i]), .Y(c[i]));
            end else begin : rest
                (* keep *) nclp_th22_1 gate (.A(c[i-1]), .B(b[i]), .Y(c[i]));
            end
        end
    endgenerate

    // Source: a new request as soon as the last one is acknowledged
    sg13g2_dfrbpq_1 ack_sync1 (.CLK(clk), .D(c[0]),     .RESET_B(run), .Q(ack_meta));
    sg13g2_dfrbpq_1 ack_sync2 (.CLK(clk), .D(ack_meta), .RESET_B(run), .Q(ack_seen));

    always @(posedge clk or negedge run)
        if (!run) begin
            req      <= 1'b0;
            requests <= 16'd0;
        end else begin
            req <= ~ack_seen;
            if (ack_seen == req)
                requests <= requests + 16'd1;
        end

    // Sink: acknowledge on the cycles that the pacing LFSR allows, so that the
    // pipeline fills and drains
    sg13g2_dfrbpq_1 rin_sync1 (.CLK(clk), .D(c[STAGES-1]), .RESET_B(run), .Q(rin_meta));
    sg13g2_dfrbpq_1 rin_sync2 (.CLK(clk), .D(rin_meta),    .RESET_B(run), .Q(rin_seen));

    always @(posedge clk or negedge run)
        if (!run) begin
            pace       <= 7'd1;
            ack        <= 1'b0;
            handshakes <= 16'd0;
        end else begin
            pace <= {pace[5:0], pace[6] ^ pace[5]};
            if (pace[0] && rin_seen != ack) begin
                ack        <= rin_seen;
                handshakes <= handshakes + 16'd1;
            end
        end

    assign count  = handshakes;
    assign issued = requests;

    // ------------------------------------------------------------------
    // Dual-rail adder
    // ------------------------------------------------------------------

    wire [ADD_BITS-1:0] operand_a, operand_b;
    wire                operand_cin;
    wire [ADD_BITS:0]   carry_t, carry_f;
    wire [ADD_BITS-1:0] sum_t, sum_f;
    wire [ADD_BITS:0]   result_t, result_f;
    wire [ADD_BITS:0]   result_done;
    wire                done;
    wire                done_meta, done_seen;
    wire [ADD_BITS:0]   expected;
    wire                wrong;
    reg  [7:0]          operands;
    reg                 data;
    reg  [ADD_BITS-1:0] a_t, a_f, b_t, b_f;
    reg                 cin_t, cin_f;
    reg                 done_last;
    reg  [15:0]         additions;
    reg  [7:0]          failures;

    assign carry_t[0] = cin_t;
    assign carry_f[0] = cin_f;

    // Ripple carry, weight-2 input of each sum gate on pin A
    generate
        for (i = 0; i < ADD_BITS; i = i + 1) begin : adder
            (* keep *) nclp_th23_1   carry_true  (.A(a_t[i]), .B(b_t[i]), .C(carry_t[i]), .Y(carry_t[i+1]));
            (* keep *) nclp_th23_1   carry_false (.A(a_f[i]), .B(b_f[i]), .C(carry_f[i]), .Y(carry_f[i+1]));
            (* keep *) nclp_th34w2_1 sum_true    (.A(carry_f[i+1]), .B(a_t[i]), .C(b_t[i]), .D(carry_t[i]),
                                                  .Y(sum_t[i]));
            (* keep *) nclp_th34w2_1 sum_false   (.A(carry_t[i+1]), .B(a_f[i]), .C(b_f[i]), .D(carry_f[i]),
                                                  .Y(sum_f[i]));
            (* keep *) nclp_th12_1   sum_done    (.A(sum_t[i]), .B(sum_f[i]), .Y(result_done[i]));
        end
    endgenerate

    // Completion, low when every result bit holds DATA
    (* keep *) nclp_th12_1 carry_done (.A(carry_t[ADD_BITS]), .B(carry_f[ADD_BITS]),
                                       .Y(result_done[ADD_BITS]));
    (* keep *) nclp_th44_1 completion (.A(result_done[0]), .B(result_done[1]), .C(result_done[2]),
                                       .D(result_done[3]), .Y(done));

    sg13g2_dfrbpq_1 done_sync1 (.CLK(clk), .D(done),      .RESET_B(run), .Q(done_meta));
    sg13g2_dfrbpq_1 done_sync2 (.CLK(clk), .D(done_meta), .RESET_B(run), .Q(done_seen));

    // Source: DATA once the synchronised completion shows spacer, spacer once
    // it shows DATA. The operands move on with each spacer, and the rails rest
    // at spacer through reset so that every leaf starts from a known state.
    assign operand_a   = operands[2:0];
    assign operand_b   = operands[5:3];
    assign operand_cin = operands[6];

    always @(posedge clk or negedge run)
        if (!run) begin
            operands <= SEED;
            data     <= 1'b0;
            {a_t, a_f, b_t, b_f, cin_t, cin_f} <= {(4 * ADD_BITS + 2){1'b1}};
        end else if (!data && done_seen) begin
            data  <= 1'b1;
            a_t   <= ~operand_a;
            a_f   <= operand_a;
            b_t   <= ~operand_b;
            b_f   <= operand_b;
            cin_t <= ~operand_cin;
            cin_f <= operand_cin;
        end else if (data && !done_seen) begin
            operands <= {operands[0] ^ operands[2] ^ operands[3] ^ operands[4], operands[7:1]};
            data     <= 1'b0;
            {a_t, a_f, b_t, b_f, cin_t, cin_f} <= {(4 * ADD_BITS + 2){1'b1}};
        end

    // Sink: one reading each time the completion turns to DATA. The result
    // is wrong unless every bit has exactly one rail low and the sum matches,
    // and the error count stops at 255 rather than wrap to zero.
    assign result_t = {carry_t[ADD_BITS], sum_t};
    assign result_f = {carry_f[ADD_BITS], sum_f};
    assign expected = operand_a + operand_b + operand_cin;
    assign wrong    = ~&(result_t ^ result_f) || result_f != expected;

    always @(posedge clk or negedge run)
        if (!run) begin
            done_last <= 1'b0;
            additions <= 16'd0;
            failures  <= 8'd0;
        end else begin
            done_last <= done_seen;
            if (done_last && !done_seen) begin
                additions <= additions + 16'd1;
                if (wrong && ~&failures)
                    failures <= failures + 8'd1;
            end
        end

    assign adds       = additions;
    assign add_errors = failures;

endmodule
