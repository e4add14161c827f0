// Model testbench for spectra and DC conversion

`timescale 1ns / 1ps

module tb_modulator;

    // Clock and input as in the transistor benches
    localparam real PERIOD_NS = 31250.0;
    localparam real RELEASE_NS = 1000.0;
    localparam real FULL_SCALE = 0.5;
    localparam real PI = 3.14159265358979323846;

    `include "params.svh"

    logic clk = 1'b0;
    logic pd = 1'b1;
    logic rdy, dout;
    real vin = 0.0;

    real amplitude, offset_fs, frequency;
    integer cycles, file, count;
    string bits_name;

    modulator_model #(
        .GAIN_A  (GAIN_A),
        .GAIN_B  (GAIN_B),
        .SETTLE_A(SETTLE_A),
        .SETTLE_B(SETTLE_B),
        .NOISE_1 (NOISE_1),
        .NOISE_2 (NOISE_2),
        .OFFSET  (OFFSET),
        .EXTRA_LEAK_1(EXTRA_LEAK_1),
        .EXTRA_LEAK_2(EXTRA_LEAK_2),
        .MEMORY_1(MEMORY_1),
        .MEMORY_2(MEMORY_2),
        .VREF    (VREF),
        .SEED    (SEED)
    ) dut (
        .clk (clk),
        .pd  (pd),
        .vin (vin),
        .rdy (rdy),
        .dout(dout)
    );

    // Read the run's settings
    initial begin
        if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
        if (!$value$plusargs("dc=%f", offset_fs)) offset_fs = 0.0;
        if (!$value$plusargs("frequency=%f", frequency)) frequency = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 256;
        if (!$value$plusargs("bits=%s", bits_name)) bits_name = "bits.txt";
        file = $fopen(bits_name, "w");
        if (file == 0) $fatal(1, "tb_modulator: cannot write %s", bits_name);
    end

    // Run the clock, low for the first period
    initial begin
        #(PERIOD_NS);
        forever begin
            clk = 1'b1;
            #(PERIOD_NS / 2);
            clk = 1'b0;
            #(PERIOD_NS / 2);
        end
    end

    // Release power-down
    initial begin
        #(RELEASE_NS);
        pd = 1'b0;
    end

    // Change the input once per cycle, away from the sampling edge
    always @(negedge clk) begin
        vin = FULL_SCALE * (offset_fs + amplitude * $sin(2.0 * PI * frequency * $realtime * 1.0e-9));
    end

    // Take a bit at every falling edge after ready
    initial begin
        count = 0;
        wait (rdy === 1'b1);
        while (count < cycles) begin
            @(negedge clk);
            if (dout !== 1'b0 && dout !== 1'b1) $fatal(1, "tb_modulator: DOUT unknown at bit %0d", count);
            $fdisplay(file, "%0d", dout);
            count = count + 1;
        end
        $fclose(file);
        $display("tb_modulator: %0d bits into %s", cycles, bits_name);
        $finish;
    end

endmodule
