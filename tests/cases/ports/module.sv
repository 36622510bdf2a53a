module flutia_seq (
    input  logic clk,
    input  logic pd,
    input  logic por_n,  // power-on reset
    output logic rst,
    output logic fast,
    output logic ready
);
endmodule
