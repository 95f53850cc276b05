// pulsdm_seq: wake-up sequencer of the pulsdm modulator.
//
// Power-down is entered asynchronously whenever RST_N or EN is low, with or without a clock: the bias is
// disabled, the clock gate closed, the integrators held in reset and READY dropped at once. Only the
// release is synchronous: a two-flop synchroniser turns the release of RST_N and EN into bias_en and
// clk_en, and the integrators are then held in reset for N counted CLK cycles before READY rises. Any
// fall of RST_N or EN during the count clears every register, so no release can shorten the count (DR-7).
//
// N sets the wake-up time: 2 synchroniser cycles + N reset cycles at 3.906 us must cover the bias
// settling within 2 % (3 cycles) and VOCM, VCMI and the OTA output common modes within 20 mV (DR-8),
// inside the specification's 60 us. N = 8 gives 10 cycles = 39.1 us.
`timescale 1ns / 1ps
module pulsdm_seq #(
    parameter int unsigned N = 8
) (
    input  logic clk,      // macro CLK, 256 kHz, ungated
    input  logic rst_n,    // asynchronous, from the patch logic
    input  logic en,       // asynchronous, from the patch logic
    output logic bias_en,  // bias on (its complement is the analog PD)
    output logic clk_en,   // enable of the clock generator's CLK gate
    output logic int_rst,  // integrators held in reset
    output logic ready     // modulator running, DOUT valid
);
    localparam int unsigned CW = (N > 1) ? $clog2(N) : 1;

    logic pd_n;            // low: power-down, asynchronously
    logic sync1, sync2;    // release synchroniser
    logic [CW-1:0] count;  // reset cycles counted after release
    logic done;

    assign pd_n = rst_n & en;

    always_ff @(posedge clk or negedge pd_n) begin
        if (!pd_n) begin
            sync1 <= 1'b0;
            sync2 <= 1'b0;
            count <= '0;
            done  <= 1'b0;
        end else begin
            sync1 <= 1'b1;
            sync2 <= sync1;
            if (sync2 && !done) begin
                if (count == CW'(N - 1)) done <= 1'b1;
                else                     count <= count + 1'b1;
            end
        end
    end

    assign bias_en = sync2;
    assign clk_en  = sync2;
    assign int_rst = ~done;
    assign ready   = done;
endmodule
