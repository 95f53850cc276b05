// pulsdm_seq_cosim: the sequencer as ngspice's d_cosim sees it, with one input vector and one output
// vector. d_cosim maps the first node of a list to the vector's most significant bit, so a deck writes
//   [clk rst_n en] -> din = {clk, rst_n, en}
//   dout = {bias_en, clk_en, int_rst, ready} -> [bias_en clk_en int_rst ready]
// Not part of the synthesised design.
`timescale 1ns / 1ps
module pulsdm_seq_cosim (
    input  logic [2:0] din,
    output logic [3:0] dout
);
    pulsdm_seq #(.N(8)) u_seq (
        .clk    (din[2]),
        .rst_n  (din[1]),
        .en     (din[0]),
        .bias_en(dout[3]),
        .clk_en (dout[2]),
        .int_rst(dout[1]),
        .ready  (dout[0])
    );
endmodule
