// Reset test for pa_ctrl: outputs must be known after reset
`timescale 1ns / 1ps

module pa_ctrl_reset_tb;

    localparam real PERIOD = 31.25;

    logic        clk = 1'bx;
    logic        rst_n = 1'bx;
    logic [4:0]  code = 5'bx;
    logic [30:0] en;
    logic        settled;
    int          unknown_outputs = 0;

    pa_ctrl dut (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .en(en),
        .settled(settled)
    );

    task automatic count_unknown(input string when, input logic with_settled);
        logic [31:0] bits;
        int          found;
        bits  = {with_settled ? settled : 1'b0, en};
        found = 0;
        for (int i = 0; i < 32; i++)
            if (bits[i] !== 1'b0 && bits[i] !== 1'b1)
                found++;
        if (found > 0 && unknown_outputs < 20)
            $display("%0.1f ns: %0d unknown output bits %s (en %b, settled %b)",
                     $realtime, found, when, en, settled);
        unknown_outputs += found;
    endtask

    task automatic cycles(input int count, input string when);
        repeat (count) begin
            @(posedge clk);
            #1;
            count_unknown(when, 1'b1);
        end
    endtask

    initial begin : watchdog
        #(PERIOD * 10000);
        $display("watchdog: simulation did not finish");
        $fatal(1);
    end

    initial begin
        // Reset with the clock and code still unknown
        // settled follows the code input, so it is judged only once the code is known.
        #5;
        rst_n = 1'b0;
        #1;
        count_unknown("in reset with the code unknown", 1'b0);
        code = 5'd0;
        #1;
        count_unknown("in reset", 1'b1);

        // Clock starts during reset
        clk = 1'b0;
        fork
            forever #(PERIOD / 2) clk = ~clk;
        join_none
        cycles(4, "in reset with the clock running");

        // Release between edges, then ramp a few steps
        #(PERIOD / 4);
        rst_n = 1'b1;
        #1;
        count_unknown("at release", 1'b1);
        cycles(5, "after release");
        code = 5'd3;
        #1;
        count_unknown("after a write", 1'b1);
        cycles(4 * 32, "while ramping");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
