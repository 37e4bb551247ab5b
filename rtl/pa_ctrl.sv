// Enable control for the 31 unit cells of the class-D amplifier.
// The host code is registered as the target, and the applied code moves toward it by one step
// at most every STEP_CYCLES clk cycles, because each step shifts the output common mode by about
// 29 mV, which the bias takes about 1 us to absorb. The enables are a registered thermometer of
// the applied code, and settled is high only while the code input, the target and the applied
// code agree. The clk runs at 32 MHz at most, where the default of 32 cycles gives 1 us steps.
module pa_ctrl #(
    parameter int STEP_CYCLES = 32
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  code,
    output logic [30:0] en,
    output logic        settled
);

    localparam int COUNT_WIDTH = (STEP_CYCLES > 1) ? $clog2(STEP_CYCLES) : 1;
    localparam logic [COUNT_WIDTH-1:0] COUNT_LAST = COUNT_WIDTH'(STEP_CYCLES - 1);

    logic [4:0]             target;
    logic [4:0]             level;
    logic [4:0]             level_next;
    logic [COUNT_WIDTH-1:0] count;
    logic [COUNT_WIDTH-1:0] count_next;
    logic [30:0]            en_next;

    // Ramp
    // The step timer is held at zero while the ramp stands on its target, so the first step
    // after a new code comes STEP_CYCLES cycles after the target register takes it.
    always_comb begin
        level_next = level;
        count_next = count + 1'b1;
        if (level == target) begin
            count_next = '0;
        end else if (count == COUNT_LAST) begin
            count_next = '0;
            if (level < target)
                level_next = level + 1'b1;
            else
                level_next = level - 1'b1;
        end
    end

    // Thermometer decode
    always_comb begin
        for (int i = 0; i < 31; i++)
            en_next[i] = (level_next > i);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            target <= '0;
            level  <= '0;
            count  <= '0;
            en     <= '0;
        end else begin
            target <= code;
            level  <= level_next;
            count  <= count_next;
            en     <= en_next;
        end
    end

    // The code input is compared directly so that settled drops in the cycle of a write.
    assign settled = (code == target) && (target == level);

endmodule
