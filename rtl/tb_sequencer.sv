// Sequencer testbench around the model

`timescale 1ns / 1ps

module tb_sequencer;

    localparam real PERIOD_NS = 31250.0;
    localparam real HALF_NS = PERIOD_NS / 2.0;
    localparam real MARGIN_NS = 500.0;
    localparam real SETTLE_NS = 0.001;
    localparam real VREF = 0.5;
    localparam real VIN = 0.1;
    localparam integer BITS = 256;
    localparam integer WATCHDOG_PERIODS = 2000;
    localparam real DENSITY_TOLERANCE = 0.02;

    logic clk = 1'b0;
    logic pd;
    logic clock_running = 1'b0;
    real vin = VIN;
    logic rdy, dout;

    wire en = dut.en;
    wire run = dut.run;
    wire reset = dut.reset;

    integer failures = 0;
    integer unknown_outputs = 0;
    string case_name = "power-up";

    integer edges_after_release = 0;
    logic expected_run, expected_rdy;
    integer run_rises = 0, rdy_rises = 0;
    integer expected_run_rises = 0, expected_rdy_rises = 0;
    real release_time = 0.0, run_time = 0.0, ready_time = 0.0, reset_fall_time = 0.0;

    modulator_model dut (
        .clk (clk),
        .pd  (pd),
        .vin (vin),
        .rdy (rdy),
        .dout(dout)
    );

    // Count and print a failed check
    task automatic fail(input string text);
        failures = failures + 1;
        $display("FAIL %0.3f us, %s: %s", $realtime / 1000.0, case_name, text);
    endtask

    // Count an output that is X or Z
    task automatic check_known(input string name, input logic value);
        if ($isunknown(value)) begin
            unknown_outputs = unknown_outputs + 1;
            $display("UNKNOWN %0.3f us, %s: %s is %b", $realtime / 1000.0, case_name, name, value);
        end
    endtask

    task automatic count_unknowns();
        check_known("en", en);
        check_known("run", run);
        check_known("reset", reset);
        check_known("rdy", rdy);
        check_known("dout", dout);
    endtask

    // Compare every output with the expected sequence
    task automatic check_outputs();
        count_unknowns();
        if (en !== !pd) fail($sformatf("en is %b with pd %b", en, pd));
        if (run !== expected_run) fail($sformatf("run is %b, expected %b", run, expected_run));
        if (rdy !== expected_rdy) fail($sformatf("rdy is %b, expected %b", rdy, expected_rdy));
        if (reset !== !expected_rdy) fail($sformatf("reset is %b, expected %b", reset, !expected_rdy));
        if (run_rises != expected_run_rises)
            fail($sformatf("run rose %0d times, expected %0d", run_rises, expected_run_rises));
        if (rdy_rises != expected_rdy_rises)
            fail($sformatf("rdy rose %0d times, expected %0d", rdy_rises, expected_rdy_rises));
    endtask

    // Run the clock on a fixed grid of half periods
    // Stops and restarts happen between grid points, so no edge ever meets a change of pd.
    always begin
        #(HALF_NS);
        if (clock_running) clk = !clk;
    end

    // Expect run on the second and rdy on the third rising edge after the release
    always @(posedge clk) begin
        if (pd === 1'b0 && edges_after_release < 3) begin
            edges_after_release = edges_after_release + 1;
            if (edges_after_release == 2) expected_run_rises = expected_run_rises + 1;
            if (edges_after_release == 3) expected_rdy_rises = expected_rdy_rises + 1;
        end
    end

    always @(pd) begin
        if (pd !== 1'b0) edges_after_release = 0;
        if (pd === 1'b0) release_time = $realtime;
    end

    assign expected_run = edges_after_release >= 2;
    assign expected_rdy = edges_after_release >= 3;

    // Record the edges of the outputs
    always @(posedge run) begin
        run_rises = run_rises + 1;
        run_time = $realtime;
    end

    always @(posedge rdy) begin
        rdy_rises = rdy_rises + 1;
        ready_time = $realtime;
    end

    always @(negedge reset) reset_fall_time = $realtime;

    // Check after every event, once the zero-delay logic has settled
    always @(clk or pd or en or run or reset or rdy or dout) begin
        if (!$isunknown(pd)) begin
            #(SETTLE_NS);
            check_outputs();
        end
    end

    // Check that DOUT toggles only while RDY is high, and is cleared once run falls
    // The model sets DOUT at time zero, which is left out.
    always @(dout) begin
        if ($realtime > 0.0) begin
            #(SETTLE_NS);
            if (rdy !== 1'b1 && !(dout === 1'b0 && run === 1'b0))
                fail($sformatf("dout changed to %b while rdy was %b", dout, rdy));
        end
    end

    always @(negedge run) begin
        #(SETTLE_NS);
        if (dout !== 1'b0) fail("dout not cleared when run fell");
    end

    // Release power-down at an offset after a rising edge
    task automatic release_after_edge(input real offset_ns);
        @(posedge clk);
        #(offset_ns);
        pd = 1'b0;
    endtask

    // Follow the wake-up edge by edge
    // steady is set when the clock runs without a stop, so the release-to-RDY time is fixed.
    task automatic expect_wakeup(input logic steady);
        real second_edge, third_edge, wait_us;

        @(posedge clk);
        #(SETTLE_NS);
        if (run !== 1'b0 || rdy !== 1'b0) fail("run or rdy high on the first edge after the release");

        @(posedge clk);
        second_edge = $realtime;
        #(SETTLE_NS);
        if (run !== 1'b1) fail("run did not rise on the second edge after the release");
        else if (run_time != second_edge) fail("run rose away from the second edge");
        if (rdy !== 1'b0) fail("rdy rose on the second edge after the release");
        if (reset !== 1'b1) fail("reset was low when run rose");

        @(posedge clk);
        third_edge = $realtime;
        #(SETTLE_NS);
        if (rdy !== 1'b1) fail("rdy did not rise on the third edge after the release");
        else if (ready_time != third_edge) fail("rdy rose away from the third edge");
        if (reset !== 1'b0 || reset_fall_time != third_edge) fail("reset did not fall with rdy");
        if (dut.v1 != 0.0 || dut.v2 != 0.0)
            fail($sformatf("integrators not at reset charge at rdy (v1 %f, v2 %f)", dut.v1, dut.v2));

        // Check the reset cycle and the wake-up time
        wait_us = (ready_time - release_time) / 1000.0;
        $display("tb_sequencer: %s, RDY %0.3f us after release, reset cycle %0.3f us", case_name, wait_us,
                 (ready_time - run_time) / 1000.0);
        if (steady) begin
            if (ready_time - run_time != PERIOD_NS) fail("reset with run high did not last one clock period");
            if (wait_us < 2.0 * PERIOD_NS / 1000.0 || wait_us > 3.0 * PERIOD_NS / 1000.0)
                fail($sformatf("RDY %0.3f us after release, outside two to three periods", wait_us));
        end
    endtask

    // Stop the clock at a level, between grid points
    task automatic hold_clock(input logic level);
        if (level) @(posedge clk);
        else @(negedge clk);
        #(MARGIN_NS);
        clock_running = 1'b0;
    endtask

    // Restart the clock, whose next edge falls on the grid
    task automatic restart_clock(input logic level);
        if (clk !== level) fail("clock not held at its level");
        clock_running = 1'b1;
    endtask

    // Hold the clock for whole periods while the sequencer runs or wakes up
    task automatic stop_clock(input logic level, input integer periods);
        hold_clock(level);
        #(periods * PERIOD_NS);
        restart_clock(level);
    endtask

    // Assert and release power-down with the clock held, then restart it
    task automatic power_down_while_held(input logic level);
        hold_clock(level);
        #(2.0 * PERIOD_NS);
        pd = 1'b1;
        #(SETTLE_NS);
        if (rdy !== 1'b0 || run !== 1'b0 || en !== 1'b0) fail("rdy, run or en stayed high with pd high and no clock");
        #(PERIOD_NS);
        pd = 1'b0;
        #(SETTLE_NS);
        if (en !== 1'b1 || run !== 1'b0 || rdy !== 1'b0) fail("en low, or run or rdy high, after a release with no clock");
        #(PERIOD_NS);
        restart_clock(level);
    endtask

    // Count the bits of one conversion
    // Only a long record is held to the expected mean, because the first bits after reset weigh
    // on a short one.
    task automatic convert(input integer count);
        integer ones, toggles, i;
        logic last;
        real density, expected;

        ones = 0;
        toggles = 0;
        last = dout;
        for (i = 0; i < count; i = i + 1) begin
            @(negedge clk);
            if (dout === 1'b1) ones = ones + 1;
            if (dout !== last) toggles = toggles + 1;
            last = dout;
        end
        density = 1.0 * ones / count;
        expected = 0.5 + vin / (2.0 * VREF);
        $display("tb_sequencer: %s, %0d bits, %0d toggles, density of ones %0.4f (%0.4f expected)",
                 case_name, count, toggles, density, expected);
        if (toggles == 0) fail("dout never toggled after rdy");
        if (count >= BITS && (density < expected - DENSITY_TOLERANCE || density > expected + DENSITY_TOLERANCE))
            fail($sformatf("density of ones %0.4f, expected %0.4f", density, expected));
    endtask

    // Assert power-down off the clock grid
    task automatic power_down();
        #(MARGIN_NS);
        pd = 1'b1;
        #(PERIOD_NS);
    endtask

    // Start a case
    task automatic start(input string name);
        case_name = name;
        $display("tb_sequencer: %s", case_name);
    endtask

    // Stop a runaway simulation
    initial begin
        #(WATCHDOG_PERIODS * PERIOD_NS);
        fail("watchdog expired");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    initial begin
        // Assert power-down at power-up with the clock stopped
        // pd goes from X to 1 after time zero, so the edge-triggered clear of the RTL sees it.
        start("power-up with pd asserted and no clock");
        #(SETTLE_NS);
        pd = 1'b1;
        #(SETTLE_NS);
        check_outputs();
        #(3.0 * PERIOD_NS);
        check_outputs();

        // Run the clock in power-down
        start("clock in power-down");
        clock_running = 1'b1;
        repeat (4) @(posedge clk);
        #(MARGIN_NS);
        check_outputs();

        // Release just after a rising edge and convert
        start("release after edge");
        release_after_edge(MARGIN_NS);
        expect_wakeup(1'b1);
        convert(BITS);

        // Power down in mid-conversion, release just before a rising edge
        start("release before edge");
        @(posedge clk);
        #(HALF_NS / 2.0);
        pd = 1'b1;
        repeat (2) @(posedge clk);
        release_after_edge(PERIOD_NS - MARGIN_NS);
        expect_wakeup(1'b1);
        convert(BITS);

        // Pulse power-down for less than a cycle in the high phase
        start("short pulse, clock high");
        @(posedge clk);
        #(MARGIN_NS);
        pd = 1'b1;
        #(HALF_NS - 2.0 * MARGIN_NS);
        pd = 1'b0;
        expect_wakeup(1'b1);
        convert(16);

        // Pulse power-down for less than a cycle in the low phase
        start("short pulse, clock low");
        @(negedge clk);
        #(MARGIN_NS);
        pd = 1'b1;
        #(HALF_NS - 2.0 * MARGIN_NS);
        pd = 1'b0;
        expect_wakeup(1'b1);
        convert(16);

        // Pulse power-down again after the first edge of a wake-up
        start("pulse during wake-up");
        power_down();
        release_after_edge(MARGIN_NS);
        @(posedge clk);
        #(MARGIN_NS);
        pd = 1'b1;
        #(MARGIN_NS);
        pd = 1'b0;
        expect_wakeup(1'b1);
        convert(16);

        // Hold the clock low while running
        start("clock held low while running");
        stop_clock(1'b0, 4);
        convert(16);

        // Hold the clock high while running
        start("clock held high while running");
        stop_clock(1'b1, 4);
        convert(16);

        // Hold the clock low after the first edge of a wake-up
        start("clock held low during wake-up");
        power_down();
        release_after_edge(MARGIN_NS);
        fork
            expect_wakeup(1'b0);
            begin
                @(posedge clk);
                stop_clock(1'b0, 4);
            end
        join
        convert(16);

        // Hold the clock high from the second edge of a wake-up, in the reset cycle
        start("clock held high during wake-up");
        power_down();
        release_after_edge(PERIOD_NS - MARGIN_NS);
        fork
            expect_wakeup(1'b0);
            begin
                @(posedge clk);
                stop_clock(1'b1, 4);
            end
        join
        convert(16);

        // Power down and release with the clock held low
        start("power-down with clock held low");
        power_down_while_held(1'b0);
        expect_wakeup(1'b0);
        convert(16);

        // Power down and release with the clock held high
        start("power-down with clock held high");
        power_down_while_held(1'b1);
        expect_wakeup(1'b0);
        convert(16);

        // Power down at the end with the clock running
        start("final power-down");
        power_down();
        repeat (4) @(posedge clk);
        #(MARGIN_NS);
        check_outputs();

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
