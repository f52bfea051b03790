`timescale 1ps / 1fs

module model_top #(
    parameter real AMPLITUDE = 0.1,
    parameter real FREQUENCY = 2.5e6,
    parameter real START_DEG = 0.0,
    parameter PARAMETERS = "",
    parameter integer SEED = 1,
    parameter integer WARM_UP = 16,
    parameter integer CLOCKS = 200
);

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [3:0] code;
    logic clk_out;
    logic [2:0] phase;
    logic bubble;
    integer falls = 0;
    integer captured = 0;

    // 500 MHz, falling edges at 2 ns, 4 ns and on
    always #1000 clk = ~clk;

    boophase_model #(
        .AMPLITUDE(AMPLITUDE),
        .FREQUENCY(FREQUENCY),
        .START_DEG(START_DEG),
        .PARAMETERS(PARAMETERS),
        .SEED(SEED)
    ) model (
        .clk(clk),
        .rst_n(rst_n),
        .code(code),
        .clk_out(clk_out),
        .phase(phase),
        .bubble(bubble)
    );

    initial begin
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
    end

    // A capture takes the decision of the fall before its rising clock edge, so every decision must
    // land within the clock ahead of its clk_out edge, which the model's delays are checked against.
    initial begin
        #1;
        for (int channel = 0; channel < 4; channel++)
            if (model.decision_delay[channel] >= 1.0e-9 + model.clock_out_delay
                    || model.decision_delay[channel] <= model.clock_out_delay - 1.0e-9) begin
                $display("model_top: the decision of channel %0d, %g s after the fall, misses its clk_out edge %g s after it",
                         channel, model.decision_delay[channel], 1.0e-9 + model.clock_out_delay);
                $fatal(1);
            end
    end

    always @(negedge clk)
        falls <= falls + 1;

    // the clk_out edge after a rising clock edge captures the decision of the fall before it
    always @(posedge clk)
        captured <= falls - 1;

    always @(posedge clk_out) begin
        #1;
        if (captured >= WARM_UP && captured < WARM_UP + CLOCKS)
            $display("word %0d %b%b%b%b", captured, code[0], code[1], code[2], code[3]);
        if (captured >= WARM_UP + CLOCKS)
            $finish;
    end

endmodule
