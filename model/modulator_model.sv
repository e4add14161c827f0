// Real-number model of the modulator

`timescale 1ns / 1ps

module modulator_model #(
    // Coefficients of the loop, as capacitor ratios
    parameter real A1 = 0.5,            // C_S1 / C_I1
    parameter real A2 = 0.5,            // C_S2 / C_I2
    parameter real B2 = 0.25,           // C_DAC2 / C_I2
    parameter real SWITCHED_1 = 0.5,    // capacitance switched onto summing node 1, over C_I1
    parameter real SWITCHED_2 = 1.0,    // C_S2 + C_DAC2 + C_DC2 over C_I2

    // Circuit parameters, from block simulations at one corner and sample
    parameter real GAIN_A = 1.0e12,     // DC gain of pair A with its load
    parameter real GAIN_B = 1.0e12,     // DC gain of pair B with its load
    parameter real SETTLE_A = 0.0,      // fraction of the level short at the end of phase 1
    parameter real SETTLE_B = 0.0,      // fraction of the level short at the end of phase 2
    parameter real NOISE_1 = 0.0,       // sampled noise at the input of integrator 1, V rms
    parameter real NOISE_2 = 0.0,       // sampled noise at the input of integrator 2, V rms
    parameter real OFFSET = 0.0,        // comparator offset at v2, V
    parameter real EXTRA_LEAK_1 = 0.0,  // leak of integrator 1 per cycle beyond its gain's
    parameter real EXTRA_LEAK_2 = 0.0,  // leak of integrator 2 per cycle beyond its gain's
    parameter real MEMORY_1 = 0.0,      // step of v1 for a previous bit of 1, V (the opposite for 0)
    parameter real MEMORY_2 = 0.0,      // step of v2 for a previous bit of 1, V (the opposite for 0)
    parameter real VREF = 0.5,          // DAC level, VREFP - VREFN
    parameter integer SEED = 1
) (
    input  logic clk,
    input  logic pd,
    input  real  vin,                   // INP - INN
    output logic rdy,
    output logic dout
);

    // Leak and gain of each integrator from its pair's DC gain
    // The held charge on C_I balances the packet against the summing-node error -v/A.
    localparam real LEAK_1 = (1.0 + 1.0 / GAIN_A) / (1.0 + (1.0 + SWITCHED_1) / GAIN_A);
    localparam real GAIN_1 = 1.0 / (1.0 + (1.0 + SWITCHED_1) / GAIN_A);
    localparam real LEAK_2 = (1.0 + 1.0 / GAIN_B) / (1.0 + (1.0 + SWITCHED_2) / GAIN_B);
    localparam real GAIN_2 = 1.0 / (1.0 + (1.0 + SWITCHED_2) / GAIN_B);

    // Noise as integers of a micro-sigma, so the draw is the same on every simulator
    localparam integer NOISE_STEPS = 1000000;

    logic en, run, reset;
    real v1, v2, x;
    logic y, previous;
    integer seed;

    sequencer sequencer (
        .clk  (clk),
        .pd   (pd),
        .en   (en),
        .run  (run),
        .reset(reset),
        .rdy  (rdy)
    );

    function automatic real level(input logic bit_value);
        return bit_value ? VREF : -VREF;
    endfunction

    function automatic real normal(input real sigma);
        if (sigma == 0.0) return 0.0;
        return sigma * $dist_normal(seed, 0, NOISE_STEPS) / NOISE_STEPS;
    endfunction

    // Settle a phase from zero, leaving the given fraction of the target
    // The off pair holds both outputs at VDDA, so every phase starts from a zero differential
    // output and the residual scales the whole level, not the step from the last one.
    function automatic real settle(input real target, input real left);
        return target * (1.0 - left);
    endfunction

    initial begin
        seed = SEED;
        v1 = 0.0;
        v2 = 0.0;
        x = 0.0;
        y = 1'b0;
        previous = 1'b0;
        dout = 1'b0;
    end

    // Integrate in phase 1: integrator 1 takes the input sampled in phase 2 and DAC 1
    always @(negedge clk) begin
        if (run && !reset) begin
            v1 = settle(LEAK_1 * (1.0 - EXTRA_LEAK_1) * v1 + GAIN_1 * A1 * (x + normal(NOISE_1) - level(dout))
                        + MEMORY_1 * level(previous) / VREF, SETTLE_A);
        end
    end

    // Integrate in phase 2, then decide at the rising edge and load y_d
    always @(posedge clk) begin
        if (run && !reset) begin
            v2 = settle(LEAK_2 * (1.0 - EXTRA_LEAK_2) * v2 + GAIN_2 * (A2 * (v1 + normal(NOISE_2)) - B2 * level(dout))
                        + MEMORY_2 * level(previous) / VREF, SETTLE_B);
            previous = dout;
        end
        if (run) begin
            y = (v2 >= OFFSET);
            dout <= y;
        end
        x = vin;
    end

    // Clear y_d while the phase generator is stopped
    always @(negedge run) begin
        dout <= 1'b0;
    end

    // Hold the integrators at their reset charge
    always @(posedge reset or posedge pd) begin
        v1 = 0.0;
        v2 = 0.0;
        previous = 1'b0;
    end

endmodule
