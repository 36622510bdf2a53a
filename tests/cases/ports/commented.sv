`timescale 1ns / 1ps

/* the core below shares a prefix with the sequencer // and this is no line comment */
module flutia_seq_core (input logic a);
endmodule

// the sequencer itself /* and this is no block comment
module flutia_seq #(
    parameter int Width = (2 + 1),
    parameter logic [Width-1:0] Start = '0
) (
    input  logic clk,
    input  logic pd, por_n,  // shared declaration
    output logic rst [1],
    output logic [1:0][Width-1:0] fast,
    output logic ready = Start[0]
);
    initial $display("/* started");
endmodule
