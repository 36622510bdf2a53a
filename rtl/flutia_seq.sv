`timescale 1ns / 1ps

module flutia_seq (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    output logic rst,
    output logic fast,
    output logic ready
);

    localparam int unsigned SyncCycles = 2;
    localparam int unsigned HoldCycles = 20;
    localparam int unsigned ReleaseCycle = 50;

    logic       reset_async;
    logic [1:0] reset_sync;
    logic       reset;
    logic [5:0] count;

    assign reset_async = pd | ~por_n;

    // reset asserts at once and releases on the second clock edge after pd falls
    always_ff @(posedge clk or posedge reset_async) begin
        if (reset_async) begin
            reset_sync <= 2'b00;
        end else begin
            reset_sync <= {reset_sync[0], 1'b1};
        end
    end

    assign reset = ~reset_sync[1];

    // the synchronizer's two edges count toward hold, so the phases still run from pd falling
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            count <= SyncCycles[5:0];
            rst   <= 1'b1;
            fast  <= 1'b1;
            ready <= 1'b0;
        end else begin
            if (count != ReleaseCycle[5:0]) begin
                count <= count + 6'd1;
            end

            rst   <= (count + 6'd1) < HoldCycles[5:0];
            fast  <= (count + 6'd1) < ReleaseCycle[5:0];
            ready <= (count + 6'd1) >= ReleaseCycle[5:0];
        end
    end

endmodule
