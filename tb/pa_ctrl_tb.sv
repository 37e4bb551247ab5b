// Self-checking testbench for pa_ctrl
`timescale 1ns / 1ps

// One pa_ctrl with its own reference model and checks. The parent drives clk and rst_n and calls
// the tasks below. Code writes land 2 ns after a rising edge, so the settled check 1 ns later
// still sees the old target and applied code. With OVERRIDE_STEP clear, pa_ctrl keeps its own
// default and the model expects STEP_CYCLES of it.
module pa_ctrl_bench #(
    parameter int    STEP_CYCLES   = 32,
    parameter bit    OVERRIDE_STEP = 1'b1,
    parameter int    SEED          = 1,
    parameter string NAME          = "bench"
) (
    input logic clk,
    input logic rst_n
);

    logic [4:0]  code = '0;
    logic [30:0] en;
    logic        settled;
    int          failures = 0;
    int          seed = SEED;

    if (OVERRIDE_STEP) begin : overridden
        pa_ctrl #(.STEP_CYCLES(STEP_CYCLES)) dut (
            .clk(clk),
            .rst_n(rst_n),
            .code(code),
            .en(en),
            .settled(settled)
        );
    end else begin : own_default
        pa_ctrl dut (
            .clk(clk),
            .rst_n(rst_n),
            .code(code),
            .en(en),
            .settled(settled)
        );
    end

    // Reference model
    // The ramp is written from time stamps rather than a counter: a step is taken once
    // STEP_CYCLES edges have passed since the later of the last step and the last edge at which
    // the ramp stood on its target.
    int         cycle = 0;
    int         restart_cycle = 0;
    logic [4:0] model_target = '0;
    logic [4:0] model_level = '0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            model_target  <= '0;
            model_level   <= '0;
            restart_cycle <= cycle;
        end else begin
            cycle        <= cycle + 1;
            model_target <= code;
            if (model_level == model_target) begin
                restart_cycle <= cycle + 1;
            end else if (cycle + 1 - restart_cycle >= STEP_CYCLES) begin
                restart_cycle <= cycle + 1;
                model_level   <= (model_level < model_target) ? model_level + 5'd1
                                                              : model_level - 5'd1;
            end
        end
    end

    function automatic logic [30:0] thermometer(input int value);
        logic [30:0] bits;
        for (int i = 0; i < 31; i++)
            bits[i] = (value > i);
        return bits;
    endfunction

    function automatic int ones(input logic [30:0] bits);
        int total = 0;
        for (int i = 0; i < 31; i++)
            if (bits[i] === 1'b1)
                total++;
        return total;
    endfunction

    function automatic logic expected_settled();
        return (code == model_target) && (model_target == model_level);
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("%s: %0.1f ns: %s (code %0d, model target %0d, model level %0d, en %b, settled %b)",
                     NAME, $realtime, what, code, model_target, model_level, en, settled);
    endtask

    // Checks after every edge
    // The spacing and size of steps are judged from en alone, so a model slip cannot hide them.
    int applied_before = 0;
    int last_step_cycle = -1;

    always @(posedge clk or negedge rst_n) begin
        #1;
        if (!rst_n) begin
            applied_before  = 0;
            last_step_cycle = -1;
        end
        check_outputs();
    end

    task automatic check_outputs();
        int applied;
        applied = ones(en);
        if (en !== thermometer(applied))
            fail("en is not a thermometer code");
        if (en !== thermometer(model_level))
            fail("en differs from the model");
        if (settled !== expected_settled())
            fail("settled differs from the model");
        if (applied != applied_before) begin
            if (applied - applied_before > 1 || applied_before - applied > 1)
                fail($sformatf("applied code moved by more than one step (%0d to %0d)",
                               applied_before, applied));
            if (last_step_cycle >= 0 && cycle - last_step_cycle < STEP_CYCLES)
                fail($sformatf("steps only %0d cycles apart", cycle - last_step_cycle));
            last_step_cycle = cycle;
            applied_before  = applied;
        end
    endtask

    task automatic expect_cleared();
        if (en !== '0)
            fail("en not cleared by reset");
    endtask

    task automatic expect_ramping();
        if (model_level == model_target || model_level == 0)
            fail("not in the middle of a ramp");
    endtask

    // Stimulus
    task automatic write(input logic [4:0] value);
        code = value;
        #1;
        if (settled !== expected_settled())
            fail("settled wrong in the cycle of a write");
        if (value != model_target && settled !== 1'b0)
            fail("settled high with a new code before the target register took it");
    endtask

    task automatic cycles(input int count);
        repeat (count) @(posedge clk);
        #2;
    endtask

    // Write a code, wait for the model to arrive, and expect settled.
    // The first step must land exactly STEP_CYCLES edges after the edge that took the code.
    task automatic ramp_to(input logic [4:0] value);
        int   limit;
        int   first_step;
        int   start_cycle;
        int   start_level;
        logic from_rest;
        limit       = 32 * STEP_CYCLES + 4;
        start_cycle = cycle;
        start_level = ones(en);
        from_rest   = (model_level == model_target);
        first_step  = -1;
        write(value);
        while (!(model_level == value && model_target == value) && limit > 0) begin
            cycles(1);
            if (first_step < 0 && ones(en) != start_level)
                first_step = cycle - start_cycle;
            limit--;
        end
        if (limit == 0)
            fail($sformatf("ramp to %0d never arrived", value));
        if (from_rest && start_level != value && first_step != STEP_CYCLES + 1)
            fail($sformatf("first step %0d edges after the write", first_step));
        cycles(1);
        if (settled !== 1'b1)
            fail($sformatf("not settled at %0d", value));
    endtask

    // Each write is held for a random time, so many land in the middle of a ramp. Some write
    // the current code again and some write the applied code, which stops the ramp where it is.
    task automatic random_writes(input int count);
        logic [4:0] value;
        int         choice;
        for (int n = 0; n < count; n++) begin
            choice = $unsigned($random(seed)) % 8;
            if (choice == 0)
                value = code;
            else if (choice == 1)
                value = model_level;
            else
                value = $unsigned($random(seed)) % 32;
            write(value);
            cycles(1 + $unsigned($random(seed)) % (3 * STEP_CYCLES));
        end
    endtask

endmodule


module pa_ctrl_tb;

    localparam real PERIOD = 31.25;

    logic clk = 1'b0;
    logic rst_n = 1'b0;

    always #(PERIOD / 2) clk = ~clk;

    pa_ctrl_bench #(.STEP_CYCLES(4), .SEED(20250611), .NAME("short")) short_step (
        .clk(clk),
        .rst_n(rst_n)
    );
    pa_ctrl_bench #(.STEP_CYCLES(32), .OVERRIDE_STEP(1'b0), .SEED(7321), .NAME("default")) default_step (
        .clk(clk),
        .rst_n(rst_n)
    );

    initial begin : watchdog
        #(PERIOD * 200000);
        $display("watchdog: simulation did not finish");
        $fatal(1);
    end

    initial begin
        // Power-up reset, released between edges
        repeat (3) @(posedge clk);
        #(PERIOD / 4);
        rst_n = 1'b1;
        short_step.cycles(2);

        // Full ramps
        short_step.ramp_to(31);
        short_step.ramp_to(0);
        default_step.ramp_to(31);
        default_step.ramp_to(0);

        // Random writes
        short_step.random_writes(600);
        short_step.ramp_to(0);
        default_step.random_writes(40);
        default_step.ramp_to(0);

        // Reversals in the middle of a ramp
        short_step.ramp_to(10);
        short_step.write(20);
        short_step.cycles(2 * 4 + 1);
        short_step.write(0);
        short_step.cycles(3 * 4);
        short_step.ramp_to(10);

        // Reset in the middle of a ramp, asserted and released between edges
        default_step.write(31);
        short_step.cycles(3 * 32);
        short_step.write(31);
        short_step.cycles(40);
        short_step.expect_ramping();
        default_step.expect_ramping();
        #(PERIOD / 4);
        rst_n = 1'b0;
        #1;
        short_step.expect_cleared();
        default_step.expect_cleared();
        short_step.cycles(3);
        short_step.expect_cleared();
        default_step.expect_cleared();
        #(PERIOD / 4);
        rst_n = 1'b1;
        short_step.cycles(1);
        short_step.ramp_to(31);
        default_step.ramp_to(31);
        short_step.ramp_to(0);
        default_step.ramp_to(0);

        $display("failures = %0d", short_step.failures + default_step.failures);
        $finish;
    end

endmodule
