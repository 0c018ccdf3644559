// ------------------------------------------------------------------
// nclp_demo_tb.v    Testbench of the routed nclp_demo netlist
// ------------------------------------------------------------------

`timescale 1ns/1ps

module nclp_demo_tb;

    reg         clk   = 1'b0;
    reg         rst_n = 1'b0;
    wire [15:0] count;
    wire [15:0] issued;
    wire [15:0] adds;
    wire [7:0]  add_errors;
    integer     cycles;
    integer     reset_cycles;
    integer     period_ps;
    integer     cycle;
    reg  [55:0] last;
    real        half_ns;

    nclp_demo dut (.clk(clk), .rst_n(rst_n), .count(count), .issued(issued), .adds(adds),
                   .add_errors(add_errors));

    initial begin
        if (!$value$plusargs("cycles=%d", cycles))
            $fatal(1, "nclp_demo_tb: +cycles is not given");
        if (!$value$plusargs("reset=%d", reset_cycles))
            $fatal(1, "nclp_demo_tb: +reset is not given");
        if (!$value$plusargs("period_ps=%d", period_ps))
            $fatal(1, "nclp_demo_tb: +period_ps is not given");
        half_ns = period_ps / 2000.0;
        forever #(half_ns) clk = ~clk;
    end

    // Reset is released between clock edges, and each output is read between
    // edges. A line is printed whenever one of them moves.
    initial begin
        #1;
        repeat (reset_cycles) @(posedge clk);
        @(negedge clk) rst_n = 1'b1;

        last = 56'd0;
        for (cycle = 1; cycle <= cycles; cycle = cycle + 1) begin
            @(negedge clk);
            if ({count, issued, adds, add_errors} !== last) begin
                $display("change %0d %0d %0d %0d %0d", cycle, count, issued, adds, add_errors);
                last = {count, issued, adds, add_errors};
            end
        end
        $display("nclp_demo count=%0d issued=%0d adds=%0d add_errors=%0d cycles=%0d reset=%0d",
                 count, issued, adds, add_errors, cycles, reset_cycles);
        $finish;
    end

endmodule
