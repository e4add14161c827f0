// Wake-up sequencer

module sequencer (
    input  logic clk,
    input  logic pd,
    output logic en,
    output logic run,
    output logic reset,
    output logic rdy
);

    logic release_meta;
    logic release_sync;

    // Enable the bias as soon as power-down falls
    assign en = !pd;

    // Synchronize the release, then step to run and ready
    // release_meta can go metastable when pd falls close to an edge, so nothing but
    // release_sync samples it.
    always_ff @(posedge clk or posedge pd) begin
        if (pd) begin
            release_meta <= 1'b0;
            release_sync <= 1'b0;
            rdy          <= 1'b0;
        end else begin
            release_meta <= 1'b1;
            release_sync <= release_meta;
            rdy          <= release_sync;
        end
    end

    // Drive the phase generator and the integrator reset
    assign run   = release_sync;
    assign reset = !rdy;

endmodule
