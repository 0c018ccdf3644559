// ------------------------------------------------------------------
// nclp_demo.v    Muller pipeline of TH22 gates with a clocked source and sink
// ------------------------------------------------------------------

module nclp_demo (
    input  wire        clk,
    input  wire        rst_n,
    output wire [15:0] count,
    output wire [15:0] issued
);

    localparam STAGES = 8;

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

endmodule
